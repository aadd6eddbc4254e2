ci_proxy: 106 vireo_mcml_buf_1 in a chain, a size proxy for the adder bench

* The bias is vireo_bias_standin, a stand-in until vireo_mcml_rbias exists. Its
* subcircuit comes from [spice] include in the configuration, as for the fixture.

.param period=2n
.param edge=20p
.param low={vdd - 0.4}
.param cwire=1.7f

* supplies
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* bias
XBIAS VBN VBP VDDB 0 vireo_bias_standin iref=20u

* input pair
VA N0 0 pulse({vdd} {low} {period/4} {edge} {edge} {period/2 - edge} {period})
VA_N N0_N 0 pulse({low} {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})

* chain
X1 N0 N0_N N1 N1_N VBN VBP VDD 0 vireo_mcml_buf_1
X2 N1 N1_N N2 N2_N VBN VBP VDD 0 vireo_mcml_buf_1
X3 N2 N2_N N3 N3_N VBN VBP VDD 0 vireo_mcml_buf_1
X4 N3 N3_N N4 N4_N VBN VBP VDD 0 vireo_mcml_buf_1
X5 N4 N4_N N5 N5_N VBN VBP VDD 0 vireo_mcml_buf_1
X6 N5 N5_N N6 N6_N VBN VBP VDD 0 vireo_mcml_buf_1
X7 N6 N6_N N7 N7_N VBN VBP VDD 0 vireo_mcml_buf_1
X8 N7 N7_N N8 N8_N VBN VBP VDD 0 vireo_mcml_buf_1
X9 N8 N8_N N9 N9_N VBN VBP VDD 0 vireo_mcml_buf_1
X10 N9 N9_N N10 N10_N VBN VBP VDD 0 vireo_mcml_buf_1
X11 N10 N10_N N11 N11_N VBN VBP VDD 0 vireo_mcml_buf_1
X12 N11 N11_N N12 N12_N VBN VBP VDD 0 vireo_mcml_buf_1
X13 N12 N12_N N13 N13_N VBN VBP VDD 0 vireo_mcml_buf_1
X14 N13 N13_N N14 N14_N VBN VBP VDD 0 vireo_mcml_buf_1
X15 N14 N14_N N15 N15_N VBN VBP VDD 0 vireo_mcml_buf_1
X16 N15 N15_N N16 N16_N VBN VBP VDD 0 vireo_mcml_buf_1
X17 N16 N16_N N17 N17_N VBN VBP VDD 0 vireo_mcml_buf_1
X18 N17 N17_N N18 N18_N VBN VBP VDD 0 vireo_mcml_buf_1
X19 N18 N18_N N19 N19_N VBN VBP VDD 0 vireo_mcml_buf_1
X20 N19 N19_N N20 N20_N VBN VBP VDD 0 vireo_mcml_buf_1
X21 N20 N20_N N21 N21_N VBN VBP VDD 0 vireo_mcml_buf_1
X22 N21 N21_N N22 N22_N VBN VBP VDD 0 vireo_mcml_buf_1
X23 N22 N22_N N23 N23_N VBN VBP VDD 0 vireo_mcml_buf_1
X24 N23 N23_N N24 N24_N VBN VBP VDD 0 vireo_mcml_buf_1
X25 N24 N24_N N25 N25_N VBN VBP VDD 0 vireo_mcml_buf_1
X26 N25 N25_N N26 N26_N VBN VBP VDD 0 vireo_mcml_buf_1
X27 N26 N26_N N27 N27_N VBN VBP VDD 0 vireo_mcml_buf_1
X28 N27 N27_N N28 N28_N VBN VBP VDD 0 vireo_mcml_buf_1
X29 N28 N28_N N29 N29_N VBN VBP VDD 0 vireo_mcml_buf_1
X30 N29 N29_N N30 N30_N VBN VBP VDD 0 vireo_mcml_buf_1
X31 N30 N30_N N31 N31_N VBN VBP VDD 0 vireo_mcml_buf_1
X32 N31 N31_N N32 N32_N VBN VBP VDD 0 vireo_mcml_buf_1
X33 N32 N32_N N33 N33_N VBN VBP VDD 0 vireo_mcml_buf_1
X34 N33 N33_N N34 N34_N VBN VBP VDD 0 vireo_mcml_buf_1
X35 N34 N34_N N35 N35_N VBN VBP VDD 0 vireo_mcml_buf_1
X36 N35 N35_N N36 N36_N VBN VBP VDD 0 vireo_mcml_buf_1
X37 N36 N36_N N37 N37_N VBN VBP VDD 0 vireo_mcml_buf_1
X38 N37 N37_N N38 N38_N VBN VBP VDD 0 vireo_mcml_buf_1
X39 N38 N38_N N39 N39_N VBN VBP VDD 0 vireo_mcml_buf_1
X40 N39 N39_N N40 N40_N VBN VBP VDD 0 vireo_mcml_buf_1
X41 N40 N40_N N41 N41_N VBN VBP VDD 0 vireo_mcml_buf_1
X42 N41 N41_N N42 N42_N VBN VBP VDD 0 vireo_mcml_buf_1
X43 N42 N42_N N43 N43_N VBN VBP VDD 0 vireo_mcml_buf_1
X44 N43 N43_N N44 N44_N VBN VBP VDD 0 vireo_mcml_buf_1
X45 N44 N44_N N45 N45_N VBN VBP VDD 0 vireo_mcml_buf_1
X46 N45 N45_N N46 N46_N VBN VBP VDD 0 vireo_mcml_buf_1
X47 N46 N46_N N47 N47_N VBN VBP VDD 0 vireo_mcml_buf_1
X48 N47 N47_N N48 N48_N VBN VBP VDD 0 vireo_mcml_buf_1
X49 N48 N48_N N49 N49_N VBN VBP VDD 0 vireo_mcml_buf_1
X50 N49 N49_N N50 N50_N VBN VBP VDD 0 vireo_mcml_buf_1
X51 N50 N50_N N51 N51_N VBN VBP VDD 0 vireo_mcml_buf_1
X52 N51 N51_N N52 N52_N VBN VBP VDD 0 vireo_mcml_buf_1
X53 N52 N52_N N53 N53_N VBN VBP VDD 0 vireo_mcml_buf_1
X54 N53 N53_N N54 N54_N VBN VBP VDD 0 vireo_mcml_buf_1
X55 N54 N54_N N55 N55_N VBN VBP VDD 0 vireo_mcml_buf_1
X56 N55 N55_N N56 N56_N VBN VBP VDD 0 vireo_mcml_buf_1
X57 N56 N56_N N57 N57_N VBN VBP VDD 0 vireo_mcml_buf_1
X58 N57 N57_N N58 N58_N VBN VBP VDD 0 vireo_mcml_buf_1
X59 N58 N58_N N59 N59_N VBN VBP VDD 0 vireo_mcml_buf_1
X60 N59 N59_N N60 N60_N VBN VBP VDD 0 vireo_mcml_buf_1
X61 N60 N60_N N61 N61_N VBN VBP VDD 0 vireo_mcml_buf_1
X62 N61 N61_N N62 N62_N VBN VBP VDD 0 vireo_mcml_buf_1
X63 N62 N62_N N63 N63_N VBN VBP VDD 0 vireo_mcml_buf_1
X64 N63 N63_N N64 N64_N VBN VBP VDD 0 vireo_mcml_buf_1
X65 N64 N64_N N65 N65_N VBN VBP VDD 0 vireo_mcml_buf_1
X66 N65 N65_N N66 N66_N VBN VBP VDD 0 vireo_mcml_buf_1
X67 N66 N66_N N67 N67_N VBN VBP VDD 0 vireo_mcml_buf_1
X68 N67 N67_N N68 N68_N VBN VBP VDD 0 vireo_mcml_buf_1
X69 N68 N68_N N69 N69_N VBN VBP VDD 0 vireo_mcml_buf_1
X70 N69 N69_N N70 N70_N VBN VBP VDD 0 vireo_mcml_buf_1
X71 N70 N70_N N71 N71_N VBN VBP VDD 0 vireo_mcml_buf_1
X72 N71 N71_N N72 N72_N VBN VBP VDD 0 vireo_mcml_buf_1
X73 N72 N72_N N73 N73_N VBN VBP VDD 0 vireo_mcml_buf_1
X74 N73 N73_N N74 N74_N VBN VBP VDD 0 vireo_mcml_buf_1
X75 N74 N74_N N75 N75_N VBN VBP VDD 0 vireo_mcml_buf_1
X76 N75 N75_N N76 N76_N VBN VBP VDD 0 vireo_mcml_buf_1
X77 N76 N76_N N77 N77_N VBN VBP VDD 0 vireo_mcml_buf_1
X78 N77 N77_N N78 N78_N VBN VBP VDD 0 vireo_mcml_buf_1
X79 N78 N78_N N79 N79_N VBN VBP VDD 0 vireo_mcml_buf_1
X80 N79 N79_N N80 N80_N VBN VBP VDD 0 vireo_mcml_buf_1
X81 N80 N80_N N81 N81_N VBN VBP VDD 0 vireo_mcml_buf_1
X82 N81 N81_N N82 N82_N VBN VBP VDD 0 vireo_mcml_buf_1
X83 N82 N82_N N83 N83_N VBN VBP VDD 0 vireo_mcml_buf_1
X84 N83 N83_N N84 N84_N VBN VBP VDD 0 vireo_mcml_buf_1
X85 N84 N84_N N85 N85_N VBN VBP VDD 0 vireo_mcml_buf_1
X86 N85 N85_N N86 N86_N VBN VBP VDD 0 vireo_mcml_buf_1
X87 N86 N86_N N87 N87_N VBN VBP VDD 0 vireo_mcml_buf_1
X88 N87 N87_N N88 N88_N VBN VBP VDD 0 vireo_mcml_buf_1
X89 N88 N88_N N89 N89_N VBN VBP VDD 0 vireo_mcml_buf_1
X90 N89 N89_N N90 N90_N VBN VBP VDD 0 vireo_mcml_buf_1
X91 N90 N90_N N91 N91_N VBN VBP VDD 0 vireo_mcml_buf_1
X92 N91 N91_N N92 N92_N VBN VBP VDD 0 vireo_mcml_buf_1
X93 N92 N92_N N93 N93_N VBN VBP VDD 0 vireo_mcml_buf_1
X94 N93 N93_N N94 N94_N VBN VBP VDD 0 vireo_mcml_buf_1
X95 N94 N94_N N95 N95_N VBN VBP VDD 0 vireo_mcml_buf_1
X96 N95 N95_N N96 N96_N VBN VBP VDD 0 vireo_mcml_buf_1
X97 N96 N96_N N97 N97_N VBN VBP VDD 0 vireo_mcml_buf_1
X98 N97 N97_N N98 N98_N VBN VBP VDD 0 vireo_mcml_buf_1
X99 N98 N98_N N99 N99_N VBN VBP VDD 0 vireo_mcml_buf_1
X100 N99 N99_N N100 N100_N VBN VBP VDD 0 vireo_mcml_buf_1
X101 N100 N100_N N101 N101_N VBN VBP VDD 0 vireo_mcml_buf_1
X102 N101 N101_N N102 N102_N VBN VBP VDD 0 vireo_mcml_buf_1
X103 N102 N102_N N103 N103_N VBN VBP VDD 0 vireo_mcml_buf_1
X104 N103 N103_N N104 N104_N VBN VBP VDD 0 vireo_mcml_buf_1
X105 N104 N104_N N105 N105_N VBN VBP VDD 0 vireo_mcml_buf_1
X106 N105 N105_N N106 N106_N VBN VBP VDD 0 vireo_mcml_buf_1

* wiring
CW1 N1 0 {cwire}
CW1N N1_N 0 {cwire}
CW2 N2 0 {cwire}
CW2N N2_N 0 {cwire}
CW3 N3 0 {cwire}
CW3N N3_N 0 {cwire}
CW4 N4 0 {cwire}
CW4N N4_N 0 {cwire}
CW5 N5 0 {cwire}
CW5N N5_N 0 {cwire}
CW6 N6 0 {cwire}
CW6N N6_N 0 {cwire}
CW7 N7 0 {cwire}
CW7N N7_N 0 {cwire}
CW8 N8 0 {cwire}
CW8N N8_N 0 {cwire}
CW9 N9 0 {cwire}
CW9N N9_N 0 {cwire}
CW10 N10 0 {cwire}
CW10N N10_N 0 {cwire}
CW11 N11 0 {cwire}
CW11N N11_N 0 {cwire}
CW12 N12 0 {cwire}
CW12N N12_N 0 {cwire}
CW13 N13 0 {cwire}
CW13N N13_N 0 {cwire}
CW14 N14 0 {cwire}
CW14N N14_N 0 {cwire}
CW15 N15 0 {cwire}
CW15N N15_N 0 {cwire}
CW16 N16 0 {cwire}
CW16N N16_N 0 {cwire}
CW17 N17 0 {cwire}
CW17N N17_N 0 {cwire}
CW18 N18 0 {cwire}
CW18N N18_N 0 {cwire}
CW19 N19 0 {cwire}
CW19N N19_N 0 {cwire}
CW20 N20 0 {cwire}
CW20N N20_N 0 {cwire}
CW21 N21 0 {cwire}
CW21N N21_N 0 {cwire}
CW22 N22 0 {cwire}
CW22N N22_N 0 {cwire}
CW23 N23 0 {cwire}
CW23N N23_N 0 {cwire}
CW24 N24 0 {cwire}
CW24N N24_N 0 {cwire}
CW25 N25 0 {cwire}
CW25N N25_N 0 {cwire}
CW26 N26 0 {cwire}
CW26N N26_N 0 {cwire}
CW27 N27 0 {cwire}
CW27N N27_N 0 {cwire}
CW28 N28 0 {cwire}
CW28N N28_N 0 {cwire}
CW29 N29 0 {cwire}
CW29N N29_N 0 {cwire}
CW30 N30 0 {cwire}
CW30N N30_N 0 {cwire}
CW31 N31 0 {cwire}
CW31N N31_N 0 {cwire}
CW32 N32 0 {cwire}
CW32N N32_N 0 {cwire}
CW33 N33 0 {cwire}
CW33N N33_N 0 {cwire}
CW34 N34 0 {cwire}
CW34N N34_N 0 {cwire}
CW35 N35 0 {cwire}
CW35N N35_N 0 {cwire}
CW36 N36 0 {cwire}
CW36N N36_N 0 {cwire}
CW37 N37 0 {cwire}
CW37N N37_N 0 {cwire}
CW38 N38 0 {cwire}
CW38N N38_N 0 {cwire}
CW39 N39 0 {cwire}
CW39N N39_N 0 {cwire}
CW40 N40 0 {cwire}
CW40N N40_N 0 {cwire}
CW41 N41 0 {cwire}
CW41N N41_N 0 {cwire}
CW42 N42 0 {cwire}
CW42N N42_N 0 {cwire}
CW43 N43 0 {cwire}
CW43N N43_N 0 {cwire}
CW44 N44 0 {cwire}
CW44N N44_N 0 {cwire}
CW45 N45 0 {cwire}
CW45N N45_N 0 {cwire}
CW46 N46 0 {cwire}
CW46N N46_N 0 {cwire}
CW47 N47 0 {cwire}
CW47N N47_N 0 {cwire}
CW48 N48 0 {cwire}
CW48N N48_N 0 {cwire}
CW49 N49 0 {cwire}
CW49N N49_N 0 {cwire}
CW50 N50 0 {cwire}
CW50N N50_N 0 {cwire}
CW51 N51 0 {cwire}
CW51N N51_N 0 {cwire}
CW52 N52 0 {cwire}
CW52N N52_N 0 {cwire}
CW53 N53 0 {cwire}
CW53N N53_N 0 {cwire}
CW54 N54 0 {cwire}
CW54N N54_N 0 {cwire}
CW55 N55 0 {cwire}
CW55N N55_N 0 {cwire}
CW56 N56 0 {cwire}
CW56N N56_N 0 {cwire}
CW57 N57 0 {cwire}
CW57N N57_N 0 {cwire}
CW58 N58 0 {cwire}
CW58N N58_N 0 {cwire}
CW59 N59 0 {cwire}
CW59N N59_N 0 {cwire}
CW60 N60 0 {cwire}
CW60N N60_N 0 {cwire}
CW61 N61 0 {cwire}
CW61N N61_N 0 {cwire}
CW62 N62 0 {cwire}
CW62N N62_N 0 {cwire}
CW63 N63 0 {cwire}
CW63N N63_N 0 {cwire}
CW64 N64 0 {cwire}
CW64N N64_N 0 {cwire}
CW65 N65 0 {cwire}
CW65N N65_N 0 {cwire}
CW66 N66 0 {cwire}
CW66N N66_N 0 {cwire}
CW67 N67 0 {cwire}
CW67N N67_N 0 {cwire}
CW68 N68 0 {cwire}
CW68N N68_N 0 {cwire}
CW69 N69 0 {cwire}
CW69N N69_N 0 {cwire}
CW70 N70 0 {cwire}
CW70N N70_N 0 {cwire}
CW71 N71 0 {cwire}
CW71N N71_N 0 {cwire}
CW72 N72 0 {cwire}
CW72N N72_N 0 {cwire}
CW73 N73 0 {cwire}
CW73N N73_N 0 {cwire}
CW74 N74 0 {cwire}
CW74N N74_N 0 {cwire}
CW75 N75 0 {cwire}
CW75N N75_N 0 {cwire}
CW76 N76 0 {cwire}
CW76N N76_N 0 {cwire}
CW77 N77 0 {cwire}
CW77N N77_N 0 {cwire}
CW78 N78 0 {cwire}
CW78N N78_N 0 {cwire}
CW79 N79 0 {cwire}
CW79N N79_N 0 {cwire}
CW80 N80 0 {cwire}
CW80N N80_N 0 {cwire}
CW81 N81 0 {cwire}
CW81N N81_N 0 {cwire}
CW82 N82 0 {cwire}
CW82N N82_N 0 {cwire}
CW83 N83 0 {cwire}
CW83N N83_N 0 {cwire}
CW84 N84 0 {cwire}
CW84N N84_N 0 {cwire}
CW85 N85 0 {cwire}
CW85N N85_N 0 {cwire}
CW86 N86 0 {cwire}
CW86N N86_N 0 {cwire}
CW87 N87 0 {cwire}
CW87N N87_N 0 {cwire}
CW88 N88 0 {cwire}
CW88N N88_N 0 {cwire}
CW89 N89 0 {cwire}
CW89N N89_N 0 {cwire}
CW90 N90 0 {cwire}
CW90N N90_N 0 {cwire}
CW91 N91 0 {cwire}
CW91N N91_N 0 {cwire}
CW92 N92 0 {cwire}
CW92N N92_N 0 {cwire}
CW93 N93 0 {cwire}
CW93N N93_N 0 {cwire}
CW94 N94 0 {cwire}
CW94N N94_N 0 {cwire}
CW95 N95 0 {cwire}
CW95N N95_N 0 {cwire}
CW96 N96 0 {cwire}
CW96N N96_N 0 {cwire}
CW97 N97 0 {cwire}
CW97N N97_N 0 {cwire}
CW98 N98 0 {cwire}
CW98N N98_N 0 {cwire}
CW99 N99 0 {cwire}
CW99N N99_N 0 {cwire}
CW100 N100 0 {cwire}
CW100N N100_N 0 {cwire}
CW101 N101 0 {cwire}
CW101N N101_N 0 {cwire}
CW102 N102 0 {cwire}
CW102N N102_N 0 {cwire}
CW103 N103 0 {cwire}
CW103N N103_N 0 {cwire}
CW104 N104 0 {cwire}
CW104N N104_N 0 {cwire}
CW105 N105 0 {cwire}
CW105N N105_N 0 {cwire}
CW106 N106 0 {cwire}
CW106N N106_N 0 {cwire}

.control
set noaskquit
save v(n1) v(n1_n) v(n106) v(n106_n)

* 72 ns at the characteriser's 1 ps step
tran 1p 72n 0 1p
let in = v(n1) - v(n1_n)
let out = v(n106) - v(n106_n)
meas tran chain_fall trig in val=0 fall=1 targ out val=0 fall=1
meas tran last_high max v(n106) from=60n to=72n
meas tran last_low min v(n106) from=60n to=72n
let chain_ns = chain_fall * 1e9
print chain_ns
let last_swing_v = last_high - last_low
print last_swing_v
.endc

.end

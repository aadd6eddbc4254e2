* MCML termination, one buffer input on A and A_N

.subckt vireo_mcml_term_1 A A_N VBN VBP VDD VSS

* loads
XL1 Y_N VBP VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
XL2 Y VBP VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1

* input pair
XM1 Y_N A TAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 Y A_N TAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* tail
XT TAIL VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2

.ends vireo_mcml_term_1

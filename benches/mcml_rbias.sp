mcml_rbias: vireo_mcml_rbias with 32 vireo_mcml_buf_1 on its stripes

.param iref=20u
.param low={vdd - vdd/3}
.csparam iref_set={iref}

* Each stripe is Metal3 0.2 um wide at 0.103 ohm/sq (the kit's technology LEF), so a
* cell 2.4 um wide adds 1.24 ohm. Its capacitance is in each cell's extraction.
.param rcell=1.24

* supplies and reference
* The transient ramps them from 0, while the operating points take the DC values.
VDD VDD 0 DC {vdd} PWL(0 0 100n {vdd})
VDDB VDDB 0 DC {vdd} PWL(0 0 100n {vdd})
IIREF VDDB IREF DC {iref} PWL(0 0 100n {iref})

* bias
XBIAS IREF VBN0 VBP0 VDDB 0 vireo_mcml_rbias

* inputs at the cells' levels, ramped with the supplies
VHIGH HIGH 0 DC {vdd} PWL(0 0 100n {vdd})
VLOW LOW 0 DC {low} PWL(0 0 100n {low})

* stripes, the bias cell at the left end
.subckt stripe_segment VBN_IN VBP_IN VBN VBP HIGH LOW VDD
RN VBN_IN VBN {rcell}
RP VBP_IN VBP {rcell}
XC HIGH LOW X X_N VBN VBP VDD 0 vireo_mcml_buf_1
.ends stripe_segment

XS1 VBN0 VBP0 VBN1 VBP1 HIGH LOW VDD stripe_segment
XS2 VBN1 VBP1 VBN2 VBP2 HIGH LOW VDD stripe_segment
XS3 VBN2 VBP2 VBN3 VBP3 HIGH LOW VDD stripe_segment
XS4 VBN3 VBP3 VBN4 VBP4 HIGH LOW VDD stripe_segment
XS5 VBN4 VBP4 VBN5 VBP5 HIGH LOW VDD stripe_segment
XS6 VBN5 VBP5 VBN6 VBP6 HIGH LOW VDD stripe_segment
XS7 VBN6 VBP6 VBN7 VBP7 HIGH LOW VDD stripe_segment
XS8 VBN7 VBP7 VBN8 VBP8 HIGH LOW VDD stripe_segment
XS9 VBN8 VBP8 VBN9 VBP9 HIGH LOW VDD stripe_segment
XS10 VBN9 VBP9 VBN10 VBP10 HIGH LOW VDD stripe_segment
XS11 VBN10 VBP10 VBN11 VBP11 HIGH LOW VDD stripe_segment
XS12 VBN11 VBP11 VBN12 VBP12 HIGH LOW VDD stripe_segment
XS13 VBN12 VBP12 VBN13 VBP13 HIGH LOW VDD stripe_segment
XS14 VBN13 VBP13 VBN14 VBP14 HIGH LOW VDD stripe_segment
XS15 VBN14 VBP14 VBN15 VBP15 HIGH LOW VDD stripe_segment
XS16 VBN15 VBP15 VBN16 VBP16 HIGH LOW VDD stripe_segment
XS17 VBN16 VBP16 VBN17 VBP17 HIGH LOW VDD stripe_segment
XS18 VBN17 VBP17 VBN18 VBP18 HIGH LOW VDD stripe_segment
XS19 VBN18 VBP18 VBN19 VBP19 HIGH LOW VDD stripe_segment
XS20 VBN19 VBP19 VBN20 VBP20 HIGH LOW VDD stripe_segment
XS21 VBN20 VBP20 VBN21 VBP21 HIGH LOW VDD stripe_segment
XS22 VBN21 VBP21 VBN22 VBP22 HIGH LOW VDD stripe_segment
XS23 VBN22 VBP22 VBN23 VBP23 HIGH LOW VDD stripe_segment
XS24 VBN23 VBP23 VBN24 VBP24 HIGH LOW VDD stripe_segment
XS25 VBN24 VBP24 VBN25 VBP25 HIGH LOW VDD stripe_segment
XS26 VBN25 VBP25 VBN26 VBP26 HIGH LOW VDD stripe_segment
XS27 VBN26 VBP26 VBN27 VBP27 HIGH LOW VDD stripe_segment
XS28 VBN27 VBP27 VBN28 VBP28 HIGH LOW VDD stripe_segment
XS29 VBN28 VBP28 VBN29 VBP29 HIGH LOW VDD stripe_segment
XS30 VBN29 VBP29 VBN30 VBP30 HIGH LOW VDD stripe_segment
XS31 VBN30 VBP30 VBN31 VBP31 HIGH LOW VDD stripe_segment
XS32 VBN31 VBP31 VBN32 VBP32 HIGH LOW VDD stripe_segment

.control
set noaskquit
set num_threads=1

* swing of the nearest and the farthest cell
op
let third = v(vdd) / 3
let swing_near = v(xs1.x) - v(xs1.x_n)
let swing_far = v(xs32.x) - v(xs32.x_n)
let swing_error_pct = abs(swing_near / third - 1) * 100
print swing_error_pct
let swing_error_pct = abs(swing_far / third - 1) * 100
print swing_error_pct
let vbn_final = v(vbn32)
let vbp_final = v(vbp32)
print vbn_final vbp_final

* IREF open
alter iiref dc = 0
op
let open_tail_na = -i(vdd) / 32 * 1e9
let open_vbn_mv = v(vbn32) * 1e3
print open_tail_na open_vbn_mv
alter iiref dc = iref_set

* start from VDD at 0
tran 1n 1u 0 1n
let vbn_band = abs(v(vbn32) / op1.vbn_final - 1) - 0.01
let vbp_band = abs(v(vbp32) / op1.vbp_final - 1) - 0.01
meas tran vbn_band_end find vbn_band at = 1u
meas tran vbp_band_end find vbp_band at = 1u
* A node that never enters the band has no crossing to measure, and a failed measure would
* void the run with its swing and open-tail figures, so only a node that ends in band is timed.
if vbn_band_end < 0
  meas tran vbn_settled when vbn_band = 0 fall = last to = 1u
  let settle_ns = vbn_settled * 1e9
  print settle_ns
else
  echo VBN is not within 1 % at 1 us
end
if vbp_band_end < 0
  meas tran vbp_settled when vbp_band = 0 fall = last to = 1u
  let settle_ns = vbp_settled * 1e9
  print settle_ns
else
  echo VBP is not within 1 % at 1 us
end

.endc

.end

mcml_term: pin capacitance of vireo_mcml_term_1 against one vireo_mcml_buf_1 input

.param iref=20u
.param low={vdd - vdd/3}
.param edge=20p

* A rises at 1 ns and falls at 5 ns, and A_N does the opposite. Each edge has 3.5 ns
* to settle, about forty time constants of the loaded buffer's output (20 kOhm on
* about 4.5 fF), so that the Miller charge through the input devices' drains is counted
* whole in each cell.
.param first=1n
.param second=5n
.param stop=9n

* Each output rail of the buffer carries its standard load as in benches/mcml_buf.sp,
* two buffer inputs and 10 um of Metal2 at 0.169 fF/um.
.param cwire=1.7f

* supplies
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* bias
IIREF VDDB IREF {iref}
XBIAS IREF VBN VBP VDDB 0 vireo_mcml_rbias

* termination
VTA TA 0 pulse({low} {vdd} {first} {edge} {edge} {second - first - edge} {stop})
VTA_N TA_N 0 pulse({vdd} {low} {first} {edge} {edge} {second - first - edge} {stop})
XTERM TA TA_N VBN VBP VDD 0 vireo_mcml_term_1

* buffer
VBA BA 0 pulse({low} {vdd} {first} {edge} {edge} {second - first - edge} {stop})
VBA_N BA_N 0 pulse({vdd} {low} {first} {edge} {edge} {second - first - edge} {stop})
XBUF BA BA_N BX BX_N VBN VBP VDD 0 vireo_mcml_buf_1

* standard load of the buffer
XF1 BX BX_N F1 F1_N VBN VBP VDD 0 vireo_mcml_buf_1
XF2 BX BX_N F2 F2_N VBN VBP VDD 0 vireo_mcml_buf_1
CWX BX 0 {cwire}
CWXN BX_N 0 {cwire}
CWF1 F1 0 {cwire}
CWF1N F1_N 0 {cwire}
CWF2 F2 0 {cwire}
CWF2N F2_N 0 {cwire}

.control
set noaskquit
set num_threads=1

tran 1p 9n 0 2p

* each source's current over each edge and its settling
* A source that charges its pin carries negative current, so a pin's charge over an
* edge is the negative of its integral.
meas tran integral_ta_rise integ i(vta) from=0.5n to=4.5n
meas tran integral_ta_fall integ i(vta) from=4.5n to=8.5n
meas tran integral_tan_fall integ i(vta_n) from=0.5n to=4.5n
meas tran integral_tan_rise integ i(vta_n) from=4.5n to=8.5n
meas tran integral_ba_rise integ i(vba) from=0.5n to=4.5n
meas tran integral_ba_fall integ i(vba) from=4.5n to=8.5n
meas tran integral_ban_fall integ i(vba_n) from=0.5n to=4.5n
meas tran integral_ban_rise integ i(vba_n) from=4.5n to=8.5n

* levels of each source, before the first edge and before the second
meas tran ta_low find v(ta) at=0.5n
meas tran ta_high find v(ta) at=4.5n
meas tran ba_low find v(ba) at=0.5n
meas tran ba_high find v(ba) at=4.5n
meas tran tan_high find v(ta_n) at=0.5n
meas tran tan_low find v(ta_n) at=4.5n
meas tran ban_high find v(ba_n) at=0.5n
meas tran ban_low find v(ba_n) at=4.5n

* capacitance of each pin over both of its edges, on the swing read back from its source
let term_a = (integral_ta_fall - integral_ta_rise) / (2 * (ta_high - ta_low))
let term_a_n = (integral_tan_fall - integral_tan_rise) / (2 * (tan_high - tan_low))
let buf_a = (integral_ba_fall - integral_ba_rise) / (2 * (ba_high - ba_low))
let buf_a_n = (integral_ban_fall - integral_ban_rise) / (2 * (ban_high - ban_low))

let cap_a_ff = term_a * 1e15
print cap_a_ff
let cap_a_n_ff = term_a_n * 1e15
print cap_a_n_ff
let buf_a_ff = buf_a * 1e15
print buf_a_ff
let buf_a_n_ff = buf_a_n * 1e15
print buf_a_n_ff

* ratio and mismatch
* A buffer input holds about 1.2 fF. A pin under a tenth of that is not connected, so
* the figures that divide by it stay unprinted and their rows fail as unmeasured rather
* than reading zero or a quotient of noise. The mismatch is taken on the mean of A and A_N.
let floor = 0.1e-15
if buf_a > floor
  let cap_ratio = term_a / buf_a
  print cap_ratio
  unlet cap_ratio
end
if buf_a_n > floor
  let cap_ratio = term_a_n / buf_a_n
  print cap_ratio
  unlet cap_ratio
end
if term_a > floor
  if term_a_n > floor
    let cap_mismatch_pct = 100 * abs(term_a - term_a_n) / ((term_a + term_a_n) / 2)
    print cap_mismatch_pct
  end
end
.endc

.end

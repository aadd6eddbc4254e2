mcml_buf: three vireo_mcml_buf_1 on the replica bias at standard load

.param iref=20u
.param period=4n
.param edge={min(20p, period/8)}
.param low={vdd - vdd/3}

* Each output rail carries 10 um of Metal2 at 0.169 fF/um (the kit's RC fit for
* Metal2 in libs.tech/librelane), about four 2.4 um cell widths, as for a fan-out
* of two to neighbours in the same row.
.param cwire=1.7f

* supplies
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VTAIL VSS2 0 0

* bias
IIREF VDDB IREF {iref}
XBIAS IREF VBN VBP VDDB 0 vireo_mcml_rbias

* input pair
VA A 0 pulse({vdd} {low} {period/4} {edge} {edge} {period/2 - edge} {period})
VA_N A_N 0 pulse({low} {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})

* chain
X1 A A_N X1 X1_N VBN VBP VDD 0 vireo_mcml_buf_1
X2 X1 X1_N X2 X2_N VBN VBP VDD VSS2 vireo_mcml_buf_1
X3 X2 X2_N X3 X3_N VBN VBP VDD 0 vireo_mcml_buf_1

* second fan-out
XF1 X1 X1_N F1 F1_N VBN VBP VDD 0 vireo_mcml_buf_1
XF2 X2 X2_N F2 F2_N VBN VBP VDD 0 vireo_mcml_buf_1
XF3 X3 X3_N F3 F3_N VBN VBP VDD 0 vireo_mcml_buf_1
XG3 X3 X3_N G3 G3_N VBN VBP VDD 0 vireo_mcml_buf_1

* wiring
CW1 X1 0 {cwire}
CW1N X1_N 0 {cwire}
CW2 X2 0 {cwire}
CW2N X2_N 0 {cwire}
CW3 X3 0 {cwire}
CW3N X3_N 0 {cwire}
CWF1 F1 0 {cwire}
CWF1N F1_N 0 {cwire}
CWF2 F2 0 {cwire}
CWF2N F2_N 0 {cwire}
CWF3 F3 0 {cwire}
CWF3N F3_N 0 {cwire}
CWG3 G3 0 {cwire}
CWG3N G3_N 0 {cwire}

* probe of the second buffer's tail
* Signoff renumbers the extracted cell's devices, so the tail's own operating point
* cannot be read. XTP copies the tail, and ETP holds its drain at the tail's drain
* without loading the cell, so its vdss is the tail's saturation voltage.
XTP TPD VBN 0 0 sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2
ETP TPD 0 X2.TAIL 0 1

.control
set noaskquit
set num_threads=1

* levels with A high, then low, at 0.25 GHz
save all @n.xtp.nsg13_lv_nmos[vdss]
tran 1p 4n 0 2p
meas tran x1_high find v(x1) at=0.95n
meas tran x1_low find v(x1) at=2.95n
meas tran x2_high find v(x2) at=0.95n
meas tran x2_low find v(x2) at=2.95n
meas tran x2n_high find v(x2_n) at=2.95n
meas tran x2n_low find v(x2_n) at=0.95n
meas tran x3_high find v(x3) at=0.95n
meas tran x3_low find v(x3) at=2.95n
meas tran x3n_high find v(x3_n) at=2.95n
meas tran x3n_low find v(x3_n) at=0.95n
meas tran tail find i(vtail) at=0.95n
meas tran vbp find v(vbp) at=0.95n
meas tran tail_drain find v(x2.tail) at=0.95n
meas tran tail_vdsat find @n.xtp.nsg13_lv_nmos[vdss] at=0.95n

* swing of both rails of the second and third buffers
let swing_v = x2_high - x2_low
print swing_v
let swing_v = x2n_high - x2n_low
print swing_v
let swing_v = x3_high - x3_low
print swing_v
let swing_v = x3n_high - x3n_low
print swing_v
let least = min(x3_high - x3_low, x3n_high - x3n_low)

* tail of the second buffer
let tail_ua = tail * 1e6
print tail_ua

* bias and tail drain, for the IREF study
let vbp_v = vbp
print vbp_v
let tail_drain_v = tail_drain
print tail_drain_v

* tail headroom of the second buffer
let tail_margin_mv = (tail_drain - tail_vdsat) * 1e3
print tail_margin_mv

* A to X at mid-swing, both edges
* The second buffer's input still carries the shape of the ideal source, so its
* delay is printed as delay_x2_ps and only the third buffer's is judged.
let mid1 = (x1_high + x1_low) / 2
let mid2 = (x2_high + x2_low) / 2
let mid3 = (x3_high + x3_low) / 2
* A stage whose rails moved less than half the least guaranteed swing has no
* mid-swing crossing to time, so its delays stay unprinted and mcml_delay fails
* as unmeasured rather than passing on a crossing at the last time point. The gate
* reads the lesser movement of X and X_N, because a stage whose complement barely
* moves gives the next stage no proper differential edge.
* A failed measure leaves the previous figure in place, and print would show it
* again under the failed edge, so each is cleared after printing.
let moved2 = min(x2_high - x2_low, x2n_high - x2n_low)
if moved2 >= 0.15
  meas tran fall2 trig v(x1) val=$&mid1 fall=1 targ v(x2) val=$&mid2 fall=1
  meas tran rise2 trig v(x1) val=$&mid1 rise=1 targ v(x2) val=$&mid2 rise=1
  let delay_x2_ps = fall2 * 1e12
  print delay_x2_ps
  unlet delay_x2_ps
  let delay_x2_ps = rise2 * 1e12
  print delay_x2_ps
  unlet delay_x2_ps
end
let moved3 = min(x3_high - x3_low, x3n_high - x3n_low)
if moved3 >= 0.15
  meas tran fall3 trig v(x2) val=$&mid2 fall=1 targ v(x3) val=$&mid3 fall=1
  meas tran rise3 trig v(x2) val=$&mid2 rise=1 targ v(x3) val=$&mid3 rise=1
  let delay_ps = fall3 * 1e12
  print delay_ps
  unlet delay_ps
  let delay_ps = rise3 * 1e12
  print delay_ps
  unlet delay_ps
end

* rate: bisection in log frequency over 0.25 to 8 GHz, 7 steps
* The half period at 0.25 GHz is over ten time constants, so the third buffer's
* static swing stands for the lower end.
set lo = 0
set hi = 8e9
if least >= 0.3
  set lo = 0.25e9
  repeat 7
    let freq = sqrt($lo * $hi)
    let per = 1 / freq
    let stop = 5 * per
    let tmax = per / 50
    let from = 3 * per
    set freq = "$&freq"
    set per = "$&per"
    set stop = "$&stop"
    set tmax = "$&tmax"
    set from = "$&from"
    alterparam period = $per
    reset
    tran $tmax $stop 0 $tmax
    meas tran x3_top max v(x3) from=$from to=$stop
    meas tran x3_bottom min v(x3) from=$from to=$stop
    meas tran x3n_top max v(x3_n) from=$from to=$stop
    meas tran x3n_bottom min v(x3_n) from=$from to=$stop
    let kept = min(x3_top - x3_bottom, x3n_top - x3n_bottom)
    if kept >= 0.3
      set lo = $freq
    else
      set hi = $freq
    end
  end
end
let rate_ghz = $lo / 1e9
print rate_ghz
.endc

.end

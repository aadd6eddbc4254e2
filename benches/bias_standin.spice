* Stand-in for vireo_mcml_rbias, used until that cell is built. It is not a
* library cell: the amplifier and the divider are ideal, the mirror and the replica
* are kit devices sized as in vireo_mcml_buf_1.

.subckt vireo_bias_standin VBN VBP VDDB VSS iref=20u

* reference current and tail mirror
* A copy of the on-side input device sits above the diode, as the input pair sits
* above each cell's tail. It holds the diode's drain near the tails' drains at ss
* only. At tt and ff it is in triode, so the diode's drain sits below VBN and well
* below the tails' drains, and the tails carry more than IREF, most at ff
* (doc/replica_bias.rst).
IREF VDDB VBN {iref}
XDS VBN VDDB DD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XD DD VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2

* low level, two thirds of VDDB
RTOP VDDB LOW 100k
RMID LOW MID 100k
RBOT MID VSS 100k

* replica half-gate
* The off-side device has its gate at the low level, as in a cell whose input
* has switched, so that it takes its share of the tail and the common source sits
* where the cells' does.
XRL REP VBP VDDB VDDB sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
XRON REP VDDB RT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XROFF VDDB LOW RT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRT RT VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2

* ideal amplifier holding REP at the low level
* The pole is set low (160 kHz, unity gain near 160 MHz) so that the loop is
* stable against the replica node without a compensation study.
BAMP AMP VSS V = max(0, min(V(VDDB,VSS), 1000*(V(REP,VSS) - V(LOW,VSS)) + V(VDDB,VSS)/2))
RPOLE AMP VBP 1k
CPOLE VBP VSS 1n

.ends vireo_bias_standin

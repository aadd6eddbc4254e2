* Stand-in for vireo_mcml_rbias, used until that cell is built. It is not a
* library cell: the amplifier is ideal and only the replica is made of kit devices.

.subckt vireo_bias_standin VBN VBP VDDB VSS iref=20u

* reference current and tail mirror
IREF VDDB VBN {iref}
XD VBN VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2

* replica half-gate
XRL REP VBP VDDB VDDB sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XRI REP VDDB RT VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XRT RT VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2

* ideal amplifier holding REP at VDD - VDD/3
* The pole is set low (160 kHz, unity gain near 160 MHz) so that the loop is
* stable against the replica node without a compensation study.
BAMP AMP VSS V = max(0, min(V(VDDB,VSS), 1000*(V(REP,VSS) - 2*V(VDDB,VSS)/3) + V(VDDB,VSS)/2))
RPOLE AMP VBP 1k
CPOLE VBP VSS 1n

.ends vireo_bias_standin

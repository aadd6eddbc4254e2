* vireo_mcml_rbias as a loop of controlled sources with two poles, opened by the loop
* script at the gate of XA2 as in the cell
* The test's header sets the ideal_ values.

* transconductance, and the finite load that its gate puts on REP
.subckt rbias_bench_nmos d g s b
GM d s g s {ideal_gm1}
RLOAD g s {ideal_rload}
.ends rbias_bench_nmos

.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS

* VBN, IREF on 25 kOhm
RREF IREF VSS 25k
EBN VBN VSS IREF VSS 1

* first stage, its pole at V1
XA2 V1 REP VSS VSS rbias_bench_nmos
R1 V1 VSS {ideal_r1}
C1 V1 VSS {ideal_c1}

* output stage, its pole at VBP
E2 N2 VSS V1 VSS {ideal_a2}
R2 N2 VBP 1k
C2 VBP VSS {ideal_c2}

* replica, a transconductance into its own output resistance
G3 VSS REP VBP VSS {ideal_g3}
RS REP VSS {ideal_rsource}

.ends vireo_mcml_rbias

* vireo_mcml_rbias as fixed levels, each reached through an RC of its own
* The test's header sets ideal_tau_n and ideal_tau_p.

.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS

* VBN, IREF on 25 kOhm
RREF IREF VSS 25k
EBN NBN VSS IREF VSS 1
RBN NBN VBN 1k
CBN VBN VSS {ideal_tau_n / 1k}

* VBP, a third of VDD
EBP NBP VSS VDD VSS {1/3}
RBP NBP VBP 1k
CBP VBP VSS {ideal_tau_p / 1k}

* The cell's own 12 uA, which no figure of the buffers may count.
RSUPPLY VDD VSS 100k

.ends vireo_mcml_rbias

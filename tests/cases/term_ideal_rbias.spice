* vireo_mcml_rbias as fixed levels, with no loop and no kit devices

.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS
RREF IREF VSS 25k
RBN IREF VBN 1k
RBP VDD VBP 100k
RBPN VBP VSS 50k
.ends vireo_mcml_rbias

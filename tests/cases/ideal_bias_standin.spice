* vireo_bias_standin as fixed levels, with no loop and no kit devices

.subckt vireo_bias_standin VBN VBP VDDB VSS iref=20u
IREF VDDB VBN {iref}
RBN VBN VSS 25k
RBP VDDB VBP 100k
RBPN VBP VSS 50k
.ends vireo_bias_standin

* a device of a kit that does not exist
.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS
XM1 X_N A TAIL VSS nokit w=0.4u l=0.13u
.ends vireo_mcml_buf_1

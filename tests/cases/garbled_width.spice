* a width that is not a number
.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS
XM1 X_N A TAIL VSS sg13_lv_nmos w=0.4uu l=0.13u
.ends vireo_mcml_buf_1

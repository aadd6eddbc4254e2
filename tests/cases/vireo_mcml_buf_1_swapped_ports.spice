* extracted-style netlist whose outputs come in the other order
.subckt vireo_mcml_buf_1 A A_N X_N X VBN VBP VDD VSS
X0 X_N VBP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends

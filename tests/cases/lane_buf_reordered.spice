* Written for the test: vireo_mcml_buf_1 with its ports in an order other than the schematic's
.subckt vireo_mcml_buf_1 VDD VSS VBP VBN X_N X A_N A
.ends

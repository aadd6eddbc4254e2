* Written for the test: the port line of the extracted vireo_mcml_term_1
.subckt vireo_mcml_term_1 A A_N VBN VBP VDD VSS
.ends

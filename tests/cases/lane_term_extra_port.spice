* Written for the test: vireo_mcml_term_1 with a port B that vireo_demo leaves open
.subckt vireo_mcml_term_1 A A_N B VBN VBP VDD VSS
.ends

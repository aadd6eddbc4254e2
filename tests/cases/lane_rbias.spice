* Written for the test: the port line of the extracted vireo_mcml_rbias
.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS
.ends

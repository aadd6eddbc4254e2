* vireo_mcml_buf_1 and vireo_mcml_term_1 as ideal capacitors on their inputs
* The test's header sets ideal_buffer, ideal_a and ideal_a_n.

.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS
CA A VSS {ideal_buffer}
CAN A_N VSS {ideal_buffer}
RX VDD X 20k
RXN VDD X_N 20k
.ends vireo_mcml_buf_1

.subckt vireo_mcml_term_1 A A_N VBN VBP VDD VSS
CA A VSS {ideal_a}
CAN A_N VSS {ideal_a_n}
.ends vireo_mcml_term_1

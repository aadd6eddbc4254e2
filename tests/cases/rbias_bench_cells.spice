* vireo_mcml_buf_1 as an ideal current steer whose tail follows VBN
* The test's header sets ideal_gm, ideal_leak and ideal_rx.

.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS

* steer
* The tail is ideal_gm times VBN plus a fixed leakage, which is all that flows with VBN at 0 V.
BX X VSS I = ({ideal_gm} * V(VBN, VSS) + {ideal_leak}) * (1 - tanh(V(A, A_N) / 1m)) / 2
BXN X_N VSS I = ({ideal_gm} * V(VBN, VSS) + {ideal_leak}) * (1 + tanh(V(A, A_N) / 1m)) / 2

* loads
RX VDD X {ideal_rx}
RXN VDD X_N {ideal_rx}

.ends vireo_mcml_buf_1

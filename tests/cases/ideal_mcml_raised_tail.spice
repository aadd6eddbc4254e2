* vireo_mcml_buf_1 as ideal_mcml.spice, with its tail node held at 0.25 V in place of 0 V
* The test's header sets ideal_itail, ideal_rx, ideal_rxn, ideal_cx and ideal_cxn.

.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS

* steer
* The tanh is 1 mV wide, so the pair is fully switched a few millivolts past the crossing.
BX X TAIL I = {ideal_itail} * (1 - tanh(V(A, A_N) / 1m)) / 2
BXN X_N TAIL I = {ideal_itail} * (1 + tanh(V(A, A_N) / 1m)) / 2

* tail
* The bench probes v(x2.tail), so the current returns to VSS through a named TAIL node,
* here held 0.25 V above VSS as a tail's drain would sit.
VTAIL TAIL VSS 0.25

* loads
RX VDD X {ideal_rx}
RXN VDD X_N {ideal_rxn}
CX VDD X {ideal_cx}
CXN VDD X_N {ideal_cxn}

.ends vireo_mcml_buf_1

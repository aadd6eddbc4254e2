* vireo_mcml_buf_1 stuck with the whole tail on X_N, so that neither output moves

.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS

* steer
BXN X_N TAIL I = {ideal_itail}

* tail
VTAIL TAIL VSS 0

* loads
RX VDD X {ideal_rx}
RXN VDD X_N {ideal_rxn}
CX VDD X {ideal_cx}
CXN VDD X_N {ideal_cxn}

.ends vireo_mcml_buf_1

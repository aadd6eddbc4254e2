* vireo_mcml_buf_1 that follows the first fall of A and then holds X low

.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS

* hold
* HELD charges while A is below A_N and stops near 1 V. Nothing discharges it,
* so the steer keeps the state of the first fall.
BSET VSS HELD I = 1m * (1 - tanh(V(A, A_N) / 1m)) / 2 * (1 - tanh((V(HELD, VSS) - 1) / 10m)) / 2
CHELD HELD VSS 10f
RHELD HELD VSS 1T

* steer
BX X TAIL I = {ideal_itail} * (1 + tanh((V(HELD, VSS) - 0.5) / 1m)) / 2
BXN X_N TAIL I = {ideal_itail} * (1 - tanh((V(HELD, VSS) - 0.5) / 1m)) / 2

* tail
VTAIL TAIL VSS 0

* loads
RX VDD X {ideal_rx}
RXN VDD X_N {ideal_rxn}
CX VDD X {ideal_cx}
CXN VDD X_N {ideal_cxn}

.ends vireo_mcml_buf_1

* Ideal stand-in for vireo_mcml_buf_1 whose supply current is known: 19 uA with A low, 21 uA
* with A high and 1 fC drawn while the pair switches. The outputs come from sources to VSS, so
* their loads draw nothing from VDD.

.subckt vireo_mcml_buf_1 A A_N X X_N VBN VBP VDD VSS
BSTATE STATE VSS V = 0.5 + 0.5*tanh(10*(V(A) - V(A_N)))
BX X VSS V = V(VDD) - 0.4 + 0.4*V(STATE)
BX_N X_N VSS V = V(VDD) - 0.4*V(STATE)
BSUPPLY VDD VSS I = 19u + 2u*V(STATE) + 1f*abs(ddt(V(STATE)))
.ends vireo_mcml_buf_1

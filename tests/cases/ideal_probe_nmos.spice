* sg13_lv_nmos as a square-law device whose vdss is VGS - 0.3 V, for the bench's
* probe of the tail. The OSDI of ideal_probe_nmos.va must be loaded before this is read.

.model ideal_probe ideal_probe_nmos vt=0.3

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
Nsg13_lv_nmos d g s b ideal_probe
.ends sg13_lv_nmos

* sg13_lv_nmos as a plain resistor, which has no operating point to give vdss

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
RPROBE d s 1meg
.ends sg13_lv_nmos

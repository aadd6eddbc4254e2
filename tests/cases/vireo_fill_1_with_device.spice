* fill with a stray device

.subckt vireo_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
XM1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends vireo_fill_1

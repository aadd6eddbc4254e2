* fill, one site: rails, NWell band and ties

.subckt vireo_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends vireo_fill_1

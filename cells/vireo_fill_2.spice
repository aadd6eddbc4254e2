* fill, two sites: rails, NWell band and ties

.subckt vireo_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ends vireo_fill_2

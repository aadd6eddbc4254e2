* fill with a signal port

.subckt vireo_fill_1 A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ends vireo_fill_1

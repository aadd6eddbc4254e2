* buffer with an enable port EN that the lane does not connect

.subckt vireo_mcml_buf_1 A A_N EN X X_N VBN VBP VDD VSS

* loads
XL1 X_N VBP VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
XL2 X VBP VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1

* input pair
XM1 X_N A TAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 X A_N TAIL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* tail, switched by EN
XT TAIL VBN SW VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2
XS SW EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

.ends vireo_mcml_buf_1

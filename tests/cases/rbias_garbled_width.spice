* a width that is not a number
.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS
XD IREF IREF VSS VSS sg13_lv_nmos w=0.75uu l=0.5u ng=1 m=2
.ends vireo_mcml_rbias

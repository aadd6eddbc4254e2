* a device of a kit that does not exist
.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS
XD IREF IREF VSS VSS nokit w=0.75u l=0.5u ng=1 m=2
.ends vireo_mcml_rbias

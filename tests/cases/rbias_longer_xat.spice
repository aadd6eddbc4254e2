* vireo_mcml_rbias with XAT 4.5 um long, and XCC as two fingers of 0.5 um a device,
* which the NMOS band holds

.subckt vireo_mcml_rbias IREF VBN VBP VDD VSS

* tail mirror
* XDS copies the on-side input device above the diode, as the input pair sits above each
* cell's tail. XF passes the diode's gate to VBN and carries no current.
XDS IREF VDD DD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XD DD IREF VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2
XF IREF VDD VBN VSS sg13_lv_nmos w=0.3u l=1.2u ng=1 m=1

* low level, two thirds of VDD
* Nine equal rppd units, three to each leg, so that only their ratio sets the swing.
XR1 VDD D1 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR2 D1 D2 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR3 D2 LOW VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR4 LOW D4 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR5 D4 D5 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR6 D5 MID VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR7 MID D7 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR8 D7 D8 VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR9 D8 VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0

* replica half-gate
XRL REP VBP VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1 m=1
XRON REP VDD RT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XROFF VDD LOW RT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRT RT VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=2

* first stage
XA1 N1 LOW CS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XA2 V1 REP CS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XA3 N1 N1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XA4 V1 N1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XAT CS VBN VSS VSS sg13_lv_nmos w=0.3u l=4.5u ng=1 m=1

* output stage
XO VBP V1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=3
XS VBP VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 m=1

* Miller compensation
* XCC is a gate capacitor and XRZ, always on, the resistor that moves its zero.
XCC CZ V1 CZ VSS sg13_lv_nmos w=1u l=5u ng=2 m=4
XRZ CZ VDD VBP VSS sg13_lv_nmos w=0.3u l=1.2u ng=1 m=1

.ends vireo_mcml_rbias

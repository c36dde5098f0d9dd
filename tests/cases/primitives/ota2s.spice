* two-stage miller ota, compensation capacitor left out

.subckt ota2s INP INN OUT IBIAS VDD VSS
.param wpair=4u

* input pair
XM1 N1 INN TAIL VDD sg13_lv_pmos w={wpair} l=0.5u ng=4
XM2 N2 INP TAIL VDD sg13_lv_pmos w={wpair} l=0.5u ng=4

* mirror load
XM3 N1 N1 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM4 N2 N1 VSS VSS sg13_lv_nmos w=2u l=1u ng=2

* tail and bias
XM5 TAIL IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XM6 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=1u ng=2

* second stage
XM7 OUT N2 VSS VSS sg13_lv_nmos
+ w=8u l=1u ng=4
XM8 OUT IBIAS VDD VDD sg13_lv_pmos
+ w=8u l=1u ng=4

.ends

* current-mirror ota: nmos input pair, pmos diode loads mirrored to the output side

.subckt cmota INP INN OUT IBIAS VDD VSS

* input pair
XM1 NA INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2 NB INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2

* diode loads
XM3 NA NA VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XM4 NB NB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2

* output side mirrors
XM5 NC NA VDD VDD sg13_lv_pmos
+ w=4u l=0.5u ng=4
XM6 OUT NB VDD VDD sg13_lv_pmos
+ w=4u l=0.5u ng=4

* turnaround mirror
XM7 NC NC VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM8 OUT NC VSS VSS sg13_lv_nmos w=2u l=1u ng=2

* tail and bias
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2

.ends

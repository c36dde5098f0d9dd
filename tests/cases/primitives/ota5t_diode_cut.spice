* five-transistor ota with the load diode cut, load gates on a bias pin

.subckt ota5t_diode_cut INP INN OUT IBIAS PBIAS VDD VSS

* input pair, two units per side
XM1A N1 INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM1B N1 INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2A OUT INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2B OUT INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2

* current source load
XM3 N1 PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4
XM4 OUT PBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4

* tail and bias
XM5 TAIL IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XM6 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2

.ends

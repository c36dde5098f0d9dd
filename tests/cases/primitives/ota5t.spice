* five-transistor ota: nmos input pair, pmos mirror load, nmos tail from a bias mirror

.subckt ota5t INP INN OUT IBIAS VDD VSS

* input pair, two units per side
XM1A N1 INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM1B N1 INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2A OUT INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2
XM2B OUT INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=2

* mirror load
XM3 N1 N1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4
XM4 OUT N1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=4

* tail and bias
XM5 TAIL IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XM6 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2

.ends

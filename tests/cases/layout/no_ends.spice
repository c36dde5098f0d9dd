* bbpd cut short before its .ends

.subckt bbpd CLK REF EARLY LATE VDD VSS
XMT TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM1A P REF TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1

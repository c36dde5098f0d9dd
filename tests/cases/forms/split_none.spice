* a cell with none of the BBPD's PMOS devices
.subckt bbpd CLK REF EARLY LATE VDD VSS
XMT TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends bbpd

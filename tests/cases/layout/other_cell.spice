* a netlist whose only subcircuit is not bbpd

.subckt inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inverter

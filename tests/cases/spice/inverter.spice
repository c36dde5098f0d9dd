* inverter for the runner's tests

.subckt inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends inv

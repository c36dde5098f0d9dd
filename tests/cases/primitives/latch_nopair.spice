* sram-like latch: cross-coupled inverters with two access switches

.subckt latch_nopair BL BLB WL VDD VSS

* pull-down
XM1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* pull-up
XM3 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM4 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* access switches
XM5 BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends

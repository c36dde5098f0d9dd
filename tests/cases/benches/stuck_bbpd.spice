* bbpd stand-in whose decision is held at EARLY

.subckt bbpd CLK REF EARLY LATE VDD VSS

* loads on the inputs
XMRN REFB REF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRP REFB REF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* outputs tied off
XMEP EARLY VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMLN LATE VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends bbpd

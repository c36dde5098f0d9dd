* bbpd front-end candidate rc, written by studies/frontend/variants.py from static.spice

.subckt bbpd CLK REF EARLY LATE VDD VSS


* tail switch
XMT TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* input pair, four units for the ABBA row
XM1A P REFG TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2A Q VREF TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2B Q VREF TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1B P REFG TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1

* cross-coupled latch
XM3 OP ON P VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM4 ON OP Q VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM5 OP ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM6 ON OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset switches
XM7 OP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 ON CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 P CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 Q CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* two inverters on each output, in the same state at the start of every evaluation, so the latch load does not depend on the held decision
XMIA SET OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIB SET OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIC RESET ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMID RESET ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIE SETB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIF SETB SET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIG RESETB RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIH RESETB RESET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR latch, EARLY = nand(SETB, LATE) and LATE = nand(RESETB, EARLY)
XNA1 EARLY SETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNA2 EARLY LATE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNA3 EARLY SETB SA VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNA4 SA LATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB1 LATE RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNB2 LATE EARLY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNB3 LATE RESETB SB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB4 SB EARLY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* front end (rc): the light chains behind a transmission gate of 0.15 x 1 um devices on each input
XTREFN REF VDD REFI VSS sg13_lv_nmos w=0.15u l=1u ng=1
XTREFP REF VSS REFI VDD sg13_lv_pmos w=0.15u l=1u ng=1
XTCLKN CLK VDD CLKI VSS sg13_lv_nmos w=0.15u l=1u ng=1
XTCLKP CLK VSS CLKI VDD sg13_lv_pmos w=0.15u l=1u ng=1
XBR1N REFB REFI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XBR1P REFB REFI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XBR2N REFG REFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBR2P REFG REFB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBC1N CLKB CLKI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XBC1P CLKB CLKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XBC2N VREF CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBC2P VREF CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bbpd

* bang-bang phase detector: StrongARM latch, output inverters and NOR2 SR latch

.subckt bbpd CLK REF EARLY LATE VDD VSS

* threshold for the second input
XMVP VREF VREF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMVN VREF VREF VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMVC VSS VREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* tail switch
XMT TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4

* input pair, four units for the ABBA row
XM1A P REF TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2A Q VREF TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2B Q VREF TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM1B P REF TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2

* cross-coupled latch
XM3 OP ON P VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM4 ON OP Q VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM5 OP ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XM6 ON OP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* reset switches
XM7 OP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8 ON CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM9 P CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 Q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* output inverters, low through every reset so the latch load does not depend on the held decision
XMIA SET OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIB SET OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIC RESET ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMID RESET ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SR latch, EARLY = nor(RESET, LATE) and LATE = nor(SET, EARLY)
XNA1 SA RESET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XNA2 EARLY LATE SA VDD sg13_lv_pmos w=2u l=0.13u ng=2
XNA3 EARLY RESET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNA4 EARLY LATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB1 SB SET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XNB2 LATE EARLY SB VDD sg13_lv_pmos w=2u l=0.13u ng=2
XNB3 LATE SET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB4 LATE EARLY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends bbpd

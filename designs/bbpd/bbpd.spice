* bang-bang phase detector: buffered inputs, StrongARM latch, two inverters on each output and a NAND2 SR latch

.subckt bbpd CLK REF EARLY LATE VDD VSS

* front end: matched two-inverter buffers carry REF and CLK to the two gates of the input pair,
* so the latch's aperture delay appears on both sides
XBR1N REFB REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBR1P REFB REF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBR2N REFG REFB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBR2P REFG REFB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* a poly resistor in front of the CLK buffer gives its first stage a ramp like the one that REF's
* 1 kohm source gives the REF buffer; its length trims the flip
XRC CLK CLKR VSS rppd w=0.5u l=1.935u
XBC1N CLKB CLKR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBC1P CLKB CLKR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBC2N VREF CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBC2P VREF CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* tail switch
XMT TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* input pair, four units of two fingers each for the cross-quad
XM1A P REFG TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=2
XM2A Q VREF TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=2
XM2B Q VREF TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=2
XM1B P REFG TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=2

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

.ends bbpd

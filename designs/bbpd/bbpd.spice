* bang-bang phase detector: buffered inputs, StrongARM latch, two inverters on each output and a NAND2 SR latch

* sizes are parameters so that the equation check and the sizer can set them; the defaults are the
* signed-off sizes. each group has a finger count (ng_), a finger width (fw_, or fwn_ and fwp_ for the
* NMOS and PMOS of an inverter or gate) and an L (l_); the trim resistor has a width and a length
.subckt bbpd CLK REF EARLY LATE VDD VSS
+ ng_buffer1=1 fwn_buffer1=0.5u fwp_buffer1=1u l_buffer1=0.13u
+ ng_buffer2=1 fwn_buffer2=1u fwp_buffer2=2u l_buffer2=0.13u
+ w_trim=0.5u l_trim=1.935u
+ ng_tail=2 fw_tail=1u l_tail=0.13u
+ ng_pair=2 fw_pair=0.5u l_pair=0.13u
+ ng_latchn=1 fw_latchn=1u l_latchn=0.13u
+ ng_latchp=1 fw_latchp=1u l_latchp=0.13u
+ ng_reset=1 fw_reset=0.5u l_reset=0.13u
+ ng_inverter1=1 fwn_inverter1=0.5u fwp_inverter1=1u l_inverter1=0.13u
+ ng_inverter2=1 fwn_inverter2=0.5u fwp_inverter2=0.5u l_inverter2=0.13u
+ ng_sr=1 fwn_sr=1u fwp_sr=1u l_sr=0.13u

* front end: matched two-inverter buffers carry REF and CLK to the two gates of the input pair,
* so the latch's aperture delay appears on both sides
XBR1N REFB REF VSS VSS sg13_lv_nmos w={ng_buffer1*fwn_buffer1} l={l_buffer1} ng={ng_buffer1}
XBR1P REFB REF VDD VDD sg13_lv_pmos w={ng_buffer1*fwp_buffer1} l={l_buffer1} ng={ng_buffer1}
XBR2N REFG REFB VSS VSS sg13_lv_nmos w={ng_buffer2*fwn_buffer2} l={l_buffer2} ng={ng_buffer2}
XBR2P REFG REFB VDD VDD sg13_lv_pmos w={ng_buffer2*fwp_buffer2} l={l_buffer2} ng={ng_buffer2}
* a poly resistor in front of the CLK buffer gives its first stage a ramp like the one that REF's
* 1 kohm source gives the REF buffer; its length trims the flip
XRC CLK CLKR VSS rppd w={w_trim} l={l_trim}
XBC1N CLKB CLKR VSS VSS sg13_lv_nmos w={ng_buffer1*fwn_buffer1} l={l_buffer1} ng={ng_buffer1}
XBC1P CLKB CLKR VDD VDD sg13_lv_pmos w={ng_buffer1*fwp_buffer1} l={l_buffer1} ng={ng_buffer1}
XBC2N VREF CLKB VSS VSS sg13_lv_nmos w={ng_buffer2*fwn_buffer2} l={l_buffer2} ng={ng_buffer2}
XBC2P VREF CLKB VDD VDD sg13_lv_pmos w={ng_buffer2*fwp_buffer2} l={l_buffer2} ng={ng_buffer2}

* tail switch
XMT TAIL CLK VSS VSS sg13_lv_nmos w={ng_tail*fw_tail} l={l_tail} ng={ng_tail}

* input pair, four units for the cross-quad
XM1A P REFG TAIL VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}
XM2A Q VREF TAIL VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}
XM2B Q VREF TAIL VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}
XM1B P REFG TAIL VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}

* cross-coupled latch
XM3 OP ON P VSS sg13_lv_nmos w={ng_latchn*fw_latchn} l={l_latchn} ng={ng_latchn}
XM4 ON OP Q VSS sg13_lv_nmos w={ng_latchn*fw_latchn} l={l_latchn} ng={ng_latchn}
XM5 OP ON VDD VDD sg13_lv_pmos w={ng_latchp*fw_latchp} l={l_latchp} ng={ng_latchp}
XM6 ON OP VDD VDD sg13_lv_pmos w={ng_latchp*fw_latchp} l={l_latchp} ng={ng_latchp}

* reset switches
XM7 OP CLK VDD VDD sg13_lv_pmos w={ng_reset*fw_reset} l={l_reset} ng={ng_reset}
XM8 ON CLK VDD VDD sg13_lv_pmos w={ng_reset*fw_reset} l={l_reset} ng={ng_reset}
XM9 P CLK VDD VDD sg13_lv_pmos w={ng_reset*fw_reset} l={l_reset} ng={ng_reset}
XM10 Q CLK VDD VDD sg13_lv_pmos w={ng_reset*fw_reset} l={l_reset} ng={ng_reset}

* two inverters on each output, in the same state at the start of every evaluation, so the latch load does not depend on the held decision
XMIA SET OP VSS VSS sg13_lv_nmos w={ng_inverter1*fwn_inverter1} l={l_inverter1} ng={ng_inverter1}
XMIB SET OP VDD VDD sg13_lv_pmos w={ng_inverter1*fwp_inverter1} l={l_inverter1} ng={ng_inverter1}
XMIC RESET ON VSS VSS sg13_lv_nmos w={ng_inverter1*fwn_inverter1} l={l_inverter1} ng={ng_inverter1}
XMID RESET ON VDD VDD sg13_lv_pmos w={ng_inverter1*fwp_inverter1} l={l_inverter1} ng={ng_inverter1}
XMIE SETB SET VSS VSS sg13_lv_nmos w={ng_inverter2*fwn_inverter2} l={l_inverter2} ng={ng_inverter2}
XMIF SETB SET VDD VDD sg13_lv_pmos w={ng_inverter2*fwp_inverter2} l={l_inverter2} ng={ng_inverter2}
XMIG RESETB RESET VSS VSS sg13_lv_nmos w={ng_inverter2*fwn_inverter2} l={l_inverter2} ng={ng_inverter2}
XMIH RESETB RESET VDD VDD sg13_lv_pmos w={ng_inverter2*fwp_inverter2} l={l_inverter2} ng={ng_inverter2}

* SR latch, EARLY = nand(SETB, LATE) and LATE = nand(RESETB, EARLY)
XNA1 EARLY SETB VDD VDD sg13_lv_pmos w={ng_sr*fwp_sr} l={l_sr} ng={ng_sr}
XNA2 EARLY LATE VDD VDD sg13_lv_pmos w={ng_sr*fwp_sr} l={l_sr} ng={ng_sr}
XNA3 EARLY SETB SA VSS sg13_lv_nmos w={ng_sr*fwn_sr} l={l_sr} ng={ng_sr}
XNA4 SA LATE VSS VSS sg13_lv_nmos w={ng_sr*fwn_sr} l={l_sr} ng={ng_sr}
XNB1 LATE RESETB VDD VDD sg13_lv_pmos w={ng_sr*fwp_sr} l={l_sr} ng={ng_sr}
XNB2 LATE EARLY VDD VDD sg13_lv_pmos w={ng_sr*fwp_sr} l={l_sr} ng={ng_sr}
XNB3 LATE RESETB SB VSS sg13_lv_nmos w={ng_sr*fwn_sr} l={l_sr} ng={ng_sr}
XNB4 SB EARLY VSS VSS sg13_lv_nmos w={ng_sr*fwn_sr} l={l_sr} ng={ng_sr}

.ends bbpd

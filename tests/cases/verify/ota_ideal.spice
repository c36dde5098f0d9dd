* ota2s of ideal elements, with an open-loop response, supply, area and slew known by hand

.subckt ota2s INP INN OUT IBIAS VDD VSS
+ l_pair=0.5u fw_pair=1u ng_pair=6
+ l_load=0.5u fw_load=1u ng_load=10
+ l_bias=0.5u fw_bias=1u ng_ref=3 ng_tail=6 ng_sink=30
+ l_drive=0.35u fw_drive=2u ng_drive=10
+ cc_side=16.3u
.param gm_first=1m r_first=1meg c_first=50f cc=1p gm_second=2m r_second=500k
.param rise_current=10u fall_current=6u

* first stage
* the clamp differs by sign, so that a follower slews at 10 V/us up and 6 V/us down
BFIRST Y VSS i = min(max({gm_first} * (v(INP) - v(INN)), -{fall_current}), {rise_current})
RFIRST Y VSS {r_first}
CFIRST Y VSS {c_first}

* miller capacitor
CC Y OUT {cc}

* second stage
GSECOND OUT VSS Y VSS {gm_second}
RSECOND OUT VSS {r_second}

* bias load
* the bench prints a tail node, which here is the middle of the two resistors
RBIAS IBIAS TAIL 20k
RTAIL TAIL VSS 20k

* dummies for the area figure
* every terminal is on one rail, so that they carry no current and load no signal node
XM0 VSS VSS VSS VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}
XM1 VSS VSS VSS VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}
XM2 VDD VDD VDD VDD sg13_lv_pmos w={ng_load*fw_load} l={l_load} ng={ng_load}
XM3 VDD VDD VDD VDD sg13_lv_pmos w={ng_load*fw_load} l={l_load} ng={ng_load}
XM4 VSS VSS VSS VSS sg13_lv_nmos w={ng_ref*fw_bias} l={l_bias} ng={ng_ref}
XM5 VSS VSS VSS VSS sg13_lv_nmos w={ng_tail*fw_bias} l={l_bias} ng={ng_tail}
XM6 VSS VSS VSS VSS sg13_lv_nmos w={ng_sink*fw_bias} l={l_bias} ng={ng_sink}
XM7 VDD VDD VDD VDD sg13_lv_pmos w={ng_drive*fw_drive} l={l_drive} ng={ng_drive}

.ends

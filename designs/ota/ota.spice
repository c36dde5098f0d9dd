* two-stage miller ota: nmos input pair with a pmos mirror load, pmos common-source second stage,
* nmos bias mirror and a mim miller capacitor

* sizes are parameters so that the equation check can set them; the defaults are the balanced profile
.subckt ota2s INP INN OUT IBIAS VDD VSS
+ l_pair=0.5u fw_pair=1u ng_pair=6
+ l_load=0.5u fw_load=1u ng_load=10
+ l_bias=0.5u fw_bias=1u ng_ref=3 ng_tail=6 ng_sink=30
+ l_drive=0.35u fw_drive=2u ng_drive=10
+ cc_side=16.3u

* input pair
XM0 X INN TAIL VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}
XM1 Y INP TAIL VSS sg13_lv_nmos w={ng_pair*fw_pair} l={l_pair} ng={ng_pair}

* mirror load
XM2 X X VDD VDD sg13_lv_pmos w={ng_load*fw_load} l={l_load} ng={ng_load}
XM3 Y X VDD VDD sg13_lv_pmos w={ng_load*fw_load} l={l_load} ng={ng_load}

* bias mirror: reference diode, tail and second-stage sink
XM4 IBIAS IBIAS VSS VSS sg13_lv_nmos w={ng_ref*fw_bias} l={l_bias} ng={ng_ref}
XM5 TAIL IBIAS VSS VSS sg13_lv_nmos w={ng_tail*fw_bias} l={l_bias} ng={ng_tail}
XM6 OUT IBIAS VSS VSS sg13_lv_nmos w={ng_sink*fw_bias} l={l_bias} ng={ng_sink}

* second stage
XM7 OUT Y VDD VDD sg13_lv_pmos w={ng_drive*fw_drive} l={l_drive} ng={ng_drive}

* miller capacitor, top plate on the first-stage output
XCC Y OUT cap_cmim w={cc_side} l={cc_side}

.ends

* bbpd whose tail width is not a number
.subckt bbpd CLK REF EARLY LATE VDD VSS
+ ng_tail=2 fw_tail=wide l_tail=0.13u
XMT TAIL CLK VSS VSS sg13_lv_nmos w={ng_tail*fw_tail} l={l_tail} ng={ng_tail}
.ends bbpd

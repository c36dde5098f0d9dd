ota2s open-loop gain and phase, with a dc loop that holds the output at the common-mode level

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VIN inp 0 dc {vcm} ac 1

XDUT inp inn out ibias vdd vss ota2s
+ l_pair={l_pair} fw_pair={fw_pair} ng_pair={ng_pair}
+ l_load={l_load} fw_load={fw_load} ng_load={ng_load}
+ l_bias={l_bias} fw_bias={fw_bias} ng_ref={ng_ref} ng_tail={ng_tail} ng_sink={ng_sink}
+ l_drive={l_drive} fw_drive={fw_drive} ng_drive={ng_drive}
+ cc_side={cc_side}

* the loop is closed only at dc: 1 Gohm into 1 F puts its corner near 0.16 nHz
RLOOP out inn 1g
CLOOP inn 0 1
CLOAD out 0 {cl}

.control
set num_threads=1

* operating point
op
let supply_w = -i(vdd) * v(vdd)
let out_v = v(out)
let first_stage_v = v(xdut.y)
let tail_v = v(xdut.tail)
print supply_w out_v first_stage_v tail_v
let area_um2 = 0
let area_um2 = area_um2 + @n.xdut.xm0.nsg13_lv_nmos[w] * @n.xdut.xm0.nsg13_lv_nmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm1.nsg13_lv_nmos[w] * @n.xdut.xm1.nsg13_lv_nmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm4.nsg13_lv_nmos[w] * @n.xdut.xm4.nsg13_lv_nmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm5.nsg13_lv_nmos[w] * @n.xdut.xm5.nsg13_lv_nmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm6.nsg13_lv_nmos[w] * @n.xdut.xm6.nsg13_lv_nmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm2.nsg13_lv_pmos[w] * @n.xdut.xm2.nsg13_lv_pmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm3.nsg13_lv_pmos[w] * @n.xdut.xm3.nsg13_lv_pmos[l] * 1e12
let area_um2 = area_um2 + @n.xdut.xm7.nsg13_lv_pmos[w] * @n.xdut.xm7.nsg13_lv_pmos[l] * 1e12
print area_um2

* open-loop response
ac dec 50 0.1 100g
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(out)
meas ac dc_gain_db find gain_db at=1
let corner_db = dc_gain_db - 3
meas ac bandwidth_hz when gain_db=$&corner_db fall=1
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
print phase_margin_deg
.endc
.end

inverter output levels
.lib cornerMOSlv.lib mos_tt
xhigh 0 out_high vdd 0 inv
xlow vdd out_low vdd 0 inv
vsup vdd 0 {vdd}
.control
op
let out_high = v(out_high)
print out_high
let out_low_mv = v(out_low)*1000
print out_low_mv
.endc
.end

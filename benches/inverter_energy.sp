kit inverter driven by a linear ramp: supply and input charge per input edge, output transition times

* sizes fwn, fwp (finger widths), fingers and length; the ramp's 0-100% time and the load are parameters
.param edge_rise=100p
.param window={ramp + 4n}
.param edge_fall={edge_rise + window}

VDD vdd 0 {vdd}
VIN in 0 pwl(0 0 {edge_rise} 0 {edge_rise + ramp} {vdd} {edge_fall} {vdd} {edge_fall + ramp} 0)

XN out in 0 0 sg13_lv_nmos w={fingers*fwn} l={length} ng={fingers}
XP out in vdd vdd sg13_lv_pmos w={fingers*fwp} l={length} ng={fingers}
CLOAD out 0 {cload}
.csparam edge_rise={edge_rise} edge_fall={edge_fall} window={window} supply={vdd}

.control
set num_threads=1
let stop = edge_fall + window
tran 0.1p $&stop 0 0.5p
let rise_end = edge_rise + window
let fall_end = edge_fall + window
let rise_settled = rise_end - 10p
let fall_settled = fall_end - 10p

* each window ends after the output has settled; the static current read just before its end,
* where the next edge has not begun, is taken off over the whole window, so leakage is not
* counted as switching charge
meas tran supply_rise integ i(vdd) from=$&edge_rise to=$&rise_end
meas tran supply_fall integ i(vdd) from=$&edge_fall to=$&fall_end
meas tran input_rise integ i(vin) from=$&edge_rise to=$&rise_end
meas tran input_fall integ i(vin) from=$&edge_fall to=$&fall_end
meas tran static_high find i(vdd) at=$&rise_settled
meas tran static_low find i(vdd) at=$&fall_settled
let supply_rise_fc = -(supply_rise - static_high * window) * 1e15
let supply_fall_fc = -(supply_fall - static_low * window) * 1e15
let input_rise_fc = -input_rise * 1e15
let input_fall_fc = -input_fall * 1e15

* how far the output is from its rail where the static current is read
meas tran low_end find v(out) at=$&rise_settled
meas tran high_end find v(out) at=$&fall_settled
let settle_rise_mv = abs(low_end) * 1000
let settle_fall_mv = abs(supply - high_end) * 1000

* output transition times from 10% to 90% of the supply
let low = 0.1 * supply
let high = 0.9 * supply
meas tran fall_from when v(out)=$&high fall=1
meas tran fall_to when v(out)=$&low fall=1
meas tran rise_from when v(out)=$&low rise=1
meas tran rise_to when v(out)=$&high rise=1
let out_fall_ps = (fall_to - fall_from) * 1e12
let out_rise_ps = (rise_to - rise_from) * 1e12
print supply_rise_fc supply_fall_fc input_rise_fc input_fall_fc out_fall_ps out_rise_ps settle_rise_mv settle_fall_mv
.endc
.end

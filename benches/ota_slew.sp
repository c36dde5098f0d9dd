ota2s slew rate as a unity-gain follower, for a rising and a falling input step

.param step_at={span/10}

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}
VIN inp 0 pulse({low} {high} {step_at} 10p 10p {span/2} {span})

XDUT inp out out ibias vdd vss ota2s
+ l_pair={l_pair} fw_pair={fw_pair} ng_pair={ng_pair}
+ l_load={l_load} fw_load={fw_load} ng_load={ng_load}
+ l_bias={l_bias} fw_bias={fw_bias} ng_ref={ng_ref} ng_tail={ng_tail} ng_sink={ng_sink}
+ l_drive={l_drive} fw_drive={fw_drive} ng_drive={ng_drive}
+ cc_side={cc_side}
CLOAD out 0 {cl}
.csparam low={low} high={high} span={span}

.control
set num_threads=1
let print_step = span / 10000
let stop = 1.1 * span
tran $&print_step $&stop
* the slope as the output crosses the middle of each step, where the pair has steered the whole
* tail current and the input's feedthrough at the edge has died away: the time taken from 45% to
* 55% of the step
let below = 0.55 * low + 0.45 * high
let above = 0.45 * low + 0.55 * high
meas tran rise_from when v(out)=$&below rise=1
meas tran rise_to when v(out)=$&above rise=1
meas tran fall_from when v(out)=$&above fall=1
meas tran fall_to when v(out)=$&below fall=1
let slew_rise_v_us = (above - below) / (rise_to - rise_from) * 1e-6
let slew_fall_v_us = (above - below) / (fall_to - fall_from) * 1e-6
print slew_rise_v_us slew_fall_v_us
.endc
.end

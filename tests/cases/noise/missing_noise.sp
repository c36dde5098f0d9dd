noise bench that prints its currents and no spectrum

* ref_level is given by enatune.noise and not used here
VDD vdd 0 {vdd}
RLOAD vdd 0 1k

.control
set num_threads=1
op
let pair_current_p = 2e-4
let pair_current_q = 2e-4
print pair_current_p pair_current_q
.endc

.end

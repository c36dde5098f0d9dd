noise bench that prints the REF path and no CLK path

* ref_level is given by enatune.noise and not used here
VDD vdd 0 {vdd}
RLOAD vdd 0 1k

.control
set num_threads=1
op
let ref_frequency = 1e9
let ref_density = 1e-8
let ref_output = 1.5e-7
print ref_frequency ref_density ref_output
let ref_frequency = 2e10
let ref_density = 2e-8
let ref_output = 6e-9
print ref_frequency ref_density ref_output
.endc

.end

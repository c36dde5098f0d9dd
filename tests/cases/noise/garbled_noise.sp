noise bench whose REF density is not a number

* ref_level is given by enatune.noise and not used here
VDD vdd 0 {vdd}
RLOAD vdd 0 1k

.control
set num_threads=1
op
echo "ref_frequency = 1e9"
echo "ref_density = 1e-8nV"
echo "ref_output = 1.5e-7"
echo "ref_frequency = 2e10"
echo "ref_density = 2e-8"
echo "ref_output = 6e-9"
.endc

.end

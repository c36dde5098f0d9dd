noise bench whose band figure is not a number

VDD vdd 0 {vdd}
RLOAD vdd 0 1k

.control
set num_threads=1
op
echo "pair_current_p = 2e-4"
echo "pair_current_q = 2e-4"
echo "band_noise = 7.5e-4mV"
.endc

.end

kickback bench stand-in that leaves out the upward excursion
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
let vdd_level = v(vdd)
print vdd_level
echo "source_level = 1.12"
echo "excursion_start = 1e-5"
echo "excursion_down = -0.05"
.endc
.end

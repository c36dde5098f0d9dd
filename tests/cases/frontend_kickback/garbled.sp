edge bench stand-in that prints a garbled excursion
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "excursion_down = -0.04.8"
echo "excursion_up = 0.052"
echo "skew_second = -1e-11"
echo "skew_third = -1e-11"
.endc
.end

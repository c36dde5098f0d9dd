edge bench stand-in that prints every figure, with the pin 10 ps ahead of the clock
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "excursion_down = -0.048"
echo "excursion_up = 0.052"
echo "skew_second = -1e-11"
echo "skew_third = -1e-11"
.endc
.end

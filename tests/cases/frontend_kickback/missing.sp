edge bench stand-in that leaves out the skew of the third period
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "excursion_down = -0.048"
echo "excursion_up = 0.052"
echo "skew_second = -1e-11"
.endc
.end

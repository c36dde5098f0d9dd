kickback bench stand-in that prints a garbled excursion
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "vdd_level = 1.2"
echo "source_level = 1.12"
echo "excursion_start = 1e-5"
echo "excursion_down = -0.05.1"
echo "excursion_up = 0.03"
.endc
.end

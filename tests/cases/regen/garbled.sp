regen bench stand-in that prints a garbled crossing time
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "vdd_level = 1.2"
echo "diff_end = -1.2"
echo "t_refg = 3.5e-10"
echo "t_vref = 3.5e-10"
echo "t_20 = 5.20e-10"
echo "t_40 = 5.6e-10.3"
echo "t_100 = 6.25e-10"
echo "t_200 = 6.70e-10"
.endc
.end

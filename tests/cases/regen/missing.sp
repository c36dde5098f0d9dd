regen bench stand-in that never prints its last crossing time
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "vdd_level = 1.2"
echo "diff_end = -1.2"
echo "t_refg = 3.5e-10"
echo "t_vref = 3.5e-10"
echo "t_20 = 5.20e-10"
echo "t_40 = 5.65e-10"
echo "t_100 = 6.25e-10"
.endc
.end

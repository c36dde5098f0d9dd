figure printed as text
vsup vdd 0 1.2
r1 vdd 0 1k
.control
op
echo "gain = abc"
.endc
.end

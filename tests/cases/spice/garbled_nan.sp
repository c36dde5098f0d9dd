figure printed as nan
vsup vdd 0 1.2
r1 vdd 0 1k
.control
op
echo "gain = nan"
.endc
.end

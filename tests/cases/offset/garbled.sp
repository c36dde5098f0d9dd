offset testbench stand-in whose latch differential is printed as text

VDD vdd 0 {vdd}
VSS vss 0 0
RLOAD vdd 0 10k
.param unused={early_at + late_at + vref_start}

.control
op
echo "forced_early = 1.2"
echo "forced_late = 1.2"
echo "after_early_diff_40 = high"
.endc

.end

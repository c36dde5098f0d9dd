energy bench stand-in that prints a garbled energy figure
VDD vdd 0 {vdd}
RLOAD vdd 0 10k
.control
op
echo "decision_errors = 0"
echo "energy_fj = 41.2.7"
.endc
.end

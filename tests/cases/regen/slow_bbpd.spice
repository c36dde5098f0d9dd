* bbpd stand-in whose latch output grows from 0.45 ns with a time constant of 550 ps, so
* it reaches about 60 mV before the clock falls

.subckt bbpd CLK REF EARLY LATE VDD VSS
BDIFF diff VSS v = (v(ref) > 1 ? -1 : 1) * min(1.2, 1m * exp((time - 0.45n) / 550p))
BOP op VSS v = 0.6 + 0.5 * v(diff)
BON on VSS v = 0.6 - 0.5 * v(diff)
RVREF vref VSS 10k
REARLY EARLY VSS 10k
RLATE LATE VSS 10k
.ends bbpd

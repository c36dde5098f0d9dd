* bbpd stand-in whose latch output grows as an exponential from 0.45 ns, with a time constant
* of 40 ps toward EARLY (REF above 1 V) and 60 ps toward LATE, after an excursion of 30 mV
* toward the other side at 0.3 ns

.subckt bbpd CLK REF EARLY LATE VDD VSS
BDIFF diff VSS v = (v(ref) > 1 ? -1 : 1) * (min(1.2, 1m * exp((time - 0.45n) / (v(ref) > 1 ? 40p : 60p))) - 30m * exp(-((time - 0.3n) / 20p)^2))
BOP op VSS v = 0.6 + 0.5 * v(diff)
BON on VSS v = 0.6 - 0.5 * v(diff)
RVREF vref VSS 10k
REARLY EARLY VSS 10k
RLATE LATE VSS 10k
.ends bbpd

* bbpd stand-in whose latch output grows from 0.45 ns with a time constant of 550 ps, so it
* reaches about 60 mV before the clock falls when REF is 0.05 ps off the flip. IMB integrates
* v(REF) - v(CLK) at 1.2 V per ps of skew.

.subckt bbpd CLK REF EARLY LATE VDD VSS
BIMB VSS imb i = 1m * (v(ref) - v(clk))
CIMB imb VSS 1f
RIMB imb VSS 1T
BDIFF diff VSS v = -sgn(v(imb)) * min(1.2, 16.7m * abs(v(imb)) * exp((time - 0.45n) / 550p))
BOP op VSS v = 0.6 + 0.5 * v(diff)
BON on VSS v = 0.6 - 0.5 * v(diff)
BREFG refg VSS v = v(ref)
BVREF vref VSS v = v(clk)
REARLY EARLY VSS 10k
RLATE LATE VSS 10k
.ends bbpd

* bbpd stand-in that decides EARLY at every skew

.subckt bbpd CLK REF EARLY LATE VDD VSS
BDIFF diff VSS v = -min(1.2, 1m * exp((time - 0.45n) / 40p))
BOP op VSS v = 0.6 + 0.5 * v(diff)
BON on VSS v = 0.6 - 0.5 * v(diff)
BREFG refg VSS v = v(ref)
BVREF vref VSS v = v(clk)
REARLY EARLY VSS 10k
RLATE LATE VSS 10k
.ends bbpd

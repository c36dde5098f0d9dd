* bbpd stand-in whose latch output grows with a time constant of 45 ps from 0.45 ns and then,
* from 0.65 ns, of 60 ps toward EARLY and 40 ps toward LATE, after an excursion of 30 mV toward
* the other side at 0.3 ns. IMB integrates v(REF) - v(CLK) at 1.2 V per ps of skew, so the
* decision flips where the two pins cross half the supply together, and its size sets the start
* of the growth. The common time constant up to 0.65 ns keeps the growth at fixed times close to
* linear in the skew either side of the flip, as the latch's is.

.subckt bbpd CLK REF EARLY LATE VDD VSS
BIMB VSS imb i = 1m * (v(ref) - v(clk))
CIMB imb VSS 1f
RIMB imb VSS 1T
BDIFF diff VSS v = -sgn(v(imb)) * (min(1.2, 1m * abs(v(imb)) * exp((min(time, 0.65n) - 0.45n) / 45p) * exp(max(time - 0.65n, 0) / (v(imb) > 0 ? 60p : 40p))) - 30m * exp(-((time - 0.3n) / 20p)^2))
BOP op VSS v = 0.6 + 0.5 * v(diff)
BON on VSS v = 0.6 - 0.5 * v(diff)
BREFG refg VSS v = v(ref)
BVREF vref VSS v = v(clk)
REARLY EARLY VSS 10k
RLATE LATE VSS 10k
.ends bbpd

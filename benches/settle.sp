bbpd reference node after the clock has run for 12 periods

* the internal reference node is kicked by the pair's drains every cycle and settles over a
* few ns, about 24 mV above its DC level at tt after extraction, so benches that start from
* the DC solution set it from here with .ic; the reference source rises at each edge (50%)
* and falls 425 ps before the next, as in the offset testbench
.param clk_ramp=50p ref_ramp=83.333p

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {0.5n-clk_ramp} 1n)
VREF ref_source 0 pulse(0 {vdd} {0.25n-ref_ramp/2} {ref_ramp} {ref_ramp} {0.575n-ref_ramp} 1n)
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

.control
set num_threads=1
tran 5p 12.01n

* read at the phase of t = 0 in the offset testbench, 250 ps before an edge
meas tran vref_start find v(xdut.vref) at=12.0n
meas tran vref_before find v(xdut.vref) at=11.0n
.endc

.end

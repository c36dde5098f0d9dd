bbpd latch regeneration from a static reference level near its balance

* ref_level, vref_start (V) and max_step (s) have no default here: enatune.regen gives them on
* every run, vref_start from the settle testbench. The reference is held at ref_level through
* 1 kohm. One clock edge (50%) at 0.25 ns starts an evaluation, and the run ends at 2.7 ns,
* before the clock falls at 2.725 ns, so every crossing that it measures comes before the reset.
.param clk_ramp=50p
.csparam max_step={max_step}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {2.5n-clk_ramp} 5n)
VREF ref_source 0 {ref_level}
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
.ic v(xdut.vref)={vref_start}
CEARLY early 0 5f
CLATE late 0 5f

.control
set num_threads=1
tran $&max_step 2.7n 0 $&max_step

let vdd_level = v(vdd)[0]
print vdd_level

* latch differential output, positive toward LATE
let diff = v(xdut.op) - v(xdut.on)
let magnitude = abs(diff)
meas tran diff_end find diff at=2.7n

* last upward crossings of each level, so that an early excursion of the other sign that
* passes a level is not taken for the growth
meas tran t_20 when magnitude=20m rise=last
meas tran t_40 when magnitude=40m rise=last
meas tran t_100 when magnitude=100m rise=last
meas tran t_200 when magnitude=200m rise=last
.endc

.end

bbpd latch regeneration after one clock edge and one reference edge

* ref_at (the reference source's rise at 50%, against the clock edge's) and max_step (s) have no
* default here: enatune.regen gives them on every run, first in its flip search and then a small
* step either side of the flip. One clock edge (50%) at 0.25 ns starts an evaluation from the DC
* state of the reset phase, and the run ends at 2.7 ns, before the clock falls at 2.725 ns, so
* every crossing that it measures comes before the reset.
.param clk_ramp=50p ref_ramp=83.333p
.csparam max_step={max_step}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {2.5n-clk_ramp} 5n)
VREF ref_source 0 pwl(0 0 {0.25n+ref_at-ref_ramp/2} 0 {0.25n+ref_at+ref_ramp/2} {vdd})
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

* no .options klu: at ss_cold on the extracted netlist of a31c08f its DC start put the SR latch
* in another state, the differential 450 ps after the edge moved by 4%, and the flip search
* closed where it does not with the default solver (python -m enatune.regen)

.control
set num_threads=1
tran $&max_step 2.7n 0 $&max_step

let vdd_level = v(vdd)[0]
print vdd_level

* skew at the pins
let half = 0.5 * vdd_level
meas tran clk_edge when v(clk)=$&half rise=1
meas tran ref_edge when v(ref)=$&half rise=1
let skew = ref_edge - clk_edge
print skew

* latch differential output, positive toward LATE, after the edge
let diff = v(xdut.op) - v(xdut.on)
meas tran diff_40 find diff at=290p
meas tran diff_60 find diff at=310p
meas tran diff_80 find diff at=330p
meas tran diff_100 find diff at=350p
meas tran diff_150 find diff at=400p
meas tran diff_200 find diff at=450p
meas tran diff_300 find diff at=550p
meas tran diff_450 find diff at=700p
meas tran diff_700 find diff at=950p
meas tran diff_1000 find diff at=1250p
meas tran diff_1500 find diff at=1750p
meas tran diff_end find diff at=2.7n

* the pair's gates within 5% of the supply
let settled = 0.95 * vdd_level
meas tran t_refg when v(xdut.refg)=$&settled rise=1
meas tran t_vref when v(xdut.vref)=$&settled rise=1

* last upward crossings of each level, so that an early excursion of the other sign that
* passes a level is not taken for the growth
let magnitude = abs(diff)
meas tran t_20 when magnitude=20m rise=last
meas tran t_40 when magnitude=40m rise=last
meas tran t_100 when magnitude=100m rise=last
meas tran t_200 when magnitude=200m rise=last
.endc

.end

bbpd latch balance at a static reference level

* ref_level and vref_start (V) have no default here: enatune.level gives them on every run,
* vref_start from the settle testbench. The reference is held at ref_level through 1 kohm, and
* one clock edge (50%) at 0.25 ns starts an evaluation.
.param clk_ramp=50p

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {0.5n-clk_ramp} 1n)
VREF ref_source 0 {ref_level}
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
.ic v(xdut.vref)={vref_start}
CEARLY early 0 5f
CLATE late 0 5f

* KLU took the level search of the seven corners from 73 to 43 CPU seconds (mean of three
* sweeps each), and flip_level_v moved by at most 7 uV (tt_cold), a seventh of the search's
* resolution, where the DC start leaves the SR latch in another state (python -m enatune.level
* on the extracted netlist of a31c08f)
.options klu

.control
set num_threads=1
tran 2p 0.72n

let vdd_level = v(vdd)[0]
print vdd_level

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
.endc

.end

bbpd kickback at the reference pin held at the balance level

* ref_level and vref_start (V) have no default here: enatune.kickback gives them on every run,
* vref_start from the settle testbench. The reference
* source is held at ref_level behind 1 kohm and the clock runs at 1 GHz with edges (50%) at
* 0.25, 1.25 and 2.25 ns. The first period is left out, so the excursion is read over the two
* periods from 1 to 3 ns.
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

* no .options klu: it moved kickback_mv by 4% at tt_cold (python -m enatune.kickback on the
* extracted netlist of a31c08f, with the level testbench unchanged)

.control
set num_threads=1
tran 2p 3n 0 2p

let vdd_level = v(vdd)[0]
let source_level = v(ref_source)[0]
print vdd_level source_level

* excursion of the pin from the source level
let excursion = v(ref) - v(ref_source)
meas tran excursion_start find excursion at=1n
meas tran excursion_down min excursion from=1n to=3n
meas tran excursion_up max excursion from=1n to=3n
.endc

.end

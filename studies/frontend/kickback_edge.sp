bbpd kickback at the reference pin while REF crosses its switching point

* ref_at (s) and vref_start (V) have no default here: the front-end study gives them on every
* run. ref_at places the reference source's rise (50%) against each clock edge (50%), and the
* study sets it so that the pin crosses at the candidate's flip skew. vref_start comes from the
* settle testbench, because a static internal reference settles over a few ns, and the source
* falls 425 ps before each edge as it does there. The clock runs at 1 GHz with edges at 0.25,
* 1.25 and 2.25 ns, and the first period is left out.
.param clk_ramp=50p ref_ramp=83.333p

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {0.5n-clk_ramp} 1n)
VREF ref_source 0 pulse(0 {vdd} {0.25n+ref_at-ref_ramp/2} {ref_ramp} {ref_ramp} {0.575n-ref_at-ref_ramp} 1n)
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
.ic v(xdut.vref)={vref_start}
CEARLY early 0 5f
CLATE late 0 5f

.control
set num_threads=1
tran 2p 3n 0 2p

* the pin trails each ramp of the source by the RC of 1 kohm and its own load, so the
* excursion holds that steady lag as well as the kick of the front end
let excursion = v(ref) - v(ref_source)
meas tran excursion_down min excursion from=1n to=3n
meas tran excursion_up max excursion from=1n to=3n

* skews at the pins
let half = 0.5 * v(vdd)[0]
meas tran clk_second when v(clk)=$&half rise=1 td=1n
meas tran clk_third when v(clk)=$&half rise=1 td=2n
meas tran ref_second when v(ref)=$&half rise=1 td=1n
meas tran ref_third when v(ref)=$&half rise=1 td=2n
let skew_second = ref_second - clk_second
let skew_third = ref_third - clk_third
print skew_second skew_third
.endc

.end

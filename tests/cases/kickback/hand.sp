bbpd REF buffer's gate-drain capacitance and the slew of its output, for the kickback hand check

* ref_level has no default here: the test gives the level that the kickback bench used.
* CLK sits at clk_low for the operating points (low for reset, high for evaluation) and is
* then clocked as in the kickback bench; the second period (edge at 1.25 ns) is read.
.param clk_ramp=50p clk_low=0

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse({clk_low} {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {0.5n-clk_ramp} 1n)
VREF ref_source 0 {ref_level}
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

.control
set num_threads=1

* first REF inverter in reset, then in evaluation
op
let gate_drain = @n.xdut.xbr1n.nsg13_lv_nmos[cgd] + @n.xdut.xbr1n.nsg13_lv_nmos[cgdol] + @n.xdut.xbr1p.nsg13_lv_pmos[cgd] + @n.xdut.xbr1p.nsg13_lv_pmos[cgdol]
let clk_state = v(clk)
print clk_state gate_drain
alterparam clk_low={vdd}
reset
op
let gate_drain = @n.xdut.xbr1n.nsg13_lv_nmos[cgd] + @n.xdut.xbr1n.nsg13_lv_nmos[cgdol] + @n.xdut.xbr1p.nsg13_lv_pmos[cgd] + @n.xdut.xbr1p.nsg13_lv_pmos[cgdol]
let clk_state = v(clk)
print clk_state gate_drain

* second period, fastest fall and rise of REFB
alterparam clk_low=0
reset
tran 1p 2.2n 0 1p
let refb_slew = deriv(v(xdut.refb))
meas tran refb_fall_slew min refb_slew from=1.2n to=2.2n
meas tran refb_rise_slew max refb_slew from=1.2n to=2.2n
meas tran pin_down min v(ref) from=1.2n to=2.2n
meas tran pin_up max v(ref) from=1.2n to=2.2n
.endc

.end

bbpd input-pair capacitances and the falls of P and TAIL, for the kickback hand check

* ref_level has no default here: the test gives the level that the kickback bench used.
* CLK sits at clk_low for the operating points (low for reset, high for evaluation) and is
* then clocked as in the kickback bench; the second evaluation (edge at 1.25 ns) is read.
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

* input pair in reset, then in evaluation
op
let gate_drain = @n.xdut.xm1a.nsg13_lv_nmos[cgd] + @n.xdut.xm1a.nsg13_lv_nmos[cgdol] + @n.xdut.xm1b.nsg13_lv_nmos[cgd] + @n.xdut.xm1b.nsg13_lv_nmos[cgdol]
let gate_source = @n.xdut.xm1a.nsg13_lv_nmos[cgs] + @n.xdut.xm1a.nsg13_lv_nmos[cgsol] + @n.xdut.xm1b.nsg13_lv_nmos[cgs] + @n.xdut.xm1b.nsg13_lv_nmos[cgsol]
let gate_total = @n.xdut.xm1a.nsg13_lv_nmos[cgg] + @n.xdut.xm1a.nsg13_lv_nmos[cgsol] + @n.xdut.xm1a.nsg13_lv_nmos[cgdol] + @n.xdut.xm1b.nsg13_lv_nmos[cgg] + @n.xdut.xm1b.nsg13_lv_nmos[cgsol] + @n.xdut.xm1b.nsg13_lv_nmos[cgdol]
let clk_state = v(clk)
print clk_state gate_drain gate_source gate_total
alterparam clk_low={vdd}
reset
op
let gate_drain = @n.xdut.xm1a.nsg13_lv_nmos[cgd] + @n.xdut.xm1a.nsg13_lv_nmos[cgdol] + @n.xdut.xm1b.nsg13_lv_nmos[cgd] + @n.xdut.xm1b.nsg13_lv_nmos[cgdol]
let gate_source = @n.xdut.xm1a.nsg13_lv_nmos[cgs] + @n.xdut.xm1a.nsg13_lv_nmos[cgsol] + @n.xdut.xm1b.nsg13_lv_nmos[cgs] + @n.xdut.xm1b.nsg13_lv_nmos[cgsol]
let gate_total = @n.xdut.xm1a.nsg13_lv_nmos[cgg] + @n.xdut.xm1a.nsg13_lv_nmos[cgsol] + @n.xdut.xm1a.nsg13_lv_nmos[cgdol] + @n.xdut.xm1b.nsg13_lv_nmos[cgg] + @n.xdut.xm1b.nsg13_lv_nmos[cgsol] + @n.xdut.xm1b.nsg13_lv_nmos[cgdol]
let clk_state = v(clk)
print clk_state gate_drain gate_source gate_total

* second evaluation
alterparam clk_low=0
reset
tran 2p 1.7n 0 2p
meas tran p_top max v(xdut.p) from=1.2n to=1.3n
meas tran p_bottom min v(xdut.p) from=1.25n to=1.7n
meas tran tail_top max v(xdut.tail) from=1.2n to=1.3n
meas tran tail_bottom min v(xdut.tail) from=1.25n to=1.7n
let p_80 = p_bottom + 0.8 * (p_top - p_bottom)
let p_20 = p_bottom + 0.2 * (p_top - p_bottom)
let tail_80 = tail_bottom + 0.8 * (tail_top - tail_bottom)
let tail_20 = tail_bottom + 0.2 * (tail_top - tail_bottom)
meas tran p_fall_start when v(xdut.p)=$&p_80 fall=1 from=1.2n
meas tran p_fall_end when v(xdut.p)=$&p_20 fall=1 from=1.2n
meas tran tail_fall_start when v(xdut.tail)=$&tail_80 fall=1 from=1.2n
meas tran tail_fall_end when v(xdut.tail)=$&tail_20 fall=1 from=1.2n
.endc

.end

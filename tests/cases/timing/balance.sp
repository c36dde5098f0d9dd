latch balance with both pair gates high

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {vdd}
VREF ref 0 {vdd}
XDUT clk ref early late vdd vss bbpd
.control
set num_threads=1
op
let op_v = v(xdut.op)
let on_v = v(xdut.on)
let p_v = v(xdut.p)
let tail_v = v(xdut.tail)
let current = -i(vdd)
print op_v on_v p_v tail_v current
.endc
.end

bbpd first inverters of the REF buffer at the noise bench's operating point

* ref_level (V) is given by the test. The sources match benches/noise.sp, and the instance
* names are the schematic's.
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {ref_level}
VREF ref_source 0 {ref_level}
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

VP xdut.p 0 {vdd}
VQ xdut.q 0 {vdd}
VOP xdut.op 0 {vdd}
VON xdut.on 0 {vdd}

.control
set num_threads=1
op
let gm_n = @n.xdut.xbr1n.nsg13_lv_nmos[gm]
let gm_p = @n.xdut.xbr1p.nsg13_lv_pmos[gm]
print gm_n gm_p
.endc

.end

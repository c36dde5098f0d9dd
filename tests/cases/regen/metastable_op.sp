bbpd latch at its metastable point, with the clock and the reference held high

* Both gates of the input pair sit at the supply, as after the edges of the regeneration
* testbench. The cell is symmetric about OP and ON, so the operating point from a symmetric guess
* is the metastable point of the latch. Device names are those of the schematic.

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {vdd}
VREF ref_source 0 {vdd}
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

.control
set num_threads=1
op

print v(xdut.op) v(xdut.on) v(xdut.p) v(xdut.q) v(xdut.refg) v(xdut.vref)

* cross-coupled pair driving OP (drain OP, gate ON)
print @n.xdut.xm3.nsg13_lv_nmos[gm] @n.xdut.xm3.nsg13_lv_nmos[gds]
print @n.xdut.xm3.nsg13_lv_nmos[cdd] @n.xdut.xm3.nsg13_lv_nmos[cdg]
print @n.xdut.xm3.nsg13_lv_nmos[cgdol] @n.xdut.xm3.nsg13_lv_nmos[cjd]
print @n.xdut.xm5.nsg13_lv_pmos[gm] @n.xdut.xm5.nsg13_lv_pmos[gds]
print @n.xdut.xm5.nsg13_lv_pmos[cdd] @n.xdut.xm5.nsg13_lv_pmos[cdg]
print @n.xdut.xm5.nsg13_lv_pmos[cgdol] @n.xdut.xm5.nsg13_lv_pmos[cjd]

* cross-coupled pair driven by OP (gate OP, drain ON)
print @n.xdut.xm4.nsg13_lv_nmos[cgg] @n.xdut.xm4.nsg13_lv_nmos[cgd]
print @n.xdut.xm4.nsg13_lv_nmos[cgsol] @n.xdut.xm4.nsg13_lv_nmos[cgdol]
print @n.xdut.xm6.nsg13_lv_pmos[cgg] @n.xdut.xm6.nsg13_lv_pmos[cgd]
print @n.xdut.xm6.nsg13_lv_pmos[cgsol] @n.xdut.xm6.nsg13_lv_pmos[cgdol]

* reset switch on OP (drain OP), off
print @n.xdut.xm7.nsg13_lv_pmos[cdd] @n.xdut.xm7.nsg13_lv_pmos[cgdol] @n.xdut.xm7.nsg13_lv_pmos[cjd]

* SET inverter (gate OP)
print @n.xdut.xmia.nsg13_lv_nmos[cgg] @n.xdut.xmia.nsg13_lv_nmos[cgsol] @n.xdut.xmia.nsg13_lv_nmos[cgdol]
print @n.xdut.xmib.nsg13_lv_pmos[cgg] @n.xdut.xmib.nsg13_lv_pmos[cgsol] @n.xdut.xmib.nsg13_lv_pmos[cgdol]
.endc

.end

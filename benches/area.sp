bbpd active area as ngspice reads its devices' W and L

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 0
VREF ref 0 0
XDUT clk ref early late vdd vss bbpd

.control
set num_threads=1
op
let area_um2 = 0
foreach device xbr1n xbr2n xbc1n xbc2n xmt xm1a xm2a xm2b xm1b xm3 xm4 xmia xmic xmie xmig xna3 xna4 xnb3 xnb4
  let area_um2 = area_um2 + @n.xdut.{$device}.nsg13_lv_nmos[w] * @n.xdut.{$device}.nsg13_lv_nmos[l] * 1e12
end
foreach device xbr1p xbr2p xbc1p xbc2p xm5 xm6 xm7 xm8 xm9 xm10 xmib xmid xmif xmih xna1 xna2 xnb1 xnb2
  let area_um2 = area_um2 + @n.xdut.{$device}.nsg13_lv_pmos[w] * @n.xdut.{$device}.nsg13_lv_pmos[l] * 1e12
end
print area_um2
.endc

.end

* bbpd, extracted by Magic
* the clk chain output is named clkg in the layout, so no node of vref
.subckt bbpd CLK REF EARLY LATE VDD VSS
X0 refb__a_n900_100t0 REF__label5xt0 VSS__label4xt0 VSS__label4xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 refb__a_n900_100t1 REF__label5xt1 VDD__label3xt0 VDD__label3xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 refg__a_n700_100t0 refb__a_n900_100t2 VSS__label4xt1 VSS__label4xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 refg__a_n700_100t1 refb__a_n900_100t3 VDD__label3xt1 VDD__label3xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 clkb__a_900_100t0 CLK__label0xt0 VSS__label4xt2 VSS__label4xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 clkb__a_900_100t1 CLK__label0xt1 VDD__label3xt2 VDD__label3xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 clkg__a_700_100t0 clkb__a_900_100t2 VSS__label4xt3 VSS__label4xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 clkg__a_700_100t1 clkb__a_900_100t3 VDD__label3xt3 VDD__label3xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 p refg__a_n700_100t2 tail__a_0_900t0 VSS__label4xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 p refg__a_n700_100t3 tail__a_0_900t1 VSS__label4xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X10 q clkg__a_700_100t2 tail__a_0_900t2 VSS__label4xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X11 q clkg__a_700_100t3 tail__a_0_900t3 VSS__label4xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X12 tail CLK__label0xt2 VSS__label4xt4 VSS__label4xt0 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Rw0 refb__a_n900_100n0 refb__a_n900_100t2 18.2
Rw1 refg__a_n700_100n0 refg__a_n700_100t2 21.5
Rw2 clkb__a_900_100n0 clkb__a_900_100t2 18.2
Rw3 clkg__a_700_100n0 clkg__a_700_100t2 21.5
Rw4 CLK CLK__label0xn0 22.5643
Cw0 refb__a_n900_100n0 VSS 4.2e-16
Cw1 clkb__a_900_100n0 VSS 4.2e-16
Cw2 refb__a_n900_100n0 VDD__label3xn0 1.5e-16
Cw3 clkb__a_900_100n0 VDD__label3xn1 1.5e-16
Cw4 refb__a_n900_100n0 CLK__label0xn0 1.2e-17
Cw5 clkb__a_900_100n0 CLK__label0xn0 1.2e-17
Cw6 refg__a_n700_100n0 VSS 6.1e-16
Cw7 clkg__a_700_100n0 VSS 6.1e-16
Cw8 refg__a_n700_100n0 CLK__label0xn0 3.5e-17
Cw9 clkg__a_700_100n0 CLK__label0xn0 35a
Cw10 refg__a_n700_100n0 tail__a_0_900n0
+ 2.0e-16
Cw11 clkg__a_700_100n0 tail__a_0_900n0 0.2f
Cw12 refg__a_n700_100n0 clkg__a_700_100n0 1.0e-17
Cw13 refg__a_n700_100n0 refg__a_n700_100t3 1.0e-15
Cw14 CLK__label0xn0 VSS 6.4269e-16
.ends

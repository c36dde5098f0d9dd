* two inverters, extracted-style: IN to MID to OUT, MID drawn in two pieces
.subckt bbpd IN OUT VDD VSS
X0 MID__a_1_2t0 IN__label0xt0 VSS__label3xt0 VSS__label3xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 MID__a_1_2t0 IN__label0xt0 VDD__label2xt0 VDD__label2xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X2 OUT__label1xt0 mid__a_1_2t1 VSS__label3xt1 VSS__label3xt0 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 OUT__label1xt0 mid__a_1_2t1 VDD__label2xt1 VDD__label2xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Cw0 IN__label0xt0 VSS 1e-15
Cw1 IN__label0xt0 VDD__label2xt0 0.5e-15
Cw2 MID__a_1_2t0 VSS 2e-15
Cw3 mid__a_1_2t1 VSS__label3xt1 3e-15
Cw4 MID__a_1_2t0 mid__a_1_2t1 7e-15
Cw5 mid__a_1_2t1 OUT__label1xt0 0.25e-15
Cw6 IN__label0xt0 MID__a_1_2t0 0.125e-15
Cw7 OUT__label1xt0 VSS 4e-15
Rw0 IN IN__label0xt0 10
Rw1 MID__a_1_2t0 mid__a_1_2t1 20
Rw2 OUT OUT__label1xt0 10
.ends bbpd

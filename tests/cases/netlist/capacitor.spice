* a stage with a mim capacitor from its input to its output
.subckt top in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xc in out cap_cmim w=10u l=10u
.ends top

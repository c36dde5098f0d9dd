transistor with a model that the kit does not have
vsup vdd 0 1.2
xm1 vdd vdd 0 0 sg13_lv_nmos_unknown w=1u l=0.13u ng=1
.control
op
print v(vdd)
.endc
.end

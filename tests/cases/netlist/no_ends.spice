* a subcircuit that is not closed
.subckt top d g s b
xm d g s b sg13_lv_nmos w=1u l=0.13u

* a width from a parameter that is not defined
.subckt top d g s b
xm d g s b sg13_lv_nmos w={wpair} l=0.13u
.ends top

* a mim capacitor without its length
.subckt top a b
xc a b cap_cmim w=10u
.ends top

* a multiplier on a mim capacitor
.subckt top a b
xc a b cap_cmim w=10u l=10u m=2
.ends top

* a mim capacitor with a third net
.subckt top a b c
xc a b c cap_cmim w=10u l=10u
.ends top

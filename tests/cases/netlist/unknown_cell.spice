* an instance of a cell that is not here
.subckt top a b vdd vss
x1 a b vdd vss nokit_inverter
.ends top

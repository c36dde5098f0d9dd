* a resistor is not read
.subckt load a b
r1 a b 1k
.ends load

run that ends with a non-zero exit status
vsup vdd 0 1.2
r1 vdd 0 1k
.control
op
print v(vdd)
quit 3
.endc
.end

element line without a model name
vsup vdd 0 1.2
q1 vdd 0
.control
op
print v(vdd)
.endc
.end

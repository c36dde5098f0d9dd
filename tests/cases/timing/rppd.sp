rppd resistance

VDD vdd 0 {vdd}
VA a 0 0.1
XR a 0 0 rppd w=0.5u l={lres}
.control
set num_threads=1
op
let r_ohm = 0.1 / -i(va)
print r_ohm
.endc
.end

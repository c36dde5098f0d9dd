resistor divider
vsup top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.control
op
let vmid = v(mid)
print vmid
let current_ua = -i(vsup)*1e6
echo "current_ua = $&current_ua"
.endc
.end

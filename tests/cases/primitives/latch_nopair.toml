cell = "latch_nopair"

[pins]
VDD = "supply"
VSS = "ground"
BL = "input"
BLB = "input"
WL = "input"

[expected]
pairs = []
mirrors = []
cross_coupled = [[["XM1"], ["XM2"]], [["XM3"], ["XM4"]]]

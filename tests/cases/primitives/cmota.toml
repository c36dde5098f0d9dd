cell = "cmota"

[pins]
VDD = "supply"
VSS = "ground"
INP = "input"
INN = "input"
OUT = "output"
IBIAS = "bias"

[expected]
pairs = [[["XM1"], ["XM2"]]]
mirrors = [["XM3", "XM5"], ["XM4", "XM6"], ["XM7", "XM8"], ["XMB", "XMT"]]
cross_coupled = []

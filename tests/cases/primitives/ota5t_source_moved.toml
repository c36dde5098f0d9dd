cell = "ota5t_source_moved"

[pins]
VDD = "supply"
VSS = "ground"
INP = "input"
INN = "input"
OUT = "output"
IBIAS = "bias"

[expected]
pairs = []
mirrors = [["XM3", "XM4"], ["XM5", "XM6", "XM7"]]
cross_coupled = []

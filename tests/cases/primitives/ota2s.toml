cell = "ota2s"

[pins]
VDD = "supply"
VSS = "ground"
INP = "input"
INN = "input"
OUT = "output"
IBIAS = "bias"

[expected]
pairs = [[["XM1"], ["XM2"]]]
mirrors = [["XM3", "XM4"], ["XM5", "XM6", "XM8"]]
cross_coupled = []

cell = "ota5t"

[pins]
VDD = "supply"
VSS = "ground"
INP = "input"
INN = "input"
OUT = "output"
IBIAS = "bias"

[expected]
pairs = [[["XM1A", "XM1B"], ["XM2A", "XM2B"]]]
mirrors = [["XM3", "XM4"], ["XM5", "XM6"]]
cross_coupled = []

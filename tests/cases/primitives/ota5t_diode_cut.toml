cell = "ota5t_diode_cut"

[pins]
VDD = "supply"
VSS = "ground"
INP = "input"
INN = "input"
OUT = "output"
IBIAS = "bias"
PBIAS = "bias"

[expected]
pairs = [[["XM1A", "XM1B"], ["XM2A", "XM2B"]]]
mirrors = [["XM5", "XM6"]]
cross_coupled = []

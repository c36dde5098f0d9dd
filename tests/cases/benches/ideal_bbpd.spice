* bbpd stand-in: an ideal master-slave flip-flop that samples REF at the CLK edge

.subckt bbpd CLK REF EARLY LATE VDD VSS
.model sample sw vt=0.6 ron=100 roff=1e12
.model track sw vt=-0.6 ron=100 roff=1e12

* input loads
CREF REF VSS 2f
CCLK CLK VSS 2f
RSUPPLY VDD VSS 100k

* master tracks REF while CLK is low, slave tracks the master while CLK is high
EREF refcopy VSS REF VSS 1
SMASTER refcopy master VSS CLK track
CMASTER master VSS 10f
EMASTER mastercopy VSS master VSS 1
SSLAVE mastercopy slave CLK VSS sample
CSLAVE slave VSS 10f

BEARLY EARLY VSS v = v(VDD, VSS) * 0.5 * (1 + tanh(50 * (v(slave, VSS) - 0.5 * v(VDD, VSS))))
BLATE LATE VSS v = v(VDD, VSS) * 0.5 * (1 - tanh(50 * (v(slave, VSS) - 0.5 * v(VDD, VSS))))

.ends bbpd

Test cases for the primitive detector: each NAME.spice holds one flattened SG13G2 cell, and NAME.toml gives its pin roles and the differential pairs, current mirrors and cross-coupled pairs the detector should report.
The expected answers were worked out by reading each netlist against the detector's definitions of parallel units, pairs, mirrors and cross-coupled pairs.
The two ota5t copies with a moved source and a cut diode are mutations that the detector must not group.

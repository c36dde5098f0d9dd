Primitive detection
===================

The optimiser sizes matched devices together: they share gm/ID and L. The groups come from the netlist by structure, so a design declares only the roles of its pins (designs/bbpd/spec.toml) and ``enatune detect designs/bbpd`` prints what was found.

The netlist reader (enatune/netlist.py) takes SPICE subcircuits with X instances of sg13_lv_nmos, sg13_lv_pmos and of other subcircuits in the file, joins continuation lines, drops comments, evaluates parameters and braced expressions with SPICE suffixes, and flattens the hierarchy. Any other element or card, an unknown cell, an undefined parameter, an m= on a kit device or an unclosed subcircuit stops the reader with the file and line.

The flattened devices form a bipartite graph (enatune.primitives.graph): device nodes labelled by type, net nodes labelled by pin role or by nothing, and edges labelled by terminal (d, g, s, b). Node keys are running numbers, so instance names, internal net names and sizes are not in the graph. A hash of the labelled graph serves to show that renaming leaves it unchanged.

Detection
---------

Parallel devices of one type on the same four nets are one logical device with several units, as the four units of the BBPD's input pair.

==============  ==============================================================================================
kind            rule
==============  ==============================================================================================
pair            two devices of one type on a common source that is not a supply or ground pin, with gates on distinct nets and drains on distinct nets
cross_coupled   two devices of one type, each with its gate on the other's drain; their sources may share a net or not
mirror          two or more devices of one type on a shared gate and source net, at least one of them diode-connected
matched         two devices of one type whose terminals reach nets already mirrored, in mirrored roles
==============  ==============================================================================================

The pairs and cross-coupled pairs give the first mirrored nets (their drains, and their gates or sources where they differ). Matching then grows outward round by round. Two devices match when no terminal contradicts the mirrored nets, at least one terminal lands on a mirrored net, and their other nets are either shared or new and not a rail. In each round only devices with exactly one possible partner are matched, so the result does not depend on names or on the order of the netlist. No global swap of output pins is used, because the REF path makes the BBPD asymmetric outside its latch core.

On the BBPD this finds the input pair (XM1A, XM1B against XM2A, XM2B, with REF mirrored to VREF), the cross-coupled NMOS pair on P and Q, the cross-coupled PMOS pair, and the cross-coupled PMOS pair of the SR latch. It then matches the reset switches on OP and ON and on P and Q, the two inverter chains, and the NAND2 devices of the SR latch. The threshold generator and the tail have no partner and stay single.

tests/test_primitives.py checks these groups, renames every net and instance at random, moves one leg's source off the common node, and cuts a mirror's diode. tests/cases/primitives holds a five-transistor OTA, a two-stage OTA, a current-mirror OTA and a latch without a pair, each with the pairs, mirrors and cross-coupled pairs that were worked out by reading the netlist.

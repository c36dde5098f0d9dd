Bang-bang phase detector
========================

The BBPD samples the reference edge with the oscillator clock. A StrongARM latch clocked by CLK compares REF with an internal threshold VREF. Each latch output drives two inverters in series, and these set and reset an SR latch of two NAND2 gates, which holds the decision through the reset phase. Every device is an sg13_lv_nmos or sg13_lv_pmos of the kit. The sized netlist designs/bbpd/bbpd.spice is the one source of device sizes, for simulation and for the layout generator.

Ports
-----

=======  =========  ==============================================================
port     direction  description
=======  =========  ==============================================================
CLK      input      oscillator clock, 1 GHz, rail to rail
REF      input      reference clock, rail to rail, rising edge sampled
EARLY    output     1 when REF was high at the rising CLK edge that made the decision
LATE     output     complement of EARLY
VDD      supply     1.2 V
VSS      ground
=======  =========  ==============================================================

Each rising CLK edge makes one decision. The outputs change within the clock-to-output time after that edge and hold the decision until the next rising edge has made its own, so a decision is valid for one CLK period, through the reset phase.

The block is a sampler, so EARLY reports the level of REF at the sampling instant (the CLK edge plus the time offset), not the order of two edges. The two coincide when REF runs at the CLK rate, which is how the specification's testbenches drive it. A reference slower than CLK gives one decision per CLK edge. Only the decision of the CLK edge nearest to the REF edge measures the phase error, and the loop must pick that edge. For a 50 MHz REF whose rising edge comes 10 ps after CLK edge k, edge k gives LATE, every later edge up to the fall of REF gives EARLY, and LATE returns after REF falls. The sequence testbench drives exactly this case at every corner, and the row slow_reference_sequence of signoff/bbpd.toml allows no decision that differs from the level of REF.

Circuit
-------

==============================  =====================================================
instances                       role
==============================  =====================================================
XMT                             tail switch, gate on CLK
XM1A XM1B                       input device on REF, two units
XM2A XM2B                       input device on VREF, two units
XM3 XM4                         cross-coupled NMOS, sources on P and Q
XM5 XM6                         cross-coupled PMOS
XM7 XM8 XM9 XM10                reset switches on OP, ON, P and Q
XMVP XMVN                       threshold divider (diode-connected PMOS over NMOS)
XMVC                            decoupling capacitor of VREF (NMOS gate)
XMIA to XMID                    first inverters, OP to SET and ON to RESET
XMIE to XMIH                    second inverters, SET to SETB and RESET to RESETB
XNA1 to XNA4, XNB1 to XNB4      NAND2 SR latch, EARLY and LATE
==============================  =====================================================

While CLK is low the reset switches hold P, Q, OP and ON at VDD, so SETB and RESETB are high and the SR latch holds. When CLK rises the tail turns on and the input pair discharges P and Q at a rate set by REF and by VREF. The cross-coupled pair amplifies the difference once its NMOS devices turn on. The side of the REF device falls first when REF is high enough early in evaluation (OP falls, SETB falls, EARLY is asserted), and the VREF side falls first otherwise (RESETB falls, LATE is asserted).

Second input
~~~~~~~~~~~~

The second input of the pair is a static threshold VREF near 0.95 V, taken from two PMOS devices in series with their gates on VSS. The upper one works in triode and the lower one in saturation, so the ratio of their lengths sets the level, and the pair draws about 2.4 uA. An NMOS gate capacitor decouples VREF. The threshold lies well above mid-supply on purpose. REF keeps rising while the latch integrates, so the two sides balance when REF has risen by about as much as the latch needs to integrate, and a threshold near 0.95 V puts that balance close to zero skew at tt. The level is therefore the trim of the aperture compensation. Both devices are PMOS, so the level moves little over the process corners.

A complement of REF from an inverter was the alternative, and it was simulated with the same output stage (table below). Its flip skew is +31 ps at the pins at tt, against +6 ps for the threshold, and it has no level to trim. The complement also falls during evaluation whenever REF rises after the CLK edge, so the device on the complement turns off. If the latch has already chosen that side, its source node can no longer discharge. In a transient of the complement variant near its flip point at tt, the outputs stalled part way and had not resolved when CLK fell. A static threshold keeps the reference device conducting through evaluation, so the latch always completes.

Output inverters and SR latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An SR latch of two NAND2 placed directly on the latch outputs loads OP and ON with gates whose capacitance depends on the held state (the NMOS whose drain is low has its channel formed). The load imbalance then follows the previous decision, and so does the flip skew. Two inverters on each output isolate the latch outputs. Every inverter is in the same state at the start of every evaluation, so the StrongARM sees the same load whatever the held decision. The second inverter restores the active-low sense, so the SR latch is built of NAND2 gates, whose rising output is driven by a single PMOS. An SR latch of NOR2 behind one inverter was tried first. On the extracted netlist of its layout (commit 6a3f15d, the history study's deck at zero skew and tt) EARLY was still below half supply 420 ps after the clock edge, because the rising output of a NOR2 latch waits for the other output to fall and then charges through two PMOS in series.

The flip skew after a forced EARLY and after a forced LATE decision was found by bisection for four combinations, at tt and 27 C on the schematic, with the decision read just before the next clock edge (runs/history_flip.csv, made by studies/history/flip_history.py on the tree committed with that file). The skews in the table are taken at the pins. The variant netlists are written by studies/history/variants.py.

==========================================  ===========  ===========  ==========
netlist                                     after EARLY  after LATE   difference
==========================================  ===========  ===========  ==========
threshold, two inverters, NAND2 (this one)  5.90 ps      5.71 ps      0.19 ps
threshold, NAND2 on OP and ON               7.51 ps      3.65 ps      3.86 ps
complement, two inverters, NAND2            31.53 ps     31.36 ps     0.17 ps
complement, NAND2 on OP and ON              33.77 ps     29.55 ps     4.22 ps
==========================================  ===========  ===========  ==========

Time offset
-----------

The flip skew of this hand-sized design is about +6 ps at the pins at tt on the schematic (the table above). The mean-offset rows of the specification need it within 1 ps at every corner, so an in-block compensation whose delay tracks the aperture over process and temperature is still to be designed. How closely the threshold follows the aperture over process and temperature is not known yet. The offset testbench and the aperture study over the seven corners are open items in signoff/pending.

Layout
------

layout/bbpd.py draws the block in one top cell from the kit's SG13_dev PCells and reads every W, L and ng from the netlist. It stops with an error on a finger width outside the drawable set 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um. The input pair is one ABBA row of four units with a dummy at each end. Every matched row has a dummy at each end, with gate, drain and source on its rail, so LVS drops it. A closed ptap guard ring surrounds the input pair, the tail and the latch NMOS, and every PMOS sits in one n-well with a 1 um ntap. P and Q, OP and ON and the two output nets are routed with mirrored shapes. Every port is labelled on metal in the top cell. `make layout` writes build/gds/bbpd.gds.

Sign-off
--------

`signoff run signoff/bbpd.toml` judges the layout (drc, lvs, pex) and every row of the specification on the extracted netlist at the seven corners. The rows whose testbenches are not written yet (offset, kickback, regeneration and noise) and every row that fails stand in signoff/pending with the measured figure where there is one.

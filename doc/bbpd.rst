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

The second input of the pair is a static threshold VREF near 1.06 V, taken from two PMOS devices in series with their gates on VSS. The upper one works in triode and the lower one in saturation, so the ratio of their lengths sets the level, and the pair draws a few microamperes. An NMOS gate capacitor (XMVC) decouples VREF. The threshold lies well above mid-supply on purpose. REF keeps rising while the latch integrates, so the two sides balance when REF has risen by about as much as the latch needs to integrate, and the threshold sets where that balance falls. The level is therefore the trim of the aperture compensation, and it was set on the extracted netlist (see Time offset). Both devices are PMOS, so the level moves little over the process corners.

A complement of REF from an inverter was the alternative, and it was simulated with the same output stage (table below). Its flip skew is +31 ps at the pins at tt, and it has no level to trim. The complement also falls during evaluation whenever REF rises after the CLK edge, so the device on the complement turns off. If the latch has already chosen that side, its source node can no longer discharge. In a transient of the complement variant near its flip point at tt, the outputs stalled part way and had not resolved when CLK fell. A static threshold keeps the reference device conducting through evaluation, so the latch always completes.

Output inverters and SR latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An SR latch of two NAND2 placed directly on the latch outputs loads OP and ON with gates whose capacitance depends on the held state (the NMOS whose drain is low has its channel formed). The load imbalance then follows the previous decision, and so does the flip skew. Two inverters on each output isolate the latch outputs. Every inverter is in the same state at the start of every evaluation, so the StrongARM sees the same load whatever the held decision. The second inverter restores the active-low sense, so the SR latch is built of NAND2 gates, whose rising output is driven by a single PMOS. An SR latch of NOR2 behind one inverter was tried first. On the extracted netlist of its layout (commit 6a3f15d, the history study's deck at zero skew and tt) EARLY was still below half supply 420 ps after the clock edge, because the rising output of a NOR2 latch waits for the other output to fall and then charges through two PMOS in series.

The flip skew after a forced EARLY and after a forced LATE decision was found by bisection for four combinations, at tt and 27 C on the schematic, with the decision read just before the next clock edge (runs/history_flip.csv, made by studies/history/flip_history.py on the tree committed with that file). The skews in the table are taken at the pins. The variant netlists are written by studies/history/variants.py.

==========================================  ===========  ===========  ==========
netlist                                     after EARLY  after LATE   difference
==========================================  ===========  ===========  ==========
threshold, two inverters, NAND2 (this one)  -14.05 ps    -14.09 ps    0.04 ps
threshold, NAND2 on OP and ON               -11.36 ps    -18.25 ps    6.89 ps
complement, two inverters, NAND2            31.53 ps     31.36 ps     0.17 ps
complement, NAND2 on OP and ON              33.77 ps     29.55 ps     4.22 ps
==========================================  ===========  ===========  ==========

Time offset
-----------

Wiring capacitance slows the latch, so the flip skew moves by about +15 ps from the schematic (-14 ps) to the extracted netlist at tt. The threshold was therefore trimmed last, on the extracted netlist, by the length of XMVT (runs/trim_threshold.csv, each row from `make -B layout`, `signoff extract` and the history study's search at tt). With XMVT at 0.5 um the flip skew at the pins is +0.94 ps after an EARLY decision and +0.40 ps after a LATE one. The VREF node keeps a little of the previous evaluation's kickback into the next one, and the larger decoupling capacitor cut the dependence on the previous decision from 1.01 to 0.54 ps.

The mean-offset rows need the flip within 1 ps at every corner, and a static threshold tracks the aperture over process and temperature only in part. The offset testbench and the aperture study over the seven corners are open items in signoff/pending.

Layout
------

layout/bbpd.py draws the block in one top cell from the kit's SG13_dev PCells and reads every W, L and ng from the netlist. It stops with an error on a finger width outside the drawable set 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um. The input pair is one ABBA row of four units with a dummy at each end. Every matched row has a dummy at each end, with gate, drain and source on its rail, so LVS drops it. A closed ptap guard ring surrounds the input pair, the tail and the latch NMOS, and every PMOS sits in one n-well with a 1 um ntap. P and Q, OP and ON and the two output nets are routed with mirrored shapes. Every port is labelled on metal in the top cell. `make layout` writes build/gds/bbpd.gds.

Sign-off
--------

`signoff run signoff/bbpd.toml` judges the layout (drc, lvs, pex) and every row of the specification on the extracted netlist at the seven corners. Only a last line of SIGNOFF PASS means the block is signed off. The figures below come from that run on the tree committed with this table (79 s wall, 485 CPU seconds on 8 cores). Every row that fails or has no testbench yet stands in signoff/pending with its figure.

=========================  ==========  ==================================================  ==========
row                        limit       after extraction                                    status
=========================  ==========  ==================================================  ==========
drc, lvs, pex              clean       clean, 32 devices and 6 ports match                  met
area                       300 um2     258.2 um2                                           met
clk_to_q                   150 ps      266 to 389 ps, no figure at ss_cold and ss_hot      missed
energy                     60 fJ       122 to 139 fJ, no figure at ss_hot and ff_cold      missed
decision_errors            0           8 at ss_hot, 7 at ff_cold, 0 elsewhere              missed
slow_reference_sequence    0           1 at ss_hot, 0 elsewhere                            missed
time offset rows           1 ps        no testbench yet                                    open
kickback                   40 mV       no testbench yet                                    open
=========================  ==========  ==================================================  ==========

The energy figure at tt is compared with switched capacitance times 1.2 V squared on the extracted netlist by tests/test_energy_hand.py, which allows a ratio between 0.7 and 1.4. On this tree the bench gave 125.1 fJ against 114.6 fJ by hand, and 15.3 fJ into CLK against 14.9 fJ from the CLK net's capacitance.

The hand-sized block is about twice the energy limit after extraction, because wiring (54 fF in all) is as large as the device capacitance of the small latch, and it is too slow, because the latch regenerates from a small imbalance at 5 ps skew through heavily loaded nodes. Sizing by the tool and a tighter layout must close both.

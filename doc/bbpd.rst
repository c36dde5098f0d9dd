Bang-bang phase detector
========================

The BBPD samples the reference edge with the oscillator clock. REF and CLK each pass through a two-inverter buffer to one gate of the input pair of a StrongARM latch clocked by CLK, so the latch compares two edges that have come through matched paths. A poly resistor in front of the CLK buffer gives its first inverter a ramp like the one that REF's 1 kohm source gives the REF buffer. Each latch output drives two inverters in series, and these set and reset an SR latch of two NAND2 gates, which holds the decision through the reset phase. Every transistor is an sg13_lv_nmos or sg13_lv_pmos of the kit, and the resistor is the kit's rppd. The netlist designs/bbpd/bbpd.spice is the one source of device sizes, for simulation and for the layout generator. Its sizes are parameters of the subcircuit, one finger count, finger width and L per functional group, with the signed-off sizes as defaults (doc/equations.rst, The BBPD).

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

Every figure holds for CLK from an ideal linear 30 ps 20-80% ramp with no source impedance, 5 fF on each of EARLY and LATE, and VDD at 1.2 V. A CLK pin driven by kit inverters to the same edge moves the flip late, and the decisions at +-5 ps then fail at every corner but ff_cold. A kit inverter with 10 fF on each output leaves some of them undecided at the next edge at ss_cold and ss_hot. At VDD 1.08 V the flip moves early, and the decisions fail at ss_cold and ss_hot.

Each rising CLK edge makes one decision. The outputs change within the clock-to-output time after that edge and hold the decision until the next rising edge has made its own, so a decision is valid for one CLK period, through the reset phase.

The block is a sampler, so EARLY reports the level of REF at the sampling instant (the CLK edge plus the time offset), not the order of two edges. The two coincide when REF runs at the CLK rate, which is how the specification's testbenches drive it. A reference slower than CLK gives one decision per CLK edge. Only the decision of the CLK edge nearest to the REF edge measures the phase error, and the loop must pick that edge. For a 50 MHz REF whose rising edge comes 10 ps after CLK edge k, edge k gives LATE, every later edge up to the fall of REF gives EARLY, and LATE returns after REF falls. The sequence testbench drives exactly this case at every corner, and the row slow_reference_sequence of signoff/bbpd.toml allows no decision that differs from the level of REF.

Circuit
-------

==============================  =====================================================
instances                       role
==============================  =====================================================
XBR1N XBR1P, XBR2N XBR2P        REF buffer, REF to REFB to REFG
XRC                             rppd resistor, 0.5 x 1.935 um, CLK to CLKR
XBC1N XBC1P, XBC2N XBC2P        CLK buffer, CLKR to CLKB to VREF
XMT                             tail switch, gate on CLK
XM1A XM1B                       input device on REFG, two units of two fingers
XM2A XM2B                       input device on VREF, two units of two fingers
XM3 XM4                         cross-coupled NMOS, sources on P and Q
XM5 XM6                         cross-coupled PMOS
XM7 XM8 XM9 XM10                reset switches on OP, ON, P and Q
XMIA to XMID                    first inverters, OP to SET and ON to RESET
XMIE to XMIH                    second inverters, SET to SETB and RESET to RESETB
XNA1 to XNA4, XNB1 to XNB4      NAND2 SR latch, EARLY and LATE
==============================  =====================================================

While CLK is low the reset switches hold P, Q, OP and ON at VDD, so SETB and RESETB are high and the SR latch holds. When CLK rises the tail turns on, but the input pair conducts only once its gates rise. VREF rises one buffer delay after CLK, and REFG one buffer delay after REF. The side whose gate rises first discharges its node first, and the cross-coupled pair amplifies the difference once its NMOS devices turn on. The REF side falls first when REF rose before CLK (OP falls, SETB falls, EARLY is asserted), and the VREF side falls first otherwise (RESETB falls, LATE is asserted). Both gates end at VDD, so near the flip the latch resolves by regeneration alone.

Front end
~~~~~~~~~

The buffers carry a delay common to both sides, so the latch's aperture delay, which moved the flip of the first layout by 9.6 ps over the corners after extraction (see Aperture), appears on both sides and cancels. What remains is the difference between the two paths. The specification drives REF with a 50 ps 20-80% edge through 1 kohm and CLK with an ideal 30 ps ramp, and an inverter's delay grows with the slope of its input, so an unequal pair of ramps leaves the REF buffer 8.5 to 11.5 ps slower (the buffer candidate of the front-end study). The resistor XRC adds an RC delay in front of the first CLK inverter, which cancels the slope error at tt after extraction. Its delay scales with the input capacitance of that inverter, and it slows the CLK ramp at the inverter's input, so over the corners it follows the slope error better than a load on CLKB, which spread the flip over 3.2 ps when centred at tt (a schematic sweep not recorded in runs/). On the schematic the flip of the resistor candidate spreads over 2.4 ps against 3.0 ps for the buffer alone (runs/frontend.csv), and its sampled level, 0.87 to 0.95 V, is the buffer's, so the slope error itself remains and the resistor offsets it. The length of XRC is the trim. It was set last, on the extracted netlist, because the wiring of CLKR adds to the RC, and there the flip spreads over less (see Sign-off). The rppd sheet resistance is 260 ohm per square at the res_typ corner, which signoff's corners use. Its bcs and wcs corners (234 and 286 ohm per square) would move the flip by about 1 ps. That figure is an estimate from a sensitivity of 5.4 ps per um of resistor length, read at tt on the extracted netlist with lengths of 1.6 and 2.0 um (runs not recorded). At the bcs corner the flip at tt lies past -1 ps and fails the offset rows.

The earlier choices for the second input stay below for the record.

Static threshold of the first layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first layout the second input of the pair was a static threshold VREF near 1.06 V, taken from two PMOS devices in series with their gates on VSS. The upper one works in triode and the lower one in saturation, so the ratio of their lengths sets the level, and the pair draws a few microamperes. An NMOS gate capacitor (XMVC) decouples VREF. The threshold lies well above mid-supply on purpose. REF keeps rising while the latch integrates, so the two sides balance when REF has risen by about as much as the latch needs to integrate, and the threshold sets where that balance falls. The level was therefore the trim of the aperture compensation, and it was set on the extracted netlist (see Aperture). Both devices are PMOS, so the level moves little over the process corners.

A complement of REF from an inverter was the alternative, and it was simulated with the same output stage (table below). Its flip skew is +31 ps at the pins at tt, and it has no level to trim. The complement also falls during evaluation whenever REF rises after the CLK edge, so the device on the complement turns off. If the latch has already chosen that side, its source node can no longer discharge. In a transient of the complement variant near its flip point at tt, the outputs stalled part way and had not resolved when CLK fell. A static threshold keeps the reference device conducting through evaluation, so the latch always completes.

Output inverters and SR latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An SR latch of two NAND2 placed directly on the latch outputs loads OP and ON with gates whose capacitance depends on the held state (the NMOS whose drain is low has its channel formed). The load imbalance then follows the previous decision, and so does the flip skew. Two inverters on each output isolate the latch outputs. Every inverter is in the same state at the start of every evaluation, so the StrongARM sees the same load whatever the held decision. The second inverter restores the active-low sense, so the SR latch is built of NAND2 gates, whose rising output is driven by a single PMOS. An SR latch of NOR2 behind one inverter was tried first. On the extracted netlist of its layout (commit 6a3f15d, the history study's deck at zero skew and tt) EARLY was still below half supply 420 ps after the clock edge, because the rising output of a NOR2 latch waits for the other output to fall and then charges through two PMOS in series.

The flip skew after a forced EARLY and after a forced LATE decision was found by bisection for four combinations, at tt and 27 C on the schematic, with the decision read just before the next clock edge (runs/history_flip.csv, made by studies/history/flip_history.py on the tree committed with that file). The skews in the table are taken at the pins. The variant netlists are written by studies/history/variants.py.

==========================================  ===========  ===========  ==========
netlist                                     after EARLY  after LATE   difference
==========================================  ===========  ===========  ==========
threshold, two inverters, NAND2 (first)     -14.05 ps    -14.09 ps    0.04 ps
threshold, NAND2 on OP and ON               -11.36 ps    -18.25 ps    6.89 ps
complement, two inverters, NAND2            31.53 ps     31.36 ps     0.17 ps
complement, NAND2 on OP and ON              33.77 ps     29.55 ps     4.22 ps
==========================================  ===========  ===========  ==========

Time offset
-----------

The time offset is the skew t(REF at 50%) - t(CLK at 50%), taken at the pins, at which the decision flips. The offset testbench (benches/offset.sp, driven by enatune.offset) measures it after a forced EARLY and after a forced LATE decision, in one transient of four clock edges at 1 GHz. Edge A forces EARLY, edge B is probed, edge C forces LATE and edge D is probed. The REF pulse before each probed edge falls 425 ps ahead of it in both cases. time_offset_ps is the mean of the two flips, and time_offset_after_early_ps and time_offset_after_late_ps are held to the same limits by rows of their own.

The testbenches keep a settle run (benches/settle.sp), which clocks the block for 12 periods with a REF edge at every clock edge and starts VREF from its value there by `.ic`. It was needed for the static threshold of the first layout, which settled over about ten clock periods. VREF is now driven by the CLK buffer, so the `.ic` only sets its first value.

The flip is found by a search of at most twelve transient runs: both ends of a window of +-24 ps around a REF source lead of -3 ps, two bisections, and then secant steps. The secant works on the latch's differential output v(OP) - v(ON) at fixed times from 40 to 450 ps after the edge, mapped by atanh(v / VDD) so that it stays nearly linear in the skew as the outputs approach the rails, and it takes the latest time at which neither end exceeds 95% of the supply. The flip is found when its bracket is at most 0.1 ps wide, or at most 2 ps wide with the differential on the side of each end's decision, in which case the flip is where the line between the two ends crosses zero. A search that cannot bracket the flip in its window, or does not close in its runs, fails the run and prints no number.

A mismatch sample starts from a narrower bracket. The nominal flip of each history at the sample's corner is found first, with the kit's nominal models, by the search above, and the sample's bracket is that flip plus and minus 6 ps, with no bisection. Where the bracket holds no flip, up to three further runs step it outward from the end nearest the flip, each step twice the last, within 24 ps of the nominal flip. The nominal search runs once for a netlist, testbench and corner. The first sample that needs it runs it under a lock in its own run folder and writes a record under build/benches/offset_nominal, which the other samples of the corner read. The record's name covers the netlist, the testbench, the search code and the model header. Where a probe of the nominal search fails after both flips are bracketed, as at ss_cold, the middle of each bracket places the samples, and where no flip is bracketed the samples search the full window. A sample whose search fails names its seed and corner in the error. The nominal rows always run the full window with signoff's own header. A run ends after edge B when only the history after EARLY is still searched.

Near its flip the latch can leave the clock-high phase without having resolved. The SR latch then keeps the previous decision, so the decision flips later than the differential crosses zero (an undecided window on the side away from the previous decision). The search steps out of such a window by steps that grow fourfold, and inside it only halving narrows the bracket, which is why the search has twelve runs. With the buffered front end both pair gates end at VDD, so near the flip only regeneration decides. At ss_cold and ss_hot after extraction a probe near the flip leaves EARLY and LATE both between 0.38 and 0.79 V 50 ps before the next edge, so the SR latch itself has not resolved, and the run fails without a figure. A probe so close to the flip that the outputs are less than half the supply apart when read, 50 ps before the next edge, also fails the run.

Aperture
~~~~~~~~

This section describes the static threshold of the first layout, whose flip followed the latch's aperture delay. The buffered front end replaced it.

The latch decides on the level of REF at an effective sampling instant, the aperture delay after the CLK edge, when the pair has pulled P and Q low enough for the cross-coupled NMOS to take over. The flip lies where REF reaches the balance level at that instant, so the time offset is the aperture delay less (balance level - VDD/2) / (REF slope). The balance level is the static REF level at which the latch balances (benches/level.sp, enatune.level). The aperture study (studies/aperture/aperture.py) ran the offset search with up to 16 runs and the level search at every corner, on the schematic and on the extracted netlist of commit 5e3beb0, and wrote runs/aperture.csv. Skews are at the pins.

=======  =================  ===================  ================  =================  ===================  ================
corner   offset, schematic  aperture, schematic  level, schematic  offset, extracted  aperture, extracted  level, extracted
=======  =================  ===================  ================  =================  ===================  ================
tt       -16.56 ps          20.99 ps             1.1407 V          -1.90 ps           32.05 ps             1.0888 V
tt_cold  -15.92 ps          21.81 ps             1.1433 V          -1.04 ps           32.96 ps             1.0897 V
tt_hot   -15.24 ps          21.40 ps             1.1277 V          -0.80 ps           32.53 ps             1.0800 V
ss_cold  -12.98 ps          24.71 ps             1.1427 V          no figure          no figure            1.0930 V
ss_hot   -11.53 ps          25.11 ps             1.1276 V          4.30 ps            37.81 ps             1.0826 V
ff_cold  -18.49 ps          19.10 ps             1.1413 V          -4.91 ps           28.75 ps             1.0847 V
ff_hot   -17.70 ps          18.53 ps             1.1217 V          -4.65 ps           28.22 ps             1.0733 V
=======  =================  ===================  ================  =================  ===================  ================

At ss_cold after extraction a probe read 0.545 V on EARLY and 0.680 V on LATE 50 ps before the next edge, so that search stopped without a figure. After extraction the flips after EARLY and after LATE differ by 1.0 ps at tt and by 3.3 ps at ss_hot (+5.97 and +2.63 ps).

The aperture delay is set by the time that the tail and the pair need to discharge the capacitance of P and Q by about one NMOS threshold, so it scales with that capacitance over the pair's current. Wiring on P, Q, OP and ON lengthens it by 11 ps at tt, from 21 ps on the schematic to 32 ps after extraction, which is why the threshold was trimmed on the extracted netlist (R7 of the design review). After extraction, process moves it by +5.3 ps at ss_hot and by -4.2 and -4.3 ps at ff_cold and ff_hot, each against tt at the same temperature, and temperature moves it by less than 1 ps at tt. The balance level comes from two PMOS devices and moves by only 20 mV over the corners (1.4 ps), so the time offset follows the aperture from -4.9 ps at ff_cold to +4.3 ps at ss_hot. The trim of runs/trim_threshold.csv was made from a DC start of VREF, and with the settled VREF the offset at tt is now -1.9 ps.

A compensation that tracks must move the balance level by the REF slope times the change of the aperture, about +76 mV at ss_hot and -62 mV at ff after extraction, and very little with temperature. A level taken from a replica of the tail and pair (a clocked half circuit, or a current that follows the tail's into a load) moves the right way, because a slow process lowers the current and raises the level. A front end that passes CLK and REF through matched paths to the two gates of the pair cancels the aperture outright, because the delay then appears on both sides. It needs equal slopes and equal delays at the pair's gates (the architecture, Bang-bang phase detector).

Front-end candidates
~~~~~~~~~~~~~~~~~~~~

The front-end study replaces the static threshold by inverter chains that carry REF to one gate of the pair and CLK to the other (studies/frontend/variants.py writes the netlists from studies/frontend/static.spice, the first layout's netlist, and studies/frontend/study.py runs them). A delay common to both paths then appears on both sides and cancels, whatever the latch's aperture, as long as the two ramps reach the gates with equal slopes and equal delays. Each candidate was searched on the schematic at the seven corners, after a forced EARLY and a forced LATE decision, with REF at the specification's 50 ps 20-80% edge and with REF at 30 ps, equal to CLK. The figures are from runs/frontend.csv: the first four candidates from ``python studies/frontend/study.py`` on commit b1cbcaa (a settle run and up to 15 search runs), and the resistor candidate, which is the block's own netlist, from ``python studies/frontend/study.py --add resistor`` on the tree of this change. The sampled level is the pin-referred level at which a candidate compares the two ramps, VDD/2 - (skew at 50 ps - skew at 30 ps) / 27.8 ps/V.

==================  ======================================  =====================  =====================  ==================
candidate           front end                               flip skew, REF 50 ps   flip skew, REF 30 ps   sampled level
==================  ======================================  =====================  =====================  ==================
static threshold    none (the first layout)                 -18.72 to -11.29 ps    -5.96 to +1.51 ps      1.034 to 1.074 V
buffer              inverters n 0.5 p 1 um, then n 1 p 2    -11.50 to -8.49 ps     -1.81 to -0.94 ps      0.872 to 0.949 V
light               inverters n 0.15 p 0.5 um, then         -9.88 to -6.79 ps      -0.83 to -0.24 ps      0.836 to 0.930 V
                    n 0.5 p 1
rc                  the light chains behind a transmission  -4.30 to -0.88 ps,     -3.59 to -1.14 ps,     0.591 to 0.632 V
                    gate of 0.15 x 1 um devices a side      none at ss_cold and    none at ss_cold and
                                                            ss_hot                 ss_hot
resistor (chosen)   the buffer chains, an rppd of 0.5 x     -6.91 to -4.48 ps      +2.77 to +3.08 ps      0.872 to 0.945 V
                    1.935 um before the CLK chain, pair
                    units of two fingers
==================  ======================================  =====================  =====================  ==================

With equal slopes the buffer and light chains cancel the aperture to within 2 ps and 0.83 ps at every corner, against a spread of 7.4 ps for the static threshold. With the specification's slower REF edge both keep an offset of about -7 to -12 ps, which is the slope error. A comparison of unequal slopes is a threshold comparison at the level where the ramps are sampled, and the flip moves by 27.8 ps for every volt by which that level departs from VDD/2. Both chains sample 0.24 to 0.35 V above mid-supply. Their first inverter's ratio of NMOS to PMOS width hardly moves this (a sweep of the light chain's first stage from n 0.15 p 0.5 to n 0.5 p 0.2 um at tt read 0.88 to 0.92 V, not recorded in runs/), so the level is not the inverter's switching point but the longer delay of a stage driven by a slower ramp. A stage's output crosses mid-supply once its input has moved past the switching point for a time that grows as its input slope falls, and a faster, lightly loaded first stage shortens that time only slowly, as the square root of its load over its transconductance. A schematic sweep of first stages up to n 2 p 3 um (not recorded in runs/) left 6 to 10 ps, so a buffer alone cannot reach the 1 ps rows.

The rc candidate gives both first stages ramps of about equal slope through matched transmission gates, and its sampled level lies within 32 mV of mid-supply at the five corners where it decides, as the architecture asks (36 mV). Its offset of -4.3 to -0.9 ps is what remains of the differences between the two paths, of which the REF pin's 1 kohm source is one; the study has not separated them. At ss the gates are too slow: at ss_hot the forced LATE decision does not take, and at ss_cold the latch is undecided 950 ps after the edge. The flips after EARLY and after LATE differ by 1.7 ps at tt_hot.

The resistor candidate keeps the buffer chains and puts a poly resistor before the CLK chain (see Front end). On the schematic its flip lies 4.5 to 6.9 ps early, because its length was trimmed on the extracted netlist, where the wiring of CLKR adds to the RC. Its spread over the corners, 2.4 ps, is smaller than the buffer's 3.0 ps, and with REF at 30 ps the flip stays within 0.31 ps over the corners. Its sampled level is the buffer's, so the slope error is offset, not removed.

Sigma was taken over 40 fixed-seed mismatch samples at tt and at ss_cold with the 50 ps edge, on the schematic. A sample whose search did not close is left out, and the count is given. Energy is the energy testbench at tt and ff_hot with REF 5 ps either side of the candidate's own flip at that corner, so that the latch toggles every cycle as the testbench requires. The held kickback is the specification's (REF held at the candidate's balance level through 1 kohm), and the edge kickback is the largest excursion of the REF pin from its source while REF's edges cross at the candidate's flip (studies/frontend/kickback_edge.sp). A ramp through 1 kohm into the pin's capacitance lags by a steady amount, about 33 mV for the buffer and resistor candidates and 15 mV for the light one, and that lag is part of the edge figure. The kickback columns of the first four candidates come from ``python studies/frontend/study.py --kickback-only`` on the tree of this change.

==================  ===================  ===================  ===========  ===========  =================  ===================
candidate           sigma at tt          sigma at ss_cold     energy, tt   energy,      kickback, held     kickback, edge
                                                                           ff_hot
==================  ===================  ===================  ===========  ===========  =================  ===================
static threshold    5.35 ps (33 of 40)   4.47 ps (31 of 40)   79.2 fJ      85.6 fJ      72.6 to 104.8 mV   110.0 to 135.7 mV
buffer              3.30 ps (40 of 40)   4.34 ps (40 of 40)   119.4 fJ     126.2 fJ     1.7 to 3.3 mV      46.4 to 58.5 mV
light               5.30 ps (40 of 40)   7.28 ps (40 of 40)   101.7 fJ     107.6 fJ     1.2 to 2.2 mV      21.2 to 26.9 mV
rc                  13.01 ps (33 of 40)  no sample decided    99.1 fJ      112.3 fJ     0.2 to 0.4 mV, at  31.2 to 52.2 mV
                                                                                        ff only
resistor (chosen)   3.03 ps (40 of 40)   3.89 ps (39 of 40)   115.4 fJ     122.2 fJ     1.7 to 3.0 mV      46.4 to 58.5 mV
==================  ===================  ===================  ===========  ===========  =================  ===================

Every candidate misses the 1 ps sigma row and the 60 fJ energy row on the schematic, the static threshold included. The minimum-width first stage of the light chain adds its own mismatch, as R16 of the design review warns, and the slow ramps behind the transmission gates turn the pair's offset voltage into a large time offset. The buffer chain has the smallest sigma of the first four, with the widest first stage, and costs 40 fJ more than the static threshold, because both chains switch every cycle. The held kickback falls from 73 to 105 mV for the static threshold to a few mV behind a buffer, because REF then drives only an inverter held at its switching point. The rc candidate's level search did not close at five corners.

The resistor candidate was chosen. It has the buffer's sizes, it had the lowest sigma of all on the schematic (3.03 ps at tt), its energy is within 4 fJ of the buffer's, and its trim brings the flip within the 1 ps rows at the corners where the search closes after extraction. The light chain would save 14 fJ but has 75% more sigma on the schematic, and the rc candidate does not decide at ss. After extraction the chosen front end's sigma grows to 4 to 5 ps (see Sign-off).

The hand check of the sampled level runs the static threshold at tt, where the level that the 50 and 30 ps runs give must agree with the balance level of the level testbench within a quarter of its distance from mid-supply (tests/test_frontend.py).

Energy floor of the front-end forms
-----------------------------------

The block draws 218 to 227 fJ after extraction against 60 fJ. Before the tool sizes it, the energy equation (doc/equations.rst, The BBPD) gives the floor of each front-end form: its energy at the smallest legal sizes that still decide correctly with REF 5 ps either side of that form's own flip. Three forms were tried on the schematic:

* buffered, today's two-inverter buffers on REF and CLK with the trim resistor;
* one stage, a single inverter on each input (designs/bbpd/forms/one_stage.spice), with the pair's sides swapped so that EARLY keeps its meaning;
* direct, REF on one side of the pair and a static reference on the other, two PMOS in series with their gates on VSS as in the first layout, with an NMOS gate capacitor (designs/bbpd/forms/direct.spice).

designs/bbpd/forms.py types out the two form netlists from designs/bbpd/bbpd.spice. studies/energy/floor.py shrinks each form group by group, at each step finding the form's flip at tt and running the energy testbench about it, then finding the flip at ss_cold and ff_hot and running the clock-to-output testbench about it there. A step is kept only where every run gives its figures. Each group tries its minimum and one middle step, so a smaller size that this search did not try may also decide.

The one-stage form does not decide at any size tried. Both pair gates fall below 20 mV within 50 ps of the clock edge, so the NMOS pair turns off while P and Q are still at 0.5 to 0.85 V, and OP and ON stay between 0.81 and 1.2 V through 450 ps for every skew from REF 198 ps early to 24 ps late (runs/one_stage_wave.csv). A single inverter needs a PMOS-input latch, which was not drawn.

=====================  ==============================================  ==============================================
                       buffered                                        direct
=====================  ==============================================  ==============================================
sizes (L 0.13 um)      one finger of 0.15 um everywhere, the tail      one finger of 0.15 um, the reset switches
                       1 x 0.5 um, the trim kept at 0.5 x 1.935 um     0.3 um, the reference 0.15 um with L 0.2 and
                                                                       1.0 um, its capacitor 0.15 x 0.13 um
flip at tt, ss_cold,   -5.87, -8.53, -3.09 ps                          +0.12, +6.73, -5.68 ps
ff_hot
energy at tt,          27.40 fJ (3.70 fJ of it the clock's)            26.56 fJ (2.70 fJ)
testbench
energy at tt,          26.13 fJ (-4.6%)                                26.99 fJ (+1.6%)
equation
clock-to-output,       291 / 297 ps at ss_cold, 194 / 198 ps at        303 / 300 ps at ss_cold, 213 / 211 ps at
early / late           ff_hot                                          ff_hot
=====================  ==============================================  ==============================================

The tail of the buffered form stays at 0.5 um, because at 0.15 um the latch was still undecided at ss_cold. The reset switches of the direct form stay at 0.3 um, because at 0.15 um no flip was found at ss_cold. The direct form's reference was trimmed to a flip of +0.12 ps at tt by its upper PMOS's length. Its flip then spreads over 12.4 ps across the three corners, against 5.4 ps for the buffered form, because a static threshold only moves the aperture.

On the schematic both forms sit near 27 fJ, and the SR latch with its 5 fF loads takes a third of it (9.0 fJ by a split of the stages' supplies, runs/energy_floor_split.csv). With wiring they do not. The equation's wiring term for other sizes is the line fitted to the extracted BBPD, 1.13 fF a net plus 0.86 fF a device terminal (doc/equations.rst, Wiring from the extraction). With it the floors at tt are:

==========================  ==========  ==========  =========  ============  ======
form, wiring                energy      front end   StrongARM  output stage  clock
==========================  ==========  ==========  =========  ============  ======
buffered, none              26.1 fJ     5.1 fJ      6.9 fJ     11.3 fJ       2.9 fJ
buffered, fitted line       122.1 fJ    31.7 fJ     38.5 fJ    34.6 fJ       17.2 fJ
buffered, half the line     74.2 fJ     18.5 fJ     22.7 fJ    23.0 fJ       10.1 fJ
buffered, a quarter         50.2 fJ     11.8 fJ     14.8 fJ    17.1 fJ       6.5 fJ
direct, none                27.0 fJ     5.6 fJ      7.5 fJ     11.3 fJ       2.6 fJ
direct, fitted line         89.8 fJ     5.6 fJ      39.2 fJ    34.6 fJ       10.4 fJ
direct, half the line       58.4 fJ     5.6 fJ      23.4 fJ    23.0 fJ       6.5 fJ
direct, a quarter           42.7 fJ     5.6 fJ      15.5 fJ    17.1 fJ       4.6 fJ
==========================  ==========  ==========  =========  ============  ======

The StrongARM column holds P, Q, the tail, OP and ON with their dips, the latch's inverter term and the feed-through into the drains held by the reset switches. The front end holds the buffers' nets and short-circuit terms or the direct form's reference current (5.6 fJ). The output stage holds the two inverters, the SR latch, its stack node and the 5 fF loads. The figures come from ``python studies/energy/floor_equation.py`` on commit 9640e54 (runs/energy_floor_equation.csv, also at ss_cold and ff_hot, where they lie within 1.5 fJ of tt), and the sizes and testbench figures from ``python studies/energy/floor.py --workers 2`` on commit b8a90f3 with changes to documents only uncommitted (runs/energy_floor.csv, 598 CPU s).

No form's floor is below 60 fJ with the wiring of the present layout: 122.1 fJ for the buffered form and 89.8 fJ for the direct one, and the one-stage form does not decide. Every number above is the smallest the search found, and every one exceeds the limit by 1.5 to 2 times once wired like today's layout. The direct form reaches 58.4 fJ only with half the wiring line, and the buffered form needs about a quarter, so the layout's wiring per net, not the devices, decides whether the limit is reachable. The direct form also pays for its lower energy with a flip that moves by 12.4 ps over the corners, which the offset rows do not allow, and both forms at their floors take 190 to 300 ps from clock to output against 150 ps. The specification's limits stay. The timing equations of the next part map each form's energy against its clock-to-output and flip over the corners.

Energy-timing front of the front-end forms
------------------------------------------

The floors above say nothing of speed. studies/front/front.py maps, for each form, what energy the timing and the flip allow, on the equations of doc/equations.rst (The BBPD), with the wiring line of the present layout on every net. It draws 100,000 candidates of each form with a fixed seed: L of 0.13, 0.15 or 0.18 um per group, finger widths from the tables' set (an inverter's PMOS at least as wide as its NMOS), 1 to 4 fingers (the tail 1 to 6), a trim resistor 0.5 um wide and 0.5 to 5 um long, and for the direct form a reference 0.15 to 0.3 um wide with its upper PMOS's L as the trim and 1 to 6 fingers of decoupling. A candidate is kept when its clock-to-output with REF 5 ps either side of zero at the pins is at most 150 ps, its regeneration time constant at most 20 ps and its flip within -1 to +1 ps, each at every corner, and energy is then taken at its worst corner.

Each candidate's trim is first set so that its flip at tt is zero, and its figures at tt are found. Only a candidate that meets the clock-to-output and regeneration limits at tt within 10% can meet them at every corner, so only those, a fixed sample of 2,000 and the 200 with the least clock-to-output and the 200 with the least regeneration at tt go on to the seven corners, where the trim is set again so that the middle of the corners' flips is zero (``bbpd.retrimmed``, a fixed count of false-position steps). The run of ``python studies/front/front.py --energy needed --workers 5`` on commit 28491bd (``make study-front`` with five workers; runs/front_summary.csv, runs/front_points.csv, runs/front_checks.csv and runs/front_speed.csv) took 24 minutes on five cores and about 6,200 CPU seconds, 4,346 of them in the screen at tt.

No candidate of any form meets the clock-to-output or the regeneration limit even at tt, so none is kept and every front is empty. The table gives, for each limit, the candidate nearest to it among those evaluated at every corner, with its other figures.

============  =========  =========  =======================================  =======================================  =======================================
form          at every   centred    nearest in clock-to-output               nearest in regeneration                  nearest in flip
              corner                (worst corner)                           (worst corner)                           (worst corner)
============  =========  =========  =======================================  =======================================  =======================================
buffered      2,374      2,043      457 ps (ss_cold), tau 67 ps, flip        tau 49.5 ps (ss_cold), 543 ps, flip      flip 0.38 ps (ss_hot), 992 ps, tau
                                    0.80 ps, 529 fJ                          0.95 ps, 642 fJ                          196 ps, 559 fJ
one stage     2,258      1,886      1,112 ps (ss_hot), tau 454 ps, flip      tau 201 ps (ss_cold), 1,372 ps, flip     flip 0.50 ps (ff_hot), 3e9 ps, tau
                                    1.21 ps, 427 fJ                          1.40 ps, 433 fJ                          4e10 ps, 301 fJ
direct        2,373      1,337      296 ps (ss_cold), tau 93 ps, flip        tau 46.5 ps (ss_cold), 798 ps, flip      flip 0.98 ps (ss_hot), 343 ps, tau
                                    2.70 ps, 469 fJ                          1.39 ps, 437 fJ                          109 ps, 362 fJ
============  =========  =========  =======================================  =======================================  =======================================

The least figures at tt, where every candidate was evaluated, are 334 ps and 30.1 ps for the buffered form, 356 ps and 80.5 ps for the one-stage form and 202 ps and 29.8 ps for the direct one. Energies are at the worst corner, with the wiring line. doc/bbpd_front.png plots energy at tt against worst-corner clock-to-output for the sample, with the 150 ps and 60 fJ lines. The one-stage form's time constants run to hundreds of ps and beyond, because both pair gates fall and turn the pair off before the latch resolves; its figures mean that it does not decide, as the testbenches find (Energy floor of the front-end forms).

.. image:: bbpd_front.png

The testbenches ran each form's three nearest candidates at ss_cold, tt and ff_hot on the schematic, each about its own flip, against the equations without wiring (runs/front_checks.csv). For the buffered form every figure was measured. The errors were 1.2 to 9.9% in energy, 0.2 to 7.9% in regeneration, 2.2 to 38.4% in clock-to-output (the equation short in 15 of the 18 figures) and 0.7 to 2.9 ps in the flip (10.6 to 35.6% of the 5 ps floor, the equation later than the testbench at seven of the nine points). No one-stage candidate took its forced decision in the offset testbench, so it gave no figure. No direct candidate gave one either: the nearest in clock-to-output has no flip within the offset search's windows at any corner, and at the other two the reference still moved by 1.7 to 5.1 mV in the last period of the settle run, which the search refuses.

The equations, run on one core over 2,000 buffered candidates (runs/front_speed.csv), evaluate 88 candidate-corners a second for the timing equations and 125 for the energy equation, so 52 a second for both, against the 400 a second of NEMESIS2.0 (Section IV-B). In a profile of 2,000 candidates at tt the single-stage integrations of the buffers and output stages took about half of the timing equations' time and the latch's evaluation about a third.

No form reaches all three limits on the equations. On the nearest candidates, with the present layout's wiring, the buffered form's clock-to-output is 3.0 times the limit and its regeneration 2.5 times, the direct form's 2.0 and 2.3 times, and the one-stage form does not decide. The buffered and direct forms can each hold their flip within 1 ps at every corner on its own, but not together with speed: the buffered candidate nearest in clock-to-output flips within 0.80 ps and the direct one within 2.70 ps. The direct form comes closest in clock-to-output, because it has no buffer delay before the pair conducts, and it has the lower energy floor, but its reference must track the latch's sampling instant over the corners and settle within the testbench's periods. The specification's limits stay, and the rows stand in signoff/pending with these figures.

Layout
------

layout/bbpd.py draws the block in one top cell from the kit's SG13_dev PCells and reads every W, L and ng, and the resistor's W and L, from the netlist, evaluating each instance's expressions with the subcircuit's defaults. It stops with an error on a finger width outside the drawable set 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um, and on a resistor below the PCell's 0.5 um. Rows are mirrored about the vertical axis, so the two buffers, their nets (REF and CLKR, REFB and CLKB, REFG and VREF), P and Q, OP and ON and the output nets are drawn as mirror images, and the CLK trunk runs on the axis, equidistant from both halves. The input pair is a cross-quad of two-finger units in two rows, XM1A and XM2A above XM2B and XM1B, with the tail switch on the axis between the lower two and a dummy at each end of both rows. Every matched row has a dummy at each end, with gate, drain and source on its rail, so LVS drops it. A closed ptap guard ring surrounds the input pair, the tail and the latch NMOS, and every PMOS sits in one n-well with a 1 um ntap. The NMOS of the buffers sit below the ring, the PMOS between the ring and the latch PMOS, and the resistor lies in a row of its own at the bottom, with its CLK end under the clock trunk. Every port is labelled on metal in the top cell. `make layout` writes build/gds/bbpd.gds, 11.07 x 25.84 um (286.0 um2).

Where a pair of mirrored nets must cross, as REFG and VREF do in the lower pair row, the two wires take two Metal2 levels, so their extracted capacitance is not exactly equal. `make gatenet` extracts the block with `signoff extract` and compares, for REFG and VREF and for REFB and CLKB, the total wiring capacitance of each net and its coupling to CLK (enatune/gatenet.py). A schematic run of the two buffers gave a sensitivity of 2.84 ps per fF on a gate net and 7.0 ps per fF on REFB or CLKB at ss_hot, the worst corner (runs not recorded). With 0.1 ps allowed to each pair, the bounds are 35.2 aF and 14.3 aF. On the current layout the totals differ by 49.8 aF on the gate nets (7.59 against 7.64 fF) and by 19.9 aF on REFB and CLKB, worth about 0.14 ps each, so both rows miss and stand in signoff/pending (enatune:gatenet). The coupling to CLK is equal within 1.1 aF. On the gate nets most of the difference is the crossing in the lower pair row, where REFG couples 51 aF less to P than VREF does to Q. On REFB and CLKB it is the coupling to the first inverter's input, because the CLKR trunk runs down to the resistor and REF's does not. A mirror-image dummy resistor on REF would remove the second part, and is not drawn.

Sign-off
--------

`signoff run signoff/bbpd.toml` judges the layout (drc, lvs, pex) and every row of the specification on the extracted netlist, with wire resistance (`parasitics = "rc"`), at the seven corners and over 40 mismatch samples where a row asks for them. Only a last line of SIGNOFF PASS means the block is signed off. The figures below come from that run on commit 188247d with the machine otherwise idle (8 cores, 273 s wall and 1,911 CPU seconds, Run time below). The offset rows give the figures of the run on commit a31c08f to within 0.06 ps, and the other rows within 0.41 ps, 0.04% and 3.2% (Run time). Every row that fails stands in signoff/pending with its figure. After the netlist took its sizes as parameters, the signoff run inside CI on commit 8266a94 gave the same figures (energy 218.28 to 227.07 fJ, clock-to-output 369.15 to 646.36 ps, area 286.05 um2) with LVS and the faults passing.

================================  ==========  =============================================================  ==========
row                               limit       after extraction                                               status
================================  ==========  =============================================================  ==========
drc, lvs, pex                     clean       clean                                                          met
area                              300 um2     286.0 um2                                                      met
time_offset_nominal               1 ps        -0.85 (tt_cold) to +0.96 ps (tt_hot), -0.22 ps at tt, no       missed
                                              figure at ss_cold and ss_hot
time_offset_mean                  1 ps        +0.08 ps at tt, +1.18 ps at ff_hot (40 of 40 samples each),    missed
                                              none at ss_cold
time_offset_sigma                 1 ps        4.95 ps at tt, 4.04 ps at ff_hot, none at ss_cold              missed
time offset after EARLY, LATE     1 ps        own rows, same limits, figures in signoff/pending              missed
clk_to_q                          150 ps      369 to 646 ps (ss_hot)                                         missed
energy                            60 fJ       218 to 227 fJ (ff_hot)                                         missed
decision_errors                   0           0 at every corner with the ideal CLK ramp, fails with a CLK    met
                                              pin driven by kit inverters
slow_reference_sequence           0           1 at tt_hot, ss_cold and ss_hot, 0 elsewhere                   missed
kickback                          40 mV       9.8 to 15.9 mV (ss_cold)                                       met
regeneration_tau (stretch)        20 ps       46.9 to 83.2 ps (ss_hot), no figure at ss_cold                 missed
noise_resolution (stretch)        0.3 ps      0.13 to 0.38 ps (ss_cold)                                      missed
================================  ==========  =============================================================  ==========

At the five corners where the search closes, the trimmed front end holds the nominal flip within the 1 ps rows after either forced decision, against -4.9 to +4.3 ps for the static threshold of the first layout. The block still misses the offset rows, for two reasons. At ss_cold and ss_hot a probe near the flip leaves the SR latch undecided 50 ps before the next edge (EARLY and LATE between 0.38 and 0.79 V), so the search gives no figure; the latch regenerates with a tau of 83 to 125 ps there, and the buffers take about 100 ps of the evaluation phase before the pair conducts. The mismatch of the buffers gives a sigma of 4 to 5 ps after extraction, against 3.0 ps on the schematic, because their wiring lengthens their delays. The kickback row is met, because REF drives only the first inverter of its buffer.

Run time
~~~~~~~~

The table gives each testbench's runs and their CPU seconds in the signoff run of commit a31c08f and in that of commit 188247d, as before / after, on one 8-core machine that was otherwise idle. A run's seconds are the modification time of its log less that of its deck, read from the run folders by studies/timing/bench_times.py. With one ngspice process to a core they stand for the run's CPU seconds. By /usr/bin/time the whole run took 3,267 CPU seconds (441 s wall) before and 1,911 (273 s) after, 58% of the first. A second pair, run later on the same machine with commit 5cf3040 (the same testbenches as 188247d), took 2,925 and 1,922 CPU seconds, 66%, so the same run's CPU seconds differ by up to 10% between runs here. The signoff run inside CI on 8 cores took 2,221 CPU seconds on commit 5cf3040. The architecture's budget is two thirds of the first figure on the same machine, because the same run took 6,128 CPU seconds on another machine. CI pinned to two cores took 1,528 s in all on a fresh clone of commit 86a64c3, of which the signoff run took 1,018 s (runs/ci_timing.csv). On commit 8266a94, with the BBPD's equation check added, it took 2,238 s and 3,922 CPU seconds, of which the equation check took 390 s and 584 CPU seconds and the signoff run 1,135 s and 2,218 CPU seconds, while the other six cores ran the 1,000-size study.

==================  ======  =============  =============  ===============
testbench           points  runs a point   CPU s a run    CPU s in all
==================  ======  =============  =============  ===============
offset, nominal     7       6.86 / 6.86    2.04 / 1.03    98 / 50
offset, samples     120     7.15 / 5.94    2.12 / 1.34    1,815 / 955
noise               7       18.43 / 5.29   3.46 / 9.56    447 / 354
energy              7       1 / 1          35.0 / 14.8    245 / 103
sequence            7       1 / 1          29.6 / 7.8     207 / 54
regen               7       9.29 / 9.29    1.84 / 1.88    120 / 122
kickback            7       14.14 / 14.14  0.93 / 0.65    92 / 64
tcq                 7       1 / 1          12.3 / 6.1     86 / 43
all runs                                                  3,111 / 1,745
==================  ======  =============  =============  ===============

The offset rows share their searches. The rows with samples take the 120 sample searches (40 each at tt, ss_cold and ff_hot), and the nominal rows the 7 nominal searches. The sample searches include the nominal searches that the samples ran at tt, ss_cold and ff_hot for their brackets (20 runs). A sample search took 6.33 runs of its own before and 4.33 after at tt, and 6.12 and 4.43 at ff_hot. At ss_cold every sample search ends on an undecided probe, in 9.0 runs before and 8.78 after, so those 40 searches take 351 of the 761 offset runs.

Each change was measured against the testbench it replaced, at the seven corners on the extracted netlist unless the table says otherwise:

========================================  ======================  ==========================================================
change                                    CPU                     effect on the figures
========================================  ======================  ==========================================================
KLU in the offset testbench               1.75 to 2.10 s a run    the same printed figures to every digit (one run at tt);
                                          against 1.09 to 1.28    the same flips within 0.1 ps at every corner on the
                                                                  schematic (tests/test_offset.py, in CI)
samples bracketed about the nominal flip  6.3 to 4.3 runs a       each sample's flip within 0.29 ps of the old search's,
                                          search at tt            mean and sigma at tt and ff_hot within 0.06 ps (both
                                                                  signoff runs); where an undecided window lies near the
                                                                  flip, the flip depends on where the probes fall
run ends after edge B                     49 of 761 runs, all     none: edge B reads the same with and without the rest
                                          at ss_cold              of the run (tests/test_offset.py, every corner)
KLU in the level testbench                73 to 43 s for the      level within 7 uV, kickback_mv +3.2% at tt_cold and
                                          seven level searches    -1.0% at ss_cold
level search shared by kickback, noise    92 fewer runs           none
measured vectors only, noisy noise run    313 to 299 s            none
sequence: passes at edge 2, KLU, 4 ps     207 to 54 s             the same decisions at every corner, pin skew within 1 fs
                                                                  of 10 ps
energy: passes at edges 3 and 4, 4 ps     245 to 103 s            energy_fj -0.013 to -0.037%, the same decisions
clock-to-output at a 4 ps step            86 to 43 s              clk_to_q_ps within 0.41 ps (ss_hot)
========================================  ======================  ==========================================================

The noise testbench keeps its 32 measured cycles and its fixed noise sequence, so its statistical error is unchanged. Its noisy run, about 45 s a corner, was not made cheaper. A 4 ps step moved time_noise_ps by 15% at tt_hot, a 4.8 ps maximum step by 65% at tt, and KLU stopped every corner with a time step too small. The figure is set by one or two of its cycles, which makes such a paired comparison unreliable (enatune:noise_outlier_cycles in signoff/pending). KLU was also tried and not kept in the energy and clock-to-output testbenches (a time step too small at four corners, 6 to 49 times slower at the others), in the regeneration testbench (at ss_cold its waveform moved 4% away from the default solver's and from a run at a finer step) and in the kickback run (4% at tt_cold for 0.7 s a corner). Sample brackets of 4 and 8 ps about the nominal flip took 4.36 and 4.78 runs a search at tt against 4.33 for 6 ps (40 samples each), and one sample failed on an undecided probe with 4 ps.


Testbenches
~~~~~~~~~~~

The kickback and noise testbenches start from the balance level of REF (benches/level.sp), found by the flip search on a static REF level with the latch's differential 450 ps after the edge as the decision. The two testbenches of one corner share one level search. The first of them runs it and writes a record under build/benches/level, and the other reads it. The record's name covers the netlist, the level testbench, the search code and the model header, so a change of any of them starts a new search. Through the buffers the decision is a steep function of that level, so the search bisects a window of 400 to 900 mV to 0.25 mV before it interpolates, within 17 runs. The kickback testbench (benches/kickback.sp, enatune.kickback) holds the REF source at that level behind 1 kohm and reports the largest excursion of the REF pin over two clock periods after the first.

The regeneration testbench (benches/regen.sp, enatune.regen) drives REF by one edge through 1 kohm against one clock edge held high for 2.5 ns, so both pair gates end at VDD as in operation. A flip search on that testbench places the source, and two runs 0.05 ps either side of the flip take tau from the times at which the magnitude of v(OP) - v(ON) crosses 20 and 200 mV, checked against the 40 to 100 mV pair, which must agree within 20%. The 20 mV crossing must come after both gates are within 5% of VDD, so that no input difference drives the growth. A static REF level leaves REFG below VDD while VREF reaches it, and the growth there is driven by the input, which is why the earlier form of this testbench read 8 ps on the schematic at tt.

The noise testbench (enatune.noise) holds REF and CLK at the balance level, where both buffers switch, and refers the noise at REFG to REF and the noise at VREF to CLK by .noise, each through its own path's gain. The two densities add in power, because the CLK path's noise moves the decision as the same voltage at REF would. The CLK resistor counts as part of the cell, and REF's 1 kohm, the testbench's source, does not. The pair's and latch's own noise is divided by the buffer's gain and left out (about 1% of the power at tt). A trrandom source in series with REF carries the sum over 1 to 20 GHz, and the spread of the latch differential over 32 cycles at the flip, divided by its sensitivity to skew, is the time noise. ngspice's trnoise source was replaced by trrandom, because its runs did not repeat under a fixed seed.

Each kind of figure is compared once with a second calculation at tt on the schematic, in the tests:

==============  ===============================================  ==========================================
figure          compared with                                    result on this tree
==============  ===============================================  ==========================================
time offset     REF 10 ps before and after the reported flip     EARLY and LATE, both histories
                must give EARLY and LATE (tests/test_offset.py)
kickback        current C dv/dt through the first REF            -2.30 mV against -2.46 mV by hand
                inverter's gate-drain capacitance, from the
                fastest slew of REFB, through 1 kohm
                (tests/test_kickback.py)
tau             C of OP over gm of one cross-coupled inverter    45.1 ps against 37.0 ps by hand
                at the metastable .op (tests/test_regen.py)
noise density   4kT/gm of the first inverter of each buffer,     14.66 against 13.36 nV/sqrt(Hz) by hand
                and 4kTR of the CLK resistor
                (tests/test_noise.py)
noise source    the .noise spectrum through the same filter      ratio 0.90 to 0.97 (schematic tt, ss_cold,
                (tests/test_noise.py, and in every noise run)    ff_hot, extracted tt)
==============  ===============================================  ==========================================

The energy figure at tt is compared with switched capacitance times 1.2 V squared on the extracted netlist by tests/test_energy_hand.py, which allows a ratio between 0.7 and 1.4. On this tree the bench gave 221.0 fJ against 176.7 fJ by hand, and 22.8 fJ into CLK against 24.0 fJ from the capacitance of CLK and CLKR. The hand figure leaves out the crossing current of the buffers' first inverters, whose inputs are slow ramps.

The block is over three times the energy limit after extraction. Wiring is 70 fF in all, and the buffers' nets carry the most of it (VREF, REFG, CLKB and REFB 9.8 to 12.7 fF each with their devices), because their trunks cross the guard ring from the buffer rows to the pair. The latch is too slow, because it regenerates through heavily loaded nodes. Sizing by the tool and a tighter layout must close both.

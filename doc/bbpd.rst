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
XMVT XMVB                       threshold divider (two PMOS devices in series, gates on VSS)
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

The time offset is the skew t(REF at 50%) - t(CLK at 50%), taken at the pins, at which the decision flips. The offset testbench (benches/offset.sp, driven by enatune.offset) measures it after a forced EARLY and after a forced LATE decision, in one transient of four clock edges at 1 GHz. Edge A forces EARLY, edge B is probed, edge C forces LATE and edge D is probed. The REF pulse before each probed edge falls 425 ps ahead of it in both cases. time_offset_ps is the mean of the two flips, and time_offset_after_early_ps and time_offset_after_late_ps are held to the same limits by rows of their own.

The internal threshold VREF is kicked by the pair's drains and by the tail every cycle and settles over about ten clock periods (time constant 2.4 to 2.9 ns), about 24 mV above its DC level at tt after extraction. REF reaches the pins at 14.4 mV/ps, so this is worth about 1.7 ps. A settle run (benches/settle.sp) therefore clocks the block for 12 periods with a REF edge at every clock edge, and the offset, level, kickback and regeneration testbenches start VREF from its value there by `.ic`. VREF still moves with the REF pattern of the last cycles. At tt after extraction it stood 4.6 mV below its settled value before edge B and 0.4 mV below before edge D, so the two probes see the threshold about 0.3 ps apart.

The flip is found by a search of at most eight transient runs: the settle run, both ends of a window of +-24 ps around a REF source lead of -3 ps, two bisections, and then secant steps. The secant works on the latch's differential output v(OP) - v(ON) at fixed times from 40 to 450 ps after the edge, mapped by atanh(v / VDD) so that it stays nearly linear in the skew as the outputs approach the rails, and it takes the latest time at which neither end exceeds 95% of the supply. The flip is found when its bracket is at most 0.1 ps wide, or at most 2 ps wide with the differential on the side of each end's decision, in which case the flip is where the line between the two ends crosses zero. A search that cannot bracket the flip in its window, or does not close in its runs, fails the run and prints no number.

Near its flip the latch can leave the clock-high phase without having resolved. The SR latch then keeps the previous decision, so the decision flips later than the differential crosses zero (an undecided window on the side away from the previous decision). The search steps out of such a window by steps that grow fourfold, and at ss_cold after extraction it does not close in eight runs. A probe so close to the flip that the outputs are less than half the supply apart when read, 50 ps before the next edge, also fails the run.

Aperture
~~~~~~~~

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

The front-end study replaces the static threshold by inverter chains that carry REF to one gate of the pair and CLK to the other (studies/frontend/variants.py writes the netlists, studies/frontend/study.py runs them). A delay common to both paths then appears on both sides and cancels, whatever the latch's aperture, as long as the two ramps reach the gates with equal slopes and equal delays. Each candidate was searched on the schematic at the seven corners, after a forced EARLY and a forced LATE decision, with REF at the specification's 50 ps 20-80% edge and with REF at 30 ps, equal to CLK. The figures are from runs/frontend.csv (``python studies/frontend/study.py`` on commit b1cbcaa, up to 16 runs a search). The sampled level is the pin-referred level at which a candidate compares the two ramps, VDD/2 - (skew at 50 ps - skew at 30 ps) / 27.8 ps/V.

==================  ======================================  =====================  =====================  ==================
candidate           front end                               flip skew, REF 50 ps   flip skew, REF 30 ps   sampled level
==================  ======================================  =====================  =====================  ==================
static threshold    none (the netlist of today)             -18.72 to -11.29 ps    -5.96 to +1.51 ps      1.034 to 1.074 V
buffer              inverters n 0.5 p 1 um, then n 1 p 2    -11.50 to -8.49 ps     -1.81 to -0.94 ps      0.872 to 0.949 V
light               inverters n 0.15 p 0.5 um, then         -9.88 to -6.79 ps      -0.83 to -0.24 ps      0.836 to 0.930 V
                    n 0.5 p 1
rc                  the light chains behind a transmission  -4.30 to -0.88 ps,     -3.59 to -1.14 ps,     0.591 to 0.632 V
                    gate of 0.15 x 1 um devices a side      none at ss_cold and    none at ss_cold and
                                                            ss_hot                 ss_hot
==================  ======================================  =====================  =====================  ==================

With equal slopes the buffer and light chains cancel the aperture to within 2 ps and 0.83 ps at every corner, against a spread of 7.4 ps for the static threshold. With the specification's slower REF edge both keep an offset of about -7 to -12 ps, which is the slope error. A comparison of unequal slopes is a threshold comparison at the level where the ramps are sampled, and the flip moves by 27.8 ps for every volt by which that level departs from VDD/2. Both chains sample 0.24 to 0.35 V above mid-supply. Their first inverter's ratio of NMOS to PMOS width hardly moves this (a sweep of the light chain's first stage from n 0.15 p 0.5 to n 0.5 p 0.2 um at tt read 0.88 to 0.92 V, not recorded in runs/), so the level is not the inverter's switching point but the longer delay of a stage driven by a slower ramp.

The rc candidate gives both first stages ramps of about equal slope through matched transmission gates, and its sampled level lies within 32 mV of mid-supply at the five corners where it decides, as the architecture asks (36 mV). Its offset of -4.3 to -0.9 ps is what remains of the differences between the two paths, of which the REF pin's 1 kohm source is one; the study has not separated them. At ss the gates are too slow: at ss_hot the forced LATE decision does not take, and at ss_cold the latch is undecided 950 ps after the edge. The flips after EARLY and after LATE differ by 1.7 ps at tt_hot. The next attempt needs a faster filter at ss that still equalises the slopes, and a trim of the remaining offset that follows it over temperature.

Sigma was taken over 40 fixed-seed mismatch samples at tt and at ss_cold with the 50 ps edge, on the schematic. A sample whose search did not close is left out, and the count is given. Energy is the energy testbench at tt and ff_hot with REF 5 ps either side of the candidate's own flip at that corner, so that the latch toggles every cycle as the testbench requires.

==================  ===================  ===================  ===========  ===========
candidate           sigma at tt          sigma at ss_cold     energy, tt   energy, ff_hot
==================  ===================  ===================  ===========  ===========
static threshold    5.35 ps (33 of 40)   4.47 ps (31 of 40)   79.2 fJ      85.6 fJ
buffer              3.30 ps (40 of 40)   4.34 ps (40 of 40)   119.4 fJ     126.2 fJ
light               5.30 ps (40 of 40)   7.28 ps (40 of 40)   101.7 fJ     107.6 fJ
rc                  13.01 ps (33 of 40)  no sample decided    99.1 fJ      112.3 fJ
==================  ===================  ===================  ===========  ===========

Every candidate misses the 1 ps sigma row and the 60 fJ energy row on the schematic, the static threshold included. The minimum-width first stage of the light chain adds its own mismatch, as R16 of the design review warns, and the slow ramps behind the transmission gates turn the pair's offset voltage into a large time offset. The buffer chain has the smallest sigma, with the widest first stage, and costs 40 fJ more than the static threshold, because both chains switch every cycle on the CLK side.

The hand check of the sampled level runs the static threshold at tt, where the level that the 50 and 30 ps runs give must agree with the balance level of the level testbench within a quarter of its distance from mid-supply (tests/test_frontend.py). The study has not yet run the kickback of the candidates, and the static threshold stays in the block until a candidate is chosen.

Layout
------

layout/bbpd.py draws the block in one top cell from the kit's SG13_dev PCells and reads every W, L and ng from the netlist. It stops with an error on a finger width outside the drawable set 0.15, 0.2, 0.3, 0.5, 1.0 and 2.0 um. The input pair is one ABBA row of four units with a dummy at each end. Every matched row has a dummy at each end, with gate, drain and source on its rail, so LVS drops it. A closed ptap guard ring surrounds the input pair, the tail and the latch NMOS, and every PMOS sits in one n-well with a 1 um ntap. P and Q, OP and ON and the two output nets are routed with mirrored shapes. Every port is labelled on metal in the top cell. `make layout` writes build/gds/bbpd.gds.

Sign-off
--------

`signoff run signoff/bbpd.toml` judges the layout (drc, lvs, pex) and every row of the specification on the extracted netlist at the seven corners and over 40 mismatch samples where a row asks for them. Only a last line of SIGNOFF PASS means the block is signed off. The figures below come from that run on commit 4e0c64b, which took 250 s wall and 1,835 CPU seconds on 8 cores. That run was made in a work tree where signoff had run before, and whether it reused earlier results was not checked. In CI on a fresh clone of commit 2eab6ff, with the machine otherwise idle, the signoff run took 489 s wall and 3,685 CPU seconds, over the budget of about 3,000 CPU seconds for the BBPD. The 127 offset searches (7 corners and 120 samples) took 2,509 of them, about 20 s each, and the noise, energy and sequence testbenches 439, 244 and 225. The offset testbench's time step was therefore raised from 2 to 4 ps. On the extracted netlist that cut a search from 15 to 17 s to 10 to 12 s at tt, tt_cold, ss_hot and ff_cold and moved the flips by 0.02 to 0.07 ps, while a 1 ps step moves them by 0.02 to 0.04 ps the other way (``python -m enatune.offset`` with copies of the testbench, not recorded in runs/). CI on commit d08e00b, with the 4 ps step and the machine otherwise idle, took 455 s wall and 3,368 CPU seconds for the signoff run. The offset searches took 1,952 of them, and noise, energy and sequence 511, 309 and 271. Those three took 15 to 25% longer than in the run on 2eab6ff without any change to them, so a figure of this kind varies by that much from run to run. The run is still about 12% over the budget, and the item stands open in signoff/pending (enatune:signoff_budget). Every row that fails stands in signoff/pending with its figure.

================================  ==========  =============================================================  ==========
row                               limit       after extraction                                               status
================================  ==========  =============================================================  ==========
drc, lvs, pex                     clean       clean, 32 devices and 6 ports match                            met
area                              300 um2     258.2 um2                                                      met
time_offset_nominal               1 ps        -4.91 (ff_cold) to +4.30 ps (ss_hot), no figure at ss_cold     missed
time_offset_mean                  1 ps        -1.70 ps at tt (38 of 40 samples), -4.85 ps at ff_hot, none    missed
                                              at ss_cold
time_offset_sigma                 1 ps        2.82 ps at tt (38 of 40), 3.01 ps at ff_hot, none at ss_cold   missed
time offset after EARLY, LATE     1 ps        own rows, same limits, figures in signoff/pending              missed
clk_to_q                          150 ps      266 to 389 ps, no figure at ss_cold and ss_hot                 missed
energy                            60 fJ       122 to 139 fJ, no figure at ss_hot and ff_cold                 missed
decision_errors                   0           8 at ss_hot, 7 at ff_cold, 0 elsewhere                         missed
slow_reference_sequence           0           1 at ss_hot, 0 elsewhere                                       missed
kickback                          40 mV       49.6 to 62.5 mV (ff_cold)                                      missed
regeneration_tau (stretch)        20 ps       47.6 to 125.1 ps (ss_cold)                                     missed
noise_resolution (stretch)        0.3 ps      0.047 to 0.208 ps (ss_hot)                                     met
================================  ==========  =============================================================  ==========

A sample or corner without a figure is one whose offset search did not close in its eight runs. At ss_cold every search stopped in an undecided window (see Time offset), and at tt two samples stopped with their bracket at 0.5 and 0.125 ps.

Testbenches
~~~~~~~~~~~

The kickback, regeneration and noise testbenches start from the balance level of REF (benches/level.sp), found by the same search on a static REF level with the latch's differential 450 ps after the edge as the decision. The kickback testbench (benches/kickback.sp, enatune.kickback) holds the REF source at that level behind 1 kohm and reports the largest excursion of the REF pin over two clock periods after the first. The regeneration testbench (benches/regen.sp, enatune.regen) holds REF 0.5 mV either side of the balance level and takes tau from the times at which |v(OP) - v(ON)| crosses 20 and 200 mV, checked against the 40 to 100 mV pair, which must agree within 20%. The noise testbench (enatune.noise) refers the noise of the cell at the start of evaluation to REF by .noise, adds it as a trnoise source in series with REF over 1 to 20 GHz, and divides the spread of the latch differential over 32 cycles at the flip by its sensitivity to skew.

Each kind of figure is compared once with a second calculation at tt on the schematic, in the tests:

==============  ===============================================  ==========================================
figure          compared with                                    result on this tree
==============  ===============================================  ==========================================
time offset     REF 10 ps before and after the reported flip     EARLY and LATE, both histories
                must give EARLY and LATE (tests/test_offset.py)
kickback        charge through the REF devices' gate-drain and   -87.1 mV against -100.7 mV by hand
                gate-source capacitance over the fall of P and
                the tail, through 1 kohm (tests/test_kickback.py)
tau             C of OP over gm of one cross-coupled inverter    45.9 ps against 37.0 ps by hand
                at the balance .op (tests/test_regen.py)
trnoise         the .noise spectrum through the same filter      ratio 0.96 to 1.00 at the seven corners
                (tests/test_noise.py, and in every noise run)
==============  ===============================================  ==========================================

The energy figure at tt is compared with switched capacitance times 1.2 V squared on the extracted netlist by tests/test_energy_hand.py, which allows a ratio between 0.7 and 1.4. On this tree the bench gave 125.1 fJ against 114.6 fJ by hand, and 15.3 fJ into CLK against 14.9 fJ from the CLK net's capacitance.

The hand-sized block is about twice the energy limit after extraction, because wiring (54 fF in all) is as large as the device capacitance of the small latch, and it is too slow, because the latch regenerates from a small imbalance at 5 ps skew through heavily loaded nodes. Sizing by the tool and a tighter layout must close both.

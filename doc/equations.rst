Equations and their verification
================================

enatune predicts each metric of a block with one analytical equation in the devices' operating-point quantities (gm, gds, cgg, cdd, id, vdsat), which the gm/ID tables of doc/devices.rst give for a device's L, finger width, bias and corner. An equation is used for sizing only after it has been compared with its own ngspice testbench at three gm/ID profiles, as in NEMESIS2.0, Section II-D. The reference case is the two-stage Miller OTA of NEMESIS2.0, Figure 3 (OTA-3 of its Table I), whose answers are known, so that the method's accuracy can be set beside the paper's Table II. The BBPD's energy, kickback, area and timing equations follow the OTA (The BBPD, below). Its sigma and noise equations are not built yet and stand in signoff/pending as enatune:equations.

``enatune verify ota`` runs the check. It sizes the three profiles from the tables, solves each operating point from the tables, evaluates the equations (enatune/equations/ota.py), runs the two testbenches, and prints and writes the comparison (runs/verify_ota.csv). It then repeats the comparison on 20 Latin-hypercube sizes. ``make study-ota`` runs 1,000 sizes and writes runs/generalisation_ota.csv and the box plot.

The OTA
-------

designs/ota/ota.spice holds the subcircuit ``ota2s`` (pins INP, INN, OUT, IBIAS, VDD, VSS). Its sizes are parameters of the subcircuit, so that one netlist serves every candidate. The defaults are the sizes of the balanced profile.

======  ============  =====================================  ======
device  type          role                                   group
======  ============  =====================================  ======
M0, M1  sg13_lv_nmos  input pair (M1 drives node Y)          pair
M2, M3  sg13_lv_pmos  mirror load (M2 is the diode, node X)  load
M4      sg13_lv_nmos  reference diode on IBIAS               bias
M5      sg13_lv_nmos  tail                                   bias
M6      sg13_lv_nmos  second-stage sink                      bias
M7      sg13_lv_pmos  second stage, gate on Y                drive
XCC     cap_cmim      Miller capacitor from Y to OUT
======  ============  =====================================  ======

Each group shares L and finger width, and the bias group's three devices differ only in finger count, so the reference current sets the tail and sink currents by their finger ratios. The Miller capacitor is a square MIM plate of the kit (1.5 fF/um2 and 40 aF/um of edge at cap_typ). The paper's nulling resistor is left out, so the right-half-plane zero gm7/Cc stays in the equations. The kit deck header loads cornerCAP.lib for it.

The testbenches keep their sources and loads outside the subcircuit. Both run at tt, 27 C and VDD = 1.2 V, with a 500 fF load and IBIAS from an ideal current source.

===================  =========================================================================================================
testbench            what it measures
===================  =========================================================================================================
benches/ota_ac.sp    INP at 0.75 V with a 1 V AC source; OUT returns to INN through 1 Gohm into 1 F, which closes the loop at DC only. The .op gives the supply power and the active area (the sum of W L of the eight transistors, as ngspice reads them). The AC sweep gives the gain at 1 Hz, the -3 dB frequency, the 0 dB frequency and 180 degrees plus the phase there.
benches/ota_slew.sp  unity-gain follower, INP stepped between 0.5 V and 0.9 V. The slew rate is the output's slope as it crosses the middle of each step, rising and falling.
===================  =========================================================================================================

tests/test_ota_benches.py runs both testbenches on an ideal OTA of controlled sources (tests/cases/verify/ota_ideal.spice) whose gain, poles, phase margin, supply current, area and slopes are known by hand, so a wrong factor, a swapped edge or a swapped sense in the testbenches is caught.

Operating point from the tables
-------------------------------

The equations need every device's bias, and the tables give quantities per um of width at a VGS, VDS and VSB. The operating point is therefore solved from the tables alone, vectorised over candidates (``ota.operating_point``), with the output at the input level as the testbench's DC loop holds it.

#. M4 carries IBIAS as a diode, which gives the bias VGS.
#. M6 at that VGS and VDS = VOUT gives the sink current, and M7 carrying it at VSD = VDD - VOUT gives VSG7 and so node Y.
#. The tail node is found by bisection: M5's current at the tail voltage, shared equally by the pair, must give the pair a VGS (with its body effect) that puts the source at that voltage.
#. M2 carries half the tail current as a diode, which gives node X. M0 and M3 carry the same current at their own VDS.

Each device's quantities are then read at its VGS, VDS and VSB and scaled by its width. A candidate whose bias leaves the tables, or whose tail node does not settle, is marked outside. At the three profiles the solved nodes Y and TAIL agreed within 1 mV with first_stage_v and tail_v that benches/ota_ac.sp prints (a scratch run, not recorded in runs/).

The tables hold no drain junction capacitance, because it depends on the drawn diffusions. The equations leave it out.

Equations
---------

The first stage's gain is A1 = gm1 / (gds1 + gds3) and the second stage's is A2 = gm7 / (gds6 + gds7). Their product gives the DC gain, in dB as in NEMESIS2.0, Section II-C.

Three capacitances set the poles. C1 = cdd1 + cdd3 + cgg7 - cgd7 loads node Y, C2 = CL + cdd6 + cdd7 - cgd7 loads the output, and Cm = Cc + cgd7 couples the two, because M7's gate-drain capacitance is in parallel with the Miller capacitor. With R1 = A1 / gm1 and R2 = A2 / gm7, the two-pole analysis of the Miller stage gives

* the dominant pole p1 = 1 / (R1 (C1 + Cm (1 + gm7 R2)) + R2 (C2 + Cm)),
* the second pole p2 = gm7 Cm / (C1 C2 + Cm (C1 + C2)),
* the right-half-plane zero z = gm7 / Cm.

Node X adds a pole p3 = gm2 / Cx, with Cx = cgg2 + cgg3 + cdd2 + cdd0, on half the signal, which is a pole at p3 and a zero at 2 p3. The 3 dB bandwidth is p1 / 2 pi. The unity-gain frequency is the frequency at which the magnitude of

  A(s) = A1 A2 (1 - s/z) (1 + s/2p3) / ((1 + s/p1) (1 + s/p2) (1 + s/p3))

falls to one, found by bisection in log frequency. The phase margin is 180 degrees less the phase lag of these terms at that frequency.

While the output slews, the pair steers the whole tail current into node Y and the Miller capacitor. Node Y follows the output by 1/A2 of its step, so the current I through the first stage drives the output at

  SR = I / (Cm (1 + 1/A2) + C1 / A2).

On a rising step the conducting gate is INP at the high level, and on a falling step it is INN, which is the output. The tail current I is therefore read with the conducting gate at the high level for the rising step and at the middle of the step for the falling one, because the testbench reads the slope at the middle. On a falling step the tail node follows the output down, so its capacitance (cdd5 and the idle input's cgs1) gives up charge that M5 would otherwise draw through the conducting input. It is added to the denominator of the falling rate. A falling step is also limited by the sink, at I6 / (C2 + Cm (1 + 1/A2)), and the smaller of the two is kept.

DC power is VDD (IBIAS + I5 + I6) with the tail and sink currents from the tables. Active area is the sum of W L over M0 to M7. Neither has a free term, so both should agree exactly with the testbench, up to the tables' current error.

Profiles
--------

designs/ota/profiles.toml holds the three profiles, with one gm/ID and one L per group, the tail, reference and sink currents, and the Miller capacitor. ``ota.size_profile`` reads each group's current density from the tables at its gm/ID, L and finger width (at an assumed bias) and rounds the width to whole fingers. The operating point is then solved from the tables as above, so the gm/ID that the equations see is the one the rounded sizes give, not the target.

==============  ======================  ======================  ======================
                high_speed              balanced                high_gain
==============  ======================  ======================  ======================
gm/ID target    12 / 9 / 10 / 8         15 / 11 / 12 / 9        18 / 14 / 14 / 12
L (um)          0.25 / 0.25 / 0.25 /    0.5 / 0.5 / 0.5 / 0.35  1.0 / 1.0 / 1.0 / 0.5
                0.18
currents asked  80 / 40 / 400 uA        30 / 15 / 150 uA        10 / 5 / 60 uA
Cc              300 fF                  400 fF                  400 fF
fingers         4 / 6 / 3, 5, 26 / 18   5 / 7 / 3, 5, 26 / 16   5 / 8 / 2, 5, 29 / 18
gm/ID reached   13.1 / 10.4 / 11.1 /    16.2 / 12.2 / 12.8 /    16.6 / 13.0 / 13.1 /
                8.1                     8.9                     10.6
I5, I6          57.0, 391 uA            24.2, 153 uA            12.6, 84.5 uA
==============  ======================  ======================  ======================

Groups are listed as pair / load / bias / drive, and currents as tail / reference / sink. Finger widths are 1 um, and 2 um for M7. The reached figures come from the tables' operating point at tt, 27 C. The tail carries less than asked because M5's drain sits 0.26 to 0.38 V above ground while M4's sits at its VGS, so the mirror does not copy the reference by the finger ratio alone.

Verification at the three profiles
----------------------------------

The error is NEMESIS2.0 Eq. 5, 100 abs(equation - testbench) / max(abs(testbench), floor), and a metric is accepted only when the error is at most 5% at all three profiles (Eq. 6). The floors are 1 dB, 1 kHz, 1 Hz, 1 degree, 0.1 V/us, 1 nW and 0.01 um2, far below every figure here. The gain is judged in dB, as the paper gives it, so 5% of a 41 to 53 dB gain is 2.1 to 2.6 dB.

The figures below come from ``make study-ota`` on commit 01b1049 (runs/verify_ota.csv). ``enatune verify ota`` in CI runs the same profile rows.

==================  ===========  ===========  ===========  =================
metric              high_speed   balanced     high_gain    accepted
==================  ===========  ===========  ===========  =================
DC gain             0.09%        0.05%        0.05%        yes
UGF                 4.16%        3.49%        3.18%        yes
3 dB bandwidth      4.07%        3.62%        2.83%        yes
phase margin        0.34%        0.31%        1.62%        yes
slew rate, rising   0.27%        1.06%        0.01%        yes
slew rate, falling  0.06%        0.79%        0.71%        yes
DC power            0.16%        0.11%        0.00%        yes
active area         0.00%        0.00%        0.00%        yes
==================  ===========  ===========  ===========  =================

The gain equation agrees within 0.1%. In a scratch run at the high-speed profile (not recorded), the first stage's gain read at node Y agreed with A1 within 1%. UGF and bandwidth read 3 to 4% high at every profile. A sweep of the high-speed sizes over Miller plates of 38 fF to 938 fF and loads of 100 fF to 2 pF (scratch runs, not recorded) showed the bandwidth 0.8 to 4.4% high and nearly independent of Cc at the smaller loads, so the gap is a near-constant factor rather than a missing capacitance on one node. An ideal capacitor in place of the MIM plate changed nothing. ngspice's pole-zero analysis of the high-speed testbench (also a scratch run) puts the dominant pole at 1.330 MHz and the right-half-plane zero at 1.37 GHz, against 1.381 MHz and 1.60 GHz from the equations. The cause was not traced. Before the tail node's capacitance was added to its equation, the falling slew rate read 5.24% high at the high-gain profile (``enatune verify ota`` on commit 431f69a).

Generalisation
--------------

``enatune verify ota --sizes N`` draws 8 N sizes by Latin hypercube (scipy.stats.qmc, seed 7) over ranges wider than the profiles:

=====================  ==============================================
variable               range
=====================  ==============================================
L of each group        0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0 um
finger width           0.5, 1.0, 2.0 um
fingers                pair 1-16, load 1-24, reference 1-6, tail 1-12, sink 4-60, second stage 2-40
reference current      2 to 60 uA, log-uniform
Miller capacitor       100 to 800 fF, log-uniform, as a square plate
=====================  ==============================================

It keeps the first N whose operating point from the tables stays inside the tables, puts every device that is not a diode at least 50 mV above VDSAT, and gives at least 20 dB of gain, and runs both testbenches on each. The slew testbench's input period is stretched for slow sizes to eight times the step over the nominal tail current into Cc (at least 200 ns), so that each step completes. A failed testbench fails the whole run. CI runs 20 sizes and ``make study-ota`` runs 1,000.

The residual is the equation less the testbench value. The table sets the 1,000-size run (``make study-ota`` on commit 01b1049, runs/generalisation_ota.csv and its summary) beside the OTA-3 column of NEMESIS2.0, Table II. That run took 296 s on 8 cores and about 1,900 CPU seconds. The paper's circuit is in another process at a 1 V supply, so the absolute figures compare only in kind, and the normalised residual (residual over the tolerance of Table II) is the common scale.

==================  =========  ===========================  ===========================  ===============
metric              unit       enatune mean / sigma / MAE   OTA-3 mean / sigma / MAE     past tolerance
==================  =========  ===========================  ===========================  ===============
DC gain             dB         0.045 / 0.087 / 0.071        -0.29 / 0.13 / 0.29          0 of 1000
UGF                 MHz        0.34 / 6.21 / 2.97           2.01 / 4.75 / 3.10           280 of 1000
3 dB bandwidth      MHz        0.018 / 0.048 / 0.021        0.16 / 0.81 / 0.21           192 of 1000
phase margin        degree     1.83 / 3.71 / 2.83           -4.21 / 4.68 / 4.60          169 of 1000
slew rate, rising   V/us       4.71 / 17.4 / 7.17           5.35 / 8.95 / 7.05           249 of 1000
slew rate, falling  V/us       3.22 / 12.0 / 5.75           5.29 / 4.83 / 5.84           405 of 1000
DC power            uW         0.40 / 1.26 / 0.64           not in Table II              0 of 1000
active area         um2        0 / 0 / 0                    not in Table II              0 of 1000
==================  =========  ===========================  ===========================  ===============

The tolerances are those of Table II: 2 dB for gain and 5 degrees for phase margin, 5% for UGF and bandwidth and 10% for slew rate. Power and area are not in Table II, and are held here to 5%.

Gain, power and area generalise as well as at the profiles. The small-signal figures and the slew rates spread much more than at the profiles, and most of the spread comes from sizes that are barely stable. 355 of the 1,000 sizes have less than 45 degrees of phase margin in the testbench, and a follower with little margin rings through the middle of its step, so its slope there is not a slew rate. Over the 645 sizes with at least 45 degrees, the rising slew rate's mean residual is 0.17 V/us with a sigma of 7.4 V/us and 88 sizes past 10%, and the falling one's is 1.10 V/us with 9.3 V/us and 181 past. The phase margin has 79 past 5 degrees there and the UGF 149 past 5%.

.. image:: generalisation_ota.png

The box plot shows the normalised residual of each metric over the 1,000 sizes, with the mean dashed and the tolerance at +-1. Residuals beyond +-6 are counted above the plot and not drawn.

The gds-swap fault
------------------

tests/faults/gds_swap.patch swaps gds3 and gds6 in the gain equation, so that the first stage's load takes the second stage's sink conductance and the other way round. It stands as a [[fault]] in signoff/bbpd.toml, whose command runs ``enatune verify ota --metrics dc_gain_db --sizes 0``, and signoff's faults check requires the patched copy to fail with "dc_gain_db: 5% missed". The sink carries 13 to 14 times M3's current, so its conductance is 27 to 53 times larger, and the swap moves the gain far past 5% at every profile:

==========  =======  ===========  =======  ========  =======
profile     I6 / I3  gds6 / gds3  gain     swapped   change
==========  =======  ===========  =======  ========  =======
high_speed  13.7     27.5         41.6 dB  32.1 dB   -22.7%
balanced    12.7     40.3         47.3 dB  41.1 dB   -13.2%
high_gain   13.4     52.5         52.9 dB  46.2 dB   -12.6%
==========  =======  ===========  =======  ========  =======

Switching energy of a stage
---------------------------

The BBPD's energy equation sums C_net VDD^2 over its nets and adds a short-circuit term per stage. Both parts are built for one CMOS stage in enatune/equations/switching.py and checked on a single inverter before they enter the block's equation.

``switching.stage_quantities(sizes, corner)`` reads from the tables the channel current, cdd and cgd of both devices on a grid of gate and drain voltages (25 mV steps), the swing averages of cdd and cgd with the gate off, of cgd and cgg with the drain at the source, each device's body coefficient, and the drain junction charge of a full swing. ``switching.switching_energy(stage, transition, load, vdd, next_input, edges)`` gives for each input edge named in edges (both by default) the supply energy, its net-charge and short-circuit parts, the crossing charge, the output's 10-90% time and its overshoot past a rail. Both are vectorised over candidates. The BBPD's equation integrates only the edges whose terms it reads.

The net-charge part is C_out VDD^2 on the edge that charges the output (the falling input) and zero on the other. C_out is the load, the next stage's input capacitance, cdd of both devices with the gate off and their drain junction charge over the swing divided by VDD. The short-circuit part is everything else that the supply gives on the edge:

* The Miller charge VDD (cgd_n + cgd_p) on the charging edge. cdd holds the gate-drain capacitance once, and the input's opposite swing adds a second VDD across it. cgd is read at VDS = 0 and averaged over the gate swing.
* The exchange with the capacitances to VDD. The PMOS gate's capacitance to its source and bulk returns VDD (cgg_p - cgd_p) to the supply on the rising input and takes it on the falling one, and the PMOS drain's capacitance to VDD (cdd_p - cgd_p with the gate off, and its junction) does the opposite. The exchange cancels over a cycle, so the supply energy of a rising input is often negative.
* The crossing charge, the channel charge of the device that turns off while both conduct. The output node is integrated over the ramp and after it with implicit Euler steps, with the table currents and the node's cdd and cgd at the present gate and output voltages. Each step is solved by three Newton iterations kept inside a bracket of the root, and the step ends on the last point evaluated once its Newton correction is below 1e-12 V. A candidate that has not converged by then is bisected within its bracket to the resolution of a double. A fast ramp pushes the output past a rail through cgd. The device whose drain is pushed past its source then conducts in reverse, with its threshold lowered by the body coefficient times the forward bias of its swapped source, which makes the crossing charge negative.

The first two terms are differences of terminal charges between the two static states, so they do not depend on the ramp. They are found on a path along which the gate moves at VDS = 0, where cdg equals cgd and the tables suffice.

Junction capacitance
~~~~~~~~~~~~~~~~~~~~

The kit's device subcircuits draw the drain and source diffusions from w, ng, z1 and z2, with one formula for odd and one for even finger counts, and PSP reports the junction capacitance as cjd and cjs. enatune/junction.py fits at each reverse bias C = k_A A + k_P P + k_W ng fw + k_N ng, with A and P the kit's area and perimeter of the diffusion. The last term carries the gate edge's width offset. The fit reads six geometries (0.15 um x 1, 2 um x 1, 0.5 um x 2, 1 um x 3, 0.3 um x 4, 2 um x 4) at 17 reverse biases from -0.2 to 1.4 V, one deck per device type and corner of signoff/bbpd.limits.toml, and is cached in build/junction under a digest of the kit's model files. The capacitance does not depend on L. ``junction.junction_charge(kind, finger_width, fingers, v_from, v_to, corner, side)`` integrates the fit between two reverse biases.

``PYTHONPATH=. python studies/energy/junction_check.py`` on commit a0bcbe7 (runs/junction_check.csv) built the fit in a scratch folder with 14 decks in 2.4 CPU s. The worst fit residual was 8e-7 of the read capacitance. Against the trapezoid integral of direct .op reads on a 25 mV grid, at 0.7 um x 3, 1.3 um x 2, 0.45 um x 6 and 0.25 um x 5, both sides, swings from 0 V to 0.3, 0.6, 0.9 and 1.2 V, both device types and tt, ss_cold and ff_hot, the charge agreed within 0.006% (192 rows, 6 decks, 1.3 CPU s).

Single-stage testbench
~~~~~~~~~~~~~~~~~~~~~~

benches/inverter_energy.sp holds one inverter of kit devices (parameters fwn, fwp, fingers, length) with an ideal load capacitor (cload), driven by an ideal linear ramp (ramp, 0-100%) that rises 100 ps into the run and falls one window later. Each window is the ramp and 4 ns.

==================  ==========================================================================================
figure              meaning
==================  ==========================================================================================
supply_rise_fc      charge drawn from VDD over the rising input's window, less the static current at its end
supply_fall_fc      the same for the falling input
input_rise_fc       charge that the input source delivers over the rising input's window
input_fall_fc       the same for the falling input
out_fall_ps         output's 10-90% fall time on the rising input
out_rise_ps         output's 10-90% rise time on the falling input
settle_rise_mv      output's distance from its rail where the static current is read, rising input
settle_fall_mv      the same for the falling input
==================  ==========================================================================================

enatune/stagecheck.py refuses a run whose output is more than 1 mV from its rail at the end of a window, because that window's charge would be short.

Check against the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``PYTHONPATH=. python studies/energy/stage_check.py --workers 4`` on commit a0bcbe7 (runs/stage_energy.csv) ran the testbench at tt on finger widths 0.3/0.5, 0.5/1, 1/2, 2/2, 0.3/2 and 2/0.3 um (NMOS/PMOS), 1 and 4 fingers, L of 0.13 and 0.25 um, ramps of 20, 50, 100 and 200 ps and loads of 0.5, 2, 5 and 12 fF (384 points), and 24 points each at ss_cold and ff_hot (L = 0.13 um). It took 75 s on 4 workers, 255 CPU s in ngspice and the pool's workers and 12 CPU s for the equations. The error is 100 abs(equation - testbench) / abs(testbench). The cycle is the sum of both edges. Light loads are 0.5 and 2 fF and heavy ones 5 and 12 fF, and slow ramps are 100 and 200 ps and fast ones 20 and 50 ps.

=============  ==========  ======  =======================  =================  ==========  =======================
corner, L      ramps       loads   charging edge, total     short-circuit      cycle       rising input, total
                                   (max %)                  part (max %)       (max %)     (max %)
=============  ==========  ======  =======================  =================  ==========  =======================
tt, 0.13 um    slow        light   0.4                      0.9                1.3         2.9
tt, 0.13 um    fast        light   0.5                      1.4                1.2         3.5
tt, 0.13 um    all         heavy   0.3                      1.5                0.9         2.8
tt, 0.25 um    slow        light   2.3                      3.4                6.7         6.3
tt, 0.25 um    fast        light   4.2                      9.4                10.2        8.5
tt, 0.25 um    all         heavy   2.3                      4.0                5.0         5.8
ss_cold        all         all     0.5                      2.0                0.5         3.2
ff_hot         all         all     0.8                      1.6                2.1         44.5
=============  ==========  ======  =======================  =================  ==========  =======================

The total of the charging edge is within 4.2% at every point. On the 278 points where the short-circuit part is at least 30% of that edge, the cycle total misses 5% at 29, all at L = 0.25 um (four fingers at every ramp, one finger at 20 ps), by up to 10.2%. There the equation reads high on both edges, less so on slow ramps, and the equation's overshoot past a rail reaches 0.39 V. Before the body effect of the reverse conduction was added the worst was 13.9% (the same study on commit 960e4ba with 1 ns windows, recorded in commit c7afa8b), so part of the gap is the overshoot, and the part that stays on 200 ps ramps (5.8% with four fingers) was not traced. The rising input's total is a small difference of the Miller, coupling and crossing charges, so its relative error is large where it nears zero (44.5% at ff_hot on 0.04 fJ). Its absolute error is at most 0.59 fJ, or 1.7% of the charging edge. The output's 10-90% times agree within 13%.

tests/test_switching.py runs four of these points at tt (slow ramps and light loads, unequal strengths in both orders, one at L = 0.25 um with four fingers) against the 5% limit on both edges and the cycle, in 6 CPU s, and the junction check at tt.

The BBPD
--------

designs/bbpd/bbpd.spice takes its sizes as parameters of the subcircuit ``bbpd``, with the signed-off sizes as defaults, so that one netlist serves the testbenches, the layout generator and every candidate. Each functional group has a finger count (ng\_), a finger width (fw\_, or fwn\_ and fwp\_ for the two devices of an inverter or gate) and an L (l\_). The trim resistor has a width and a length.

=========  ==========================================  =============================================
group      instances                                    signed-off size (fingers x finger width, L)
=========  ==========================================  =============================================
buffer1    XBR1N XBR1P, XBC1N XBC1P                     1 x 0.5 / 1 um, 0.13 um
buffer2    XBR2N XBR2P, XBC2N XBC2P                     1 x 1 / 2 um, 0.13 um
trim       XRC                                          0.5 x 1.935 um
tail       XMT                                          2 x 1 um, 0.13 um
pair       XM1A XM1B XM2A XM2B                          2 x 0.5 um, 0.13 um
latchn     XM3 XM4                                      1 x 1 um, 0.13 um
latchp     XM5 XM6                                      1 x 1 um, 0.13 um
reset      XM7 to XM10                                  1 x 0.5 um, 0.13 um
inverter1  XMIA to XMID                                 1 x 0.5 / 1 um, 0.13 um
inverter2  XMIE to XMIH                                 1 x 0.5 / 0.5 um, 0.13 um
sr         XNA1 to XNA4, XNB1 to XNB4                   1 x 1 / 1 um, 0.13 um
=========  ==========================================  =============================================

The REF and CLK buffers share their groups, because the front end needs them matched. The layout generator evaluates each instance's expressions with the subcircuit's defaults through enatune.netlist and stops on a value it cannot read or draw. Its GDS from the parameterised netlist is identical, by a KLayout XOR of every layer, to the one from the netlist before, and LVS passes (design review R22). ``bbpd.sized_netlist`` writes a copy with other defaults, because the testbenches instantiate the cell without parameters.

Testbenches and the candidate's own flip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``enatune verify bbpd`` runs each candidate on the schematic in six steps, each in its own folder (enatune/bbpd_benches.py):

#. Its flip at that corner, with the offset testbench's search to 0.5 ps. A window that holds no flip is followed by windows 45 ps to either side.
#. The energy testbench with its 5 ps skews placed about that flip. benches/energy.sp and benches/tcq.sp take a parameter skew_centre, which sign-off leaves at 0, so the signed-off figures keep the skews at the pins (design review R17). The signed-off front end flips at -5.73 ps at tt on the schematic, because its trim was set after extraction, so skews at the pins would make it decide wrongly.
#. The clock-to-output testbench with its skews placed about the same flip. It prints the early figure first and the late one second.
#. The regeneration testbench, whose flip search starts from a window 40 ps before to 8 ps after the flip, moved to REF's source. The pin lags the source by 2.3 ps for the signed-off sizes and by up to about 25 ps for the largest REF buffers drawn, and the first window of 12 ps either side of the flip less 2.3 ps held no flip for 114 of the first 964 Latin-hypercube sizes of a first run of the 1,000-size study, which was stopped and is not recorded.
#. The kickback testbench, whose REF level comes from the level search.
#. benches/area.sp, which sums W L over the devices as ngspice reads them.

A candidate whose search or testbench fails gives no figure. At the profiles that fails the whole check, and among the Latin-hypercube sizes it is listed with its reason and the next size is run (Generalisation). Each candidate's outcome is recorded in its folder under a digest of its netlist, corner, testbenches and code, so that a study that was stopped goes on from where it was.

Profiles
~~~~~~~~

designs/bbpd/profiles.toml holds the high-speed, balanced and low-energy profiles, with one gm/ID, L, current and finger width (two for an inverter group) per group and the trim's size. ``bbpd.size_profile`` reads each group's current density from the tables at tt at its gm/ID (|VDS| 0.6 V, the pair at 0.5 V with 0.2 V of VSB) and rounds to whole fingers, at least one. The same sizes run at every corner. The balanced profile gives exactly the signed-off sizes.

==========  ==================  ==========================================================================================================
profile     gm/ID (/V)          fingers x finger width (um), L = 0.13 um
==========  ==================  ==========================================================================================================
high_speed  7, tail 6           buffer1 2 x 0.5/1, buffer2 2 x 1/2, tail 4 x 1, pair 2 x 1, latch 2 x 1 and 2 x 1, reset 2 x 0.5, inverters 2 x 0.5/1 and 2 x 0.5/1, sr 1 x 1/1
balanced    10, tail 9          the signed-off sizes
low_energy  14, tail 12         buffers 1 x 0.3/0.5, tail 1 x 0.5, pair 1 x 0.3, latch 1 x 0.5 and 1 x 0.5, reset 1 x 0.3, inverters 1 x 0.3/0.5 and 1 x 0.3/0.3, sr 1 x 0.3/0.5, trim 0.5 x 1 um
==========  ==================  ==========================================================================================================

Energy
~~~~~~

The energy per decision is a sum over nets of the charge that VDD gives each net times VDD and its transitions per decision, plus the clock's charge, plus the terms beyond net charge below (enatune/equations/bbpd.py, ``energy_fj``). REF alternates between early and late, so every cycle charges REFB, REFG, CLKB and VREF once (REF rises and falls every cycle), P, Q and the tail once, and one each of OP and ON, SET and RESET, SETB and RESETB, and EARLY and LATE with its 5 fF load. The clock source charges CLK and CLKR, which the testbench counts as VDD times its charge.

A net's charge comes from the snapshot in which it is low to the one in which it is high, out of three: the reset phase, and after an EARLY and after a LATE decision. Each device terminal on the net counts the tables' cgg (a gate), cdd (the terminal further from its bulk's rail) or cgs (the other one), the mean of the two snapshots' values times the swing, and its drain or source junction charge over the swing from enatune/junction.py (Switching energy of a stage, Junction capacitance). The tail is charged to one threshold of the input device below VDD in reset, and the NAND2 stack node SA to one threshold of the SR NMOS below VDD. Both thresholds are read at the tables' highest VSB, 0.6 V. Wiring adds a capacitance per net times its swing.

The terms beyond net charge are:

* Each inverter stage's short-circuit part from the single-stage equation (Switching energy of a stage): the buffers with the specification's ramps (83.3 ps for REF, 50 ps for CLK) and the second stages with the first stages' output ramps, the first output inverter with its input rising through a reset switch and falling through the latch NMOS, the input device and the tail in series (each ramp C VDD / I from the tables), and the second output inverter with the first one's output ramps.
* The half of the latch that loses, an inverter of XM5 over XM3, while the winning output falls: its short-circuit part on that ramp.
* The losing latch output's dip, one PMOS threshold of the latch, recharged from VDD.
* Feed-through of falling gates into drains that a conducting switch holds high: CLK through the four reset switches every cycle, and REFG and VREF through the input devices while P and Q are held in reset. Each gives cgd times VDD squared, cgd read over the gate's swing.
* Leakage of every device held off with the whole supply across it, over one period.

On the schematic at tt the signed-off sizes give 111.1 fJ against 115.4 fJ from the testbench. Splitting the supplies of the stages' PMOS devices showed where the terms belong (studies/energy/supply_split.py, which puts each stage on its own supply in a copy of the netlist, with each reset switch and latch PMOS split further in scratch runs, not recorded). The reset switches of P and Q draw 19.8 fJ, of which the equation's net charge of P, Q and the tail gives 14.1 fJ and the feed-through 4.7 fJ. The losing latch PMOS draws 7.0 fJ while the winner falls, against a dip of 3.5 fJ and 2.2 fJ from its inverter term. The testbench's dip stays at 0.42 to 0.44 V at tt, ss_cold and ff_hot, while the equation takes one PMOS threshold, 0.42 V at tt and 0.29 V at ff_hot, so the equation reads low at ff_hot (scratch runs of the energy testbench with the latch minima measured, not recorded).

Kickback
~~~~~~~~

The kickback testbench holds REF's source at the balance level behind 1 kohm, and REF drives only the gates of the first REF inverter (XBR1N, XBR1P), which sits near its switching point. On the schematic at tt (a scratch run of benches/kickback.sp with the waveforms written, not recorded) the largest excursion, -2.30 mV, comes 16 ps after the rising CLK edge's 50% point. The tail switch discharges the tail at up to 39 mV/ps, the pair's gate-source capacitance pulls REFG down at 11.8 mV/ps, the second inverter's gate-drain capacitance carries 27% of that slew to REFB, and the first inverter's gate-drain capacitance turns the slew of REFB into a current through the 1 kohm source. The falling edge kicks the other way (+1.90 mV), because the reset switches charge OP, P, Q and the tail together and the pair, in triode, pushes REFG up. REF's own RC (about 2 ps) is short against the 5 ps pulse, so it lowers the peak by about 7% and delays it. Every sized copy below moved the figure the way this account predicts.

enatune/equations/kickback.py gives each edge as

  V_kick = R C_gd1 eta C_gd2 S_G / (C_B + g_m1 R C_gd1 eta),  S_G = (I_pair - (g_ds2 + g_m2 C_gd2 / C_B) dV_G) / C_G

where S_G is REFG's slew, I_pair the current that the pair couples into REFG (C_gs S_T + C_gd S_P at the rising edge, (C_gs + C_gd) S_U at the falling one), dV_G REFG's displacement from its reset level at the peak, C_B and C_G the capacitances of REFB and REFG, g_m1 and g_m2 the first and second inverters' transconductances, and eta the peak that a Gaussian pulse of the edge's width keeps behind REF's lag R C_gg1. The tail's slew S_T is the tail switch's current, less the pair's and the clock feedthrough, over the tail's capacitance at the point where the tail falls fastest. The falling edge's slew S_U is the current of the three reset switches that conduct over the capacitance of the nodes that they charge. ``kickback_v(op)`` returns the larger of the two in magnitude, with its sign.

``kickback.operating_point(sizes, corner, level)`` solves the states from the tables. REFB and REFG come from the inverters' transfer at the level that enatune.level finds, by bisection on their NMOS and PMOS currents. The tail's reset level is where the pair's gm times the half period equals the tail's capacitance, which is where a node charged in weak inversion stops. The fastest points of both edges are found by stepping the tail's charge, and that of the nodes that the reset switches charge, through the clock edge with the tables' currents. Junction capacitance is estimated from the kit's juncap parameters and the diffusions that its schematic subcircuit draws, with the corner's scale on the area and edge terms and without their temperature dependence.

The table compares it with ``python -m enatune.kickback`` on sized copies of the netlist, one size changed at a time (``python studies/kickback/compare.py --workers 4`` on commit a0bcbe7, runs/kickback_equation.csv). The error is that of the larger excursion's magnitude.

==================  =======  ==========  ==========  ==========  ==========  =====  =======
case                corner   bench down  equation    bench up    equation    error  sign
==================  =======  ==========  ==========  ==========  ==========  =====  =======
signed off          tt       -2.301 mV   -2.268 mV   +1.898 mV   +1.927 mV   1.4%   same
buffer1 ng x2       tt       -3.700 mV   -3.483 mV   +2.800 mV   +2.889 mV   5.9%   same
buffer1 L x1.9      tt       -2.000 mV   -1.911 mV   +1.760 mV   +1.787 mV   4.5%   same
buffer2 width x0.5  tt       -3.477 mV   -3.506 mV   +2.391 mV   +2.615 mV   0.8%   same
buffer2 ng x3       tt       -0.907 mV   -0.930 mV   +0.942 mV   +0.694 mV   1.3%   swapped
pair width x2       tt       -2.941 mV   -2.675 mV   +2.033 mV   +2.311 mV   9.1%   same
pair ng x0.5        tt       -1.909 mV   -1.944 mV   +1.563 mV   +1.382 mV   1.9%   same
pair L x1.9         tt       -2.994 mV   -3.442 mV   +2.156 mV   +2.890 mV   15.0%  same
tail ng x3          tt       -2.913 mV   -3.093 mV   +1.786 mV   +1.894 mV   6.2%   same
tail width x0.5     tt       -1.834 mV   -1.666 mV   +1.931 mV   +1.962 mV   1.6%   same
signed off          ss_cold  -3.018 mV   -2.729 mV   +1.976 mV   +2.075 mV   9.6%   same
signed off          ff_hot   -1.627 mV   -1.664 mV   +1.716 mV   +1.361 mV   3.0%   swapped
==================  =======  ==========  ==========  ==========  ==========  =====  =======

The pin moves down at the rising clock edge and up at the falling one. Seven of the twelve meet 5% in magnitude, and two of those seven have the wrong sign. The rising edge's excursion is within 10% everywhere but for the longer pair (15%), and the falling edge's ranges from -26% to +34%. Where the two edges lie within 4% of each other (buffer2 ng x3 and ff_hot), the equation picks the other edge and so gives the wrong sign. The falling edge's model takes OP as the low latch output and one Gaussian pulse for a slew that starts as a step when the clock reaches zero and then decays, and its coupling through the pair in triode is read at the lowest VDS of the tables. The equation has been compared at tt on the schematic and at ss_cold and ff_hot for the signed-off sizes only, not after extraction. tests/test_kickback_equation.py checks the signs, the choice of the larger edge in both orders, the tail switch's limit and missing or garbled quantities on a made-up operating point.

The verification compares the larger excursion in magnitude (kickback_mv, the specification's figure) and each edge on its own (kickback_down_mv at the rising edge, kickback_up_mv at the falling one), so an equation that swaps the edges misses where the two differ (tests/test_verify_bbpd.py).

Area
~~~~

The active area is the sum of W L over the transistors, which benches/area.sp reads from ngspice, so it agrees exactly. The layout area is 286.0 um2 for 4.42 um2 of active area, a factor of 64.7, from the one layout that exists. The block's area is mostly the guard ring, the wells and the routing channels, so the factor says little about other sizes, and the area row is judged on the layout.

Regeneration
~~~~~~~~~~~~

The regeneration time constant is read at the latch's balanced metastable point with both pair gates at their level after the edges (VDD for the buffered forms, the reference for the direct form). ``balance_point`` solves it from the tables: OP and ON at the level where the latch PMOS and NMOS carry the same current, by bisection, and the tail and P for that current by Newton steps on the tail switch and the pair, three passes in all. For the signed-off sizes at tt it gives OP at 0.592 V, P at 15.2 mV and the tail at 9.9 mV, against 0.592 V, 14.9 mV and 9.7 mV from an .op of the schematic with CLK and REF held high (tests/cases/timing/balance.sp, tests/test_timing_equations.py).

One half of the latch is three nodes in the differential mode, with ON, Q and RESET mirrored: OP, P and SET, the first output inverter's output. OP carries the drains of XM3, XM5 and XM7, the gates of XM4, XM6 and the first inverter, their junctions and its wiring, and the four gate-drain capacitances between OP and ON count twice. P carries the two pair drains, XM3's source and XM9's drain. The conductances are the devices' gm, gds and body transconductance, and the time constant is the inverse of the largest eigenvalue of C^-1 G. The inverter sits near its switching point at the balance, so its gate-drain capacitance is multiplied by its gain, which its own output node limits. That node is needed. With OP and P alone the time constant read 15 to 22% short of the testbench at every profile and corner, and a scratch transient from the balance point with a small differential kick gave 43.8 ps at tt, and 29.5 ps with the first inverter's gates held at a fixed level (scratch runs of a copy of the netlist, not recorded).

Clock-to-output
~~~~~~~~~~~~~~~

The clock-to-output with REF 5 ps early and 5 ps late (``clk_to_q_ps``) is the sum of four parts, each from the timing point of one corner (``timing_point``):

#. The start of evaluation after the CLK pin's 50% point. With both pair gates driven by edges it is the CLK path's delay to its pair gate, plus that gate's ramp times (1/2 - share), where the share is the mean of the pair's current over a gate ramp from 0 to VDD over its current at VDD. That is where a step of the same charge would start. The direct form starts with the tail switch's gate in the same way.
#. The evaluation until the falling latch output crosses half the supply (``evaluation``). The levels of P and Q, and of OP and ON, are stepped in time with the tables' currents: the pair and tail discharge P (their saturated current, and in triode two resistors in series), the latch NMOS carries OP's charge into P, and the latch PMOS recharges OP once it conducts. The difference of OP and ON starts from the charge that REF's imbalance leaves, the imbalance times a half's current over the capacitance of P and OP (the pair's gm times REF's slope over the time in which P falls alone, for the direct form), and grows with the regeneration time constant.
#. The two output inverters and the NAND2 into 5 fF, from the single-stage equation (Switching energy of a stage), whose integration also gives each stage's delay from its input's 50% point to its output's and its output's slope between 40% and 60%. The first inverter takes a ramp of the latch output's fall from 50% to 10%, and each later stage the slope of the stage before.
#. The imbalance is the skew less the candidate's own flip at that corner (design review R17), so a candidate whose flip lies away from zero sees less than 5 ps on one side, and a skew on the wrong side of the flip is a wrong decision, which the equation returns as an infinite figure. The evaluation takes 400 steps at most, each a 200th of the discharge's time scale C VDD / I plus eight time constants, and a latch that has not fallen to 10% within them is also infinite.

For the signed-off sizes at tt the testbench's VREF reaches 50% 64.9 ps after CLK, its latch output crosses 50% at 122.1 ps and EARLY rises at 254.4 ps, and the equation gives 63.3 ps, 119.1 ps and 229.2 ps (scratch runs of the clock-to-output testbench with these nodes measured, not recorded). The output chain is where it falls short. Its latch output falls from 50% to 10% in 50 ps against 78 ps, so the first inverter sees a faster input than the testbench's, whose latch output lingers near half the supply. tests/test_timing_equations.py holds a hand calculation of the same figure from the tail current, the node capacitances, the thresholds, the time constant and the imbalance, which the equation must match within a factor of 1.5.

Flip
~~~~

The nominal flip (``flip_ps``) is the pin skew at which the decision changes, with no mismatch. With both pair gates driven by edges (the buffered and one-stage forms) it is the CLK path's delay to its pair gate less the REF path's, moved by the two gate ramps' difference times (share - 1/2), since a slower ramp's current arrives later by its length times (1/2 - share). The paths are the single-stage equation's delays with the specification's ramps (83.3 ps for REF at its pin, 50 ps for CLK), each stage passing on the slope of its output about 50% (the 10-90% time holds the slow tails that the next stage's gate-drain capacitance gives its input). The trim resistor delays CLK by its resistance times CLKR's capacitance and slows its ramp by their 10-90% time. Its resistance comes from the kit's rppd card (260 ohm per square, 0.012 um of width bias, 35 ohm um at each end, the card's temperature coefficients), which gives 1122.6 ohm at 27 C for 0.5 x 1.935 um against 1122.62 ohm from an .op of the kit's model (tests/cases/timing/rppd.sp).

With a static reference (the direct form) REF is compared with the reference level at the middle of the time in which P and Q fall alone, before the latch NMOS conducts, because the difference that the pair leaves there is what the latch then amplifies. The mid-point of the whole integration placed the flip 10 to 21 ps late at the balanced profile. The reference level is the bisection of the two series PMOS currents. The testbench's settled reference (from its settle run) lies 16 to 17 mV above it at tt, ss_cold and ff_hot, about 1.1 ps of REF's ramp, which the equation leaves out.

``retrimmed`` moves a form's trim (l_trim, or the direct form's l_reference_top) without integrating the stages again, because the CLK path's delay and output ramp are affine in its input ramp, which is integrated at two ramps, and the direct form's reference is solved again from the tables. At l_trim = 3 um it agrees with a full evaluation within 0.02 ps. ``aperture_over_corners`` and ``worst_over_corners`` give the flip at each corner and the one furthest from zero.

The reference for the flip over the corners is ``python studies/timing/corners.py --workers 2`` on commit d288b77 (runs/timing_corners.csv): each form at the three profiles and the seven corners, with the clock-to-output and, on the buffered form, the regeneration testbench. The one-stage form decides at no corner of any profile (its forced decision does not take), so its flip equation has no reference. The direct form decides at the balanced and low-energy profiles. Compared with the equations of commit 0a10108 in a scratch run (not recorded), the direct form's flip at the balanced profile lies within 0.2 to 3.7 ps of the testbench's over the corners, and at the low-energy profile 10 to 16 ps early, where the latch takes about twice as long to integrate.

Verification at the profiles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The error and acceptance are those of the OTA (NEMESIS2.0 Eq. 5 and Eq. 6, 5% at every profile). The floors of Eq. 5 are 1 fJ, 0.5 mV, 0.01 um2 and 1 ps, below every figure here, except the flip's. The flip crosses zero, so its error is taken against an absolute floor of 5 ps: 5% of it is 0.25 ps, a quarter of the nominal row's +-1 ps. The testbenches place REF about each candidate's flip, so the clock-to-output equation takes the testbench's flip as its centre and its own flip for the imbalance. The figures come from ``enatune verify bbpd --sizes 20`` on commit 1ad7e07 (runs/verify_bbpd.csv), which CI runs. Its testbench outcomes were recorded by the same command on commit 1c41ace, whose testbenches and testbench code are the same.

==============  =======  ========  ==========  ==========  =============  ===========  ===========
profile         corner   flip      energy      kickback    kickback down  kickback up  area
==============  =======  ========  ==========  ==========  =============  ===========  ===========
high_speed      tt       -3.32 ps  2.14%       5.88%       5.88%          1.16%        0.00%
balanced        tt       -5.73 ps  3.69%       1.42%       1.42%          1.53%        0.00%
balanced        ss_cold  -6.85 ps  1.95%       9.59%       9.59%          5.03%        0.00%
balanced        ff_hot   -4.48 ps  6.78%       3.02%       2.30%          20.67%       0.00%
low_energy      tt       -8.11 ps  2.40%       4.87%       1.00%          4.87%        0.00%
==============  =======  ========  ==========  ==========  =============  ===========  ===========

The timing equations, each as equation / testbench (error):

==============  =======  ====================  =======================  =======================  =========================
profile         corner   regeneration (ps)     clock-to-output, early   clock-to-output, late    flip (ps)
==============  =======  ====================  =======================  =======================  =========================
high_speed      tt       36.5 / 37.7 (3.00%)   209.7 / 228.7 (8.28%)    199.3 / 233.8 (14.74%)   -4.36 / -3.32 (20.97%)
balanced        tt       43.3 / 45.1 (4.15%)   232.3 / 254.4 (8.69%)    226.2 / 259.3 (12.76%)   -6.25 / -5.73 (9.08%)
balanced        ss_cold  79.6 / 82.6 (3.60%)   341.7 / 327.9 (4.21%)    334.1 / 333.7 (0.12%)    -7.16 / -6.85 (4.44%)
balanced        ff_hot   30.5 / 31.7 (3.60%)   187.2 / 209.3 (10.57%)   176.9 / 214.2 (17.41%)   -5.92 / -4.48 (28.81%)
low_energy      tt       54.0 / 54.2 (0.34%)   286.5 / 296.4 (3.34%)    271.5 / 300.9 (9.77%)    -9.05 / -8.11 (11.59%)
==============  =======  ====================  =======================  =======================  =========================

The regeneration equation is accepted, within 4.15% everywhere. The clock-to-output (the larger of early and late, the specification's figure) misses at three profile checks, by up to 12.59% at ff_hot, and reads low except at ss_cold. The flip equation puts every flip 0.3 to 1.4 ps early and misses at four. Because the clock-to-output takes its imbalance from its own flip, a flip that reads early lengthens the late cycle's imbalance and shortens the early one's, so the two split where the testbench's lie 5 ps apart. Clock-to-output, its two edges and the flip stand in signoff/pending (enatune:equations:bbpd_clk_to_q_ps, _early_ps, _late_ps and enatune:equations:bbpd_flip_ps).

The kickback column is the larger excursion in magnitude, the specification's figure. It is the downward one at the rising edge at three profiles and the upward one at ff_hot and at the low-energy profile. The energy equation reads low at all five, by 6.78% at ff_hot, where the dip is too small and the buffers' crossing current reads low. The kickback equation misses at ss_cold and at the high-speed profile, and its falling edge at ff_hot. Energy and both kickback edges stand in signoff/pending (enatune:equations:bbpd_energy_fj, enatune:equations:bbpd_kickback_mv, _down_mv and _up_mv). Area is accepted.

Generalisation
~~~~~~~~~~~~~~

``enatune verify bbpd --sizes N`` draws 3 N sizes by Latin hypercube (seed 7) over each group's finger count (buffers, latch, reset and output inverters 1 to 3, tail 1 to 6, pair 1 to 4, SR latch 1 to 2), finger widths of 0.3, 0.5, 1 and 2 um (an inverter's PMOS at least as wide as its NMOS), L of 0.13, 0.18 and 0.25 um (the pair and latch 0.13 and 0.18 um) and a trim length of 1 to 3 um. It runs them in order until N have given every figure at tt, and lists the others with the reason. About half do not decide at 1 GHz or give no timing figure: the flip lies outside every window, the latch is still undecided at the search's read, a forced decision does not take, the energy testbench decides wrongly about the flip, or the regeneration testbench finds no exponential growth before the reset. CI runs 20 sizes and ``make study-bbpd`` 1,000, each draw in its own folders under build/verify_bbpd. The residual is the equation less the testbench value. In CI pinned to two cores on commit d139600 the whole check took 530 s and 877 CPU seconds (runs/ci_timing.csv), nearly three times the architecture's budget of about 300 CPU seconds a block, because 32 of the 52 sizes run gave no figure, most after a flip search, and each kept size runs six testbenches (584 CPU seconds on commit 8266a94, before the clock-to-output and regeneration testbenches were added). It stands in signoff/pending as enatune:equations_budget.

The table sets the 1,000-size run (``enatune verify bbpd --sizes 1000 --workers 4 --generalisation runs/generalisation_bbpd.csv`` on commit e1e6aa4, runs/generalisation_bbpd.csv and its summary) beside the t_eval and E_dec rows of the COMP-1 column of NEMESIS2.0, Table III. It kept 1,000 of the 2,111 sizes that it ran. Its testbench outcomes were recorded by a run of the same draw through ``verify_bbpd.simulate_kept`` on six workers on commit 4512119, whose testbenches and testbench code are those of e1e6aa4 (5,577 s, CPU seconds not recorded), and the command read them back and ran the equations in 59 s. The kept sizes' energy ranges from 105 to 576 fJ, their clock-to-output from 228 to 662 ps, their regeneration time constant from 26 to 338 ps and their flip from -8.4 to +41.5 ps. The clock-to-output rows leave out the sizes whose equation puts REF on the wrong side of its own flip (14 of the larger figure, 4 early and 10 late), which count as past 5%. The flip's relative figures are taken against its 5 ps floor.

=================  ====  ====================================  ==============================  ===========================
metric             unit  mean / sigma / MAE                    relative mean / sigma / MAE     past 5% (past 10%)
=================  ====  ====================================  ==============================  ===========================
energy             fJ    4.56 / 15.3 / 11.8                    1.69 / 5.67 / 4.50%             347 (102) of 1,000
kickback           mV    -0.82 / 2.08 / 1.29                   -11.0 / 27.2 / 22.2%            814 (670) of 1,000
kickback down      mV    0.04 / 0.85 / 0.58                    0.89 / 21.5 / 16.2%             765 (578) of 1,000
kickback up        mV    -1.19 / 2.76 / 1.67                   -16.9 / 39.0 / 32.3%            886 (784) of 1,000
area               um2   0 / 0 / 0                             0 / 0 / 0                       0 of 1,000
regeneration       ps    1.76 / 15.6 / 6.69                    0.22 / 9.84 / 6.35%             377 (184) of 1,000
clock-to-output    ps    9.37 / 111 / 67.3                     2.67 / 25.0 / 15.7%             777 (568) of 1,000
  early            ps    7.11 / 105 / 64.2                     2.16 / 24.1 / 15.2%             764 (551) of 1,000
  late             ps    -19.6 / 93.9 / 68.2                   -4.18 / 21.0 / 15.8%            836 (642) of 1,000
flip               ps    -0.82 / 1.83 / 1.63                   -17.0 / 22.7 / 23.0%            863 (738) of 1,000
t_eval, COMP-1     ps    -10.67 / 17.80 / 16.10                tolerance 10% relative
E_dec, COMP-1      fJ    14.22 / 6.47 / 15.57                  tolerance 10% relative
=================  ====  ====================================  ==============================  ===========================

The energy equation generalises about as the paper's does in kind: its MAE of 11.8 fJ is 4.50% of the testbench's figure, with 102 sizes past the 10% tolerance of Table III. The paper's comparator is another circuit in another process, so only the relative figures compare. The regeneration equation, accepted at the profiles, has a median error of 3.8% over the 1,000 sizes and 184 past 10%, mostly slow latches (their median time constant is 104 ps, against 61 ps over all the sizes). The clock-to-output equation does not generalise: its MAE of 67 ps is 16% of the figure (the paper's t_eval MAE is 16.10 ps on a faster comparator), and its sigma of 111 ps holds errors of both signs: it reads 41 to 57 ps short on average where the latch's time constant is below 60 ps (481 sizes) and 154 ps long where it is above 100 ps (178 sizes), so the evaluation of a slow latch reads long as well as the output chain short. The flip equation's MAE is 1.63 ps, within 0.25 ps of the testbench for 88 sizes and within 1 ps for 362. The kickback equation does not generalise either (The BBPD, Kickback). Every equation that misses stays in signoff/pending.

With 20 sizes, as CI runs it (``enatune verify bbpd --sizes 20`` on commit 1ad7e07, 52 sizes run), the MAE was 8.2 fJ (3.1%) for energy, 1.08 mV (21.7%) for kickback, 5.8 ps (6.3%) for regeneration, 70 ps (16.8%) for clock-to-output and 1.38 ps for the flip.

Wiring from the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~

studies/energy/energy_nets.py reads the BBPD as ``signoff extract`` writes it and gives for every net its wiring capacitance (to the rails and coupled to other nets, over all the net's pieces), its device capacitance from PSP's .op values in reset and in evaluation, its swing and its rising transitions per decision from a transient of the energy testbench at tt, and its energy. ``python studies/energy/energy_nets.py --workers 3`` on commit dd03a20 (runs/bbpd_energy_nets.csv, 48 CPU s) gave 183.9 fJ of net charge against 220.9 fJ from the testbench, 16.8% short. With the energy equation's terms beyond net charge for the signed-off sizes and the extracted wiring (20.9 fJ in all: 9.1 fJ of stage short-circuit terms, 7.1 fJ of dips, 4.7 fJ of feed-through) the sum is 204.8 fJ, 7.3% below the testbench. The energy equation itself, with the same wiring, gives 226.9 fJ (2.7% above).

The stages that carry most of the energy are the latch (52.9 fJ, Q and P 13.8 and 13.2 fJ), the CLK buffer (39.9 fJ, VREF 18.2 fJ) and the REF buffer (37.9 fJ, REFG 16.9 fJ), then the SR latch with its loads (25.7 fJ), the output inverters (19.1 fJ) and CLK (16.6 fJ). Every busy net carries more coupling capacitance to other nets than wiring to the rails, and the wiring of a net is larger than its devices' capacitance on most nets.

The equation's wiring term is read from data/bbpd_wiring.toml, which the study writes from the extracted capacitance alone. For other sizes it uses the study's line over the device terminals on each net (each finger counted, as the extraction splits fingers), 1.13 fF plus 0.86 fF a terminal (r2 0.66, rms 1.2 fF, leave-one-out rms 1.6 fF against 2.2 fF for a constant). With one layout the per-net values are exact for these sizes only, and the line is fitted across nets, not across sizes, so how the wiring changes with size is not known until a second layout exists.

Not covered
-----------

The OTA's equations are compared with their testbenches at tt, 27 C only. CMRR, PSRR+ and PSRR-, and the input and output common-mode ranges have no equations or testbenches yet, and stand in signoff/pending as enatune:ota_cmrr, enatune:ota_psrr, enatune:ota_icmr and enatune:ota_ocmr. The OTA's equations leave junction capacitance out. The BBPD's equations are compared on the schematic, not after extraction, and the kickback equation takes the REF level from the level search. The BBPD's time-offset sigma and noise equations are not built yet. Its flip equation has no reference for the one-stage form, which decides at no corner of any profile.

Equations and their verification
================================

enatune predicts each metric of a block with one analytical equation in the devices' operating-point quantities (gm, gds, cgg, cdd, id, vdsat), which the gm/ID tables of doc/devices.rst give for a device's L, finger width, bias and corner. An equation is used for sizing only after it has been compared with its own ngspice testbench at three gm/ID profiles, as in NEMESIS2.0, Section II-D. The reference case is the two-stage Miller OTA of NEMESIS2.0, Figure 3 (OTA-3 of its Table I), whose answers are known, so that the method's accuracy can be set beside the paper's Table II. The BBPD's equations follow in their own issue and stand in signoff/pending as enatune:equations.

``enatune verify ota`` runs the check. It sizes the three profiles from the tables, solves each operating point from the tables, evaluates the equations (enatune/equations/ota.py), runs the two testbenches, and prints and writes the comparison (runs/verify_ota.csv). It then repeats the comparison on 20 Latin-hypercube sizes. ``make study-ota`` runs 1,000 sizes and writes runs/generalisation_ota.csv and the box plot.

The OTA
-------

designs/ota/ota.spice holds the subcircuit ``ota2s`` (pins INP, INN, OUT, IBIAS, VDD, VSS). Its sizes are parameters of the subcircuit, so that one netlist serves every candidate. The defaults are the sizes of the balanced profile.

======  ============  ====================================  ==========
device  type          role                                  group
======  ============  ====================================  ==========
M0, M1  sg13_lv_nmos  input pair (M1 drives node Y)          pair
M2, M3  sg13_lv_pmos  mirror load (M2 is the diode, node X)  load
M4      sg13_lv_nmos  reference diode on IBIAS               bias
M5      sg13_lv_nmos  tail                                   bias
M6      sg13_lv_nmos  second-stage sink                      bias
M7      sg13_lv_pmos  second stage, gate on Y                drive
XCC     cap_cmim      Miller capacitor from Y to OUT         \-
======  ============  ====================================  ==========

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

Each device's quantities are then read at its VGS, VDS and VSB and scaled by its width. A candidate whose bias leaves the tables, or whose tail node does not settle, is marked outside. At the three profiles the solved nodes Y and TAIL agree with the testbench's .op within 1 mV.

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

Design review
=============

The findings of the design review of the architecture, each with the failing case that was shown, its severity, the fix now in the architecture, and the test or run that covers it. Where the part is not built yet, the issue that will cover it is named and the item stands in signoff/pending.

Findings R1 to R11
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - tag
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - gm/ID tables swept on one 1 um finger misread current density by up to 2.5 times for narrow fingers (18.4, 24.5 and 33.5 uA/um at 1, 4 and 0.15 um fingers).
     - Finger width is a table axis over the drawable set, and sizes are finger counts of those widths.
     - The table's independent .op check, ``enatune lut --check`` in CI (``make devices``): 200 random points with the finger width drawn from the set, a finger count from 1 to 8 and VSB from 0 to 0.6 V (runs/lut_check.csv). tests/test_lut.py compares the table with the current densities above and with four fingers against one. The drawable set is in enatune/kit.py and is tested by tests/test_kit.py.
   * - R2
     - high
     - A pair found only on declared input pins misses the BBPD's pair, whose second gate is internal.
     - Pairs are found by structure, and matching grows outward from pairs and cross-coupled pairs.
     - tests/test_primitives.py: the BBPD's pair, cross-coupled pairs, reset switches and SR latch devices are found with only pin roles declared (designs/bbpd/spec.toml); renaming every net and instance leaves the groups unchanged; a pair with one leg's source moved is no longer a pair, nor a mirror with its diode cut; four more circuits in tests/cases/primitives.
   * - R3
     - medium
     - A two-coefficient Pelgrom fit ignores the kit's absolute width and length errors and reads about 7% low for a 4 um by 0.13 um pair.
     - Fit the kit's form, include wide and short devices, check A_beta on a mirror.
     - The fit of the kit's form in ``enatune pelgrom`` (data/pelgrom.toml, eight geometries a type including 4 x 0.13 um) and its independent check, ``enatune pelgrom --check-only`` in CI, on a pair in a DC loop and a mirror in strong inversion (runs/pelgrom_check.csv). tests/test_pelgrom.py compares the fitted coefficients with the kit's own mismatch parameters.
   * - R4
     - high
     - A 40-sample sigma has an 11% standard error, so it cannot verify a sigma equation to 5%.
     - The sigma equation is checked against a deterministic sensitivity run, and one 1,000-sample Monte Carlo checks that method outside CI.
     - Not built. The verification framework exists and is checked on the two-stage OTA (doc/equations.rst); the BBPD's sigma equation, its sensitivity reference and the large Monte Carlo are not built (enatune:equations).
   * - R5
     - medium
     - The signed integral of v times i at CLK reads about 1 fJ, because the gate charge returns on the falling edge.
     - Energy counts VDD times the charge that the CLK source delivers while CLK rises, plus the energy from VDD, and is compared once with a hand calculation.
     - benches/energy.sp counts the rising-edge charge. In tests/test_energy_hand.py, test_clock_energy_matches_gate_capacitance compares the energy into CLK at tt after extraction with the CLK net's capacitance times 1.2 V squared, and test_energy_matches_switched_capacitance does the same for the whole energy.
   * - R6
     - high
     - A hard saturation margin on the StrongARM tail, which works in triode, makes every candidate infeasible.
     - Saturation margin on the input pair only, and an on-resistance bound on the tail.
     - Not built. The sizing issue covers it with a test that the hand-sized BBPD is feasible (enatune:sizing).
   * - R7
     - high
     - The mean-offset rows are 1 ps on a 35 ps aperture, and a few percent of wiring capacitance moves the flip by about 1 ps.
     - Sizing closes on the extracted netlist, and the compensation's trim is set there last.
     - CI's signoff run measures every row on the extracted netlist, the offset rows with the offset testbench (benches/offset.sp, enatune.offset) at every corner and over 40 mismatch samples at tt, ss_cold and ff_hot. The aperture study (studies/aperture/aperture.py, runs/aperture.csv, commit 5e3beb0) gives the time offset and the aperture delay at the seven corners on the schematic and on the extracted netlist. The offset rows still fail and stand in signoff/pending.
   * - R8
     - medium
     - A 5 nm grid can return a 0.255 um finger, which the PCell draws without contacts, and halving a 0.45 um finger gives a broken 0.225 um one.
     - Finger widths come from the drawable set, the half-width fault halves the finger count, and the generator stops on an undrawable finger.
     - tests/test_layout.py::test_undrawable_finger_stops_before_drawing builds the layout from a netlist with a 0.255 um finger and requires the generator to stop with an error before it draws, and tests/test_kit.py::test_finger_width_undrawable refuses 0.255 and 0.225 um fingers. The half-width fault needs the offset testbench (enatune:fault:input_half_width).
   * - R9
     - medium
     - Taking the worst corner by largest magnitude keeps a passing 54% duty and hides a failing 44%.
     - Keep the largest normalised violation over corners, with its corner.
     - Not built. The sizing issue covers it with the aggregation test in both orders (enatune:sizing, enatune:fault:worst_as_best).
   * - R10
     - medium
     - A PI with no layout can never reach SIGNOFF PASS, so every release is blocked.
     - The PI is laid out in this release.
     - Not built (pi rows and enatune:pi_layout in signoff/pending).
   * - R11
     - high
     - CI as first planned needed about 12,800 CPU seconds, 107 minutes on 2 cores.
     - CPU-second budgets per stage, reduced CI studies, and one CI rehearsal on 2 cores.
     - runs/ci_timing.csv records the wall time of .ci/run and the CPU seconds of the signoff run. With every testbench, the Monte Carlo rows and the two device checks built, CI on commit 51c02c7 pinned to 2 cores by taskset took 2,814 s (47 minutes) and 5,308 CPU seconds, of which the signoff run took 3,627 CPU seconds. The other cores of the machine were busy with study runs at the time, which raises CPU seconds. On an idle machine CI on commit d08e00b took 890 s on 8 cores, with 3,368 CPU seconds in the signoff run, about 12% over its budget (enatune:signoff_budget).

Findings R12 to R16
-------------------

These findings came from the review of the architecture's front end that cancels the aperture. The block now has matched buffers on REF and CLK with a poly resistor on the CLK side (doc/bbpd.rst, Front end).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - tag
     - severity
     - failing case
     - fix
     - covered by
   * - R12
     - high
     - Unequal slopes of CLK and REF make a ramp comparison a threshold comparison at the sampled level, 27.8 ps per volt off mid-supply.
     - Every candidate also runs with REF at 30 ps, and the sampled level is taken from the two runs. The chosen front end slows the CLK ramp at its first inverter with a resistor, so that both first inverters see like ramps.
     - runs/frontend.csv (both edges at every corner, five front ends) and tests/test_frontend.py, which checks the sampled level of the static threshold against its balance level at tt.
   * - R13
     - high
     - Gate nets of the pair that are not mirror images move the flip by about 1 ps per few tenths of a femtofarad.
     - The buffers, their nets and the pair's gate nets are drawn as mirror images about the CLK trunk, with a cross-quad pair. enatune/gatenet.py compares the two sides' wiring capacitance and coupling to CLK on the extracted netlist against bounds of 0.1 ps each.
     - `make gatenet` in CI and tests/test_gatenet.py (cases just past each bound with either side larger, a missing net, a garbled value). The totals miss their bounds by 14.6 and 5.6 aF, where the gate nets cross and where only CLKR runs down to the resistor (enatune:gatenet).
   * - R14
     - high
     - A biased front end slews slowly and recovers late after REF falls.
     - Biased candidates run the energy and sequence testbenches at all seven corners.
     - No candidate is biased. Every candidate switches rail to rail, and the chosen one runs the energy and sequence testbenches at all seven corners in the signoff run.
   * - R15
     - medium
     - Pair units of one finger leave the half-width fault no legal value.
     - Even finger counts, and the fault halves both units of one leg.
     - Every pair unit is w=1u ng=2, so one leg at w=0.5u ng=1 is a legal patch. The fault waits for time_offset_mean to pass (enatune:fault:input_half_width).
   * - R16
     - medium
     - Small buffers add sigma that energy pressure hides.
     - Each candidate records its sigma and is chosen on sigma, offset and energy together.
     - The sigma columns of runs/frontend.csv, from 40 samples at tt and ss_cold. The chosen front end keeps the buffer candidate's sizes, which had the lowest sigma.

Finding R19
-----------

This finding came from the review of the architecture's plan for the BBPD's equations. Its other findings (R17, R18 and R20 to R22) belong to the equation work that follows and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - tag
     - severity
     - failing case
     - fix
     - covered by
   * - R19
     - high
     - CI had about 9 s left of its 60 minutes on two cores, with the BBPD's signoff run at 6,128 CPU seconds on one machine, before three equation items add verification to CI.
     - The signoff run of the BBPD gets about two thirds of its former CPU seconds on the same machine, and CI stays within 60 minutes pinned to two cores.
     - The signoff run took 3,267 CPU seconds on commit a31c08f and 1,911 on commit 188247d on one idle 8-core machine, 58%, and in a second pair 2,925 and 1,922 (commit 5cf3040), 66% (doc/bbpd.rst, Sign-off, Run time, with each testbench's share and the cost of each change). CI pinned to two cores by taskset on a fresh clone of commit 86a64c3 took 1,528 s wall and 2,795 CPU seconds, of which the signoff run took 1,018 s and 1,978 CPU seconds (runs/ci_timing.csv).

Cases from a second review
--------------------------

These cases were found by reading the architecture and the specification. Each was run in the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - The architecture gives no rate for REF. A BBPD samples the level of REF at every CLK edge, so a 50 MHz REF gives one LATE and then about ten EARLY decisions per reference edge, while the port table reads as if the decision holds until the next REF edge.
     - The port table of doc/bbpd.rst states that a decision is the level of REF at the sampling instant, valid for one CLK period, and that only the edge nearest the REF edge measures the phase error. The behavioural Verilog view must follow it.
     - benches/sequence.sp drives a 50 MHz REF whose edge comes 10 ps after a CLK edge, and the row slow_reference_sequence of signoff/bbpd.toml allows no decision that differs from the level of REF, at every corner. The Verilog view is not built (enatune:views).
   * - 2
     - The flip skew depends on the previous decision, because an SR latch of NAND2 on the latch outputs loads them by state. Simulated at tt on the schematic, the flip skew after a forced EARLY and after a forced LATE differed by 6.89 ps with a threshold input and by 4.22 ps with a complement of REF.
     - Two inverters between each latch output and the NAND2 SR latch, all in the same state at the start of every evaluation. The difference is now 0.04 ps on the schematic (runs/history_flip.csv) and 0.54 ps after extraction (runs/trim_threshold.csv).
     - studies/history/flip_history.py. The offset testbench must find the flip after a forced EARLY and after a forced LATE decision and print both figures, each held to the offset rows. It is not built yet (enatune:offset_history).
   * - 3
     - The PI's input edges are not specified. With 30 ps CMOS edges, quadrature inputs barely interpolate, and steps of 0.13 LSB pass step_min.
     - The phase testbench drives rail-to-rail inputs with 30 ps edges, and the PI shapes each transition over at least 250 ps at every corner.
     - Not built (enatune:pi_input_edges). The rule stands in doc/pi.rst.

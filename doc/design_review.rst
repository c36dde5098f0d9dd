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

Findings R17 to R22
-------------------

These findings came from the review of the architecture's plan for the BBPD's equations. R20 and R21 belong to the time-offset sigma and noise equations, which are not built yet, and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - tag
     - severity
     - failing case
     - fix
     - covered by
   * - R17
     - high
     - The energy, clock-to-output and sequence testbenches place REF 5 ps either side of zero skew at the pins, but the signed-off front end was trimmed on the extracted netlist and flips at -5.72 ps at tt on the schematic, so the early cycle decides LATE and verification would give no figure.
     - Verification and the floors find each candidate's flip at that corner first and place the skews about it. The energy and clock-to-output testbenches take the centre as a parameter, which sign-off leaves at 0.
     - ``enatune verify bbpd`` in CI (``make equations``): at the three profiles at tt and the balanced one at ss_cold and ff_hot the flips lay at -3.32 to -8.11 ps, and every energy and clock-to-output run decided without error with the skews about them (runs/verify_bbpd.csv, commit 1ad7e07). The regeneration search starts from a window about the same flip. The clock-to-output equation takes its imbalance from the skew less its own flip, and returns a wrong decision as an infinite figure (tests/test_timing_equations.py). tests/test_verify_bbpd.py checks that a failed flip search fails the check, that windows further out are tried only when a window holds no flip, and that a missing energy figure fails. The floor search (studies/energy/floor.py, runs/energy_floor.csv) runs the clock-to-output testbench about each form's own flip at ss_cold and ff_hot. The signoff run keeps skew_centre at its default of 0.
   * - R18
     - high
     - The energy testbench reads 221.0 fJ at tt after extraction against about 177 fJ of net charge, mostly crossing current in the first inverters and the latch, so an equation of net charge alone misses or fits the gap as wiring.
     - The energy equation carries a short-circuit term per stage from its input ramp and the tables' currents, checked on a single-stage testbench, and its wiring term is fitted to the extracted capacitance only.
     - The single-stage check (runs/stage_energy.csv, tests/test_switching.py): the charging edge's total within 4.2% at every point of a grid of 432. The per-net report of the extracted block (runs/bbpd_energy_nets.csv): 183.9 fJ of net charge and 204.8 fJ with the equation's terms beyond it, against 220.9 fJ from the testbench (7.3%, limit 10%). data/bbpd_wiring.toml holds the extracted wiring per net and the line fitted to it, from capacitance alone. At the profiles the energy equation reads 2.0 to 6.8% low (enatune:equations:bbpd_energy_fj).
   * - R19
     - high
     - CI had about 9 s left of its 60 minutes on two cores, with the BBPD's signoff run at 6,128 CPU seconds on one machine, before three equation items add verification to CI.
     - The signoff run of the BBPD gets about two thirds of its former CPU seconds on the same machine, and CI stays within 60 minutes pinned to two cores.
     - The signoff run took 3,267 CPU seconds on commit a31c08f and 1,911 on commit 188247d on one idle 8-core machine, 58%, and in a second pair 2,925 and 1,922 (commit 5cf3040), 66% (doc/bbpd.rst, Sign-off, Run time, with each testbench's share and the cost of each change). CI pinned to two cores by taskset on a fresh clone of commit 86a64c3 took 1,528 s wall and 2,795 CPU seconds, of which the signoff run took 1,018 s and 1,978 CPU seconds (runs/ci_timing.csv). With the BBPD's equation checks, including its timing testbenches, CI pinned to two cores on a fresh clone of commit d139600 took 2,575 s wall and 4,548 CPU seconds, of which the signoff run took 1,232 s and 2,407 CPU seconds and ``enatune verify bbpd`` 530 s and 877 CPU seconds.
   * - R22
     - medium
     - A subcircuit whose sizes are parameter expressions may not be read by the LVS netlister, so the parameterised BBPD could fail LVS although nothing drawn changed.
     - LVS runs on the parameterised netlist. A sized copy for sign-off is generated only if it cannot.
     - After the BBPD netlist took its sizes as subcircuit parameters, ``signoff run signoff/bbpd.toml --only lvs`` was run on the layout generated from it, and LVS passed with 38 devices and 6 ports matched. Netgen never reads the parameter expressions. The sign-off's own netlist reader evaluates them with the subcircuit defaults and hands netgen a netlist whose device classes stand for model and size, and that netlist was identical to the one from the unparameterised netlist. Scratch copies with a wrong finger width (fw_latchp=2u), a wrong length (l_pair=0.15u) or a wrong finger count (ng_tail=4) each failed LVS with the device and its schematic and layout sizes named, and an undefined parameter stopped the check with an error. A KLayout XOR of its 22 layers against the layout from the old netlist found no difference. No sized copy was needed. The signoff run in CI judges LVS on the parameterised netlist.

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

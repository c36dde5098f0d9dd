bbpd time offset after a forced EARLY and after a forced LATE decision

* clock edges (50%) at 0.25, 1.25, 2.25 and 3.25 ns: edge A forces EARLY, edge B is probed
* after it, edge C forces LATE and edge D is probed after that; early_at and late_at place
* the reference source's rise (50%) against edges B and D
* early_at, late_at, vref_start and late_probe have no default here: enatune.offset gives them
* on every run, vref_start from the settle testbench, which the static threshold of the first
* layout needed; with late_probe=0 the run ends after the decision of edge B has been read
.param clk_ramp=50p ref_ramp=83.333p

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {0.5n-clk_ramp} 1n)

* the pulse before each probed edge rises 1.2 ns (EARLY) or 0.8 ns (LATE) ahead of it and
* falls 0.425 ns ahead of it in both cases, so the two probes see the same recent reference
VREF ref_source 0 pwl(
+ 0 0
+ {0.05n-ref_ramp/2} 0 {0.05n+ref_ramp/2} {vdd} {0.825n-ref_ramp/2} {vdd} {0.825n+ref_ramp/2} 0
+ {1.25n+early_at-ref_ramp/2} 0 {1.25n+early_at+ref_ramp/2} {vdd} {1.825n-ref_ramp/2} {vdd} {1.825n+ref_ramp/2} 0
+ {2.45n-ref_ramp/2} 0 {2.45n+ref_ramp/2} {vdd} {2.825n-ref_ramp/2} {vdd} {2.825n+ref_ramp/2} 0
+ {3.25n+late_at-ref_ramp/2} 0 {3.25n+late_at+ref_ramp/2} {vdd}
+ )
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
.ic v(xdut.vref)={vref_start}
CEARLY early 0 5f
CLATE late 0 5f

* klu printed the default solver's figures to every digit in one run at tt after extraction,
* in 1.09 to 1.28 s against 1.75 to 2.10 s (a deck of the signoff run of commit a31c08f, run
* again with ngspice)
.options klu
.csparam late_probe={late_probe}

.control
set num_threads=1
* a 4 ps step moves the flip by 0.06 to 0.09 ps against a 1 ps step (tt and ff_cold after
* extraction), below the search's 0.1 ps resolution, and takes a third less time than 2 ps
if late_probe
  tran 4p 4.21n
else
  tran 4p 2.21n
end

* decisions, each read 0.95 ns after its edge
meas tran forced_early find v(early) at=1.2n
meas tran after_early_early find v(early) at=2.2n
meas tran after_early_late find v(late) at=2.2n

* skews at the pins
let vdd_level = v(vdd)[0]
print vdd_level
let half = 0.5 * vdd_level
meas tran clk_b when v(clk)=$&half rise=2
meas tran ref_b when v(ref)=$&half rise=2
let after_early_skew = ref_b - clk_b
print after_early_skew

* latch differential output, positive toward LATE
let diff = v(xdut.op) - v(xdut.on)
meas tran after_early_diff_40 find diff at=1290p
meas tran after_early_diff_60 find diff at=1310p
meas tran after_early_diff_80 find diff at=1330p
meas tran after_early_diff_100 find diff at=1350p
meas tran after_early_diff_150 find diff at=1400p
meas tran after_early_diff_200 find diff at=1450p
meas tran after_early_diff_300 find diff at=1550p
meas tran after_early_diff_400 find diff at=1650p
meas tran after_early_diff_450 find diff at=1700p

if late_probe
  meas tran forced_late find v(late) at=3.2n
  meas tran after_late_early find v(early) at=4.2n
  meas tran after_late_late find v(late) at=4.2n
  meas tran clk_d when v(clk)=$&half rise=4
  meas tran ref_d when v(ref)=$&half rise=4
  let after_late_skew = ref_d - clk_d
  print after_late_skew
  meas tran after_late_diff_40 find diff at=3290p
  meas tran after_late_diff_60 find diff at=3310p
  meas tran after_late_diff_80 find diff at=3330p
  meas tran after_late_diff_100 find diff at=3350p
  meas tran after_late_diff_150 find diff at=3400p
  meas tran after_late_diff_200 find diff at=3450p
  meas tran after_late_diff_300 find diff at=3550p
  meas tran after_late_diff_400 find diff at=3650p
  meas tran after_late_diff_450 find diff at=3700p
end
.endc

.end

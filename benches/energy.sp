bbpd energy per decision at 1 GHz with alternating 5 ps skew

.param period=1n clk_ramp=50p ref_ramp=83.333p ref_fall=700p
.param late_at=0 early_at=0
* the skews are placed about skew_centre (s), a candidate's own flip in equation checks; sign-off keeps 0
.param skew_centre=0
.csparam centre={skew_centre}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {period-clk_ramp/2} {clk_ramp} {clk_ramp} {period/2-clk_ramp} {period})

* reference late on odd clock edges, early on even ones
VLATE ref_late 0 pulse(0 {vdd} {period+late_at-ref_ramp/2} {ref_ramp} {ref_ramp} {ref_fall-late_at-ref_ramp} {2*period})
VEARLY ref_source ref_late pulse(0 {vdd} {2*period+early_at-ref_ramp/2} {ref_ramp} {ref_ramp} {ref_fall-early_at-ref_ramp} {2*period})
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

* a 4 ps step moved energy_fj by -0.013 to -0.037% against 2 ps at the seven corners after
* extraction, with the same decisions, and took 43% less time (the decks of a signoff run of
* commit 34a68f2, run again with ngspice)
.control
set num_threads=1

* edges 1 to 4 are lead-in, edges 5 (late) to 20 (early) are counted
let first = 5
let last = 20
let late_skew = centre + 5e-12
let early_skew = centre - 5e-12
* the pin lags the source by about 7 ps
let late_at = late_skew - 7e-12
let early_at = early_skew - 7e-12

* source timing
* each source is set by regula falsi (Illinois) on the skew error at the pin, because the pin
* stalls near half supply while the clock edge turns the input pair on, so its crossing
* can move several times faster than the source
* search passes measure edges 3 and 4, which follow a LATE and an EARLY decision as edges 5 and 6
* do, and stop at 4.3 ns; the full run checks the skew at every counted edge
* search state is made before the first run, because a vector made after a run belongs
* to that run's plot and is gone after the next one
let late_lo = 0
let late_hi = 0
let late_error_lo = 0
let late_error_hi = 0
let late_side = 0
let early_lo = 0
let early_hi = 0
let early_error_lo = 0
let early_error_hi = 0
let early_side = 0
let pass = 0
while pass lt 8
  let pass = pass + 1
  alterparam late_at = $&late_at
  alterparam early_at = $&early_at
  reset
  tran 4p 4.3n

  let half = 0.5 * v(vdd)[0]
  meas tran clk_late when v(clk)=$&half rise=1 td=2.8n
  meas tran clk_early when v(clk)=$&half rise=1 td=3.8n
  meas tran ref_late_pin when v(ref)=$&half rise=1 td=2.8n
  meas tran ref_early_pin when v(ref)=$&half rise=1 td=3.8n
  let late_error = ref_late_pin - clk_late - late_skew
  let early_error = ref_early_pin - clk_early - early_skew
  if (abs(late_error) lt 0.02e-12) and (abs(early_error) lt 0.02e-12)
    break
  end

  if late_error gt 0
    if late_side gt 0
      let late_error_lo = late_error_lo / 2
    end
    let late_hi = late_at
    let late_error_hi = late_error
    let late_side = 1
  else
    if late_side lt 0
      let late_error_hi = late_error_hi / 2
    end
    let late_lo = late_at
    let late_error_lo = late_error
    let late_side = -1
  end
  if (late_error_lo lt 0) and (late_error_hi gt 0)
    let late_at = late_lo - late_error_lo * (late_hi - late_lo) / (late_error_hi - late_error_lo)
  else
    let late_at = late_at - late_error
  end

  if early_error gt 0
    if early_side gt 0
      let early_error_lo = early_error_lo / 2
    end
    let early_hi = early_at
    let early_error_hi = early_error
    let early_side = 1
  else
    if early_side lt 0
      let early_error_hi = early_error_hi / 2
    end
    let early_lo = early_at
    let early_error_lo = early_error
    let early_side = -1
  end
  if (early_error_lo lt 0) and (early_error_hi gt 0)
    let early_at = early_lo - early_error_lo * (early_hi - early_lo) / (early_error_hi - early_error_lo)
  else
    let early_at = early_at - early_error
  end
end

* full run
alterparam late_at = $&late_at
alterparam early_at = $&early_at
reset
tran 4p 21n
let supply = v(vdd)[0]
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply

* per cycle: skew at the pin, charge into CLK while it rises, decision late in the cycle
let skew_worst = 1
let charge_clk = 0
let errors = 0
let checked = 0
let expect_early = 0
let edge = first
while edge le last
  let time_edge = edge * 1e-9
  let time_from = time_edge - 0.2e-9
  let rise_start = time_edge - 25e-12
  let rise_end = time_edge + 25e-12
  let time_sample = time_edge + 0.95e-9
  unlet clk_pin ref_pin clk_charge out_early out_late skew_error right cycle_ok
  meas tran clk_pin when v(clk)=$&half rise=1 td=$&time_from
  meas tran ref_pin when v(ref)=$&half rise=1 td=$&time_from
  meas tran clk_charge integ i(vclk) from=$&rise_start to=$&rise_end
  meas tran out_early find v(early) at=$&time_sample
  meas tran out_late find v(late) at=$&time_sample

  if expect_early
    let skew_error = ref_pin - clk_pin - early_skew
    let right = (out_early gt high) and (out_late lt low)
  else
    let skew_error = ref_pin - clk_pin - late_skew
    let right = (out_early lt low) and (out_late gt high)
  end
  if edge eq first
    let skew_worst = abs(skew_error)
  else
    let skew_worst = max(skew_worst, abs(skew_error))
  end
  let charge_clk = charge_clk - clk_charge
  let errors = errors + 1 - right

  * a failed measure leaves its vector undefined, so the cycle is not counted as checked
  let cycle_ok = 0
  let cycle_ok = (right ge 0) and (skew_error gt -1) and (clk_charge lt 1)
  let checked = checked + cycle_ok
  let expect_early = 1 - expect_early
  let edge = edge + 1
end

* energy from VDD over the 16 counted cycles
let window_start = (first - 1) * 1e-9 + 0.9e-9
let window_end = last * 1e-9 + 0.9e-9
unlet supply_charge
meas tran supply_charge integ i(vdd) from=$&window_start to=$&window_end

* decision before the first counted edge, which must be EARLY for that edge to toggle
let time_lead = (first - 1) * 1e-9 + 0.95e-9
unlet lead_early lead_late lead_right
meas tran lead_early find v(early) at=$&time_lead
meas tran lead_late find v(late) at=$&time_lead
let lead_right = 0
let lead_right = (lead_early gt high) and (lead_late lt low)

let valid = 0
let valid = (checked eq last - first + 1) and (skew_worst lt 0.1e-12) and (supply_charge lt 0) and (charge_clk gt 0)
if valid
  let decision_errors = errors
  print decision_errors

  * the energy is defined for a latch that toggles every cycle
  if (errors eq 0) and lead_right
    let energy_fj = supply * (charge_clk - supply_charge) / checked * 1e15
    let clock_energy_fj = supply * charge_clk / checked * 1e15
    print energy_fj
    print clock_energy_fj
  else
    echo "energy: the latch did not toggle in every counted cycle, so no energy figure"
  end
else
  echo "energy: skew at the pin not reached or a measure failed, so no figure"
end
.endc

.end

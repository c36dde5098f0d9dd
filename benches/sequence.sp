bbpd decisions on a 50 MHz reference that rises 10 ps after a clock edge

.param period=1n clk_ramp=50p ref_ramp=83.333p ref_period=20n
.param rise_at=0 ref_edge=5

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {period-clk_ramp/2} {clk_ramp} {clk_ramp} {period/2-clk_ramp} {period})

* reference rising after clock edge ref_edge; it falls half a clock period later than a 50% duty
* would, between two clock edges, because only the rising edge has a specified offset
VREF ref_source 0 pulse(0 {vdd} {ref_edge*period+rise_at-ref_ramp/2} {ref_ramp} {ref_ramp} {ref_period/2+period/2-ref_ramp} {ref_period})
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

* energy and tcq keep the default solver, because klu stops them with a time step too small
.options klu

* a 4 ps step gave the same decisions at the seven corners after extraction, with the pin skew
* within 1 fs of 10 ps, and took 44% less time than 2 ps (the decks of a signoff run of commit
* 34a68f2, run again with ngspice)
.control
set num_threads=1

* edge 1 is lead-in, edges 2 to 24 are counted
let first = 2
let last = 24
let rise_skew = 10e-12
* the pin lags the source by about 7 ps
let rise_at = rise_skew - 7e-12

* source timing
* the source is set by regula falsi (Illinois) on the skew error at the pin, because the pin
* stalls near half supply while the clock edge turns the input pair on, so its crossing
* can move several times faster than the source
* search passes put the REF edge at clock edge 2, which follows a decision with REF low as
* edge 5 does, and stop at 2.3 ns; the full run checks the skew that this gives at edge 5
* search state is made before the first run, because a vector made after a run belongs
* to that run's plot and is gone after the next one
let rise_lo = 0
let rise_hi = 0
let rise_error_lo = 0
let rise_error_hi = 0
let rise_side = 0
let pass = 0
alterparam ref_edge = 2
while pass lt 8
  let pass = pass + 1
  alterparam rise_at = $&rise_at
  reset
  tran 4p 2.3n

  let half = 0.5 * v(vdd)[0]
  meas tran clk_rise when v(clk)=$&half rise=1 td=1.8n
  meas tran ref_rise_pin when v(ref)=$&half rise=1 td=1.8n
  let rise_error = ref_rise_pin - clk_rise - rise_skew
  if abs(rise_error) lt 0.02e-12
    break
  end

  if rise_error gt 0
    if rise_side gt 0
      let rise_error_lo = rise_error_lo / 2
    end
    let rise_hi = rise_at
    let rise_error_hi = rise_error
    let rise_side = 1
  else
    if rise_side lt 0
      let rise_error_hi = rise_error_hi / 2
    end
    let rise_lo = rise_at
    let rise_error_lo = rise_error
    let rise_side = -1
  end
  if (rise_error_lo lt 0) and (rise_error_hi gt 0)
    let rise_at = rise_lo - rise_error_lo * (rise_hi - rise_lo) / (rise_error_hi - rise_error_lo)
  else
    let rise_at = rise_at - rise_error
  end
end

* full run
alterparam ref_edge = 5
alterparam rise_at = $&rise_at
reset
tran 4p 25n
let supply = v(vdd)[0]
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply

unlet clk_rise ref_rise_pin rise_error
meas tran clk_rise when v(clk)=$&half rise=1 td=4.8n
meas tran ref_rise_pin when v(ref)=$&half rise=1 td=4.8n
let rise_error = ref_rise_pin - clk_rise - rise_skew

* per cycle: REF level at the clock edge, decision early and late in the reset phase
let errors = 0
let checked = 0
let edge = first
while edge le last
  let time_from = edge * 1e-9 - 0.2e-9
  let time_reset = edge * 1e-9 + 0.6e-9
  let time_held = edge * 1e-9 + 0.95e-9
  unlet clk_pin ref_level early_reset late_reset early_held late_held right cycle_ok
  meas tran clk_pin when v(clk)=$&half rise=1 td=$&time_from
  meas tran ref_level find v(ref) at=$&clk_pin
  meas tran early_reset find v(early) at=$&time_reset
  meas tran late_reset find v(late) at=$&time_reset
  meas tran early_held find v(early) at=$&time_held
  meas tran late_held find v(late) at=$&time_held

  if ref_level gt half
    let right = (early_reset gt high) and (late_reset lt low) and (early_held gt high) and (late_held lt low)
  else
    let right = (early_reset lt low) and (late_reset gt high) and (early_held lt low) and (late_held gt high)
  end
  let errors = errors + 1 - right

  * a failed measure leaves its vector undefined, so the cycle is not counted as checked
  let cycle_ok = 0
  let cycle_ok = (right ge 0) and (ref_level gt -1)
  let checked = checked + cycle_ok
  let edge = edge + 1
end

let valid = 0
let valid = (checked eq last - first + 1) and (abs(rise_error) lt 0.1e-12)
if valid
  let sequence_errors = errors
  let sequence_cycles = checked
  print sequence_errors
  print sequence_cycles
else
  echo "sequence: skew at the pin not reached or a measure failed, so no figure"
end
.endc

.end

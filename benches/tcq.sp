bbpd clock to output with REF 5 ps early and 5 ps late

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

* a 4 ps step moved clk_to_q_ps by at most 0.41 ps (ss_hot) against 2 ps at the seven corners
* after extraction and took 44% less time (the decks of a signoff run of commit 34a68f2, run
* again with ngspice)
.control
set num_threads=1

* edges 1 and 2 set LATE then EARLY, edges 3 (late) and 4 (early) are measured
let late_skew = centre + 5e-12
let early_skew = centre - 5e-12
* the pin lags the source by about 7 ps
let late_at = late_skew - 7e-12
let early_at = early_skew - 7e-12

* source timing
* each source is set by regula falsi (Illinois) on the skew error at the pin, because the pin
* stalls near half supply while the clock edge turns the input pair on, so its crossing
* can move several times faster than the source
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
  tran 4p 5n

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

* decisions and output edges; an output that never crosses leaves its edge at 1 s, so a wrong
* decision is named below instead of voiding the run (late_out and early_out are in may_fail)
unlet held_early held_late late_early late_late end_early end_late valid
let late_out = 1
let early_out = 1
meas tran held_early find v(early) at=2.95n
meas tran held_late find v(late) at=2.95n
meas tran late_early find v(early) at=3.95n
meas tran late_late find v(late) at=3.95n
meas tran end_early find v(early) at=4.95n
meas tran end_late find v(late) at=4.95n
meas tran late_out when v(late)=$&half rise=last td=$&clk_late
meas tran early_out when v(early)=$&half rise=last td=$&clk_early

let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let valid = 0
let valid = (abs(late_error) lt 0.1e-12) and (abs(early_error) lt 0.1e-12) and (held_early gt high) and (held_late lt low) and (late_early lt low) and (late_late gt high) and (end_early gt high) and (end_late lt low) and (late_out lt clk_late + 0.95e-9) and (early_out lt clk_early + 0.95e-9)

if valid
  let clk_to_q_ps = (early_out - clk_early) * 1e12
  print clk_to_q_ps
  let clk_to_q_ps = (late_out - clk_late) * 1e12
  print clk_to_q_ps
else
  if (abs(late_error) ge 0.1e-12) or (abs(early_error) ge 0.1e-12)
    echo "tcq: skew at the pin not reached, so no figure"
  end
  if (held_early le high) or (held_late ge low)
    echo "tcq: wrong decision before the late edge: EARLY $&held_early V, LATE $&held_late V at 2.95 ns"
  end
  if (late_early ge low) or (late_late le high)
    echo "tcq: wrong decision at the edge with REF 5 ps late: EARLY $&late_early V, LATE $&late_late V at 3.95 ns"
  end
  if (end_early le high) or (end_late ge low)
    echo "tcq: wrong decision at the edge with REF 5 ps early: EARLY $&end_early V, LATE $&end_late V at 4.95 ns"
  end
  if (late_out ge clk_late + 0.95e-9) or (early_out ge clk_early + 0.95e-9)
    echo "tcq: an output did not cross half supply within 0.95 ns of its edge, so no figure"
  end
end
.endc

.end

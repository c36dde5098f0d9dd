bbpd latch differential over many clock cycles with noise in series with the reference

* at, noise_rms (V), noise_step (s) and cycles have no default here: enatune.noise gives them on
* every run. Clock edges (50%) are at 0.25 ns plus whole ns. The reference source rises (50%)
* at each edge plus at and falls 0.575 ns after the edge, and the noise source is placed in
* series with it ahead of the 1 kohm.
.param clk_ramp=50p ref_ramp=83.333p

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 pulse(0 {vdd} {0.25n-clk_ramp/2} {clk_ramp} {clk_ramp} {0.5n-clk_ramp} 1n)
VREF ref_source 0 pulse(0 {vdd} {0.25n+at-ref_ramp/2} {ref_ramp} {ref_ramp} {0.575n-at-ref_ramp} 1n)
VNOISE ref_noisy ref_source dc 0 trrandom(2 {noise_step} 0 {noise_rms} 0)
RREF ref_noisy ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

* only the vectors that the measures read are kept, which took the noisy runs of the seven
* corners from 313 to 299 CPU seconds (mean of three sweeps each) and from 144 to 22 MB at tt,
* with the same figures (python -m enatune.noise on the extracted netlist of a31c08f)
.save v(vdd) v(clk) v(ref) v(xdut.op) v(xdut.on)

.csparam cycles={cycles}

.control
set num_threads=1
* fixed noise sequence
setseed 7
let stop = (cycles - 0.4) * 1n
* the noiseless and noisy runs share this step. A 4 ps step took 12% off the noisy run but moved
* time_noise_ps by 15% at tt_hot, and .options klu stopped a run at every corner with a timestep
* too small (same runs)
tran 2p $&stop

let vdd_level = v(vdd)[0]
print vdd_level
let half = 0.5 * vdd_level

* pin skew and latch differential output (positive toward LATE) in every cycle
let diff = v(xdut.op) - v(xdut.on)
let k = 1
while k <= cycles
  let edge = (k - 1) * 1n + 0.25n
  meas tran clk_edge when v(clk)=$&half rise=$&k
  meas tran ref_edge when v(ref)=$&half rise=$&k
  let skew = ref_edge - clk_edge
  print skew
  let at_time = edge + 60p
  meas tran diff_60 find diff at=$&at_time
  let at_time = edge + 80p
  meas tran diff_80 find diff at=$&at_time
  let at_time = edge + 100p
  meas tran diff_100 find diff at=$&at_time
  let at_time = edge + 150p
  meas tran diff_150 find diff at=$&at_time
  let at_time = edge + 200p
  meas tran diff_200 find diff at=$&at_time
  let at_time = edge + 300p
  meas tran diff_300 find diff at=$&at_time
  let k = k + 1
end
.endc

.end

bbpd input-referred noise at the start of evaluation

* ref_level (V) has no default here: enatune.noise gives it on every run. CLK is held high and
* P, Q, OP and ON are held at the supply as after precharge, so the input pair is biased as at
* the start of evaluation. The output is the difference of the currents that the pair draws
* from P and Q. The 1 kohm is the testbench's own source resistance and is kept noiseless.
.param band_low=1g band_high=20g spectrum_low=100meg spectrum_high=1t

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {vdd}
VREF ref_source 0 dc {ref_level} ac 1
RREF ref_source ref 1k noisy=0

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

* precharged latch nodes
VP xdut.p 0 {vdd}
VQ xdut.q 0 {vdd}
VOP xdut.op 0 {vdd}
VON xdut.on 0 {vdd}
HP current_p 0 VP 1k
HQ current_q 0 VQ 1k

.csparam band_low={band_low} band_high={band_high}
.csparam spectrum_low={spectrum_low} spectrum_high={spectrum_high}

.control
set num_threads=1
op
let vdd_level = v(vdd)
let pair_current_p = -i(vp)
let pair_current_q = -i(vq)
print vdd_level pair_current_p pair_current_q

* input-referred noise integrated over the band
noise v(current_p, current_q) VREF dec 20 $&band_low $&band_high
setplot noise2
let band_noise = inoise_total
let band_low_hz = band_low
let band_high_hz = band_high
print band_noise
print band_low_hz band_high_hz

* spectrum, one pair of figures a frequency
noise v(current_p, current_q) VREF dec 20 $&spectrum_low $&spectrum_high
setplot noise3
let k = 0
while k < length(frequency)
  let spectrum_frequency = frequency[k]
  let spectrum_density = inoise_spectrum[k]
  print spectrum_frequency spectrum_density
  let k = k + 1
end
.endc

.end

bbpd noise of the REF and CLK buffers at their switching point

* ref_level (V) has no default here: enatune.noise gives it on every run. REF and CLK are both
* held at that level, so the two matched buffers sit at the same switching point, and P, Q, OP
* and ON are held at the supply as after precharge. Each path's noise is taken at its own
* buffer output (REFG, VREF) and referred to its own source by that path's gain. The 1 kohm
* is the testbench's own source resistance and is kept noiseless. The CLK path's resistor is
* part of the cell and keeps its noise.
.param spectrum_low=100meg spectrum_high=1t

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 dc {ref_level} ac 1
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

.csparam spectrum_low={spectrum_low} spectrum_high={spectrum_high}

.control
set num_threads=1
op
let ref_pin_level = v(ref)
let refb_level = v(xdut.refb)
let refg_level = v(xdut.refg)
let clkb_level = v(xdut.clkb)
let vref_level = v(xdut.vref)
print ref_pin_level refb_level refg_level clkb_level vref_level

* REF path, one line of figures a frequency
noise v(xdut.refg) VREF dec 20 $&spectrum_low $&spectrum_high
setplot noise1
let k = 0
while k < length(frequency)
  let ref_frequency = frequency[k]
  let ref_density = inoise_spectrum[k]
  let ref_output = onoise_spectrum[k]
  print ref_frequency ref_density ref_output
  let k = k + 1
end

* CLK path
noise v(xdut.vref) VCLK dec 20 $&spectrum_low $&spectrum_high
setplot noise3
let k = 0
while k < length(frequency)
  let clk_frequency = frequency[k]
  let clk_density = inoise_spectrum[k]
  let clk_output = onoise_spectrum[k]
  print clk_frequency clk_density clk_output
  let k = k + 1
end
.endc

.end

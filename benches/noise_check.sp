noise source of the bbpd noise bench through a band-pass filter

* noise_rms (V) and noise_step (s) have no default here: enatune.noise gives them on every run.
* The source draws a Gaussian value every noise_step from the generator that setseed fixes.
* The source drives two buffered high-pass sections at band_low and two buffered low-pass
* sections at band_high, and the rms of the filter output is read over 98 ns.
.param band_low=1g band_high=3g section_r=1k

* the deck has no supply of its own; vdd only keeps it in bench form
VDD vdd 0 {vdd}

VNOISE source 0 dc 0 trrandom(2 {noise_step} 0 {noise_rms} 0)

* high-pass sections
CH1 source high_1 {1/(6.283185307*section_r*band_low)}
RH1 high_1 0 {section_r}
EH1 buffer_1 0 high_1 0 1
CH2 buffer_1 high_2 {1/(6.283185307*section_r*band_low)}
RH2 high_2 0 {section_r}
EH2 buffer_2 0 high_2 0 1

* low-pass sections
RL1 buffer_2 low_1 {section_r}
CL1 low_1 0 {1/(6.283185307*section_r*band_high)}
EL1 buffer_3 0 low_1 0 1
RL2 buffer_3 band {section_r}
CL2 band 0 {1/(6.283185307*section_r*band_high)}

.csparam band_low={band_low} band_high={band_high}

.control
set num_threads=1
* fixed noise sequence
setseed 11
tran 2p 100n
let filter_low_hz = band_low
let filter_high_hz = band_high
print filter_low_hz filter_high_hz
meas tran band_rms rms v(band) from=2n to=100n
meas tran source_rms rms v(source) from=2n to=100n
.endc

.end

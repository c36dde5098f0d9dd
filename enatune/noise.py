"""Noise-limited time resolution of the BBPD: the sigma, in ps of pin skew, of the decision
threshold that device noise alone gives.

ngspice has no device noise in a transient, so the noise is referred to the reference input. An
.noise analysis of the cell biased as at the start of evaluation (clock high, reference at the
balance level of enatune.level, P, Q, OP and ON held at the supply) gives the input-referred
density, averaged over 1 to 20 GHz. That band covers the latch's noise bandwidth 1/(2 T) for an
integration window T of 25 ps and longer; the density is flat within a few percent across it
after the flicker corner. A trnoise source in series with the reference source then carries
that density, 2 NA^2 NT, with NT = 4.8 ps, so that its own band of 104 GHz lies well above
the latch's. Each run checks the trnoise setting against the .noise spectrum through a band-pass
filter, and a setting that is off by more than 20% in rms fails the run.

The clock runs at 1 GHz with a reference edge every cycle. Noiseless runs on either side of the
flip, after the internal threshold has settled, give the flip and the sensitivity of the latch
differential output to pin skew at fixed times after the edge. A noisy run at the flip then
gives the spread of that differential over 32 cycles (a linear drift removed), and the spread
divided by the sensitivity is the time noise. Its statistical error is about 13%.
"""

import math
from pathlib import Path

from enatune import command
from enatune.level import flip_level
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
NOISE_BENCH = ROOT / "benches" / "noise.sp"
CHECK_BENCH = ROOT / "benches" / "noise_check.sp"
CYCLES_BENCH = ROOT / "benches" / "noise_cycles.sp"

# every trnoise step is a breakpoint, and one that falls on a clock corner (multiples of 25 ps)
# can stop the run with a timestep too small, so the step keeps 0.6 ps clear of them
NOISE_STEP_S = 4.8e-12
FILTER_SECTIONS = 2
CHECK_TOLERANCE = 0.2

TIMES_PS = (60, 80, 100, 150, 200, 300)
# the internal threshold settles over about ten cycles after the operating point
SETTLE_CYCLES = 10
MEASURED_CYCLES = 32
# the pin lags the source by about 3 ps, and the settled flip lies a few ps early at the pin
START_PS = -5.0
PAIR_STEP_PS = 1.5
PAIRS = 3
WINDOW_PS = 24.0
# a differential output beyond this has left the latch's linear growth
SATURATION_V = 0.25


def series(figures, name):
    values = figures.get(name)
    if not values:
        raise SpiceError(f"figure {name} is missing")
    return values


# .noise figures

def read_noise(figures):
    """Band limits, band noise (V rms) and the input-referred spectrum of a noise.sp run."""
    for name in ("pair_current_p", "pair_current_q"):
        current = series(figures, name)[0]
        if not current > 0:
            raise SpiceError(f"the input pair draws no current from its drain ({name} = {current:.4g} A)")
    low, high = series(figures, "band_low_hz")[0], series(figures, "band_high_hz")[0]
    if not 0 < low < high:
        raise SpiceError(f"the noise band {low:.4g} to {high:.4g} Hz is empty")
    band_noise = series(figures, "band_noise")[0]
    if not band_noise > 0:
        raise SpiceError(f"the .noise analysis gives no input noise over the band ({band_noise:.4g} V)")

    frequencies = series(figures, "spectrum_frequency")
    densities = series(figures, "spectrum_density")
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise SpiceError(f"the spectrum has {len(frequencies)} frequencies and {len(densities)} densities")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise SpiceError("the spectrum's frequencies do not rise")
    if not all(density > 0 for density in densities):
        raise SpiceError("the input-referred spectrum is not positive at every frequency")
    return (low, high), band_noise, list(zip(frequencies, densities))


def band_density(band, band_noise):
    """The white density (V^2/Hz) that carries `band_noise` over `band`."""
    low, high = band
    return band_noise**2 / (high - low)


def trnoise_rms(density, step=NOISE_STEP_S):
    """NA of a trnoise source with new values every `step` whose density is `density`."""
    if not density > 0 or not step > 0:
        raise SpiceError(f"no trnoise setting for a density of {density:.4g} V^2/Hz and a step of {step:.4g} s")
    return math.sqrt(density / (2 * step))


# trnoise check

def filter_gain(frequency, low, high, sections=FILTER_SECTIONS):
    """Power gain of the check bench's filter."""
    high_pass = (frequency / low) ** 2 / (1 + (frequency / low) ** 2)
    low_pass = 1 / (1 + (frequency / high) ** 2)
    return (high_pass * low_pass) ** sections


def filtered_rms(spectrum, low, high):
    """rms of a spectrum of (Hz, V/sqrt(Hz)) points through the check filter, by trapezoids."""
    power = 0.0
    for (f0, d0), (f1, d1) in zip(spectrum, spectrum[1:]):
        power += (f1 - f0) * (d0**2 * filter_gain(f0, low, high) + d1**2 * filter_gain(f1, low, high)) / 2
    return math.sqrt(power)


def check_ratio(measured, expected, tolerance=CHECK_TOLERANCE):
    """measured / expected rms; a ratio off by more than `tolerance` fails."""
    if not expected > 0 or not measured > 0:
        raise SpiceError(f"the trnoise check has no noise (transient {measured:.4g} V, .noise {expected:.4g} V)")
    ratio = measured / expected
    if abs(ratio - 1) > tolerance:
        raise SpiceError(
            f"the trnoise source gives {measured * 1e3:.4g} mV rms through the check filter, where the "
            f".noise spectrum gives {expected * 1e3:.4g} mV (ratio {ratio:.3f})"
        )
    return ratio


def check_trnoise(target, spectrum, noise_rms, step=NOISE_STEP_S):
    figures = target.run(
        CHECK_BENCH,
        {"noise_rms": noise_rms, "noise_step": step},
        expect=("filter_low_hz", "filter_high_hz", "band_rms"),
    )
    low, high = series(figures, "filter_low_hz")[0], series(figures, "filter_high_hz")[0]
    if not spectrum[0][0] < low < high < spectrum[-1][0]:
        raise SpiceError(f"the check filter ({low:.4g} to {high:.4g} Hz) is not inside the spectrum")
    return check_ratio(series(figures, "band_rms")[0], filtered_rms(spectrum, low, high))


# cycle figures

def cycle_names():
    return ("vdd_level", "skew") + tuple(f"diff_{time}" for time in TIMES_PS)


def read_cycles(figures, cycles):
    """Pin skew (ps) and latch differential per time, one entry a cycle."""
    for name in cycle_names()[1:]:
        if len(series(figures, name)) != cycles:
            raise SpiceError(f"{name} was printed for {len(figures[name])} of {cycles} cycles")
    skews = [skew * 1e12 for skew in figures["skew"]]
    values = {time: figures[f"diff_{time}"] for time in TIMES_PS}
    return skews, values


def run_cycles(target, at_ps, cycles, noise_rms=0.0):
    # a noiseless run takes a long trnoise step, as every step is a breakpoint
    step = NOISE_STEP_S if noise_rms > 0 else 1e-9
    params = {"at": f"{at_ps:.6f}p", "noise_rms": noise_rms, "noise_step": step, "cycles": cycles}
    figures = target.run(CYCLES_BENCH, params, expect=cycle_names())
    return read_cycles(figures, cycles)


def settled_probe(target, at_ps):
    """Pin skew and differentials of the last of SETTLE_CYCLES + 1 noiseless cycles."""
    skews, values = run_cycles(target, at_ps, SETTLE_CYCLES + 1)
    return {"at": at_ps, "skew": skews[-1], "values": {time: series[-1] for time, series in values.items()}}


def latest_time(series, saturation=SATURATION_V):
    """The latest time at which no value of any series has left the linear range."""
    for time in reversed(TIMES_PS):
        if all(abs(values[time]) < saturation for values in series):
            return time
    raise SpiceError(f"the latch differential exceeds {saturation} V at every time from {TIMES_PS[0]} ps")


def sensitivity(low, high, time):
    """Change of the differential at `time` per ps of pin skew between two probes, in V/ps."""
    span = high["skew"] - low["skew"]
    if span == 0:
        raise SpiceError(f"probes at {low['at']:.3f} ps and {high['at']:.3f} ps have the same pin skew")
    slope = (high["values"][time] - low["values"][time]) / span
    if not slope > 0:
        raise SpiceError(
            f"the latch differential {time} ps after the edge does not grow with skew "
            f"({slope * 1e3:.4g} mV/ps between pin skews {low['skew']:.3f} and {high['skew']:.3f} ps)"
        )
    return slope


def find_flip(target):
    """Source skew at the settled flip, with the pair of noiseless probes around it."""
    center = START_PS
    for _ in range(PAIRS):
        low = settled_probe(target, center - PAIR_STEP_PS)
        high = settled_probe(target, center + PAIR_STEP_PS)
        time = latest_time([low["values"], high["values"]])
        slope = sensitivity(low, high, time) * (high["skew"] - low["skew"]) / (high["at"] - low["at"])
        flip = low["at"] - low["values"][time] / slope
        if abs(flip - center) <= PAIR_STEP_PS:
            return flip, low, high
        if abs(flip - START_PS) > WINDOW_PS:
            raise SpiceError(f"the flip estimate {flip:.3f} ps is outside the window of {WINDOW_PS} ps")
        center = flip
    raise SpiceError(f"the flip is not within {PAIR_STEP_PS} ps of a probe pair after {PAIRS} pairs")


def detrended_sigma(values):
    """Standard deviation about the least-squares line through the values, in order."""
    count = len(values)
    if count < 4:
        raise SpiceError(f"{count} cycles are too few for a spread")
    mean_index = (count - 1) / 2
    mean_value = sum(values) / count
    spread = sum((index - mean_index) ** 2 for index in range(count))
    slope = sum((index - mean_index) * (value - mean_value) for index, value in enumerate(values)) / spread
    residuals = [value - mean_value - slope * (index - mean_index) for index, value in enumerate(values)]
    return math.sqrt(sum(residual**2 for residual in residuals) / (count - 2))


def measure(target):
    # input-referred noise and the trnoise setting
    level, _ = flip_level(target)
    figures = target.run(
        NOISE_BENCH,
        {"ref_level": level},
        expect=("pair_current_p", "pair_current_q", "band_noise", "band_low_hz", "band_high_hz",
                "spectrum_frequency", "spectrum_density"),
    )
    band, band_noise, spectrum = read_noise(figures)
    density = band_density(band, band_noise)
    noise_rms = trnoise_rms(density)
    ratio = check_trnoise(target, spectrum, noise_rms)

    # flip and sensitivity without noise
    flip, low, high = find_flip(target)

    # spread with noise
    _, values = run_cycles(target, flip, SETTLE_CYCLES + MEASURED_CYCLES, noise_rms)
    measured = {time: series[SETTLE_CYCLES:] for time, series in values.items()}
    time = latest_time([low["values"], high["values"]] + [
        {time: series[index] for time, series in measured.items()} for index in range(MEASURED_CYCLES)
    ])
    slope = sensitivity(low, high, time)
    sigma = detrended_sigma(measured[time])
    if not sigma > 0:
        raise SpiceError(f"the latch differential {time} ps after the edge has no spread with noise")

    return [
        ("time_noise_ps", sigma / slope),
        ("input_noise_nv", math.sqrt(density) * 1e9),
        ("trnoise_rms_mv", noise_rms * 1e3),
        ("trnoise_check_ratio", ratio),
        ("flip_skew_ps", low["skew"] + (flip - low["at"]) / (high["at"] - low["at"]) * (high["skew"] - low["skew"])),
        ("sensitivity_mv_per_ps", slope * 1e3),
        ("sample_time_ps", float(time)),
        ("noise_runs", float(target.runs)),
    ]


if __name__ == "__main__":
    raise SystemExit(command.main("noise", measure))

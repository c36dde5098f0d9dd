"""Noise-limited time resolution of the BBPD: the sigma, in ps of pin skew, of the decision
threshold that device noise alone gives.

ngspice has no device noise in a transient, so the noise is referred to the reference input. REF
and CLK each reach the input pair through a two-inverter buffer, and the first inverter of each
gives most of the noise. An .noise analysis holds REF and CLK at the balance level of
enatune.level, where both buffers switch, and P, Q, OP and ON at the supply. The REF path's
noise is taken at REFG and referred to the REF source by that path's gain, and the CLK path's at
VREF and referred to CLK by its own. The CLK path is the mirror image of the REF path, so its
CLK-referred noise moves the decision as the same voltage at REF would, and the two densities
add in power. The CLK path's resistor is part of the cell and counts, while REF's 1 kohm is the
testbench's source and does not.

The REF-referred density rises through 1 to 20 GHz as the buffer's gain falls, and white noise
at REF reaches REFG through that same gain. Each path's density is therefore the one that gives
the .noise power at its buffer output over the band, the band integral of the squared output
density divided by that of the squared gain. A path whose gain at 1 GHz is below 2 is not at its
switching point, and the run fails. A transient noise source in series with the reference source
then carries the sum, 2 NA^2 NT, with a Gaussian value of rms NA every NT = 4.8 ps, so that its
own band of 104 GHz lies well above the latch's. The source is ngspice's trrandom, because
trnoise draws from a pool that ngspice fills from its process id at start-up, which setseed does
not reach, and its runs do not repeat. Each run checks the source's setting against the .noise
spectrum through a band-pass filter at 1 to 3 GHz, where the gain carries most of the output
power, and a setting that is off by more than 20% in rms fails the run.

The clock runs at 1 GHz with a reference edge every cycle. Noiseless runs on either side of the
flip, after two settling cycles, give the flip and the sensitivity of the latch differential
output to pin skew at fixed times after the edge. A noisy run at the flip then gives the spread
of that differential over 32 cycles (a linear drift removed), and the spread divided by the
sensitivity is the time noise. Its statistical error is about 13%.

That error holds only while no cycle stands out. Near the flip the SR latch can still be
undecided when the reset starts, which left 4.6 to 9.7 mV on OP - ON at the next edge (0.7 mV
in the median cycle), and one or two such cycles can set the spread. At tt_hot on the extracted
netlist of a31c08f the noisy run of python -m enatune.noise gave 0.17 ps, and 0.70 ps when rerun
with the source 6 fs later, so a change of step or solver cannot be judged there by a paired
comparison of the figure.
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

BAND_HZ = (1e9, 2e10)
# the pair's and the latch's own noise are left out, because the buffer's gain cuts the pair's
# 5 nV/sqrt(Hz) at its gate (tt, both gates at the supply) to about 1% of the power
PATHS = ("ref", "clk")
MIN_GAIN = 2.0

# every noise step is a breakpoint, and one that falls on a clock corner (multiples of 25 ps)
# can stop the run with a timestep too small, so the step keeps 0.6 ps clear of them
NOISE_STEP_S = 4.8e-12
FILTER_SECTIONS = 2
CHECK_TOLERANCE = 0.2

TIMES_PS = (60, 80, 100, 150, 200, 300)
# cycles run from the operating point before any is read; at tt on the schematic the first
# already lay within 0.2% of the later ones, so two are kept
SETTLE_CYCLES = 2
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

def noise_names():
    return tuple(f"{path}_{quantity}" for path in PATHS for quantity in ("frequency", "density", "output"))


def read_path(figures, path):
    """(Hz, input-referred V/sqrt(Hz), output V/sqrt(Hz)) points of one path of a noise.sp run."""
    frequencies = series(figures, f"{path}_frequency")
    densities = series(figures, f"{path}_density")
    outputs = series(figures, f"{path}_output")
    if not len(frequencies) == len(densities) == len(outputs) or len(frequencies) < 2:
        raise SpiceError(
            f"the {path} spectrum has {len(frequencies)} frequencies, {len(densities)} densities "
            f"and {len(outputs)} outputs"
        )
    if not frequencies[0] > 0 or any(not later > earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise SpiceError(f"the {path} spectrum's frequencies do not rise from above 0 Hz")
    if not all(value > 0 for value in densities + outputs):
        raise SpiceError(f"the {path} spectrum is not positive at every frequency")
    return list(zip(frequencies, densities, outputs))


def read_noise(figures):
    """The points of the REF and CLK paths, on one frequency grid that spans the band."""
    paths = {path: read_path(figures, path) for path in PATHS}
    grids = [[point[0] for point in points] for points in paths.values()]
    if any(len(grid) != len(grids[0]) or any(not math.isclose(a, b, rel_tol=1e-6) for a, b in zip(grid, grids[0]))
           for grid in grids):
        raise SpiceError("the REF and CLK spectra are not on one frequency grid")
    low, high = BAND_HZ
    if not grids[0][0] <= low < high <= grids[0][-1]:
        raise SpiceError(f"the spectrum ({grids[0][0]:.4g} to {grids[0][-1]:.4g} Hz) does not span the band")
    for path, points in paths.items():
        gain = path_gain(points, low)
        if gain < MIN_GAIN:
            raise SpiceError(
                f"the {path} buffer's gain at {low:.4g} Hz is {gain:.4g}, below {MIN_GAIN}, "
                "so it is not at its switching point"
            )
    return paths


def value_at(points, frequency):
    """A positive quantity at `frequency`, interpolated between (Hz, value) points on log scales."""
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return v0 * (v1 / v0) ** share
    raise SpiceError(f"{frequency:.4g} Hz is outside the spectrum")


def path_gain(points, frequency):
    return value_at([(f, output / density) for f, density, output in points], frequency)


def band_integral(points, low, high):
    """Integral over frequency of (Hz, value) points from `low` to `high`, by trapezoids in log f."""
    inside = [(low, value_at(points, low))] + [point for point in points if low < point[0] < high]
    inside.append((high, value_at(points, high)))
    return sum(
        (f0 * v0 + f1 * v1) / 2 * math.log(f1 / f0) for (f0, v0), (f1, v1) in zip(inside, inside[1:])
    )


def path_density(points, band=BAND_HZ):
    """The white density (V^2/Hz) at the input that gives the path's output power over `band`."""
    low, high = band
    output = band_integral([(f, output**2) for f, _, output in points], low, high)
    gain = band_integral([(f, (output / density) ** 2) for f, density, output in points], low, high)
    return output / gain


def input_spectrum(paths):
    """(Hz, V/sqrt(Hz)) of the paths' input-referred densities added in power."""
    grid = [point[0] for point in paths[PATHS[0]]]
    return [
        (frequency, math.sqrt(sum(paths[path][index][1] ** 2 for path in PATHS)))
        for index, frequency in enumerate(grid)
    ]


def trnoise_rms(density, step=NOISE_STEP_S):
    """rms NA of a source with a new Gaussian value every `step` whose density is `density`."""
    if not density > 0 or not step > 0:
        raise SpiceError(f"no noise source setting for a density of {density:.4g} V^2/Hz and a step of {step:.4g} s")
    return math.sqrt(density / (2 * step))


# noise source check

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
        raise SpiceError(f"the noise check has no noise (transient {measured:.4g} V, .noise {expected:.4g} V)")
    ratio = measured / expected
    if abs(ratio - 1) > tolerance:
        raise SpiceError(
            f"the noise source gives {measured * 1e3:.4g} mV rms through the check filter, where the "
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
    # a noiseless run takes a long noise step, as every step is a breakpoint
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
    # input-referred noise and the source setting
    level, _ = flip_level(target)
    figures = target.run(NOISE_BENCH, {"ref_level": level}, expect=noise_names())
    paths = read_noise(figures)
    densities = {path: path_density(points) for path, points in paths.items()}
    density = sum(densities.values())
    noise_rms = trnoise_rms(density)
    ratio = check_trnoise(target, input_spectrum(paths), noise_rms)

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
        ("ref_noise_nv", math.sqrt(densities["ref"]) * 1e9),
        ("clk_noise_nv", math.sqrt(densities["clk"]) * 1e9),
        ("ref_gain", path_gain(paths["ref"], BAND_HZ[0])),
        ("trnoise_rms_mv", noise_rms * 1e3),
        ("trnoise_check_ratio", ratio),
        ("flip_skew_ps", low["skew"] + (flip - low["at"]) / (high["at"] - low["at"]) * (high["skew"] - low["skew"])),
        ("sensitivity_mv_per_ps", slope * 1e3),
        ("sample_time_ps", float(time)),
        ("noise_runs", float(target.runs)),
    ]


if __name__ == "__main__":
    raise SystemExit(command.main("noise", measure))

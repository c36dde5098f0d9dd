import math
from pathlib import Path

import pytest

from enatune import command, kit, noise
from enatune.level import flip_level
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "designs" / "bbpd" / "bbpd.spice"
CASES = Path(__file__).parent / "cases" / "noise"

# REF at the old static threshold's balance level, where the REF buffer is driven hard
SATURATED_V = 1.1
# the balance level given in place of a search, in runs whose benches do not use it
LEVEL_V = 0.62
BOLTZMANN = 1.380649e-23
GRID = [1e8, 1e9, 1e10, 1e11, 1e12]


def tt_target(folder):
    return command.Target(netlist=SCHEMATIC, folder=folder, corner={"process": "tt", "temp": 27, "vdd": 1.2})


def noise_figures(**changes):
    figures = {
        "ref_frequency": list(GRID),
        "ref_density": [2e-8, 1e-8, 1.2e-8, 3e-8, 5e-8],
        "ref_output": [2e-6, 1.5e-7, 1.2e-8, 3e-9, 5e-10],
        "clk_frequency": list(GRID),
        "clk_density": [2.1e-8, 1.1e-8, 1.2e-8, 2e-8, 4e-8],
        "clk_output": [2.1e-6, 1.6e-7, 1.4e-8, 2.4e-9, 4e-10],
    }
    figures.update(changes)
    return figures


def probe(at, skew, **values):
    return {"at": at, "skew": skew, "values": {time: values.get(f"d{time}", 0.0) for time in noise.TIMES_PS}}


# .noise and the noise source on the schematic

@pytest.fixture(scope="module")
def static_noise(tmp_path_factory):
    target = tt_target(tmp_path_factory.mktemp("noise"))
    level, _ = flip_level(target)
    paths = noise.read_noise(target.run(noise.NOISE_BENCH, {"ref_level": level}))
    density = sum(noise.path_density(points) for points in paths.values())
    return target, level, paths, density


def test_noise_analysis_gives_first_inverter_noise(static_noise):
    """Each path against 4kT gamma / gm of its first inverter, gamma = 1, and the CLK path's
    resistor as the 1 kohm that it mirrors; the ratio of densities catches a factor of 2."""
    target, level, paths, density = static_noise
    figures = target.run(CASES / "first_stage.sp", {"ref_level": level}, expect=("gm_n", "gm_p"))
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    inverter = four_kt / (figures["gm_n"][0] + figures["gm_p"][0])
    hand = {"ref": inverter, "clk": inverter + four_kt * 1e3}
    for path, points in paths.items():
        assert 0.7 < math.sqrt(noise.path_density(points) / hand[path]) < 1.4
    assert 0.7 < math.sqrt(density / sum(hand.values())) < 1.4
    assert noise.path_gain(paths["ref"], noise.BAND_HZ[0]) > 5


def test_saturated_buffer_fails(static_noise):
    target = static_noise[0]
    figures = target.run(noise.NOISE_BENCH, {"ref_level": SATURATED_V})
    with pytest.raises(SpiceError, match="ref buffer's gain .* not at its switching point"):
        noise.read_noise(figures)


def test_trnoise_setting_matches_noise(static_noise):
    target, _, paths, density = static_noise
    ratio = noise.check_trnoise(target, noise.input_spectrum(paths), noise.trnoise_rms(density))
    assert 0.8 < ratio < 1.2


def test_noise_source_repeats(static_noise):
    target = static_noise[0]
    params = {"noise_rms": 5e-3, "noise_step": noise.NOISE_STEP_S}
    first, second = (target.run(noise.CHECK_BENCH, params)["band_rms"] for _ in range(2))
    assert first == second


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_trnoise_setting_off_by_two_fails(static_noise, factor):
    target, _, paths, density = static_noise
    with pytest.raises(SpiceError, match="noise source gives"):
        noise.check_trnoise(target, noise.input_spectrum(paths), factor * noise.trnoise_rms(density))


# noise source setting and check filter

def test_trnoise_rms_carries_the_density():
    rms = noise.trnoise_rms(2.7e-17, 5e-12)
    assert 2 * rms**2 * 5e-12 == pytest.approx(2.7e-17, rel=1e-9, abs=0)
    with pytest.raises(SpiceError):
        noise.trnoise_rms(0.0)


def test_filtered_rms_of_a_flat_spectrum():
    low, high, density = 1e9, 1e10, 5e-9
    frequencies = [10 ** (6 + index / 200) for index in range(1601)]
    spectrum = [(frequency, density) for frequency in frequencies]
    bandwidth = math.pi / 2 * high**2 / (low + high)
    gain = [noise.filter_gain(frequency, low, high, sections=1) for frequency in frequencies]
    power = sum((f1 - f0) * (g0 + g1) / 2 for f0, f1, g0, g1 in zip(frequencies, frequencies[1:], gain, gain[1:]))
    assert power == pytest.approx(bandwidth, rel=1e-3)
    assert noise.filtered_rms(spectrum, low, high) < density * math.sqrt(bandwidth)


def test_check_ratio_limits():
    assert noise.check_ratio(1.19e-3, 1e-3) == pytest.approx(1.19)
    assert noise.check_ratio(0.81e-3, 1e-3) == pytest.approx(0.81)
    for measured in (1.21e-3, 0.79e-3, 0.0):
        with pytest.raises(SpiceError):
            noise.check_ratio(measured, 1e-3)
    with pytest.raises(SpiceError):
        noise.check_ratio(1e-3, 0.0)


# .noise figures

def test_read_noise():
    paths = noise.read_noise(noise_figures())
    assert paths["ref"][1] == (1e9, 1e-8, 1.5e-7)
    assert paths["clk"][4] == (1e12, 4e-8, 4e-10)
    assert noise.path_gain(paths["ref"], 1e9) == pytest.approx(15.0)


@pytest.mark.parametrize(
    "changes",
    [
        {"ref_density": [2e-8, 1e-8, 1.2e-8, 3e-8]},
        {"clk_output": [2.1e-6, 1.6e-7, 1.4e-8, 2.4e-9]},
        {"ref_frequency": [1e8, 1e10, 1e9, 1e11, 1e12], "clk_frequency": [1e8, 1e10, 1e9, 1e11, 1e12]},
        {"ref_density": [2e-8, 1e-8, 0.0, 3e-8, 5e-8]},
        {"clk_output": [2.1e-6, 1.6e-7, 1.4e-8, -2.4e-9, 4e-10]},
        {"ref_density": [2e-8, math.nan, 1.2e-8, 3e-8, 5e-8]},
        {"clk_frequency": [1e8, 1.1e9, 1e10, 1e11, 1e12]},
        {"ref_frequency": [2e9, 3e9, 1e10, 1e11, 1e12], "clk_frequency": [2e9, 3e9, 1e10, 1e11, 1e12]},
        {"ref_frequency": [1e8, 1e9, 3e9, 1e10, 1.5e10], "clk_frequency": [1e8, 1e9, 3e9, 1e10, 1.5e10]},
        {"ref_frequency": [1e8, 1e9], "ref_density": [1e-8, 1e-8], "ref_output": [1e-7, 1e-7],
         "clk_frequency": [1e8, 1e9], "clk_density": [1e-8, 1e-8], "clk_output": [1e-7, 1e-7]},
    ],
)
def test_read_noise_rejects_bad_figures(changes):
    with pytest.raises(SpiceError):
        noise.read_noise(noise_figures(**changes))


@pytest.mark.parametrize("name", noise.noise_names())
def test_read_noise_rejects_missing_figure(name):
    figures = noise_figures()
    del figures[name]
    with pytest.raises(SpiceError, match=name):
        noise.read_noise(figures)


@pytest.mark.parametrize("path", noise.PATHS)
def test_gain_just_past_its_limit(path):
    for gain, fails in ((noise.MIN_GAIN * 0.99, True), (noise.MIN_GAIN * 1.01, False)):
        density = noise_figures()[f"{path}_density"]
        changes = {f"{path}_output": [density[0] * 100, density[1] * gain, *density[2:]]}
        if fails:
            with pytest.raises(SpiceError, match=f"{path} buffer's gain"):
                noise.read_noise(noise_figures(**changes))
        else:
            noise.read_noise(noise_figures(**changes))


def test_path_density_is_the_input_density_where_flat():
    grid = [10 ** (8 + index / 20) for index in range(61)]
    points = [(frequency, 1e-8, 1e-8 * 40 / (1 + (frequency / 5e8) ** 2)) for frequency in grid]
    assert noise.path_density(points) == pytest.approx(1e-16, rel=1e-9, abs=0)


# listed in signoff/pending as enatune:noise_band_average
@pytest.mark.xfail(
    strict=True,
    reason="trapezoids in log f leave 0.33% on a density that rises with f at 20 points a decade, "
    "past the 0.1% asked; the check had no effect before its absolute tolerance was set to zero",
)
def test_path_density_with_flat_gain_is_the_band_average():
    grid = [10 ** (8 + index / 20) for index in range(61)]
    points = [(frequency, 1e-8 * math.sqrt(frequency / 1e9), 3e-8 * math.sqrt(frequency / 1e9)) for frequency in grid]
    low, high = noise.BAND_HZ
    average = 1e-16 / 1e9 * (high**2 - low**2) / 2 / (high - low)
    assert noise.path_density(points) == pytest.approx(average, rel=1e-3, abs=0)


def test_path_density_weights_by_the_gain_in_either_order():
    # a rising density over a falling gain counts mostly where the gain is high, and the
    # same density over a rising gain mostly where it is low
    grid = [10 ** (8 + index / 20) for index in range(61)]
    density = [1e-8 * frequency / 1e9 for frequency in grid]
    falling = [(f, d, d * 10 * (1e9 / f) ** 2) for f, d in zip(grid, density)]
    rising = [(f, d, d * 10 * (f / 1e9) ** 2) for f, d in zip(grid, density)]
    average = noise.band_integral([(f, d**2) for f, d in zip(grid, density)], *noise.BAND_HZ) / 1.9e10
    assert noise.path_density(falling) < 0.2 * average
    assert noise.path_density(rising) > 1.5 * average


def test_band_integral_of_a_power_law():
    grid = [10 ** (8 + index / 20) for index in range(61)]
    points = [(frequency, 1e-16 * (1e9 / frequency) ** 2) for frequency in grid]
    exact = 1e-16 * 1e18 * (1 / 1e9 - 1 / 2e10)
    assert noise.band_integral(points, *noise.BAND_HZ) == pytest.approx(exact, rel=2e-3)
    with pytest.raises(SpiceError, match="outside the spectrum"):
        noise.band_integral(points, 5e7, 1e9)


def test_input_spectrum_adds_the_paths_in_power():
    paths = noise.read_noise(noise_figures())
    spectrum = noise.input_spectrum(paths)
    assert spectrum[1] == (1e9, pytest.approx(math.hypot(1e-8, 1.1e-8)))
    swapped = noise.input_spectrum({"ref": paths["clk"], "clk": paths["ref"]})
    assert [density for _, density in swapped] == pytest.approx([density for _, density in spectrum], rel=1e-6, abs=0)


# cycles, sensitivity and spread

def test_read_cycles_needs_every_cycle():
    figures = {"vdd_level": [1.2], "skew": [-3e-12, -3e-12]}
    figures.update({f"diff_{time}": [0.01, 0.02] for time in noise.TIMES_PS})
    skews, values = noise.read_cycles(figures, 2)
    assert skews == pytest.approx([-3.0, -3.0])
    assert values[100] == [0.01, 0.02]
    figures["diff_150"] = [0.01]
    with pytest.raises(SpiceError, match="diff_150"):
        noise.read_cycles(figures, 2)


def test_latest_time_skips_saturated_values_in_either_series():
    quiet = {time: 0.01 for time in noise.TIMES_PS}
    loud = {**quiet, 300: -0.3}
    assert noise.latest_time([quiet, loud]) == 200
    assert noise.latest_time([loud, quiet]) == 200
    louder = {**loud, 200: 0.26}
    assert noise.latest_time([louder, quiet]) == 150
    assert noise.latest_time([quiet, louder]) == 150
    with pytest.raises(SpiceError):
        noise.latest_time([{time: 0.3 for time in noise.TIMES_PS}])


def test_sensitivity_in_either_order():
    low = probe(-6.5, -3.5, d200=-0.09)
    high = probe(-3.5, -0.5, d200=0.21)
    assert noise.sensitivity(low, high, 200) == pytest.approx(0.1)
    assert noise.sensitivity(high, low, 200) == pytest.approx(0.1)


@pytest.mark.parametrize("high_value", [-0.09, -0.2])
def test_sensitivity_of_zero_or_wrong_sign_fails(high_value):
    with pytest.raises(SpiceError, match="does not grow"):
        noise.sensitivity(probe(-6.5, -3.5, d200=-0.09), probe(-3.5, -0.5, d200=high_value), 200)


def test_sensitivity_without_skew_fails():
    with pytest.raises(SpiceError, match="same pin skew"):
        noise.sensitivity(probe(-6.5, -2.0, d200=-0.09), probe(-3.5, -2.0, d200=0.2), 200)


def test_detrended_sigma_removes_a_drift():
    steps = [0.001, -0.001] * 8
    drifting = [0.05 + 0.002 * index + step for index, step in enumerate(steps)]
    flat = [0.05 + step for step in steps]
    assert noise.detrended_sigma(drifting) == pytest.approx(noise.detrended_sigma(flat), rel=1e-6)
    assert noise.detrended_sigma([0.01 * index for index in range(10)]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(SpiceError):
        noise.detrended_sigma([0.01, 0.02, 0.03])


# the cycles deck on the schematic

def test_cycles_deck_prints_every_cycle(tmp_path):
    skews, values = noise.run_cycles(tt_target(tmp_path), noise.START_PS, 3)
    assert len(skews) == 3
    assert all(-8 < skew < 2 for skew in skews)
    assert all(len(series) == 3 and all(abs(value) < 1.3 for value in series) for series in values.values())


def test_cycles_deck_without_a_saved_vector_fails(tmp_path, monkeypatch):
    deck = noise.CYCLES_BENCH.read_text()
    save = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert " v(xdut.on)" in save
    partial = tmp_path / "noise_cycles.sp"
    partial.write_text(deck.replace(save, save.replace(" v(xdut.on)", "")))
    monkeypatch.setattr(noise, "CYCLES_BENCH", partial)
    with pytest.raises(SpiceError, match="xdut.on is not available"):
        noise.run_cycles(tt_target(tmp_path / "runs"), noise.START_PS, 3)


# whole runs that fail print no figure

class CannedTarget:
    """Answers each bench with fixed figures."""

    def __init__(self, answers):
        self.answers = answers
        self.runs = 0

    def run(self, bench, params, expect=(), may_fail=()):
        self.runs += 1
        figures = self.answers[Path(bench).name](params)
        missing = [name for name in expect if name not in figures]
        if missing:
            raise SpiceError(f"figures {', '.join(missing)} were not printed")
        return figures


def cycles_answer(slope_v_per_ps, spread_v=1e-3):
    """Differentials that grow with the skew by `slope_v_per_ps`, with an alternating spread
    in runs with noise; the flip is at -5 ps at the source."""

    def answer(params):
        at = float(params["at"].removesuffix("p"))
        cycles = params["cycles"]
        spread = spread_v if params["noise_rms"] > 0 else 0.0
        figures = {"vdd_level": [1.2], "skew": [(at + 3.0) * 1e-12] * cycles}
        for time in noise.TIMES_PS:
            figures[f"diff_{time}"] = [slope_v_per_ps * (at + 5.0) + spread * (-1) ** cycle for cycle in range(cycles)]
        return figures

    return answer


def canned_measure(answers):
    def measure(target):
        return noise.measure(CannedTarget(answers))

    return measure


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.deck_header())
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(SCHEMATIC), "SIGNOFF_DIR": str(tmp_path / "runs")}


@pytest.fixture
def fixed_level(monkeypatch):
    monkeypatch.setattr(noise, "flip_level", lambda target: (LEVEL_V, None))


@pytest.mark.parametrize("case", ["garbled_noise.sp", "missing_noise.sp"])
def test_garbled_or_missing_noise_output_fails(tmp_path, monkeypatch, capsys, fixed_level, case):
    monkeypatch.setattr(noise, "NOISE_BENCH", CASES / case)
    status = command.main("noise", noise.measure, argv=[], environ=signoff_environment(tmp_path))
    assert status == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("slope", [0.0, -0.02])
def test_flat_or_falling_sensitivity_fails_the_run(tmp_path, capsys, fixed_level, slope):
    status = command.main("noise", canned_measure(canned_answers(slope)), argv=[], environ=signoff_environment(tmp_path))
    assert status == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "does not grow with skew" in printed.err


def canned_answers(slope, spread=1e-3):
    spectrum = noise.input_spectrum(noise.read_noise(noise_figures()))
    return {
        "noise.sp": lambda params: noise_figures(),
        "noise_check.sp": lambda params: {
            "filter_low_hz": [1e9],
            "filter_high_hz": [3e9],
            "band_rms": [noise.filtered_rms(spectrum, 1e9, 3e9)],
        },
        "noise_cycles.sp": cycles_answer(slope, spread),
    }


def test_canned_run_gives_figures(tmp_path, capsys, fixed_level):
    status = command.main("noise", canned_measure(canned_answers(0.02)), argv=[], environ=signoff_environment(tmp_path))
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    sigma = noise.detrended_sigma([1e-3 * (-1) ** cycle for cycle in range(noise.MEASURED_CYCLES)])
    assert float(figures["time_noise_ps"]) == pytest.approx(sigma / 0.02, rel=1e-5)
    assert float(figures["sensitivity_mv_per_ps"]) == pytest.approx(20.0)
    assert float(figures["flip_skew_ps"]) == pytest.approx(-2.0)
    assert float(figures["trnoise_check_ratio"]) == pytest.approx(1.0)
    paths = noise.read_noise(noise_figures())
    ref, clk = (noise.path_density(paths[path]) for path in ("ref", "clk"))
    assert float(figures["ref_noise_nv"]) == pytest.approx(math.sqrt(ref) * 1e9, rel=1e-5)
    assert float(figures["input_noise_nv"]) == pytest.approx(math.sqrt(ref + clk) * 1e9, rel=1e-5)
    assert float(figures["ref_gain"]) == pytest.approx(15.0)


def test_run_without_spread_fails(tmp_path, capsys, fixed_level):
    answers = canned_answers(0.02, spread=0.0)
    status = command.main("noise", canned_measure(answers), argv=[], environ=signoff_environment(tmp_path))
    assert status == 1
    assert "=" not in capsys.readouterr().out

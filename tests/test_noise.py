import math
from pathlib import Path

import pytest

from enatune import command, kit, noise
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "designs" / "bbpd" / "bbpd.spice"
CASES = Path(__file__).parent / "cases" / "noise"

# a static reference level near the schematic's balance level
LEVEL_V = 1.1


def tt_target(folder):
    return command.Target(netlist=SCHEMATIC, folder=folder, corner={"process": "tt", "temp": 27, "vdd": 1.2})


def noise_figures(**changes):
    figures = {
        "pair_current_p": [2.3e-4],
        "pair_current_q": [2.2e-4],
        "band_low_hz": [1e9],
        "band_high_hz": [2e10],
        "band_noise": [7.5e-4],
        "spectrum_frequency": [1e8, 1e9, 1e10, 1e11, 1e12],
        "spectrum_density": [2e-8, 5.5e-9, 5.2e-9, 8e-9, 3e-8],
    }
    figures.update(changes)
    return figures


def probe(at, skew, **values):
    return {"at": at, "skew": skew, "values": {time: values.get(f"d{time}", 0.0) for time in noise.TIMES_PS}}


# trnoise against .noise, on the schematic

@pytest.fixture(scope="module")
def static_noise(tmp_path_factory):
    target = tt_target(tmp_path_factory.mktemp("noise"))
    figures = target.run(noise.NOISE_BENCH, {"ref_level": LEVEL_V})
    band, band_noise, spectrum = noise.read_noise(figures)
    return target, band, band_noise, spectrum


def test_noise_analysis_gives_input_pair_noise(static_noise):
    _, band, band_noise, spectrum = static_noise
    density = math.sqrt(noise.band_density(band, band_noise))
    assert 1e-9 < density < 3e-8
    assert all(value > 0 for _, value in spectrum)


def test_trnoise_setting_matches_noise(static_noise):
    target, band, band_noise, spectrum = static_noise
    setting = noise.trnoise_rms(noise.band_density(band, band_noise))
    ratio = noise.check_trnoise(target, spectrum, setting)
    assert 0.8 < ratio < 1.2


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_trnoise_setting_off_by_two_fails(static_noise, factor):
    target, band, band_noise, spectrum = static_noise
    setting = noise.trnoise_rms(noise.band_density(band, band_noise))
    with pytest.raises(SpiceError, match="trnoise source gives"):
        noise.check_trnoise(target, spectrum, factor * setting)


# trnoise setting and check filter

def test_trnoise_rms_carries_the_density():
    rms = noise.trnoise_rms(2.7e-17, 5e-12)
    assert 2 * rms**2 * 5e-12 == pytest.approx(2.7e-17)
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
    band, band_noise, spectrum = noise.read_noise(noise_figures())
    assert band == (1e9, 2e10)
    assert band_noise == 7.5e-4
    assert spectrum[1] == (1e9, 5.5e-9)


@pytest.mark.parametrize(
    "changes",
    [
        {"band_noise": [0.0]},
        {"band_noise": []},
        {"pair_current_q": [0.0]},
        {"band_low_hz": [2e10], "band_high_hz": [1e9]},
        {"spectrum_density": [2e-8, 5.5e-9, 5.2e-9, 8e-9]},
        {"spectrum_frequency": [1e8, 1e10, 1e9, 1e11, 1e12]},
        {"spectrum_density": [2e-8, 5.5e-9, 0.0, 8e-9, 3e-8]},
    ],
)
def test_read_noise_rejects_bad_figures(changes):
    with pytest.raises(SpiceError):
        noise.read_noise(noise_figures(**changes))


def test_read_noise_rejects_missing_figure():
    figures = noise_figures()
    del figures["spectrum_density"]
    with pytest.raises(SpiceError, match="spectrum_density"):
        noise.read_noise(figures)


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
    spectrum = list(zip(noise_figures()["spectrum_frequency"], noise_figures()["spectrum_density"]))
    return {
        "noise.sp": lambda params: noise_figures(),
        "noise_check.sp": lambda params: {
            "filter_low_hz": [2e9],
            "filter_high_hz": [1e10],
            "band_rms": [noise.filtered_rms(spectrum, 2e9, 1e10)],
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


def test_run_without_spread_fails(tmp_path, capsys, fixed_level):
    answers = canned_answers(0.02, spread=0.0)
    status = command.main("noise", canned_measure(answers), argv=[], environ=signoff_environment(tmp_path))
    assert status == 1
    assert "=" not in capsys.readouterr().out

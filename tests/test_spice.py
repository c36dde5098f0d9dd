from pathlib import Path

import pytest

from enatune import spice
from enatune.kit import KitError
from enatune.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "spice"
INVERTER = CASES / "inverter.spice"
BENCH = CASES / "inverter_bench.sp"
LIMITS = Path(__file__).parent.parent / "signoff" / "bbpd.limits.toml"


def deck(name):
    return (CASES / f"{name}.sp").read_text()


def run_case(name, folder, **options):
    return spice.run_deck(deck(name), folder / name, name=name, **options)


# figure lines

def test_parse_figures_keeps_repeats_in_order():
    text = "clk_to_q_ps = 101.5\nenergy_fj = 40\nclk_to_q_ps = 99.25\n"
    figures = spice.parse_figures(text, "tcq.log")
    assert list(figures) == ["clk_to_q_ps", "energy_fj"]
    assert figures["clk_to_q_ps"] == [101.5, 99.25]
    reverse = spice.parse_figures("clk_to_q_ps = 99.25\nclk_to_q_ps = 101.5\n", "tcq.log")
    assert reverse["clk_to_q_ps"] == [99.25, 101.5]


def test_parse_figures_reads_measure_lines():
    text = (
        "tcq                 = -9.160000e-10 targ=  1.024103e-09 trig=  1.015000e-09\n"
        "vpeak               =  1.200000e+00 at=  3.029500e-09\n"
        "vavg                =  9.000000e-01 from=  1.000000e-09 to=  9.056000e-09\n"
        "v(mid) = 9.000000e-01\n"
    )
    figures = spice.parse_figures(text, "meas.log")
    assert figures == {"tcq": [-9.16e-10], "vpeak": [1.2], "vavg": [0.9], "v(mid)": [0.9]}


def test_parse_figures_skips_ngspice_report_lines():
    text = (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "Reference value :  1.00000e-09\n"
        "No. of Data Rows : 59\n"
        "Total analysis time (seconds) = 0.0379877\n"
        "Stack = 0 bytes.\n"
        "Maximum ngspice program size =   23.582 MB.\n"
        "vsup#branch                       -0.000400338\n"
    )
    assert spice.parse_figures(text, "run.log") == {}


@pytest.mark.parametrize(
    "line", ["gain = abc", "gain = nan", "gain = -inf", "gain = 1e999", "gain = ", "gain = 3 dB", "gain = 1,2"]
)
def test_parse_figures_refuses_garbled_line(line):
    with pytest.raises(SpiceError, match=r"amp\.log:2: .*not a finite number"):
        spice.parse_figures(f"offset = 1\n{line}\n", "amp.log")


def test_error_lines_pass_recovered_stepping():
    text = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nvmid = 0.9\n"
    assert spice.error_lines(text) == []
    assert spice.error_lines("DC solution failed -\n") == ["DC solution failed -"]


# runs

def test_run_deck_reads_figures(tmp_path):
    figures = run_case("divider", tmp_path, expect=("vmid", "current_ua"))
    assert figures["vmid"] == [pytest.approx(0.9)]
    assert figures["current_ua"] == [pytest.approx(300.0)]
    folder = tmp_path / "divider"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "divider.log").is_file()


def test_run_deck_reads_measures(tmp_path):
    figures = run_case("rc_step", tmp_path, expect=("delay", "vpeak"))
    assert figures["delay"][0] == pytest.approx(9.1e-12, rel=0.01, abs=0)
    assert figures["vpeak"] == [pytest.approx(1.2)]


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"figures gain were not printed \(deck .*divider\.sp, log .*divider\.log\)"):
        run_case("divider", tmp_path, expect=("vmid", "gain"))


@pytest.mark.parametrize("name", ["garbled_text", "garbled_nan"])
def test_garbled_figure_fails(tmp_path, name):
    with pytest.raises(SpiceError, match=rf"garbled output .*{name}\.log:\d+: .*'gain = "):
        run_case(name, tmp_path)


@pytest.mark.parametrize(
    "name, line", [("unknown_model", "unknown subckt"), ("syntax_error", "could not find a valid modelname")]
)
def test_ngspice_error_fails(tmp_path, name, line):
    with pytest.raises(SpiceError) as caught:
        run_case(name, tmp_path)
    message = str(caught.value)
    assert str(tmp_path / name / f"{name}.sp") in message
    assert str(tmp_path / name / f"{name}.log") in message
    assert line in message


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"exit status 0\n.*measure\s+overshoot"):
        run_case("failed_meas", tmp_path)


def test_failed_measure_allowed_by_name(tmp_path):
    figures = run_case("failed_meas", tmp_path, may_fail=("overshoot",))
    assert list(figures) == ["delay"]


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SpiceError, match="exit status 3"):
        run_case("exit_status", tmp_path, expect=("v(vdd)",))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="could not be started"):
        run_case("divider", tmp_path)


def test_run_deck_refuses_other_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        spice.run_deck(deck("divider"), tmp_path, kit="nokit")


# benches

def test_bench_deck_order():
    text = spice.bench_deck(BENCH, [INVERTER], process="ss", temp=-40, vdd=1.0, seed=5, params={"skew": 5e-12})
    lines = text.splitlines()
    assert lines[0] == "inverter output levels"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2].endswith("cornerRES.lib res_typ")
    assert lines[3].endswith("cornerCAP.lib cap_typ")
    assert lines[4:8] == [".temp -40", ".param vdd=1", ".option seed=5", ".param skew=5e-12"]
    assert lines[8] == f".include {INVERTER.resolve()}"
    assert lines[9] == "xhigh 0 out_high vdd 0 inv"


def test_bench_default_clashing_with_parameter_refused(tmp_path):
    bench = tmp_path / "own_default.sp"
    bench.write_text(BENCH.read_text().replace("vsup vdd", ".param rise=1p SKEW = 0\nvsup vdd"))
    with pytest.raises(SpiceError, match=r"own_default\.sp:\d+: the bench sets skew"):
        spice.bench_deck(bench, [INVERTER], params={"skew": 5e-12})


@pytest.mark.parametrize("name", ["bench_with_lib", "bench_with_include"])
def test_bench_with_own_models_refused(name):
    with pytest.raises(SpiceError, match=rf"{name}\.sp:2: a bench takes no models or cells"):
        spice.bench_deck(CASES / f"{name}.sp", [INVERTER])


def test_bench_without_supply_parameter_refused():
    with pytest.raises(SpiceError, match=r"not fed from \{vdd\}"):
        spice.bench_deck(CASES / "bench_fixed_supply.sp", [INVERTER])


def test_bench_with_own_supply_refused(tmp_path):
    bench = tmp_path / "own_supply.sp"
    bench.write_text(BENCH.read_text().replace("vsup vdd", ".param vdd=1.3\nvsup vdd"))
    with pytest.raises(SpiceError, match=r"own_supply\.sp:4: a bench takes its supply from the corner"):
        spice.bench_deck(bench, [INVERTER])


def test_mismatch_without_seed_refused():
    with pytest.raises(SpiceError, match="fixed seed"):
        spice.bench_deck(BENCH, [INVERTER], mismatch=True)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.bench_deck(BENCH, [tmp_path / "none.spice"])


def test_run_bench_follows_supply(tmp_path):
    figures = spice.run_bench(BENCH, [INVERTER], tmp_path, expect=("out_high", "out_low_mv"), process="ss", vdd=1.0)
    assert figures["out_high"] == [pytest.approx(1.0, abs=1e-3)]
    assert 0 <= figures["out_low_mv"][0] < 1.0


# parallel runs

def test_run_parallel(tmp_path):
    jobs = [("rc", deck("rc_step"), ("delay",)), ("divider", deck("divider"), ("vmid",))]
    results = spice.run_parallel(jobs, tmp_path, workers=2)
    assert list(results[0]) == ["delay", "vpeak"]
    assert results[1]["vmid"] == [pytest.approx(0.9)]
    assert (tmp_path / "rc" / "rc.log").is_file()
    assert (tmp_path / "divider" / "divider.log").is_file()


def test_run_parallel_names_failed_job(tmp_path):
    jobs = [("bad_model", deck("unknown_model"), ()), ("good", deck("divider"), ("vmid",))]
    with pytest.raises(SpiceError, match="1 of 2 jobs failed") as caught:
        spice.run_parallel(jobs, tmp_path, workers=2)
    assert "bad_model: ngspice run failed" in str(caught.value)
    assert "good:" not in str(caught.value)
    assert (tmp_path / "good" / "good.log").is_file()


def test_run_parallel_refuses_repeated_job_name(tmp_path):
    jobs = [("a", deck("divider"), ()), ("a", deck("divider"), ())]
    with pytest.raises(ValueError, match="more than once"):
        spice.run_parallel(jobs, tmp_path, workers=2)


# corners

def write_limits(folder, text):
    path = folder / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n' + text)
    return path


def test_corners_of_bbpd():
    found = spice.corners(LIMITS)
    assert [corner["name"] for corner in found] == [
        "tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"
    ]
    assert found[3] == {"name": "ss_cold", "process": "ss", "temp": -40.0, "vdd": 1.2}


def test_corners_missing_key(tmp_path):
    path = write_limits(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(SpiceError, match="corner 1 has no temp"):
        spice.corners(path)


def test_corners_unknown_key(tmp_path):
    path = write_limits(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "wcs"\n')
    with pytest.raises(SpiceError, match="sets res"):
        spice.corners(path)


def test_corners_none(tmp_path):
    with pytest.raises(SpiceError, match="no \\[\\[corner\\]\\]"):
        spice.corners(write_limits(tmp_path, ""))


def test_corners_other_kit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(KitError, match="nokit"):
        spice.corners(path)


# defaults of a bench's own .param lines

def test_bench_default_is_replaced_on_its_own_line():
    lines = ["title", ".param period=1n clk_ramp=50p", ".param skew_centre=0", "VDD vdd 0 {vdd}"]
    changed = spice.bench_defaults(lines, {"skew_centre": 2e-12}, "bench.sp")
    assert changed[2] == ".param skew_centre=2e-12"
    assert changed[1] == lines[1]


@pytest.mark.parametrize("lines, message", [
    (["title", ".param period=1n"], "on 0 .param lines"),
    (["title", ".param skew_centre=0", ".param skew_centre=1p"], "on 2 .param lines"),
])
def test_bench_default_that_is_missing_or_set_twice_fails(lines, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.bench_defaults(lines, {"skew_centre": 2e-12}, "bench.sp")

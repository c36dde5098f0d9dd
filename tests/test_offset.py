import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from enatune import command, offset, spice
from enatune.command import Target
from enatune.search import FlipError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "designs" / "bbpd" / "bbpd.spice"
CASES = Path(__file__).parent / "cases"
TT = {"process": "tt", "temp": 27, "vdd": 1.2}


def figures(**values):
    base = {name: [0.0] for name in offset.figure_names()}
    base.update(
        vdd_level=[1.2],
        forced_early=[1.19],
        forced_late=[1.19],
        after_early_early=[1.19],
        after_early_late=[0.01],
        after_late_early=[0.01],
        after_late_late=[1.19],
    )
    base.update({name: [value] for name, value in values.items()})
    return base


# reading one run

def test_decisions_in_both_orders():
    probes = offset.read_probe(figures(), {"after_early": -1.0, "after_late": 1.0})
    assert probes["after_early"].high is False
    assert probes["after_late"].high is True


@pytest.mark.parametrize("name", ["forced_early", "forced_late"])
def test_forced_decision_just_short_of_its_level_fails(name):
    with pytest.raises(FlipError, match="did not take"):
        offset.read_probe(figures(**{name: 0.9 * 1.2 - 1e-3}), {"after_early": 0.0, "after_late": 0.0})


def test_outputs_less_than_half_the_supply_apart_fail():
    with pytest.raises(FlipError, match="not a decision"):
        offset.read_probe(figures(after_early_early=0.9, after_early_late=0.301), {"after_early": 0.0})
    probes = offset.read_probe(figures(after_early_early=0.9, after_early_late=0.299), {"after_early": 0.0})
    assert probes["after_early"].high is False


def test_straighten_is_odd_and_bounded():
    assert offset.straighten(0.3, 1.2) == pytest.approx(math.atanh(0.25))
    assert offset.straighten(-0.3, 1.2) == pytest.approx(-math.atanh(0.25))
    assert math.isfinite(offset.straighten(1.3, 1.2))
    assert offset.straighten(1.3, 1.2) > offset.straighten(1.19, 1.2)


def test_reference_still_moving_fails(monkeypatch, tmp_path):
    target = Target(netlist=SCHEMATIC, folder=tmp_path, corner=TT)
    monkeypatch.setattr(Target, "run", lambda self, *a, **k: {"vref_start": [1.0810], "vref_before": [1.0800 - 1e-6]})
    with pytest.raises(FlipError, match="moved 1.00 mV"):
        offset.settled_reference(target, offset.SETTLE)
    target.shared.clear()
    monkeypatch.setattr(Target, "run", lambda self, *a, **k: {"vref_start": [1.0810], "vref_before": [1.0800 + 1e-6]})
    assert offset.settled_reference(target, offset.SETTLE) == pytest.approx(1.0810)


def test_reference_without_settle_run_starts_low(monkeypatch, tmp_path):
    target = Target(netlist=SCHEMATIC, folder=tmp_path, corner=TT)
    monkeypatch.setattr(Target, "run", lambda self, *a, **k: pytest.fail("no settle run is expected"))
    assert offset.settled_reference(target) == offset.VREF_START == 0.0


# the command

def run_offset(argv, capsys):
    status = command.main("offset", offset.measure, argv=argv, environ={})
    return status, capsys.readouterr()


def test_garbled_bench_output_exits_without_figures(monkeypatch, capsys):
    monkeypatch.setattr(offset, "BENCH", CASES / "offset" / "garbled.sp")
    status, output = run_offset([str(SCHEMATIC), "--corner", "tt"], capsys)
    assert status == 1
    assert output.out == ""
    assert "garbled" in output.err or "not printed" in output.err


def test_stuck_cell_exits_without_figures(capsys):
    status, output = run_offset([str(CASES / "benches" / "stuck_bbpd.spice"), "--corner", "tt"], capsys)
    assert status == 1
    assert output.out == ""


# the offset's sign, checked with REF 10 ps early and 10 ps late against the reported flip

@pytest.fixture(scope="module")
def schematic_flip(tmp_path_factory):
    target = Target(netlist=SCHEMATIC, folder=tmp_path_factory.mktemp("offset"), corner=TT)
    found = dict(offset.measure(target, centre=-16.0))
    return target, found


def test_ref_ten_ps_early_gives_early_and_late_gives_late(schematic_flip):
    target, found = schematic_flip
    reported = {history: found[f"time_offset_{history}_ps"] for history in offset.HISTORIES}

    # the schematic's flip lies some 15 ps before the clock, so a swapped sign would move the
    # probes 30 ps away from it and both would come out LATE
    assert reported["after_early"] < -5

    # the source leads the pin by about 1.6 ps on the schematic; the pin skew is read back
    lead = 1.6
    for shift, expected in ((-10.0, False), (10.0, True)):
        points = {history: reported[history] - lead + shift for history in offset.HISTORIES}
        params = {f"{history.removeprefix('after_')}_at": f"{x:.6f}p" for history, x in points.items()}
        params["vref_start"] = offset.settled_reference(target)
        params["late_probe"] = 1
        probes = offset.read_probe(target.run(offset.BENCH, params, expect=offset.figure_names()), points)
        for history, probe in probes.items():
            assert probe.extra["pin_skew_ps"] == pytest.approx(reported[history] + shift, abs=1.0)
            assert probe.high is expected, f"{history} with REF {shift:+.0f} ps from the flip"


def test_search_fits_in_eight_runs(schematic_flip):
    _, found = schematic_flip
    assert found["offset_runs"] <= 8


# samples bracketed from the nominal flip of their corner

LAG_PS = 2.0


@dataclass
class LatchTarget(Target):
    """A stand-in for the testbench: each history's differential grows as gain * (x - flip) *
    exp(t / tau) from its flip at the source, the nominal flips without a seed, whose run
    fail_at fails. Above the flip of the history after EARLY lies an undecided window, in which
    the decision stays EARLY."""

    nominal: dict = None
    sample: dict = None
    fail_at: int = 0
    undecided: float = 0.0
    late_probes: list = field(default_factory=list)

    def run(self, bench, params, expect=(), may_fail=()):
        self.runs += 1
        if self.seed is None and self.runs == self.fail_at:
            raise FlipError("after_early: EARLY at 0.600 V and LATE at 0.600 V are not a decision")
        flips = self.nominal if self.seed is None else self.sample
        values = {"vdd_level": [1.2]}
        self.late_probes.append(params["late_probe"])
        for history in offset.HISTORIES if params["late_probe"] else ("after_early",):
            x = float(params[f"{history.removeprefix('after_')}_at"].rstrip("p"))
            difference = x - flips[history]
            late = difference > (self.undecided if history == "after_early" else 0.0)
            values[f"forced_{history.removeprefix('after_')}"] = [1.19]
            values[f"{history}_skew"] = [(x + LAG_PS) * 1e-12]
            values[f"{history}_early"] = [0.01 if late else 1.19]
            values[f"{history}_late"] = [1.19 if late else 0.01]
            for time in offset.TIMES_PS:
                values[f"{history}_diff_{time}"] = [1.2 * math.tanh(0.01 * difference * math.exp(time / 60.0) / 1.2)]
        missing = [name for name in expect if name not in values]
        assert not missing, missing
        return values


def latch_target(folder, nominal, sample=None, seed=None, **settings):
    return LatchTarget(netlist=SCHEMATIC, folder=folder, label="tt", conditions=dict(TT), seed=seed,
                       nominal=nominal, sample=sample, **settings)


NOMINAL_FLIPS = {"after_early": -2.4, "after_late": -3.1}


def test_sample_starts_about_the_nominal_flip_and_shares_it(tmp_path):
    store = tmp_path / "nominal"
    first = latch_target(tmp_path / "1", NOMINAL_FLIPS, {"after_early": 1.0, "after_late": 0.2}, seed=1)
    found = dict(offset.measure(first, store=store))
    assert found["time_offset_after_early_ps"] == pytest.approx(1.0 + LAG_PS, abs=0.02)
    assert found["time_offset_after_late_ps"] == pytest.approx(0.2 + LAG_PS, abs=0.02)
    assert found["offset_nominal_runs"] > 0
    assert found["offset_runs"] < 6

    # the second sample reads the record and starts its bracket about the nominal flips
    second = latch_target(tmp_path / "2", NOMINAL_FLIPS, {"after_early": -7.0, "after_late": -9.5}, seed=2)
    found = dict(offset.measure(second, store=store))
    assert found["offset_nominal_runs"] == 0
    assert found["time_offset_after_early_ps"] == pytest.approx(-7.0 + LAG_PS, abs=0.02)
    assert found["time_offset_after_late_ps"] == pytest.approx(-9.5 + LAG_PS, abs=0.02)
    record = json.loads(next(store.glob("*.json")).read_text())
    assert record["flips"] == pytest.approx(NOMINAL_FLIPS, abs=0.02)


@pytest.mark.parametrize("shift, steps_out", [(offset.SAMPLE_HALF_PS - 0.01, False), (offset.SAMPLE_HALF_PS + 0.01, True)])
def test_sample_flip_just_inside_and_just_outside_its_starting_bracket(tmp_path, shift, steps_out):
    sample = {history: x + shift for history, x in NOMINAL_FLIPS.items()}
    target = latch_target(tmp_path, NOMINAL_FLIPS, sample, seed=3)
    calls = []
    original = target.run

    def recording(bench, params, **keywords):
        calls.append(float(params["early_at"].rstrip("p")))
        return original(bench, params, **keywords)

    target.run = recording
    found = dict(offset.measure(target, store=tmp_path / "nominal"))
    assert found["time_offset_after_early_ps"] == pytest.approx(sample["after_early"] + LAG_PS, abs=0.02)
    own = calls[-int(found["offset_runs"]):]
    assert own[:2] == pytest.approx([NOMINAL_FLIPS["after_early"] - offset.SAMPLE_HALF_PS,
                                     NOMINAL_FLIPS["after_early"] + offset.SAMPLE_HALF_PS], abs=1e-6)
    stepped = [x for x in own if x > NOMINAL_FLIPS["after_early"] + offset.SAMPLE_HALF_PS + 1e-6]
    assert bool(stepped) is steps_out


@pytest.mark.parametrize("sample", [{"after_early": 0.5, "after_late": 9.0}, {"after_early": 9.0, "after_late": 0.5}])
def test_histories_with_unequal_flips_in_both_orders(tmp_path, sample):
    target = latch_target(tmp_path, NOMINAL_FLIPS, sample, seed=4)
    found = dict(offset.measure(target, store=tmp_path / "nominal"))
    assert found["time_offset_after_early_ps"] == pytest.approx(sample["after_early"] + LAG_PS, abs=0.02)
    assert found["time_offset_after_late_ps"] == pytest.approx(sample["after_late"] + LAG_PS, abs=0.02)
    assert found["time_offset_ps"] == pytest.approx(sum(sample.values()) / 2 + LAG_PS, abs=0.02)


def test_bracket_that_cannot_close_names_the_sample_and_prints_no_skew(tmp_path, monkeypatch, capsys):
    # the sample's flip lies beyond the outer window about the nominal flip
    sample = {"after_early": NOMINAL_FLIPS["after_early"] + offset.WINDOW_PS + 1.0, "after_late": -3.0}
    target = latch_target(tmp_path, NOMINAL_FLIPS, sample, seed=17)
    monkeypatch.setattr(command, "from_environment", lambda environ: target)
    monkeypatch.setattr(offset, "NOMINAL", tmp_path / "nominal")
    status = command.main("offset", offset.measure, argv=[], environ={})
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert "sample 17 at tt: after_early: no flip between" in output.err


def test_nominal_search_that_fails_after_bracketing_places_the_samples(tmp_path):
    store = tmp_path / "nominal"
    sample = {"after_early": -1.0, "after_late": -2.0}
    # the nominal search's fifth run fails, after both flips are bracketed
    target = latch_target(tmp_path, NOMINAL_FLIPS, sample, seed=5, fail_at=5)
    found = dict(offset.measure(target, store=store))
    record = json.loads(next(store.glob("*.json")).read_text())
    assert "not a decision" in record["reason"]
    for history, x in NOMINAL_FLIPS.items():
        assert abs(record["flips"][history] - x) < 6.0
    assert found["time_offset_after_early_ps"] == pytest.approx(-1.0 + LAG_PS, abs=0.02)


def test_nominal_search_without_a_bracket_leaves_the_window(tmp_path):
    store = tmp_path / "nominal"
    # the nominal flip lies outside the window, so the samples search the window itself
    nominal = {"after_early": 30.0, "after_late": 30.0}
    sample = {"after_early": 4.0, "after_late": 3.0}
    target = latch_target(tmp_path, nominal, sample, seed=6)
    found = dict(offset.measure(target, store=store))
    record = json.loads(next(store.glob("*.json")).read_text())
    assert record["flips"] is None and "no flip between" in record["reason"]
    assert found["time_offset_after_early_ps"] == pytest.approx(4.0 + LAG_PS, abs=0.02)


@pytest.mark.parametrize("text", ["", "{", "[1]", '{"flips": {"after_early": 1.0}, "reason": ""}',
                                  '{"flips": {"after_early": "nan", "after_late": 1.0}, "reason": ""}',
                                  '{"reason": ""}'])
def test_garbled_nominal_record_fails(tmp_path, text):
    store = tmp_path / "nominal"
    offset.measure(latch_target(tmp_path / "first", NOMINAL_FLIPS, NOMINAL_FLIPS, seed=7), store=store)
    (record,) = store.glob("*.json")
    record.write_text(text)
    with pytest.raises(FlipError, match="nominal flip record"):
        offset.measure(latch_target(tmp_path / "second", NOMINAL_FLIPS, NOMINAL_FLIPS, seed=8), store=store)


def test_sample_without_corner_conditions_fails(tmp_path):
    target = latch_target(tmp_path, NOMINAL_FLIPS, NOMINAL_FLIPS, seed=8)
    target.conditions = {}
    with pytest.raises(FlipError, match="no corner conditions"):
        offset.measure(target, store=tmp_path / "nominal")


def test_run_ends_after_edge_b_once_only_the_early_history_is_searched(tmp_path):
    # the undecided window above the early flip keeps that search going after the late one ends
    target = latch_target(tmp_path, {"after_early": 3.3, "after_late": -4.1}, undecided=0.6)
    found = dict(offset.measure(target))
    late_runs = target.late_probes.index(0)
    assert late_runs >= 4 and set(target.late_probes[late_runs:]) == {0}
    assert found["time_offset_after_early_ps"] == pytest.approx(3.3 + 0.6 + LAG_PS, abs=0.1)
    assert found["time_offset_after_late_ps"] == pytest.approx(-4.1 + LAG_PS, abs=0.02)


# the solver and the early end of a run, against the default solver and the full run

CORNERS = {corner["name"]: corner for corner in spice.corners(command.LIMITS)}


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_klu_and_early_end_give_the_same_flip_at_every_corner(tmp_path, name):
    corner = {key: CORNERS[name][key] for key in ("process", "temp", "vdd")}
    sparse = tmp_path / "offset_sparse.sp"
    text = offset.BENCH.read_text()
    assert text.count(".options klu\n") == 1
    sparse.write_text(text.replace(".options klu\n", ""))

    found = {}
    for bench in (offset.BENCH, sparse):
        target = Target(netlist=SCHEMATIC, folder=tmp_path / bench.stem, corner=corner)
        found[bench.stem] = dict(offset.measure(target, bench=bench))
    for history in offset.HISTORIES:
        figure = f"time_offset_{history}_ps"
        assert found["offset"][figure] == pytest.approx(found["offset_sparse"][figure], abs=offset.RESOLUTION_PS)

    # a run that ends after edge B reads edge B exactly as the full run does
    target = Target(netlist=SCHEMATIC, folder=tmp_path / "ends", corner=corner)
    at = f"{found['offset']['time_offset_after_early_ps'] - 2.0:.6f}p"
    runs = {}
    for late_probe in (0, 1):
        params = {"early_at": at, "late_at": at, "vref_start": 0, "late_probe": late_probe}
        runs[late_probe] = target.run(offset.BENCH, params, expect=offset.figure_names(("after_early",)))
    for figure in offset.figure_names(("after_early",)):
        assert runs[0][figure] == pytest.approx(runs[1][figure], rel=1e-9, abs=1e-12), figure
    assert "after_late_skew" not in runs[0] and "after_late_skew" in runs[1]


# what signoff tells a command bench

SIGNOFF = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "ss_cold",
           "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": "17"}


def test_signoff_corner_and_seed_are_read():
    target = command.from_environment(SIGNOFF)
    assert target.label == "ss_cold" and target.seed == 17
    assert target.conditions == {"process": "ss", "temp": -40.0, "vdd": 1.2}
    assert command.from_environment(dict(SIGNOFF, SIGNOFF_SEED="")).seed is None


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_TEMP": ""}, "but not the rest"),
    ({"SIGNOFF_TEMP": "cold"}, "cannot be read"),
    ({"SIGNOFF_SEED": "x"}, "cannot be read"),
])
def test_partial_or_garbled_signoff_settings_fail(change, message):
    with pytest.raises(command.SpiceError, match=message):
        command.from_environment(dict(SIGNOFF, **change))

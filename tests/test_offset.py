import math
from pathlib import Path

import pytest

from enatune import command, offset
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
        probes = offset.read_probe(target.run(offset.BENCH, params, expect=offset.figure_names()), points)
        for history, probe in probes.items():
            assert probe.extra["pin_skew_ps"] == pytest.approx(reported[history] + shift, abs=1.0)
            assert probe.high is expected, f"{history} with REF {shift:+.0f} ps from the flip"


def test_search_fits_in_eight_runs(schematic_flip):
    _, found = schematic_flip
    assert found["offset_runs"] <= 8

import concurrent.futures
import csv
import sys
from pathlib import Path

import pytest

from enatune import command, offset, spice
from enatune.search import FlipError
from enatune.spice import SpiceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "frontend_kickback"
sys.path.insert(0, str(ROOT / "studies" / "frontend"))

import study  # noqa: E402

TT = {"process": "tt", "temp": 27.0, "vdd": 1.2}
CORNERS = {corner["name"]: corner for corner in spice.corners(command.LIMITS)}


def printed(**changes):
    figures = {"excursion_down": [-0.048], "excursion_up": [0.052], "skew_second": [-10e-12], "skew_third": [-10e-12]}
    figures.update(changes)
    return figures


# figures of one edge run

@pytest.mark.parametrize(
    "down, up, signed",
    [(-0.060, 0.052, -60.0), (-0.048, 0.052, 52.0), (-0.052, 0.048, -52.0), (-0.048, 0.060, 60.0)],
)
def test_larger_excursion_is_kept_with_its_sign(down, up, signed):
    figures = study.edge_figures(printed(excursion_down=[down], excursion_up=[up]))
    assert figures["kickback_edge_signed_mv"] == pytest.approx(signed)
    assert figures["kickback_edge_mv"] == pytest.approx(abs(signed))
    assert figures["down_mv"] == pytest.approx(down * 1e3)
    assert figures["up_mv"] == pytest.approx(up * 1e3)
    assert figures["skews_ps"] == pytest.approx((-10.0, -10.0))


def test_swapped_extremes_fail():
    with pytest.raises(SpiceError, match="lies above"):
        study.edge_figures(printed(excursion_down=[0.052], excursion_up=[-0.048]))


@pytest.mark.parametrize("name", study.EDGE_FIGURES)
def test_missing_figure_fails(name):
    figures = printed()
    del figures[name]
    with pytest.raises(SpiceError, match=name):
        study.edge_figures(figures)


@pytest.mark.parametrize("value", [[float("nan")], [float("inf")], [-0.048, -0.050], []])
def test_garbled_figure_fails(value):
    with pytest.raises(SpiceError, match="excursion_down"):
        study.edge_figures(printed(excursion_down=value))


# placing the pin at the flip skew

class Pin:
    """Stands in for a target: the pin crosses `lag` ps behind the source, and each period reads
    `spread` ps apart."""

    def __init__(self, lag, spread=0.0):
        self.lag, self.spread = lag, spread
        self.runs = 0
        self.shared = {"vref_start": 0.0}
        self.sources = []

    def run(self, bench, params, expect=(), may_fail=()):
        assert bench == study.EDGE_BENCH
        self.runs += 1
        source = float(params["ref_at"].removesuffix("p"))
        self.sources.append(source)
        pin = source + self.lag
        return printed(skew_second=[(pin - self.spread / 2) * 1e-12], skew_third=[(pin + self.spread / 2) * 1e-12])


@pytest.mark.parametrize("lag", [0.19, -0.19])
def test_pin_within_limit_takes_one_run(lag):
    target = Pin(lag)
    study.edge_kickback(target, -10.0)
    assert target.runs == 1


@pytest.mark.parametrize("lag", [0.21, -0.21, 2.4])
def test_pin_past_limit_moves_the_source(lag):
    target = Pin(lag)
    figures = study.edge_kickback(target, -10.0)
    assert target.runs == 2
    assert figures["source_ps"] == pytest.approx(-10.0 - lag)
    assert figures["skews_ps"] == pytest.approx((-10.0, -10.0))


def test_periods_apart_past_limit_fail_after_the_run_limit():
    target = Pin(2.4, spread=0.42)
    with pytest.raises(SpiceError, match="after 3 runs"):
        study.edge_kickback(target, -10.0)
    assert target.runs == study.PLACEMENT_RUNS


def test_periods_apart_within_limit_pass():
    target = Pin(2.4, spread=0.38)
    study.edge_kickback(target, -10.0)
    assert target.runs == 2


# one candidate at one corner, with stand-in runs

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    monkeypatch.setattr(offset, "settled_reference", lambda target, settle=None: 0.0)
    monkeypatch.setattr(study.kickback, "measure", lambda target, settle=None: [("kickback_mv", 2.67), ("kickback_signed_mv", -2.67), ("kickback_level_v", 0.6225)])


def test_stand_in_run_gives_both_figures(stand_in, monkeypatch):
    monkeypatch.setattr(study, "EDGE_BENCH", CASES / "good.sp")
    columns, notes, _ = study.kickback_one("buffer", CORNERS["tt"], -10.0)
    assert columns == {"kickback_held_mv": "2.67", "kickback_edge_mv": "52.00"}
    assert notes == []


@pytest.mark.parametrize("deck, message", [("garbled.sp", "garbled"), ("missing.sp", "skew_third")])
def test_bad_edge_output_leaves_no_figure(stand_in, monkeypatch, deck, message):
    monkeypatch.setattr(study, "EDGE_BENCH", CASES / deck)
    columns, notes, _ = study.kickback_one("buffer", CORNERS["tt"], -10.0)
    assert "kickback_edge_mv" not in columns
    assert columns["kickback_held_mv"] == "2.67"
    assert len(notes) == 1 and notes[0].startswith("kickback edge: ") and message in notes[0]


def test_failed_level_search_leaves_no_figure(stand_in, monkeypatch):
    def no_level(target, settle=None):
        raise FlipError("level: no flip between 400 and 900")

    monkeypatch.setattr(study.kickback, "measure", no_level)
    monkeypatch.setattr(study, "EDGE_BENCH", CASES / "good.sp")
    columns, notes, _ = study.kickback_one("buffer", CORNERS["tt"], -10.0)
    assert columns == {"kickback_edge_mv": "52.00"}
    assert notes == ["kickback held: level: no flip between 400 and 900"]


def test_missing_skew_runs_the_edge_at_zero(stand_in, monkeypatch):
    monkeypatch.setattr(study, "EDGE_BENCH", CASES / "good.sp")
    columns, notes, _ = study.kickback_one("buffer", CORNERS["tt"], None)
    assert "kickback_edge_mv" not in columns
    assert notes[0] == "kickback edge at 0 ps, no flip skew"
    assert "not at 0.00 ps" in notes[1]


# the table

def fake_kickback(name, corner, skew_ps):
    if name == "rc":
        return {}, ["kickback held: the reference source sat elsewhere"], "rc failed"
    return {"kickback_held_mv": "2.67", "kickback_edge_mv": f"{-skew_ps:.2f}"}, [], "buffer"


@pytest.fixture
def table(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "kickback_one", fake_kickback)
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    path = tmp_path / "frontend.csv"
    path.write_text((CASES / "frontend.csv").read_text())
    return path


def rows_of(path):
    return list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))


def test_kickback_only_fills_the_50_ps_rows(table, capsys):
    before = rows_of(table)
    study.kickback_only(table, 1)
    lines = table.read_text().splitlines()
    assert lines[0] == (CASES / "frontend.csv").read_text().splitlines()[0]
    assert lines[1].startswith(study.KICKBACK_COMMAND + " on commit ")
    assert lines[2] == ",".join(study.FIELDS)

    after = rows_of(table)
    assert len(after) == len(before)
    for old, new in zip(before, after):
        assert {field: new[field] for field in old if field != "note"} == {field: value for field, value in old.items() if field != "note"}
    assert [(row["kickback_held_mv"], row["kickback_edge_mv"]) for row in after] == [("2.67", "9.99"), ("", ""), ("", ""), ("", "")]
    assert after[2]["note"] == "the forced LATE decision did not take (LATE at 0.000 V) kickback held: the reference source sat elsewhere"
    assert after[3]["note"] == before[3]["note"]
    assert "resistor has no rows" in capsys.readouterr().err
    assert {row["candidate"] for row in after} == {"buffer", "rc"}


def test_second_pass_replaces_the_first(table):
    study.kickback_only(table, 1)
    first = table.read_text()
    study.kickback_only(table, 1)
    assert table.read_text() == first


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace(",energy_fj,", ","), "columns"),
        (lambda text: text.replace("buffer,tt,tt,27.0,50,", "buffer,tt,tt,27.0,50,-9.99,"), "fields"),
        (lambda text: text.replace(",-9.99,7,", ",-9.9.9,7,"), "not a number"),
        (lambda text: text.replace("rc,ss_hot", "flash,ss_hot"), "no netlist"),
        (lambda text: text.replace("buffer,tt,tt,27.0", "buffer,tt,ss,27.0"), "not the corner's"),
        (lambda text: text.split("\n", 1)[1], "command"),
    ],
)
def test_garbled_table_fails(table, change, message):
    table.write_text(change(table.read_text()))
    before = table.read_text()
    with pytest.raises(SystemExit, match=message):
        study.kickback_only(table, 1)
    assert table.read_text() == before


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot be read"):
        study.kickback_only(tmp_path / "frontend.csv", 1)


# one edge run of the buffer candidate at tt

def test_edge_run_places_the_pin_and_holds_the_ramp_lag(tmp_path):
    target = command.Target(netlist=study.CANDIDATES["buffer"][0], folder=tmp_path, corner=TT)
    figures = study.edge_kickback(target, -9.99)
    assert all(abs(pin + 9.99) <= study.PLACED_PS for pin in figures["skews_ps"])

    # where the pin crosses half the supply on the rising ramp, the source is the lag times
    # the ramp's 14.4 mV/ps above it
    lag = sum(figures["skews_ps"]) / 2 - figures["source_ps"]
    assert 0 < lag < 10
    assert -figures["down_mv"] >= 14.4 * lag * 0.95
    assert figures["kickback_edge_mv"] == pytest.approx(max(-figures["down_mv"], figures["up_mv"]))

import sys
from pathlib import Path

import pytest

from enatune import command, level, offset, spice

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "studies" / "frontend"))

import study  # noqa: E402


def test_sampled_level_sign_and_scale():
    # a flip 27.78 ps earlier with the slower edge is a comparison 1 V above mid-supply
    assert study.PS_PER_V == pytest.approx(27.78, abs=0.01)
    assert study.sampled_level(-27.78, 0.0) == pytest.approx(1.6, abs=1e-3)
    assert study.sampled_level(5.0, 0.0) < 0.6
    assert study.sampled_level(-8.25, -0.40) == pytest.approx(0.6 + 7.85 / 27.78, abs=1e-4)


def test_sampled_level_of_the_static_threshold_matches_its_balance_level(tmp_path, monkeypatch):
    # second simulation: the static threshold compares REF with one level, which the level
    # testbench finds with REF held still; the two runs at 50 and 30 ps must give about the same
    monkeypatch.setattr(study, "BUILD", tmp_path)
    study.write_benches()
    corner = next(corner for corner in spice.corners(command.LIMITS) if corner["name"] == "tt")
    rows = {edge: study.one("static_threshold", corner, edge) for edge in study.EDGES}
    sampled = study.sampled_level(float(rows["50"]["time_offset_ps"]), float(rows["30"]["time_offset_ps"]))

    # the static threshold balances near 1.06 V, above the window that the buffered block needs
    monkeypatch.setattr(level, "WINDOW_MV", (950.0, 1200.0))
    target = command.Target(netlist=study.CANDIDATES["static_threshold"][0], folder=tmp_path / "level", corner={"process": "tt", "temp": 27.0, "vdd": 1.2})
    balance, _ = level.flip_level(target, offset.SETTLE)
    assert (sampled - 0.6) / (balance - 0.6) == pytest.approx(1.0, abs=0.25)

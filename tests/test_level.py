from pathlib import Path

import pytest

from enatune import level, spice
from enatune.offset import VREF_START
from enatune.search import FlipError

SCHEMATIC = Path(__file__).resolve().parent.parent / "designs" / "bbpd" / "bbpd.spice"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.2}


def figures(final, vdd=1.2):
    values = {f"diff_{time}": [final * time / 450] for time in level.TIMES_PS}
    values["vdd_level"] = [vdd]
    return values


def test_high_level_gives_early_and_a_rising_quantity():
    # a high reference gives EARLY, op below on, so the quantity is positive on the high side
    probe = level.read_probe(figures(-0.4), 1100.0)
    assert probe.high is True
    assert all(value < 0.01 or value > 0 for value in probe.values)
    assert probe.values[-1] > 0


def test_low_level_gives_late():
    probe = level.read_probe(figures(0.4), 900.0)
    assert probe.high is False
    assert probe.values[-1] < 0


def test_latch_still_at_balance_fails():
    with pytest.raises(FlipError, match="not left balance"):
        level.read_probe(figures(0.0), 1000.0)


@pytest.mark.parametrize("level_v", [0.60, 0.64])
def test_klu_gives_the_default_solver_figures(tmp_path, level_v):
    deck = level.BENCH.read_text()
    assert ".options klu" in deck.splitlines()
    default = tmp_path / "level.sp"
    default.write_text(deck.replace(".options klu\n", ""))
    params = {"ref_level": level_v, "vref_start": VREF_START}
    runs = [
        spice.run_bench(bench, [SCHEMATIC], tmp_path / name, expect=level.figure_names(), params=params, **TT)
        for name, bench in (("klu", level.BENCH), ("default", default))
    ]
    klu, sparse = (level.read_probe(figures, level_v * 1e3) for figures in runs)
    assert klu.high == sparse.high == (level_v > 0.62)
    assert klu.values == pytest.approx(sparse.values, rel=1e-4, abs=1e-6)

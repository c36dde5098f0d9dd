import pytest

from enatune import level
from enatune.search import FlipError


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

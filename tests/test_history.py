import importlib.util
from pathlib import Path

import pytest

from enatune import spice

ROOT = Path(__file__).resolve().parents[1]
STUCK = ROOT / "tests" / "cases" / "benches" / "stuck_bbpd.spice"


def load_study():
    path = ROOT / "studies" / "history" / "flip_history.py"
    spec = importlib.util.spec_from_file_location("flip_history", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reference_wave_has_each_pulse():
    study = load_study()
    text = study.ref_wave([(1e-9, 2e-9)])
    values = text.split()
    assert len(values) == 2 * 6
    times = [float(value) for value in values[::2]]
    assert times == sorted(times)
    assert abs(times[1] - (1e-9 - study.RAMP / 2)) < 1e-15


def test_forced_decision_that_does_not_take_fails(tmp_path):
    study = load_study()
    with pytest.raises(spice.SpiceError, match="forced late decision did not take"):
        study.early(STUCK, "late", 0.0, tmp_path, "tt", 27)


def test_no_flip_in_the_window_fails(tmp_path):
    study = load_study()
    with pytest.raises(spice.SpiceError, match="no flip between"):
        study.flip(STUCK, "early", tmp_path)

from pathlib import Path

import pytest

from enatune import spice
from enatune.spice import SpiceError

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "sequence.sp"
CASES = Path(__file__).parent / "cases" / "benches"
CORNER = dict(process="tt", temp=27, vdd=1.2)


def test_search_at_edge_two_sets_the_skew_at_edge_five(tmp_path):
    figures = spice.run_bench(
        BENCH, [CASES / "ideal_bbpd.spice"], tmp_path, expect=("sequence_errors", "sequence_cycles"), **CORNER
    )
    assert figures["sequence_errors"] == [0.0]
    assert figures["sequence_cycles"] == [23.0]

    *passes, full = figures["clk_rise"]
    assert passes
    assert passes == pytest.approx([2e-9] * len(passes), rel=0, abs=1e-15)
    assert full == pytest.approx(5e-9, rel=0, abs=1e-15)
    skew = figures["ref_rise_pin"][-1] - full
    assert skew == pytest.approx(10e-12, rel=0, abs=0.1e-12)


# the extra load delays the stand-in's REF pin by 1 ps/fF at edge 5, after the search
def test_load_change_after_the_search_within_the_skew_limit(tmp_path):
    netlists = [CASES / "ideal_bbpd_late_load.spice"]
    figures = spice.run_bench(BENCH, netlists, tmp_path, params={"extra_load": "0.09f"}, **CORNER)
    assert figures["sequence_errors"] == [0.0]


def test_load_change_after_the_search_past_the_skew_limit_gives_no_figure(tmp_path):
    netlists = [CASES / "ideal_bbpd_late_load.spice"]
    with pytest.raises(SpiceError, match="sequence: skew at the pin not reached"):
        spice.run_bench(BENCH, netlists, tmp_path, params={"extra_load": "0.11f"}, **CORNER)
    figures = spice.parse_figures((tmp_path / "sequence.log").read_text(), "sequence.log")
    assert "sequence_errors" not in figures
    assert figures["ref_rise_pin"][-1] - figures["clk_rise"][-1] > 10.1e-12

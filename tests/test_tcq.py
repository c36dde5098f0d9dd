from pathlib import Path

import pytest

from enatune import spice
from enatune.spice import SpiceError

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "tcq.sp"
BBPD = ROOT / "designs" / "bbpd" / "bbpd.spice"
MAY_FAIL = ("late_out", "early_out")


def test_wrong_decision_prints_a_named_line(tmp_path):
    # the schematic flips about 16 ps early (doc/bbpd.rst), so REF 5 ps early still reads LATE
    figures = spice.run_bench(BENCH, [BBPD], tmp_path, may_fail=MAY_FAIL, process="tt", temp=27, vdd=1.2)
    log = (tmp_path / "tcq.log").read_text()
    assert "clk_to_q_ps" not in figures
    assert "tcq: wrong decision at the edge with REF 5 ps early: EARLY" in log
    assert "tcq: an output did not cross half supply" in log


def test_without_may_fail_the_failed_edges_void_the_run(tmp_path):
    with pytest.raises(SpiceError, match="late_out"):
        spice.run_bench(BENCH, [BBPD], tmp_path, process="tt", temp=27, vdd=1.2)

from pathlib import Path

import pytest

from enatune import cli, gatenet
from enatune.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "gatenet"


def rows_of(case):
    return {(row.pair, row.quantity): row for row in gatenet.compare(CASES / f"{case}.spice")}


def failed(case):
    return sorted((row.pair, row.quantity) for row in rows_of(case).values() if not row.passed)


def test_bound_is_the_budget_over_the_worst_sensitivity():
    sensitivities = {pair.label: pair.sensitivity for pair in gatenet.TABLE}
    assert sensitivities == {"REFG/VREF": 2.84, "REFB/CLKB": 7.0}
    assert gatenet.BUDGET_PS == 0.1
    bounds = {pair: row.bound for (pair, _), row in rows_of("equal").items()}
    assert bounds["REFG/VREF"] == pytest.approx(0.1 / 2.84)
    assert bounds["REFB/CLKB"] == pytest.approx(0.1 / 7.0)
    assert bounds["REFG/VREF"] == pytest.approx(0.0352, abs=5e-5)
    assert bounds["REFB/CLKB"] == pytest.approx(0.0143, abs=5e-5)


def test_suffixed_capacitance_reads_as_its_plain_form():
    assert gatenet.farads("35.9a", "x") == pytest.approx(3.59e-17, rel=1e-9, abs=0)
    assert gatenet.farads("0.0359f", "x") == pytest.approx(3.59e-17, rel=1e-9, abs=0)
    assert gatenet.farads("0.0359fF", "x") == pytest.approx(3.59e-17, rel=1e-9, abs=0)
    assert gatenet.farads("3.59e-17", "x") == 3.59e-17


def test_equal_sides_pass():
    assert failed("equal") == []
    rows = rows_of("equal")
    # the capacitor inside refg is left out, 35a and the continuation line are read
    assert rows[("REFG/VREF", "total")].left == pytest.approx(0.855)
    assert rows[("REFG/VREF", "to CLK")].right == pytest.approx(0.035)
    assert gatenet.main([str(CASES / "equal.spice")]) == 0


@pytest.mark.parametrize(
    "case, pair, sign",
    [("refg_over", "REFG/VREF", 1), ("vref_over", "REFG/VREF", -1), ("clkb_over", "REFB/CLKB", -1)],
)
def test_total_just_over_the_bound_fails(case, pair, sign):
    assert failed(case) == [(pair, "total")]
    row = rows_of(case)[(pair, "total")]
    assert 1.0 < sign * row.difference / row.bound < 1.05
    assert gatenet.main([str(CASES / f"{case}.spice")]) == 1


@pytest.mark.parametrize("case, sign", [("refg_under", 1), ("vref_under", -1)])
def test_either_side_just_under_the_bound_passes(case, sign):
    assert failed(case) == []
    rows = rows_of(case)
    for pair, direction in (("REFG/VREF", sign), ("REFB/CLKB", -sign)):
        row = rows[(pair, "total")]
        assert 0.95 < direction * row.difference / row.bound < 1.0


def test_coupling_to_clk_over_the_bound_fails_with_equal_totals():
    assert failed("clk_over") == [("REFG/VREF", "to CLK")]
    rows = rows_of("clk_over")
    assert rows[("REFG/VREF", "total")].difference == pytest.approx(0.0, abs=1e-9)
    row = rows[("REFG/VREF", "to CLK")]
    assert 1.0 < row.difference / row.bound < 1.05


def test_missing_net_fails_to_run_with_its_name(capsys):
    with pytest.raises(NetlistError, match="no node of net VREF$"):
        gatenet.compare(CASES / "missing_vref.spice")
    assert gatenet.main([str(CASES / "missing_vref.spice")]) == 2
    assert "cannot run" in capsys.readouterr().err


def test_garbled_capacitor_fails_to_run_with_its_line():
    with pytest.raises(NetlistError, match=r"garbled.spice:28: cannot read capacitance '6.1e-l6'"):
        gatenet.compare(CASES / "garbled.spice")
    assert gatenet.main([str(CASES / "garbled.spice")]) == 2


def test_missing_file_fails_to_run():
    with pytest.raises(NetlistError, match="cannot be read"):
        gatenet.compare(CASES / "absent.spice")
    assert gatenet.main([str(CASES / "absent.spice")]) == 2


def test_netlist_without_capacitors_fails_to_run(tmp_path):
    lines = (CASES / "equal.spice").read_text().splitlines(keepends=True)
    text = "".join(line for line in lines if not line.startswith(("C", "+")))
    path = tmp_path / "bare.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match="no capacitor"):
        gatenet.compare(path)


def test_miss_passes_only_while_listed(tmp_path):
    listed = tmp_path / "listed"
    listed.write_text("enatune:gatenet    a listed miss\n")
    unlisted = tmp_path / "unlisted"
    unlisted.write_text("enatune:other    another row\n")
    over = CASES / "refg_over.spice"
    assert gatenet.run(over, pending_row="enatune:gatenet", pending_path=listed) == 0
    assert gatenet.run(over, pending_row="enatune:gatenet", pending_path=unlisted) == 1
    assert gatenet.run(CASES / "equal.spice", pending_row="enatune:gatenet", pending_path=listed) == 1


def test_subcommand_cannot_run_on_a_missing_net():
    assert cli.main(["gatenet", str(CASES / "missing_vref.spice")]) == 2

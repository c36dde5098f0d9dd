from pathlib import Path

import pytest

from enatune import command, kickback, kit, spice
from enatune.command import Target
from enatune.search import FlipError
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "designs" / "bbpd" / "bbpd.spice"
CASES = Path(__file__).parent / "cases" / "kickback"

TT = {"process": "tt", "temp": 27.0, "vdd": 1.2}
RESISTANCE = 1e3
LEVEL = 1.12


def good_figures(**changes):
    figures = {
        "vdd_level": [1.2],
        "source_level": [LEVEL],
        "excursion_start": [1e-5],
        "excursion_down": [-0.05],
        "excursion_up": [0.03],
    }
    figures.update({name: [value] for name, value in changes.items()})
    return figures


# picking the largest excursion

@pytest.mark.parametrize(
    "down, up, expected",
    [
        (-0.050, 0.030, -0.050),
        (-0.030, 0.050, 0.050),
        (0.010, 0.040, 0.040),
        (-0.040, -0.010, -0.040),
    ],
)
def test_largest_excursion_keeps_sign_of_larger_magnitude(down, up, expected):
    assert kickback.largest_excursion(down, up) == expected


def test_largest_excursion_rejects_swapped_extremes():
    with pytest.raises(SpiceError, match="lies above"):
        kickback.largest_excursion(0.05, -0.03)


@pytest.mark.parametrize("down, up, signed", [(-0.05, 0.03, -50.0), (-0.03, 0.05, 50.0)])
def test_figures_report_larger_excursion(down, up, signed):
    figures = dict(kickback.read_figures(good_figures(excursion_down=down, excursion_up=up), LEVEL))
    assert figures["kickback_signed_mv"] == pytest.approx(signed)
    assert figures["kickback_mv"] == pytest.approx(abs(signed))
    assert figures["kickback_down_mv"] == pytest.approx(down * 1e3)
    assert figures["kickback_up_mv"] == pytest.approx(up * 1e3)
    assert figures["kickback_level_v"] == LEVEL


# checks on one run

@pytest.mark.parametrize("start", [0.99e-3, -0.99e-3])
def test_settled_start_within_limit_passes(start):
    kickback.read_figures(good_figures(excursion_start=start), LEVEL)


@pytest.mark.parametrize("start", [1.01e-3, -1.01e-3])
def test_unsettled_start_fails(start):
    with pytest.raises(SpiceError, match="off its level"):
        kickback.read_figures(good_figures(excursion_start=start), LEVEL)


def test_source_off_level_fails():
    kickback.read_figures(good_figures(source_level=LEVEL + 0.9e-6), LEVEL)
    with pytest.raises(SpiceError, match="not at the level"):
        kickback.read_figures(good_figures(source_level=LEVEL + 1.1e-6), LEVEL)


@pytest.mark.parametrize("name", kickback.FIGURES)
def test_missing_figure_fails(name):
    figures = good_figures()
    del figures[name]
    with pytest.raises(SpiceError, match=name):
        kickback.read_figures(figures, LEVEL)


# the command

@pytest.fixture
def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.deck_header("tt", 27, 1.2))
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(SCHEMATIC),
        "SIGNOFF_DIR": str(tmp_path / "runs"),
    }


def run_command(environ, capsys):
    status = command.main("kickback", kickback.measure, argv=[], environ=environ)
    return status, capsys.readouterr()


@pytest.mark.parametrize("deck, message", [("garbled.sp", "garbled"), ("missing.sp", "excursion_up")])
def test_bad_output_exits_without_figures(deck, message, monkeypatch, signoff_environment, capsys):
    monkeypatch.setattr(kickback, "flip_level", lambda target: (LEVEL, None))
    monkeypatch.setattr(kickback, "BENCH", CASES / deck)
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_garbled_figures_exit_without_figures(monkeypatch, signoff_environment, capsys):
    monkeypatch.setattr(kickback, "flip_level", lambda target: (LEVEL, None))
    monkeypatch.setattr(kickback, "settled_reference", lambda target: 1.08)
    monkeypatch.setattr(Target, "run", lambda self, bench, params, expect=(), may_fail=(): {"excursion_down": [-0.05]})
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""
    assert "excursion_up" in output.err


def test_failed_level_search_exits_without_figures(monkeypatch, signoff_environment, capsys):
    def no_level(target):
        raise FlipError("level: no flip between 300 and 1200")

    monkeypatch.setattr(kickback, "flip_level", no_level)
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""


# hand check on the schematic at tt

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    target = Target(netlist=SCHEMATIC, folder=tmp_path_factory.mktemp("kickback"), corner=TT)
    return dict(kickback.measure(target))


@pytest.fixture(scope="module")
def hand(tmp_path_factory, bench):
    folder = tmp_path_factory.mktemp("hand")
    params = {"ref_level": bench["kickback_level_v"]}
    expect = ("clk_state", "gate_drain", "gate_source", "gate_total", "p_top", "p_bottom", "tail_top", "tail_bottom")
    expect += ("p_fall_start", "p_fall_end", "tail_fall_start", "tail_fall_end")
    figures = spice.run_bench(CASES / "hand.sp", [SCHEMATIC], folder, expect=expect, params=params, **TT)
    assert figures["clk_state"] == [0.0, 1.2], "the operating points were not taken in reset and in evaluation"
    return {name: values if len(values) > 1 else values[0] for name, values in figures.items()}


def mean(values):
    assert len(values) == 2, "a capacitance was not printed once in each clock state"
    return sum(values) / 2


def test_kickback_matches_gate_charge(bench, hand):
    # The input pair sees P fall in evaluation through its gate-drain capacitance, and the tail
    # fall with it through its gate-source capacitance. The pair is off in reset and in triode
    # at the end of evaluation, so each capacitance is the mean of the two operating points
    # (intrinsic part and overlap). The gate-source part adds about 30% and is included. It is
    # taken at the tail's own rate although the tail leads P by about 10 ps, so the sum is a
    # little high.
    p_swing = hand["p_top"] - hand["p_bottom"]
    tail_swing = hand["tail_top"] - hand["tail_bottom"]
    assert p_swing > 0.8 * 1.2, f"P swung only {p_swing:.3f} V in evaluation"

    # full-swing fall times at the 80% to 20% rate
    p_fall = (hand["p_fall_end"] - hand["p_fall_start"]) / 0.6
    tail_fall = (hand["tail_fall_end"] - hand["tail_fall_start"]) / 0.6

    # The pin's own RC is a few ps against a fall of about 30 ps, so the charge flows as a
    # current through 1 kohm (R*Q/t), and Q/C_pin would overstate the peak several times.
    pin_time = RESISTANCE * mean(hand["gate_total"])
    assert pin_time < p_fall / 4, f"pin RC {pin_time * 1e12:.1f} ps is not small against the {p_fall * 1e12:.1f} ps fall of P"

    # falling P and TAIL draw charge out of the gates, so REF is pulled down
    drain_charge = -mean(hand["gate_drain"]) * p_swing
    source_charge = -mean(hand["gate_source"]) * tail_swing
    expected_mv = RESISTANCE * (drain_charge / p_fall + source_charge / tail_fall) * 1e3

    assert bench["kickback_signed_mv"] == bench["kickback_down_mv"]
    ratio = bench["kickback_signed_mv"] / expected_mv
    assert 0.6 < ratio < 1.6, (
        f"bench {bench['kickback_signed_mv']:.1f} mV, hand {expected_mv:.1f} mV "
        f"(P {p_swing:.3f} V in {p_fall * 1e12:.1f} ps, TAIL {tail_swing:.3f} V in {tail_fall * 1e12:.1f} ps)"
    )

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
    monkeypatch.setattr(kickback, "flip_level", lambda target, settle=None: (LEVEL, None))
    monkeypatch.setattr(kickback, "BENCH", CASES / deck)
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_garbled_figures_exit_without_figures(monkeypatch, signoff_environment, capsys):
    monkeypatch.setattr(kickback, "flip_level", lambda target, settle=None: (LEVEL, None))
    monkeypatch.setattr(kickback, "settled_reference", lambda target, settle=None: 1.08)
    monkeypatch.setattr(Target, "run", lambda self, bench, params, expect=(), may_fail=(): {"excursion_down": [-0.05]})
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""
    assert "excursion_up" in output.err


def test_failed_level_search_exits_without_figures(monkeypatch, signoff_environment, capsys):
    def no_level(target, settle=None):
        raise FlipError("level: no flip between 400 and 900")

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
    expect = ("clk_state", "gate_drain", "refb_fall_slew", "refb_rise_slew")
    figures = spice.run_bench(CASES / "hand.sp", [SCHEMATIC], folder, expect=expect, params=params, **TT)
    assert figures["clk_state"] == [0.0, 1.2], "the operating points were not taken in reset and in evaluation"
    return {name: values if len(values) > 1 else values[0] for name, values in figures.items()}


def mean(values):
    assert len(values) == 2, "a capacitance was not printed once in each clock state"
    return sum(values) / 2


def test_kickback_matches_buffer_miller_current(bench, hand):
    # REF drives only the first inverter of its buffer, held at its switching point. The pair's
    # kick reaches REFB through the second inverter, and REFB pulls REF through the first
    # inverter's gate-drain capacitance. The current C * dv/dt flows through 1 kohm, because
    # the pin's own RC is short against the movement of REFB.
    capacitance = mean(hand["gate_drain"])
    down_mv = RESISTANCE * capacitance * hand["refb_fall_slew"] * 1e3
    up_mv = RESISTANCE * capacitance * hand["refb_rise_slew"] * 1e3
    expected_mv = down_mv if abs(down_mv) > abs(up_mv) else up_mv
    assert expected_mv != 0, "REFB did not move"
    ratio = bench["kickback_signed_mv"] / expected_mv
    assert 0.6 < ratio < 1.6, (
        f"bench {bench['kickback_signed_mv']:.2f} mV, hand {expected_mv:.2f} mV "
        f"(C_gd {capacitance * 1e15:.3f} fF, REFB {hand['refb_fall_slew'] * 1e-9:.3f} to {hand['refb_rise_slew'] * 1e-9:.3f} mV/ps)"
    )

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


# one level search shared by the benches of a corner

from dataclasses import dataclass  # noqa: E402

from enatune import command  # noqa: E402


@dataclass
class BalanceTarget(command.Target):
    """A stand-in whose latch balances at `balance` volts."""

    balance: float = 0.6512

    def run(self, bench, params, expect=(), may_fail=()):
        self.runs += 1
        return figures(-(params["ref_level"] - self.balance) * 40)


def balance_target(tmp_path, name, balance=0.6512):
    return BalanceTarget(netlist=SCHEMATIC, folder=tmp_path / name, corner=dict(TT), label="tt", balance=balance)


def test_second_bench_of_a_corner_reads_the_first_ones_level(tmp_path):
    store = tmp_path / "levels"
    first, second = balance_target(tmp_path, "kickback"), balance_target(tmp_path, "noise")
    found, runs = level.flip_level(first, store=store)
    assert found == pytest.approx(0.6512, abs=1e-4)
    assert runs == first.runs > 0
    assert level.flip_level(second, store=store) == (found, 0)
    assert second.runs == 0


def test_other_corner_or_netlist_searches_again(tmp_path):
    store = tmp_path / "levels"
    level.flip_level(balance_target(tmp_path, "tt"), store=store)
    cold = balance_target(tmp_path, "cold", balance=0.7031)
    cold.corner = dict(TT, temp=-40.0)
    found, runs = level.flip_level(cold, store=store)
    assert runs > 0 and found == pytest.approx(0.7031, abs=1e-4)


def test_failed_search_fails_every_bench_of_the_corner(tmp_path):
    store = tmp_path / "levels"
    with pytest.raises(FlipError, match="no flip between"):
        level.flip_level(balance_target(tmp_path, "kickback", balance=1.1), store=store)
    second = balance_target(tmp_path, "noise", balance=1.1)
    with pytest.raises(FlipError, match="no flip between"):
        level.flip_level(second, store=store)
    assert second.runs == 0


@pytest.mark.parametrize("text, message", [
    ("{", "cannot be read"),
    ("[1, 2]", "not a table"),
    ('{"level_v": "low", "reason": ""}', "cannot be read"),
    ('{"level_v": "nan", "reason": ""}', "holds nan"),
    ('{"reason": ""}', "cannot be read"),
])
def test_garbled_level_record_fails(tmp_path, text, message):
    store = tmp_path / "levels"
    level.flip_level(balance_target(tmp_path, "first"), store=store)
    (record,) = store.glob("*.json")
    record.write_text(text)
    with pytest.raises(command.SpiceError, match=message):
        level.flip_level(balance_target(tmp_path, "second"), store=store)


def test_netlists_that_differ_only_in_comments_share_the_level(tmp_path):
    store = tmp_path / "levels"
    netlists = []
    for bench in ("kickback", "noise"):
        path = tmp_path / f"{bench}.spice"
        path.write_text(f"* The cells of bench {bench}\n" + SCHEMATIC.read_text())
        netlists.append(path)
    first = balance_target(tmp_path, "kickback")
    first.netlist = netlists[0]
    level.flip_level(first, store=store)
    second = balance_target(tmp_path, "noise")
    second.netlist = netlists[1]
    assert level.flip_level(second, store=store)[1] == 0
    changed = tmp_path / "changed.spice"
    # a size is a default of the subcircuit's parameters
    text = SCHEMATIC.read_text()
    assert " fwp_buffer1=1u " in text
    changed.write_text(text.replace(" fwp_buffer1=1u ", " fwp_buffer1=2u ", 1))
    third = balance_target(tmp_path, "third")
    third.netlist = changed
    assert level.flip_level(third, store=store)[1] > 0

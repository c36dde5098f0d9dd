import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("energy_nets", ROOT / "studies" / "energy" / "energy_nets.py")
energy_nets = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(energy_nets)

CASES = Path(__file__).parent / "cases" / "energy_nets"
INVERTERS = CASES / "two_inverters.spice"
NETS = ("IN", "MID", "OUT")
EnergyNetsError = energy_nets.EnergyNetsError


def waveform_table():
    table = np.loadtxt(CASES / "three_rises.csv", delimiter=",", skiprows=1)
    return table[:, 0] * 1e-9, table[:, 1]


# wiring

def test_wiring_sums_over_pieces():
    extraction = energy_nets.read_extracted(INVERTERS, NETS)
    assert extraction.ground["IN"] == pytest.approx(1e-15)
    assert extraction.supply["IN"] == pytest.approx(0.5e-15)
    assert extraction.coupling["IN"] == pytest.approx({"MID": 0.125e-15})
    assert extraction.ground["OUT"] == pytest.approx(4e-15)
    assert extraction.coupling["OUT"] == pytest.approx({"MID": 0.25e-15})
    assert extraction.terminals == {"IN": 2, "MID": 4, "OUT": 2}


def test_net_of_two_pieces_counted_once():
    extraction = energy_nets.read_extracted(INVERTERS, NETS)
    # both pieces' capacitors to VSS, and not the 7 fF between the two pieces
    assert extraction.wiring("MID") == pytest.approx(5e-15)
    assert extraction.coupled("MID") == pytest.approx(0.375e-15)
    assert sorted(extraction.nodes["MID"]) == ["MID__a_1_2t0", "mid__a_1_2t1"]


def test_missing_net_fails():
    with pytest.raises(EnergyNetsError, match="no node of net SET"):
        energy_nets.read_extracted(INVERTERS, NETS + ("SET",))


def test_net_left_out_of_the_list_fails():
    with pytest.raises(EnergyNetsError, match="devices on OUT, which the net list leaves out"):
        energy_nets.read_extracted(INVERTERS, ("IN", "MID"))


@pytest.mark.parametrize(
    "line, message",
    [
        ("Cw3 mid__a_1_2t1 VSS__label3xt1 3e-15", "Cw3 mid__a_1_2t1 VSS__label3xt1", ),
        ("Cw3 mid__a_1_2t1 VSS__label3xt1 3e-15", "Cw3 mid__a_1_2t1 VSS__label3xt1 three"),
        ("Cw3 mid__a_1_2t1 VSS__label3xt1 3e-15", "Cw3 mid__a_1_2t1 VSS__label3xt1 -3e-15"),
        ("Rw2 OUT OUT__label1xt0 10", "Rw2 OUT"),
        ("X2 OUT__label1xt0", "X2 OUT__label1xt0 mid__a_1_2t1 VSS__label3xt1 VSS__label3xt0 sg13_hv_nmos w=1u"),
        ("Rw2 OUT OUT__label1xt0 10", "L1 OUT OUT__label1xt0 1n"),
    ],
)
def test_garbled_line_fails_with_its_line_number(tmp_path, line, message):
    text = INVERTERS.read_text()
    start = text.index(line)
    end = text.index("\n", start)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text[:start] + message + text[end:])
    number = text[:start].count("\n") + 1
    with pytest.raises(EnergyNetsError, match=rf"garbled.spice:{number}: "):
        energy_nets.read_extracted(garbled, NETS)


def test_netlist_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line + "\n" for line in INVERTERS.read_text().splitlines() if not line.startswith("Cw")))
    with pytest.raises(EnergyNetsError, match="no capacitor"):
        energy_nets.read_extracted(bare, NETS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EnergyNetsError, match="cannot be read"):
        energy_nets.read_extracted(tmp_path / "none.spice", NETS)


# device capacitance

def test_terms_split_gate_from_drain():
    devices = energy_nets.read_extracted(INVERTERS, NETS).devices
    gate, drain = energy_nets.capacitance_terms(devices, "MID")
    assert gate == [f"@n.xdut.{name}.n{model}[{cap}]" for name, model in (("x2", "sg13_lv_nmos"), ("x3", "sg13_lv_pmos")) for cap in ("cgg", "cgsol", "cgdol")]
    assert drain == [f"@n.xdut.{name}.n{model}[{cap}]" for name, model in (("x0", "sg13_lv_nmos"), ("x1", "sg13_lv_pmos")) for cap in ("cdd", "cgdol", "cjd")]
    deck = energy_nets.capacitance_deck(INVERTERS, devices, NETS)
    assert "let d_in = (0) * 1e15" in deck
    assert deck.count("print g_mid") == 2


def test_capacitance_printed_once_fails():
    figures = {"g_in": [1.0, 2.0], "d_in": [3.0]}
    with pytest.raises(EnergyNetsError, match="d_in was printed 1 times"):
        energy_nets.device_capacitance(figures, ("IN",))
    assert energy_nets.device_capacitance({"g_in": [1.0, 2.0], "d_in": [3.0, 4.0]}, ("IN",)) == {"IN": (1.0, 2.0, 3.0, 4.0)}


# waveforms

def test_three_rises_counted():
    times, values = waveform_table()
    waveform = energy_nets.read_waveform(times, values, 0.0, 8e-9)
    assert waveform.rising == 3
    assert waveform.low == pytest.approx(0.0, abs=1e-9)
    assert waveform.high == pytest.approx(1.2, abs=1e-9)
    # the overshoot sets the upper percentile, not the plateau
    assert waveform.top == pytest.approx(1.5, abs=1e-9)


def test_ripple_just_past_the_band_counted():
    times, values = waveform_table()
    ripple = np.flatnonzero(values == 0.65)
    # the middle is 0.6 V and the band 0.12 V, so a rise must pass 0.72 V
    for peak, rises in ((0.71, 3), (0.73, 4)):
        changed = values.copy()
        changed[ripple] = peak
        assert energy_nets.read_waveform(times, changed, 0.0, 8e-9).rising == rises


def test_window_limits_the_count():
    times, values = waveform_table()
    assert energy_nets.read_waveform(times, values, 2e-9, 8e-9).rising == 2


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t, v: (t, np.where(v == 0.65, np.nan, v)), "not a finite number"),
        (lambda t, v: (t[::-1], v), "runs backwards"),
        (lambda t, v: (t[:-3], v[:-3]), "does not cover"),
        (lambda t, v: (t, v[:-1]), "two equal columns"),
    ],
)
def test_garbled_waveform_fails(change, message):
    times, values = change(*waveform_table())
    with pytest.raises(EnergyNetsError, match=message):
        energy_nets.read_waveform(times, values, 0.0, 8e-9)


def test_flat_waveform_fails():
    with pytest.raises(EnergyNetsError, match="no samples on one side"):
        energy_nets.read_waveform([0.0, 1e-9], [0.6, 0.6], 0.0, 1e-9)


@pytest.mark.parametrize("levels, dwell", [([1.2] * 5 + [1.5] * 3, 1.2), ([1.5] * 3 + [1.2] * 5, 1.2), ([1.5] * 5 + [1.2] * 3, 1.5)])
def test_longer_dwell_is_the_plateau_in_both_orders(levels, dwell):
    assert energy_nets.dwell_level(np.array(levels)) == pytest.approx(dwell)


# energy testbench

def test_counted_window_of_the_energy_testbench():
    start, end, cycles = energy_nets.counted_window(energy_nets.BENCH.read_text())
    assert (start, end, cycles) == (pytest.approx(4.9e-9), pytest.approx(20.9e-9), 16)


def test_window_without_its_counts_fails():
    text = energy_nets.BENCH.read_text().replace("let first = 5", "let start = 5")
    with pytest.raises(EnergyNetsError, match="no `let first = N`"):
        energy_nets.counted_window(text)


def test_waveforms_written_after_the_last_transient():
    deck = energy_nets.waveform_deck(energy_nets.BENCH.read_text()).splitlines()
    index = deck.index(f"write {energy_nets.RAW}")
    assert deck[index - 2].strip() == "tran 4p 21n"
    assert not any(line.strip().startswith("tran ") for line in deck[index:])
    with pytest.raises(EnergyNetsError, match="runs no transient"):
        energy_nets.waveform_deck("title\n.control\nop\n.endc\n")


def test_loads_of_the_energy_testbench():
    loads = energy_nets.bench_loads(energy_nets.BENCH.read_text())
    assert loads == {"CEARLY": ("EARLY", pytest.approx(5.0)), "CLATE": ("LATE", pytest.approx(5.0))}
    with pytest.raises(EnergyNetsError, match="not one capacitor each"):
        energy_nets.bench_loads("title\nCEARLY early 0 5f\n")


# energy and shares

def test_net_energy():
    assert energy_nets.net_energy(2.0, 1.2, 1.2, 0.5) == pytest.approx(1.44)


@pytest.mark.parametrize("values", [{"latch": 2.0, "reset": 1.0}, {"reset": 1.0, "latch": 2.0}])
def test_largest_first_in_both_orders(values):
    assert energy_nets.ranked(values) == [("latch", 2.0), ("reset", 1.0)]


def test_stage_without_energy_fails():
    with pytest.raises(EnergyNetsError, match="stage latch: no energy for Q"):
        energy_nets.stage_sums({"P": 1.0}, {"latch": ("P", "Q")})


# wiring fit

def test_fit_recovers_a_line():
    terminals = {"A": 2, "B": 4, "C": 6, "D": 8}
    wiring = {net: 1.0 + 0.5 * count for net, count in terminals.items()}
    fit = energy_nets.fit_wiring(wiring, terminals)
    assert fit["a_ff"] == pytest.approx(1.0)
    assert fit["b_ff"] == pytest.approx(0.5)
    assert fit["r2"] == pytest.approx(1.0)
    assert fit["loo_rms_ff"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("larger, smaller", [("B", "D"), ("D", "B")])
def test_fit_names_the_largest_residual_in_both_orders(larger, smaller):
    terminals = {"A": 2, "B": 4, "C": 6, "D": 8, "E": 10}
    wiring = {net: 1.0 + 0.5 * count for net, count in terminals.items()}
    wiring[larger] += 1.0
    wiring[smaller] += 0.5
    assert energy_nets.fit_wiring(wiring, terminals)["largest_residual"][0] == larger


def test_fit_needs_three_nets_and_two_counts():
    with pytest.raises(EnergyNetsError, match="through 2 nets"):
        energy_nets.fit_wiring({"A": 1.0, "B": 2.0}, {"A": 1, "B": 2})
    with pytest.raises(EnergyNetsError, match="same number of terminals"):
        energy_nets.fit_wiring({"A": 1.0, "B": 2.0, "C": 3.0}, {"A": 2, "B": 2, "C": 2})
    with pytest.raises(EnergyNetsError, match="no terminal count for C"):
        energy_nets.fit_wiring({"A": 1.0, "B": 2.0, "C": 3.0}, {"A": 1, "B": 2})


def test_energy_sum_over_two_inverters_against_a_hand_count(monkeypatch):
    # IN is charged by its source and left out; MID carries 5 fF to the rails, 0.375 fF coupled and
    # 2.5 fF of devices, OUT 4, 0.25 and 1 fF; both swing 1.2 V once a decision
    monkeypatch.setattr(energy_nets, "NETS", NETS)
    monkeypatch.setattr(energy_nets, "CHARGED_BY", {"IN": "reference"})
    extraction = energy_nets.read_extracted(INVERTERS, NETS)
    devices = {"IN": (1.0, 1.0, 0.0, 0.0), "MID": (2.0, 2.0, 0.5, 0.5), "OUT": (0.0, 0.0, 1.0, 1.0)}
    wave = energy_nets.Waveform(low=0.0, high=1.2, rising=16, bottom=0.0, top=1.2)
    waveforms = {net: wave for net in NETS}
    rows = energy_nets.rows_of(extraction, devices, waveforms, {}, 16, 3.0, {"short circuit MID": 1.0})
    energy = {row["net"]: row["energy_fj"] for row in rows}
    assert energy["MID"] == pytest.approx(7.875 * 1.44)
    assert energy["OUT"] == pytest.approx(5.25 * 1.44)
    assert energy["net charge"] == pytest.approx(7.875 * 1.44 + 5.25 * 1.44 + 3.0)
    assert energy["total"] == pytest.approx(7.875 * 1.44 + 5.25 * 1.44 + 3.0 + 1.0)

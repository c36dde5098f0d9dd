import math
from pathlib import Path

import numpy as np
import pytest

from enatune import bbpd_benches, netlist, verify_bbpd
from enatune.equations import EquationError, bbpd
from enatune.search import FlipError
from enatune.spice import SpiceError
from enatune.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
SIGNED_OFF = bbpd.netlist_sizes(bbpd.NETLIST)
TT = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.2}


# sizes and netlists

def test_defaults_are_the_signed_off_sizes():
    devices = {device.name.lower(): device for device in netlist.flatten(netlist.read(bbpd.NETLIST), "bbpd")}
    values = bbpd.circuit(SIGNED_OFF)
    for name, device in devices.items():
        assert values[f"w_{name}"] == pytest.approx(device.w)
        assert values[f"l_{name}"] == pytest.approx(device.l)
        assert values[f"ng_{name}"] == device.fingers


def test_sized_netlist_carries_the_candidate(tmp_path):
    path = tmp_path / "bbpd.spice"
    path.write_text(bbpd.sized_netlist(bbpd.NETLIST, {"ng_pair": 3, "l_latchn": 0.18}))
    sizes = bbpd.netlist_sizes(path)
    assert sizes["ng_pair"] == 3 and sizes["l_latchn"] == 0.18
    assert {name: value for name, value in sizes.items() if name not in ("ng_pair", "l_latchn")} == {
        name: value for name, value in SIGNED_OFF.items() if name not in ("ng_pair", "l_latchn")
    }
    widths = {device.name: device.w for device in netlist.flatten(netlist.read(path), "bbpd")}
    assert widths["XM1A"] == pytest.approx(1.5)


@pytest.mark.parametrize("sizes, message", [
    ({"ng_pair": 1.5}, "not a whole number"),
    ({"ng_pair": 0}, "not a positive number"),
    ({"l_pair": math.nan}, "not a positive number"),
    ({"w_pair": 1.0}, "not parameters"),
])
def test_sized_netlist_refuses_a_garbled_size(sizes, message):
    with pytest.raises(EquationError, match=message):
        bbpd.sized_netlist(bbpd.NETLIST, sizes)


def test_netlist_without_a_default_fails(tmp_path):
    path = tmp_path / "bbpd.spice"
    path.write_text(bbpd.NETLIST.read_text().replace("+ ng_sr=1 ", "+ "))
    with pytest.raises(EquationError, match="no default for ng_sr"):
        bbpd.netlist_sizes(path)


def test_area_is_the_sum_of_w_times_l():
    op = {"sizes": bbpd.circuit(SIGNED_OFF)}
    # 37 devices of the signed-off netlist, counted by hand from its groups
    hand = 0.13 * (2 * (0.5 + 1) + 2 * (1 + 2) + 2 + 4 * 1 + 2 * 1 + 2 * 1 + 4 * 0.5 + 2 * (0.5 + 1) + 2 * (0.5 + 0.5) + 4 * (1 + 1))
    assert float(bbpd.area_um2(op)) == pytest.approx(hand)


def test_profile_without_a_group_fails():
    profile = verify_bbpd.load_profiles()[1]
    del profile["current"]["pair"]
    with pytest.raises(EquationError, match="pair"):
        bbpd.size_profile(profile, ("tt", 27.0))


@pytest.mark.parametrize("text, message", [("", "must hold the profiles"), ("[[profile]]\nname = 'balanced'\n", "must hold the profiles"), ("[[", "cannot be read")])
def test_garbled_profile_file_fails(tmp_path, text, message):
    path = tmp_path / "profiles.toml"
    path.write_text(text)
    with pytest.raises(VerifyError, match=message):
        verify_bbpd.load_profiles(path)


def test_latin_sizes_stay_in_their_ranges():
    for sizes in verify_bbpd.latin_sizes(40, 3):
        assert set(sizes) == set(bbpd.SIZES)
        for group, (low, high) in verify_bbpd.FINGER_RANGES.items():
            assert low <= sizes[f"ng_{group}"] <= high
        for group in verify_bbpd.FAST_GROUPS:
            assert sizes[f"l_{group}"] in verify_bbpd.FAST_LENGTHS
        for group, kind in bbpd.GROUPS.items():
            if kind == "inverter":
                assert sizes[f"fwp_{group}"] >= sizes[f"fwn_{group}"]
        assert verify_bbpd.TRIM_LENGTH[0] <= sizes["l_trim"] <= verify_bbpd.TRIM_LENGTH[1]


# energy over nets

def hand_op(charges, wiring, swing=1.2, vdd=1.2, dip=0.4):
    nets = set(bbpd.ACTIVITY) | set(bbpd.CLOCK_NETS)
    op = {
        "net": {net: {"charge": np.asarray(charges.get(net, 0.0)), "wiring": np.asarray(wiring.get(net, 0.0)), "swing": np.asarray(swing)} for net in nets},
        "circuit": {"vdd": np.asarray(vdd), "dip": np.asarray(dip), "load": np.asarray(bbpd.LOAD)},
        "feedthrough": {"reset": np.asarray(0.5e-15), "pair": np.asarray(0.0)},
        "leakage": np.asarray(1e-6),
        "reference_current": np.asarray(0.0),
    }
    return op


def test_energy_sum_against_a_hand_count():
    # one fF of devices and one of wiring on REFB, 2 fF of devices on OP and ON, the clock nets 3 fF
    charges = {"refb": 1.2e-15, "op": 2.4e-15, "on": 2.4e-15, "clk": 3.6e-15}
    wiring = {"refb": 1e-15}
    energies = bbpd.net_energies(hand_op(charges, wiring))
    assert energies["refb"] == pytest.approx(1.2 * 2e-15 * 1.2)
    assert energies["op"] == pytest.approx(0.5 * 1.2 * 2.4e-15)
    assert energies["op_dip"] == pytest.approx(0.5 * 1.2 * 2e-15 * 0.4)
    assert energies["early"] == pytest.approx(0.5 * 1.2 * 5e-15 * 1.2)
    assert energies["clock"] == pytest.approx(1.2 * 3.6e-15)
    # half a fF of gate-drain capacitance on the reset switches, 1 uA of leakage over 1 ns
    assert energies["reset_feedthrough"] == pytest.approx(1.2 * 1.2 * 0.5e-15)
    assert energies["leakage"] == pytest.approx(1.2 * 1e-6 * 1e-9)
    hand = 1.2 * 2.4e-15 + 2 * (0.5 * 1.2 * 2.4e-15 + 0.5 * 1.2 * 2e-15 * 0.4) + 2 * 0.5 * 1.2 * 6e-15 + 1.2 * 3.6e-15
    hand += 1.2 * 1.2 * 0.5e-15 + 1.2e-15
    assert sum(float(value) for value in energies.values()) == pytest.approx(hand)


def test_energy_with_a_missing_net_fails():
    op = hand_op({}, {})
    del op["net"]["setb"]
    with pytest.raises(EquationError, match="setb"):
        bbpd.net_energies(op)


@pytest.mark.parametrize("value", [math.nan, -1.0, "garbled"])
def test_energy_with_a_garbled_supply_fails(value):
    op = hand_op({}, {})
    op["circuit"]["vdd"] = value
    with pytest.raises(EquationError, match="vdd"):
        bbpd.net_energies(op)


def test_wiring_file_is_read_in_farads(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text("[total]\nREFB = 5.5\n")
    assert bbpd.read_wiring(path) == {"refb": pytest.approx(5.5e-15)}
    path.write_text("[ground]\nREFB = 5.5\n")
    with pytest.raises(EquationError, match="cannot be read"):
        bbpd.read_wiring(path)


# the profile check with stand-ins for the testbenches and equations

def fake_check(monkeypatch, simulated, predicted):
    """verify_profiles over five stand-in jobs whose testbench and equation values are given."""
    def simulate(jobs, root, workers):
        return [dict(simulated[index], flip_ps=-5.0, kickback_level_v=0.62) for index in range(len(jobs))]

    jobs = [(profile, corner) for profile, corners in verify_bbpd.PROFILE_CORNERS.items() for corner in corners]

    def predict(candidates, corner, cache, levels, centres, wiring=None, names=None):
        picked = [predicted[jobs.index((candidate["profile"], corner["name"]))] for candidate in candidates]
        return {name: np.asarray([entry[name] for entry in picked]) for name in picked[0]}

    monkeypatch.setattr(verify_bbpd, "simulate", simulate)
    monkeypatch.setattr(verify_bbpd, "predict", predict)
    monkeypatch.setattr(verify_bbpd.bbpd, "size_profile", lambda profile, corner, cache=None: {"profile": profile["name"]})
    return verify_bbpd.verify_profiles(1, cache=object(), names=["energy_fj"])


def values(energy):
    return [{"energy_fj": value, "kickback_signed_mv": 1.0, "area_um2": 1.0} for value in energy]


@pytest.mark.parametrize("order", [[106.0, 100, 100, 100, 100], [100, 100, 100, 100, 106.0]])
def test_worst_profile_first_or_last_is_found(monkeypatch, order):
    rows, verdicts = fake_check(monkeypatch, values([100.0] * 5), [{"energy_fj": value} for value in order])
    accepted, largest, where = verdicts["energy_fj"]
    assert not accepted
    assert largest == pytest.approx(6.0)
    assert where == ("high_speed at tt" if order[0] > 100 else "low_energy at tt")


@pytest.mark.parametrize("model, passed", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_errors_just_either_side_of_five_percent(monkeypatch, model, passed):
    _, verdicts = fake_check(monkeypatch, values([100.0] * 5), [{"energy_fj": 100.0}] * 4 + [{"energy_fj": model}])
    assert verdicts["energy_fj"][0] is passed


@pytest.mark.parametrize("swapped", [False, True])
def test_kickback_with_its_edges_swapped_misses(monkeypatch, swapped):
    # the testbench pulls REF down by 2.3 mV at the rising edge and up by 1.9 mV at the falling one
    def simulate(jobs, root, workers):
        figures = {"energy_fj": 1.0, "kickback_mv": 2.3, "kickback_down_mv": -2.3, "kickback_up_mv": 1.9, "area_um2": 1.0}
        return [dict(figures, flip_ps=0.0, kickback_level_v=0.6)] * len(jobs)

    down, up = (1.9, -2.3) if swapped else (-2.3, 1.9)
    equation = {"kickback_mv": 2.3, "kickback_down_mv": down, "kickback_up_mv": up}
    names = ["kickback_mv", "kickback_down_mv", "kickback_up_mv"]
    monkeypatch.setattr(verify_bbpd, "simulate", simulate)
    monkeypatch.setattr(verify_bbpd, "predict", lambda candidates, corner, cache, levels, centres, wiring=None, names=None: {
        name: np.full(len(candidates), value) for name, value in equation.items()})
    monkeypatch.setattr(verify_bbpd.bbpd, "size_profile", lambda profile, corner, cache=None: dict(SIGNED_OFF))
    _, verdicts = verify_bbpd.verify_profiles(1, cache=object(), names=names)
    assert verdicts["kickback_mv"][0] is True
    assert verdicts["kickback_down_mv"][0] is not swapped
    assert verdicts["kickback_up_mv"][0] is not swapped


def test_kickback_is_the_larger_side_in_both_orders(monkeypatch):
    from enatune.equations import kickback

    for down, up, larger in ((-2.0, 1.5, 2.0), (-1.5, 2.0, 2.0)):
        monkeypatch.setattr(kickback, "rising_v", lambda op, value=down: np.asarray(value * 1e-3))
        monkeypatch.setattr(kickback, "falling_v", lambda op, value=up: np.asarray(value * 1e-3))
        assert float(bbpd.kickback_mv({"kickback": {}})) == pytest.approx(larger)


def test_kickback_without_its_level_fails():
    with pytest.raises(EquationError, match="balance level"):
        bbpd.kickback_mv({})


def test_failed_testbench_fails_the_check(monkeypatch, tmp_path):
    def broken(target, *args, **kwargs):
        raise FlipError("after_early: EARLY at 0.5 V and LATE at 0.6 V are not a decision")

    monkeypatch.setattr(bbpd_benches, "candidate_flip", broken)
    with pytest.raises(VerifyError, match="candidate stub at tt: after_early"):
        verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)


def test_flip_outside_every_window_fails(monkeypatch):
    tried = []

    def search(target, bench, vref, runs, brackets, resolution):
        tried.append(brackets["low"])
        raise FlipError(f"after_early: no flip between {brackets['low']:g} and {brackets['high']:g}")

    monkeypatch.setattr(bbpd_benches.offset, "search", search)
    with pytest.raises(FlipError, match="no flip between"):
        bbpd_benches.candidate_flip(object())
    assert len(tried) == len(bbpd_benches.FLIP_SHIFTS)


def test_undecided_probe_is_not_retried(monkeypatch):
    tried = []

    def search(target, bench, vref, runs, brackets, resolution):
        tried.append(brackets["low"])
        raise FlipError("after_late: EARLY at 0.4 V and LATE at 0.6 V are not a decision")

    monkeypatch.setattr(bbpd_benches.offset, "search", search)
    with pytest.raises(FlipError, match="not a decision"):
        bbpd_benches.candidate_flip(object())
    assert len(tried) == 1


def test_missing_energy_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bbpd_benches, "candidate_flip", lambda target: -5.0)

    def run_deck(deck, folder, name, expect=()):
        raise SpiceError(f"figures {', '.join(expect)} were not printed")

    monkeypatch.setattr(bbpd_benches.spice, "run_deck", run_deck)
    with pytest.raises(VerifyError, match="energy_fj"):
        verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)


# recorded outcomes

def test_recorded_outcome_is_reused_and_a_changed_netlist_runs_again(monkeypatch, tmp_path):
    calls = []

    def measure(tag, netlist, corner, where, folder):
        calls.append(tag)
        return {"flip_ps": -5.0, "energy_fj": 100.0}

    monkeypatch.setattr(bbpd_benches, "measure_one", measure)
    first = verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)
    again = verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)
    assert first == again and len(calls) == 1
    verify_bbpd.simulate_one("stub", dict(SIGNED_OFF, ng_pair=3), TT, tmp_path)
    assert len(calls) == 2


def test_recorded_failure_fails_again(monkeypatch, tmp_path):
    def measure(tag, netlist, corner, where, folder):
        raise VerifyError("candidate stub at tt: no flip")

    monkeypatch.setattr(bbpd_benches, "measure_one", measure)
    for _ in range(2):
        with pytest.raises(VerifyError, match="no flip"):
            verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)


@pytest.mark.parametrize("text", ["{", "[]", '{"key": "%s", "figures": {"energy_fj": "garbled"}}'])
def test_garbled_record_runs_again(monkeypatch, tmp_path, text):
    calls = []

    def measure(tag, netlist, corner, where, folder):
        calls.append(tag)
        return {"energy_fj": 100.0}

    monkeypatch.setattr(bbpd_benches, "measure_one", measure)
    verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)
    record = tmp_path / "stub" / "outcome.json"
    key = __import__("json").loads(record.read_text())["key"]
    record.write_text(text.replace("%s", key))
    verify_bbpd.simulate_one("stub", SIGNED_OFF, TT, tmp_path)
    assert len(calls) == 2


def test_size_outside_the_tables_fails():
    from enatune.lut import LutError

    with pytest.raises(LutError, match="finger width 0.7 um is not in table"):
        bbpd.operating_point(dict(SIGNED_OFF, fw_pair=0.7), ("tt", 27.0))


def test_unknown_corner_fails():
    from enatune.lut import LutError

    with pytest.raises(LutError, match="process corner nokit"):
        bbpd.operating_point(SIGNED_OFF, ("nokit", 27.0))

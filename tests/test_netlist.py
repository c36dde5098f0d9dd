from pathlib import Path

import pytest

from enatune import netlist
from enatune.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"
BBPD = Path(__file__).parent.parent / "designs" / "bbpd" / "bbpd.spice"


def test_bbpd_flattens_to_its_transistors():
    devices = netlist.flatten(netlist.read(BBPD), "bbpd")
    assert len(devices) == 37
    pair = {device.name: device for device in devices}["XM1A"]
    assert (pair.type, pair.d, pair.g, pair.s, pair.b) == ("sg13_lv_nmos", "p", "refg", "tail", "vss")
    assert (pair.w, pair.l, pair.fingers) == (pytest.approx(1.0), pytest.approx(0.13), 2)
    assert "XRC" not in {device.name for device in devices}


def test_hierarchy_with_continuations_parameters_and_comments():
    devices = {device.name: device for device in netlist.flatten(netlist.read(CASES / "hierarchy.spice"), "chain")}
    assert sorted(devices) == ["x1.xn", "x1.xp", "x2.xn", "x2.xp"]
    assert devices["x1.xn"].w == pytest.approx(0.5)
    assert devices["x2.xn"].w == pytest.approx(1.0)
    assert (devices["x1.xp"].w, devices["x1.xp"].l, devices["x1.xp"].fingers) == (pytest.approx(2.0), pytest.approx(0.13), 2)
    assert devices["x1.xn"].d == "x1.mid" or devices["x1.xn"].d == "mid"
    assert devices["x2.xn"].g == devices["x1.xn"].d


@pytest.mark.parametrize(
    "case, message",
    [
        ("resistor", r"resistor.spice:3: element r1 is not an instance"),
        ("unknown_cell", r"unknown_cell.spice:3: x1 uses nokit_inverter, which is neither"),
        ("undefined_parameter", r"undefined_parameter.spice:3: parameter wpair .* is not defined"),
        ("no_ends", r"subcircuit top has no .ends"),
        ("multiplier", r"multiplier.spice:3: xm has m="),
        ("include", r"include.spice:2: card .include is not read here"),
    ],
)
def test_garbled_or_unresolved_netlist_fails_with_its_line(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(netlist.read(CASES / f"{case}.spice"), "top" if case != "resistor" else "load")


def test_missing_netlist_and_cell_fail():
    with pytest.raises(NetlistError, match="cannot be read"):
        netlist.read(CASES / "none.spice")
    with pytest.raises(NetlistError, match="subcircuit nokit_cell is not defined"):
        netlist.flatten(netlist.read(BBPD), "nokit_cell")


def test_values_with_suffixes_and_expressions():
    scope = {"wpair": 2e-6}
    assert netlist.value("0.13u", scope, "x") == pytest.approx(0.13e-6)
    assert netlist.value("1meg", scope, "x") == pytest.approx(1e6)
    assert netlist.value("35.9a", scope, "x") == pytest.approx(3.59e-17, rel=1e-9, abs=0)
    assert netlist.value("{2a + 1f}", scope, "x") == pytest.approx(1.002e-15, rel=1e-9, abs=0)
    assert netlist.value("{2*wpair + 1u}", scope, "x") == pytest.approx(5e-6)
    with pytest.raises(NetlistError, match="cannot read value"):
        netlist.value("{__import__('os')}", scope, "x")


# mim capacitors

def test_mim_capacitor_is_checked_and_left_out_of_the_devices():
    devices = netlist.flatten(netlist.read(CASES / "capacitor.spice"), "top")
    assert sorted(device.name for device in devices) == ["xn", "xp"]
    ota = netlist.flatten(netlist.read(Path(__file__).parent.parent / "designs" / "ota" / "ota.spice"), "ota2s")
    assert sorted(device.name.lower() for device in ota) == [f"xm{index}" for index in range(8)]


@pytest.mark.parametrize(
    "case, message",
    [
        ("capacitor_nets", r"capacitor_nets.spice:3: xc has 3 nets, a cap_cmim has 2"),
        ("capacitor_multiplier", r"capacitor_multiplier.spice:3: xc has m="),
        ("capacitor_no_length", r"capacitor_no_length.spice:3: xc has no l"),
    ],
)
def test_garbled_mim_capacitor_fails_with_its_line(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(netlist.read(CASES / f"{case}.spice"), "top")

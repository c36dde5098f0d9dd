import numpy as np
import pytest

from enatune.equations import EquationError, bbpd
from enatune.equations import kickback


def device(**changes):
    values = {
        "id": 20e-6, "gm": 100e-6, "gds": 5e-6, "cgg": 1.2e-15, "cgs": 0.7e-15, "cgd": 0.4e-15, "cdd": 0.5e-15,
        "cjd": 0.2e-15, "cjs": 0.2e-15, "vgs": 0.6, "vds": 0.6, "vsb": 0.0, "vth": 0.45, "vdsat": 0.15, "w": 1.0, "l": 0.13,
    }
    values.update(changes)
    return values


def made_up_op():
    """Each device in the reset phase and at both edges, with the tail switch and the reset
    switches carrying the currents that set the two slews."""
    op = {}
    for name in bbpd.DEVICES:
        for state in ("", "_rise", "_fall"):
            op[name + state] = device()
    op["xmt_rise"].update(id=250e-6)
    for name in ("xm7_fall", "xm9_fall", "xm10_fall"):
        op[name].update(id=100e-6)
    op["circuit"] = {
        "vdd": 1.2, "source_ohm": 1e3, "clock_edge_s": 50e-12,
        "tail_swing_v": 0.5, "tail_drop_v": 0.2, "group_rise_v": 0.15, "group_swing_v": 0.3,
    }
    return op


def copied(op):
    return {name: dict(values) for name, values in op.items()}


def rising_share(op):
    """The rising edge's tail slew over that of the falling edge's nodes, without their couplings."""
    return float(kickback.tail_fall(op)[0] / kickback.group_rise(op)[0])


# signs

def test_rising_edge_pulls_ref_down_and_falling_edge_pushes_it_up():
    op = made_up_op()
    assert kickback.rising_v(op) < 0
    assert kickback.falling_v(op) > 0


def test_hand_case_of_the_pin_excursion():
    # without the inverter's gm and with REF's lag far shorter than the pulse, the pin moves by
    # R C_gd1 times the slew of REFB, which follows REFG by C_gd2 over the capacitance of REFB
    op = made_up_op()
    for name in ("xbr1n", "xbr1p"):
        op[name].update(gm=1e-12, cgg=1e-21)
    ref, ref_gd, refb, refb_gd, refg = kickback.couplings(op)
    slew = 1e10
    expected = 1e3 * ref_gd * refb_gd / refb * slew
    assert kickback.pin_excursion(op, slew, 5e-12) == pytest.approx(expected, rel=1e-3)
    assert kickback.pin_excursion(op, -slew, 5e-12) == pytest.approx(-expected, rel=1e-3)


# the larger edge, both ways round

@pytest.mark.parametrize("tail_current, winner", [(400e-6, "rising"), (60e-6, "falling")])
def test_larger_edge_keeps_its_sign(tail_current, winner):
    op = made_up_op()
    op["xmt_rise"].update(id=tail_current)
    down, up = float(kickback.rising_v(op)), float(kickback.falling_v(op))
    assert abs(down) != pytest.approx(abs(up))
    picked = float(kickback.kickback_v(op))
    assert picked == (down if winner == "rising" else up)
    assert picked == (down if abs(down) > abs(up) else up)


def test_larger_edge_is_picked_per_candidate():
    op = made_up_op()
    op["xmt_rise"].update(id=np.array([400e-6, 60e-6]))
    picked = kickback.kickback_v(op)
    assert picked[0] < 0 < picked[1]


# limits

def test_tail_switch_just_past_its_feedthrough_fails():
    # the switch must draw more than the clock couples into the tail through its gate-drain capacitance
    op = made_up_op()
    feedthrough = op["xmt"]["cgd"] * 1.2 / 50e-12
    pair = op["xm1a_rise"]["id"] + op["xm1b_rise"]["id"]
    op["xmt_rise"].update(id=(feedthrough + pair) * 1.01)
    assert kickback.tail_fall(op)[0] > 0
    op["xmt_rise"].update(id=(feedthrough + pair) * 0.99)
    with pytest.raises(EquationError, match="does not discharge the tail"):
        kickback.tail_fall(op)


def test_process_without_junction_scale_fails():
    sizes = bbpd.netlist_sizes(bbpd_netlist())
    with pytest.raises(EquationError, match="no junction scale for process sf"):
        kickback.Front(sizes, ("sf", 27.0), cache=NoTables())


def test_peak_fraction_limits():
    assert kickback.peak_fraction(1e-18, 5e-12) == pytest.approx(1.0, abs=1e-3)
    # a lag far longer than the pulse leaves at most the pulse's area over the lag
    area = 5e-12 * np.sqrt(2 * np.pi) / 50e-12
    assert 0.75 * area < kickback.peak_fraction(50e-12, 5e-12) < area


# missing and garbled quantities

@pytest.mark.parametrize(
    "device, name",
    [("xbr1n", "cgd"), ("xbr2p", "cgd"), ("xm1a_rise", "cgs"), ("xmt_rise", "id"), ("xm9_fall", "id"), ("xm7_fall", "cjd"), ("circuit", "source_ohm")],
)
def test_missing_quantity_is_named(device, name):
    op = copied(made_up_op())
    del op[device][name]
    with pytest.raises(EquationError, match=f"{device} has no {name}"):
        kickback.kickback_v(op)


def test_missing_device_is_named():
    op = copied(made_up_op())
    del op["xbr2n"]
    with pytest.raises(EquationError, match="no .op quantities for device xbr2n"):
        kickback.kickback_v(op)


@pytest.mark.parametrize("value, message", [("1f", "not a number"), (float("nan"), "positive finite"), (-1e-15, "positive finite")])
def test_garbled_quantity_fails(value, message):
    op = copied(made_up_op())
    op["xbr1p"]["cgd"] = value
    with pytest.raises(EquationError, match=message):
        kickback.kickback_v(op)


# helpers

def bbpd_netlist():
    from pathlib import Path

    return Path(__file__).resolve().parent.parent / "designs" / "bbpd" / "bbpd.spice"


class NoTables:
    def table(self, device, process, temp):
        return None

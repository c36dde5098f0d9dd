import math

import numpy as np
import pytest

from enatune import kit, verify
from enatune.equations import EquationError, ota

METRICS = (
    ota.dc_gain_db,
    ota.bandwidth_hz,
    ota.ugf_hz,
    ota.phase_margin_deg,
    ota.slew_rise_v_us,
    ota.slew_fall_v_us,
    ota.power_w,
    ota.area_um2,
)

# one quantity that each metric reads, broken in turn below
USED = {
    "dc_gain_db": ("m7", "gm"),
    "bandwidth_hz": ("m1", "gm"),
    "ugf_hz": ("m1", "gm"),
    "phase_margin_deg": ("m2", "gm"),
    "slew_rise_v_us": ("m5_rise", "id"),
    "slew_fall_v_us": ("m6", "id"),
    "power_w": ("m5", "id"),
    "area_um2": ("m3", "w"),
}

BALANCED = ota.netlist_sizes(verify.NETLIST)
BENCH = {"vdd": 1.2, "vcm": 0.75, "ibias": 15e-6, "cl": 500e-15, "low": 0.5, "high": 0.9}


def device(**changes):
    values = {
        "id": 20e-6, "gm": 3e-4, "gds": 5e-6, "cgg": 20e-15, "cgs": 14e-15, "cgd": 4e-15, "cdd": 6e-15,
        "vgs": 0.5, "vds": 0.4, "vsb": 0.0, "vdsat": 0.1, "vth": 0.4, "w": 6.0, "l": 0.5,
    }
    values.update(changes)
    return values


def made_up_op():
    """A made-up operating point with the second pole, the zero and the mirror pole far above the
    unity-gain frequency: gain 100 in the first stage and 1000 in the second."""
    op = {name: device() for name in ("m0", "m1", "m2", "m3", "m4", "m5", "m6", "m7", "m5_rise", "m5_fall")}
    op["m1"].update(gm=1e-4, gds=5e-7)
    op["m3"].update(gds=5e-7)
    op["m2"].update(gm=1e-2, cgg=10e-15)
    op["m3"].update(cgg=10e-15)
    op["m7"].update(gm=1e-1, gds=5e-5, cgg=200e-15, cgd=100e-15, w=20.0, l=0.35)
    op["m6"].update(gds=5e-5, id=150e-6, w=30.0)
    op["m5"].update(id=30e-6)
    op["circuit"] = {"vdd": 1.2, "ibias": 15e-6, "cl": 1e-12, "cc": 1e-12}
    return op


def copied(op):
    return {name: dict(values) for name, values in op.items()}


# refused quantities

@pytest.mark.parametrize("equation", METRICS, ids=lambda equation: equation.__name__)
def test_missing_device_fails_with_its_name(equation):
    name, _ = USED[equation.__name__]
    op = made_up_op()
    del op[name]
    with pytest.raises(EquationError, match=rf"device {name}\b"):
        equation(op)


@pytest.mark.parametrize("equation", METRICS, ids=lambda equation: equation.__name__)
@pytest.mark.parametrize("broken", ["missing", "nan", "garbled", "negative"])
def test_broken_quantity_fails_with_device_and_quantity(equation, broken):
    name, quantity = USED[equation.__name__]
    op = made_up_op()
    if broken == "missing":
        del op[name][quantity]
    elif broken == "nan":
        op[name][quantity] = math.nan
    elif broken == "garbled":
        op[name][quantity] = "garbled"
    else:
        op[name][quantity] = -abs(op[name][quantity])
    with pytest.raises(EquationError) as raised:
        equation(op)
    assert f"device {name}" in str(raised.value) and quantity in str(raised.value)


@pytest.mark.parametrize("equation", METRICS[:4], ids=lambda equation: equation.__name__)
def test_negative_gm_of_the_second_stage_fails(equation):
    op = made_up_op()
    op["m7"]["gm"] = -1e-1
    with pytest.raises(EquationError, match="gm of device m7"):
        equation(op)


# hand values

def test_dc_gain_by_hand():
    op = made_up_op()
    op["m1"].update(gm=1e-3, gds=1e-5)
    op["m3"].update(gds=1e-5)
    op["m7"].update(gm=4e-3, gds=4e-5)
    op["m6"].update(gds=4e-5)
    assert float(ota.dc_gain_db(op)) == pytest.approx(20 * math.log10(50 * 50), abs=1e-9)


def test_dc_gain_takes_gds3_in_the_first_stage_and_gds6_in_the_second():
    # the planted gds-swap fault gives the second of these values for the first op
    op = made_up_op()
    op["m1"].update(gm=1e-3, gds=1e-5)
    op["m7"].update(gm=4e-3, gds=4e-5)
    op["m3"]["gds"], op["m6"]["gds"] = 2e-5, 1e-4
    swapped = copied(op)
    swapped["m3"]["gds"], swapped["m6"]["gds"] = 1e-4, 2e-5

    first = 20 * math.log10(1e-3 / 3e-5 * 4e-3 / 1.4e-4)
    second = 20 * math.log10(1e-3 / 1.1e-4 * 4e-3 / 6e-5)
    assert float(ota.dc_gain_db(op)) == pytest.approx(first, abs=1e-9)
    assert float(ota.dc_gain_db(swapped)) == pytest.approx(second, abs=1e-9)
    assert abs(first - second) > 3


def test_power_and_area_by_hand():
    op = made_up_op()
    assert float(ota.power_w(op)) == pytest.approx(1.2 * (15e-6 + 30e-6 + 150e-6), rel=1e-12)
    area = 6 * (6.0 * 0.5) + 30.0 * 0.5 + 20.0 * 0.35
    assert float(ota.area_um2(op)) == pytest.approx(area, rel=1e-12)


def test_slewing_devices_are_left_out_of_the_area():
    op = made_up_op()
    op["m5_rise"]["w"] = 1e6
    op["m5_fall"]["w"] = 1e6
    assert float(ota.area_um2(op)) == pytest.approx(float(ota.area_um2(made_up_op())), rel=1e-12)


def test_far_second_pole_gives_90_degrees_and_gm1_over_cc():
    op = made_up_op()
    miller = 1e-12 + 100e-15
    assert float(ota.ugf_hz(op)) == pytest.approx(1e-4 / (2 * math.pi * miller), rel=0.01)
    assert float(ota.phase_margin_deg(op)) == pytest.approx(90.0, rel=0.01)


def test_slew_fall_takes_the_smaller_of_first_stage_and_sink():
    # equal tail currents on both steps and a strong sink: the fall is slower only by the tail node's capacitance
    op = made_up_op()
    op["m5_rise"]["id"] = op["m5_fall"]["id"] = 30e-6
    op["m6"]["id"] = 1.0
    load, _ = ota.slew_loads(op)
    tail = op["m5"]["cdd"] + op["m1"]["cgs"]
    assert tail > 0
    expected = float(ota.slew_rise_v_us(op)) * float(load / (load + tail))
    assert float(ota.slew_fall_v_us(op)) == pytest.approx(expected, rel=1e-12)

    sink_limited = copied(op)
    sink_limited["m6"]["id"] = 1e-6
    halved = copied(op)
    halved["m6"]["id"] = 0.5e-6
    assert float(ota.slew_fall_v_us(sink_limited)) < float(ota.slew_rise_v_us(op))
    assert float(ota.slew_fall_v_us(sink_limited)) == pytest.approx(2 * float(ota.slew_fall_v_us(halved)), rel=1e-12)


def test_saturation_margin_takes_the_least_in_either_order():
    op = made_up_op()
    op["m0"].update(vds=0.12, vdsat=0.1)
    op["m7"].update(vds=0.15, vdsat=0.1)
    assert float(ota.saturation_margin(op)) == pytest.approx(0.02)
    op["m0"].update(vds=0.15)
    op["m7"].update(vds=0.12)
    assert float(ota.saturation_margin(op)) == pytest.approx(0.02)


# vectorisation

def test_two_candidates_give_the_values_of_each_alone():
    first = made_up_op()
    second = made_up_op()
    second["m1"].update(gm=2e-4, gds=1e-6)
    second["m7"].update(gm=5e-2, cgd=50e-15, w=10.0)
    second["m5_rise"]["id"] = 40e-6
    second["m6"]["id"] = 5e-6
    second["circuit"]["cc"] = 400e-15
    both = {
        name: {key: np.array([first[name][key], second[name][key]]) for key in first[name]}
        for name in first
    }
    for equation in METRICS:
        together = equation(both)
        assert together.shape == (2,), equation.__name__
        assert together == pytest.approx([float(equation(first)), float(equation(second))], rel=1e-9, abs=0), equation.__name__


# sizes

@pytest.mark.parametrize("capacitance", [100e-15, 300e-15, 400e-15, 800e-15, 2.5e-12])
def test_miller_side_round_trip_within_one_grid_step(capacitance):
    side = ota.miller_side(capacitance)
    assert side / kit.GRID == pytest.approx(round(side / kit.GRID), abs=1e-6)
    assert kit.mim_capacitance(side - kit.GRID / 2, side - kit.GRID / 2) <= capacitance
    assert kit.mim_capacitance(side + kit.GRID / 2, side + kit.GRID / 2) >= capacitance


def test_miller_side_below_the_least_plate_fails():
    assert ota.miller_side(kit.mim_capacitance(kit.MIM_MIN, kit.MIM_MIN)) == pytest.approx(kit.MIM_MIN)
    below = kit.MIM_MIN - kit.GRID
    with pytest.raises(EquationError, match="below the least MIM plate"):
        ota.miller_side(kit.mim_capacitance(below, below))
    with pytest.raises(EquationError, match="positive number"):
        ota.miller_side(0.0)


@pytest.mark.parametrize("capacitance", [-300e-15, math.nan, "300f"])
def test_miller_side_of_a_garbled_capacitance_fails_clearly(capacitance):
    with pytest.raises(EquationError, match="Miller"):
        ota.miller_side(capacitance)


def test_circuit_refuses_a_fractional_finger_count():
    values = ota.circuit(BALANCED, BENCH)
    assert float(values["w_m7"]) == pytest.approx(20.0)
    assert float(values["cc"]) == pytest.approx(kit.mim_capacitance(16.3, 16.3), rel=1e-9, abs=0)
    with pytest.raises(EquationError, match="finger count ng_sink"):
        ota.circuit(dict(BALANCED, ng_sink=30.5), BENCH)
    with pytest.raises(EquationError, match="finger count ng_pair"):
        ota.circuit(dict(BALANCED, ng_pair=np.array([6.0, 6.001])), BENCH)


def test_circuit_refuses_a_missing_or_garbled_size():
    sizes = dict(BALANCED)
    del sizes["fw_drive"]
    with pytest.raises(EquationError, match="fw_drive"):
        ota.circuit(sizes, BENCH)
    with pytest.raises(EquationError, match="l_pair"):
        ota.circuit(dict(BALANCED, l_pair="garbled"), BENCH)


def test_netlist_sizes_are_the_balanced_defaults(tmp_path):
    assert BALANCED["ng_sink"] == 30 and BALANCED["l_drive"] == pytest.approx(0.35) and BALANCED["cc_side"] == pytest.approx(16.3)
    text = verify.NETLIST.read_text()
    cut = tmp_path / "no_miller.spice"
    cut.write_text(text.replace("+ cc_side=16.3u\n", ""))
    with pytest.raises(EquationError, match="no default for cc_side"):
        ota.netlist_sizes(cut)

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from enatune import spice, verify

CASE = Path(__file__).parent / "cases" / "verify" / "ota_ideal.spice"
TT = {"process": "tt", "temp": 27.0, "vdd": 1.2}

# sizes in um, unequal between groups so that a size given to the wrong device shows in the area
SIZES = {
    "l_pair": 0.5, "fw_pair": 1.0, "ng_pair": 4,
    "l_load": 1.0, "fw_load": 0.5, "ng_load": 6,
    "l_bias": 0.25, "fw_bias": 2.0, "ng_ref": 2, "ng_tail": 4, "ng_sink": 12,
    "l_drive": 0.18, "fw_drive": 2.0, "ng_drive": 8,
    "cc_side": 16.3,
}
VCM = 0.75
IBIAS = 15e-6
CL = 500e-15
LOW = 0.5
HIGH = 0.9

# elements of the ideal ota2s
GM_FIRST = 1e-3
R_FIRST = 1e6
C_FIRST = 50e-15
CC = 1e-12
GM_SECOND = 2e-3
R_SECOND = 500e3
RISE_CURRENT = 10e-6
FALL_CURRENT = 6e-6
R_TAIL = 20e3

# the ac bench's dc loop resistor loads the output; its 1 F is a short at every swept frequency
R_LOOP = 1e9

AC_FIGURES = ("supply_w", "out_v", "first_stage_v", "tail_v", "area_um2", "dc_gain_db", "bandwidth_hz", "ugf_hz", "phase_margin_deg")
SLEW_FIGURES = ("slew_rise_v_us", "slew_fall_v_us")


def params():
    return {name: verify.size_text(name, value) for name, value in SIZES.items()}


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_ac")
    values = dict(params(), vcm=VCM, ibias=IBIAS, cl=CL)
    figures = spice.run_bench(verify.AC_BENCH, [CASE], folder, expect=AC_FIGURES, params=values, **TT)
    return {name: figures[name][0] for name in AC_FIGURES}


@pytest.fixture(scope="module")
def slew(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_slew")
    values = dict(params(), low=LOW, high=HIGH, ibias=IBIAS, cl=CL, span=200e-9)
    figures = spice.run_bench(verify.SLEW_BENCH, [CASE], folder, expect=SLEW_FIGURES, params=values, **TT)
    return {name: figures[name][0] for name in SLEW_FIGURES}


# hand values

def response(frequency):
    """Open-loop v(out) / (v(inp) - v(inn)) of the two nodes Y and OUT with the Miller capacitor,
    as numerator and denominator, each a complex number."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g_first = 1 / R_FIRST
    g_second = 1 / R_SECOND + 1 / R_LOOP
    numerator = GM_FIRST * (GM_SECOND - s * CC)
    denominator = (g_first + s * (C_FIRST + CC)) * (g_second + s * (CL + CC)) + s * CC * (GM_SECOND - s * CC)
    return numerator, denominator


def gain_db(frequency):
    numerator, denominator = response(frequency)
    return 20 * np.log10(np.abs(numerator / denominator))


def hand_dc_gain_db():
    return 20 * np.log10(GM_FIRST * R_FIRST * GM_SECOND / (1 / R_SECOND + 1 / R_LOOP))


def crossing(level_db, low, high):
    return np.exp(brentq(lambda log_frequency: gain_db(np.exp(log_frequency)) - level_db, np.log(low), np.log(high), xtol=1e-12))


def hand_bandwidth_hz():
    return crossing(hand_dc_gain_db() - 3, 1.0, 1e6)


def hand_ugf_hz():
    return crossing(0.0, 1e6, 1e10)


def hand_phase_margin_deg():
    # numerator and denominator each stay within a half turn, so their angles need no unwrapping
    numerator, denominator = response(hand_ugf_hz())
    return 180 + np.degrees(np.angle(numerator) - np.angle(denominator))


def hand_area_um2():
    pair = 2 * SIZES["ng_pair"] * SIZES["fw_pair"] * SIZES["l_pair"]
    load = 2 * SIZES["ng_load"] * SIZES["fw_load"] * SIZES["l_load"]
    bias = (SIZES["ng_ref"] + SIZES["ng_tail"] + SIZES["ng_sink"]) * SIZES["fw_bias"] * SIZES["l_bias"]
    drive = SIZES["ng_drive"] * SIZES["fw_drive"] * SIZES["l_drive"]
    return pair + load + bias + drive


def test_hand_model_agrees_with_the_textbook_poles():
    dominant = 1 / (2 * np.pi * R_FIRST * CC * GM_SECOND * R_SECOND)
    second = GM_SECOND * CC / (2 * np.pi * (C_FIRST * CL + CC * (C_FIRST + CL)))
    zero = GM_SECOND / (2 * np.pi * CC)
    ugf = hand_ugf_hz()
    assert hand_bandwidth_hz() == pytest.approx(dominant, rel=0.01)
    assert GM_FIRST / (2 * np.pi * ugf * CC) * np.hypot(1, ugf / zero) / np.hypot(1, ugf / second) == pytest.approx(1, rel=0.01)
    assert hand_phase_margin_deg() == pytest.approx(90 - np.degrees(np.arctan(ugf / second) + np.arctan(ugf / zero)), abs=0.2)


# ac bench

def test_dc_gain(ac):
    assert ac["dc_gain_db"] == pytest.approx(hand_dc_gain_db(), abs=0.1)


def test_bandwidth(ac):
    assert ac["bandwidth_hz"] == pytest.approx(hand_bandwidth_hz(), rel=0.02)


def test_ugf(ac):
    assert ac["ugf_hz"] == pytest.approx(hand_ugf_hz(), rel=0.02)


def test_phase_margin(ac):
    assert ac["phase_margin_deg"] == pytest.approx(hand_phase_margin_deg(), abs=1.0)


def test_supply_power(ac):
    assert ac["supply_w"] == pytest.approx(TT["vdd"] * IBIAS, rel=0.01)


def test_area(ac):
    assert ac["area_um2"] == pytest.approx(hand_area_um2(), rel=0.01)


def test_operating_point(ac):
    # the dc loop carries no current at dc, so the output sits at vcm less the gain's share
    gain = GM_FIRST * R_FIRST * GM_SECOND * R_SECOND
    out = VCM * gain / (1 + gain)
    assert ac["out_v"] == pytest.approx(out, abs=1e-6)
    assert ac["first_stage_v"] == pytest.approx(-out / (GM_SECOND * R_SECOND), rel=1e-3)
    assert ac["tail_v"] == pytest.approx(IBIAS * R_TAIL, rel=1e-3)


# slew bench

@pytest.mark.parametrize("figure, current", [("slew_rise_v_us", RISE_CURRENT), ("slew_fall_v_us", FALL_CURRENT)])
def test_slew(slew, figure, current):
    assert slew[figure] == pytest.approx(current / CC * 1e-6, rel=0.03)


def test_rise_and_fall_are_not_swapped(slew):
    assert slew["slew_rise_v_us"] > 0 and slew["slew_fall_v_us"] > 0
    assert slew["slew_rise_v_us"] / slew["slew_fall_v_us"] == pytest.approx(RISE_CURRENT / FALL_CURRENT, rel=0.03)

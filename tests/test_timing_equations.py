import numpy as np
import pytest

from enatune import lut
from enatune.equations import EquationError, bbpd
from enatune.lut import LutError

SIGNED_OFF = bbpd.netlist_sizes(bbpd.NETLIST)
TT = ("tt", 27.0)


@pytest.fixture(scope="module")
def point():
    sizes = {name: np.array([value], dtype=float) for name, value in SIGNED_OFF.items()}
    return bbpd.timing_point(sizes, TT, cache=lut.Cache(progress=False))


# clock-to-output against a hand calculation

def test_clock_to_output_against_a_hand_calculation(point):
    # integration: P falls by the latch NMOS's threshold, then P and OP by the PMOS's, at the
    # tail current of a half; regeneration: tau times the log of half the supply over the
    # imbalance that 5 ps of the tail current leaves on P and OP; the output chain at a ramp of
    # two time constants
    current = point["current"][0]
    node_p, node_o = point["load"]["p"][0], point["load"]["op"][0]
    threshold_n = 0.401
    threshold_p = 0.42
    integration = (node_p * threshold_n + (node_p + node_o) * threshold_p) / current
    imbalance = 5e-12 * current / (node_p + node_o)
    regeneration = point["tau"][0] * np.log(0.6 / imbalance)
    output = bbpd.output_delay(point, 2 * point["tau"])[0]
    hand = (bbpd.evaluation_start(point)[0] + integration + regeneration + output) * 1e12

    flip = bbpd.flip_ps(point)
    equation = bbpd.clk_to_q_ps(point, centre_ps=flip)
    assert equation["early"][0] == pytest.approx(equation["late"][0])
    assert 0.67 < equation["early"][0] / hand < 1.5


# skew signs

def test_skew_on_the_far_side_of_the_flip_is_slower(point):
    flip = bbpd.flip_ps(point)[0]
    later = bbpd.clk_to_q_ps(point, centre_ps=flip + 2.0)
    earlier = bbpd.clk_to_q_ps(point, centre_ps=flip - 2.0)
    # REF 2 ps later than centred leaves the early cycle 3 ps and the late one 7 ps
    assert later["early"][0] > later["late"][0]
    assert earlier["late"][0] > earlier["early"][0]
    assert later["early"][0] == pytest.approx(earlier["late"][0], rel=1e-6)


def test_ref_beyond_the_flip_is_a_wrong_decision(point):
    flip = bbpd.flip_ps(point)[0]
    result = bbpd.clk_to_q_ps(point, centre_ps=flip + 6.0)
    assert np.isinf(result["early"][0]) and np.isfinite(result["late"][0])
    result = bbpd.clk_to_q_ps(point, centre_ps=flip - 6.0)
    assert np.isinf(result["late"][0]) and np.isfinite(result["early"][0])


@pytest.mark.parametrize("early, late", [(240.0, 230.0), (230.0, 240.0)])
def test_worst_clock_to_output_is_the_larger_edge(early, late):
    from enatune.verify_bbpd import worst_clk_to_q

    assert worst_clk_to_q({"early": np.array([early]), "late": np.array([late])})[0] == 240.0


# aperture over corners

@pytest.mark.parametrize("order", [("ss_cold", "tt", "ff_hot"), ("tt", "ff_hot", "ss_cold")])
def test_worst_flip_is_found_first_and_last(order):
    flips = {"ss_cold": np.array([-3.0, 0.2]), "tt": np.array([0.5, -0.4]), "ff_hot": np.array([1.0, 0.1])}
    worst, where = bbpd.worst_over_corners({name: flips[name] for name in order}, magnitude=True)
    assert list(worst) == [-3.0, -0.4]
    assert list(where) == ["ss_cold", "tt"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_value_without_magnitude_is_the_largest(order):
    values = {"a": np.array([-5.0]), "b": np.array([2.0])}
    worst, where = bbpd.worst_over_corners({name: values[name] for name in order})
    assert worst[0] == 2.0 and where[0] == "b"


def test_worst_of_nothing_or_a_garbled_corner_fails():
    with pytest.raises(EquationError, match="no corner"):
        bbpd.worst_over_corners({})
    with pytest.raises(EquationError, match="tt"):
        bbpd.worst_over_corners({"tt": np.array([np.nan]), "ss_cold": np.array([1.0])})


def test_aperture_over_corners_names_each_corner(monkeypatch):
    values = iter([np.array([0.4]), np.array([-1.5]), np.array([0.9])])
    monkeypatch.setattr(bbpd, "timing_point", lambda *args, **kwargs: None)
    monkeypatch.setattr(bbpd, "flip_ps", lambda point: next(values))
    flips, worst, where = bbpd.aperture_over_corners({}, {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0), "ff_hot": ("ff", 125.0)})
    assert list(flips) == ["tt", "ss_cold", "ff_hot"]
    assert worst[0] == -1.5 and where[0] == "ss_cold"


def test_missing_corner_table_fails():
    sizes = {name: np.array([value], dtype=float) for name, value in SIGNED_OFF.items()}
    with pytest.raises(LutError):
        bbpd.timing_point(sizes, ("tt", 85.0), cache=lut.Cache(progress=False))


def test_netlist_without_a_front_end_fails():
    with pytest.raises(EquationError, match="front end"):
        bbpd.form_of({"xmt": {}, "xm1a": {}})


# the latch's balance point against the testbench's operating point

def test_balance_point_matches_the_operating_point(point):
    # .op of the signed-off schematic at tt with CLK and REF held high (tests/cases/timing/balance.sp):
    # OP = ON = 0.5918 V, P = 0.01493 V, TAIL = 0.009731 V
    regen = point["regen"]
    assert regen["level"][0] == pytest.approx(0.5918, abs=0.005)
    assert regen["p"][0] == pytest.approx(0.01493, abs=0.002)
    assert regen["tail"][0] == pytest.approx(0.009731, abs=0.002)


def test_trim_resistance_against_the_kit_model():
    # the rppd resistor of the signed-off trim (0.5 x 1.935 um) read 1122.62 ohm at 27 C and
    # 1129.73 ohm at 125 C in an .op of the kit's model (tests/cases/timing/rppd.sp)
    assert bbpd.trim_resistance(0.5, 1.935, 27.0) == pytest.approx(1122.62, rel=0.005)
    assert bbpd.trim_resistance(0.5, 1.935, 125.0) == pytest.approx(1129.73, rel=0.005)


def test_retrimmed_flip_matches_a_full_evaluation(point):
    sizes = {name: np.array([value], dtype=float) for name, value in SIGNED_OFF.items()}
    full = bbpd.timing_point(dict(sizes, l_trim=np.array([3.0])), TT, cache=lut.Cache(progress=False))
    assert bbpd.flip_ps(bbpd.retrimmed(point, 3.0))[0] == pytest.approx(bbpd.flip_ps(full)[0], abs=0.02)
    # a longer trim delays the CLK path, so the flip moves later
    assert bbpd.flip_ps(bbpd.retrimmed(point, 3.0))[0] > bbpd.flip_ps(point)[0] + 1.0


@pytest.mark.parametrize("form", ["one_stage", "direct"])
def test_each_form_has_an_energy_and_a_flip(form):
    path = bbpd.NETLIST.parent / "forms" / f"{form}.spice"
    sizes = {name: np.array([value], dtype=float) for name, value in bbpd.netlist_defaults(path, bbpd.CELL, form_sizes(path)).items()}
    energy = bbpd.energy_fj(bbpd.operating_point(sizes, TT, path=path))
    point = bbpd.timing_point(sizes, TT, path=path)
    assert 20 < energy[0] < 200
    assert point["form"] == form and np.isfinite(bbpd.flip_ps(point)[0])


def form_sizes(path):
    from enatune import netlist

    return tuple(netlist.read(path).subcircuits[bbpd.CELL].params)

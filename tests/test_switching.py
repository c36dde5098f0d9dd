import math
import resource
import time

import numpy as np
import pytest

from enatune import junction, kit, lut, spice, stagecheck
from enatune.equations import EquationError, switching
from enatune.junction import JunctionError
from enatune.spice import SpiceError

CORNER = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.2}
VDD = 1.2

# slow ramps and light loads, where the short-circuit part is large; unequal strengths in both orders
POINTS = [
    {"fwn": 0.5, "fwp": 1.0, "fingers": 1, "length": 0.13, "transition_ps": 200, "load_ff": 0.5},
    {"fwn": 0.3, "fwp": 2.0, "fingers": 1, "length": 0.13, "transition_ps": 100, "load_ff": 2.0},
    {"fwn": 2.0, "fwp": 0.3, "fingers": 1, "length": 0.13, "transition_ps": 100, "load_ff": 2.0},
    {"fwn": 1.0, "fwp": 2.0, "fingers": 4, "length": 0.25, "transition_ps": 200, "load_ff": 5.0},
]


@pytest.fixture(scope="module")
def tables():
    return lut.Cache(progress=False)


@pytest.fixture(scope="module")
def junctions():
    return junction.Cache()


@pytest.fixture(scope="module")
def stage(tables, junctions):
    sizes = {"fwn": np.array([0.5, 2.0]), "fwp": np.array([1.0, 0.3]), "fingers": 1, "length": 0.13}
    return switching.stage_quantities(sizes, CORNER, cache=tables, junctions=junctions)


# junction capacitance

def test_junction_charge_matches_direct_reads_at_unseen_geometries(tmp_path, junctions):
    rows = junction.check([(kit.NMOS, "tt", 27.0), (kit.PMOS, "tt", 27.0)], tmp_path, cache=junctions)
    assert {row["fingers"] % 2 for row in rows} == {0, 1}
    assert {row["side"] for row in rows} == {"drain", "source"}
    worst = max(rows, key=lambda row: abs(row["error"]))
    assert abs(worst["error"]) <= junction.CHECK_TOLERANCE, worst


def test_even_fingers_give_the_source_the_outer_diffusions(junctions):
    drain = junction.junction_charge(kit.NMOS, 1.0, 2, 0.0, VDD, ("tt", 27), side="drain", cache=junctions)
    source = junction.junction_charge(kit.NMOS, 1.0, 2, 0.0, VDD, ("tt", 27), side="source", cache=junctions)
    odd_drain = junction.junction_charge(kit.NMOS, 1.0, 3, 0.0, VDD, ("tt", 27), side="drain", cache=junctions)
    odd_source = junction.junction_charge(kit.NMOS, 1.0, 3, 0.0, VDD, ("tt", 27), side="source", cache=junctions)
    assert source > 1.5 * drain
    assert odd_source == pytest.approx(odd_drain, rel=1e-12)


def test_junction_charge_is_signed_by_the_swing(junctions):
    up = junction.junction_charge(kit.PMOS, 0.5, 2, 0.0, VDD, ("ss", -40), cache=junctions)
    down = junction.junction_charge(kit.PMOS, 0.5, 2, VDD, 0.0, ("ss", -40), cache=junctions)
    assert up > 0
    assert down == pytest.approx(-up, rel=1e-12)


def test_junction_geometry_at_and_past_the_limits(junctions):
    junction.junction_charge(kit.NMOS, kit.MIN_W, 1, 0.0, VDD, ("tt", 27), cache=junctions)
    with pytest.raises(JunctionError, match="finger widths"):
        junction.junction_charge(kit.NMOS, kit.MIN_W - 0.005, 1, 0.0, VDD, ("tt", 27), cache=junctions)
    with pytest.raises(JunctionError, match="finger counts"):
        junction.junction_charge(kit.NMOS, 1.0, 0, 0.0, VDD, ("tt", 27), cache=junctions)
    with pytest.raises(JunctionError, match="finger counts"):
        junction.junction_charge(kit.NMOS, 1.0, 1.5, 0.0, VDD, ("tt", 27), cache=junctions)


def test_junction_bias_at_and_past_the_characterised_range(junctions):
    low, high = junctions.sweep.voltages[0], junctions.sweep.voltages[-1]
    junction.junction_charge(kit.NMOS, 1.0, 1, low, high, ("tt", 27), cache=junctions)
    with pytest.raises(JunctionError, match="v_to"):
        junction.junction_charge(kit.NMOS, 1.0, 1, 0.0, high + 0.01, ("tt", 27), cache=junctions)
    with pytest.raises(JunctionError, match="v_from"):
        junction.junction_charge(kit.NMOS, 1.0, 1, low - 0.01, 0.0, ("tt", 27), cache=junctions)
    with pytest.raises(JunctionError, match="v_to"):
        junction.junction_charge(kit.NMOS, 1.0, 1, 0.0, math.nan, ("tt", 27), cache=junctions)


def test_junction_corner_not_in_the_kit(junctions):
    with pytest.raises(kit.KitError, match="nokit"):
        junction.junction_charge(kit.NMOS, 1.0, 1, 0.0, VDD, ("nokit", 27), cache=junctions)


def test_junction_read_refuses_missing_and_garbled_figures():
    geometries = [(1.0, 1)]
    voltages = [0.0, 0.6, 1.2]
    figures = {f"@n.x0.n{kit.NMOS}[cjd]": [3e-16, 2.5e-16, 2e-16]}
    with pytest.raises(JunctionError, match=r"cjs\] was printed 0 times"):
        junction.read(figures, kit.NMOS, geometries, voltages, "case")
    figures[f"@n.x0.n{kit.NMOS}[cjs]"] = [3e-16, -2.5e-16, 2e-16]
    with pytest.raises(JunctionError, match="not all positive"):
        junction.read(figures, kit.NMOS, geometries, voltages, "case")
    with pytest.raises(SpiceError, match="not a finite number"):
        spice.parse_figures(f"@n.x0.n{kit.NMOS}[cjd] = nan\n", "case")


def test_junction_fit_refuses_capacitances_that_are_not_linear_in_the_geometry():
    geometries = junction.Sweep().geometries
    read_values = np.random.default_rng(7).uniform(1e-16, 1e-15, (len(geometries), 2, 3))
    with pytest.raises(JunctionError, match="misses a read capacitance"):
        junction.fit(kit.NMOS, geometries, read_values)


# equation against the testbench

def test_equation_against_the_testbench_at_slow_ramps_and_light_loads(tmp_path, tables, junctions):
    start = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.time()
    rows = stagecheck.compare(POINTS, CORNER, tmp_path, workers=3, cache=tables, junctions=junctions)
    for row in rows:
        assert row["error_fall_pct"] <= 100 * stagecheck.TOLERANCE, row
        assert row["error_cycle_pct"] <= 100 * stagecheck.TOLERANCE, row
        assert row["error_rise_pct"] <= 100 * stagecheck.TOLERANCE, row
    end = resource.getrusage(resource.RUSAGE_SELF)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(getattr(end, name) - getattr(start, name) + getattr(finished, name) - getattr(children, name) for name in ("ru_utime", "ru_stime"))
    print(f"stage check: {len(rows)} points, {cpu:.1f} CPU s, {time.time() - began:.1f} s")


def test_testbench_charge_of_a_heavy_load(tmp_path):
    point = {"fwn": 0.5, "fwp": 1.0, "fingers": 1, "length": 0.13, "transition_ps": 20, "load_ff": 50.0}
    name, deck, expect = stagecheck.bench_job("heavy", point, CORNER)
    figures = stagecheck.bench_figures(spice.run_deck(deck, tmp_path, name=name, expect=expect), name)
    # the load takes 60 fC; the devices' own capacitances add a few percent
    assert 60.0 < figures["supply_fall_fc"] < 66.0
    assert abs(figures["supply_rise_fc"]) < 3.0
    assert figures["input_rise_fc"] == pytest.approx(-figures["input_fall_fc"], rel=0.01)
    assert figures["out_rise_ps"] > figures["out_fall_ps"] > 0


def test_missing_and_garbled_testbench_figures_fail():
    figures = {name: [1.0] for name in stagecheck.FIGURES}
    del figures["supply_fall_fc"]
    with pytest.raises(SpiceError, match="supply_fall_fc is missing or garbled"):
        stagecheck.bench_figures(figures, "case")
    figures["supply_fall_fc"] = [1.0, 2.0]
    with pytest.raises(SpiceError, match="supply_fall_fc"):
        stagecheck.bench_figures(figures, "case")
    figures["supply_fall_fc"] = [math.nan]
    with pytest.raises(SpiceError, match="supply_fall_fc"):
        stagecheck.bench_figures(figures, "case")
    with pytest.raises(SpiceError, match="not a finite number"):
        spice.parse_figures("supply_fall_fc = garbled\n", "case")


def test_settling_at_and_past_the_limit():
    figures = {name: [1.0] for name in stagecheck.FIGURES}
    figures["settle_fall_mv"] = [stagecheck.SETTLED_MV]
    stagecheck.bench_figures(figures, "case")
    figures["settle_fall_mv"] = [stagecheck.SETTLED_MV * 1.01]
    with pytest.raises(SpiceError, match="fall window"):
        stagecheck.bench_figures(figures, "case")


def test_a_point_without_a_size_fails():
    point = dict(POINTS[0])
    del point["fwp"]
    with pytest.raises(EquationError, match="fwp"):
        stagecheck.points_array([point])


def test_a_zero_testbench_value_cannot_be_judged():
    with pytest.raises(EquationError, match="cannot be compared"):
        stagecheck.error(1.0, 0.0)


# the equation alone

def test_unequal_strengths_in_both_orders(stage):
    result = switching.switching_energy(stage, 100e-12, 2e-15)
    weak_pmos, weak_nmos = 1, 0
    # the weak PMOS of candidate 1 slows the rising output, and the weak NMOS of 0 the falling one
    assert result["output_transition_fall"][weak_pmos] > result["output_transition_fall"][weak_nmos]
    assert result["output_transition_rise"][weak_nmos] > result["output_transition_rise"][weak_pmos]
    for name in ("energy_rise", "energy_fall", "net_fall", "short_circuit_fall"):
        assert np.all(np.isfinite(result[name]))
    assert np.all(result["net_rise"] == 0)


def test_one_edge_alone_gives_what_both_give(stage):
    both = switching.switching_energy(stage, 100e-12, 2e-15)
    fall = switching.switching_energy(stage, 100e-12, 2e-15, edges=("fall",))
    assert set(fall) == {key for key in both if not key.endswith("_rise")}
    for key, value in fall.items():
        assert np.array_equal(value, both[key]), key
    with pytest.raises(EquationError, match="edges"):
        switching.switching_energy(stage, 100e-12, 2e-15, edges=("up",))


def test_every_step_solves_the_implicit_euler_residual(stage):
    from scipy.interpolate import RegularGridInterpolator

    # a 20 ps ramp pushes the output 0.1 V past its rail, where the swapped device conducts
    gate_axis, drain_axis = switching.GATE, switching.DRAIN
    grids = {f"{name}_{side}": np.asarray(stage[f"{name}_{side}"]) for name in switching.GRIDS for side in "np"}
    body = {side: stage[f"body_{side}"] for side in "np"}
    fixed = (stage["junction_n"] + stage["junction_p"]) / VDD
    supply = np.full(2, VDD)

    def read(key, candidate, gate, drain):
        table = RegularGridInterpolator((gate_axis, drain_axis), grids[key][candidate])
        return table(np.stack([np.clip(gate, gate_axis[0], gate_axis[-1]), np.clip(drain, drain_axis[0], drain_axis[-1])], axis=-1))

    def current(side, candidate, gate, drain):
        forward = read(f"current_{side}", candidate, gate, drain) * np.clip(drain / drain_axis[0], 0.0, 1.0)
        shifted = gate - drain * (1 + body[side][candidate])
        return forward - read(f"current_{side}", candidate, shifted, -drain) * np.clip(-drain / drain_axis[0], 0.0, 1.0)

    for rising in (True, False):
        record = []
        switching.crossing_charge(grids, body, fixed, np.full(2, 20e-12), supply, rising, record=record)
        steps = {key: np.array([entry[key] for entry in record]) for key in record[0]}
        assert np.max(np.abs(steps["output_next"] - VDD / 2)) > VDD / 2 + 0.1
        for candidate in range(2):
            gate, gate_next, output, output_next, step = (steps[key][:, candidate] for key in ("gate", "gate_next", "output", "output_next", "step"))
            node = fixed[candidate] + read("cdd_grid_n", candidate, gate, output) + read("cdd_grid_p", candidate, VDD - gate, VDD - output)
            feed = read("cgd_grid_n", candidate, gate, output) + read("cgd_grid_p", candidate, VDD - gate, VDD - output)
            flow = current("p", candidate, VDD - gate_next, VDD - output_next) - current("n", candidate, gate_next, output_next)
            residual = node * (output_next - output) - feed * (gate_next - gate) - step * flow
            assert np.max(np.abs(residual / node)) < 1e-10


def mirror_stage(strength_n, strength_p, miller=0.2e-15):
    gate, drain = np.meshgrid(switching.GATE, switching.DRAIN, indexing="ij")
    square = np.maximum(gate - 0.4, 0.0) ** 2 * np.tanh(drain / 0.15) + 1e-12
    stage = {
        "current_n": strength_n * square,
        "current_p": strength_p * square,
        "cdd_grid_n": np.full(gate.shape, 0.4e-15),
        "cdd_grid_p": np.full(gate.shape, 0.4e-15),
        "cgd_grid_n": np.full(gate.shape, miller),
        "cgd_grid_p": np.full(gate.shape, miller),
    }
    for side in "np":
        stage.update({f"cdd_{side}": 0.4e-15, f"cgd_off_{side}": 0.2e-15, f"cgd_{side}": 0.3e-15, f"cgg_{side}": 1e-15, f"junction_{side}": 0.2e-15, f"body_{side}": 0.1})
    return stage


def test_swapped_strengths_mirror_the_edges():
    first = switching.switching_energy(mirror_stage(4e-4, 1e-4), 100e-12, 1e-15)
    second = switching.switching_energy(mirror_stage(1e-4, 4e-4), 100e-12, 1e-15)
    assert first["output_transition_rise"] == pytest.approx(second["output_transition_fall"], rel=1e-6)
    assert first["crossing_rise"] == pytest.approx(second["crossing_fall"], rel=1e-6)
    assert first["crossing_fall"] == pytest.approx(second["crossing_rise"], rel=1e-6)
    assert first["output_transition_fall"] > first["output_transition_rise"]


def test_missing_stage_entry_fails(stage):
    broken = {key: value for key, value in stage.items() if key != "current_n"}
    with pytest.raises(EquationError, match="current_n"):
        switching.switching_energy(broken, 100e-12, 1e-15)


def test_garbled_stage_entry_fails(stage):
    with pytest.raises(EquationError, match="cgd_p .*not a number"):
        switching.switching_energy(dict(stage, cgd_p="garbled"), 100e-12, 1e-15)
    with pytest.raises(EquationError, match="junction_n"):
        switching.switching_energy(dict(stage, junction_n=np.array([np.nan, 1e-16])), 100e-12, 1e-15)
    with pytest.raises(EquationError, match="grid"):
        switching.switching_energy(dict(stage, current_p=stage["current_p"][..., :-1]), 100e-12, 1e-15)
    with pytest.raises(EquationError, match="negative"):
        switching.switching_energy(dict(stage, current_p=-stage["current_p"]), 100e-12, 1e-15)


def test_supply_at_and_past_the_grid(stage, tables, junctions):
    switching.switching_energy(stage, 100e-12, 1e-15, vdd=switching.GATE[-1])
    with pytest.raises(EquationError, match="past the grid"):
        switching.switching_energy(stage, 100e-12, 1e-15, vdd=switching.GATE[-1] + 0.01)
    with pytest.raises(EquationError, match="outside the grid"):
        switching.stage_quantities({"fwn": 0.5, "fwp": 1.0, "fingers": 1, "length": 0.13}, CORNER, vdd=1.21, cache=tables, junctions=junctions)


def test_ramp_and_load_limits(stage):
    switching.switching_energy(stage, 100e-12, 0.0)
    with pytest.raises(EquationError, match="transition"):
        switching.switching_energy(stage, 0.0, 1e-15)
    with pytest.raises(EquationError, match="must not be negative"):
        switching.switching_energy(stage, 100e-12, -1e-18)


def test_overshoot_at_and_past_the_bracket():
    # with negligible currents a ramp through both gate-drain capacitances m pushes the output
    # 2 m VDD / C past the rail, C being both cdd and the junctions' charge over VDD
    node = 0.8e-15 + 0.4e-15 / VDD
    inside = 0.99 * switching.OVERSHOOT * node / (2 * VDD)
    outside = 1.01 * switching.OVERSHOOT * node / (2 * VDD)
    result = switching.switching_energy(mirror_stage(1e-9, 1e-9, inside), 1e-15, 0.0)
    assert result["overshoot_rise"] == pytest.approx(0.99 * switching.OVERSHOOT, rel=0.01)
    with pytest.raises(EquationError, match="bracket"):
        switching.switching_energy(mirror_stage(1e-9, 1e-9, outside), 1e-15, 0.0)


def test_fractional_finger_count_fails(tables, junctions):
    with pytest.raises(EquationError, match="whole numbers"):
        switching.stage_quantities({"fwn": 0.5, "fwp": 1.0, "fingers": 1.5, "length": 0.13}, CORNER, cache=tables, junctions=junctions)


def test_garbled_junction_manifest_fails(tmp_path):
    from enatune import junction

    cache = junction.Cache(root=tmp_path)
    cache.folder.mkdir(parents=True)
    cache.manifest_path().write_text("[1, 2]")
    with pytest.raises(junction.JunctionError, match="junction manifest .* cannot be read"):
        cache.manifest()

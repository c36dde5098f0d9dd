"""The stage energy equation (enatune.equations.switching) against the single-stage testbench."""

from pathlib import Path

import numpy as np

from enatune import spice
from enatune.equations import EquationError, switching

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "inverter_energy.sp"
FIGURES = ("supply_rise_fc", "supply_fall_fc", "input_rise_fc", "input_fall_fc", "out_fall_ps", "out_rise_ps", "settle_rise_mv", "settle_fall_mv")
POINT = ("fwn", "fwp", "fingers", "length", "transition_ps", "load_ff")

# the total of the charging edge and of the cycle must agree within this share where the
# short-circuit part is at least SHORT_CIRCUIT_SHARE of the charging edge's energy
TOLERANCE = 0.05
SHORT_CIRCUIT_SHARE = 0.3

# an output farther than this from its rail at the end of a window has not settled, and the
# charge of that window is short
SETTLED_MV = 1.0


def bench_job(name, point, corner):
    params = {
        "fwn": f"{point['fwn']:g}u",
        "fwp": f"{point['fwp']:g}u",
        "fingers": int(point["fingers"]),
        "length": f"{point['length']:g}u",
        "ramp": f"{point['transition_ps']:g}p",
        "cload": f"{point['load_ff']:g}f",
    }
    deck = spice.bench_deck(BENCH, [], process=corner["process"], temp=corner["temp"], vdd=corner["vdd"], params=params)
    return name, deck, FIGURES


def bench_figures(figures, source):
    """The testbench's figures in J and s, refused when one is missing or not a number."""
    values = {}
    for name in FIGURES:
        printed = figures.get(name)
        if not printed or len(printed) != 1 or not np.isfinite(printed[0]):
            raise spice.SpiceError(f"{source}: figure {name} is missing or garbled: {printed!r}")
        values[name] = printed[0]
    for edge in ("rise", "fall"):
        if values[f"settle_{edge}_mv"] > SETTLED_MV:
            raise spice.SpiceError(
                f"{source}: the output is {values[f'settle_{edge}_mv']:.3g} mV from its rail at the end of the {edge} window, "
                f"more than {SETTLED_MV:g} mV, so its charge is short"
            )
    return values


def points_array(points):
    for index, point in enumerate(points):
        missing = [key for key in POINT if key not in point]
        if missing:
            raise EquationError(f"point {index} gives no {', '.join(missing)}")
    return {key: np.array([float(point[key]) for point in points]) for key in POINT}


def compare(points, corner, folder, workers=3, cache=None, junctions=None):
    """Equation and testbench per point at one corner (a dict of the limits file); one row each."""
    points = list(points)
    values = points_array(points)
    vdd = float(corner["vdd"])
    stage = switching.stage_quantities(
        {key: values[key] for key in ("fwn", "fwp", "fingers", "length")}, corner, vdd=vdd, cache=cache, junctions=junctions
    )
    equation = switching.switching_energy(stage, values["transition_ps"] * 1e-12, values["load_ff"] * 1e-15, vdd)

    jobs = [bench_job(f"{corner['name']}_{index}", point, corner) for index, point in enumerate(points)]
    results = spice.run_parallel(jobs, Path(folder), workers)

    rows = []
    for index, (point, figures) in enumerate(zip(points, results)):
        bench = bench_figures(figures, Path(folder) / jobs[index][0])
        row = {"corner": corner["name"], **point}
        for edge, output in (("rise", "out_fall_ps"), ("fall", "out_rise_ps")):
            measured = bench[f"supply_{edge}_fc"] * 1e-15 * vdd
            predicted = float(equation[f"energy_{edge}"][index])
            net = float(equation[f"net_{edge}"][index])
            row[f"bench_{edge}_fj"] = measured * 1e15
            row[f"equation_{edge}_fj"] = predicted * 1e15
            row[f"net_{edge}_fj"] = net * 1e15
            row[f"error_{edge}_pct"] = error(predicted, measured)
            row[f"short_circuit_error_{edge}_pct"] = error(predicted - net, measured - net)
            row[f"bench_output_{edge}_ps"] = bench[output]
            row[f"equation_output_{edge}_ps"] = float(equation[f"output_transition_{edge}"][index]) * 1e12
            row[f"equation_overshoot_{edge}_v"] = float(equation[f"overshoot_{edge}"][index])
        cycle_bench = row["bench_rise_fj"] + row["bench_fall_fj"]
        cycle_equation = row["equation_rise_fj"] + row["equation_fall_fj"]
        row["bench_cycle_fj"] = cycle_bench
        row["equation_cycle_fj"] = cycle_equation
        row["error_cycle_pct"] = error(cycle_equation, cycle_bench)
        row["short_circuit_share"] = (row["bench_fall_fj"] - row["net_fall_fj"]) / row["bench_fall_fj"]
        row["judged"] = row["short_circuit_share"] >= SHORT_CIRCUIT_SHARE
        row["miss"] = bool(row["judged"] and max(row["error_fall_pct"], row["error_cycle_pct"]) > 100 * TOLERANCE)
        rows.append(row)
    return rows


def error(predicted, measured):
    """NEMESIS2.0 Eq. 5 in percent, without a floor; a zero testbench value cannot be judged."""
    if measured == 0 or not np.isfinite(measured) or not np.isfinite(predicted):
        raise EquationError(f"the testbench value {measured!r} cannot be compared with {predicted!r}")
    return 100 * abs(predicted - measured) / abs(measured)

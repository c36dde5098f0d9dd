"""Regeneration time constant of the BBPD's latch, from the exponential growth of its
differential output v(op) - v(on) near the metastable point.

The reference source rises over 83 ps through 1 kohm against one clock edge, so both gates of
the input pair are driven by edges through their buffers, as in operation. The flip search of
enatune.search, run on the same testbench, finds the source position at which the decision
flips. Two runs then place the source a small step either side of the flip, so the latch starts
close to its balance and resolves once toward EARLY and once toward LATE.

In each run the time constant is taken from the last upward crossings of 20 mV and 200 mV by
|v(op) - v(on)|, and again from 40 mV and 100 mV. The two must agree within 20%, which shows
that both pairs lie in the exponential growth, and the 20 mV crossing must come after both
gates of the pair are within 5% of the supply, so that no input difference is left to drive the
growth. The larger of the two sides' time constants is reported.
"""

import math
from pathlib import Path

from enatune import command
from enatune.offset import straighten
from enatune.search import FlipError, Probe, find_flips
from enatune.spice import SpiceError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "regen.sp"

# search over the reference source's rise (50%) against the clock edge's, in ps
TIMES_PS = (40, 60, 80, 100, 150, 200, 300, 450, 700, 1000, 1500)
WINDOW_PS = (-27.0, 21.0)
BISECTIONS = 2
SEARCH_RUNS = 10
RESOLUTION_PS = 0.005
TOLERANCE_PS = 0.1
SATURATION = math.atanh(0.95)

# the source is placed this far before the flip for EARLY and after it for LATE
STEP_PS = 0.05
SIDES = {"early": -1, "late": 1}

OUTER_MV = (20, 200)
INNER_MV = (40, 100)
LEVELS_MV = tuple(sorted(OUTER_MV + INNER_MV))
CROSSINGS = tuple(f"t_{level}" for level in LEVELS_MV)
GATES = ("t_refg", "t_vref")
AGREEMENT = 0.2
MAX_STEP = "2p"
# a resolved output is within 10% of the supply
RESOLVED = 0.9


class RegenError(SpiceError):
    """A regeneration run that cannot give a time constant."""


def search_names():
    return ("vdd_level", "skew", "diff_end") + tuple(f"diff_{time}" for time in TIMES_PS)


def figure_names():
    return ("vdd_level", "diff_end") + GATES + CROSSINGS


def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise RegenError(f"figure {name} was not printed")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise RegenError(f"figure {name} is not one finite number: {values!r}")
    return values[0]


def parameters(at_ps, max_step):
    return {"ref_at": f"{at_ps:.6f}p", "max_step": max_step}


# flip search

def read_probe(figures, at_ps):
    """One search run at source position `at_ps`; the sign of the differential at the end of the
    clock-high phase is the decision."""
    vdd = figure(figures, "vdd_level")
    end = figure(figures, "diff_end")
    if end == 0:
        raise FlipError(f"the latch has not left balance by the end of the evaluation at {at_ps:.6f} ps")
    values = tuple(straighten(figure(figures, f"diff_{time}"), vdd) for time in TIMES_PS)
    values += (straighten(end, vdd),)
    return Probe(at_ps, end > 0, values, {"pin_skew_ps": figure(figures, "skew") * 1e12})


def find_flip(target, max_step=MAX_STEP, window=WINDOW_PS):
    """The flip of the decision (search.Flip), over the source position in ps, searched from
    `window` (low, high), which an equation check moves about a candidate's own flip."""

    def probe(points):
        (at_ps,) = points.values()
        figures = target.run(BENCH, parameters(at_ps, max_step), expect=search_names(), may_fail=CROSSINGS + GATES)
        return {"flip": read_probe(figures, at_ps)}

    return find_flips(
        probe,
        ["flip"],
        *window,
        bisections=BISECTIONS,
        runs=SEARCH_RUNS,
        resolution=RESOLUTION_PS,
        tolerance=TOLERANCE_PS,
        saturation=SATURATION,
    )["flip"]


# time constant of one run

def time_constant(figures, levels):
    """Seconds per neper between the crossings of two levels (mV)."""
    low, high = levels
    start = figure(figures, f"t_{low}")
    end = figure(figures, f"t_{high}")
    if not end > start:
        raise RegenError(
            f"|v(op) - v(on)| crossed {high} mV at {end * 1e12:.2f} ps, not after {low} mV at {start * 1e12:.2f} ps"
        )
    return (end - start) / math.log(high / low)


def read_run(figures, side, step_ps=STEP_PS):
    """The time constant of one run, toward `side` ("early" or "late"), from its figures."""
    vdd = figure(figures, "vdd_level")
    end = figure(figures, "diff_end")
    times = [figure(figures, name) for name in CROSSINGS]
    if times != sorted(times):
        raise RegenError(f"{side}: the level crossings are out of order: {times}")

    # decision, positive toward LATE
    if abs(end) < RESOLVED * vdd:
        raise RegenError(f"{side}: the latch has not resolved before the reset (v(op) - v(on) = {end:.3f} V)")
    resolved = "late" if end > 0 else "early"
    if resolved != side:
        where = "before" if SIDES[side] < 0 else "after"
        raise RegenError(
            f"the reference {step_ps:g} ps {where} the flip gave {resolved.upper()}, "
            f"so the latch did not start on the {side.upper()} side of its balance"
        )

    # the growth must start once the gates are level
    gates = max(figure(figures, name) for name in GATES)
    start = figure(figures, f"t_{OUTER_MV[0]}")
    if not start > gates:
        raise RegenError(
            f"{side}: |v(op) - v(on)| passed {OUTER_MV[0]} mV at {start * 1e12:.2f} ps, before the pair's "
            f"gates settled at {gates * 1e12:.2f} ps, so an input difference drove the growth"
        )

    outer = time_constant(figures, OUTER_MV)
    inner = time_constant(figures, INNER_MV)
    if abs(inner - outer) > AGREEMENT * outer:
        raise RegenError(
            f"{side}: the time constant is {outer * 1e12:.2f} ps from {OUTER_MV[0]} to {OUTER_MV[1]} mV "
            f"but {inner * 1e12:.2f} ps from {INNER_MV[0]} to {INNER_MV[1]} mV, so the growth is not "
            f"exponential there"
        )
    return outer


def slowest(taus):
    """The side and time constant of the slower regeneration, from {side: seconds}."""
    if not taus:
        raise RegenError("no time constant was measured")
    return max(taus.items(), key=lambda item: item[1])


def side_runs(target, flip_ps, max_step=MAX_STEP, step_ps=STEP_PS):
    """{side: figures} of one run on each side of the flip at `flip_ps`."""
    runs = {}
    for side, sign in SIDES.items():
        params = parameters(flip_ps + sign * step_ps, max_step)
        runs[side] = target.run(BENCH, params, expect=figure_names())
    return runs


def time_constants(target, max_step=MAX_STEP, step_ps=STEP_PS, window=WINDOW_PS):
    """{side: seconds} and the flip, from a search and one run on each side, all at `max_step`."""
    flip = find_flip(target, max_step, window)
    runs = side_runs(target, flip.x, max_step, step_ps)
    return {side: read_run(figures, side, step_ps) for side, figures in runs.items()}, flip


def measure(target):
    taus, flip = time_constants(target)
    _, tau = slowest(taus)
    return [
        ("tau_ps", tau * 1e12),
        ("tau_early_ps", taus["early"] * 1e12),
        ("tau_late_ps", taus["late"] * 1e12),
        ("regen_flip_ps", flip.x),
        ("regen_flip_skew_ps", flip.at_flip("pin_skew_ps")),
        ("regen_step_ps", STEP_PS),
        ("regen_runs", float(target.runs)),
    ]


if __name__ == "__main__":
    raise SystemExit(command.main("regen", measure))

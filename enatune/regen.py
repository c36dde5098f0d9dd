"""Regeneration time constant of the BBPD's latch, from the exponential growth of its
differential output v(op) - v(on) near the metastable point.

The reference is held at the flip level of enatune.level plus or minus half a millivolt, with
the internal reference started where the settle testbench leaves it, as in the level search,
so the latch settles close to its balance before it resolves, once toward EARLY and once
toward LATE. In each run the time constant is taken from the last upward crossings of 20 mV and
200 mV by |v(op) - v(on)|, and again from 40 mV and 100 mV; the two must agree within 20%,
which shows that both pairs lie in the exponential growth. The larger of the two sides' time
constants is reported.
"""

import math
from pathlib import Path

from enatune import command
from enatune.level import flip_level
from enatune.offset import settled_reference
from enatune.spice import SpiceError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "regen.sp"

# reference offsets from the flip level, in mV, with the decision that each must give
OFFSETS_MV = {"early": 0.5, "late": -0.5}
OUTER_MV = (20, 200)
INNER_MV = (40, 100)
LEVELS_MV = tuple(sorted(OUTER_MV + INNER_MV))
AGREEMENT = 0.2
MAX_STEP = "2p"
# a resolved output is within 10% of the supply
RESOLVED = 0.9


class RegenError(SpiceError):
    """A regeneration run that cannot give a time constant."""


def figure_names():
    return ("vdd_level", "diff_end") + tuple(f"t_{level}" for level in LEVELS_MV)


def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise RegenError(f"figure {name} was not printed")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise RegenError(f"figure {name} is not one finite number: {values!r}")
    return values[0]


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


def read_run(figures, side):
    """The time constant of one run, toward `side` ("early" or "late"), from its figures."""
    vdd = figure(figures, "vdd_level")
    end = figure(figures, "diff_end")
    times = [figure(figures, f"t_{level}") for level in LEVELS_MV]
    if times != sorted(times):
        raise RegenError(f"{side}: the level crossings are out of order: {times}")

    # decision, positive toward LATE
    if abs(end) < RESOLVED * vdd:
        raise RegenError(f"{side}: the latch has not resolved before the reset (v(op) - v(on) = {end:.3f} V)")
    resolved = "late" if end > 0 else "early"
    if resolved != side:
        raise RegenError(
            f"the reference {OFFSETS_MV[side]:+g} mV from the flip level gave {resolved.upper()}, "
            f"so the latch did not start on the {side.upper()} side of its balance"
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


def time_constants(target, level, vref_start, max_step=MAX_STEP):
    """{side: seconds} from one run on each side of the flip level, with the internal reference
    started at vref_start (volts)."""
    taus = {}
    for side, offset_mv in OFFSETS_MV.items():
        params = {"ref_level": level + offset_mv * 1e-3, "vref_start": vref_start, "max_step": max_step}
        figures = target.run(BENCH, params, expect=figure_names())
        taus[side] = read_run(figures, side)
    return taus


def measure(target):
    # the level search settles the internal reference in its own run but does not return it
    level, _ = flip_level(target)
    vref_start = settled_reference(target)
    taus = time_constants(target, level, vref_start)
    _, tau = slowest(taus)
    return [
        ("tau_ps", tau * 1e12),
        ("tau_early_ps", taus["early"] * 1e12),
        ("tau_late_ps", taus["late"] * 1e12),
        ("regen_level_v", level),
        ("regen_vref_start_v", vref_start),
        ("regen_runs", float(target.runs)),
    ]


if __name__ == "__main__":
    raise SystemExit(command.main("regen", measure))

"""Time offset of the BBPD: the pin skew at which the decision flips, after a forced EARLY and
after a forced LATE decision, found by a search of at most twelve transient runs.

The search moves the reference source (before its 1 kohm) in ps against the probed clock edge.
It checks the bracket at both ends of the window, bisects twice, then takes secant steps on the
latch's differential output at fixed times after the edge. Each run probes both histories.
"""

import math
from pathlib import Path

from enatune import command
from enatune.search import FlipError, Probe, find_flips

BENCH = Path(__file__).resolve().parent.parent / "benches" / "offset.sp"
SETTLE = BENCH.with_name("settle.sp")
HISTORIES = ("after_early", "after_late")
TIMES_PS = (40, 60, 80, 100, 150, 200, 300, 400, 450)

# the mismatch samples spread with a sigma of up to 5 ps after extraction, so the window holds
# about four sigma
WINDOW_PS = 24.0
BISECTIONS = 2
# the last runs close searches that end a step short near an undecided window, where the
# latch has not resolved before its reset and only halving narrows the bracket
RUNS = 12
RESOLUTION_PS = 0.1
# a bracket this narrow, with the latch differential on the side of each decision, gives the flip
# by interpolation
TOLERANCE_PS = 2.0
# a differential output beyond 95% of the supply carries no more information
SATURATION = math.atanh(0.95)
# the pin lags the source by a few ps, so the window is centred there
SOURCE_LEAD_PS = -3.0
# the internal reference counts as settled when its last period moves it less than this
SETTLED_V = 1e-3
# the CLK buffer drives VREF, which is low while CLK is low at the start of every testbench; the
# static threshold of the first layout needed the settle run instead
VREF_START = 0.0
# a forced decision must reach 90% of the supply, and a probed one must put the outputs half
# the supply apart, because the output stage settles slowly after a late flip at ss_hot
LEVEL = 0.1
DECIDED = 0.5


def figure_names():
    names = ["forced_early", "forced_late", "after_early_skew", "after_late_skew", "vdd_level"]
    for history in HISTORIES:
        names += [f"{history}_early", f"{history}_late"]
        names += [f"{history}_diff_{time}" for time in TIMES_PS]
    return tuple(names)


def straighten(diff, vdd):
    """The latch's differential output mapped by atanh(diff / vdd), which is close to linear in
    the skew at a fixed time even as the output approaches the rails."""
    ratio = diff / vdd
    if not abs(ratio) < 1:
        ratio = math.copysign(0.999999, ratio)
    return math.atanh(ratio)


def decision(figures, history, vdd):
    """True for LATE; outputs less than half the supply apart are no decision and fail."""
    early = figures[f"{history}_early"][0]
    late = figures[f"{history}_late"][0]
    if abs(late - early) < DECIDED * vdd:
        raise FlipError(f"{history}: EARLY at {early:.3f} V and LATE at {late:.3f} V are not a decision")
    return late > early


def read_probe(figures, points):
    """Probes of one run from its figures; the forced decisions must have taken."""
    vdd = figures["vdd_level"][0]
    high = (1 - LEVEL) * vdd
    if not figures["forced_early"][0] > high:
        raise FlipError(f"the forced EARLY decision did not take (EARLY at {figures['forced_early'][0]:.3f} V)")
    if not figures["forced_late"][0] > high:
        raise FlipError(f"the forced LATE decision did not take (LATE at {figures['forced_late'][0]:.3f} V)")

    probes = {}
    for history, x in points.items():
        values = tuple(straighten(figures[f"{history}_diff_{time}"][0], vdd) for time in TIMES_PS)
        skew_ps = figures[f"{history}_skew"][0] * 1e12
        probes[history] = Probe(x, decision(figures, history, vdd), values, {"pin_skew_ps": skew_ps})
    return probes


def settled_reference(target, settle=None):
    """The internal reference at the phase where the testbench starts: VREF_START, or with a
    settle testbench, its value after 12 clock periods of that testbench."""
    if settle is None:
        return VREF_START
    if "vref_start" in target.shared:
        return target.shared["vref_start"]
    figures = target.run(settle, {}, expect=("vref_start", "vref_before"))
    start, before = figures["vref_start"][0], figures["vref_before"][0]
    if abs(start - before) > SETTLED_V:
        raise FlipError(f"the internal reference moved {1e3 * (start - before):.2f} mV in the last settle period")
    target.shared["vref_start"] = start
    return start


def measure(target, centre=SOURCE_LEAD_PS, runs=RUNS, bench=None, settle=None):
    """Figures of the search on `target`; a study may move the window's centre (ps, at the
    source), allow more runs than sign-off does, run copies of the testbenches with other
    source edges, or start the internal reference from a settle testbench."""

    vref_start = settled_reference(target, settle)
    bench = bench or BENCH

    def probe(points):
        params = {f"{history.removeprefix('after_')}_at": f"{x:.6f}p" for history, x in points.items()}
        params["vref_start"] = vref_start
        figures = target.run(bench, params, expect=figure_names())
        return read_probe(figures, points)

    flips = find_flips(
        probe,
        HISTORIES,
        centre - WINDOW_PS,
        centre + WINDOW_PS,
        bisections=BISECTIONS,
        runs=runs,
        resolution=RESOLUTION_PS,
        tolerance=TOLERANCE_PS,
        saturation=SATURATION,
    )
    after_early = flips["after_early"].at_flip("pin_skew_ps")
    after_late = flips["after_late"].at_flip("pin_skew_ps")
    return [
        ("time_offset_ps", (after_early + after_late) / 2),
        ("time_offset_after_early_ps", after_early),
        ("time_offset_after_late_ps", after_late),
        ("offset_runs", float(target.runs)),
    ]


if __name__ == "__main__":
    raise SystemExit(command.main("offset", measure))

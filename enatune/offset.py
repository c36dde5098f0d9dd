"""Time offset of the BBPD: the pin skew at which the decision flips, after a forced EARLY and
after a forced LATE decision, found by a search of at most twelve transient runs.

The search moves the reference source (before its 1 kohm) in ps against the probed clock edge.
Without mismatch it checks the bracket at both ends of the window, bisects twice, then takes
secant steps on the latch's differential output at fixed times after the edge. A mismatch
sample starts from a narrower bracket about the nominal flip at its corner, which the samples
of a corner share through a file under build/benches, and steps that bracket outward where it
holds no flip. Each run probes both histories, and ends after edge B once only the history
after EARLY is still searched.
"""

import dataclasses
import math
from pathlib import Path

from enatune import command
from enatune.search import FlipError, Probe, find_flips
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
SETTLE = BENCH.with_name("settle.sp")
NOMINAL = ROOT / "build" / "benches" / "offset_nominal"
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
# a sample's starting bracket about the nominal flip, and the runs that may step it outward,
# each step twice the last, within WINDOW_PS of the nominal flip
SAMPLE_HALF_PS = 6.0
SAMPLE_BISECTIONS = 0
WIDEN = 3
# the internal reference counts as settled when its last period moves it less than this
SETTLED_V = 1e-3
# the CLK buffer drives VREF, which is low while CLK is low at the start of every testbench; the
# static threshold of the first layout needed the settle run instead
VREF_START = 0.0
# a forced decision must reach 90% of the supply, and a probed one must put the outputs half
# the supply apart, because the output stage settles slowly after a late flip at ss_hot
LEVEL = 0.1
DECIDED = 0.5


def figure_names(histories=HISTORIES):
    names = ["vdd_level"]
    for history in histories:
        names += [f"forced_{history.removeprefix('after_')}", f"{history}_skew", f"{history}_early", f"{history}_late"]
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
    for history in points:
        forced = history.removeprefix("after_")
        level = figures[f"forced_{forced}"][0]
        if not level > high:
            raise FlipError(f"the forced {forced.upper()} decision did not take ({forced.upper()} at {level:.3f} V)")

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


def search(target, bench, vref_start, runs, brackets, resolution=RESOLUTION_PS):
    """Flips of both histories on `target` from `brackets`, the keyword arguments of find_flips
    that set the starting brackets, bisections and outward steps."""

    def probe(points):
        # the history after LATE needs edges C and D; without it the run ends after edge B
        late = "after_late" in points.open
        measured = {history: x for history, x in points.items() if late or history == "after_early"}
        params = {f"{history.removeprefix('after_')}_at": f"{x:.6f}p" for history, x in points.items()}
        params["vref_start"] = vref_start
        params["late_probe"] = int(late)
        figures = target.run(bench, params, expect=figure_names(measured))
        return read_probe(figures, measured)

    return find_flips(
        probe,
        HISTORIES,
        runs=runs,
        resolution=resolution,
        tolerance=TOLERANCE_PS,
        saturation=SATURATION,
        **brackets,
    )


def window(centre):
    return {"low": centre - WINDOW_PS, "high": centre + WINDOW_PS, "bisections": BISECTIONS}


def about(nominal):
    """Starting brackets of SAMPLE_HALF_PS about each history's nominal flip, stepped outward
    within WINDOW_PS of it."""
    return {
        "low": {history: x - SAMPLE_HALF_PS for history, x in nominal.items()},
        "high": {history: x + SAMPLE_HALF_PS for history, x in nominal.items()},
        "bisections": SAMPLE_BISECTIONS,
        "widen": WIDEN,
        "outer": (min(nominal.values()) - WINDOW_PS, max(nominal.values()) + WINDOW_PS),
    }


def nominal_flips(target, bench=None, centre=SOURCE_LEAD_PS, runs=RUNS, store=None):
    """Source skews of the nominal flips at a sample's corner, {history: ps}, or None where the
    nominal search brackets no flip. Where a probe of the nominal search fails after both flips
    are bracketed (an undecided output), the middle of each bracket stands in.

    The nominal search runs once for a netlist, testbench and corner, with the kit's nominal
    models, in a folder of the sample that needs it first; the others wait on a lock and read its
    record. Returns the flips and the runs that this call spent.
    """
    bench = bench or BENCH
    nominal = dataclasses.replace(target, folder=Path(target.folder) / "nominal", header=None,
                                  corner=dict(target.conditions), seed=None, runs=0, shared={})
    code = (Path(__file__), Path(__file__).with_name("search.py"))
    key = command.digest(command.circuit_text(target.netlist), Path(bench), *code, command.header_text(nominal), centre, runs)

    def compute():
        try:
            flips = search(nominal, bench, VREF_START, runs, window(centre))
            record = {"flips": {history: flip.x for history, flip in flips.items()}, "reason": ""}
        except FlipError as error:
            # a search that bracketed both flips before a probe failed still places the samples
            record = {"flips": None, "reason": str(error)}
            if set(error.brackets) == set(HISTORIES):
                record["flips"] = {history: (low + high) / 2 for history, (low, high) in error.brackets.items()}
        record["runs"] = nominal.runs
        return record

    path = Path(store or NOMINAL) / f"{target.label or target.conditions['process']}_{key}.json"
    try:
        record = command.once(path, compute)
    except SpiceError as error:
        raise FlipError(f"the nominal flip record {path} cannot be read: {error}") from error
    return read_nominal(record, path), nominal.runs


def read_nominal(record, path):
    try:
        flips = record["flips"]
        if not isinstance(record["reason"], str):
            raise ValueError(f"reason {record['reason']!r}")
        if flips is not None:
            if set(flips) != set(HISTORIES) or not all(math.isfinite(float(x)) for x in flips.values()):
                raise ValueError(f"flips {flips!r}")
            flips = {history: float(x) for history, x in flips.items()}
        return flips
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlipError(f"the nominal flip record {path} cannot be read: {error}") from error


def measure(target, centre=SOURCE_LEAD_PS, runs=RUNS, bench=None, settle=None, store=None):
    """Figures of the search on `target`; a study may move the window's centre (ps, at the
    source), allow more runs than sign-off does, run copies of the testbenches with other
    source edges, or start the internal reference from a settle testbench. A mismatch sample
    starts about the nominal flip of its corner where that flip is found, and from the window
    otherwise."""

    vref_start = settled_reference(target, settle)
    bench = bench or BENCH
    nominal_runs = 0
    brackets = window(centre)
    if target.seed is not None and settle is None:
        if not target.conditions:
            raise FlipError(f"sample {target.seed} has no corner conditions for its nominal search")
        nominal, nominal_runs = nominal_flips(target, bench, centre, runs, store)
        if nominal is not None:
            brackets = about(nominal)

    try:
        flips = search(target, bench, vref_start, runs, brackets)
    except FlipError as error:
        if target.seed is None:
            raise
        raise FlipError(f"sample {target.seed} at {target.label}: {error}") from error
    after_early = flips["after_early"].at_flip("pin_skew_ps")
    after_late = flips["after_late"].at_flip("pin_skew_ps")
    return [
        ("time_offset_ps", (after_early + after_late) / 2),
        ("time_offset_after_early_ps", after_early),
        ("time_offset_after_late_ps", after_late),
        ("offset_runs", float(target.runs)),
        ("offset_nominal_runs", float(nominal_runs)),
    ]


if __name__ == "__main__":
    raise SystemExit(command.main("offset", measure))

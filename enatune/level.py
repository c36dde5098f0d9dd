"""The static reference level at which the BBPD's latch balances (its metastable point).

With the reference held at a level through 1 kohm, one clock edge starts an evaluation; the
latch's differential output at fixed times after the edge is the continuous quantity, and its
sign 450 ps after the edge is the side. A high level gives EARLY, so the quantity is taken as
v(on) - v(op), which grows with the level. The level is found by the flip search of
enatune.search within seventeen runs, to 0.05 mV (or to 0.25 mV with the
differential on the side of each decision at both ends, by interpolation). Kickback, regeneration and noise benches start
from this level.
"""

import math
from pathlib import Path

from enatune import command
from enatune.offset import settled_reference, straighten
from enatune.search import FlipError, Probe, find_flips

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "level.sp"
STORE = ROOT / "build" / "benches" / "level"
TIMES_PS = (40, 60, 80, 100, 150, 200, 300, 450)
# the buffers' gain makes the decision a steep function of the level, so the search bisects to
# within the 0.5 mV steps of the regeneration testbench before it interpolates
WINDOW_MV = (400.0, 900.0)
BISECTIONS = 11
RUNS = 17
RESOLUTION_MV = 0.05
TOLERANCE_MV = 0.25
SATURATION = math.atanh(0.95)


def figure_names():
    return ("vdd_level",) + tuple(f"diff_{time}" for time in TIMES_PS)


def read_probe(figures, level_mv):
    vdd = figures["vdd_level"][0]
    values = tuple(straighten(-figures[f"diff_{time}"][0], vdd) for time in TIMES_PS)
    if values[-1] == 0:
        raise FlipError(f"the latch has not left balance 450 ps after the edge at {level_mv:.4f} mV")
    return Probe(level_mv, values[-1] > 0, values, {"level_mv": level_mv})


def flip_level(target, settle=None, store=None):
    """The balance level in volts, with the runs that this call spent; FlipError where none is
    found. The kickback and noise testbenches of one corner share one search, which the first
    of them runs and records under build/benches/level. A settle testbench, where given, starts
    the internal reference (enatune.offset), and its search is not shared."""
    if settle is not None:
        level, flip = search_level(target, settle)
        return level, flip.runs

    code = (Path(__file__), Path(__file__).with_name("search.py"), Path(__file__).with_name("offset.py"))
    key = command.digest(command.circuit_text(target.netlist), BENCH, *code, command.header_text(target))
    path = Path(store or STORE) / f"{target.label or 'level'}_{key}.json"
    before = target.runs

    def compute():
        try:
            level, _ = search_level(target)
            return {"level_v": level, "reason": ""}
        except FlipError as error:
            return {"level_v": None, "reason": str(error)}

    record = command.once(path, compute)
    try:
        level, reason = record["level_v"], str(record["reason"])
        if level is None:
            raise FlipError(reason)
        level = float(level)
    except (KeyError, TypeError, ValueError) as error:
        raise FlipError(f"the level record {path} cannot be read: {error}") from error
    if not math.isfinite(level):
        raise FlipError(f"the level record {path} holds {level}")
    return level, target.runs - before


def search_level(target, settle=None):
    """The balance level in volts found by a search on `target`, with its flip."""

    vref_start = settled_reference(target, settle)

    def probe(points):
        (level_mv,) = points.values()
        params = {"ref_level": level_mv * 1e-3, "vref_start": vref_start}
        figures = target.run(BENCH, params, expect=figure_names())
        return {"level": read_probe(figures, level_mv)}

    flip = find_flips(
        probe,
        ["level"],
        *WINDOW_MV,
        bisections=BISECTIONS,
        runs=RUNS,
        resolution=RESOLUTION_MV,
        tolerance=TOLERANCE_MV,
        saturation=SATURATION,
    )["level"]
    return flip.x * 1e-3, flip


def measure(target):
    level, flip = search_level(target)
    return [("flip_level_v", level), ("level_runs", float(flip.runs))]


if __name__ == "__main__":
    raise SystemExit(command.main("level", measure))

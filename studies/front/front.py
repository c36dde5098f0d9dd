"""Energy against worst-corner clock-to-output of each front-end form, from the equations on
candidates drawn at random, with three points of each front run on the testbenches."""

import argparse
import csv
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# chunks are spread over processes, so each process keeps to one thread
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "energy"))

from enatune import bbpd_benches, command, junction, kit, lut, regen, spice  # noqa: E402
from enatune.cli import commit  # noqa: E402
from enatune.equations import EquationError, bbpd  # noqa: E402
from enatune.spice import SpiceError  # noqa: E402
from enatune.verify import VerifyError, error_percent  # noqa: E402
import floor  # noqa: E402

FORMS = floor.FORMS
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CHECK_CORNERS = ("ss_cold", "tt", "ff_hot")
LIMITS = ROOT / "signoff" / "bbpd.limits.toml"
WIRING = ROOT / "data" / "bbpd_wiring.toml"
BUILD = ROOT / "build" / "front"
RUNS = ROOT / "runs"
PLOT = ROOT / "doc" / "bbpd_front.png"

# drawing
SEED = 1
CANDIDATES = 100_000
# short channels only, because every timing limit favours them
LENGTHS = (0.13, 0.15, 0.18)
FINGER_WIDTHS = kit.FINGER_WIDTHS
FINGERS = (1, 4)
# the tail carries both halves of the pair's current, so it may take more fingers
TAIL_FINGERS = (1, 6)
# the rppd PCell's least width
TRIM_WIDTH = 0.5
# the rppd PCell's least length up to ten times it
TRIM_RANGE = (0.5, 5.0)
# narrow devices keep the reference's standing current small
REFERENCE_WIDTHS = (0.15, 0.2, 0.3)
# the tables' range of L, outside which the reference level cannot be read
REFERENCE_RANGE = (0.13, 2.0)
DECOUPLE_FINGERS = (1, 6)
# the decoupling device keeps the netlist's finger width and L, only its finger count is drawn
DECOUPLE_FINGER_WIDTH = 1.0
DECOUPLE_LENGTH = 1.0

# centring
CENTRE_STEPS = 6
# a candidate whose middle flip stays further from zero than this after the solve is not centred
CENTRE_TOLERANCE_PS = 0.1
RANGES = {"l_trim": TRIM_RANGE, "l_reference_top": REFERENCE_RANGE}
# the CLK path's delay is only affine in its input ramp about the ramp that it was integrated at, so
# those forms are solved twice, the second time about the first solution
PASSES = {"buffered": 2, "one_stage": 2, "direct": 1}

CHUNK = 2000
ENERGY_SAMPLE = 2000

# screening: every candidate is centred on its flip at tt and evaluated there first. Only a
# candidate that meets the clock-to-output and regeneration limits at tt within SCREEN_MARGIN can
# meet them at every corner (the trim moves tt's figures slightly when it is centred on all
# corners), so only those, the sample for the plot and the NEAREST_AT_TT with the least tt figure
# of each limit are evaluated at the seven corners
SCREEN_MARGIN = 1.1
NEAREST_AT_TT = 200
SPEED_CANDIDATES = 2000
SPEED_ENERGY_CORNERS = ("tt", "ss_cold", "ff_hot")

# floors of NEMESIS2.0 Eq. 5, far below every figure except the flip's, which sits near zero
FLOORS = {"flip_ps": 5.0, "clk_to_q_early_ps": 1.0, "clk_to_q_late_ps": 1.0, "tau_ps": 1.0, "energy_fj": 1.0}

METRICS = ("clk_to_q", "tau", "flip")


class FrontError(ValueError):
    """A netlist, limits file or result that the study cannot use."""


# inputs

def corner_table(path=LIMITS, names=CORNERS):
    try:
        table = {corner["name"]: corner for corner in spice.corners(path)}
    except SpiceError as error:
        raise FrontError(str(error)) from error
    missing = [name for name in names if name not in table]
    if missing:
        raise FrontError(f"limits file {path} has no corner {', '.join(missing)}")
    return [table[name] for name in names]


def read_limits(path=LIMITS):
    import tomllib

    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
        limits = {
            "clk_to_q": float(rows["clk_to_q"]["max"]),
            "tau": float(rows["regeneration_tau"]["max"]),
            "flip": (float(rows["time_offset_nominal"]["min"]), float(rows["time_offset_nominal"]["max"])),
            "energy": float(rows["energy"]["max"]),
        }
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise FrontError(f"limits file {path} gives no clk_to_q, regeneration_tau, time_offset_nominal and energy limits: {error}") from error
    return limits


def form_defaults(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FrontError(f"form netlist {path} cannot be read: {error}") from error
    try:
        return floor.parameters(text, str(path))
    except floor.FloorError as error:
        raise FrontError(str(error)) from error


def draw(defaults, count, seed):
    """Sizes of `count` candidates (um and whole fingers) for a form with these netlist defaults."""
    rng = np.random.default_rng(seed)
    widths = np.asarray(FINGER_WIDTHS)
    pairs = np.array([(n, p) for n in widths for p in widths if p >= n])
    sizes = {}
    for group, kind in bbpd.GROUPS.items():
        if f"ng_{group}" not in defaults:
            continue
        low, high = TAIL_FINGERS if group == "tail" else FINGERS
        sizes[f"ng_{group}"] = rng.integers(low, high + 1, count).astype(float)
        if kind == "inverter":
            pick = pairs[rng.integers(len(pairs), size=count)]
            sizes[f"fwn_{group}"], sizes[f"fwp_{group}"] = pick[:, 0].copy(), pick[:, 1].copy()
        else:
            sizes[f"fw_{group}"] = rng.choice(widths, count)
        sizes[f"l_{group}"] = rng.choice(LENGTHS, count)
    if "l_trim" in defaults:
        sizes["w_trim"] = np.full(count, TRIM_WIDTH)
        sizes["l_trim"] = np.full(count, float(defaults["l_trim"]))
    if "l_reference_top" in defaults:
        sizes["w_reference"] = rng.choice(REFERENCE_WIDTHS, count)
        sizes["l_reference_top"] = np.full(count, float(defaults["l_reference_top"]))
        sizes["l_reference_bottom"] = np.full(count, float(defaults["l_reference_bottom"]))
        sizes["ng_decouple"] = rng.integers(DECOUPLE_FINGERS[0], DECOUPLE_FINGERS[1] + 1, count).astype(float)
        sizes["fw_decouple"] = np.full(count, DECOUPLE_FINGER_WIDTH)
        sizes["l_decouple"] = np.full(count, DECOUPLE_LENGTH)
    undrawn = [name for name in defaults if name not in sizes]
    if undrawn:
        raise FrontError(f"no drawing rule for the parameters {', '.join(undrawn)}")
    return sizes


def take(values, rows):
    return {name: (value[rows] if np.ndim(value) else value) for name, value in values.items()}


# equations, one process each

TOOLS = {}


def tools():
    if not TOOLS:
        TOOLS["cache"] = lut.Cache(progress=False)
        TOOLS["junctions"] = junction.Cache()
    return TOOLS["cache"], TOOLS["junctions"]


def where(corner):
    return (corner["process"], float(corner["temp"])), float(corner["vdd"])


def wiring_of(sizes, path, fit):
    return None if fit is None else bbpd.fitted_wiring(sizes, fit, path)


def timing_at(sizes, path, corner, wiring):
    cache, junctions = tools()
    place, vdd = where(corner)
    return bbpd.timing_point(sizes, place, vdd=vdd, cache=cache, path=path, wiring=wiring, junctions=junctions)


def isolated(function, rows, names, failures):
    """function(rows) as {name: array over rows}; where it raises EquationError for a set of
    candidates, the set is halved until each failing candidate stands alone, and that one gets
    NaN and its reason in failures."""
    try:
        values = function(rows)
        return {name: np.broadcast_to(np.asarray(values[name], dtype=float), (len(rows),)) for name in names}
    except EquationError as error:
        if len(rows) == 1:
            failures[int(rows[0])] = str(error).splitlines()[0]
            return {name: np.full(1, np.nan) for name in names}
        half = len(rows) // 2
        first = isolated(function, rows[:half], names, failures)
        second = isolated(function, rows[half:], names, failures)
        return {name: np.concatenate([first[name], second[name]]) for name in names}


def subset_point(value, rows, count):
    """The part of a timing point for some of its candidates. Its arrays run over the candidates
    along their first axis, so they are cut there, and everything else is kept."""
    if isinstance(value, np.ndarray) and value.ndim and value.shape[0] == count:
        return value[rows]
    if isinstance(value, dict):
        return {key: subset_point(item, rows, count) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return type(value)(subset_point(item, rows, count) for item in value)
    return value


def points_at(sizes, rows, path, corners, wiring, failures):
    """Timing points of the candidates `rows` at every corner. A candidate whose point fails at a
    corner is dropped from every corner, with its reason in failures; returns the points and
    the rows that remain."""
    points = []
    for corner in corners:
        lost = {}

        def evaluate(part):
            timing_at(take(sizes, rows[part]), path, corner, take(wiring, rows[part]) if wiring else None)
            return {"done": np.zeros(len(part))}

        try:
            point = timing_at(take(sizes, rows), path, corner, take(wiring, rows) if wiring else None)
        except EquationError:
            isolated(evaluate, np.arange(len(rows)), ("done",), lost)
            keep = np.setdiff1d(np.arange(len(rows)), list(lost))
            points = [subset_point(point, keep, len(rows)) for point in points]
            failures.update({int(rows[index]): f"{corner['name']}: {reason}" for index, reason in lost.items()})
            rows = rows[keep]
            point = timing_at(take(sizes, rows), path, corner, take(wiring, rows) if wiring else None) if len(rows) else None
        points.append(point)
    return points, rows


def retrim(point, trims, part, count, regenerate=False):
    return bbpd.retrimmed(subset_point(point, part, count), trims, regenerate=regenerate)


def middle_flip(points, trims, part, count):
    """Middle of the corners' flips, (max + min) / 2, with the trim moved on the given points."""
    flips = np.array([bbpd.flip_ps(retrim(point, trims, part, count)) for point in points], dtype=float)
    return 0.5 * (flips.max(axis=0) + flips.min(axis=0))


def centre(middle_of, low, high, ends, steps=CENTRE_STEPS):
    """Trim values in [low, high] at which middle_of(trims, rows) crosses zero, by a fixed count of
    Illinois false-position steps from the middle flips at the two ends, `ends`. A candidate
    without a sign change keeps the end nearer zero. Returns the trims and whether each was
    bracketed."""
    fa, fb = (np.asarray(end, dtype=float) for end in ends)
    count = len(fa)
    rows = np.arange(count)
    a, b = np.full(count, float(low)), np.full(count, float(high))
    bracketed = np.isfinite(fa) & np.isfinite(fb) & (np.sign(fa) * np.sign(fb) <= 0)
    nearer_low = np.isfinite(fa) & ~(np.abs(fb) < np.abs(fa))
    trims = np.where(nearer_low, a, b)
    open_rows = rows[bracketed & (fa != 0) & (fb != 0)]
    a, b, fa, fb = a[open_rows], b[open_rows], fa[open_rows], fb[open_rows]
    # the Illinois step halves fa, so the true value at a is kept apart for the final choice
    true_a = fa.copy()
    for _ in range(steps if len(open_rows) else 0):
        step = fb - fa
        guess = np.where(step != 0, b - fb * (b - a) / np.where(step != 0, step, 1.0), 0.5 * (a + b))
        guess = np.clip(guess, np.minimum(a, b), np.maximum(a, b))
        fg = middle_of(guess, open_rows)
        lost = ~np.isfinite(fg)
        bracketed[open_rows[lost]] = False
        crossed = np.sign(fg) * np.sign(fb) < 0
        a, fa, true_a = np.where(crossed, b, a), np.where(crossed, fb, 0.5 * fa), np.where(crossed, fb, true_a)
        b, fb = np.where(lost, b, guess), np.where(lost, fb, fg)
    if len(open_rows):
        trims[open_rows] = np.where(np.abs(true_a) < np.abs(fb), a, b)
    return trims, bracketed


def snap(values, low, high):
    return np.clip(np.round(np.asarray(values) / kit.GRID) * kit.GRID, low, high).round(6)


def timing_job(form, sizes, corners, fit, steps=CENTRE_STEPS, passes=None):
    """Centre one chunk with its trim, then the timing figures at every corner (rows are corners).
    The trim is moved on timing points integrated once per pass (bbpd.retrimmed)."""
    start = time.process_time()
    path = FORMS[form]
    sizes = dict(sizes)
    count = len(next(iter(sizes.values())))
    wiring = wiring_of(sizes, path, fit)
    name = bbpd.TRIMS[form]
    low, high = RANGES[name]
    failures = {}
    rows = np.arange(count)
    trims = np.asarray(sizes[name], dtype=float).copy()
    bracketed = np.zeros(count, dtype=bool)

    for _ in range(passes or PASSES[form]):
        points, rows = points_at(sizes | {name: trims}, rows, path, corners, wiring, failures)
        if not len(rows):
            break

        def middle_of(values, part):
            found = isolated(lambda inner: {"middle": middle_flip(points, values[inner], part[inner], len(rows))},
                             np.arange(len(part)), ("middle",), {})
            return found["middle"]

        every = np.arange(len(rows))
        ends = [middle_of(np.full(len(rows), value), every) for value in (low, high)]
        solved, bracketed[rows] = centre(middle_of, low, high, ends, steps)
        trims[rows] = snap(solved, low, high)

    keys = ("flip", "tau", "early", "late")
    figures = {key: np.full((len(corners), count), np.nan) for key in keys}
    for index, point in enumerate(points if len(rows) else []):
        lost = {}

        def evaluate(part):
            moved = retrim(point, trims[rows[part]], part, len(rows), regenerate=True)
            tcq = bbpd.clk_to_q_ps(moved, centre_ps=0.0, skew_ps=5.0)
            return {"flip": bbpd.flip_ps(moved), "tau": bbpd.regen_tau_ps(moved), "early": tcq["early"], "late": tcq["late"]}

        values = isolated(evaluate, np.arange(len(rows)), keys, lost)
        failures.update({int(rows[row]): f"{corners[index]['name']}: {reason}" for row, reason in lost.items() if int(rows[row]) not in failures})
        for key in keys:
            figures[key][index, rows] = values[key]
    return {"trim": trims, "bracketed": bracketed, **figures, "failures": failures, "cpu": time.process_time() - start}


def energy_job(form, sizes, corners, fit):
    """Energy per decision (fJ) of each candidate at each corner (rows are corners); a candidate
    whose equation fails gets NaN."""
    start = time.process_time()
    cache, junctions = tools()
    path = FORMS[form]
    wiring = wiring_of(sizes, path, fit)
    failures = {}
    energies = []
    for corner in corners:
        place, vdd = where(corner)

        def evaluate(rows):
            op = bbpd.operating_point(take(sizes, rows), place, vdd=vdd, cache=cache, wiring=take(wiring, rows) if wiring else None,
                                      junctions=junctions, path=path)
            return {"energy": bbpd.energy_fj(op)}

        lost = {}
        energies.append(isolated(evaluate, np.arange(len(next(iter(sizes.values())))), ("energy",), lost)["energy"])
        failures.update({row: f"{corner['name']}: {reason}" for row, reason in lost.items() if row not in failures})
    return {"energy": np.array(energies, dtype=float), "failures": failures, "cpu": time.process_time() - start}


def speed_job(kind, form, sizes, corners, fit):
    """CPU and wall seconds of the timing figures (a timing point, the flip, regeneration and
    clock-to-output) or of the energy at every corner, at the sizes as given."""
    start, wall = time.process_time(), time.time()
    if kind == "timing":
        path = FORMS[form]
        wiring = wiring_of(sizes, path, fit)
        for corner in corners:
            point = timing_at(sizes, path, corner, wiring)
            bbpd.flip_ps(point), bbpd.regen_tau_ps(point), bbpd.clk_to_q_ps(point, centre_ps=0.0, skew_ps=5.0)
    else:
        energy_job(form, sizes, corners, fit)
    return time.process_time() - start, time.time() - wall


# selection

def worst(values, names, magnitude=False):
    """The largest value over the corners (axis 0) and its corner's name; a value that is not a
    number counts as the worst, and a tie goes to the first corner."""
    values = np.asarray(values, dtype=float)
    return bbpd.worst_over_corners(dict(zip(names, np.where(np.isnan(values), np.inf, values))), magnitude=magnitude)


def worst_figures(figures, names):
    tcq = np.maximum(np.where(np.isnan(figures["early"]), np.inf, figures["early"]),
                     np.where(np.isnan(figures["late"]), np.inf, figures["late"]))
    result = {}
    result["clk_to_q"], result["clk_to_q_corner"] = worst(tcq, names)
    result["tau"], result["tau_corner"] = worst(figures["tau"], names)
    result["flip"], result["flip_corner"] = worst(figures["flip"], names, magnitude=True)
    return result


def meets(figures, worst_of, limits):
    low, high = limits["flip"]
    flips = np.asarray(figures["flip"], dtype=float)
    return {
        "clk_to_q": worst_of["clk_to_q"] <= limits["clk_to_q"],
        "tau": worst_of["tau"] <= limits["tau"],
        "flip": np.all((flips >= low) & (flips <= high), axis=0),
    }


def kept(passing):
    return passing["clk_to_q"] & passing["tau"] & passing["flip"]


def pareto(delay, energy):
    """Indices of the candidates that no other beats on both delay and energy, fastest first."""
    delay, energy = np.asarray(delay, dtype=float), np.asarray(energy, dtype=float)
    usable = np.flatnonzero(np.isfinite(delay) & np.isfinite(energy))
    order = usable[np.lexsort((energy[usable], delay[usable]))]
    front, lowest = [], np.inf
    for index in order:
        if energy[index] < lowest:
            front.append(index)
            lowest = energy[index]
    return np.array(front, dtype=int)


def nearest(worst_of, passing):
    """For each limit, the candidate with the least worst-corner figure of it among those that
    meet the other two limits, or among all where none does."""
    picks = {}
    for metric in METRICS:
        others = np.ones_like(passing[metric])
        for other in METRICS:
            if other != metric:
                others &= passing[other]
        value = np.abs(worst_of[metric]) if metric == "flip" else worst_of[metric]
        pool = np.flatnonzero(others) if others.any() else np.arange(len(value))
        picks[metric] = int(pool[np.argmin(value[pool])])
    return picks


# testbench checks

def bench_reason(error, log, name):
    """The testbench's own account of a failed run where its log has one, else the error's first line."""
    try:
        lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.startswith(f"{name}:")]
    except OSError:
        lines = []
    return "; ".join(lines) or str(error).splitlines()[0]


def check_job(form, role, candidate, sizes, corner, root):
    """Own flip, energy and clock-to-output about it, and regeneration on the buffered form, each
    set against the equation at the same corner on the schematic."""
    start, children = time.process_time(), children_cpu()
    folder = Path(root) / form / role / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    path = FORMS[form]
    netlist = folder / "bbpd.spice"
    netlist.write_text(floor.sized(path.read_text(), {name: float(value) for name, value in sizes.items()}, str(path)))
    settings = bbpd_benches.settings(corner)
    measured, reasons = {}, {}

    stage = "flip"
    try:
        target = command.Target(netlist=netlist, folder=folder / "offset", corner=settings, label=corner["name"], conditions=settings)
        measured["flip_ps"] = floor.own_flip(target, form in floor.STATIC_REFERENCE)
        centre_skew = {"skew_centre": measured["flip_ps"] * 1e-12}
    except SpiceError as error:
        reason = f"{stage}: {str(error).splitlines()[0]}"
        reasons = {metric: reason for metric in FLOORS}

    if "flip_ps" in measured:
        try:
            deck = spice.bench_deck(bbpd_benches.ENERGY_BENCH, [netlist], defaults=centre_skew, **settings)
            energy = spice.run_deck(deck, folder / "energy", "energy", expect=("energy_fj", "decision_errors"))
            if energy["decision_errors"][0] != 0:
                reasons["energy_fj"] = f"energy: {energy['decision_errors'][0]:g} decision errors"
            else:
                measured["energy_fj"] = energy["energy_fj"][0]
        except SpiceError as error:
            reasons["energy_fj"] = "energy: " + bench_reason(error, folder / "energy" / "energy.log", "energy")
        try:
            deck = spice.bench_deck(bbpd_benches.TCQ_BENCH, [netlist], defaults=centre_skew, **settings)
            tcq = bbpd_benches.clk_to_q(spice.run_deck(deck, folder / "tcq", "tcq", expect=("clk_to_q_ps",)))
            measured["clk_to_q_early_ps"], measured["clk_to_q_late_ps"] = tcq["clk_to_q_early_ps"], tcq["clk_to_q_late_ps"]
        except SpiceError as error:
            reasons["clk_to_q_early_ps"] = reasons["clk_to_q_late_ps"] = "clock to output: " + bench_reason(error, folder / "tcq" / "tcq.log", "tcq")
        if form == "buffered":
            try:
                target = command.Target(netlist=netlist, folder=folder / "regen", corner=settings, label=corner["name"], conditions=settings)
                taus, _ = regen.time_constants(target, window=bbpd_benches.regen_window(measured["flip_ps"]))
                measured["tau_ps"] = max(taus.values()) * 1e12
            except SpiceError as error:
                reasons["tau_ps"] = f"regeneration: {str(error).splitlines()[0]}"

    # equations on the schematic, as the testbenches see it
    arrays = {name: np.array([float(value)]) for name, value in sizes.items()}
    model = {}
    try:
        point = timing_at(arrays, path, corner, None)
        model["flip_ps"] = float(bbpd.flip_ps(point)[0])
        model["tau_ps"] = float(bbpd.regen_tau_ps(point)[0])
        if "flip_ps" in measured:
            tcq = bbpd.clk_to_q_ps(point, centre_ps=measured["flip_ps"], skew_ps=5.0)
            model["clk_to_q_early_ps"], model["clk_to_q_late_ps"] = float(tcq["early"][0]), float(tcq["late"][0])
        model["energy_fj"] = float(energy_job(form, arrays, [corner], None)["energy"][0, 0])
    except EquationError as error:
        for metric in FLOORS:
            if metric not in model:
                reasons.setdefault(metric, f"equation: {error}")

    rows = []
    for metric, floor_value in FLOORS.items():
        if metric == "tau_ps" and form != "buffered":
            continue
        row = {"form": form, "point": role, "candidate": candidate, "corner": corner["name"], "metric": metric,
               "equation": model.get(metric), "testbench": measured.get(metric), "floor": floor_value, "reason": reasons.get(metric, "")}
        if row["equation"] is not None and row["testbench"] is not None and not row["reason"]:
            try:
                row["error_pct"] = float(error_percent(row["equation"], row["testbench"], floor_value))
            except VerifyError as error:
                row["reason"] = f"no error: {error}"
        rows.append(row)
    return rows, time.process_time() - start + children_cpu() - children


# study

class Clock:
    """Wall and CPU seconds of each stage. Workers report their own CPU seconds, which are only
    added when they ran in other processes, because jobs run in this one are counted already."""

    def __init__(self, inline):
        self.stages = []
        self.inline = inline

    def start(self):
        self.wall, self.cpu, self.workers, self.children = time.time(), time.process_time(), 0.0, children_cpu()

    def add(self, cpu):
        if not self.inline:
            self.workers += cpu

    def stop(self, name):
        cpu = time.process_time() - self.cpu + children_cpu() - self.children + self.workers
        self.stages.append({"item": f"stage: {name}", "wall_s": time.time() - self.wall, "cpu_s": cpu})


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_jobs(pool, function, jobs):
    if pool is None:
        return [function(*job) for job in jobs]
    futures = [pool.submit(function, *job) for job in jobs]
    return [future.result() for future in futures]


def chunks(count, size):
    return [np.arange(start, min(start + size, count)) for start in range(0, count, size)]


def study(arguments, pool, clock):
    corners = corner_table(arguments.limits)
    names = [corner["name"] for corner in corners]
    limits = read_limits(arguments.limits)
    fit = fit_of(arguments)
    forms = {}

    clock.start()
    for number, form in enumerate(arguments.forms):
        defaults = form_defaults(FORMS[form])
        forms[form] = {"sizes": draw(defaults, arguments.candidates, [arguments.seed, number])}
    clock.stop("draw")

    tt = names.index("tt")
    for form, entry in forms.items():
        sample = np.random.default_rng([arguments.seed, arguments.forms.index(form), 1]).choice(
            arguments.candidates, min(ENERGY_SAMPLE, arguments.candidates), replace=False)
        entry["sample"] = np.sort(sample)

    # every candidate at tt, centred there in one pass
    clock.start()
    every = chunks(arguments.candidates, arguments.chunk)
    jobs = [(form, take(forms[form]["sizes"], rows), corners[tt:tt + 1], fit, arguments.centre_steps, 1) for form in forms for rows in every]
    results = iter(run_jobs(pool, timing_job, jobs))
    for form, entry in forms.items():
        parts = [next(results) for _ in every]
        clock.add(sum(part["cpu"] for part in parts))
        entry["sizes"][bbpd.TRIMS[form]] = np.concatenate([part["trim"] for part in parts])
        entry["failures"] = {int(rows[row]): reason for rows, part in zip(every, parts) for row, reason in part["failures"].items()}
        entry["screen"] = {key: np.concatenate([part[key][0] for part in parts]) for key in ("flip", "tau", "early", "late")}
    clock.stop("screening at tt")

    # the seven corners for the candidates that may meet the limits, the sample and the nearest
    clock.start()
    for form, entry in forms.items():
        screen = entry["screen"]
        delay = np.fmax(screen["early"], screen["late"])
        delay = np.where(np.isnan(screen["early"]) | np.isnan(screen["late"]), np.inf, delay)
        tau = np.where(np.isnan(screen["tau"]), np.inf, screen["tau"])
        fast = delay <= SCREEN_MARGIN * limits["clk_to_q"]
        quick = tau <= SCREEN_MARGIN * limits["tau"]
        chosen = [np.flatnonzero(fast & quick), entry["sample"]]
        for value, others in ((delay, quick), (tau, fast)):
            pool_rows = np.flatnonzero(others & np.isfinite(value)) if (others & np.isfinite(value)).any() else np.flatnonzero(np.isfinite(value))
            chosen.append(pool_rows[np.argsort(value[pool_rows], kind="stable")[:NEAREST_AT_TT]])
        entry["evaluated"] = np.unique(np.concatenate(chosen)).astype(int)
        entry["screen_met"] = int((fast & quick).sum())
    jobs, places = [], []
    for form, entry in forms.items():
        rows_of = entry["evaluated"]
        for start in range(0, len(rows_of), arguments.chunk):
            part = rows_of[start:start + arguments.chunk]
            jobs.append((form, take(entry["sizes"], part), corners, fit, arguments.centre_steps))
            places.append((form, part))
    for form, entry in forms.items():
        entry["bracketed"] = np.zeros(arguments.candidates, dtype=bool)
        entry["figures"] = {key: np.full((len(corners), arguments.candidates), np.nan) for key in ("flip", "tau", "early", "late")}
    for (form, part), result in zip(places, run_jobs(pool, timing_job, jobs)):
        entry = forms[form]
        clock.add(result["cpu"])
        entry["sizes"][bbpd.TRIMS[form]][part] = result["trim"]
        entry["bracketed"][part] = result["bracketed"]
        for key in entry["figures"]:
            entry["figures"][key][:, part] = result[key]
        for row, reason in result["failures"].items():
            entry["failures"].setdefault(int(part[row]), reason)
    for form, entry in forms.items():
        entry["energy_failures"] = {}
        entry["worst"] = worst_figures(entry["figures"], names)
        flips = entry["figures"]["flip"]
        middle = 0.5 * (flips.max(axis=0) + flips.min(axis=0))
        entry["centred"] = np.isfinite(middle) & (np.abs(middle) <= CENTRE_TOLERANCE_PS)
        entry["passing"] = meets(entry["figures"], entry["worst"], limits)
        entry["kept"] = kept(entry["passing"])
        entry["energy"] = np.full((len(corners), arguments.candidates), np.nan)
    clock.stop("centring and timing equations at the seven corners")

    clock.start()
    if arguments.energy == "all":
        fill_energy(pool, forms, {form: np.arange(arguments.candidates) for form in forms}, corners, fit, arguments.chunk, clock)
    else:
        first = {form: np.union1d(np.flatnonzero(entry["passing"]["tau"] & entry["passing"]["flip"]), entry["sample"]) for form, entry in forms.items()}
        fill_energy(pool, forms, first, corners[tt:tt + 1], fit, arguments.chunk, clock, rows_of_corners=[tt])
    for form, entry in forms.items():
        candidates = np.flatnonzero(entry["passing"]["tau"] & entry["passing"]["flip"])
        front = pareto(entry["worst"]["clk_to_q"][candidates], entry["energy"][tt, candidates])
        entry["front"] = candidates[front] if len(front) else np.array([], dtype=int)
        entry["nearest"] = nearest(entry["worst"], entry["passing"])
    if arguments.energy == "needed":
        second = {}
        for form, entry in forms.items():
            second[form] = np.union1d(np.union1d(np.flatnonzero(entry["kept"]), entry["front"]), list(entry["nearest"].values())).astype(int)
        fill_energy(pool, forms, second, corners, fit, arguments.chunk, clock)
    for entry in forms.values():
        entry["worst"]["energy"], entry["worst"]["energy_corner"] = worst(entry["energy"], names)
        unknown = np.any(np.isnan(entry["energy"]), axis=0)
        entry["worst"]["energy"][unknown] = np.nan
        entry["worst"]["energy_corner"][unknown] = ""
    clock.stop(f"energy equation ({arguments.energy})")
    return forms, corners, limits


def fill_energy(pool, forms, wanted, corners, fit, size, clock, rows_of_corners=None):
    """Energy of the wanted candidates of each form at each corner where it is not yet known."""
    rows_of_corners = rows_of_corners or list(range(len(corners)))
    jobs, places = [], []
    for form, rows in wanted.items():
        energy = forms[form]["energy"]
        for corner, row in zip(corners, rows_of_corners):
            missing = np.asarray(rows, dtype=int)
            missing = missing[np.isnan(energy[row, missing])]
            for start in range(0, len(missing), size):
                part = missing[start:start + size]
                jobs.append((form, take(forms[form]["sizes"], part), [corner], fit))
                places.append((form, row, part))
    for (form, row, part), result in zip(places, run_jobs(pool, energy_job, jobs)):
        forms[form]["energy"][row, part] = result["energy"][0]
        forms[form]["energy_failures"].update({int(part[index]): reason for index, reason in result["failures"].items()})
        clock.add(result["cpu"])


# records

def sizes_text(sizes, index):
    return " ".join(f"{name}={float(value[index]):g}" for name, value in sizes.items())


def figures_of(entry, index, names, tt):
    best = entry["worst"]
    return {
        "candidate": int(index),
        "clk_to_q_ps": float(best["clk_to_q"][index]), "clk_to_q_corner": str(best["clk_to_q_corner"][index]),
        "tau_ps": float(best["tau"][index]), "tau_corner": str(best["tau_corner"][index]),
        "flip_ps": float(best["flip"][index]), "flip_corner": str(best["flip_corner"][index]),
        "energy_tt_fj": float(entry["energy"][tt, index]),
        "energy_fj": float(best["energy"][index]), "energy_corner": str(best["energy_corner"][index]),
    }


ROLE_FIELDS = ("candidate", "clk_to_q_ps", "clk_to_q_corner", "tau_ps", "tau_corner", "flip_ps", "flip_corner",
               "energy_tt_fj", "energy_fj", "energy_corner", "sizes")
ROLES = ("lowest", "nearest_clk_to_q", "nearest_tau", "nearest_flip")
SUMMARY_FIELDS = ("form", "drawn", "screen_met", "evaluated", "centred", "meet_clk_to_q", "meet_tau", "meet_flip", "kept", "front",
                  "timing_failures", "energy_failures", "common_failure", *[f"{role}_{name}" for role in ROLES for name in ROLE_FIELDS])


def common_reason(entry):
    """The most frequent reason of a failed equation, with its count, the corner left out."""
    reasons = {}
    for reason in [*entry["failures"].values(), *entry["energy_failures"].values()]:
        text = reason.split(": ", 1)[-1]
        reasons[text] = reasons.get(text, 0) + 1
    if not reasons:
        return ""
    text, count = max(reasons.items(), key=lambda item: item[1])
    return f"{count} x {text}"


def summary_rows(forms, names):
    tt = names.index("tt")
    rows = []
    for form, entry in forms.items():
        row = {"form": form, "drawn": len(entry["kept"]), "screen_met": entry["screen_met"], "evaluated": len(entry["evaluated"]),
               "centred": int(entry["centred"].sum()),
               "meet_clk_to_q": int(entry["passing"]["clk_to_q"].sum()), "meet_tau": int(entry["passing"]["tau"].sum()),
               "meet_flip": int(entry["passing"]["flip"].sum()), "kept": int(entry["kept"].sum()), "front": len(entry["front"]),
               "timing_failures": len(entry["failures"]), "energy_failures": len(entry["energy_failures"]),
               "common_failure": common_reason(entry)}
        picks = {}
        kept_rows = np.flatnonzero(entry["kept"])
        if len(kept_rows):
            energies = entry["worst"]["energy"][kept_rows]
            if np.all(np.isnan(energies)):
                raise FrontError(f"{form}: no kept candidate has its energy")
            picks["lowest"] = int(kept_rows[np.nanargmin(energies)])
        else:
            picks.update({f"nearest_{metric}": index for metric, index in entry["nearest"].items()})
        for role, index in picks.items():
            figures = figures_of(entry, index, names, tt) | {"sizes": sizes_text(entry["sizes"], index)}
            row.update({f"{role}_{name}": value for name, value in figures.items()})
        rows.append(row)
    return rows


def point_rows(forms, names):
    tt = names.index("tt")
    rows = []
    for form, entry in forms.items():
        roles = [("front", index) for index in entry["front"]]
        if not entry["kept"].any():
            roles += [(f"nearest_{metric}", index) for metric, index in entry["nearest"].items()]
        for role, index in roles:
            row = {"form": form, "role": role} | figures_of(entry, index, names, tt)
            row.update({name: float(value[index]) for name, value in entry["sizes"].items()})
            rows.append(row)
    return rows


def check_points(entry):
    """Low-energy end, middle and fast end of the front, or the nearest candidates where it is empty."""
    front = entry["front"]
    if len(front):
        picks = [("low_energy", front[-1]), ("middle", front[len(front) // 2]), ("fast", front[0])]
    else:
        picks = [(f"nearest_{metric}", index) for metric, index in entry["nearest"].items()]
    roles = {}
    for role, index in picks:
        roles.setdefault(int(index), []).append(role)
    return [("+".join(names), index) for index, names in roles.items()]


def write_rows(path, rows, fields, command_line, tree):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# command: {command_line} on commit {tree}\n")
        writer = csv.DictWriter(handle, fields, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def save_candidates(folder, forms, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for form, entry in forms.items():
        arrays = {f"size_{name}": value for name, value in entry["sizes"].items()}
        arrays |= {f"figure_{name}": value for name, value in entry["figures"].items()}
        arrays |= {f"screen_{name}": value for name, value in entry["screen"].items()} | {"evaluated": entry["evaluated"]}
        failed = sorted(entry["failures"])
        arrays |= {"failed": np.array(failed, dtype=int), "failed_reason": np.array([entry["failures"][index] for index in failed], dtype=str)}
        arrays |= {"energy": entry["energy"], "bracketed": entry["bracketed"], "centred": entry["centred"],
                   "kept": entry["kept"], "front": entry["front"], "sample": entry["sample"], "corners": np.array(names)}
        np.savez_compressed(folder / f"{form}.npz", **arrays)


def plot(forms, names, limits, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tt = names.index("tt")
    figure, axes = plt.subplots(1, len(forms), figsize=(9, 6), dpi=100, sharey=True, squeeze=False)
    for axis, (form, entry) in zip(axes[0], forms.items()):
        delay, energy = entry["worst"]["clk_to_q"], entry["energy"][tt]
        sample = entry["sample"][np.isfinite(delay[entry["sample"]]) & np.isfinite(energy[entry["sample"]])]
        axis.scatter(delay[sample], energy[sample], s=3, color="0.75", label="candidates (sample)", rasterized=True)
        good = np.flatnonzero(entry["kept"])
        if len(good):
            axis.scatter(delay[good], energy[good], s=14, facecolors="none", edgecolors="tab:green", label="kept")
        front = entry["front"]
        if len(front):
            axis.step(delay[front], energy[front], where="post", color="tab:blue", lw=1)
            axis.plot(delay[front], energy[front], "o", ms=3, color="tab:blue", label="front (regen and flip met)")
        axis.axvline(limits["clk_to_q"], color="tab:red", ls="--", lw=1, label=f"{limits['clk_to_q']:g} ps")
        axis.axhline(limits["energy"], color="tab:red", ls=":", lw=1, label=f"{limits['energy']:g} fJ")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(form.replace("_", " "))
        axis.set_xlabel("worst-corner clock to output (ps)")
        axis.grid(True, which="both", lw=0.3)
    axes[0][0].set_ylabel("energy per decision at tt (fJ)")
    axes[0][0].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python studies/front/front.py", description=__doc__.splitlines()[0])
    parser.add_argument("--energy", choices=("needed", "all"), default="needed")
    parser.add_argument("--candidates", type=int, default=CANDIDATES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--chunk", type=int, default=CHUNK)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--forms", nargs="+", choices=tuple(FORMS), default=list(FORMS))
    parser.add_argument("--wiring", choices=("fitted", "none"), default="fitted")
    parser.add_argument("--wiring-file", type=Path, default=WIRING)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--centre-steps", type=int, default=CENTRE_STEPS)
    parser.add_argument("--checks", action=argparse.BooleanOptionalAction, default=True)
    parser.add_argument("--speed", action=argparse.BooleanOptionalAction, default=True)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--build", type=Path, default=BUILD)
    arguments = parser.parse_args(argv)
    if arguments.candidates < 1 or arguments.chunk < 1 or arguments.workers < 1 or arguments.centre_steps < 0:
        parser.error("--candidates, --chunk and --workers must be at least 1, --centre-steps at least 0")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parse(argv)
    command_line = " ".join(["python studies/front/front.py", *argv])
    tree = commit(excluded=("runs", "doc"))
    pool = ProcessPoolExecutor(max_workers=arguments.workers) if arguments.workers > 1 else None
    clock = Clock(inline=pool is None)
    try:
        forms, corners, limits = study(arguments, pool, clock)
        names = [corner["name"] for corner in corners]
        save_candidates(arguments.build, forms, names)

        clock.start()
        summary = summary_rows(forms, names)
        points = point_rows(forms, names)
        plot(forms, names, limits, arguments.plot)
        clock.stop("records and plot")

        checks = []
        if arguments.checks:
            clock.start()
            table = {corner["name"]: corner for corner in corner_table(arguments.limits, CHECK_CORNERS)}
            jobs = []
            for form, entry in forms.items():
                for role, index in check_points(entry):
                    sizes = take(entry["sizes"], np.array([index]))
                    jobs += [(form, role, index, {name: value[0] for name, value in sizes.items()}, table[name], arguments.build / "checks")
                             for name in CHECK_CORNERS]
            for rows, cpu in run_jobs(pool, check_job, jobs):
                checks += rows
                clock.add(cpu)
            clock.stop("testbench checks")

        speed = []
        if arguments.speed:
            clock.start()
            form = arguments.forms[0]
            count = min(SPEED_CANDIDATES, arguments.candidates)
            sizes = take(forms[form]["sizes"], np.arange(count))
            energy_corners = [corner for corner in corners if corner["name"] in SPEED_ENERGY_CORNERS]
            jobs = [("timing", form, sizes, corners, fit_of(arguments)), ("energy", form, sizes, energy_corners, fit_of(arguments))]
            spent = run_jobs(pool, speed_job, jobs)
            clock.add(sum(cpu for cpu, _ in spent))
            for (kind, _, _, used, _), (cpu, wall) in zip(jobs, spent):
                speed.append({"item": f"{kind} equations" if kind == "timing" else "energy equation", "form": form,
                              "candidates": count, "corners": len(used), "cpu_s": cpu, "wall_s": wall, "per_s": count * len(used) / cpu})
            clock.stop("speed")
    finally:
        if pool is not None:
            pool.shutdown()

    runs = arguments.runs
    write_rows(runs / "front_summary.csv", summary, SUMMARY_FIELDS, command_line, tree)
    names_of_sizes = []
    for entry in forms.values():
        names_of_sizes += [name for name in entry["sizes"] if name not in names_of_sizes]
    write_rows(runs / "front_points.csv", points, ("form", "role", *ROLE_FIELDS[:-1], *names_of_sizes), command_line, tree)
    if arguments.checks:
        write_rows(runs / "front_checks.csv", checks, ("form", "point", "candidate", "corner", "metric", "equation", "testbench",
                                                       "error_pct", "floor", "reason"), command_line, tree)
    write_rows(runs / "front_speed.csv", speed + clock.stages, ("item", "form", "candidates", "corners", "cpu_s", "wall_s", "per_s"),
               command_line, tree)
    report(summary, checks, speed, clock)
    return 0


def fit_of(arguments):
    return bbpd.read_wiring_fit(arguments.wiring_file) if arguments.wiring == "fitted" else None


def report(summary, checks, speed, clock):
    for row in summary:
        print(f"{row['form']}: {row['drawn']} drawn, {row['centred']} centred, {row['kept']} kept, {row['front']} on the front, "
              f"{row['timing_failures']} timing and {row['energy_failures']} energy failures {row['common_failure']}")
        for role in ROLES:
            if f"{role}_candidate" in row:
                print(f"  {role}: candidate {row[f'{role}_candidate']}, clock to output {row[f'{role}_clk_to_q_ps']:.1f} ps "
                      f"({row[f'{role}_clk_to_q_corner']}), tau {row[f'{role}_tau_ps']:.2f} ps ({row[f'{role}_tau_corner']}), "
                      f"flip {row[f'{role}_flip_ps']:+.2f} ps ({row[f'{role}_flip_corner']}), energy {row[f'{role}_energy_fj']:.1f} fJ "
                      f"({row[f'{role}_energy_corner']})")
    for row in checks:
        error = f"{row['error_pct']:.1f}%" if "error_pct" in row else row["reason"]
        print(f"check {row['form']} {row['point']} {row['corner']} {row['metric']}: {error}")
    for row in speed + clock.stages:
        rate = f", {row['per_s']:.0f} candidate-corners/s" if "per_s" in row else ""
        print(f"{row['item']}: {row.get('wall_s', float('nan')):.0f} s wall, {row['cpu_s']:.0f} s CPU{rate}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FrontError, EquationError) as error:
        print(f"front: {error}", file=sys.stderr)
        sys.exit(1)

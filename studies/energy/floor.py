"""Energy floor of each front-end form: the smallest legal sizes at which the form still decides
with REF 5 ps either side of its own flip, shrunk group by group on the schematic."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import command, kit, offset, spice, verify_bbpd  # noqa: E402
from enatune.search import FlipError  # noqa: E402
from enatune.spice import SpiceError  # noqa: E402

DESIGN = ROOT / "designs" / "bbpd"
FORMS = {
    "buffered": DESIGN / "bbpd.spice",
    "one_stage": DESIGN / "forms" / "one_stage.spice",
    "direct": DESIGN / "forms" / "direct.spice",
}
# the direct form's VREF is a static node, so the offset testbench starts it from the settle run
STATIC_REFERENCE = ("direct",)
ENERGY_BENCH = ROOT / "benches" / "energy.sp"
TCQ_BENCH = ROOT / "benches" / "tcq.sp"
OUTPUT = ROOT / "runs" / "energy_floor.csv"
SPLIT_OUTPUT = ROOT / "runs" / "energy_floor_split.csv"
RUNS = ROOT / "build" / "energy_floor"

# the layout's drawable finger widths (um) and the kit's minimum L
WIDTHS = (0.15, 0.2, 0.3, 0.5, 1.0, 2.0)
MINIMUM_L = 0.13
CORNERS = ("ss_cold", "ff_hot")
ORDER = ("reset", "tail", "pair", "latchn", "latchp", "buffer1", "buffer2", "decouple", "inverter1", "inverter2", "sr")

# each group tries its minimum and then one size between that and its present size, so a form
# takes at most one evaluation for its start and two a group; the trim takes a few flips more
EVALUATIONS = 24
TRIM_STEPS = 4
TRIM_TOLERANCE_PS = 1.0


class FloorError(ValueError):
    """A netlist or size that the study cannot use."""


# netlist parameters

NUMBER = re.compile(r"^([0-9.eE+-]+)(u?)$")


def parameters(text, where="netlist"):
    """The .subckt bbpd defaults, {name: value} in um and whole fingers, in netlist order."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt bbpd ")]
    if len(heads) != 1:
        raise FloorError(f"{where} must hold exactly one .subckt bbpd, not {len(heads)}")
    values = {}
    index = heads[0] + 1
    while index < len(lines) and lines[index].startswith("+"):
        for token in lines[index][1:].split():
            name, _, text_value = token.partition("=")
            match = NUMBER.match(text_value)
            if not match:
                raise FloorError(f"{where}: parameter {token!r} is not a number in um or a finger count")
            value = float(match.group(1))
            values[name] = int(value) if name.startswith("ng_") else value
        index += 1
    if not values:
        raise FloorError(f"{where}: .subckt bbpd has no parameters")
    return values


def size_text(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise FloorError(f"size {name} = {value!r} is not a positive number")
    if name.startswith("ng_"):
        if value != int(value):
            raise FloorError(f"finger count {name} = {value!r} is not a whole number")
        return str(int(value))
    return f"{value:.6g}u"


def sized(text, sizes, where="netlist"):
    """The netlist with the named defaults replaced; a name that is not a parameter is refused."""
    known = parameters(text, where)
    unknown = sorted(set(sizes) - set(known))
    if unknown:
        raise FloorError(f"{where} has no parameter {', '.join(unknown)}")
    values = known | sizes
    lines = text.splitlines()
    out = []
    for line in lines:
        if line.startswith("+"):
            tokens = [token.partition("=")[0] for token in line[1:].split()]
            line = "+ " + " ".join(f"{name}={size_text(name, values[name])}" for name in tokens)
        out.append(line)
    return "\n".join(out) + "\n"


# size ladder of a group

def group_names(sizes, group):
    return [name for name in sizes if re.fullmatch(rf"(ng|fw|fwn|fwp|l)_{group}", name)]


def nearest_width(value):
    return min(WIDTHS, key=lambda width: abs(math.log(width / value)))


def snap_length(value):
    return round(round(value / kit.GRID) * kit.GRID, 6)


def steps(sizes, group):
    """The group's minimum and a size between it and the present one, each as the changed
    parameters, leaving out either where it is the present size."""
    names = group_names(sizes, group)
    if not names:
        return []
    smallest, middle = {}, {}
    for name in names:
        value = sizes[name]
        if name.startswith("ng_"):
            smallest[name], middle[name] = 1, max(1, value // 2)
        elif name.startswith("l_"):
            smallest[name], middle[name] = MINIMUM_L, snap_length(math.sqrt(MINIMUM_L * value))
        else:
            smallest[name], middle[name] = WIDTHS[0], nearest_width(math.sqrt(WIDTHS[0] * value))
    found = []
    for step in (smallest, middle):
        if any(step[name] != sizes[name] for name in names) and step not in found:
            found.append(step)
    return found


# evaluation of one candidate

@dataclass
class Outcome:
    passed: bool
    reason: str = ""
    figures: dict = field(default_factory=dict)
    runs: int = 0


def corner_table():
    table = verify_bbpd.corners()
    missing = [name for name in ("tt", *CORNERS) if name not in table]
    if missing:
        raise FloorError(f"the limits file has no corner {', '.join(missing)}")
    return table


def own_flip(target, static):
    """The flip at the pins (ps) as verify_bbpd.candidate_flip finds it; a static VREF starts from
    the settle run instead of 0 V."""
    if not static:
        return verify_bbpd.candidate_flip(target)
    return verify_bbpd.candidate_flip(target, offset.settled_reference(target, offset.SETTLE))


def flip_at(netlist, folder, corner, static, outcome):
    where = verify_bbpd.settings(corner)
    target = command.Target(netlist=netlist, folder=folder, corner=where, label=corner["name"], conditions=where)
    try:
        return own_flip(target, static)
    finally:
        outcome.runs += target.runs


def evaluate(text, folder, static, corners, tt_only=False):
    """Flip and energy at tt, then flip and clock-to-output at each of CORNERS; the first failure
    ends the evaluation with its reason."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "bbpd.spice"
    netlist.write_text(text)
    outcome = Outcome(False)
    stage = "tt flip"
    try:
        flip = flip_at(netlist, folder / "tt_offset", corners["tt"], static, outcome)
        outcome.figures["flip_tt_ps"] = flip
        if tt_only:
            outcome.passed = True
            return outcome

        stage = "tt energy"
        deck = spice.bench_deck(ENERGY_BENCH, [netlist], defaults={"skew_centre": flip * 1e-12}, **verify_bbpd.settings(corners["tt"]))
        outcome.runs += 1
        energy = spice.run_deck(deck, folder / "tt_energy", "energy", expect=("decision_errors",))
        errors = energy["decision_errors"][0]
        if errors != 0 or "energy_fj" not in energy:
            outcome.reason = f"tt energy: {errors:g} decision errors, no energy figure"
            return outcome
        outcome.figures["energy_fj"] = energy["energy_fj"][0]
        outcome.figures["clock_energy_fj"] = energy["clock_energy_fj"][0]

        for name in CORNERS:
            stage = f"{name} flip"
            flip = flip_at(netlist, folder / f"{name}_offset", corners[name], static, outcome)
            outcome.figures[f"flip_{name}_ps"] = flip
            stage = f"{name} clock to output"
            deck = spice.bench_deck(TCQ_BENCH, [netlist], defaults={"skew_centre": flip * 1e-12}, **verify_bbpd.settings(corners[name]))
            outcome.runs += 1
            tcq = spice.run_deck(deck, folder / f"{name}_tcq", "tcq", may_fail=("late_out", "early_out"))
            values = tcq.get("clk_to_q_ps", [])
            if len(values) != 2:
                log = (folder / f"{name}_tcq" / "tcq.log").read_text(errors="replace")
                lines = [line.strip() for line in log.splitlines() if line.startswith("tcq:")]
                outcome.reason = f"{name} clock to output: " + ("; ".join(lines) or f"{len(values)} figures")
                return outcome
            outcome.figures[f"clk_to_q_early_{name}_ps"], outcome.figures[f"clk_to_q_late_{name}_ps"] = values
    except (FlipError, SpiceError) as error:
        outcome.reason = f"{stage}: {str(error).splitlines()[0]}"
        return outcome
    outcome.passed = True
    return outcome


# search

def shrink(start, order, judge, limit=EVALUATIONS):
    """Sizes shrunk group by group in `order`: each group takes its minimum where judge(sizes)
    passes, else the middle step where that passes, else keeps its size. judge returns an Outcome.
    Returns the sizes, the last passing outcome, the evaluations and a log of (sizes, outcome)."""
    log = []

    def attempt(sizes):
        if len(log) >= limit:
            raise FloorError(f"the search reached its limit of {limit} evaluations")
        outcome = judge(sizes)
        log.append((dict(sizes), outcome))
        return outcome

    best = attempt(start)
    if not best.passed:
        return start, best, log
    sizes = dict(start)
    for group in order:
        for step in steps(sizes, group):
            candidate = sizes | step
            outcome = attempt(candidate)
            if outcome.passed:
                sizes, best = candidate, outcome
                break
    return sizes, best, log


def trim(sizes, flip_of, steps_allowed=TRIM_STEPS, tolerance=TRIM_TOLERANCE_PS):
    """Reference lengths that bring the tt flip within `tolerance` of zero, by secant steps on the
    logarithm of the upper device's length; flip_of(sizes) gives the flip in ps. Returns the
    sizes, their flip and the steps taken."""
    points = []
    current = dict(sizes)
    for count in range(1, steps_allowed + 1):
        flip = flip_of(current)
        points.append((math.log(current["l_reference_top"]), flip, dict(current)))
        if abs(flip) <= tolerance:
            return current, flip, count
        if len(points) == 1:
            # a longer upper device lowers VREF, which moves the flip later
            guess = points[0][0] + (math.log(2) if flip < 0 else -math.log(2))
        else:
            (x0, f0, _), (x1, f1, _) = points[-2], points[-1]
            if f1 == f0:
                raise FloorError(f"the trim stalled: the flip stayed at {f1:.2f} ps")
            guess = x1 - f1 * (x1 - x0) / (f1 - f0)
        length = max(MINIMUM_L, snap_length(math.exp(guess)))
        current = current | {"l_reference_top": length}
    best = min(points, key=lambda point: abs(point[1]))
    return best[2], best[1], steps_allowed


# one form

def run_form(name, root=RUNS):
    source = FORMS[name]
    try:
        text = source.read_text()
    except OSError as error:
        raise FloorError(f"form netlist {source} cannot be read: {error}") from error
    start = parameters(text, str(source))
    corners = corner_table()
    static = name in STATIC_REFERENCE
    folder = Path(root) / name
    counter = {"evaluation": 0}

    def judge(sizes, tt_only=False):
        counter["evaluation"] += 1
        place = folder / f"step{counter['evaluation']:03d}"
        outcome = evaluate(sized(text, sizes, str(source)), place, static, corners, tt_only)
        state = "passes" if outcome.passed else f"fails ({outcome.reason})"
        changed = {key: value for key, value in sizes.items() if value != start[key]}
        print(f"{name} step {counter['evaluation']}: {changed or 'start'} {state}", flush=True)
        return outcome

    sizes, best, log = shrink(start, ORDER, judge)
    simulations = sum(outcome.runs for _, outcome in log)
    trim_steps = 0
    if static and best.passed:
        spent = []

        def flip_of(candidate):
            outcome = judge(candidate, tt_only=True)
            spent.append(outcome.runs)
            if not outcome.passed:
                raise FloorError(f"{name}: the trim lost the flip ({outcome.reason})")
            return outcome.figures["flip_tt_ps"]

        sizes, _, trim_steps = trim(sizes, flip_of)
        simulations += sum(spent)
        best = judge(sizes)
        simulations += best.runs
    return {"form": name, "sizes": sizes, "outcome": best, "evaluations": len(log) + trim_steps + (1 if static and trim_steps else 0),
            "simulations": simulations, "netlist": sized(text, sizes, str(source)), "log": log}


# records

FIGURES = ("flip_tt_ps", "flip_ss_cold_ps", "flip_ff_hot_ps", "energy_fj", "clock_energy_fj",
           "clk_to_q_early_ss_cold_ps", "clk_to_q_late_ss_cold_ps", "clk_to_q_early_ff_hot_ps", "clk_to_q_late_ff_hot_ps")


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FloorError(f"git cannot name the commit: {result.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_table(path, results, command_line):
    names = []
    for result in results:
        names += [name for name in result["sizes"] if name not in names]
    columns = ["form", "decides", "reason", *names, *FIGURES, "evaluations", "simulations"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# command: {command_line} on commit {git_commit()}\n")
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for result in results:
            outcome = result["outcome"]
            row = {"form": result["form"], "decides": "yes" if outcome.passed else "no", "reason": outcome.reason,
                   "evaluations": result["evaluations"], "simulations": result["simulations"]}
            row |= {name: result["sizes"][name] for name in result["sizes"]}
            row |= {name: f"{outcome.figures[name]:.3f}" for name in FIGURES if name in outcome.figures}
            writer.writerow(row)


def split_rows(result, root):
    sys.path.insert(0, str(Path(__file__).parent))
    import supply_split

    folder = Path(root) / result["form"] / "split"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "sized.spice"
    netlist.write_text(result["netlist"])
    corner = verify_bbpd.settings(corner_table()["tt"])
    stages = supply_split.run(netlist, None, result["outcome"].figures["flip_tt_ps"], corner, folder)
    return [{"form": result["form"], "stage": stage, "energy_fj": f"{value:.3f}"} for stage, value in stages.items()]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--forms", nargs="+", choices=tuple(FORMS), default=list(FORMS))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--split-output", type=Path, default=SPLIT_OUTPUT)
    parser.add_argument("--root", type=Path, default=RUNS)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= 3:
        raise SystemExit("--workers must be 1 to 3, because the project runs at most 3 ngspice processes")
    command_line = "python studies/energy/floor.py " + " ".join(argv if argv is not None else sys.argv[1:])

    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        futures = [pool.submit(run_form, name, arguments.root) for name in arguments.forms]
        results = [future.result() for future in futures]
    write_table(arguments.output, results, command_line.strip())

    split = []
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        futures = [pool.submit(split_rows, result, arguments.root) for result in results if result["outcome"].passed]
        for future in futures:
            split += future.result()
    if split:
        with open(arguments.split_output, "w", newline="") as handle:
            handle.write(f"# command: {command_line.strip()} on commit {git_commit()}\n")
            writer = csv.DictWriter(handle, ["form", "stage", "energy_fj"])
            writer.writeheader()
            writer.writerows(split)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu seconds of the simulations and workers: {usage.ru_utime + usage.ru_stime:.0f}")
    for result in results:
        outcome = result["outcome"]
        print(result["form"], "decides" if outcome.passed else f"does not decide: {outcome.reason}",
              {name: round(value, 2) for name, value in outcome.figures.items()})


if __name__ == "__main__":
    main()

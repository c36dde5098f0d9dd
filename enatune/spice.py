"""ngspice runs in their own folders, and the figures that they print."""

import concurrent.futures
import logging
import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from enatune import kit as kitfacts
from enatune.kit import KIT

NGSPICE = "ngspice"

# figure lines
NAME = r"[A-Za-z_@][\w.#@\[\]():,+-]*"
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*({NAME})\s*=(.*)$")
FIGURE_VALUE = re.compile(rf"^\s*(\S+)((?:\s+(?:targ|trig|from|to|at)=\s*{NUMBER})*)\s*$")
NUMBER_ONLY = re.compile(rf"^{NUMBER}$")

# ngspice prints this one in its resource report, in figure form
REPORT_LINES = (re.compile(r"^Stack = \d+ bytes\.$"),)

# error lines of ngspice 45
ERROR_LINES = tuple(
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^error\b",
        r"error:",
        r"could not find a valid modelname",
        r"simulation interrupted",
        r"^doanalyses:",
        r"simulation\(s\) aborted",
        r"\bfailed\b",
        r"timestep too small",
        r"no such (command|variable|vector)",
        r"undefined parameter",
        r"cannot compute substitute",
        r"expression err",
        r"unknown (model type|subckt)",
        r"unable to find definition of model",
        r"can't find model",
        r"can't parse",
        r"is not a valid .* line",
        r"is not available or has zero length",
        r"\bfatal\b",
    )
)

# gmin and source stepping may each fail before a later method converges
BENIGN_LINES = (re.compile(r"^warning: .*stepping failed$", re.IGNORECASE),)

MEASURE_ERROR = re.compile(r"^error: measure\s+(\S+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*failed!?$", re.IGNORECASE)

MODEL_CARD = re.compile(r"^\s*\.(lib|inc|include)\b", re.IGNORECASE)
SUPPLY_CARD = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE)
SUPPLY_PARAMETER = re.compile(r"(\{[^}]*\bvdd\b[^}]*\}|'[^']*\bvdd\b[^']*')", re.IGNORECASE)
PARAMETER_NAME = re.compile(r"^[A-Za-z_]\w*$")
BENCH_PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=")
CORNER_KEYS = ("name", "process", "temp", "vdd")
JOB_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.+-]*$")

# spicelib wraps ngspice's vector names in v() or i() after their type
RAW_WRAPPER = re.compile(r"^[vi]\((.*)\)$")


class SpiceError(RuntimeError):
    """An ngspice run that failed, or a deck or output that cannot be used."""


def parse_figures(text, source):
    """Figures printed as `name = number`, in order, each name with every value printed under it."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        figure = figure_line(line, source, number)
        if figure is not None:
            name, value = figure
            figures.setdefault(name, []).append(value)
    return figures


def figure_line(line, source, number):
    stripped = line.strip()
    if any(pattern.match(stripped) for pattern in REPORT_LINES):
        return None
    match = FIGURE_LINE.match(stripped)
    if match is None:
        return None

    name, rest = match.groups()
    value = FIGURE_VALUE.match(rest)
    figure = float(value.group(1)) if value and NUMBER_ONLY.match(value.group(1)) else math.nan
    if not math.isfinite(figure):
        raise SpiceError(f"{source}:{number}: figure value is not a finite number: {stripped!r}")
    return name, figure


def error_lines(text, may_fail=()):
    """ngspice's error lines in a log, leaving out the failures of measures named in `may_fail`."""
    tolerated = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or is_figure(stripped):
            continue
        if any(pattern.match(stripped) for pattern in BENIGN_LINES):
            continue
        if not any(pattern.search(stripped) for pattern in ERROR_LINES):
            continue
        measure = MEASURE_ERROR.match(stripped) or MEASURE_FAILED.match(stripped)
        if measure and measure.group(1).lower() in tolerated:
            continue
        found.append(stripped)
    return found


def is_figure(line):
    try:
        return figure_line(line, "", 0) is not None
    except SpiceError:
        return False


def run_deck(deck_text, folder, name="deck", expect=(), kit=KIT, may_fail=()):
    """Run a deck with `ngspice -b` in `folder` and return its figures (name -> list of floats).

    Measures named in `may_fail` may fail without failing the run.
    """
    kitfacts.require(kit)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    log.unlink(missing_ok=True)
    kitfacts.copy_spiceinit(folder, kit)

    where = f"deck {deck}, log {log}"
    try:
        result = subprocess.run(
            [NGSPICE, "-b", deck.name, "-o", log.name],
            cwd=folder,
            env=kitfacts.environment(kit),
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
        )
    except FileNotFoundError as error:
        raise SpiceError(f"{NGSPICE} could not be started for {where}: {error}") from error

    if not log.is_file():
        raise SpiceError(f"ngspice wrote no log (exit status {result.returncode}; {where}){tail(result.stderr)}")
    text = log.read_text(errors="replace")

    # exit status and error lines
    errors = error_lines(text + "\n" + result.stderr, may_fail)
    if result.returncode != 0 or errors:
        problems = [f"exit status {result.returncode}"] + errors[:12]
        if len(errors) > 12:
            problems.append(f"and {len(errors) - 12} more error lines")
        raise SpiceError(f"ngspice run failed ({where}):\n  " + "\n  ".join(problems))

    # figures
    try:
        figures = parse_figures(text, log)
    except SpiceError as error:
        raise SpiceError(f"garbled output ({where}): {error}") from error
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SpiceError(f"figures {', '.join(missing)} were not printed ({where})")
    return figures


def read_raw(path, names):
    """The named vectors of the first plot of an ngspice raw file, as float arrays of one length.

    Names are ngspice's (v(g), @n.xm1.nsg13_lv_nmos[ids]), compared without case.
    """
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} is missing")
    logging.getLogger("spicelib").setLevel(logging.ERROR)
    try:
        raw = RawRead(path, verbose=False)
        traces = {}
        for trace in raw.get_trace_names():
            key = trace.lower()
            inner = RAW_WRAPPER.match(key)
            if inner and (inner.group(1).startswith("@") or inner.group(1) == "v-sweep"):
                key = inner.group(1)
            traces[key] = trace
        vectors = {}
        for name in names:
            if name.lower() not in traces:
                raise SpiceError(f"raw file {path} has no vector {name}")
            vectors[name] = np.asarray(raw.get_trace(traces[name.lower()]).get_wave(0), dtype=float)
    except SpiceError:
        raise
    except Exception as error:
        raise SpiceError(f"raw file {path} cannot be read: {type(error).__name__}: {error}") from error

    lengths = {len(vector) for vector in vectors.values()}
    if len(lengths) > 1:
        raise SpiceError(f"raw file {path} holds vectors of unequal lengths {sorted(lengths)}")
    for name, vector in vectors.items():
        if vector.size == 0 or not np.all(np.isfinite(vector)):
            raise SpiceError(f"raw file {path}: vector {name} is empty or not finite")
    return vectors


def tail(text, lines=8):
    kept = text.strip().splitlines()[-lines:]
    return "\n  " + "\n  ".join(kept) if kept else ""


def bench_deck(bench_path, netlists, process="tt", temp=27, vdd=1.2, seed=None, mismatch=False, params=None, header=None,
               defaults=None):
    """A runnable deck from a bench in signoff's form, with kit models, corner and cells added.

    `header`, when given, is a file of model, corner and seed lines (signoff's $SIGNOFF_HEADER)
    that is included in place of the kit header made from the other arguments. `defaults` gives
    other values to parameters that the bench's own .param lines set.
    """
    bench_path = Path(bench_path)
    try:
        text = bench_path.read_text()
    except OSError as error:
        raise SpiceError(f"bench {bench_path} cannot be read: {error}") from error
    lines = text.splitlines()
    lines = bench_defaults(lines, defaults or {}, bench_path)

    # bench form
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError(f"bench {bench_path} does not begin with a title line")
    for number, line in enumerate(lines[1:], start=2):
        if MODEL_CARD.match(line):
            raise SpiceError(
                f"{bench_path}:{number}: a bench takes no models or cells of its own, "
                f"because signoff drops them: {line.strip()!r}"
            )
        if SUPPLY_CARD.match(line):
            raise SpiceError(f"{bench_path}:{number}: a bench takes its supply from the corner: {line.strip()!r}")
    if not SUPPLY_PARAMETER.search(text):
        raise SpiceError(f"bench {bench_path} is not fed from {{vdd}}")
    if mismatch and seed is None:
        raise SpiceError(f"bench {bench_path}: a mismatch run needs a fixed seed")

    # parameters
    params = dict(params or {})
    for key in params:
        if not PARAMETER_NAME.match(key):
            raise SpiceError(f"parameter name {key!r} is not a SPICE name")
        if key.lower() == "vdd":
            raise SpiceError("the supply is set by vdd=, not by a parameter")
    parameter_lines = [f".param {key}={parameter_text(value)}" for key, value in params.items()]
    # ngspice keeps the last definition of a parameter, so a default in the bench would
    # silently override the value given here
    for number, line in enumerate(lines[1:], start=2):
        if not line.lstrip().lower().startswith(".param"):
            continue
        defined = {name.lower() for name in BENCH_PARAMETER.findall(line)}
        clashes = [key for key in params if key.lower() in defined]
        if clashes:
            raise SpiceError(
                f"{bench_path}:{number}: the bench sets {', '.join(clashes)}, which is given as a parameter"
            )

    # cells
    include_lines = []
    for netlist in netlists:
        path = Path(netlist).resolve()
        if not path.is_file():
            raise SpiceError(f"netlist {path} for bench {bench_path} is missing")
        include_lines.append(f".include {path}")

    if header is None:
        header_text = kitfacts.deck_header(process=process, temp=temp, vdd=vdd, seed=seed, mismatch=mismatch)
    else:
        header_path = Path(header).resolve()
        if not header_path.is_file():
            raise SpiceError(f"header {header_path} for bench {bench_path} is missing")
        header_text = f".include {header_path}\n"
    parts = [lines[0], header_text.rstrip("\n"), *parameter_lines, *include_lines, *lines[1:]]
    return "\n".join(parts) + "\n"


def bench_defaults(lines, defaults, bench_path):
    """Lines of a bench with the defaults of its own .param lines replaced; each must be set there once."""
    lines = list(lines)
    for key, value in defaults.items():
        if not PARAMETER_NAME.match(key):
            raise SpiceError(f"parameter name {key!r} is not a SPICE name")
        pattern = re.compile(rf"(?<![\w]){re.escape(key)}\s*=\s*(\{{[^}}]*\}}|\S+)", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if line.lstrip().lower().startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            raise SpiceError(f"bench {bench_path} sets {key} on {len(found)} .param lines, not one, so its default cannot be replaced")
        index = found[0]
        lines[index] = pattern.sub(lambda match: f"{key}={parameter_text(value)}", lines[index], count=1)
    return lines


def parameter_text(value):
    if isinstance(value, bool):
        raise SpiceError(f"parameter value {value!r} is not a number")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise SpiceError(f"parameter value {value!r} is not finite")
        return f"{value:.12g}"
    return str(value)


def run_bench(bench_path, netlists, folder, expect=(), may_fail=(), **corner):
    """Run a bench at one corner in `folder`; a corner's name, as read by `corners`, is ignored."""
    corner = {key: value for key, value in corner.items() if key != "name"}
    deck = bench_deck(bench_path, netlists, **corner)
    return run_deck(deck, folder, name=Path(bench_path).stem, expect=expect, may_fail=may_fail)


def run_job(job, root):
    name, deck_text, expect, *rest = job
    may_fail = rest[0] if rest else ()
    return run_deck(deck_text, Path(root) / name, name=name, expect=expect, may_fail=may_fail)


def run_parallel(jobs, root, workers):
    """Run (name, deck_text, expect[, may_fail]) jobs, each in root/name; return their figures in job order."""
    jobs = list(jobs)
    if int(workers) != workers or workers < 1:
        raise ValueError(f"workers must be a whole number of at least 1, not {workers!r}")
    for job in jobs:
        if len(job) not in (3, 4):
            raise ValueError(f"a job is (name, deck_text, expect[, may_fail]), not {len(job)} items")
    names = [job[0] for job in jobs]
    for name in names:
        if not JOB_NAME.match(name):
            raise ValueError(f"job name {name!r} cannot name a run folder")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"job names {', '.join(duplicates)} are used more than once")

    root = Path(root).resolve()
    root.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=int(workers)) as pool:
        futures = [pool.submit(run_job, job, root) for job in jobs]
        concurrent.futures.wait(futures)

    results = []
    failures = []
    for name, future in zip(names, futures):
        error = future.exception()
        if error is None:
            results.append(future.result())
        else:
            failures.append(f"{name}: {error}")
    if failures:
        raise SpiceError(f"{len(failures)} of {len(jobs)} jobs failed:\n" + "\n".join(failures))
    return results


def corners(limits_path):
    """The [[corner]] tables of a signoff limits file, as dicts of name, process, temp and vdd."""
    limits_path = Path(limits_path)
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"limits file {limits_path} cannot be read: {error}") from error
    if "kit" in limits:
        kitfacts.require(limits["kit"])

    tables = limits.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SpiceError(f"limits file {limits_path} has no [[corner]] tables")
    found = []
    for index, table in enumerate(tables, start=1):
        missing = [key for key in CORNER_KEYS if key not in table]
        if missing:
            raise SpiceError(f"{limits_path}: corner {index} has no {', '.join(missing)}")
        unknown = sorted(set(table) - set(CORNER_KEYS) - {"params"})
        if unknown:
            raise SpiceError(
                f"{limits_path}: corner {table['name']} sets {', '.join(unknown)}, "
                "which the runner has no models for"
            )
        kitfacts.section(table["process"])
        for key in ("temp", "vdd"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{limits_path}: corner {table['name']} has {key} = {value!r}, not a number")
        corner = {
            "name": str(table["name"]),
            "process": table["process"],
            "temp": float(table["temp"]),
            "vdd": float(table["vdd"]),
        }
        if "params" in table:
            corner["params"] = dict(table["params"])
        found.append(corner)

    names = [corner["name"] for corner in found]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise SpiceError(f"{limits_path}: corner names {', '.join(duplicates)} are used more than once")
    return found

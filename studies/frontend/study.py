#!/usr/bin/env python3
"""Flip skew of the BBPD front-end candidates at every corner, on the schematic, at two REF edges.

usage: python studies/frontend/study.py > runs/frontend.csv
       python studies/frontend/study.py --kickback-only
       python studies/frontend/study.py --add resistor

Each row is the offset testbench's search (enatune.offset) after a forced EARLY and a forced
LATE decision, with a settle run and up to 15 search runs. The 30 ps rows run copies of the
offset and settle testbenches with REF at 30 ps 20-80% (50 ps 0-100%), equal to CLK. Sigma is
the spread of the time offset over 40 fixed-seed mismatch samples at tt and ss_cold, with the
50 ps edge. Energy is the energy testbench at tt and ff_hot with REF 5 ps either side of the
candidate's own flip at that corner instead of 5 ps either side of zero, so that the latch
toggles every cycle.

The 50 ps rows also carry two kickback figures. The held one is enatune.kickback, with REF held
at the candidate's own balance level. The edge one is kickback_edge.sp, with REF's edges through
1 kohm crossing at the candidate's own flip skew (0 where the search gave none). With
--kickback-only, the study fills these two columns of runs/frontend.csv in place and adds no rows;
with --add, it runs one candidate in full and puts its rows into the table.
"""

import argparse
import concurrent.futures
import csv
import io
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import command, kickback, offset, spice
from enatune.spice import SpiceError

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "frontend"
CANDIDATES = {
    "static_threshold": (HERE / "static.spice", -16.0),
    "buffer": (HERE / "buffer.spice", -8.0),
    "light": (HERE / "light.spice", -8.0),
    "rc": (HERE / "rc.spice", -4.0),
    "resistor": (ROOT / "designs" / "bbpd" / "bbpd.spice", 0.0),
}
EDGES = {"50": "83.333p", "30": "50p"}

# REF rises at 14.4 mV/ps with the 50 ps edge and at 24 mV/ps with the 30 ps one (0.6 VDD over
# the 20-80% time), so a comparison at a level 1 V above mid-supply moves the flip by this much
# between the two runs
PS_PER_V = 1 / 14.4e-3 - 1 / 24e-3
# search runs, after a settle run
RUNS = 15
SAMPLES = 40
SIGMA_CORNERS = ("tt", "ss_cold")
ENERGY_CORNERS = ("tt", "ff_hot")
ENERGY = ROOT / "benches" / "energy.sp"
EDGE_BENCH = HERE / "kickback_edge.sp"
EDGE_FIGURES = ("excursion_down", "excursion_up", "skew_second", "skew_third")
# the pin trails the source by a few ps, so the source is moved until the pin crosses this
# close to the flip in both periods read
PLACED_PS = 0.2
PLACEMENT_RUNS = 3
TABLE = ROOT / "runs" / "frontend.csv"
KICKBACK_COMMAND = "# command: python studies/frontend/study.py --kickback-only"
WORKERS = 3
FIELDS = (
    "candidate", "corner", "process", "temp", "ref_edge_ps", "after_early_ps", "after_late_ps", "time_offset_ps", "runs",
    "sigma_ps", "samples", "energy_fj", "kickback_held_mv", "kickback_edge_mv", "note",
)


def sampled_level(skew_50_ps, skew_30_ps, vdd=1.2):
    """The pin-referred level (V) at which a candidate compares REF, from its flip skews at the
    50 ps and the 30 ps REF edge."""
    return vdd / 2 - (skew_50_ps - skew_30_ps) / PS_PER_V


def benches(edge):
    """The offset and settle testbenches with REF's 0-100% ramp set for this edge; main writes
    the copies before any run starts, so parallel runs only read them."""
    if edge == "50":
        return offset.BENCH, offset.SETTLE
    return tuple(BUILD / "benches" / edge / bench.name for bench in (offset.BENCH, offset.SETTLE))


def write_benches():
    for edge, ramp in EDGES.items():
        if edge == "50":
            continue
        for bench, copy in zip((offset.BENCH, offset.SETTLE), benches(edge)):
            text = bench.read_text()
            changed = text.replace("ref_ramp=83.333p", f"ref_ramp={ramp}")
            if changed == text:
                raise SystemExit(f"{bench} sets no ref_ramp=83.333p to replace")
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(changed)


def one(name, corner, edge, seed=None):
    netlist, centre = CANDIDATES[name]
    settings = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    label = f"{name}_{corner['name']}_{edge}"
    if seed is not None:
        settings.update(seed=seed, mismatch=True)
        label += f"_seed{seed}"
    target = command.Target(netlist=netlist, folder=BUILD / "runs" / label, corner=settings)
    bench, settle = benches(edge)
    row = {"candidate": name, "corner": corner["name"], "process": corner["process"], "temp": corner["temp"], "ref_edge_ps": edge}
    try:
        figures = dict(offset.measure(target, centre=centre, runs=RUNS, bench=bench, settle=settle))
    except spice.SpiceError as error:
        return row | {"runs": target.runs, "note": str(error).replace("\n", " ")}
    return row | {
        "after_early_ps": f"{figures['time_offset_after_early_ps']:.2f}",
        "after_late_ps": f"{figures['time_offset_after_late_ps']:.2f}",
        "time_offset_ps": f"{figures['time_offset_ps']:.2f}",
        "runs": target.runs,
    }


def energy_bench(name, corner, flip_ps):
    """A copy of the energy testbench with REF 5 ps either side of the flip."""
    text = ENERGY.read_text()
    for old, new in (
        ("let late_skew = 5e-12", f"let late_skew = {(flip_ps + 5) * 1e-12:.6g}"),
        ("let early_skew = -5e-12", f"let early_skew = {(flip_ps - 5) * 1e-12:.6g}"),
    ):
        if old not in text:
            raise SystemExit(f"{ENERGY} has no line {old!r} to replace")
        text = text.replace(old, new)
    path = BUILD / "benches" / "energy" / f"{name}_{corner}" / "energy.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def energy_one(name, corner, bench):
    netlist, _ = CANDIDATES[name]
    settings = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    folder = BUILD / "runs" / f"{name}_{corner['name']}_energy"
    try:
        figures = spice.run_bench(bench, [netlist], folder, expect=("energy_fj",), **settings)
    except spice.SpiceError as error:
        return None, str(error).replace("\n", " ")
    return figures["energy_fj"][-1], ""


def edge_figures(figures):
    """The largest excursion of an edge run in mV, with its sign, and the pin skews (ps) of the
    two periods read; a figure that was not printed exactly once as a number fails."""
    missing = [name for name in EDGE_FIGURES if name not in figures]
    if missing:
        raise SpiceError(f"the edge run printed no {', '.join(missing)}")
    value = {}
    for name in EDGE_FIGURES:
        printed = figures[name]
        if len(printed) != 1 or not math.isfinite(printed[0]):
            raise SpiceError(f"the edge run printed {name} as {printed}, not as one number")
        value[name] = printed[0]

    signed = kickback.largest_excursion(value["excursion_down"], value["excursion_up"])
    return {
        "kickback_edge_mv": abs(signed) * 1e3,
        "kickback_edge_signed_mv": signed * 1e3,
        "down_mv": value["excursion_down"] * 1e3,
        "up_mv": value["excursion_up"] * 1e3,
        "skews_ps": (value["skew_second"] * 1e12, value["skew_third"] * 1e12),
    }


def edge_kickback(target, skew_ps):
    """Edge runs with the source moved until the pin crosses at `skew_ps`, within PLACEMENT_RUNS."""
    vref_start = offset.settled_reference(target, offset.SETTLE)
    source_ps = skew_ps
    for _ in range(PLACEMENT_RUNS):
        params = {"ref_at": f"{source_ps:.6f}p", "vref_start": vref_start}
        figures = edge_figures(target.run(EDGE_BENCH, params, expect=EDGE_FIGURES))
        errors = [pin - skew_ps for pin in figures["skews_ps"]]
        if all(abs(error) <= PLACED_PS for error in errors):
            return figures | {"source_ps": source_ps}
        source_ps -= sum(errors) / len(errors)
    pins = " and ".join(f"{pin:.2f}" for pin in figures["skews_ps"])
    raise SpiceError(f"the pin crossed at {pins} ps after {PLACEMENT_RUNS} runs, not at {skew_ps:.2f} ps")


def flat(error):
    return str(error).replace("\n", " ")


def kickback_one(name, corner, skew_ps):
    """Both kickback figures of one candidate at one corner, as (columns, notes, log line)."""
    netlist, _ = CANDIDATES[name]
    settings = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    target = command.Target(netlist=netlist, folder=BUILD / "runs" / f"{name}_{corner['name']}_kickback", corner=settings)
    columns, notes, log = {}, [], [f"{name} {corner['name']}:"]

    try:
        held = dict(kickback.measure(target, offset.SETTLE))
        columns["kickback_held_mv"] = f"{held['kickback_mv']:.2f}"
        log.append(f"held {held['kickback_signed_mv']:+.2f} mV at {held['kickback_level_v'] * 1e3:.1f} mV")
    except SpiceError as error:
        notes.append(f"kickback held: {flat(error)}")
        log.append("held failed")

    if skew_ps is None:
        notes.append("kickback edge at 0 ps, no flip skew")
    try:
        edge = edge_kickback(target, skew_ps or 0.0)
        columns["kickback_edge_mv"] = f"{edge['kickback_edge_mv']:.2f}"
        pins = " and ".join(f"{pin:.2f}" for pin in edge["skews_ps"])
        lag = sum(edge["skews_ps"]) / 2 - edge["source_ps"]
        log.append(
            f"edge {edge['kickback_edge_signed_mv']:+.2f} mV (down {edge['down_mv']:+.2f}, up {edge['up_mv']:+.2f}) "
            f"with the pin at {pins} ps, {lag:.2f} ps behind the source"
        )
    except SpiceError as error:
        notes.append(f"kickback edge: {flat(error)}")
        log.append("edge failed")
    return columns, notes, " ".join(log)


def flip_skew(row):
    text = row.get("time_offset_ps", "")
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SystemExit(f"{row['candidate']} {row['corner']}: time_offset_ps {text!r} is not a number")
    return value


def without_kickback(note):
    """A note without what an earlier kickback pass appended to it."""
    cuts = [note.find(marker) for marker in ("kickback held:", "kickback edge") if marker in note]
    return note[: min(cuts)].strip() if cuts else note


def kickback_pass(rows, corners, workers):
    """Fill the kickback columns of the 50 ps rows, in place."""
    by_name = {corner["name"]: corner for corner in corners}
    chosen = [row for row in rows if row["ref_edge_ps"] == "50"]
    jobs = []
    for row in chosen:
        if row["candidate"] not in CANDIDATES:
            raise SystemExit(f"candidate {row['candidate']} has no netlist in the study")
        corner = by_name.get(row["corner"])
        if corner is None:
            raise SystemExit(f"{row['candidate']}: corner {row['corner']} is not in {command.LIMITS}")
        if (row["process"], float(row["temp"])) != (corner["process"], corner["temp"]):
            raise SystemExit(f"{row['candidate']} {row['corner']}: the row's process and temperature are not the corner's")
        jobs.append((row["candidate"], corner, flip_skew(row)))

    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(kickback_one, *zip(*jobs)))
    for row, (columns, notes, log) in zip(chosen, results):
        row["kickback_held_mv"] = ""
        row["kickback_edge_mv"] = ""
        row.update(columns)
        row["note"] = " ".join([without_kickback(row.get("note") or "")] + notes).strip()
        print(log, file=sys.stderr)


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    name = git("rev-parse", "--short", "HEAD")
    return name + " with uncommitted changes" if git("status", "--porcelain") else name


def read_table(path):
    """The comment lines and the rows of a study table; a table without the study's columns fails."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"{path} cannot be read: {error}")
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if not comments or not comments[0].startswith("# command:"):
        raise SystemExit(f"{path} does not begin with a '# command:' line")

    reader = csv.DictReader(io.StringIO("\n".join(body) + "\n"))
    fields = reader.fieldnames or []
    kickback_fields = ("kickback_held_mv", "kickback_edge_mv")
    missing = [field for field in FIELDS if field not in fields and field not in kickback_fields]
    unknown = [field for field in fields if field not in FIELDS]
    if missing or unknown:
        raise SystemExit(f"{path} has columns {', '.join(fields)}, not those of the study")
    rows = list(reader)
    for number, row in enumerate(rows, start=1):
        if None in row or any(row.get(field) is None for field in fields):
            raise SystemExit(f"{path}: row {number} does not have {len(fields)} fields")
        for field in FIELDS:
            row.setdefault(field, "")
    return comments, rows


def write_table(path, comments, rows):
    """The comment lines and rows, written whole to a new file that then replaces the table."""
    text = io.StringIO()
    text.write("\n".join(comments) + "\n")
    writer = csv.DictWriter(text, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    written = path.with_name(path.name + ".new")
    written.write_text(text.getvalue())
    written.replace(path)


def kickback_only(path, workers):
    comments, rows = read_table(path)
    corners = spice.corners(command.LIMITS)
    present = {row["candidate"] for row in rows}
    for name in CANDIDATES:
        if name not in present:
            print(f"{name} has no rows in {path.name}; the full study adds them", file=sys.stderr)

    kickback_pass(rows, corners, workers)
    comments = [line for line in comments if not line.startswith(KICKBACK_COMMAND)]
    comments.append(
        f"{KICKBACK_COMMAND} on commit {commit()}; kickback columns of the 50 ps rows, held at the "
        "candidate's own balance level and with REF's edges at its own flip skew; an empty figure means "
        "the run failed, with the reason in the note"
    )
    write_table(path, comments, rows)


def study_rows(workers, names):
    corners = spice.corners(command.LIMITS)
    write_benches()
    jobs = [(name, corner, edge) for name in names for corner in corners for edge in EDGES]
    samples = [(name, corner, "50", seed) for name in names for corner in corners if corner["name"] in SIGMA_CORNERS for seed in range(1, SAMPLES + 1)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(one, *zip(*jobs)))
        drawn = list(pool.map(one, *zip(*samples)))

    # energy around each candidate's own flip
    energy_jobs = []
    for row in rows:
        if row["ref_edge_ps"] == "50" and row["corner"] in ENERGY_CORNERS and "time_offset_ps" in row:
            corner = next(corner for corner in corners if corner["name"] == row["corner"])
            energy_jobs.append((row, corner, energy_bench(row["candidate"], row["corner"], float(row["time_offset_ps"]))))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        energies = list(pool.map(energy_one, [row["candidate"] for row, _, _ in energy_jobs], [corner for _, corner, _ in energy_jobs], [bench for _, _, bench in energy_jobs]))
    for (row, _, _), (energy, note) in zip(energy_jobs, energies):
        if energy is None:
            row["note"] = (row.get("note", "") + " energy: " + note).strip()
        else:
            row["energy_fj"] = f"{energy:.1f}"

    # sigma over the samples that gave a figure
    for row in rows:
        if row["ref_edge_ps"] != "50" or row["corner"] not in SIGMA_CORNERS:
            continue
        values = [float(sample["time_offset_ps"]) for sample in drawn if sample["candidate"] == row["candidate"] and sample["corner"] == row["corner"] and "time_offset_ps" in sample]
        row["samples"] = f"{len(values)} of {SAMPLES}"
        if len(values) >= 2:
            mean = sum(values) / len(values)
            row["sigma_ps"] = f"{(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5:.2f}"

    kickback_pass(rows, corners, workers)
    return rows


def study(workers):
    rows = study_rows(workers, list(CANDIDATES))
    print(f"# command: python studies/frontend/study.py on commit {commit()}; schematic, skews at the pins, a settle run and up to {RUNS} search runs; "
          "an empty figure means the search did not close, with the reason in the note")
    writer = csv.DictWriter(sys.stdout, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)


def add_candidate(path, name, workers):
    """Run one candidate in full and put its rows into the table in place of any it had."""
    if name not in CANDIDATES:
        raise SystemExit(f"{name} is not one of the candidates {', '.join(CANDIDATES)}")
    comments, rows = read_table(path)
    added = study_rows(workers, [name])
    rows = [row for row in rows if row["candidate"] != name] + added
    added_command = f"# command: python studies/frontend/study.py --add {name} "
    comments = [line for line in comments if not line.startswith(added_command)]
    comments.append(
        f"{added_command}on commit {commit()}; the rows of {name}, "
        f"made as the first line's, with the kickback columns"
    )
    write_table(path, comments, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end study of the BBPD")
    parser.add_argument("--kickback-only", action="store_true", help=f"fill the kickback columns of {TABLE.relative_to(ROOT)} and write it back")
    parser.add_argument("--add", metavar="CANDIDATE", help=f"run one candidate and put its rows into {TABLE.relative_to(ROOT)}")
    parser.add_argument("--workers", type=int, default=min(WORKERS, len(os.sched_getaffinity(0))), help="parallel ngspice runs")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    if arguments.kickback_only:
        kickback_only(TABLE, arguments.workers)
    elif arguments.add:
        add_candidate(TABLE, arguments.add, arguments.workers)
    else:
        study(arguments.workers)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Flip skew of the BBPD front-end candidates at every corner, on the schematic, at two REF edges.

usage: python studies/frontend/study.py > runs/frontend.csv

Each row is the offset testbench's search (enatune.offset) after a forced EARLY and a forced
LATE decision, with up to 16 runs as in the aperture study. The 30 ps rows run copies of the
offset and settle testbenches with REF at 30 ps 20-80% (50 ps 0-100%), equal to CLK. Sigma is
the spread of the time offset over 40 fixed-seed mismatch samples at tt and ss_cold, with the
50 ps edge. Energy is the energy testbench at tt and ff_hot with REF 5 ps either side of the
candidate's own flip at that corner instead of 5 ps either side of zero, so that the latch
toggles every cycle.
"""

import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import command, offset, spice

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "frontend"
CANDIDATES = {
    "static_threshold": (ROOT / "designs" / "bbpd" / "bbpd.spice", -16.0),
    "buffer": (HERE / "buffer.spice", -8.0),
    "light": (HERE / "light.spice", -8.0),
    "rc": (HERE / "rc.spice", -4.0),
}
EDGES = {"50": "83.333p", "30": "50p"}

# REF rises at 14.4 mV/ps with the 50 ps edge and at 24 mV/ps with the 30 ps one (0.6 VDD over
# the 20-80% time), so a comparison at a level 1 V above mid-supply moves the flip by this much
# between the two runs
PS_PER_V = 1 / 14.4e-3 - 1 / 24e-3
RUNS = 16
SAMPLES = 40
SIGMA_CORNERS = ("tt", "ss_cold")
ENERGY_CORNERS = ("tt", "ff_hot")
ENERGY = ROOT / "benches" / "energy.sp"
FIELDS = (
    "candidate", "corner", "process", "temp", "ref_edge_ps", "after_early_ps", "after_late_ps", "time_offset_ps", "runs",
    "sigma_ps", "samples", "energy_fj", "note",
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


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    corners = spice.corners(command.LIMITS)
    write_benches()
    jobs = [(name, corner, edge) for name in CANDIDATES for corner in corners for edge in EDGES]
    workers = max(1, len(os.sched_getaffinity(0)))
    samples = [(name, corner, "50", seed) for name in CANDIDATES for corner in corners if corner["name"] in SIGMA_CORNERS for seed in range(1, SAMPLES + 1)]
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
    print(f"# command: python studies/frontend/study.py on commit {commit}; schematic, skews at the pins, up to {RUNS} runs a search; "
          "an empty figure means the search did not close, with the reason in the note")
    writer = csv.DictWriter(sys.stdout, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)


if __name__ == "__main__":
    main()

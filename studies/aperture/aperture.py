"""Nominal time offset of the BBPD at every corner, on the schematic and on the extracted netlist.

usage: python studies/aperture/aperture.py > runs/aperture.csv

Each row is the offset testbench's search (enatune.offset) with up to 16 runs instead of the
eight that sign-off allows, so that corners with a slow latch still close. The schematic's
window is centred 16 ps earlier, where its flip lies. The static balance level (enatune.level)
gives the aperture delay, the time after the clock's 50% point at which a REF ramp of the
testbench's slope acts as that level would: time offset + (level - VDD/2) / slope.
"""

import concurrent.futures
import csv
import subprocess
import sys
from pathlib import Path

from enatune import command, level, offset, spice

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = {"schematic": (ROOT / "designs" / "bbpd" / "bbpd.spice", -16.0), "extracted": (ROOT / "build" / "extracted" / "bbpd.spice", offset.SOURCE_LEAD_PS)}
RUNS = 16
# REF's 0-100% ramp is 83.333 ps for 1.2 V
SLOPE_V_PER_PS = 1.2 / 83.333
FIELDS = (
    "netlist", "corner", "process", "temp", "time_offset_ps", "after_early_ps", "after_late_ps", "runs",
    "balance_level_v", "aperture_ps", "note",
)


def one(view, corner):
    netlist, centre = NETLISTS[view]
    target = command.from_arguments("aperture", [str(netlist), "--corner", corner["name"]])
    row = {"netlist": view, "corner": corner["name"], "process": corner["process"], "temp": corner["temp"]}
    try:
        balance, _ = level.flip_level(target)
    except spice.SpiceError as error:
        balance = None
        row["note"] = str(error).replace("\n", " ")
    else:
        row["balance_level_v"] = f"{balance:.4f}"
    target.runs = 0
    try:
        figures = dict(offset.measure(target, centre=centre, runs=RUNS))
    except spice.SpiceError as error:
        return row | {"runs": target.runs, "note": (row.get("note", "") + " " + str(error).replace("\n", " ")).strip()}
    if balance is not None:
        row["aperture_ps"] = f"{figures['time_offset_ps'] + (balance - corner['vdd'] / 2) / SLOPE_V_PER_PS:.2f}"
    return row | {
        "time_offset_ps": f"{figures['time_offset_ps']:.2f}",
        "after_early_ps": f"{figures['time_offset_after_early_ps']:.2f}",
        "after_late_ps": f"{figures['time_offset_after_late_ps']:.2f}",
        "runs": int(figures["offset_runs"]) + 1,
    }


def main():
    for view, (netlist, _) in NETLISTS.items():
        if not netlist.is_file():
            raise SystemExit(f"{view} netlist {netlist} is missing (signoff extract signoff/bbpd.toml bbpd --out build/extracted)")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    corners = spice.corners(command.LIMITS)
    jobs = [(view, corner) for view in NETLISTS for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(lambda job: one(*job), jobs))

    print(f"# command: PYTHONPATH=. python studies/aperture/aperture.py on commit {commit}{' with uncommitted changes' if dirty else ''}; "
          f"skews at the pins, REF 50 ps 20-80% through 1 kohm, internal reference settled over 12 clock periods; "
          f"up to {RUNS} runs a search; an empty figure means the search did not close, with the reason in the note")
    writer = csv.DictWriter(sys.stdout, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)


if __name__ == "__main__":
    main()

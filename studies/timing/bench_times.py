"""Run counts and run times of each bench of a signoff run, from the run folders it left.

A run's time is the modification time of its log less that of its deck. With one ngspice
process to a core this is close to the run's CPU time; the folder keeps no CPU time of its own.
"""

import argparse
import csv
import statistics
import sys
from pathlib import Path


def run_times(point):
    """(run name, seconds) of every ngspice run in one point's folder, including the runs in its
    folders of runs (an offset sample's nominal search)."""
    found = []
    if (point / "run.sp").is_file():
        found.append(("run", elapsed(point / "run.sp", point / "run.log")))
    for folder in sorted(path for path in point.iterdir() if path.is_dir()):
        if "_" not in folder.name:
            found += run_times(folder)
            continue
        name = folder.name.rsplit("_", 1)[0]
        deck, log = folder / f"{name}.sp", folder / f"{name}.log"
        if not deck.is_file():
            raise SystemExit(f"{folder} holds no deck {deck.name}")
        found.append((name, elapsed(deck, log)))
    return found


def elapsed(deck, log):
    if not log.is_file():
        raise SystemExit(f"{deck.parent} holds no log {log.name}")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise SystemExit(f"{log} is older than {deck.name}")
    return seconds


def summarise(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise SystemExit(f"{bench} holds no run folder")
        for point in points:
            runs = run_times(point)
            if not runs:
                raise SystemExit(f"{point} holds no run")
            by_kind = {}
            for name, seconds in runs:
                by_kind.setdefault(name, []).append(seconds)
            for name, times in by_kind.items():
                rows.append({
                    "bench": bench.name,
                    "point": point.name,
                    "deck": name,
                    "runs": len(times),
                    "seconds": round(sum(times), 2),
                })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, nargs="?", default=Path("build/signoff/bbpd/spec"))
    parser.add_argument("--points", type=Path, help="CSV of every point and deck")
    arguments = parser.parse_args(argv)
    if not arguments.spec.is_dir():
        raise SystemExit(f"{arguments.spec} is not a folder of a signoff run")

    rows = summarise(arguments.spec)
    if arguments.points:
        with arguments.points.open("w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)

    writer = csv.writer(sys.stdout)
    writer.writerow(["bench", "points", "runs", "runs_per_point", "seconds", "seconds_per_run"])
    for bench in dict.fromkeys(row["bench"] for row in rows):
        mine = [row for row in rows if row["bench"] == bench]
        points = len({row["point"] for row in mine})
        runs = sum(row["runs"] for row in mine)
        seconds = sum(row["seconds"] for row in mine)
        writer.writerow([bench, points, runs, round(runs / points, 2), round(seconds, 1), round(seconds / runs, 2)])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Offset figures of a signoff run at each corner, read from the offset bench's run folders: the
nominal flips, and the mean and sigma over the samples where every sample gave a figure."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

from enatune import spice

FIGURES = ("time_offset_ps", "time_offset_after_early_ps", "time_offset_after_late_ps")


def read_point(folder):
    """Figures a point's command printed, or None where it printed none (a failed search)."""
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"{folder} holds no command.log")
    try:
        figures = spice.parse_figures(log.read_text(), log)
    except spice.SpiceError as error:
        raise SystemExit(str(error)) from None
    if not figures:
        return None
    missing = [name for name in FIGURES + ("offset_runs",) if name not in figures]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    return {name: values[0] for name, values in figures.items()}


def summarise(offset):
    """Rows of corner, statistic, samples and one column a figure."""
    points = sorted(path for path in offset.iterdir() if path.is_dir())
    if not points:
        raise SystemExit(f"{offset} holds no point")
    corners = {}
    for point in points:
        corner, _, sample = point.name.partition("_sample_")
        corners.setdefault(corner, {"nominal": None, "samples": []})
        if sample:
            corners[corner]["samples"].append(read_point(point))
        else:
            corners[corner]["nominal"] = read_point(point)

    rows = []
    for corner, found in corners.items():
        nominal = found["nominal"]
        rows.append({"corner": corner, "statistic": "nominal", "samples": 0,
                     **{name: nominal[name] if nominal else "" for name in FIGURES},
                     "runs": nominal["offset_runs"] if nominal else ""})
        samples = found["samples"]
        if not samples:
            continue
        complete = [sample for sample in samples if sample is not None]
        for statistic, function in (("mean", statistics.fmean), ("sigma", statistics.stdev)):
            given = len(complete) == len(samples) and len(complete) > 1
            rows.append({"corner": corner, "statistic": statistic, "samples": len(complete),
                         **{name: function([sample[name] for sample in complete]) if given else "" for name in FIGURES},
                         "runs": statistics.fmean(sample["offset_runs"] for sample in complete) if complete else ""})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("offset", type=Path, nargs="?", default=Path("build/signoff/bbpd/spec/offset"))
    arguments = parser.parse_args(argv)
    if not arguments.offset.is_dir():
        raise SystemExit(f"{arguments.offset} is not the offset folder of a signoff run")
    rows = summarise(arguments.offset)
    writer = csv.DictWriter(sys.stdout, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: f"{value:.3f}" if isinstance(value, float) else value for key, value in row.items()})
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

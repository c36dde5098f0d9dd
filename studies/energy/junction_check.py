"""Junction fit built afresh in a scratch folder for every corner of the limits file, then checked
against direct .op reads at geometries that the fit did not see.

usage: PYTHONPATH=. python studies/energy/junction_check.py > runs/junction_check.csv
"""

import csv
import resource
import sys
import tempfile
import time
from pathlib import Path

from enatune import cli, junction, kit, spice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bbpd.limits.toml"
CHECK_CORNERS = ("tt", "ss_cold", "ff_hot")


def commit():
    # the report itself is opened for writing before this runs, so runs/ is not counted
    return cli.commit(excluded=("runs",))


def main():
    corners = spice.corners(LIMITS)
    fitted = [(device, corner["process"], corner["temp"]) for device in kit.DEVICES for corner in corners]
    checked = [(device, corner["process"], corner["temp"]) for device in kit.DEVICES for corner in corners if corner["name"] in CHECK_CORNERS]
    tree = commit()
    with tempfile.TemporaryDirectory(prefix="junction_") as folder:
        cache = junction.Cache(root=folder, workers=3)
        began = time.time()
        runs = cache.build(fitted)
        built = time.time() - began
        residual = max(cache.manifest()["residual"].values())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        rows = junction.check(checked, Path(folder) / "check", cache=cache)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    misses = sum(row["miss"] for row in rows)
    print(
        f"# command: PYTHONPATH=. python studies/energy/junction_check.py on commit {tree}; fit of {runs} decks in {built:.1f} s, "
        f"{cache.cpu_seconds:.1f} CPU s, worst fit residual {100 * residual:.2g}%; check of {len(checked)} decks in {check_cpu:.1f} CPU s, "
        f"{misses} of {len(rows)} rows past {100 * junction.CHECK_TOLERANCE:g}%; charges from 0 V reverse bias to v_to"
    )
    writer = csv.DictWriter(sys.stdout, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

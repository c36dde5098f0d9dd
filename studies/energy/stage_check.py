"""Stage energy equation against the single-stage testbench on a grid spanning the BBPD's stages.

usage: PYTHONPATH=. python studies/energy/stage_check.py [--workers 3] > runs/stage_energy.csv
"""

import argparse
import csv
import itertools
import resource
import sys
import tempfile
import time
from pathlib import Path

from enatune import cli, spice, stagecheck

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bbpd.limits.toml"

TRANSITIONS_PS = (20, 50, 100, 200)
LOADS_FF = (0.5, 2.0, 5.0, 12.0)
# NMOS and PMOS finger widths, unequal strengths in both orders among them
WIDTHS = ((0.3, 0.5), (0.5, 1.0), (1.0, 2.0), (2.0, 2.0), (0.3, 2.0), (2.0, 0.3))
FINGERS = (1, 4)
LENGTHS = (0.13, 0.25)

# the process extremes at the corners of the grid's slow and fast ends
EXTREME_CORNERS = ("ss_cold", "ff_hot")
EXTREME_POINTS = [
    {"fwn": fwn, "fwp": fwp, "fingers": fingers, "length": 0.13, "transition_ps": transition, "load_ff": load}
    for (fwn, fwp), fingers, transition, load in itertools.product(((0.5, 1.0), (0.3, 2.0), (2.0, 0.3)), (1, 4), (20, 200), (0.5, 12.0))
]


def grid():
    return [
        {"fwn": fwn, "fwp": fwp, "fingers": fingers, "length": length, "transition_ps": transition, "load_ff": load}
        for (fwn, fwp), fingers, length, transition, load in itertools.product(WIDTHS, FINGERS, LENGTHS, TRANSITIONS_PS, LOADS_FF)
    ]


def commit():
    # the report itself is opened for writing before this runs, so runs/ is not counted
    return cli.commit(excluded=("runs",))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args()
    corners = {corner["name"]: corner for corner in spice.corners(LIMITS)}
    tree = commit()
    start = time.time()
    rows = []
    with tempfile.TemporaryDirectory(prefix="stage_check_") as folder:
        rows += stagecheck.compare(grid(), corners["tt"], Path(folder) / "tt", workers=arguments.workers)
        for name in EXTREME_CORNERS:
            rows += stagecheck.compare(EXTREME_POINTS, corners[name], Path(folder) / name, workers=arguments.workers)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(
        f"# command: PYTHONPATH=. python studies/energy/stage_check.py --workers {arguments.workers} on commit {tree}; "
        f"{len(rows)} testbench runs, {time.time() - start:.0f} s wall, {cpu:.0f} CPU s in the pool workers and ngspice and {own.ru_utime + own.ru_stime:.0f} CPU s in the main process; "
        f"errors are 100 |equation - testbench| / |testbench|; rise and fall name the input edge"
    )
    writer = csv.DictWriter(sys.stdout, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Compare the kickback equation (enatune.equations.kickback) with the kickback testbench on sized
copies of the BBPD netlist, and write runs/kickback_equation.csv.

    python studies/kickback/compare.py [--workers 3] [--tables build/lut]
"""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from enatune import cli, lut
from enatune.equations import bbpd, kickback

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "designs" / "bbpd" / "bbpd.spice"
FOLDER = ROOT / "build" / "studies" / "kickback"
OUTPUT = ROOT / "runs" / "kickback_equation.csv"
CORNERS = {"tt": ("tt", 27.0), "ss_cold": ("ss", -40.0), "ff_hot": ("ff", 125.0)}

# one size at a time, by factors of 0.5 to 3
CASES = {
    "signed_off": {},
    "buffer1_fingers_x2": {"ng_buffer1": 2},
    "buffer1_l_x1.9": {"l_buffer1": 0.25},
    "buffer2_width_x0.5": {"fwn_buffer2": 0.5, "fwp_buffer2": 1.0},
    "buffer2_fingers_x3": {"ng_buffer2": 3},
    "pair_width_x2": {"fw_pair": 1.0},
    "pair_fingers_x0.5": {"ng_pair": 1},
    "pair_l_x1.9": {"l_pair": 0.25},
    "tail_fingers_x3": {"ng_tail": 6},
    "tail_width_x0.5": {"fw_tail": 0.5},
}
RUNS = [(name, "tt") for name in CASES] + [("signed_off", "ss_cold"), ("signed_off", "ff_hot")]


def bench(name, corner):
    path = FOLDER / f"{name}.spice"
    result = subprocess.run(
        [sys.executable, "-m", "enatune.kickback", str(path), "--corner", corner], capture_output=True, text=True, cwd=ROOT
    )
    if result.returncode:
        raise SystemExit(f"kickback testbench failed on {name} at {corner}:\n{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        figure, value = line.split(" = ")
        figures[figure] = float(value)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--tables", type=Path, default=lut.CACHE, help="folder of the built gm/ID tables")
    arguments = parser.parse_args()
    tree = cli.commit(excluded=("runs",))

    FOLDER.mkdir(parents=True, exist_ok=True)
    defaults = bbpd.netlist_sizes(SCHEMATIC)
    for name, changes in CASES.items():
        (FOLDER / f"{name}.spice").write_text(bbpd.sized_netlist(SCHEMATIC, changes))
    with ThreadPoolExecutor(arguments.workers) as pool:
        figures = list(pool.map(lambda run: bench(*run), RUNS))

    cache = lut.Cache(root=arguments.tables, progress=False)
    rows = []
    for (name, corner), bench_figures in zip(RUNS, figures):
        sizes = dict(defaults, **CASES[name])
        op, inside = kickback.operating_point(sizes, CORNERS[corner], bench_figures["kickback_level_v"], cache=cache)
        if not bool(inside):
            raise SystemExit(f"{name} at {corner} leaves the tables")
        down, up, signed = (float(function(op)) * 1e3 for function in (kickback.rising_v, kickback.falling_v, kickback.kickback_v))
        measured = bench_figures["kickback_signed_mv"]
        rows.append({
            "case": name,
            "corner": corner,
            "level_v": f"{bench_figures['kickback_level_v']:.6f}",
            "bench_down_mv": f"{bench_figures['kickback_down_mv']:.3f}",
            "equation_down_mv": f"{down:.3f}",
            "bench_up_mv": f"{bench_figures['kickback_up_mv']:.3f}",
            "equation_up_mv": f"{up:.3f}",
            "bench_signed_mv": f"{measured:.3f}",
            "equation_signed_mv": f"{signed:.3f}",
            "error_percent": f"{100 * abs(abs(signed) - abs(measured)) / abs(measured):.1f}",
            "sign": "same" if signed * measured > 0 else "swapped",
        })
    with open(OUTPUT, "w", newline="") as handle:
        handle.write(f"# command: python studies/kickback/compare.py --workers {arguments.workers} on commit {tree}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(",".join(row.values()))


if __name__ == "__main__":
    main()

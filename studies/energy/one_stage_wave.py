"""Node levels of the one-stage form through evaluation, with REF at a range of skews, to show
whether its latch resolves once both pair gates have fallen."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import spice  # noqa: E402

NETLIST = ROOT / "designs" / "bbpd" / "forms" / "one_stage.spice"
OUTPUT = ROOT / "runs" / "one_stage_wave.csv"
FOLDER = ROOT / "build" / "one_stage_wave"

# REF source skews against the clock edges at 1, 2, ... ns
SKEWS_PS = (-200, -20, -5, 5, 20, 200)
RAMP_PS = 83.333
HIGH_PS = 700
# levels read after each edge
TIMES_PS = (25, 50, 100, 200, 450)
NODES = ("refg", "vref", "tail", "p", "q", "op", "on")

BENCH = """one-stage form: node levels through evaluation at several REF skews

.param clk_ramp=50p

VDD vdd 0 {{vdd}}
VSS vss 0 0
VCLK clk 0 pulse(0 {{vdd}} {{1n-clk_ramp/2}} {{clk_ramp}} {{clk_ramp}} {{0.5n-clk_ramp}} 1n)
VREF ref_source 0 pwl(
{pwl}
+ )
RREF ref_source ref 1k

XDUT clk ref early late vdd vss bbpd
CEARLY early 0 5f
CLATE late 0 5f

.control
set num_threads=1
tran 2p {stop}n
let half = 0.5 * v(vdd)[0]
{measures}
.endc

.end
"""


def pwl(skews):
    points = ["+ 0 0"]
    for index, skew in enumerate(skews, start=1):
        rise = index * 1000 + skew
        points.append(f"+ {rise - RAMP_PS / 2:.3f}p 0 {rise + RAMP_PS / 2:.3f}p {{vdd}} "
                      f"{rise + HIGH_PS - RAMP_PS / 2:.3f}p {{vdd}} {rise + HIGH_PS + RAMP_PS / 2:.3f}p 0")
    return "\n".join(points)


def measures(count):
    lines = []
    for index in range(1, count + 1):
        edge = index * 1000
        lines.append(f"meas tran clk_{index} when v(clk)=$&half rise={index}")
        lines.append(f"meas tran ref_{index} when v(ref)=$&half rise={index}")
        lines.append(f"let skew_{index}_ps = (ref_{index} - clk_{index}) * 1e12")
        lines.append(f"print skew_{index}_ps")
        for node in NODES:
            for time in TIMES_PS:
                lines.append(f"meas tran {node}_{index}_{time} find v(xdut.{node}) at={edge + time}p")
        lines.append(f"meas tran p_low_{index} min v(xdut.p) from={edge}p to={edge + 450}p")
        lines.append(f"meas tran q_low_{index} min v(xdut.q) from={edge}p to={edge + 450}p")
        lines.append(f"meas tran early_{index} find v(early) at={edge + 950}p")
        lines.append(f"meas tran late_{index} find v(late) at={edge + 950}p")
    return "\n".join(lines)


def run(folder=FOLDER, netlist=NETLIST, skews=SKEWS_PS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "one_stage_wave.sp"
    bench.write_text(BENCH.format(pwl=pwl(skews), stop=len(skews) + 1, measures=measures(len(skews))))
    deck = spice.bench_deck(bench, [netlist], process="tt", temp=27, vdd=1.2)
    figures = spice.run_deck(deck, folder / "run", "wave")
    rows = []
    for index, skew in enumerate(skews, start=1):
        row = {"source_skew_ps": skew, "pin_skew_ps": f"{figures[f'skew_{index}_ps'][0]:.2f}"}
        for node in NODES:
            for time in TIMES_PS:
                row[f"{node}_{time}ps"] = f"{figures[f'{node}_{index}_{time}'][0]:.3f}"
        row["p_lowest"] = f"{figures[f'p_low_{index}'][0]:.3f}"
        row["q_lowest"] = f"{figures[f'q_low_{index}'][0]:.3f}"
        row["early_950ps"] = f"{figures[f'early_{index}'][0]:.3f}"
        row["late_950ps"] = f"{figures[f'late_{index}'][0]:.3f}"
        rows.append(row)
    return rows


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    rows = run()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# command: python studies/energy/one_stage_wave.py on commit {commit}, tt, 27 C, 1.2 V, schematic\n")
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(row)

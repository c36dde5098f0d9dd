"""Energy floor of each front-end form from the energy equation: the smallest sizes that decide
(runs/energy_floor.csv) on the schematic and with the wiring line fitted to the extracted BBPD,
split into the StrongARM, the front end, the output stage and the clock's charge."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import report, spice  # noqa: E402
from enatune.cli import commit, header  # noqa: E402
from enatune.equations import EquationError, bbpd  # noqa: E402

FLOOR = ROOT / "runs" / "energy_floor.csv"
WIRING = ROOT / "data" / "bbpd_wiring.toml"
REPORT = ROOT / "runs" / "energy_floor_equation.csv"
LIMITS = ROOT / "signoff" / "bbpd.limits.toml"
NETLISTS = {"buffered": bbpd.NETLIST, "direct": ROOT / "designs" / "bbpd" / "forms" / "direct.spice"}
CORNERS = ("tt", "ss_cold", "ff_hot")
# the wiring line scaled down, for what a tighter layout would give at tt
SCALES = (0.5, 0.25)

# part of the block that each term of the equation belongs to
PARTS = {
    "front end": ("refb", "refg", "clkb", "vref", "buffer1_ref", "buffer2_ref", "buffer1_clk", "buffer2_clk", "reference"),
    "StrongARM": ("p", "q", "tail", "op", "on", "op_dip", "on_dip", "latch", "reset_feedthrough", "pair_feedthrough", "leakage"),
    "output stage": ("set", "reset", "setb", "resetb", "early", "late", "sa", "inverter1", "inverter2"),
    "clock": ("clock",),
}
COLUMNS = ("form", "corner", "wiring", "energy_fj", "front_end_fj", "strongarm_fj", "output_stage_fj", "clock_fj", "simulated_fj", "error_pct")


def read_floor(path=FLOOR):
    """Sizes of each form that decides, and its testbench energy at tt, from the floor search."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise EquationError(f"floor file {path} cannot be read: {error}") from error
    forms = {}
    for row in csv.DictReader(lines):
        if row.get("decides") != "yes":
            continue
        if row.get("form") not in NETLISTS:
            raise EquationError(f"{path}: form {row.get('form')!r} has no netlist here")
        try:
            sizes = {key: float(value) for key, value in row.items() if value and key.startswith(("ng_", "fw", "l_", "w_"))}
            forms[row["form"]] = (sizes, float(row["energy_fj"]))
        except ValueError as error:
            raise EquationError(f"{path}: form {row['form']} has a garbled size or energy: {error}") from error
    if not forms:
        raise EquationError(f"{path} holds no form that decides")
    return forms


def parts(op):
    """Energy per decision (fJ) of each part of the block, every term placed exactly once."""
    terms = {name: float(value) * 1e15 for name, value in bbpd.net_energies(op).items()}
    terms.update({name: float(value) * 1e15 for name, value in bbpd.short_circuit_energies(op).items()})
    placed = {name for members in PARTS.values() for name in members}
    unplaced = sorted(set(terms) - placed)
    if unplaced:
        raise EquationError(f"terms {', '.join(unplaced)} belong to no part of the block")
    return {part: sum(terms.get(name, 0.0) for name in members) for part, members in PARTS.items()}


def run(floor=FLOOR, wiring_path=WIRING):
    corners = {corner["name"]: corner for corner in spice.corners(LIMITS)}
    fit = bbpd.read_wiring_fit(wiring_path)
    rows = []
    for form, (sizes, simulated) in read_floor(floor).items():
        path = NETLISTS[form]
        for corner_name in CORNERS:
            corner = corners[corner_name]
            cases = [("none", None), ("fitted", bbpd.fitted_wiring(sizes, fit, path))]
            if corner_name == "tt":
                cases += [(f"fitted x{scale:g}", bbpd.fitted_wiring(sizes, (scale * fit[0], scale * fit[1]), path)) for scale in SCALES]
            for label, wiring in cases:
                op = bbpd.operating_point(sizes, (corner["process"], float(corner["temp"])), vdd=float(corner["vdd"]), wiring=wiring, path=path)
                split = parts(op)
                total = sum(split.values())
                row = {
                    "form": form, "corner": corner_name, "wiring": label, "energy_fj": total,
                    "front_end_fj": split["front end"], "strongarm_fj": split["StrongARM"],
                    "output_stage_fj": split["output stage"], "clock_fj": split["clock"],
                }
                if corner_name == "tt" and label == "none":
                    row["simulated_fj"] = simulated
                    row["error_pct"] = 100 * (total - simulated) / simulated
                rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/energy/floor_equation.py", description=__doc__)
    parser.add_argument("--floor", type=Path, default=FLOOR)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    tree = commit()
    try:
        rows = run(arguments.floor)
    except EquationError as error:
        print(f"floor_equation: {error}", file=sys.stderr)
        return 1
    report.write_csv(rows, arguments.report, COLUMNS)
    header(arguments.report, "python studies/energy/floor_equation.py", tree)
    print(f"{'form':9s} {'corner':8s} {'wiring':13s} {'energy':>7s} {'front':>7s} {'strongarm':>9s} {'output':>7s} {'clock':>6s}")
    for row in rows:
        check = f"  testbench {row['simulated_fj']:.2f} fJ ({row['error_pct']:+.1f}%)" if "simulated_fj" in row else ""
        print(f"{row['form']:9s} {row['corner']:8s} {row['wiring']:13s} {row['energy_fj']:7.2f} {row['front_end_fj']:7.2f} "
              f"{row['strongarm_fj']:9.2f} {row['output_stage_fj']:7.2f} {row['clock_fj']:6.2f}{check}")
    print(f"written {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

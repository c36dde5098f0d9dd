"""Energy per decision of each stage of the BBPD, from a copy of the netlist in which every stage's
PMOS devices take their source and body from a supply of their own."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import spice  # noqa: E402
from enatune.equations import bbpd  # noqa: E402

BENCH = ROOT / "benches" / "energy.sp"

# supply of each PMOS instance; the SR latch stays on VDD, because the testbench needs a current there
STAGES = {
    "xbr1p": "buffer1_ref", "xbc1p": "buffer1_clk", "xbr2p": "buffer2_ref", "xbc2p": "buffer2_clk",
    "xm5": "latch", "xm6": "latch", "xm7": "reset", "xm8": "reset", "xm9": "reset", "xm10": "reset",
    "xmib": "inverter1", "xmid": "inverter1", "xmif": "inverter2", "xmih": "inverter2",
    "xmvt": "reference",
}


def split_netlist(text):
    """The netlist with each listed PMOS on VDD_<stage>, a pin added per stage. Stages whose
    devices the netlist lacks (the front-end forms drop some) get no pin."""
    present = {line.split()[0].lower() for line in text.splitlines() if line.split() and line.split()[0].lower() in STAGES}
    if not present:
        raise ValueError("the netlist holds none of the PMOS devices whose supplies are split")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" and " VDD VSS" in line for line in text.splitlines()):
        raise ValueError("the netlist has no .subckt line with the pins VDD VSS")
    names = sorted({STAGES[device] for device in present})
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(" VDD VSS", " VDD VSS " + " ".join(f"VDD_{name}" for name in names), 1)
        elif words and words[0].lower() in STAGES:
            supply = f"VDD_{STAGES[words[0].lower()]}"
            words[3] = supply
            words[4] = supply
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", names


def bench_text(names):
    """The energy testbench with a zero-volt source per stage supply and their charges measured."""
    text = BENCH.read_text()
    sources = "\n".join(f"VDD_{name} vdd_{name} 0 {{vdd}}" for name in names)
    text = text.replace("XDUT clk ref early late vdd vss bbpd", sources + "\nXDUT clk ref early late vdd vss " + " ".join(f"vdd_{name}" for name in names) + " bbpd")
    measures = "\n".join(
        f"meas tran charge_{name} integ i(vdd_{name}) from=$&window_start to=$&window_end\n"
        f"let stage_{name}_fj = -supply * charge_{name} / checked * 1e15\nprint stage_{name}_fj"
        for name in names
    )
    text = text.replace("meas tran supply_charge integ i(vdd) from=$&window_start to=$&window_end",
                        "meas tran supply_charge integ i(vdd) from=$&window_start to=$&window_end\n" + measures)
    return text


def run(netlist, sizes, centre_ps, corner, folder):
    text = bbpd.sized_netlist(Path(netlist), sizes) if sizes else Path(netlist).read_text()
    split, names = split_netlist(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split)
    (folder / "bench.sp").write_text(bench_text(names))
    deck = spice.bench_deck(folder / "bench.sp", [folder / "split.spice"], defaults={"skew_centre": centre_ps * 1e-12}, **corner)
    figures = spice.run_deck(deck, folder / "run", "energy", expect=("energy_fj", "clock_energy_fj"))
    stages = {name: figures[f"stage_{name}_fj"][0] for name in names}
    clock = figures["clock_energy_fj"][0]
    main = figures["energy_fj"][0] - clock
    return stages | {"sr": main, "clock": clock, "total": main + clock + sum(stages.values())}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--centre", type=float, default=0.0, help="skew centre in ps")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "scratch" / "split")
    arguments = parser.parse_args()
    for name, value in run(arguments.netlist, None, arguments.centre, {"process": "tt", "temp": 27, "vdd": 1.2}, arguments.folder).items():
        print(f"{name:14s} {value:8.2f} fJ")

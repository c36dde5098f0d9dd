#!/usr/bin/env python3
"""Writes the front-end candidates of the BBPD beside this script, from the static-threshold netlist
of the first layout (static.spice).

usage: python studies/frontend/variants.py

Each candidate drops the static threshold (XMVT, XMVB, XMVC) and drives the two gates of the
input pair through matched inverter chains, REF on the P side and CLK on the Q side. The Q-side
gate net keeps the name VREF, so the testbenches that set it with .ic run unchanged. The rc
candidate puts a matched transmission gate, held on, in front of each chain, so that the first
stages see ramps of about equal slope.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCE = HERE / "static.spice"

# (first inverter n, p), (second inverter n, p) in um of width, L = 0.13 um, and the transmission
# gate in front of each chain as (w, l) of each of its devices
CANDIDATES = {
    "buffer": ("two inverters a side, first stage n 0.5 um p 1 um, second n 1 um p 2 um", ((0.5, 1.0), (1.0, 2.0)), None),
    "light": ("two inverters a side, first stage at minimum width", ((0.15, 0.5), (0.5, 1.0)), None),
    "rc": ("the light chains behind a transmission gate of 0.15 x 1 um devices on each input", ((0.15, 0.5), (0.5, 1.0)), (0.15, 1.0)),
}
THRESHOLD = ("XMVT ", "XMVB ", "XMVC ", "* threshold for the second input")


def inverter(name, output, input_net, widths):
    n, p = widths
    return [
        f"{name}N {output} {input_net} VSS VSS sg13_lv_nmos w={n:g}u l=0.13u ng=1",
        f"{name}P {output} {input_net} VDD VDD sg13_lv_pmos w={p:g}u l=0.13u ng=1",
    ]


def variant(name, about, stages, gate=None):
    lines = []
    ref_in, clk_in = ("REFI", "CLKI") if gate else ("REF", "CLK")
    for line in SOURCE.read_text().splitlines():
        if line.startswith(THRESHOLD):
            continue
        if line.startswith(("XM1A ", "XM1B ")):
            line = line.replace(" REF TAIL ", " REFG TAIL ")
        if line.startswith(".ends"):
            lines.append(f"* front end ({name}): {about}")
            if gate:
                for pin, inner in (("REF", ref_in), ("CLK", clk_in)):
                    lines.append(f"XT{pin}N {pin} VDD {inner} VSS sg13_lv_nmos w={gate[0]:g}u l={gate[1]:g}u ng=1")
                    lines.append(f"XT{pin}P {pin} VSS {inner} VDD sg13_lv_pmos w={gate[0]:g}u l={gate[1]:g}u ng=1")
            lines += inverter("XBR1", "REFB", ref_in, stages[0]) + inverter("XBR2", "REFG", "REFB", stages[1])
            lines += inverter("XBC1", "CLKB", clk_in, stages[0]) + inverter("XBC2", "VREF", "CLKB", stages[1])
        lines.append(line)
    lines[0] = f"* bbpd front-end candidate {name}, written by studies/frontend/variants.py from static.spice"
    return "\n".join(lines) + "\n"


def main():
    for name, (about, stages, gate) in CANDIDATES.items():
        (HERE / f"{name}.spice").write_text(variant(name, about, stages, gate))
        print(f"wrote {HERE / (name + '.spice')}")


if __name__ == "__main__":
    main()

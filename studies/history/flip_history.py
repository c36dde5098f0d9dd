"""Flip skew of a BBPD netlist after a forced EARLY and after a forced LATE decision.

usage: python studies/history/flip_history.py NETLIST [PROCESS TEMP] > result.csv
"""

import hashlib
import sys
from pathlib import Path

from enatune import kit, spice

RAMP = 83.33e-12
EDGE = 2.025e-9
WINDOW = (-100e-12, 200e-12)
STEPS = 13

# the previous REF pulse decides the previous cycle, then falls at the same time in both cases
PREVIOUS = {"early": (0.825e-9, 1.6e-9), "late": (1.225e-9, 1.6e-9)}

DECK = """flip after a forced decision
{header}.include {netlist}
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCLK clk 0 PULSE(0 {{vdd}} 1n 50p 50p 450p 1n)
VREF src 0 PWL({ref})
RREF src ref 1k
XDUT clk ref early late vdd vss bbpd
CE early 0 5f
CL late 0 5f
.control
tran 0.5p 2.97n
meas tran before find v(early) at=1.95n
meas tran after find v(early) at=2.95n
meas tran clk_pin when v(clk)=0.6 rise=2
meas tran ref_pin when v(ref)=0.6 rise=2
let pin_skew = ref_pin - clk_pin
print pin_skew
.endc
.end
"""


def ref_wave(pulses):
    points = [(0.0, 0)]
    for rise, fall in pulses:
        points += [(rise - RAMP / 2, 0), (rise + RAMP / 2, 1), (fall - RAMP / 2, 1), (fall + RAMP / 2, 0)]
    points.append((5e-9, 0))
    return " ".join(f"{time:.6e} {'{vdd}' if high else 0}" for time, high in points)


def early(netlist, previous, skew, folder, process, temp):
    ref = ref_wave([PREVIOUS[previous], (EDGE + skew, 2.9e-9)])
    deck = DECK.format(header=kit.deck_header(process, temp), netlist=Path(netlist).resolve(), ref=ref)
    figures = spice.run_deck(deck, folder, expect=("before", "after", "pin_skew"))
    if (figures["before"][0] > 0.6) != (previous == "early"):
        raise spice.SpiceError(f"{netlist}: the forced {previous} decision did not take")
    return figures["after"][0] > 0.6, figures["pin_skew"][0]


def flip(netlist, previous, folder, process="tt", temp=27):
    low, high = WINDOW
    if not early(netlist, previous, low, folder, process, temp)[0] or early(netlist, previous, high, folder, process, temp)[0]:
        raise spice.SpiceError(f"{netlist}: no flip between {low * 1e12:g} and {high * 1e12:g} ps")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if early(netlist, previous, middle, folder, process, temp)[0]:
            low = middle
        else:
            high = middle
    return (low + high) / 2, early(netlist, previous, (low + high) / 2, folder, process, temp)[1]


def main():
    netlist = sys.argv[1]
    process = sys.argv[2] if len(sys.argv) > 2 else "tt"
    temp = float(sys.argv[3]) if len(sys.argv) > 3 else 27.0
    # netlists of one name (the schematic and the extracted bbpd) must not share a run folder
    path = Path(netlist).resolve()
    key = hashlib.sha1(str(path).encode()).hexdigest()[:8]
    folder = Path("build/studies/history") / f"{path.stem}_{process}_{temp:g}_{key}"
    skews = {previous: flip(netlist, previous, folder, process, temp) for previous in PREVIOUS}
    early_source, early_pin = skews["early"]
    late_source, late_pin = skews["late"]
    print("netlist,process,temp,after_early_ps,after_late_ps,difference_ps,after_early_pin_ps,after_late_pin_ps")
    print(f"{netlist},{process},{temp:g},{early_source * 1e12:.2f},{late_source * 1e12:.2f},"
          f"{(early_source - late_source) * 1e12:.2f},{early_pin * 1e12:.2f},{late_pin * 1e12:.2f}")


if __name__ == "__main__":
    main()

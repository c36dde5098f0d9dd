"""Kickback of the BBPD at its reference pin.

The reference source is held at the latch's balance level (enatune.level) behind 1 kohm while
the clock runs at 1 GHz. The figure is the largest excursion of the pin from the source level
over two clock periods that follow a first, discarded period.
"""

from pathlib import Path

from enatune import command
from enatune.level import flip_level
from enatune.offset import settled_reference
from enatune.spice import SpiceError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "kickback.sp"
FIGURES = ("vdd_level", "source_level", "excursion_start", "excursion_down", "excursion_up")

# the pin must be back at the source level when the read starts, 250 ps after a falling edge
SETTLED_MV = 1.0
SOURCE_TOLERANCE_V = 1e-6


def largest_excursion(down, up):
    """The one of the most negative and most positive excursions that is larger in magnitude, with its sign."""
    if down > up:
        raise SpiceError(f"the most negative excursion {down:.6g} V lies above the most positive one {up:.6g} V")
    return down if abs(down) > abs(up) else up


def read_figures(figures, level):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SpiceError(f"the kickback run printed no {', '.join(missing)}")
    value = {name: figures[name][0] for name in FIGURES}

    if abs(value["source_level"] - level) > SOURCE_TOLERANCE_V:
        raise SpiceError(f"the reference source sat at {value['source_level']:.6f} V, not at the level {level:.6f} V")
    start_mv = value["excursion_start"] * 1e3
    if not abs(start_mv) < SETTLED_MV:
        raise SpiceError(f"the reference pin was {start_mv:.3f} mV off its level when the read began")

    down, up = value["excursion_down"], value["excursion_up"]
    signed = largest_excursion(down, up)
    return [
        ("kickback_mv", abs(signed) * 1e3),
        ("kickback_signed_mv", signed * 1e3),
        ("kickback_down_mv", down * 1e3),
        ("kickback_up_mv", up * 1e3),
        ("kickback_level_v", level),
    ]


def measure(target, settle=None):
    level, _flip = flip_level(target, settle)
    params = {"ref_level": level, "vref_start": settled_reference(target, settle)}
    figures = target.run(BENCH, params, expect=FIGURES)
    return read_figures(figures, level) + [("kickback_runs", float(target.runs))]


if __name__ == "__main__":
    raise SystemExit(command.main("kickback", measure))

"""The BBPD's testbenches on one candidate at one corner, as the equation checks and the fronts run
them: the candidate's own flip first, then the energy, clock-to-output, regeneration, kickback
and area testbenches.

The energy and clock-to-output testbenches place their 5 ps skews about that flip, because a
front end that flips away from zero would otherwise decide wrongly in one of the two cycles
(design review R17). The regeneration search starts from a window about the same flip. Each
candidate's outcome is recorded in its folder under a digest of its netlist, corner, testbenches
and this code, so that a study stopped part way goes on from where it was.
"""

import json
import math
from pathlib import Path

from enatune import command, kickback, kit, offset, regen, spice
from enatune.equations import bbpd
from enatune.search import FlipError
from enatune.spice import SpiceError
from enatune.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs" / "bbpd" / "bbpd.spice"
ENERGY_BENCH = ROOT / "benches" / "energy.sp"
TCQ_BENCH = ROOT / "benches" / "tcq.sp"
AREA_BENCH = ROOT / "benches" / "area.sp"

# the skews only need to straddle the flip, so it is found to half a ps; a flip outside the
# offset search's window about the pins is looked for 45 ps to either side
FLIP_RESOLUTION = 0.5
FLIP_SHIFTS = (0.0, 45.0, -45.0)

# the regeneration search moves the reference source, which the pin lags by the 1 kohm source
# times the pin's capacitance: 2.3 ps on the signed-off sizes (regen_flip_ps -8.04 against
# regen_flip_skew_ps -5.72 at tt) and up to about 25 ps on the largest REF buffers drawn; the
# window about the candidate's flip at the pins covers that lag
REGEN_WINDOW_PS = (-40.0, 8.0)


# the figures of one candidate at one corner
FIGURES = (
    "flip_ps", "energy_fj", "clock_energy_fj", "kickback_mv", "kickback_signed_mv", "kickback_down_mv", "kickback_up_mv",
    "kickback_level_v", "area_um2", "clk_to_q_ps", "clk_to_q_early_ps", "clk_to_q_late_ps", "tau_ps", "tau_early_ps",
    "tau_late_ps",
)


def settings(corner):
    return {"process": corner["process"], "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}


def candidate_flip(target, vref_start=offset.VREF_START):
    """The candidate's own flip at the pins (ps), the mean of the two histories, to FLIP_RESOLUTION.
    Where the window about the pins' lead holds no flip, windows further out are tried in turn.
    vref_start is the internal reference's level where the testbench starts (a static one's
    settled level)."""
    failures = []
    for shift in FLIP_SHIFTS:
        try:
            flips = offset.search(target, offset.BENCH, vref_start, offset.RUNS, offset.window(offset.SOURCE_LEAD_PS + shift),
                                  resolution=FLIP_RESOLUTION)
        except FlipError as error:
            if "no flip between" not in str(error):
                raise
            failures.append(str(error))
            continue
        return sum(flip.at_flip("pin_skew_ps") for flip in flips.values()) / len(flips)
    raise FlipError("; ".join(failures))


def regen_window(flip_ps):
    """The regeneration search's window (ps at the source) about a flip at the pins."""
    return (flip_ps + REGEN_WINDOW_PS[0], flip_ps + REGEN_WINDOW_PS[1])


def clk_to_q(figures):
    """Clock-to-output (ps) with REF early and late from the testbench's two printed figures, which
    it prints in that order, and the larger of them, which the specification limits."""
    values = figures.get("clk_to_q_ps")
    if not isinstance(values, list) or len(values) != 2 or not all(math.isfinite(value) for value in values):
        raise SpiceError(f"clk_to_q_ps must be two finite figures, early then late, not {values!r}")
    early, late = values
    return {"clk_to_q_ps": max(early, late), "clk_to_q_early_ps": early, "clk_to_q_late_ps": late}


# what a candidate's figures depend on besides its netlist and corner
RECORD_INPUTS = (
    ROOT / "benches" / "offset.sp", ENERGY_BENCH, TCQ_BENCH, regen.BENCH, ROOT / "benches" / "kickback.sp",
    ROOT / "benches" / "level.sp", AREA_BENCH, Path(__file__), Path(offset.__file__), Path(offset.__file__).with_name("search.py"),
    Path(regen.__file__), Path(kickback.__file__), Path(kickback.__file__).with_name("level.py"), Path(spice.__file__),
    Path(kit.__file__),
)


def simulate_one(tag, sizes, corner, root, source=NETLIST):
    """Figures of one candidate at one corner, each testbench run in its own folder under
    root/tag. A failed search or testbench raises VerifyError with the candidate named.
    source is the netlist that the sizes are put into (a front-end form's)."""
    folder = Path(root) / tag
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "bbpd.spice"
    text = bbpd.sized_netlist(source, sizes)
    where = settings(corner)
    key = command.digest(text, corner["name"], sorted(where.items()), *RECORD_INPUTS)
    record = folder / "outcome.json"
    known = read_outcome(record, key)
    if known is not None:
        if "error" in known:
            raise VerifyError(known["error"])
        return known["figures"]
    netlist.write_text(text)
    try:
        figures = measure_one(tag, netlist, corner, where, folder)
    except VerifyError as error:
        write_outcome(record, {"key": key, "error": str(error)})
        raise
    write_outcome(record, {"key": key, "figures": figures})
    return figures


def read_outcome(path, key):
    """A recorded outcome with this key, or None; a record that cannot be read is run again."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict) or record.get("key") != key:
        return None
    if isinstance(record.get("error"), str):
        return record
    figures = record.get("figures")
    if isinstance(figures, dict) and all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures.values()):
        return record
    return None


def write_outcome(path, record):
    temporary = Path(path).with_suffix(".part")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    temporary.replace(path)


def measure_one(tag, netlist, corner, where, folder):
    try:
        target = command.Target(netlist=netlist, folder=folder / "offset", corner=where, label=corner["name"], conditions=where)
        flip = candidate_flip(target)
        centre = {"skew_centre": flip * 1e-12}

        deck = spice.bench_deck(ENERGY_BENCH, [netlist], defaults=centre, **where)
        energy = spice.run_deck(deck, folder / "energy", "energy", expect=("energy_fj", "clock_energy_fj", "decision_errors"))

        deck = spice.bench_deck(TCQ_BENCH, [netlist], defaults=centre, **where)
        tcq = clk_to_q(spice.run_deck(deck, folder / "tcq", "tcq", expect=("clk_to_q_ps",)))

        target = command.Target(netlist=netlist, folder=folder / "regen", corner=where, label=corner["name"], conditions=where)
        taus, _ = regen.time_constants(target, window=regen_window(flip))

        target = command.Target(netlist=netlist, folder=folder / "kickback", corner=where, label=corner["name"], conditions=where)
        kick = dict(kickback.measure(target))

        area = spice.run_deck(spice.bench_deck(AREA_BENCH, [netlist], **where), folder / "area", "area", expect=("area_um2",))
    except (SpiceError, FlipError) as error:
        raise VerifyError(f"candidate {tag} at {corner['name']}: {error}") from error
    return {
        "flip_ps": flip,
        "energy_fj": energy["energy_fj"][0],
        "clock_energy_fj": energy["clock_energy_fj"][0],
        "kickback_mv": kick["kickback_mv"],
        "kickback_signed_mv": kick["kickback_signed_mv"],
        "kickback_down_mv": kick["kickback_down_mv"],
        "kickback_up_mv": kick["kickback_up_mv"],
        "kickback_level_v": kick["kickback_level_v"],
        "area_um2": area["area_um2"][0],
        **tcq,
        "tau_ps": max(taus.values()) * 1e12,
        "tau_early_ps": taus["early"] * 1e12,
        "tau_late_ps": taus["late"] * 1e12,
    }

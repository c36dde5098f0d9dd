"""Independent check of the Pelgrom coefficients on other geometries, seeds and circuits.

A differential pair held at equal currents by DC loops gives its input offset (threshold term),
and a mirror in strong inversion gives its current error (current-factor term). Each prediction takes the sensitivities
of the drain current to the four mismatch sources from a deterministic .op of the PSP model,
perturbed one source at a time around the nominal operating point of the circuit.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from enatune import kit, lut, report, spice
from enatune.pelgrom import SAMPLES, TOLERANCE, Geometry, PelgromError, current_sigma, deck_digest, read_kept

PAIRS_PER_DECK = 500
CORNER = ("tt", 27.0)
VDD = kit.VDD

# perturbation steps of the gains
STEPS = {"delvto": 1e-3, "factuo": 0.01, "w": 4e-3, "l": 2e-3}

# pair in moderate inversion, mirror in strong inversion
PAIR_GM_ID = 12.0
PAIR_VDS = 0.6
PAIR_VSB = 0.2
MIRROR_VGS = 1.0


@dataclass(frozen=True)
class Case:
    circuit: str
    device: str
    geometry: Geometry
    seed: int


CASES = (
    Case("pair", kit.NMOS, Geometry(1.0, 0.18), 5100),
    Case("pair", kit.NMOS, Geometry(3.0, 0.35, 3), 5110),
    Case("mirror", kit.NMOS, Geometry(2.0, 0.5, 2), 5120),
    Case("mirror", kit.NMOS, Geometry(0.6, 1.0, 2), 5130),
    Case("pair", kit.PMOS, Geometry(1.0, 0.18), 5200),
    Case("pair", kit.PMOS, Geometry(3.0, 0.35, 3), 5210),
    Case("mirror", kit.PMOS, Geometry(2.0, 0.5, 2), 5220),
    Case("mirror", kit.PMOS, Geometry(0.6, 1.0, 2), 5230),
)


def device_line(name, device, geometry, drain, gate, source, bulk):
    return f"{name} {drain} {gate} {source} {bulk} {device} w={geometry.w:g}u l={geometry.l:g}u ng={geometry.fingers}"


def bias_current(case, cache):
    """Drain current of one device (A): the pair at gm/ID 12, the mirror at VGS 1.0 V."""
    table = cache.table(case.device, *CORNER)
    geometry = case.geometry
    if case.circuit == "pair":
        found = table.at_gm_id(geometry.l, geometry.finger_width, PAIR_GM_ID, PAIR_VDS, PAIR_VSB)
    else:
        found = table.at_vgs(geometry.l, geometry.finger_width, MIRROR_VGS, MIRROR_VGS, 0.0)
    return float(found["id"]) * geometry.w


# sample decks

def pair_lines(case, index, current, sign):
    """One pair on a common source held at VSB. Each device is held at the bias current by its own
    loop from drain to gate, which keeps VDS at VGS plus a shift, so the input offset is the
    difference of the gate voltages at equal currents."""
    k = index
    bulk = "0" if sign > 0 else "vdd"
    lines = []
    for side in ("a", "b"):
        feed = f"i{side}{k} vdd d{side}{k} {current:.6g}" if sign > 0 else f"i{side}{k} d{side}{k} 0 {current:.6g}"
        lines += [
            device_line(f"x{side}{k}", case.device, case.geometry, f"d{side}{k}", f"g{side}{k}", "cs", bulk),
            feed,
            f"b{side}{k} g{side}{k} 0 v = v(d{side}{k}) {'-' if sign > 0 else '+'} {{vshift}}",
        ]
    return lines


def pair_parameters(case, shift):
    """The common source at the chosen VSB, and the drain-to-gate shift that sets VDS."""
    source = PAIR_VSB if case.device == kit.NMOS else VDD - PAIR_VSB
    return [f".param vsource={source:.6g} vshift={shift:.6g}", "vs cs 0 {vsource}"]


def mirror_lines(case, index, current, sign):
    """A diode-connected device fed with the bias current, and an output device whose drain follows it."""
    k = index
    rail = "0" if sign > 0 else "vdd"
    feed = f"ii{k} vdd g{k} {current:.6g}" if sign > 0 else f"ii{k} g{k} 0 {current:.6g}"
    return [
        feed,
        device_line(f"xa{k}", case.device, case.geometry, f"g{k}", f"g{k}", rail, rail),
        device_line(f"xb{k}", case.device, case.geometry, f"o{k}", f"g{k}", rail, rail),
        f"eo{k} o{k} 0 g{k} 0 1",
    ]


def drain_shift(case, cache):
    """Drain-to-gate shift of the pair's loops that puts VDS at 0.6 V."""
    table = cache.table(case.device, *CORNER)
    geometry = case.geometry
    found = table.at_gm_id(geometry.l, geometry.finger_width, PAIR_GM_ID, PAIR_VDS, PAIR_VSB)
    return PAIR_VDS - float(found["vgs"])


def sample_deck(case, samples, seed, current, shift, mismatch=True):
    sign = 1 if case.device == kit.NMOS else -1
    lines = [
        f"pelgrom check {case.circuit} {case.device} {case.geometry.label} seed {seed}",
        kit.deck_header(process=CORNER[0], temp=CORNER[1], seed=seed if mismatch else None, mismatch=mismatch).rstrip("\n"),
        f"vsupply vdd 0 {VDD:g}",
    ]
    if case.circuit == "pair":
        lines += pair_parameters(case, shift)
    for index in range(samples):
        if case.circuit == "pair":
            lines += pair_lines(case, index, current, sign)
        else:
            lines += mirror_lines(case, index, current, sign)
    lines += [".control", "op"]
    for start in range(0, samples, 50):
        chunk = range(start, min(start + 50, samples))
        if case.circuit == "pair":
            lines.append("print " + " ".join(f"v(ga{k}) v(gb{k})" for k in chunk))
        else:
            lines.append("print " + " ".join(f"@n.xb{k}.n{case.device}[ids]" for k in chunk))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(case, figures, samples, source):
    """The pair's input offsets (V) or the mirror's output currents (A), one a sample."""
    values = np.empty(samples)
    for k in range(samples):
        keys = [f"v(ga{k})", f"v(gb{k})"] if case.circuit == "pair" else [f"@n.xb{k}.n{case.device}[ids]"]
        found = []
        for key in keys:
            printed = figures.get(key)
            if printed is None or len(printed) != 1:
                raise PelgromError(f"{source}: {key} was printed {0 if printed is None else len(printed)} times, not once")
            found.append(printed[0])
        values[k] = found[1] - found[0] if case.circuit == "pair" else found[0]
    return values


def spread(case, values, current):
    """Sigma of the pair's input offset (V) or of the mirror's relative current error."""
    if case.circuit == "pair":
        return float(np.std(values, ddof=1))
    return float(np.std(values / current, ddof=1) / np.mean(values / current))


# gains from a deterministic .op of the PSP model

def gains_deck(case, current, shift):
    """The nominal circuit, and copies of its first device on the same bias with one mismatch
    source stepped up and down: the threshold shift and mobility factor of the PSP instance
    by alter, the drawn width and length on the instance line."""
    sign = 1 if case.device == kit.NMOS else -1
    geometry = case.geometry
    lines = [
        f"pelgrom gains {case.circuit} {case.device} {geometry.label}",
        kit.deck_header(process=CORNER[0], temp=CORNER[1]).rstrip("\n"),
        f"vsupply vdd 0 {VDD:g}",
    ]
    if case.circuit == "pair":
        lines += pair_parameters(case, shift)
        lines += pair_lines(case, 0, current, sign)
        nodes = ("da0", "ga0", "cs")
    else:
        lines += mirror_lines(case, 0, current, sign)
        rail = "0" if sign > 0 else "vdd"
        nodes = ("g0", "g0", rail)
    bulk = "0" if sign > 0 else "vdd"
    lines += [f"ecd copyd 0 {nodes[0]} 0 1", f"ecg copyg 0 {nodes[1]} 0 1", f"ecs copys 0 {nodes[2]} 0 1"]

    names = ["nominal"]
    altered = []
    for source, step in STEPS.items():
        for direction, label in ((1, "up"), (-1, "down")):
            name = f"{source}_{label}"
            names.append(name)
            w, l = geometry.w, geometry.l
            if source == "w":
                w += direction * step
            elif source == "l":
                l += direction * step
            else:
                value = (1.0 if source == "factuo" else 0.0) + direction * step
                altered.append(f"alter {copy_name(name, case.device)}[{source}] = {value:.9g}")
            lines.append(f"xc{name} copyd copyg copys {bulk} {case.device} w={w:.6f}u l={l:.6f}u ng={geometry.fingers}")
    lines.append(f"xcnominal copyd copyg copys {bulk} {case.device} w={geometry.w:g}u l={geometry.l:g}u ng={geometry.fingers}")
    lines += [".control", *altered, "op"]
    lines.append("print " + " ".join(f"{copy_name(name, case.device)}[ids]" for name in names))
    lines.append(f"print {copy_name('nominal', case.device)}[gm] {copy_name('nominal', case.device)}[gds] @n.xa0.n{case.device}[ids]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def copy_name(name, device):
    return f"@n.xc{name}.n{device}"


def read_gains(case, figures, names, source):
    current = {}
    for name in names:
        printed = figures.get(f"{copy_name(name, case.device)}[ids]")
        if printed is None or len(printed) != 1 or not printed[0] > 0:
            raise PelgromError(f"{source}: the current of copy {name} is missing or not positive")
        current[name] = printed[0]
    nominal = current["nominal"]
    circuit = figures.get(f"@n.xa0.n{case.device}[ids]", [math.nan])[-1]
    if not abs(circuit / nominal - 1) < 1e-3:
        raise PelgromError(f"{source}: the nominal copy carries {nominal:g} A but the circuit's device {circuit:g} A")
    gm = figures.get(f"{copy_name('nominal', case.device)}[gm]", [math.nan])[-1]
    gds = figures.get(f"{copy_name('nominal', case.device)}[gds]", [math.nan])[-1]
    if not (gm > 0 and gds > 0):
        raise PelgromError(f"{source}: gm or gds of the nominal copy is missing or not positive")

    # sizes in um, as the coefficients
    gains = {}
    for name, step in STEPS.items():
        gains[name] = (math.log(current[f"{name}_up"]) - math.log(current[f"{name}_down"])) / (2 * step)
    gains["gm_id"] = gm / nominal

    # in the pair's loops VDS moves with VGS, so the gate sees gm + gds
    gains["loop_gm_id"] = (gm + gds) / nominal
    return gains


# check

def run(coefficients, samples=SAMPLES, cases=CASES, cache=None, workers=None, folder=None):
    cache = cache or lut.Cache()
    workers = workers or lut.default_workers()
    folder = Path(folder or cache.folder.parent / "pelgrom" / "check")

    jobs, owners, settings = [], [], []
    for position, case in enumerate(cases):
        current = bias_current(case, cache)
        shift = drain_shift(case, cache) if case.circuit == "pair" else None
        settings.append((current, shift))
        label = f"{case.circuit}_{case.device}_{case.geometry.label.replace('/', 'f')}"
        deck, names = gains_deck(case, current, shift)
        jobs.append((f"{label}_gains", deck, ()))
        owners.append((position, "gains", names))
        remaining, part = samples, 0
        while remaining > 0:
            count = min(PAIRS_PER_DECK, remaining)
            seed = case.seed + part
            jobs.append((f"{label}_seed{seed}", sample_deck(case, count, seed, current, shift), ()))
            owners.append((position, "samples", count))
            remaining -= count
            part += 1
    # sample values are kept beside their decks, as in the fit
    models = lut.cache_key(lut.Sweep())
    kept = {}
    for (name, deck, _), (_, kind, _) in zip(jobs, owners):
        if kind == "samples":
            found = read_kept(folder / name / "samples.npz", deck_digest(deck, models), keys=("values",))
            if found is not None:
                kept[name] = found["values"]
    missing = [job for job in jobs if job[0] not in kept]
    figures = dict(zip([job[0] for job in missing], spice.run_parallel(missing, folder, workers)))

    values = [[] for _ in cases]
    gains = [None for _ in cases]
    for (name, deck, _), (position, kind, extra) in zip(jobs, owners):
        if kind == "gains":
            gains[position] = read_gains(cases[position], figures[name], extra, name)
        elif name in kept:
            values[position].append(kept[name])
        else:
            found = read_values(cases[position], figures[name], extra, name)
            np.savez(folder / name / "samples.npz", digest=deck_digest(deck, models), values=found)
            values[position].append(found)

    rows = []
    for case, (current, shift), found, case_gains in zip(cases, settings, values, gains):
        measured = spread(case, np.concatenate(found), current)
        single = current_sigma(coefficients[case.device], case.geometry, case_gains)
        predicted = math.sqrt(2) * single / (case_gains["loop_gm_id"] if case.circuit == "pair" else 1.0)
        rows.append(
            {
                "circuit": case.circuit,
                "device": case.device,
                "geometry": case.geometry.label,
                "seed": case.seed,
                "samples": sum(len(part) for part in found),
                "current": current,
                "gm_id": case_gains["gm_id"],
                "measured": measured,
                "predicted": predicted,
                "error": predicted / measured - 1,
                "miss": abs(predicted / measured - 1) > TOLERANCE,
            }
        )
    return rows


def write_report(rows, path):
    columns = ["circuit", "device", "geometry", "seed", "samples", "current", "gm_id", "measured", "predicted", "error", "miss"]
    report.write_csv(rows, path, columns)


def summary(rows):
    lines = [f"pelgrom check: {len(rows)} cases, tolerance {TOLERANCE:.0%} on sigma"]
    for row in rows:
        unit, scale = ("mV", 1e3) if row["circuit"] == "pair" else ("%", 100)
        lines.append(
            f"  {row['circuit']:6s} {row['device']} {row['geometry']:8s} gm/ID {row['gm_id']:5.2f}: "
            f"measured {row['measured'] * scale:.4g} {unit}, fit {row['predicted'] * scale:.4g} {unit}, "
            f"{row['error']:+.2%} ({row['samples']} samples, seed {row['seed']})" + ("  MISS" if row["miss"] else "")
        )
    worst = max(rows, key=lambda row: abs(row["error"]))
    lines.append(f"  worst: {worst['error']:+.2%} ({worst['circuit']} {worst['device']} {worst['geometry']})")
    misses = sum(row["miss"] for row in rows)
    lines.append(f"  {misses} of {len(rows)} cases miss {TOLERANCE:.0%}")
    return "\n".join(lines), misses

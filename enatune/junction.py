"""Drain and source junction capacitance of the kit's low-voltage devices.

The gm/ID tables hold no junction capacitance, because it depends on the drawn diffusions. The
kit's device subcircuits draw the diffusions from w, ng and the spacings z1 and z2, with one
formula for odd and one for even finger counts. PSP's junction model is linear in the area, the
perimeter and the gate edge of a diffusion, so the capacitance at a reverse bias V is

    C(V) = k_area(V) A + k_perimeter(V) P + k_edge(V) ng fw + k_finger(V) ng

with A and P the kit's area and perimeter (as/ps or ad/pd). The coefficients are fitted at each
bias to .op reads of cjd and cjs at a few geometries, one deck per device type and corner, and
cached under build/junction like the tables. The last term carries the gate edge's width offset.
"""

import hashlib
import json
import re
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from enatune import kit, lut, spice
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "junction"
FORMAT = 1

# a fit whose worst residual is past this share of the read capacitance is refused
FIT_TOLERANCE = 0.005

SPACING = re.compile(r"\b(z1|z2|wmin)\s*=\s*([0-9.eE+-]+)")


class JunctionError(ValueError):
    """A characterisation that cannot be run or read, or a charge asked outside it."""


@dataclass(frozen=True)
class Sweep:
    """Reverse biases in V and the (finger width in um, finger count) pairs that are read."""

    voltages: tuple = tuple(round(-0.2 + 0.1 * step, 3) for step in range(17))
    geometries: tuple = ((0.15, 1), (2.0, 1), (0.5, 2), (1.0, 3), (0.3, 4), (2.0, 4))
    length: float = 0.13

    def check(self):
        if list(self.voltages) != sorted(set(self.voltages)) or len(self.voltages) < 4:
            raise JunctionError(f"junction voltages {self.voltages} must be at least four increasing values")
        if len({fingers % 2 for _, fingers in self.geometries}) < 2 or len(self.geometries) < 5:
            raise JunctionError("the fit needs at least five geometries with odd and even finger counts")
        for width, fingers in self.geometries:
            check_geometry(width, fingers)
        return self


def check_geometry(finger_width, fingers):
    width = np.asarray(finger_width, dtype=float)
    count = np.asarray(fingers, dtype=float)
    if np.any(~np.isfinite(width)) or np.any(width < kit.MIN_W - 1e-9):
        raise JunctionError(f"finger widths must be at least {kit.MIN_W:g} um, not {np.atleast_1d(width)[:3]}")
    if np.any(~np.isfinite(count)) or np.any(count < 1) or np.any(count != np.round(count)):
        raise JunctionError(f"finger counts must be whole numbers of at least 1, not {np.atleast_1d(count)[:3]}")
    return width, count


def spacings(device, kit_name=kit.KIT):
    """z1, z2 and wmin in um from the .subckt line of the kit's device."""
    path = kit.models_dir(kit_name) / "sg13g2_moslv_mod.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise JunctionError(f"kit model file {path} cannot be read: {error}") from error
    match = re.search(rf"^\.subckt\s+{device}\b.*?\n((?:\+.*\n)+)", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise JunctionError(f"{path} has no subcircuit {device}")
    values = {name: float(value) * 1e6 for name, value in SPACING.findall(match.group(1))}
    missing = [name for name in ("z1", "z2", "wmin") if name not in values]
    if missing:
        raise JunctionError(f"{path}: {device} gives no default for {', '.join(missing)}")
    return values


def diffusions(device, finger_width, fingers, side="drain"):
    """Area (um2), perimeter (um), gate edge (um) and finger count of the drain or source, as the
    kit's subcircuit draws them when as and ad are left at zero."""
    width, count = check_geometry(finger_width, fingers)
    space = spacings(device)
    z1, z2 = space["z1"], space["z2"]
    width = np.maximum(width, space["wmin"])
    odd = np.round(count) % 2 == 1
    inner = np.maximum(count - 2, 0) / 2
    if side == "drain":
        area = np.where(odd, width * (z1 + (count - 1) / 2 * z2), width * z2 / 2 * count)
        perimeter = np.where(odd, 2 * (width * ((count - 1) / 2 + 1) + z1 + (count - 1) / 2 * z2), (width + z2) * count)
    elif side == "source":
        area = np.where(odd, width * (z1 + (count - 1) / 2 * z2), width * (2 * z1 + inner * z2))
        perimeter = np.where(
            odd, 2 * (width * ((count - 1) / 2 + 1) + z1 + (count - 1) / 2 * z2), 2 * (width * (2 + inner) + 2 * z1 + inner * z2)
        )
    else:
        raise JunctionError(f"side {side!r} is not drain or source")
    return np.stack(np.broadcast_arrays(area, perimeter, count * width, count), axis=-1)


# cache

def cache_key(sweep):
    digest = hashlib.sha256()
    digest.update(json.dumps({"format": FORMAT, "sweep": asdict(sweep)}, sort_keys=True).encode())
    for path in lut.model_files():
        if not path.is_file():
            raise JunctionError(f"kit model file {path} is missing")
        digest.update(path.name.encode())
        digest.update(lut.file_digest(path).encode())
    return digest.hexdigest()[:16]


def deck(sweep, device, process, temp, geometries=None, voltages=None):
    """Every geometry on one junction node at each reverse bias, gate and bulk at ground."""
    sign = 1 if device == kit.NMOS else -1
    geometries = sweep.geometries if geometries is None else geometries
    voltages = sweep.voltages if voltages is None else voltages
    lines = [
        f"junction capacitance {device} {process} {temp:g}C",
        kit.deck_header(process=process, temp=temp).rstrip("\n"),
        "vj j 0 0",
    ]
    for index, (width, fingers) in enumerate(geometries):
        lines.append(f"x{index} j 0 j 0 {device} w={width * fingers:.6g}u l={sweep.length:g}u ng={fingers}")
    printed = " ".join(f"@n.x{index}.n{device}[{name}]" for index in range(len(geometries)) for name in ("cjd", "cjs"))
    lines += [".control", "set num_threads=1"]
    lines.append("foreach vj " + " ".join(f"{sign * value:g}" for value in voltages))
    lines += ["alter vj dc = $vj", "op", f"print {printed}", "destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(figures, device, geometries, voltages, source):
    """cjd and cjs as (geometry, side, voltage) in F."""
    result = np.empty((len(geometries), 2, len(voltages)))
    for index in range(len(geometries)):
        for side, name in enumerate(("cjd", "cjs")):
            key = f"@n.x{index}.n{device}[{name}]"
            values = figures.get(key, [])
            if len(values) != len(voltages):
                raise JunctionError(f"{source}: {key} was printed {len(values)} times, not {len(voltages)}")
            result[index, side] = values
    if np.any(~np.isfinite(result)) or np.any(result <= 0):
        raise JunctionError(f"{source}: junction capacitances are not all positive")
    return result


def measure(sweep, device, process, temp, folder, geometries=None, voltages=None):
    geometries = sweep.geometries if geometries is None else geometries
    voltages = sweep.voltages if voltages is None else voltages
    figures = spice.run_deck(deck(sweep, device, process, temp, geometries, voltages), folder, name="junction")
    return read(figures, device, geometries, voltages, Path(folder) / "junction.log")


def fit(device, geometries, capacitances):
    """Coefficients (voltage, term) of the linear model, in F per um2, um, um and finger."""
    basis = np.concatenate(
        [diffusions(device, [width for width, _ in geometries], [count for _, count in geometries], side) for side in ("drain", "source")]
    )
    read_values = np.concatenate([capacitances[:, 0], capacitances[:, 1]])
    coefficients, *_ = np.linalg.lstsq(basis, read_values, rcond=None)
    residual = np.max(np.abs(basis @ coefficients / read_values - 1))
    if residual > FIT_TOLERANCE:
        raise JunctionError(f"{device}: the linear junction model misses a read capacitance by {100 * residual:.2f}%")
    return coefficients.T, residual


def characterise(sweep, device, process, temp, runs):
    name = f"{device}_{process}_{temp:g}C"
    folder = Path(runs) / name
    capacitances = measure(sweep, device, process, temp, folder)
    coefficients, residual = fit(device, sweep.geometries, capacitances)
    shutil.rmtree(folder)
    return coefficients, residual


class Cache:
    """Fitted coefficients under build/junction/KEY, one file per device and corner, each with its digest."""

    def __init__(self, sweep=None, root=CACHE, workers=3):
        self.sweep = (sweep or Sweep()).check()
        self.key = cache_key(self.sweep)
        self.folder = Path(root) / self.key
        self.workers = workers
        self.models = {}
        self.cpu_seconds = 0.0
        self.built = 0

    def manifest_path(self):
        return self.folder / "manifest.json"

    def manifest(self):
        return lut.read_manifest(self.manifest_path(), {"sweep": asdict(self.sweep), "files": {}, "cpu_seconds": {}}, "junction", JunctionError)

    def read(self, name):
        path = self.folder / f"{name}.npz"
        recorded = self.manifest()["files"].get(name)
        if not path.is_file() or recorded is None:
            return None
        if lut.file_digest(path) != recorded:
            print(f"junction: {path.name} does not match its recorded digest; rebuilding it", file=sys.stderr)
            return None
        with np.load(path, allow_pickle=False) as stored:
            coefficients = stored["coefficients"]
        if coefficients.shape != (len(self.sweep.voltages), 4) or not np.all(np.isfinite(coefficients)):
            print(f"junction: {path.name} has the wrong shape or values that are not finite; rebuilding it", file=sys.stderr)
            return None
        return coefficients

    def build(self, corners):
        """Characterise (device, process, temp) corners that are missing; returns the runs made."""
        missing = [corner for corner in corners if self.read(lut.corner_name(*corner)) is None]
        if not missing:
            return 0
        self.folder.mkdir(parents=True, exist_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        failures = []
        results = {}
        with ProcessPoolExecutor(max_workers=min(self.workers, len(missing))) as pool:
            futures = {pool.submit(characterise, self.sweep, *corner, self.folder / "runs"): corner for corner in missing}
            for future in as_completed(futures):
                corner = futures[future]
                try:
                    results[corner] = future.result()
                except (SpiceError, JunctionError) as error:
                    failures.append(f"{lut.corner_name(*corner)}: {error}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if failures:
            raise JunctionError(f"{len(failures)} of {len(missing)} junction decks failed:\n" + "\n".join(failures))
        manifest = self.manifest()
        for corner, (coefficients, residual) in results.items():
            name = lut.corner_name(*corner)
            path = self.folder / f"{name}.npz"
            np.savez(path, coefficients=coefficients, voltages=np.asarray(self.sweep.voltages))
            manifest["files"][name] = lut.file_digest(path)
            manifest.setdefault("residual", {})[name] = residual
        manifest.setdefault("cpu_seconds", {})[",".join(sorted(lut.corner_name(*corner) for corner in missing))] = seconds
        self.manifest_path().write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
        self.cpu_seconds += seconds
        self.built += len(missing)
        return len(missing)

    def model(self, device, process, temp):
        temp = float(temp)
        if device not in kit.DEVICES:
            raise JunctionError(f"device {device} is not one of {', '.join(kit.DEVICES)}")
        kit.section(process)
        key = (device, process, temp)
        if key not in self.models:
            coefficients = self.read(lut.corner_name(*key))
            if coefficients is None:
                self.build([key])
                coefficients = self.read(lut.corner_name(*key))
                if coefficients is None:
                    raise JunctionError(f"junction fit {lut.corner_name(*key)} was built but cannot be read back")
            self.models[key] = CubicSpline(np.asarray(self.sweep.voltages), coefficients, axis=0).antiderivative()
        return self.models[key]


def junction_charge(kind, finger_width, fingers, v_from, v_to, corner, side="drain", cache=None):
    """Charge in C that the drain (or source) junction of a kit device takes as its reverse bias
    goes from v_from to v_to (V; drain above bulk for NMOS, bulk above drain for PMOS), vectorised
    over candidates; corner is (process, temp) or a corner of the limits file."""
    process, temp = lut.corner_parts(corner)
    cache = cache or Cache()
    charge = cache.model(kind, process, temp)
    low, high = cache.sweep.voltages[0], cache.sweep.voltages[-1]
    start = np.asarray(v_from, dtype=float)
    stop = np.asarray(v_to, dtype=float)
    for name, values in (("v_from", start), ("v_to", stop)):
        if np.any(~np.isfinite(values)) or np.any(values < low - 1e-9) or np.any(values > high + 1e-9):
            bad = np.atleast_1d(values)[~((values >= low - 1e-9) & (values <= high + 1e-9))][:3]
            raise JunctionError(f"{name} {bad} V is outside the characterised reverse bias ({low:g} to {high:g} V)")
    geometry = diffusions(kind, finger_width, fingers, side)
    swing = charge(stop) - charge(start)
    return np.sum(geometry * swing, axis=-1)


def capacitance(kind, finger_width, fingers, voltage, corner, side="drain", cache=None):
    """Junction capacitance in F at a reverse bias, from the same fit."""
    process, temp = lut.corner_parts(corner)
    cache = cache or Cache()
    slope = cache.model(kind, process, temp).derivative()
    return np.sum(diffusions(kind, finger_width, fingers, side) * slope(np.asarray(voltage, dtype=float)), axis=-1)


# check at geometries that the fit did not see

CHECK_GEOMETRIES = ((0.7, 3), (1.3, 2), (0.45, 6), (0.25, 5))
CHECK_VOLTAGES = tuple(round(0.025 * step, 3) for step in range(49))
CHECK_TOLERANCE = 0.02


def check(corners, folder, cache=None, workers=3):
    """Charge from the fit against the integral of direct .op reads (trapezoid on a 25 mV grid),
    for each device, corner, check geometry, side and swing from 0 V to 0.3, 0.6, 0.9 and 1.2 V.
    Rows are dicts; `miss` is set where the error is past CHECK_TOLERANCE."""
    cache = cache or Cache(workers=workers)
    cache.build(corners)
    used = {(round(width, 6), fingers) for width, fingers in cache.sweep.geometries}
    overlap = [geometry for geometry in CHECK_GEOMETRIES if (round(geometry[0], 6), geometry[1]) in used]
    if overlap:
        raise JunctionError(f"check geometries {overlap} were used in the fit")
    with ProcessPoolExecutor(max_workers=min(workers, len(corners))) as pool:
        futures = [
            pool.submit(measure, cache.sweep, device, process, temp, Path(folder) / lut.corner_name(device, process, temp), CHECK_GEOMETRIES, CHECK_VOLTAGES)
            for device, process, temp in corners
        ]
        read_values = [future.result() for future in futures]

    rows = []
    voltages = np.asarray(CHECK_VOLTAGES)
    for (device, process, temp), values in zip(corners, read_values):
        for index, (width, fingers) in enumerate(CHECK_GEOMETRIES):
            for side_index, side in enumerate(("drain", "source")):
                direct = np.concatenate([[0.0], np.cumsum(np.diff(voltages) * 0.5 * (values[index, side_index, 1:] + values[index, side_index, :-1]))])
                for stop in (0.3, 0.6, 0.9, 1.2):
                    position = int(np.argmin(np.abs(voltages - stop)))
                    fitted = float(junction_charge(device, width, fingers, 0.0, stop, (process, temp), side=side, cache=cache))
                    error = fitted / direct[position] - 1
                    rows.append({
                        "device": device, "process": process, "temp": temp, "finger_width": width, "fingers": fingers,
                        "side": side, "v_to": stop, "direct_c": direct[position], "fitted_c": fitted, "error": error,
                        "miss": abs(error) > CHECK_TOLERANCE,
                    })
    return rows

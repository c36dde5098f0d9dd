"""gm/ID tables of the kit's low-voltage devices, from DC sweeps read through the devices' operating-point values.

One table holds one device type at one process corner and temperature, over L, finger width,
VSB, VGS and VDS. Voltages are magnitudes, so a PMOS table reads like an NMOS one.
"""

import hashlib
import json
import math
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from enatune import kit, spice
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "lut"
FORMAT = 3
MAX_SWEEPS = 2000

# operating-point values read over the DC sweeps
READ = ("ids", "gm", "gds", "vth", "vdss")
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat")

# ngspice evaluates no charges in a DC sweep, so the capacitances come from .op points on a
# coarser grid. PSP reports the gate overlap apart from cgg, cgs and cgd, and the overlap has a
# part per device besides the part per finger, so one and two fingers are read and a capacitance
# is C = W cgg + cgg_fixed. Junction capacitances depend on the drawn diffusions and are left out.
READ_CAPACITANCES = ("cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol")
GATE_CAPACITANCES = ("cgg", "cgs", "cgd", "cdd")
CAPACITANCES = GATE_CAPACITANCES + tuple(f"{name}_fixed" for name in GATE_CAPACITANCES)

# per um of width
PER_WIDTH = ("id", "gm", "gds") + GATE_CAPACITANCES

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)


class LutError(ValueError):
    """A table that cannot be built or read, or a lookup outside it."""


@dataclass(frozen=True)
class Sweep:
    """Axes of the tables; voltages in V, sizes in um."""

    devices: tuple = kit.DEVICES
    lengths: tuple = (0.13, 0.14, 0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
    finger_widths: tuple = kit.FINGER_WIDTHS
    processes: tuple = PROCESSES
    temperatures: tuple = TEMPERATURES
    vgs: tuple = (0.0, 1.2, 0.025)
    vds: tuple = (0.025, 1.2, 0.025)
    vsb: tuple = (0.0, 0.2, 0.4, 0.6)
    capacitance_vgs: tuple = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
    capacitance_vds: tuple = (0.025, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)

    def axis(self, name):
        start, stop, step = getattr(self, name)
        count = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(count), 9)

    @property
    def sweeps(self):
        """DC sweeps in the whole table: one per VSB of each deck."""
        return len(self.devices) * len(self.lengths) * len(self.processes) * len(self.temperatures) * len(self.vsb)

    def check(self):
        for device in self.devices:
            if device not in kit.DEVICES:
                raise LutError(f"device {device} is not one of {', '.join(kit.DEVICES)}")
        for process in self.processes:
            kit.section(process)
        for length in self.lengths:
            kit.check_length(length)
        for width in self.finger_widths:
            kit.finger_width(width, 1)
        for name in ("vgs", "vds"):
            start, stop, step = getattr(self, name)
            if step <= 0 or stop <= start or start < 0:
                raise LutError(f"sweep {name} = {getattr(self, name)} is not an increasing range of magnitudes")
        if list(self.vsb) != sorted(self.vsb) or len(set(self.vsb)) != len(self.vsb) or self.vsb[0] < 0:
            raise LutError(f"VSB values {self.vsb} are not increasing magnitudes")
        for name, fine in (("capacitance_vgs", "vgs"), ("capacitance_vds", "vds")):
            values = list(getattr(self, name))
            axis = self.axis(fine)
            if values != sorted(set(values)) or abs(values[0] - axis[0]) > 1e-9 or abs(values[-1] - axis[-1]) > 1e-9:
                raise LutError(f"{name} {tuple(values)} must increase and span the {fine} sweep")
        if self.sweeps > MAX_SWEEPS:
            raise LutError(f"the table would take {self.sweeps} DC sweeps, more than the {MAX_SWEEPS} allowed")
        return self


# cache

def model_files(kit_name=kit.KIT):
    models = kit.models_dir(kit_name)
    osdi = models.parent / "osdi"
    return [
        models / kit.MODEL_LIBRARY,
        models / "sg13g2_moslv_mod.lib",
        models / "sg13g2_moslv_parm.lib",
        osdi / "psp103.osdi",
    ]


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def cache_key(sweep):
    """A key from the kit's model files and the sweep settings, so a change of either rebuilds."""
    digest = hashlib.sha256()
    digest.update(json.dumps({"format": FORMAT, "read": READ, "sweep": asdict(sweep)}, sort_keys=True).encode())
    for path in model_files():
        if not path.is_file():
            raise LutError(f"kit model file {path} is missing")
        digest.update(path.name.encode())
        digest.update(file_digest(path).encode())
    return digest.hexdigest()[:16]


def corner_name(device, process, temp):
    return f"{device}_{process}_{temp:g}C"


class Cache:
    """Tables under build/lut/KEY, one file per device, process and temperature, each with its digest."""

    def __init__(self, sweep=None, root=CACHE, workers=None, progress=True):
        self.sweep = (sweep or Sweep()).check()
        self.key = cache_key(self.sweep)
        self.folder = Path(root) / self.key
        self.workers = workers or default_workers()
        self.progress = progress
        self.tables = {}
        self.built = 0

    def manifest_path(self):
        return self.folder / "manifest.json"

    def manifest(self):
        return read_manifest(self.manifest_path(), {"sweep": asdict(self.sweep), "files": {}}, "table", LutError)

    def table(self, device, process, temp):
        """The table of one corner, read from the cache or built when missing or damaged."""
        temp = float(temp)
        key = (device, process, temp)
        if key not in self.tables:
            self.require(device, process, temp)
            name = corner_name(device, process, temp)
            data = self.read(name)
            if data is None:
                self.build([key])
                data = self.read(name)
                if data is None:
                    raise LutError(f"table {name} was built but cannot be read back from {self.folder}")
            self.tables[key] = Table(device, process, temp, self.sweep, data)
        return self.tables[key]

    def require(self, device, process, temp):
        if device not in self.sweep.devices:
            raise LutError(f"device {device} is not in the tables ({', '.join(self.sweep.devices)})")
        if process not in self.sweep.processes:
            raise LutError(f"process corner {process} is not in the tables ({', '.join(self.sweep.processes)})")
        if not any(abs(temp - known) < 1e-9 for known in self.sweep.temperatures):
            known = ", ".join(f"{value:g}" for value in self.sweep.temperatures)
            raise LutError(f"temperature {temp:g} C is not in the tables ({known} C)")

    def read(self, name):
        """The stored arrays of one corner, or None when they are missing, damaged or of other axes."""
        path = self.folder / f"{name}.npz"
        recorded = self.manifest()["files"].get(name)
        if not path.is_file() or recorded is None:
            return None
        if file_digest(path) != recorded:
            print(f"lut: {path.name} does not match its recorded digest; rebuilding it", file=sys.stderr)
            return None
        try:
            with np.load(path, allow_pickle=False) as stored:
                data = {part: stored[part] for part in ("dc", "capacitance")}
        except Exception as error:
            print(f"lut: {path.name} cannot be read ({type(error).__name__}: {error}); rebuilding it", file=sys.stderr)
            return None
        for part, shape in self.shapes().items():
            if data[part].shape != shape or not np.all(np.isfinite(data[part])):
                print(f"lut: {path.name} has the wrong shape or values that are not finite; rebuilding it", file=sys.stderr)
                return None
        if not np.all(data["dc"][..., QUANTITIES.index("id")] > 0):
            print(f"lut: {path.name} has drain currents that are not positive; rebuilding it", file=sys.stderr)
            return None
        return data

    def shapes(self):
        sweep = self.sweep
        common = (len(sweep.lengths), len(sweep.finger_widths), len(sweep.vsb))
        return {
            "dc": common + (len(sweep.axis("vgs")), len(sweep.axis("vds")), len(QUANTITIES)),
            "capacitance": common + (len(sweep.capacitance_vgs), len(sweep.capacitance_vds), len(CAPACITANCES)),
        }

    def build_all(self):
        """Build every corner that is missing or damaged; returns the number of decks run."""
        missing = []
        for device in self.sweep.devices:
            for process in self.sweep.processes:
                for temp in self.sweep.temperatures:
                    if self.read(corner_name(device, process, temp)) is None:
                        missing.append((device, process, float(temp)))
        return self.build(missing)

    def build(self, corners):
        """Run the decks of `corners` (device, process, temp) and store their tables."""
        jobs = []
        for device, process, temp in corners:
            for index, length in enumerate(self.sweep.lengths):
                jobs.append((device, process, temp, index, length))
        if not jobs:
            return 0

        self.folder.mkdir(parents=True, exist_ok=True)
        runs = self.folder / "runs"
        arrays = {corner: {part: np.empty(shape, dtype=np.float32) for part, shape in self.shapes().items()} for corner in corners}
        waiting = {corner: len(self.sweep.lengths) for corner in corners}
        bar = Progress(len(jobs), "lut decks", enabled=self.progress)
        failures = []
        with ProcessPoolExecutor(max_workers=min(self.workers, len(jobs))) as pool:
            futures = {
                pool.submit(run_sweep, self.sweep, device, process, temp, length, runs): (device, process, temp, index)
                for device, process, temp, index, length in jobs
            }
            for future in as_completed(futures):
                device, process, temp, index = futures[future]
                corner = (device, process, temp)
                try:
                    dc, capacitance = future.result()
                    arrays[corner]["dc"][index] = dc
                    arrays[corner]["capacitance"][index] = capacitance
                    waiting[corner] -= 1
                    if waiting[corner] == 0:
                        self.store(corner, arrays.pop(corner))
                except (SpiceError, LutError) as error:
                    failures.append(f"{corner_name(*corner)} L={self.sweep.lengths[index]:g}: {error}")
                bar.step()
        bar.close()
        if failures:
            raise LutError(f"{len(failures)} of {len(jobs)} table decks failed:\n" + "\n".join(failures))
        self.built += len(jobs)
        return len(jobs)

    def store(self, corner, data):
        name = corner_name(*corner)
        path = self.folder / f"{name}.npz"
        np.savez(path, **data)
        manifest = self.manifest()
        manifest["sweep"] = asdict(self.sweep)
        manifest["files"][name] = file_digest(path)
        self.manifest_path().write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")


def read_manifest(path, empty, what, error):
    """A cache's manifest of file digests, `empty` where there is none yet; one that cannot be read
    raises `error`, because its files could not be trusted."""
    path = Path(path)
    if not path.is_file():
        return empty
    try:
        manifest = json.loads(path.read_text())
        if not isinstance(manifest, dict) or not isinstance(manifest.get("files"), dict):
            raise ValueError("no files table")
    except (OSError, ValueError) as exception:
        raise error(f"{what} manifest {path} cannot be read ({exception}); remove {path.parent} to rebuild") from exception
    return manifest


def default_workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


class Progress:
    """A bar on standard error; outside a terminal, a line at every tenth."""

    def __init__(self, total, label, enabled=True, stream=None):
        self.total = max(1, total)
        self.label = label
        self.done = 0
        self.stream = stream or sys.stderr
        self.enabled = enabled
        self.terminal = self.stream.isatty()
        self.shown = -1

    def step(self, count=1):
        self.done += count
        if not self.enabled:
            return
        if self.terminal:
            filled = int(30 * self.done / self.total)
            self.stream.write(f"\r{self.label} [{'#' * filled}{'.' * (30 - filled)}] {self.done}/{self.total}")
            self.stream.flush()
        else:
            tenth = 10 * self.done // self.total
            if tenth != self.shown:
                self.shown = tenth
                self.stream.write(f"{self.label}: {self.done}/{self.total}\n")
                self.stream.flush()

    def close(self):
        if self.enabled and self.terminal:
            self.stream.write("\n")
            self.stream.flush()


# sweeps

def instance_name(index, device, fingers=1):
    """The PSP instance inside finger-width instance `index` (OSDI devices take the letter N)."""
    return f"@n.x{'w' if fingers == 1 else 'v'}{index}.n{device}"


def sweep_deck(sweep, device, process, temp, length):
    """One deck per device, L and corner: every finger width in parallel, a DC sweep per VSB,
    then the .op points of the capacitance grid."""
    sign = 1 if device == kit.NMOS else -1
    vgs = sweep.axis("vgs")
    vds = sweep.axis("vds")
    widths = range(len(sweep.finger_widths))
    lines = [
        f"lut sweep {device} l={length:g}u {process} {temp:g}C",
        kit.deck_header(process=process, temp=temp).rstrip("\n"),
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, width in enumerate(sweep.finger_widths):
        lines.append(f"xw{index} d g 0 b {device} w={width:g}u l={length:g}u ng=1")
        lines.append(f"xv{index} d g 0 b {device} w={2 * width:g}u l={length:g}u ng=2")
    saved = ["v(g)", "v(d)"] + [f"{instance_name(index, device)}[{name}]" for index in widths for name in READ]
    lines.append(".save " + " ".join(saved))
    lines.append(".control")

    # the last point is set half a step past the end, so that rounding cannot drop it
    for index, vsb in enumerate(sweep.vsb):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(
            f"dc vg {sign * vgs[0]:.6g} {sign * (vgs[-1] + sweep.vgs[2] / 2):.6g} {sign * sweep.vgs[2]:.6g} "
            f"vd {sign * vds[0]:.6g} {sign * (vds[-1] + sweep.vds[2] / 2):.6g} {sign * sweep.vds[2]:.6g}"
        )
        lines.append(f"write sweep_{index}.raw")
        lines.append("destroy all")

    # capacitances, printed in loop order (VSB, VGS, VDS)
    printed = " ".join(
        f"{instance_name(index, device, fingers)}[{name}]" for index in widths for fingers in (1, 2) for name in READ_CAPACITANCES
    )
    lines.append("foreach vb " + " ".join(f"{-sign * value:g}" for value in sweep.vsb))
    lines.append("alter vb dc = $vb")
    lines.append("foreach vg " + " ".join(f"{sign * value:g}" for value in sweep.capacitance_vgs))
    lines.append("alter vg dc = $vg")
    lines.append("foreach vd " + " ".join(f"{sign * value:g}" for value in sweep.capacitance_vds))
    lines += ["alter vd dc = $vd", "op", f"print {printed}", "destroy all", "end", "end", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(sweep, device, process, temp, length, runs):
    """Run one deck; returns its quantities as (finger width, VSB, VGS, VDS, quantity) on the DC
    grid and on the capacitance grid."""
    name = f"{device}_l{length:g}_{process}_{temp:g}C"
    folder = Path(runs) / name
    figures = spice.run_deck(sweep_deck(sweep, device, process, temp, length), folder, name="sweep")
    sign = 1 if device == kit.NMOS else -1
    dc = np.empty(
        (len(sweep.finger_widths), len(sweep.vsb), len(sweep.axis("vgs")), len(sweep.axis("vds")), len(QUANTITIES)),
        dtype=np.float32,
    )
    for index in range(len(sweep.vsb)):
        raw = folder / f"sweep_{index}.raw"
        dc[:, index] = read_sweep(raw, sweep, device, sign)
        raw.unlink()
    capacitance = read_capacitances(figures, sweep, device, folder / "sweep.log")

    # a failed deck keeps its folder for reading
    shutil.rmtree(folder)
    return dc, capacitance


def read_sweep(raw, sweep, device, sign=1):
    """Quantities of one DC sweep as (finger width, VGS, VDS, quantity), checked against the sweep's grid."""
    vgs = sweep.axis("vgs")
    vds = sweep.axis("vds")
    widths = sweep.finger_widths
    names = ["v(g)", "v(d)"] + [f"{instance_name(i, device)}[{name}]" for i in range(len(widths)) for name in READ]
    vectors = spice.read_raw(raw, names)

    # ngspice steps the first source fastest
    points = len(vgs) * len(vds)
    if len(vectors["v(g)"]) != points:
        raise LutError(f"sweep {raw} has {len(vectors['v(g)'])} points, not {points}")
    gate = sign * vectors["v(g)"].reshape(len(vds), len(vgs)).T
    drain = sign * vectors["v(d)"].reshape(len(vds), len(vgs)).T
    if np.max(np.abs(gate - vgs[:, None])) > 1e-6 or np.max(np.abs(drain - vds[None, :])) > 1e-6:
        raise LutError(f"sweep {raw} does not follow the VGS and VDS grid")

    result = np.empty((len(widths), len(vgs), len(vds), len(QUANTITIES)))
    for index, width in enumerate(widths):
        values = {
            name: vectors[f"{instance_name(index, device)}[{name}]"].reshape(len(vds), len(vgs)).T for name in READ
        }
        stored = {
            "id": values["ids"],
            "gm": values["gm"],
            "gds": values["gds"],
            "vth": values["vth"],
            "vdsat": values["vdss"],
        }
        # near VGS = 0 gate-induced drain leakage can make gm negative, so only ID must be positive
        if np.any(stored["id"] <= 0):
            raise LutError(f"sweep {raw}: the drain current of the {width:g} um finger is not positive everywhere")
        for position, name in enumerate(QUANTITIES):
            value = stored[name]
            result[index, :, :, position] = value / width if name in PER_WIDTH else value
    return result


def read_capacitances(figures, sweep, device, source):
    """Printed capacitances as (finger width, VSB, VGS, VDS, capacitance): the part per um of width
    and the part per device, gate overlap included."""
    shape = (len(sweep.vsb), len(sweep.capacitance_vgs), len(sweep.capacitance_vds))
    count = int(np.prod(shape))
    result = np.empty((len(sweep.finger_widths),) + shape + (len(CAPACITANCES),))
    for index, width in enumerate(sweep.finger_widths):
        totals = {}
        for fingers in (1, 2):
            values = {}
            for name in READ_CAPACITANCES:
                key = f"{instance_name(index, device, fingers)}[{name}]"
                printed = figures.get(key, [])
                if len(printed) != count:
                    raise LutError(f"{source}: {key} was printed {len(printed)} times, not {count}")
                values[name] = np.asarray(printed).reshape(shape)
            totals[fingers] = {
                "cgg": values["cgg"] + values["cgsol"] + values["cgdol"],
                "cgs": values["cgs"] + values["cgsol"],
                "cgd": values["cgd"] + values["cgdol"],
                "cdd": values["cdd"] + values["cgdol"],
            }
        if np.any(totals[1]["cgg"] <= 0):
            raise LutError(f"{source}: gate capacitance of the {width:g} um finger is not positive everywhere")
        for name in GATE_CAPACITANCES:
            per_finger = totals[2][name] - totals[1][name]
            result[index, ..., CAPACITANCES.index(name)] = per_finger / width
            result[index, ..., CAPACITANCES.index(f"{name}_fixed")] = totals[1][name] - per_finger
    return result


# lookup

class Table:
    """One device type at one process corner and temperature; lookups are vectorised over candidates."""

    def __init__(self, device, process, temp, sweep, data):
        self.device = device
        self.process = process
        self.temp = float(temp)
        self.sweep = sweep
        self.dc = np.asarray(data["dc"], dtype=float)
        self.capacitance = np.asarray(data["capacitance"], dtype=float)
        self.vgs = sweep.axis("vgs")
        self.vds = sweep.axis("vds")
        self.vsb = np.asarray(sweep.vsb, dtype=float)
        self.interpolators = {}

    @property
    def name(self):
        return corner_name(self.device, self.process, self.temp)

    def index(self, values, known, what):
        values = np.asarray(values, dtype=float)
        known = np.asarray(known, dtype=float)
        distance = np.abs(values[..., None] - known)
        nearest = np.argmin(distance, axis=-1)
        off = np.min(distance, axis=-1) > 1e-9
        if np.any(off):
            bad = np.unique(values[off])
            listed = ", ".join(f"{value:g}" for value in known)
            raise LutError(f"{what} {', '.join(f'{value:g}' for value in bad)} um is not in table {self.name} ({listed} um)")
        return nearest

    def range_check(self, values, axis, what):
        values = np.asarray(values, dtype=float)
        low, high = axis[0], axis[-1]
        outside = (values < low - 1e-9) | (values > high + 1e-9) | ~np.isfinite(values)
        if np.any(outside):
            bad = values[outside][0]
            raise LutError(f"{what} = {bad:g} V is outside table {self.name} ({low:g} to {high:g} V)")
        return np.clip(values, low, high)

    def interpolator(self, length_index, width_index):
        """Cubic interpolation over (VSB, VGS, VDS): ln(ID/W), gm/ID, gds/ID, VTH and VDSAT on the DC
        grid, the capacitances on their own grid."""
        key = (length_index, width_index)
        if key not in self.interpolators:
            cube = self.dc[length_index, width_index]
            current = cube[..., QUANTITIES.index("id")]
            values = [np.log(current), cube[..., QUANTITIES.index("gm")] / current, cube[..., QUANTITIES.index("gds")] / current]
            values += [cube[..., QUANTITIES.index(name)] for name in ("vth", "vdsat")]
            dc = Scaled((self.vsb, self.vgs, self.vds), np.stack(values, axis=-1))
            capacitance = Scaled(
                (self.vsb, np.asarray(self.sweep.capacitance_vgs), np.asarray(self.sweep.capacitance_vds)),
                self.capacitance[length_index, width_index],
            )
            self.interpolators[key] = (dc, capacitance)
        return self.interpolators[key]

    def evaluate(self, length_index, width_index, vgs, vds, vsb, capacitances=True):
        dc, capacitance = self.interpolator(length_index, width_index)
        points = np.stack(np.broadcast_arrays(vsb, vgs, vds), axis=-1)
        values = dc(points)
        current = np.exp(values[..., 0])
        result = {
            "id": current,
            "gm_id": values[..., 1],
            "gm": values[..., 1] * current,
            "gds": values[..., 2] * current,
            "vth": values[..., 3],
            "vdsat": values[..., 4],
            "vgs": np.broadcast_to(np.asarray(vgs, dtype=float), current.shape).copy(),
        }
        if capacitances:
            capacitance_values = capacitance(points)
            for position, name in enumerate(CAPACITANCES):
                result[name] = capacitance_values[..., position]
        return result

    def broadcast(self, length, finger_width, first, vds, vsb):
        arrays = np.broadcast_arrays(
            np.asarray(length, dtype=float),
            np.asarray(finger_width, dtype=float),
            np.asarray(first, dtype=float),
            np.asarray(vds, dtype=float),
            np.asarray(vsb, dtype=float),
        )
        return [np.atleast_1d(array).ravel() for array in arrays], np.shape(arrays[0])

    def at_vgs(self, length, finger_width, vgs, vds, vsb):
        """Per-width quantities (A/um, S/um, F/um), gm/ID, VTH, VDSAT at the given bias magnitudes."""
        (length, width, vgs, vds, vsb), shape = self.broadcast(length, finger_width, vgs, vds, vsb)
        vgs = self.range_check(vgs, self.vgs, "VGS")
        vds = self.range_check(vds, self.vds, "VDS")
        vsb = self.range_check(vsb, self.vsb, "VSB")
        return self.grouped(length, width, shape, lambda rows, li, wi: self.evaluate(li, wi, vgs[rows], vds[rows], vsb[rows]))

    def at_gm_id(self, length, finger_width, gm_id, vds, vsb, steps=40):
        """As at_vgs, at the VGS on the strong-inversion side where gm/ID takes the given value."""
        (length, width, target, vds, vsb), shape = self.broadcast(length, finger_width, gm_id, vds, vsb)
        vds = self.range_check(vds, self.vds, "VDS")
        vsb = self.range_check(vsb, self.vsb, "VSB")
        if np.any(~np.isfinite(target)) or np.any(target <= 0):
            raise LutError(f"gm/ID values must be positive numbers, not {target[~(target > 0)][:3]}")

        def solve(rows, length_index, width_index):
            curve = self.gm_id_curve(length_index, width_index, vds[rows], vsb[rows])

            # the highest grid VGS at which gm/ID still reaches the target
            reached = curve >= target[rows, None]
            if not np.all(reached.any(axis=1)):
                miss = np.flatnonzero(~reached.any(axis=1))[0]
                raise LutError(
                    f"gm/ID {target[rows][miss]:g} /V is above the greatest in table {self.name} "
                    f"({curve[miss].max():.4g} /V at L={length[rows][miss]:g} um, W={width[rows][miss]:g} um)"
                )
            top = len(self.vgs) - 1 - np.argmax(reached[:, ::-1], axis=1)
            if np.any(top == len(self.vgs) - 1):
                miss = np.flatnonzero(top == len(self.vgs) - 1)[0]
                raise LutError(
                    f"gm/ID {target[rows][miss]:g} /V is below the least in table {self.name} "
                    f"({curve[miss, -1]:.4g} /V at VGS={self.vgs[-1]:g} V)"
                )

            # bisection inside the bracketing grid step
            low = self.vgs[top]
            high = self.vgs[top + 1]
            for _ in range(steps):
                middle = 0.5 * (low + high)
                value = self.evaluate(length_index, width_index, middle, vds[rows], vsb[rows], capacitances=False)["gm_id"]
                above = value >= target[rows]
                low = np.where(above, middle, low)
                high = np.where(above, high, middle)
            return self.evaluate(length_index, width_index, 0.5 * (low + high), vds[rows], vsb[rows])

        return self.grouped(length, width, shape, solve)

    def at_current(self, length, finger_width, current, vds, vsb, diode=False, steps=36):
        """As at_vgs, at the VGS that gives `current` per um of width; a diode has VDS = VGS and
        ignores `vds`. Values are clipped to the table, and `inside` tells where none had to be."""
        (length, width, target, vds, vsb), shape = self.broadcast(length, finger_width, current, vds, vsb)
        if np.any(~np.isfinite(target)) or np.any(target <= 0):
            raise LutError(f"drain currents per width must be positive numbers, not {target[~(target > 0)][:3]}")
        inside = (vsb >= self.vsb[0] - 1e-9) & (vsb <= self.vsb[-1] + 1e-9)
        if not diode:
            inside &= (vds >= self.vds[0] - 1e-9) & (vds <= self.vds[-1] + 1e-9)
        vds = np.clip(vds, self.vds[0], self.vds[-1])
        vsb = np.clip(vsb, self.vsb[0], self.vsb[-1])

        def solve(rows, length_index, width_index):
            goal = np.log(target[rows])
            low = np.full(len(rows), max(self.vgs[0], self.vds[0]))
            high = np.full(len(rows), self.vgs[-1])

            def log_current(vgs):
                drain = vgs if diode else vds[rows]
                return np.log(self.evaluate(length_index, width_index, vgs, drain, vsb[rows], capacitances=False)["id"])

            reached = (log_current(low) <= goal) & (log_current(high) >= goal)
            for _ in range(steps):
                middle = 0.5 * (low + high)
                above = log_current(middle) >= goal
                high = np.where(above, middle, high)
                low = np.where(above, low, middle)
            vgs = 0.5 * (low + high)
            result = self.evaluate(length_index, width_index, vgs, vgs if diode else vds[rows], vsb[rows])
            result["inside"] = (reached & inside[rows]).astype(float)
            return result

        result = self.grouped(length, width, shape, solve)
        result["inside"] = result["inside"] > 0.5
        return result

    def gm_id_curve(self, length_index, width_index, vds, vsb):
        """gm/ID over the VGS grid, one row per (VDS, VSB)."""
        grid = np.broadcast_to(self.vgs, (len(vds), len(self.vgs)))
        return self.evaluate(
            length_index,
            width_index,
            grid,
            np.broadcast_to(vds[:, None], grid.shape),
            np.broadcast_to(vsb[:, None], grid.shape),
            capacitances=False,
        )["gm_id"]

    def peak_vgs(self, length, finger_width, vds, vsb):
        """VGS on the grid at which gm/ID peaks; lookups by gm/ID solve above it."""
        (length, width, _, vds, vsb), shape = self.broadcast(length, finger_width, 0.0, vds, vsb)
        vds = self.range_check(vds, self.vds, "VDS")
        vsb = self.range_check(vsb, self.vsb, "VSB")

        def peak(rows, length_index, width_index):
            curve = self.gm_id_curve(length_index, width_index, vds[rows], vsb[rows])
            return {"vgs": self.vgs[np.argmax(curve, axis=1)]}

        return self.grouped(length, width, shape, peak)["vgs"]

    def grouped(self, length, width, shape, evaluate):
        length_index = self.index(length, self.sweep.lengths, "L")
        width_index = self.index(width, self.sweep.finger_widths, "finger width")
        result = {}
        for li, wi in sorted(set(zip(length_index.tolist(), width_index.tolist()))):
            rows = np.flatnonzero((length_index == li) & (width_index == wi))
            values = evaluate(rows, li, wi)
            for name, value in values.items():
                if name not in result:
                    result[name] = np.empty(len(length))
                result[name][rows] = value
        return {name: value.reshape(shape) for name, value in result.items()}


class Scaled:
    """Cubic interpolation of values brought to order one first, because the spline solver's
    tolerance is absolute and would round capacitances in farads to zero."""

    def __init__(self, axes, values):
        self.scale = np.max(np.abs(values), axis=tuple(range(values.ndim - 1)))
        self.scale[self.scale == 0] = 1.0
        self.interpolator = RegularGridInterpolator(axes, values / self.scale, method="cubic", bounds_error=True)

    def __call__(self, points):
        return self.interpolator(points) * self.scale


def corner_parts(corner):
    """(process, temp) from a corner dict of the limits file or a (process, temp) pair."""
    if isinstance(corner, dict):
        missing = [key for key in ("process", "temp") if key not in corner]
        if missing:
            raise LutError(f"corner {corner} has no {', '.join(missing)}")
        return corner["process"], float(corner["temp"])
    try:
        process, temp = corner
    except (TypeError, ValueError) as error:
        raise LutError(f"corner {corner!r} is not (process, temperature)") from error
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise LutError(f"corner {corner!r} has no numeric temperature")
    return process, float(temp)


def lookup(device, length, finger_width, gm_id, vds, vsb, corner, cache=None):
    """Per-width quantities of `device` at gm/ID, VDS and VSB (magnitudes) and corner (process, temp)."""
    process, temp = corner_parts(corner)
    cache = cache or Cache()
    return cache.table(device, process, temp).at_gm_id(length, finger_width, gm_id, vds, vsb)

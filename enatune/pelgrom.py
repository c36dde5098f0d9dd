"""Pelgrom coefficients of the kit's low-voltage devices from single-device Monte Carlo.

Each sample is a pair of replicated instances in one deck, so one .op gives thousands of samples.
The kit draws a threshold shift and a mobility factor per instance, each with a sigma over
sqrt(WL), and an absolute error of the drawn width and length. The fit has that form:

    var(VTH)     = A_VT^2 / WL   + (dVTH/dL sigma_L)^2     + (dVTH/dW sigma_W)^2
    var(ln beta) = A_beta^2 / WL + (dln beta/dL sigma_L)^2 + (dln beta/dW sigma_W)^2

VTH is the operating-point value vth of PSP in saturation (VGS = VDS = 0.6 V). beta is the
current factor in the linear region, ID / ((VGS - VTH - VDS/2) VDS) at VGS = 1.2 V and
VDS = 50 mV, with VTH read at that bias. PSP's own beff is not used, because it diverges near
threshold. The sensitivities are taken from the gm/ID tables.
"""

import hashlib
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import nnls

from enatune import kit, lut, spice

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data" / "pelgrom.toml"
SAMPLES = 5000
PAIRS_PER_DECK = 2500
TOLERANCE = 0.03

# bias magnitudes of the fit (V): the threshold in saturation, the current factor in the linear region
FIT_BIAS = {"vgs": 0.6, "vds": 0.6, "vsb": 0.0}
BETA_BIAS = {"vgs": 1.2, "vds": 0.05, "vsb": 0.0}
FIT_CORNER = ("tt", 27.0)


class PelgromError(ValueError):
    """A fit or check that cannot be made, or a sample deck whose output cannot be used."""


@dataclass(frozen=True)
class Geometry:
    """A device of total width w and length l (um) drawn as `fingers` fingers."""

    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        kit.finger_width(self.w, self.fingers)
        kit.check_length(self.l)

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)

    @property
    def area(self):
        return self.w * self.l

    @property
    def label(self):
        return f"{self.w:g}x{self.l:g}" + (f"/{self.fingers}" if self.fingers > 1 else "")


# from 0.15x0.13 um to 4x2 um, with wide and short devices
FIT_GEOMETRIES = (
    Geometry(0.15, 0.13),
    Geometry(1.0, 0.13),
    Geometry(4.0, 0.13, 2),
    Geometry(2.0, 0.25),
    Geometry(0.5, 0.5),
    Geometry(1.0, 1.0),
    Geometry(0.3, 2.0),
    Geometry(4.0, 2.0, 2),
)


# sample decks

def instance(index, device):
    return f"@n.xm{index}.n{device}"


def sample_deck(device, geometry, pairs, seed, corner=FIT_CORNER):
    """Replicated instances: vth in saturation, then ID and vth in the linear region."""
    sign = 1 if device == kit.NMOS else -1
    process, temp = corner
    lines = [
        f"pelgrom samples {device} {geometry.label} seed {seed}",
        kit.deck_header(process=process, temp=temp, seed=seed, mismatch=True).rstrip("\n"),
        f"vg g 0 {sign * FIT_BIAS['vgs']:g}",
        f"vd d 0 {sign * FIT_BIAS['vds']:g}",
        f"vb b 0 {-sign * FIT_BIAS['vsb']:g}",
    ]
    for index in range(2 * pairs):
        lines.append(f"xm{index} d g 0 b {device} w={geometry.w:g}u l={geometry.l:g}u ng={geometry.fingers}")
    lines += [".control", "op"]
    lines += print_lines(device, 2 * pairs, ("vth",))
    lines += [f"alter vg dc = {sign * BETA_BIAS['vgs']:g}", f"alter vd dc = {sign * BETA_BIAS['vds']:g}", "op"]
    lines += print_lines(device, 2 * pairs, ("vth", "ids"))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def print_lines(device, count, names, chunk=25):
    lines = []
    for start in range(0, count, chunk):
        keys = [f"{instance(index, device)}[{name}]" for index in range(start, min(start + chunk, count)) for name in names]
        lines.append("print " + " ".join(keys))
    return lines


def read_samples(figures, device, count, source="deck"):
    """Threshold (V) and current factor (A/V^2) of `count` instances from their printed values."""
    printed = {}
    for name, times in (("vth", 2), ("ids", 1)):
        printed[name] = np.empty((count, times))
        for index in range(count):
            key = f"{instance(index, device)}[{name}]"
            found = figures.get(key)
            if found is None or len(found) != times:
                raise PelgromError(f"{source}: {key} was printed {0 if found is None else len(found)} times, not {times}")
            printed[name][index] = found
    overdrive = BETA_BIAS["vgs"] - printed["vth"][:, 1] - BETA_BIAS["vds"] / 2
    if np.any(printed["ids"][:, 0] <= 0) or np.any(overdrive <= 0):
        raise PelgromError(f"{source}: a device has no current or no overdrive in the linear region")
    beta = printed["ids"][:, 0] / (overdrive * BETA_BIAS["vds"])
    return {"vth": printed["vth"][:, 0], "beta": beta}


def decks(device, geometry, samples, seed):
    """Sample decks of one geometry: (job name, deck, pairs) with seeds seed, seed+1, ..."""
    jobs = []
    remaining = samples
    part = 0
    while remaining > 0:
        pairs = min(PAIRS_PER_DECK, remaining)
        name = f"{device}_{geometry.label.replace('/', 'f')}_seed{seed + part}"
        jobs.append((name, sample_deck(device, geometry, pairs, seed + part), pairs))
        remaining -= pairs
        part += 1
    return jobs


def pair_spread(values):
    """Sigma of one device from the differences within pairs (instances 2k and 2k+1)."""
    first, second = values[0::2], values[1::2]
    if len(first) != len(second) or len(first) < 2:
        raise PelgromError(f"{len(values)} values do not make at least two pairs")
    return float(np.std(first - second, ddof=1) / math.sqrt(2))


def spreads(vth, beta):
    """Sigma of VTH (V) and of ln beta of one device, and the correlation of the two within pairs."""
    beta = np.log(beta)
    correlation = float(np.corrcoef(vth[0::2] - vth[1::2], beta[0::2] - beta[1::2])[0, 1])
    return {"sigma_vt": pair_spread(vth), "sigma_beta": pair_spread(beta), "samples": len(vth) // 2, "correlation": correlation}


def measure_all(cases, samples, folder, workers):
    """Sample every (device, geometry, seed) case in one pool; returns their spreads in order.

    The values of each deck are kept beside it with a digest of the deck and the kit's model
    files, and read back instead of rerunning while both are unchanged.
    """
    folder = Path(folder)
    models = lut.cache_key(lut.Sweep())
    jobs, owners = [], []
    for position, (device, geometry, seed) in enumerate(cases):
        for name, deck, pairs in decks(device, geometry, samples, seed):
            jobs.append((name, deck, ()))
            owners.append((position, device, pairs))

    kept = {}
    for name, deck, _ in jobs:
        values = read_kept(folder / name / "samples.npz", deck_digest(deck, models))
        if values is not None and np.all(values["beta"] > 0):
            kept[name] = values
    missing = [job for job in jobs if job[0] not in kept]
    figures = dict(zip([job[0] for job in missing], spice.run_parallel(missing, folder, workers)))

    collected = [{"vth": [], "beta": []} for _ in cases]
    for (name, deck, _), (position, device, pairs) in zip(jobs, owners):
        values = kept.get(name)
        if values is None:
            values = read_samples(figures[name], device, 2 * pairs, source=name)
            np.savez(folder / name / "samples.npz", digest=deck_digest(deck, models), **values)
        for key in ("vth", "beta"):
            collected[position][key].append(values[key])
    return [spreads(np.concatenate(case["vth"]), np.concatenate(case["beta"])) for case in collected]


def deck_digest(deck, models):
    return hashlib.sha256((models + deck).encode()).hexdigest()


def read_kept(path, digest, keys=("vth", "beta")):
    """Values kept beside a deck, or None when they are missing, damaged or from another deck."""
    if not path.is_file():
        return None
    try:
        with np.load(path, allow_pickle=False) as stored:
            if str(stored["digest"]) != digest:
                return None
            values = {key: stored[key] for key in keys}
    except Exception:
        return None
    if not all(np.all(np.isfinite(value)) for value in values.values()):
        return None
    return values


# sensitivities from the tables

def derivative(axis, values, at):
    """Slope at `at` of a cubic spline through the values over the reciprocal of the size.

    Narrow- and short-channel effects grow about as 1/W and 1/L, so a spline over 1/size keeps
    the steep end of the smallest size, where a spline over the size reads half the slope.
    """
    reciprocal = 1 / np.asarray(axis, dtype=float)
    order = np.argsort(reciprocal)
    spline = CubicSpline(reciprocal[order], np.asarray(values, dtype=float)[order])
    return float(-spline(1 / at, 1) / at**2)


def sensitivities(table, geometry):
    """dVTH/dL, dVTH/dW, dln(beta)/dL and dln(beta)/dW per um of drawn size, W being the total width.

    The width error is drawn once per device, so each finger gets 1/fingers of it.
    """
    sweep = table.sweep
    lengths = np.asarray(sweep.lengths)
    widths = np.asarray(sweep.finger_widths)
    if geometry.finger_width not in sweep.finger_widths or not np.any(np.isclose(lengths, geometry.l)):
        raise PelgromError(f"geometry {geometry.label} is not on the table's lengths and finger widths")

    def threshold(length, width):
        return table.at_vgs(length, width, FIT_BIAS["vgs"], FIT_BIAS["vds"], FIT_BIAS["vsb"])["vth"]

    def ln_beta(length, width):
        # per finger, from the current density times the finger width
        found = table.at_vgs(length, width, BETA_BIAS["vgs"], BETA_BIAS["vds"], BETA_BIAS["vsb"])
        overdrive = BETA_BIAS["vgs"] - found["vth"] - BETA_BIAS["vds"] / 2
        return np.log(found["id"] * width / (overdrive * BETA_BIAS["vds"]))

    return {
        "vt_l": derivative(lengths, threshold(lengths, geometry.finger_width), geometry.l),
        "vt_w": derivative(widths, threshold(geometry.l, widths), geometry.finger_width) / geometry.fingers,
        "beta_l": derivative(lengths, ln_beta(lengths, geometry.finger_width), geometry.l),
        "beta_w": derivative(widths, ln_beta(geometry.l, widths), geometry.finger_width) / geometry.fingers,
    }


# fit

def design_rows(geometry, slopes):
    """Rows of the linear model in (A_VT^2, A_beta^2, sigma_L^2, sigma_W^2), sizes in um."""
    vt = [1 / geometry.area, 0.0, slopes["vt_l"] ** 2, slopes["vt_w"] ** 2]
    beta = [0.0, 1 / geometry.area, slopes["beta_l"] ** 2, slopes["beta_w"] ** 2]
    return vt, beta


def fit(points):
    """Coefficients from points of (geometry, sensitivities, sigma_vt, sigma_beta).

    Each variance is weighted by its own size, so that small devices do not decide alone.
    Returns A_VT in V um, A_beta in um (a fraction), sigma_L and sigma_W in um.
    """
    if len(points) < 4:
        raise PelgromError(f"{len(points)} geometries cannot fix four coefficients")
    rows, targets = [], []
    for geometry, slopes, sigma_vt, sigma_beta in points:
        if not (sigma_vt > 0 and sigma_beta > 0):
            raise PelgromError(f"geometry {geometry.label} has sigmas {sigma_vt!r} and {sigma_beta!r}")
        vt_row, beta_row = design_rows(geometry, slopes)
        for row, sigma in ((vt_row, sigma_vt), (beta_row, sigma_beta)):
            rows.append(np.asarray(row) / sigma**2)
            targets.append(1.0)
    matrix = np.asarray(rows)
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    solution, _ = nnls(matrix / scale, np.asarray(targets))
    variance = solution / scale
    return {
        "a_vt": math.sqrt(variance[0]),
        "a_beta": math.sqrt(variance[1]),
        "sigma_l": math.sqrt(variance[2]),
        "sigma_w": math.sqrt(variance[3]),
    }


def predict(coefficients, geometry, slopes):
    """Sigma of VTH (V) and of ln beta of one device."""
    vt_row, beta_row = design_rows(geometry, slopes)
    variance = np.array(
        [coefficients["a_vt"] ** 2, coefficients["a_beta"] ** 2, coefficients["sigma_l"] ** 2, coefficients["sigma_w"] ** 2]
    )
    return math.sqrt(float(np.dot(vt_row, variance))), math.sqrt(float(np.dot(beta_row, variance)))


def current_sigma(coefficients, geometry, gains):
    """Sigma of ln(ID) of one device at fixed bias from the four mismatch sources.

    `gains` holds dln(ID)/d(threshold shift) per V, dln(ID)/d(mobility factor), and dln(ID)/dW and
    dln(ID)/dL per um of drawn size.
    """
    area = geometry.area
    variance = (
        (gains["delvto"] * coefficients["a_vt"]) ** 2 / area
        + (gains["factuo"] * coefficients["a_beta"]) ** 2 / area
        + (gains["w"] * coefficients["sigma_w"]) ** 2
        + (gains["l"] * coefficients["sigma_l"]) ** 2
    )
    return math.sqrt(variance)


# coefficients file

def write_data(path, results, command):
    lines = [
        f"# generated by `{command}` (enatune/pelgrom.py); do not edit",
        "# a_vt in mV um, a_beta in % um, sigma_w and sigma_l in nm; sigmas of one device",
        f"# VTH at VGS = VDS = {FIT_BIAS['vgs']:g} V, beta at VGS = {BETA_BIAS['vgs']:g} V and VDS = {BETA_BIAS['vds']:g} V, "
        f"VSB = 0, {FIT_CORNER[0]} {FIT_CORNER[1]:g} C",
        "",
    ]
    for device, result in results.items():
        coefficients = result["coefficients"]
        lines += [
            f"[{device}]",
            f"a_vt = {coefficients['a_vt'] * 1e3:.4f}",
            f"a_beta = {coefficients['a_beta'] * 100:.4f}",
            f"sigma_w = {coefficients['sigma_w'] * 1e3:.3f}",
            f"sigma_l = {coefficients['sigma_l'] * 1e3:.3f}",
            f"samples = {result['samples']}",
            "",
        ]
        for row in result["geometries"]:
            lines += [
                f"[[{device}.geometry]]",
                f"w = {row['geometry'].w:g}",
                f"l = {row['geometry'].l:g}",
                f"fingers = {row['geometry'].fingers}",
                f"seed = {row['seed']}",
                f"sigma_vt = {row['sigma_vt'] * 1e3:.4f}",
                f"sigma_beta = {row['sigma_beta'] * 100:.4f}",
                f"fit_sigma_vt = {row['fit_sigma_vt'] * 1e3:.4f}",
                f"fit_sigma_beta = {row['fit_sigma_beta'] * 100:.4f}",
                f"correlation = {row['correlation']:.4f}",
                "",
            ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def read_data(path=DATA):
    """Coefficients per device in SI-like units: A_VT in V um, A_beta as a fraction um, sigmas in um."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PelgromError(f"coefficients file {path} cannot be read: {error}") from error
    result = {}
    for device in kit.DEVICES:
        if device not in data:
            raise PelgromError(f"coefficients file {path} has no [{device}] table")
        table = data[device]
        missing = [key for key in ("a_vt", "a_beta", "sigma_w", "sigma_l") if key not in table]
        if missing:
            raise PelgromError(f"coefficients file {path}: [{device}] has no {', '.join(missing)}")
        for key in ("a_vt", "a_beta", "sigma_w", "sigma_l"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise PelgromError(f"coefficients file {path}: [{device}] {key} = {value!r} is not a size")
        result[device] = {
            "a_vt": table["a_vt"] * 1e-3,
            "a_beta": table["a_beta"] * 1e-2,
            "sigma_w": table["sigma_w"] * 1e-3,
            "sigma_l": table["sigma_l"] * 1e-3,
        }
    return result


def run_fit(samples=SAMPLES, seed=1000, cache=None, workers=None, folder=None, geometries=FIT_GEOMETRIES):
    cache = cache or lut.Cache()
    workers = workers or lut.default_workers()
    folder = Path(folder or cache.folder.parent / "pelgrom" / "fit")
    cases = []
    for type_index, device in enumerate(kit.DEVICES):
        for index, geometry in enumerate(geometries):
            cases.append((device, geometry, seed + 100 * type_index + 10 * index))
    measured = measure_all(cases, samples, folder, workers)

    results = {}
    for device in kit.DEVICES:
        table = cache.table(device, *FIT_CORNER)
        points, rows = [], []
        for (case_device, geometry, case_seed), spread in zip(cases, measured):
            if case_device != device:
                continue
            slopes = sensitivities(table, geometry)
            points.append((geometry, slopes, spread["sigma_vt"], spread["sigma_beta"]))
            rows.append(dict(spread, geometry=geometry, seed=case_seed, slopes=slopes))
        coefficients = fit(points)
        for row in rows:
            row["fit_sigma_vt"], row["fit_sigma_beta"] = predict(coefficients, row["geometry"], row["slopes"])
        results[device] = {"coefficients": coefficients, "geometries": rows, "samples": samples}
    return results

"""Equation verification: each metric's equation against its own ngspice testbench at the three
gm/ID profiles (NEMESIS2.0, Section II-D), and on Latin-hypercube sizes (Section IV-B)."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from enatune import kit, lut, spice
from enatune.equations import ota

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ota"
NETLIST = DESIGN / "ota.spice"
PROFILES = DESIGN / "profiles.toml"
AC_BENCH = ROOT / "benches" / "ota_ac.sp"
SLEW_BENCH = ROOT / "benches" / "ota_slew.sp"
RUNS = ROOT / "build" / "verify"

# acceptance of NEMESIS2.0 Eq. 6, in percent
ACCEPT = 5.0
CORNER = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": kit.VDD}

# Latin-hypercube sizes: draws per kept size, and the least saturation margin and gain kept
DRAWS_PER_SIZE = 8
MARGIN = 0.05
LEAST_GAIN_DB = 20.0
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
FINGER_WIDTHS = (0.5, 1.0, 2.0)
FINGER_RANGES = {"ng_pair": (1, 16), "ng_load": (1, 24), "ng_ref": (1, 6), "ng_tail": (1, 12), "ng_sink": (4, 60), "ng_drive": (2, 40)}
IBIAS_RANGE = (2e-6, 60e-6)
CC_RANGE = (100e-15, 800e-15)
# phase margin of the sizes whose slew is summarised apart, in degrees
STABLE_PM = 45.0
# least period of the slew testbench's input, in s
SLEW_SPAN = 200e-9


class VerifyError(RuntimeError):
    """A verification that cannot give an answer."""


@dataclass(frozen=True)
class Metric:
    name: str
    equation: object
    bench: str
    figure: str
    unit: str
    floor: float
    tolerance: str
    scale: float


# floor of Eq. 5 and the tolerance of Table II (absolute in the metric's unit, or relative)
METRICS = (
    Metric("dc_gain_db", ota.dc_gain_db, "ac", "dc_gain_db", "dB", 1.0, "absolute", 2.0),
    Metric("ugf_hz", ota.ugf_hz, "ac", "ugf_hz", "Hz", 1e3, "relative", 0.05),
    Metric("bandwidth_hz", ota.bandwidth_hz, "ac", "bandwidth_hz", "Hz", 1.0, "relative", 0.05),
    Metric("phase_margin_deg", ota.phase_margin_deg, "ac", "phase_margin_deg", "deg", 1.0, "absolute", 5.0),
    Metric("slew_rise_v_us", ota.slew_rise_v_us, "slew", "slew_rise_v_us", "V/us", 0.1, "relative", 0.10),
    Metric("slew_fall_v_us", ota.slew_fall_v_us, "slew", "slew_fall_v_us", "V/us", 0.1, "relative", 0.10),
    Metric("power_w", ota.power_w, "ac", "supply_w", "W", 1e-9, "relative", 0.05),
    Metric("area_um2", ota.area_um2, "ac", "area_um2", "um2", 0.01, "relative", 0.05),
)


def metric(name):
    for item in METRICS:
        if item.name == name:
            return item
    raise VerifyError(f"metric {name} is not one of {', '.join(item.name for item in METRICS)}")


# errors

def error_percent(model, reference, floor):
    """NEMESIS2.0 Eq. 5: 100 |model - reference| / max(|reference|, floor)."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise VerifyError(f"an equation or testbench value is not a finite number (equation {model}, testbench {reference})")
    if not floor > 0:
        raise VerifyError(f"the normalisation floor must be positive, not {floor}")
    return 100 * np.abs(model - reference) / np.maximum(np.abs(reference), floor)


def accepted(errors, limit=ACCEPT):
    """NEMESIS2.0 Eq. 6: the equation is kept only when every profile is within the limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise VerifyError(f"errors {errors} cannot be judged")
    return bool(np.all(errors <= limit))


def worst(errors, names):
    """The largest error and the profile that gave it."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or errors.size != len(names) or not np.all(np.isfinite(errors)):
        raise VerifyError(f"errors {errors} of profiles {names} cannot be judged")
    index = int(np.argmax(errors))
    return float(errors[index]), names[index]


def normalised(model, reference, item):
    """Signed residual over the tolerance of Table II: in the metric's unit, or relative to the reference."""
    residual = np.asarray(model, dtype=float) - np.asarray(reference, dtype=float)
    if item.tolerance == "absolute":
        return residual / item.scale
    return residual / (item.scale * np.abs(np.asarray(reference, dtype=float)))


# profiles and benches

def load_profiles(path=PROFILES):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"profile file {path} cannot be read: {error}") from error
    bench = data.get("bench")
    profiles = data.get("profile")
    if not isinstance(bench, dict) or not isinstance(profiles, list) or len(profiles) != 3:
        raise VerifyError(f"{path} must hold a [bench] table and three [[profile]] tables")
    for key in ("vcm", "cl", "low", "high"):
        if not isinstance(bench.get(key), (int, float)):
            raise VerifyError(f"{path}: bench value {key} is missing or not a number")
    for profile in profiles:
        for key in ("name", "tail_current", "reference_current", "sink_current", "cc", "gm_id", "length", "finger_width"):
            if key not in profile:
                raise VerifyError(f"{path}: profile {profile.get('name', '?')} has no {key}")
        for key in ("tail_current", "reference_current", "sink_current", "cc"):
            value = profile[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise VerifyError(f"{path}: profile {profile['name']} has {key} = {value!r}, not a positive number")
        for key in ("gm_id", "length", "finger_width"):
            missing = [group for group in ota.GROUPS if group not in profile[key]]
            if missing:
                raise VerifyError(f"{path}: profile {profile['name']} gives no {key} for {', '.join(missing)}")
    return bench, profiles


def bench_values(bench, ibias, corner=CORNER):
    return {"vdd": corner["vdd"], "vcm": bench["vcm"], "ibias": ibias, "cl": bench["cl"], "low": bench["low"], "high": bench["high"]}


def size_text(name, value):
    if name.startswith(("l_", "fw_", "cc_")):
        return f"{value:.6g}u"
    return int(value)


def slew_span(sizes, bench):
    """Period of the slew testbench's input: each half lasts at least four times the step over the
    tail's nominal current into the Miller capacitor, and 100 ns."""
    tail = bench["ibias"] * sizes["ng_tail"] / sizes["ng_ref"]
    swing = (bench["high"] - bench["low"]) * kit.mim_capacitance(sizes["cc_side"], sizes["cc_side"]) / tail
    return max(SLEW_SPAN, 8 * swing)


def jobs(tag, sizes, bench, corner=CORNER):
    """The two testbench decks of one candidate, as spice.run_parallel jobs."""
    params = {name: size_text(name, sizes[name]) for name in ota.SIZES}
    ac = dict(params, vcm=bench["vcm"], ibias=bench["ibias"], cl=bench["cl"])
    slew = dict(params, low=bench["low"], high=bench["high"], ibias=bench["ibias"], cl=bench["cl"], span=slew_span(sizes, bench))
    where = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    return [
        (f"{tag}_ac", spice.bench_deck(AC_BENCH, [NETLIST], params=ac, **where), [m.figure for m in METRICS if m.bench == "ac"]),
        (f"{tag}_slew", spice.bench_deck(SLEW_BENCH, [NETLIST], params=slew, **where), [m.figure for m in METRICS if m.bench == "slew"]),
    ]


def simulate(tags, candidates, benches, root, workers, corner=CORNER):
    """Testbench figures of each candidate, as arrays per metric; a failed testbench fails the whole check."""
    listed = []
    for tag, sizes, bench in zip(tags, candidates, benches):
        listed += jobs(tag, sizes, bench, corner)
    results = spice.run_parallel(listed, root, workers)
    figures = {}
    for item in METRICS:
        values = []
        for index in range(len(tags)):
            result = results[2 * index + (0 if item.bench == "ac" else 1)]
            printed = result.get(item.figure, [])
            if len(printed) != 1:
                raise VerifyError(f"testbench {item.bench} of {tags[index]} printed {item.figure} {len(printed)} times, not once")
            values.append(printed[0])
        figures[item.name] = np.asarray(values, dtype=float)
    return figures


def stack(candidates):
    return {name: np.asarray([candidate[name] for candidate in candidates], dtype=float) for name in candidates[0]}


def operating_points(candidates, benches, corner=CORNER, cache=None):
    return ota.operating_point(stack(candidates), stack(benches), (corner["process"], corner["temp"]), cache=cache)


def equations(op, names=None):
    """Equation values of each candidate of `op`."""
    return {item.name: np.asarray(item.equation(op), dtype=float) for item in METRICS if names is None or item.name in names}


# the three profiles

def verify_profiles(workers, cache=None, names=None, profile_path=PROFILES, root=RUNS / "profiles"):
    """Rows of metric, profile, equation, testbench value and Eq. 5 error, and the verdict per metric
    (accepted, largest error, its profile)."""
    cache = cache or lut.Cache(progress=False)
    bench, profiles = load_profiles(profile_path)
    corner = (CORNER["process"], CORNER["temp"])
    candidates = [ota.size_profile(profile, corner, cache=cache) for profile in profiles]
    benches = [bench_values(bench, profile["reference_current"]) for profile in profiles]
    tags = [profile["name"] for profile in profiles]
    op, inside = operating_points(candidates, benches, cache=cache)
    if not np.all(inside):
        outside = [tag for tag, ok in zip(tags, inside) if not ok]
        raise VerifyError(f"the operating point of profile {', '.join(outside)} leaves the tables")
    predicted = equations(op, names)
    simulated = simulate(tags, candidates, benches, root, workers)

    rows = []
    verdicts = {}
    for item in METRICS:
        if names is not None and item.name not in names:
            continue
        errors = error_percent(predicted[item.name], simulated[item.name], item.floor)
        for index, tag in enumerate(tags):
            rows.append({
                "metric": item.name, "unit": item.unit, "profile": tag,
                "equation": float(predicted[item.name][index]), "simulation": float(simulated[item.name][index]),
                "error_pct": float(errors[index]), "within": "yes" if errors[index] <= ACCEPT else "no",
            })
        verdicts[item.name] = (accepted(errors), *worst(errors, tags))
    return rows, verdicts


# generalisation

def latin_sizes(count, seed):
    """`count` sizes from a Latin hypercube (fixed seed) over lengths, finger widths, finger counts,
    reference current and Miller capacitor, wider than the profiles. Returns sizes and benches."""
    from scipy.stats import qmc

    bench, _ = load_profiles()
    names = [f"l_{group}" for group in ota.GROUPS] + [f"fw_{group}" for group in ota.GROUPS] + list(FINGER_RANGES) + ["ibias", "cc"]
    points = qmc.LatinHypercube(d=len(names), seed=seed).random(count)
    candidates, benches = [], []
    for point in points:
        value = dict(zip(names, point))
        sizes = {}
        for group in ota.GROUPS:
            sizes[f"l_{group}"] = LENGTHS[min(int(value[f"l_{group}"] * len(LENGTHS)), len(LENGTHS) - 1)]
            sizes[f"fw_{group}"] = FINGER_WIDTHS[min(int(value[f"fw_{group}"] * len(FINGER_WIDTHS)), len(FINGER_WIDTHS) - 1)]
        for name, (low, high) in FINGER_RANGES.items():
            sizes[name] = int(low + min(int(value[name] * (high - low + 1)), high - low))
        cc = math.exp(math.log(CC_RANGE[0]) + value["cc"] * math.log(CC_RANGE[1] / CC_RANGE[0]))
        sizes["cc_side"] = ota.miller_side(cc)
        ibias = math.exp(math.log(IBIAS_RANGE[0]) + value["ibias"] * math.log(IBIAS_RANGE[1] / IBIAS_RANGE[0]))
        candidates.append(sizes)
        benches.append(bench_values(bench, ibias))
    return candidates, benches


def generalisation(count, seed, workers, cache=None, root=RUNS / "latin"):
    """Equation against testbench on `count` Latin-hypercube sizes that bias every device in saturation.

    Returns one row per size and metric, the per-metric summary and the number of sizes drawn."""
    cache = cache or lut.Cache(progress=False)
    drawn = count * DRAWS_PER_SIZE
    candidates, benches = latin_sizes(drawn, seed)
    op, inside = operating_points(candidates, benches, cache=cache)
    usable = np.flatnonzero(inside & (ota.saturation_margin(op) >= MARGIN))
    gain = ota.dc_gain_db(ota.select(op, usable))
    kept = usable[gain >= LEAST_GAIN_DB][:count]
    if len(kept) < count:
        raise VerifyError(f"only {len(kept)} of {drawn} drawn sizes bias every device in saturation with gain; {count} were asked for")
    predicted = equations(ota.select(op, kept))
    tags = [f"size{index:04d}" for index in kept]
    simulated = simulate(tags, [candidates[i] for i in kept], [benches[i] for i in kept], root, workers)

    rows = []
    for item in METRICS:
        model = predicted[item.name]
        reference = simulated[item.name]
        ratio = normalised(model, reference, item)
        for position, index in enumerate(kept):
            rows.append({
                "size": int(index), "metric": item.name, "unit": item.unit,
                "equation": float(model[position]), "simulation": float(reference[position]),
                "residual": float(model[position] - reference[position]), "normalised": float(ratio[position]),
                "error_pct": float(error_percent(model[position], reference[position], item.floor)),
            })
    return rows, summary(rows), drawn


def by_size(rows):
    """One row per size with each metric's equation and testbench value, for the record."""
    sizes = {}
    for row in rows:
        entry = sizes.setdefault(row["size"], {"size": row["size"]})
        entry[f"{row['metric']}_equation"] = row["equation"]
        entry[f"{row['metric']}_simulation"] = row["simulation"]
    return [sizes[size] for size in sorted(sizes)]


def summary(rows):
    """Mean, sigma and MAE of the signed residual per metric (NEMESIS2.0, Table II), with the
    normalised residual's mean and the number of sizes past the tolerance; over every size, and
    over the sizes whose testbench phase margin is at least STABLE_PM, where a follower's slew is
    a settled figure."""
    margins = {row["size"]: row["simulation"] for row in rows if row["metric"] == "phase_margin_deg"}
    subsets = (("all", lambda size: True), (f"pm >= {STABLE_PM:g} deg", lambda size: margins.get(size, -math.inf) >= STABLE_PM))
    result = []
    for subset, keep in subsets:
        for item in METRICS:
            chosen = [row for row in rows if row["metric"] == item.name and keep(row["size"])]
            if not chosen:
                continue
            residual = np.asarray([row["residual"] for row in chosen])
            ratio = np.asarray([row["normalised"] for row in chosen])
            result.append({
                "subset": subset, "metric": item.name, "unit": item.unit, "sizes": len(chosen),
                "mean": float(np.mean(residual)), "sigma": float(np.std(residual, ddof=1)) if len(chosen) > 1 else 0.0,
                "mae": float(np.mean(np.abs(residual))),
                "tolerance": f"{item.tolerance} {item.scale:g}" if item.tolerance == "absolute" else f"relative {item.scale:.0%}",
                "normalised_mean": float(np.mean(ratio)), "past_tolerance": int(np.sum(np.abs(ratio) > 1)),
                "max_error_pct": float(max(row["error_pct"] for row in chosen)),
            })
    return result


def box_plot(rows, path, title, limit=6.0):
    """Normalised residuals per metric; points outside +-limit are counted above the plot, not drawn."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [item.name for item in METRICS if any(row["metric"] == item.name for row in rows)]
    data = [np.asarray([row["normalised"] for row in rows if row["metric"] == name]) for name in names]
    figure, axes = plt.subplots(figsize=(7.5, 3.8))
    axes.boxplot(data, showmeans=True, meanline=True, flierprops={"markersize": 2})
    axes.axhline(0, color="black", linewidth=0.8)
    for level in (-1, 1):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    for position, values in enumerate(data, start=1):
        outside = int(np.sum(np.abs(values) > limit))
        if outside:
            axes.text(position, limit, f"{outside} outside", ha="center", va="bottom", fontsize=7)
    axes.set_ylim(-limit, limit)
    axes.set_xticks(range(1, len(names) + 1), names, rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("residual / tolerance")
    axes.set_title(title, fontsize=9, pad=14)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)


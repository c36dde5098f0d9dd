"""The BBPD's equations against their testbenches on the schematic: the three gm/ID profiles at tt,
the balanced profile at ss_cold and ff_hot, and Latin-hypercube sizes at tt.

Each candidate's flip is found first with the offset search, and the energy testbench places its
5 ps skews about that flip, because a front end that flips away from zero would otherwise decide
wrongly in one of the two cycles (design review R17).
"""

import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from enatune import kit, lut, spice
from enatune.bbpd_benches import candidate_flip, settings, simulate_one
from enatune.equations import EquationError
from enatune.equations import bbpd
from enatune.verify import ACCEPT, VerifyError, accepted, error_percent, worst

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "bbpd"
NETLIST = DESIGN / "bbpd.spice"
PROFILES = DESIGN / "profiles.toml"
LIMITS = ROOT / "signoff" / "bbpd.limits.toml"
RUNS = ROOT / "build" / "verify_bbpd"

# corners of the profile check: every profile at tt, the balanced one also at the two extremes
PROFILE_CORNERS = {"high_speed": ("tt",), "balanced": ("tt", "ss_cold", "ff_hot"), "low_energy": ("tt",)}


@dataclass(frozen=True)
class Metric:
    name: str
    equation: object
    figure: str
    unit: str
    floor: float


# floors of Eq. 5, far below every figure of the block
METRICS = (
    Metric("energy_fj", lambda op: bbpd.energy_fj(op), "energy_fj", "fJ", 1.0),
    Metric("kickback_mv", lambda op: bbpd.kickback_mv(op), "kickback_mv", "mV", 0.5),
    Metric("kickback_down_mv", lambda op: bbpd.kickback_down_mv(op), "kickback_down_mv", "mV", 0.5),
    Metric("kickback_up_mv", lambda op: bbpd.kickback_up_mv(op), "kickback_up_mv", "mV", 0.5),
    Metric("area_um2", lambda op: bbpd.area_um2(op), "area_um2", "um2", 0.01),
)


def metric(name):
    for item in METRICS:
        if item.name == name:
            return item
    raise VerifyError(f"metric {name} is not one of {', '.join(item.name for item in METRICS)}")


def corners(path=LIMITS):
    return {corner["name"]: corner for corner in spice.corners(path)}


def load_profiles(path=PROFILES):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"profile file {path} cannot be read: {error}") from error
    profiles = data.get("profile")
    if not isinstance(profiles, list) or [profile.get("name") for profile in profiles] != list(PROFILE_CORNERS):
        raise VerifyError(f"{path} must hold the profiles {', '.join(PROFILE_CORNERS)} in that order")
    return profiles


def simulate(jobs, root, workers):
    """Testbench figures of (tag, sizes, corner) jobs, in order; any failure fails the whole check."""
    if int(workers) != workers or workers < 1:
        raise VerifyError(f"workers must be a whole number of at least 1, not {workers!r}")
    with ProcessPoolExecutor(max_workers=min(workers, max(1, len(jobs)))) as pool:
        futures = [pool.submit(simulate_one, tag, sizes, corner, root) for tag, sizes, corner in jobs]
        return [future.result() for future in futures]


# equations

def predict(candidates, corner, cache, levels, wiring=None, names=None):
    """Equation values of candidates at one corner, {metric: array}, from one vectorised operating
    point; levels are the testbench's balance levels, which the kickback equation takes."""
    sizes = {name: np.asarray([candidate[name] for candidate in candidates], dtype=float) for name in bbpd.SIZES}
    op = bbpd.operating_point(sizes, (corner["process"], float(corner["temp"])), vdd=float(corner["vdd"]), cache=cache,
                              wiring=wiring, level=np.asarray(levels, dtype=float))
    return {item.name: np.asarray(item.equation(op), dtype=float) for item in METRICS if names is None or item.name in names}


# the three profiles

def verify_profiles(workers, cache=None, names=None, profile_path=PROFILES, root=RUNS / "profiles"):
    """Rows of metric, profile, corner, equation, testbench value and Eq. 5 error, and the verdict
    per metric (accepted, largest error, its profile and corner)."""
    cache = cache or lut.Cache(progress=False)
    known = corners()
    jobs = []
    for profile in load_profiles(profile_path):
        for corner_name in PROFILE_CORNERS[profile["name"]]:
            corner = known[corner_name]
            # the tables at tt set the sizes of every corner, so one netlist serves the profile
            sizes = bbpd.size_profile(profile, ("tt", 27.0), cache=cache)
            jobs.append((f"{profile['name']}_{corner_name}", sizes, corner, profile["name"]))
    simulated = simulate([(tag, sizes, corner) for tag, sizes, corner, _ in jobs], root, workers)

    # equations, one operating point per corner
    predicted = {}
    for corner_name in sorted({corner["name"] for _, _, corner, _ in jobs}):
        members = [index for index, (_, _, corner, _) in enumerate(jobs) if corner["name"] == corner_name]
        values = predict([jobs[index][1] for index in members], known[corner_name], cache,
                         [simulated[index]["kickback_level_v"] for index in members], names=names)
        for position, index in enumerate(members):
            predicted[index] = {name: float(value[position]) for name, value in values.items()}

    rows = []
    verdicts = {}
    for item in METRICS:
        if names is not None and item.name not in names:
            continue
        model = np.asarray([predicted[index][item.name] for index in range(len(jobs))])
        reference = np.asarray([figures[item.figure] for figures in simulated])
        errors = error_percent(model, reference, item.floor)
        labels = [f"{profile} at {corner['name']}" for _, _, corner, profile in jobs]
        for index, (tag, sizes, corner, profile) in enumerate(jobs):
            rows.append({
                "metric": item.name, "unit": item.unit, "profile": profile, "corner": corner["name"],
                "flip_ps": simulated[index]["flip_ps"],
                "equation": float(model[index]), "simulation": float(reference[index]),
                "error_pct": float(errors[index]), "within": "yes" if errors[index] <= ACCEPT else "no",
            })
        verdicts[item.name] = (accepted(errors), *worst(errors, labels))
    return rows, verdicts


# generalisation

LENGTHS = (0.13, 0.18, 0.25)
# the pair and the latch regenerate too slowly at 1 GHz with longer channels
FAST_LENGTHS = (0.13, 0.18)
FAST_GROUPS = ("pair", "latchn", "latchp")
FINGER_WIDTHS = (0.3, 0.5, 1.0, 2.0)
FINGER_RANGES = {
    "buffer1": (1, 3), "buffer2": (1, 3), "tail": (1, 6), "pair": (1, 4), "latchn": (1, 3),
    "latchp": (1, 3), "reset": (1, 3), "inverter1": (1, 3), "inverter2": (1, 3), "sr": (1, 2),
}
TRIM_LENGTH = (1.0, 3.0)
TRIM_WIDTH = 0.5
# sizes drawn per size asked; a drawn size whose flip search or testbench fails is replaced by the
# next. About half of the drawn sizes decide at 1 GHz (40 drawn at seed 7, 19 kept)
SPARE = 3


def latin_sizes(count, seed):
    """`count` sizes from a Latin hypercube (fixed seed) over each group's L, finger widths and
    finger count, and the trim resistor's length."""
    from scipy.stats import qmc

    names = [name for name in bbpd.SIZES if not name.startswith("ng_") and name != "w_trim"]
    names += [f"ng_{group}" for group in bbpd.GROUPS]
    points = qmc.LatinHypercube(d=len(names), seed=seed).random(count)
    pick = lambda values, unit: values[min(int(unit * len(values)), len(values) - 1)]
    candidates = []
    for point in points:
        value = dict(zip(names, point))
        sizes = {"w_trim": TRIM_WIDTH}
        for name in names:
            if name.startswith("l_") and name != "l_trim":
                sizes[name] = pick(FAST_LENGTHS if name[2:] in FAST_GROUPS else LENGTHS, value[name])
            elif name.startswith(("fw_", "fwn_")):
                sizes[name] = pick(FINGER_WIDTHS, value[name])
            elif name.startswith("ng_"):
                low, high = FINGER_RANGES[name[3:]]
                sizes[name] = low + min(int(value[name] * (high - low + 1)), high - low)
        # an inverter's PMOS finger is at least as wide as its NMOS finger
        for name in names:
            if name.startswith("fwp_"):
                wider = [width for width in FINGER_WIDTHS if width >= sizes["fwn_" + name[4:]]]
                sizes[name] = pick(wider, value[name])
        low, high = TRIM_LENGTH
        sizes["l_trim"] = round((low + value["l_trim"] * (high - low)) / kit.GRID) * kit.GRID
        candidates.append(sizes)
    return candidates


def simulate_kept(candidates, corner, count, root, workers):
    """Testbench figures of the first `count` candidates whose testbenches all give a figure,
    with the reason for each one left out. Returns (kept indices, figures, left out)."""
    kept, figures, left_out = [], [], []
    position = 0
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        while len(kept) < count and position < len(candidates):
            batch = list(range(position, min(len(candidates), position + count - len(kept))))
            position = batch[-1] + 1
            futures = {index: pool.submit(simulate_one, f"size{index:04d}", candidates[index], corner, root) for index in batch}
            for index, future in futures.items():
                try:
                    figures.append(future.result())
                    kept.append(index)
                except VerifyError as error:
                    left_out.append((index, str(error)))
    order = np.argsort(kept)
    return [kept[i] for i in order], [figures[i] for i in order], sorted(left_out)


def generalisation(count, seed, workers, cache=None, root=RUNS / "latin", wiring=None):
    """Equation against testbench at tt on `count` Latin-hypercube sizes that decide. Returns one
    row per size and metric, the per-metric summary, the sizes drawn and those left out."""
    cache = cache or lut.Cache(progress=False)
    corner = corners()["tt"]
    candidates = latin_sizes(count * SPARE, seed)
    kept, simulated, left_out = simulate_kept(candidates, corner, count, root, workers)
    if len(kept) < count:
        reasons = "; ".join(reason for _, reason in left_out[:3])
        raise VerifyError(f"only {len(kept)} of {len(candidates)} drawn sizes gave every figure; {count} were asked for ({reasons})")
    predicted = predict([candidates[index] for index in kept], corner, cache, [figures["kickback_level_v"] for figures in simulated], wiring)
    rows = []
    for item in METRICS:
        model = predicted[item.name]
        reference = np.asarray([figures[item.figure] for figures in simulated])
        errors = error_percent(model, reference, item.floor)
        for position, index in enumerate(kept):
            rows.append({
                "size": int(index), "metric": item.name, "unit": item.unit, "flip_ps": simulated[position]["flip_ps"],
                "equation": float(model[position]), "simulation": float(reference[position]),
                "residual": float(model[position] - reference[position]), "error_pct": float(errors[position]),
            })
    return rows, summary(rows), len(candidates), left_out


def summary(rows):
    """Mean, sigma and MAE of the signed residual per metric (NEMESIS2.0, Table III), the relative
    ones, and the sizes past 5%."""
    result = []
    for item in METRICS:
        chosen = [row for row in rows if row["metric"] == item.name]
        if not chosen:
            continue
        residual = np.asarray([row["residual"] for row in chosen])
        relative = np.asarray([row["residual"] / max(abs(row["simulation"]), item.floor) for row in chosen]) * 100
        result.append({
            "metric": item.name, "unit": item.unit, "sizes": len(chosen),
            "mean": float(np.mean(residual)), "sigma": float(np.std(residual, ddof=1)) if len(chosen) > 1 else 0.0,
            "mae": float(np.mean(np.abs(residual))),
            "mean_pct": float(np.mean(relative)), "sigma_pct": float(np.std(relative, ddof=1)) if len(chosen) > 1 else 0.0,
            "mae_pct": float(np.mean(np.abs(relative))),
            "past_5pct": int(np.sum(np.abs(relative) > ACCEPT)),
            "max_error_pct": float(max(row["error_pct"] for row in chosen)),
        })
    return result


def by_size(rows):
    sizes = {}
    for row in rows:
        entry = sizes.setdefault(row["size"], {"size": row["size"], "flip_ps": row["flip_ps"]})
        entry[f"{row['metric']}_equation"] = row["equation"]
        entry[f"{row['metric']}_simulation"] = row["simulation"]
    return [sizes[size] for size in sorted(sizes)]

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
from enatune.verify import ACCEPT, VerifyError, error_percent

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


# floors of Eq. 5, far below every figure of the block except the flip's: the flip crosses zero,
# so its error is taken against 5 ps, and 5% of that is a quarter of the nominal row's +-1 ps.
# An equation reads the energy operating point ("op"), the timing point ("timing"), and the
# clock-to-output's two edges ("clk_to_q") with REF about the flip at which the testbench placed it
FLIP_FLOOR_PS = 5.0
METRICS = (
    Metric("energy_fj", lambda point: bbpd.energy_fj(point["op"]), "energy_fj", "fJ", 1.0),
    Metric("kickback_mv", lambda point: bbpd.kickback_mv(point["op"]), "kickback_mv", "mV", 0.5),
    Metric("kickback_down_mv", lambda point: bbpd.kickback_down_mv(point["op"]), "kickback_down_mv", "mV", 0.5),
    Metric("kickback_up_mv", lambda point: bbpd.kickback_up_mv(point["op"]), "kickback_up_mv", "mV", 0.5),
    Metric("area_um2", lambda point: bbpd.area_um2(point["op"]), "area_um2", "um2", 0.01),
    Metric("regen_tau_ps", lambda point: bbpd.regen_tau_ps(point["timing"]), "tau_ps", "ps", 1.0),
    Metric("clk_to_q_ps", lambda point: worst_clk_to_q(point["clk_to_q"]), "clk_to_q_ps", "ps", 1.0),
    Metric("clk_to_q_early_ps", lambda point: point["clk_to_q"]["early"], "clk_to_q_early_ps", "ps", 1.0),
    Metric("clk_to_q_late_ps", lambda point: point["clk_to_q"]["late"], "clk_to_q_late_ps", "ps", 1.0),
    Metric("flip_ps", lambda point: bbpd.flip_ps(point["timing"]), "flip_ps", "ps", FLIP_FLOOR_PS),
)
TIMING = ("regen_tau_ps", "clk_to_q_ps", "clk_to_q_early_ps", "clk_to_q_late_ps", "flip_ps")


def worst_clk_to_q(edges):
    """The specification's clock-to-output: the larger of the early and late figures."""
    return np.maximum(edges["early"], edges["late"])


def errors_of(model, reference, floor):
    """Eq. 5 errors; an equation that puts REF on the wrong side of its own flip (an infinite
    clock-to-output) where the testbench decided has an infinite error, which is a miss."""
    model = np.asarray(model, dtype=float)
    wrong = np.isinf(model) & (model > 0)
    errors = error_percent(np.where(wrong, 0.0, model), reference, floor)
    return np.where(wrong, np.inf, errors)


def judged(errors, labels):
    """(accepted, largest error, its label) over errors that may hold an infinite miss."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or errors.size != len(labels) or np.any(np.isnan(errors)):
        raise VerifyError(f"errors {errors} of {labels} cannot be judged")
    index = int(np.argmax(errors))
    return bool(np.all(errors <= ACCEPT)), float(errors[index]), labels[index]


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

def predict(candidates, corner, cache, levels, centres, wiring=None, names=None):
    """Equation values of candidates at one corner, {metric: array}, from one vectorised operating
    point and timing point; levels are the testbench's balance levels, which the kickback
    equation takes, and centres the flips (ps) about which the testbenches placed REF."""
    chosen = [item for item in METRICS if names is None or item.name in names]
    sizes = {name: np.asarray([candidate[name] for candidate in candidates], dtype=float) for name in bbpd.SIZES}
    where = (corner["process"], float(corner["temp"]))
    point = {"centre": np.asarray(centres, dtype=float)}
    if any(item.name not in TIMING for item in chosen):
        point["op"] = bbpd.operating_point(sizes, where, vdd=float(corner["vdd"]), cache=cache, wiring=wiring,
                                           level=np.asarray(levels, dtype=float))
    if any(item.name in TIMING for item in chosen):
        point["timing"] = bbpd.timing_point(sizes, where, vdd=float(corner["vdd"]), cache=cache, wiring=wiring)
        point["clk_to_q"] = bbpd.clk_to_q_ps(point["timing"], point["centre"])
    return {item.name: np.asarray(item.equation(point), dtype=float) for item in chosen}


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
                         [simulated[index]["kickback_level_v"] for index in members],
                         [simulated[index]["flip_ps"] for index in members], names=names)
        for position, index in enumerate(members):
            predicted[index] = {name: float(value[position]) for name, value in values.items()}

    rows = []
    verdicts = {}
    for item in METRICS:
        if names is not None and item.name not in names:
            continue
        model = np.asarray([predicted[index][item.name] for index in range(len(jobs))])
        reference = np.asarray([figures[item.figure] for figures in simulated])
        errors = errors_of(model, reference, item.floor)
        labels = [f"{profile} at {corner['name']}" for _, _, corner, profile in jobs]
        for index, (tag, sizes, corner, profile) in enumerate(jobs):
            rows.append({
                "metric": item.name, "unit": item.unit, "profile": profile, "corner": corner["name"],
                "flip_ps": simulated[index]["flip_ps"],
                "equation": float(model[index]), "simulation": float(reference[index]),
                "error_pct": float(errors[index]), "within": "yes" if errors[index] <= ACCEPT else "no",
            })
        verdicts[item.name] = judged(errors, labels)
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


def generalisation(count, seed, workers, cache=None, root=None, wiring=None):
    """Equation against testbench at tt on `count` Latin-hypercube sizes that decide. Returns one
    row per size and metric, the per-metric summary, the sizes drawn and those left out."""
    cache = cache or lut.Cache(progress=False)
    # each draw has its own folders, because a size's tag names its place in the draw
    root = root or RUNS / f"latin_{count}_{seed}"
    corner = corners()["tt"]
    candidates = latin_sizes(count * SPARE, seed)
    kept, simulated, left_out = simulate_kept(candidates, corner, count, root, workers)
    if len(kept) < count:
        reasons = "; ".join(reason for _, reason in left_out[:3])
        raise VerifyError(f"only {len(kept)} of {len(candidates)} drawn sizes gave every figure; {count} were asked for ({reasons})")
    predicted = predict([candidates[index] for index in kept], corner, cache, [figures["kickback_level_v"] for figures in simulated],
                        [figures["flip_ps"] for figures in simulated], wiring)
    rows = []
    for item in METRICS:
        model = predicted[item.name]
        reference = np.asarray([figures[item.figure] for figures in simulated])
        errors = errors_of(model, reference, item.floor)
        for position, index in enumerate(kept):
            rows.append({
                "size": int(index), "metric": item.name, "unit": item.unit, "flip_ps": simulated[position]["flip_ps"],
                "equation": float(model[position]), "simulation": float(reference[position]),
                "residual": float(model[position] - reference[position]), "error_pct": float(errors[position]),
            })
    return rows, summary(rows), len(candidates), left_out


def summary(rows):
    """Mean, sigma and MAE of the signed residual per metric (NEMESIS2.0, Table III), the relative
    ones, and the sizes past 5%, over the sizes with a finite equation value; the sizes whose
    clock-to-output equation puts REF on the wrong side of its own flip are counted apart."""
    result = []
    for item in METRICS:
        chosen = [row for row in rows if row["metric"] == item.name]
        if not chosen:
            continue
        finite = [row for row in chosen if np.isfinite(row["equation"])]
        residual = np.asarray([row["residual"] for row in finite])
        relative = np.asarray([row["residual"] / max(abs(row["simulation"]), item.floor) for row in finite]) * 100
        spread = lambda values: float(np.std(values, ddof=1)) if len(values) > 1 else 0.0
        average = lambda values: float(np.mean(values)) if len(values) else float("nan")
        result.append({
            "metric": item.name, "unit": item.unit, "sizes": len(finite), "wrong_side": len(chosen) - len(finite),
            "mean": average(residual), "sigma": spread(residual), "mae": average(np.abs(residual)),
            "mean_pct": average(relative), "sigma_pct": spread(relative), "mae_pct": average(np.abs(relative)),
            "past_5pct": int(np.sum(np.abs(relative) > ACCEPT)) + len(chosen) - len(finite),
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

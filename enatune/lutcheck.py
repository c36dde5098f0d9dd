"""Independent check of the gm/ID tables: a fresh .op of one multi-finger device at random points off the grid."""

import numpy as np

from enatune import kit, lut, report, spice
from enatune.lut import LutError

POINTS = 200
SEED = 7
TOLERANCE = 0.03
FINGERS = (1, 8)


def draw_points(count=POINTS, seed=SEED, sweep=None):
    """Random points: device, L and finger width from the table's sets, finger count, bias magnitudes
    over the table's range and a corner of its nine."""
    sweep = sweep or lut.Sweep()
    rng = np.random.default_rng(seed)
    vgs = sweep.axis("vgs")
    vds = sweep.axis("vds")
    points = []
    for index in range(count):
        points.append(
            {
                "point": index,
                "device": str(rng.choice(sweep.devices)),
                "length": float(rng.choice(sweep.lengths)),
                "finger_width": float(rng.choice(sweep.finger_widths)),
                "fingers": int(rng.integers(FINGERS[0], FINGERS[1] + 1)),
                "vgs": round(float(rng.uniform(vgs[0], vgs[-1])), 4),
                "vds": round(float(rng.uniform(vds[0], vds[-1])), 4),
                "vsb": round(float(rng.uniform(sweep.vsb[0], sweep.vsb[-1])), 4),
                "process": str(rng.choice(sweep.processes)),
                "temp": float(rng.choice(sweep.temperatures)),
            }
        )
    return points


def point_deck(point):
    device = point["device"]
    sign = 1 if device == kit.NMOS else -1
    width = point["finger_width"] * point["fingers"]
    instance = f"@n.xm.n{device}"
    return "\n".join(
        [
            f"lut check point {point['point']}",
            kit.deck_header(process=point["process"], temp=point["temp"]).rstrip("\n"),
            f"vg g 0 {sign * point['vgs']:g}",
            f"vd d 0 {sign * point['vds']:g}",
            f"vb b 0 {-sign * point['vsb']:g}",
            f"xm d g 0 b {device} w={width:g}u l={point['length']:g}u ng={point['fingers']}",
            ".control",
            "op",
            f"let id = {instance}[ids]",
            f"let gm = {instance}[gm]",
            f"let cgg = {instance}[cgg] + {instance}[cgsol] + {instance}[cgdol]",
            "print id gm cgg",
            ".endc",
            ".end",
        ]
    ) + "\n"


def simulate(points, folder, workers):
    jobs = [(f"point_{point['point']}", point_deck(point), ("id", "gm", "cgg")) for point in points]
    figures = spice.run_parallel(jobs, folder, workers)
    measured = []
    for point, found in zip(points, figures):
        values = {name: found[name][-1] for name in ("id", "gm", "cgg")}
        width = point["finger_width"] * point["fingers"]
        if values["id"] <= 0 or values["gm"] <= 0:
            raise LutError(f"point {point['point']}: .op gave ID {values['id']:g} A and gm {values['gm']:g} S")
        measured.append(
            {"gm_id": values["gm"] / values["id"], "id_w": values["id"] / width, "cgg_w": values["cgg"] / width}
        )
    return measured


def compare(points, measured, cache):
    """Relative errors of the table against the .op, by VGS and by the .op's own gm/ID."""
    rows = []
    for point, op in zip(points, measured):
        table = cache.table(point["device"], point["process"], point["temp"])
        args = (point["length"], point["finger_width"])
        width = point["finger_width"] * point["fingers"]
        at_vgs = table.at_vgs(*args, point["vgs"], point["vds"], point["vsb"])
        row = dict(point)
        row.update(
            op_gm_id=op["gm_id"],
            op_id_w=op["id_w"],
            table_gm_id=float(at_vgs["gm_id"]),
            table_id_w=float(at_vgs["id"]),
            gm_id_error=float(at_vgs["gm_id"]) / op["gm_id"] - 1,
            id_w_error=float(at_vgs["id"]) / op["id_w"] - 1,
            cgg_error=(float(at_vgs["cgg"]) + float(at_vgs["cgg_fixed"]) / width) / op["cgg_w"] - 1,
        )

        # lookups by gm/ID solve on the strong-inversion side of the gm/ID peak only
        row["id_w_by_gm_id_error"] = float("nan")
        row["vgs_by_gm_id"] = float("nan")
        if point["vgs"] <= float(table.peak_vgs(*args, point["vds"], point["vsb"])):
            row["note"] = "below the gm/ID peak"
        else:
            try:
                by_gm_id = table.at_gm_id(*args, op["gm_id"], point["vds"], point["vsb"])
                row["id_w_by_gm_id_error"] = float(by_gm_id["id"]) / op["id_w"] - 1
                row["vgs_by_gm_id"] = float(by_gm_id["vgs"])
            except LutError as error:
                row["note"] = f"no lookup by gm/ID: {error}"
        row["miss"] = abs(row["gm_id_error"]) > TOLERANCE or abs(row["id_w_error"]) > TOLERANCE
        rows.append(row)
    return rows


def worst(rows, column):
    """The row whose `column` is largest in magnitude, skipping rows without a value."""
    valued = [row for row in rows if np.isfinite(row[column])]
    if not valued:
        raise LutError(f"no point has a value of {column}")
    return max(valued, key=lambda row: abs(row[column]))


def describe(row):
    return (
        f"point {row['point']}: {row['device']} L={row['length']:g} W={row['finger_width']:g}x{row['fingers']} "
        f"VGS={row['vgs']:g} VDS={row['vds']:g} VSB={row['vsb']:g} {row['process']} {row['temp']:g} C"
    )


def write_report(rows, path):
    columns = [
        "point", "device", "length", "finger_width", "fingers", "vgs", "vds", "vsb", "process", "temp",
        "op_gm_id", "table_gm_id", "gm_id_error", "op_id_w", "table_id_w", "id_w_error",
        "id_w_by_gm_id_error", "vgs_by_gm_id", "cgg_error", "miss", "note",
    ]
    report.write_csv(rows, path, columns)


def summary(rows):
    lines = [f"lut check: {len(rows)} points, tolerance {TOLERANCE:.0%} on gm/ID and ID/W"]
    for column, label in (
        ("gm_id_error", "gm/ID at VGS"),
        ("id_w_error", "ID/W at VGS"),
        ("id_w_by_gm_id_error", "ID/W at the .op's gm/ID, above the gm/ID peak"),
        ("cgg_error", "cgg at VGS"),
    ):
        row = worst(rows, column)
        lines.append(f"  worst {label}: {row[column]:+.2%} ({describe(row)})")
    below = sum(row.get("note") == "below the gm/ID peak" for row in rows)
    lines.append(f"  {below} points lie below the gm/ID peak, where no lookup by gm/ID is made")
    for row in rows:
        if row.get("note", "").startswith("no lookup"):
            lines.append(f"  {describe(row)}: {row['note']}")
    misses = [row for row in rows if row["miss"]]
    lines.append(f"  {len(misses)} of {len(rows)} points miss {TOLERANCE:.0%} on gm/ID or ID/W")
    for row in misses:
        lines.append(f"    {describe(row)}: gm/ID {row['gm_id_error']:+.2%}, ID/W {row['id_w_error']:+.2%}")
    return "\n".join(lines), len(misses)


def run(count=POINTS, seed=SEED, cache=None, workers=None, report=None):
    cache = cache or lut.Cache()
    workers = workers or lut.default_workers()
    points = draw_points(count, seed, cache.sweep)
    measured = simulate(points, cache.folder / "check", workers)
    rows = compare(points, measured, cache)
    if report:
        write_report(rows, report)
    return rows

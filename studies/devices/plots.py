#!/usr/bin/env python3
"""Generator of doc/gm_id.png and doc/pelgrom.png; run as `.venv/bin/python studies/devices/plots.py [data/pelgrom.toml]`."""

import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from enatune import kit, lut

DATA = ROOT / "data" / "pelgrom.toml"
DOC = ROOT / "doc"
SIZE = (7.0, 3.2)
DPI = 100

# bias magnitudes and corner of the gm/ID curves
PROCESS = "tt"
TEMPERATURE = 27.0
FINGER_WIDTH = 1.0
VDS = 0.6
VSB = 0.0
# below 0.15 V gate-induced leakage bends the curves back
VGS = np.arange(0.15, 1.2 + 1e-9, 0.01)
SKIPPED_LENGTHS = (0.14, 0.15)

DEVICES = ((kit.NMOS, "NMOS", "tab:blue", "o"), (kit.PMOS, "PMOS", "tab:red", "s"))
DEVICE_KEYS = ("a_vt", "a_beta")
GEOMETRY_KEYS = ("w", "l", "sigma_vt", "sigma_beta", "fit_sigma_vt", "fit_sigma_beta")


def plot_gm_id(path, cache=None):
    cache = cache or lut.Cache()
    lengths = [length for length in cache.sweep.lengths if length not in SKIPPED_LENGTHS]
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(lengths)))
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)

    for axis, (device, label, _, _) in zip(axes, DEVICES):
        table = cache.table(device, PROCESS, TEMPERATURE)
        for length, colour in zip(lengths, colours):
            found = table.at_vgs(length, FINGER_WIDTH, VGS, VDS, VSB)
            axis.semilogx(found["id"], found["gm_id"], color=colour, linewidth=1.2, label=f"{length:g}")
        axis.set_title(f"{label}, {PROCESS} {TEMPERATURE:g} C, |VDS| = {VDS:g} V")
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(True, which="major", linewidth=0.4, alpha=0.5)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_ylim(bottom=0)
    axes[1].legend(title="L (um)", fontsize=7, title_fontsize=7, frameon=False)

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_pelgrom(path):
    """Coefficients and geometries per device as written by enatune/pelgrom.py; SystemExit when unusable."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SystemExit(f"plots: {path} does not exist; run `.venv/bin/python -m enatune pelgrom` to write it")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"plots: {path} cannot be read: {error}")

    for device, _, _, _ in DEVICES:
        table = data.get(device)
        if not isinstance(table, dict):
            raise SystemExit(f"plots: {path} has no [{device}] table")
        missing = [key for key in DEVICE_KEYS if key not in table]
        if missing:
            raise SystemExit(f"plots: {path}: [{device}] has no {', '.join(missing)}")
        if not table.get("geometry"):
            raise SystemExit(f"plots: {path} has no [[{device}.geometry]] rows")
        for number, row in enumerate(table["geometry"], 1):
            missing = [key for key in GEOMETRY_KEYS if key not in row]
            if missing:
                raise SystemExit(f"plots: {path}: geometry {number} of {device} has no {', '.join(missing)}")
    return data


def plot_pelgrom(data, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    panels = (
        (axes[0], "sigma_vt", "a_vt", "sigma VTH (mV)", "threshold"),
        (axes[1], "sigma_beta", "a_beta", "sigma beta (%)", "current factor"),
    )

    for device, label, colour, marker in DEVICES:
        rows = data[device]["geometry"]
        inverse_root_area = np.array([1.0 / np.sqrt(row["w"] * row["l"]) for row in rows])
        line = np.linspace(0.0, 1.05 * inverse_root_area.max(), 50)
        for axis, key, coefficient, _, _ in panels:
            measured = [row[key] for row in rows]
            fitted = [row[f"fit_{key}"] for row in rows]
            axis.plot(inverse_root_area, measured, linestyle="none", marker=marker, color=colour, markersize=5, label=f"{label} measured")
            axis.plot(inverse_root_area, fitted, linestyle="none", marker=marker, markerfacecolor="none", markeredgecolor=colour, markersize=9, label=f"{label} fit")
            axis.plot(line, data[device][coefficient] * line, linestyle="--", linewidth=0.8, color=colour, label=f"{label} area term")

    for axis, _, _, ylabel, title in panels:
        axis.set_title(f"{title}, one device")
        axis.set_xlabel("1/sqrt(W L) (1/um)")
        axis.set_ylabel(ylabel)
        axis.set_xlim(left=0)
        axis.set_ylim(bottom=0)
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[0].legend(fontsize=7, frameon=False)

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: plots.py [PELGROM_DATA]")
    data_path = Path(arguments[0]) if arguments else DATA

    plot_gm_id(DOC / "gm_id.png")
    print(f"plots: wrote {DOC / 'gm_id.png'}")

    data = read_pelgrom(data_path)
    plot_pelgrom(data, DOC / "pelgrom.png")
    print(f"plots: wrote {DOC / 'pelgrom.png'}")


if __name__ == "__main__":
    main(sys.argv[1:])

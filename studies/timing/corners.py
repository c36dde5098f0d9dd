"""Flip, clock-to-output and regeneration of each front-end form at the three gm/ID profiles and
the seven corners, on the schematic: the reference for the aperture equation over corners.

usage: python studies/timing/corners.py [--workers N] > runs/timing_corners.csv

Each form takes the profile's sizes of the groups that it has (the direct form keeps its
netlist's reference). At each corner the form's own flip is found first (enatune.bbpd_benches),
then the clock-to-output testbench runs with REF 5 ps either side of it. The regeneration
testbench measures the gates of a buffered pair, so it runs on the buffered form only. A
failed search or testbench leaves its figures empty and names the reason.
"""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "energy"))

from enatune import bbpd_benches, command, lut, offset, regen, spice, verify_bbpd  # noqa: E402
from enatune.equations import bbpd  # noqa: E402
from enatune.search import FlipError  # noqa: E402
from enatune.spice import SpiceError  # noqa: E402
import floor  # noqa: E402

RUNS = ROOT / "build" / "timing_corners"
FIELDS = ("form", "profile", "corner", "flip_ps", "clk_to_q_early_ps", "clk_to_q_late_ps", "tau_ps", "reason")


def profile_sizes(form, profile, cache):
    """The profile's sizes of the groups that the form has, at tt."""
    text = floor.FORMS[form].read_text()
    known = floor.parameters(text, str(floor.FORMS[form]))
    sizes = bbpd.size_profile(profile, ("tt", 27.0), cache=cache)
    return {name: value for name, value in sizes.items() if name in known}


def one(form, profile_name, sizes, corner):
    folder = RUNS / form / profile_name / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "bbpd.spice"
    netlist.write_text(floor.sized(floor.FORMS[form].read_text(), sizes, str(floor.FORMS[form])))
    where = bbpd_benches.settings(corner)
    row = {"form": form, "profile": profile_name, "corner": corner["name"]}
    stage = "flip"
    try:
        target = command.Target(netlist=netlist, folder=folder / "offset", corner=where, label=corner["name"], conditions=where)
        flip = floor.own_flip(target, form in floor.STATIC_REFERENCE)
        row["flip_ps"] = f"{flip:.3f}"
        stage = "clock to output"
        deck = spice.bench_deck(bbpd_benches.TCQ_BENCH, [netlist], defaults={"skew_centre": flip * 1e-12}, **where)
        tcq = bbpd_benches.clk_to_q(spice.run_deck(deck, folder / "tcq", "tcq", expect=("clk_to_q_ps",)))
        row["clk_to_q_early_ps"] = f"{tcq['clk_to_q_early_ps']:.2f}"
        row["clk_to_q_late_ps"] = f"{tcq['clk_to_q_late_ps']:.2f}"
        if form == "buffered":
            stage = "regeneration"
            target = command.Target(netlist=netlist, folder=folder / "regen", corner=where, label=corner["name"], conditions=where)
            taus, _ = regen.time_constants(target, window=bbpd_benches.regen_window(flip))
            row["tau_ps"] = f"{max(taus.values()) * 1e12:.2f}"
    except (FlipError, SpiceError) as error:
        row["reason"] = f"{stage}: {str(error).splitlines()[0]}"
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    cache = lut.Cache(progress=False)
    corners = verify_bbpd.corners()
    jobs = []
    for profile in verify_bbpd.load_profiles():
        for form in floor.FORMS:
            sizes = profile_sizes(form, profile, cache)
            for corner in corners.values():
                jobs.append((form, profile["name"], sizes, corner))
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(one, *zip(*jobs)))
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    print(f"# python studies/timing/corners.py on commit {commit}; schematic, the profiles' sizes at tt")
    writer = csv.DictWriter(sys.stdout, FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(row)


if __name__ == "__main__":
    main()

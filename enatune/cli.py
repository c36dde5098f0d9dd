"""The `enatune` command."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

from enatune import gatenet, kit, lut, lutcheck, pelgrom, pelgromcheck, pending, primitives, report, verify, verify_bbpd
from enatune.equations import EquationError
from enatune.lut import LutError
from enatune.netlist import NetlistError
from enatune.pelgrom import PelgromError
from enatune.primitives import PrimitiveError
from enatune.spice import SpiceError
from enatune.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build" / "reports"


def commit(excluded=()):
    """The checked-out commit, marked when the tree has changes outside the `excluded` folders."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        paths = ["--", "."] + [f":!{folder}" for folder in excluded] if excluded else []
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", *paths], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return head + (" with changes" if changed else "")


def header(path, command, tree=None):
    """Put a line naming the command and commit above a CSV report; `tree` is the commit as read
    before the command wrote anything, since a rewritten report would mark the tree as changed."""
    path = Path(path)
    path.write_text(f"# command: {command} on commit {tree or commit()}\n" + path.read_text())


def command_lut(arguments):
    cache = lut.Cache(workers=arguments.workers)
    start = time.time()
    decks = cache.build_all()
    print(f"lut: tables {cache.folder} ({cache.sweep.sweeps} DC sweeps in all; {decks} decks run now, {time.time() - start:.0f} s)")
    if not arguments.check:
        return 0
    rows = lutcheck.run(arguments.points, arguments.seed, cache=cache, workers=arguments.workers, report=arguments.report)
    header(arguments.report, f"enatune lut --check --points {arguments.points} --seed {arguments.seed}")
    text, misses = lutcheck.summary(rows)
    print(text)
    print(f"  report {arguments.report}")
    return pending.verdict("enatune:lut_check", misses)


def command_pelgrom(arguments):
    cache = lut.Cache(workers=arguments.workers)
    cache.build_all()
    if not arguments.check_only:
        results = pelgrom.run_fit(arguments.samples, arguments.seed, cache=cache, workers=arguments.workers)
        command = "enatune pelgrom" + (f" --samples {arguments.samples}" if arguments.samples != pelgrom.SAMPLES else "")
        pelgrom.write_data(arguments.data, results, command)
        for device, result in results.items():
            coefficients = result["coefficients"]
            print(
                f"pelgrom {device}: A_VT {coefficients['a_vt'] * 1e3:.3f} mV um, A_beta {coefficients['a_beta'] * 100:.3f} % um, "
                f"sigma_W {coefficients['sigma_w'] * 1e3:.2f} nm, sigma_L {coefficients['sigma_l'] * 1e3:.2f} nm"
            )
            for row in result["geometries"]:
                print(
                    f"  {row['geometry'].label:9s} sigma VTH {row['sigma_vt'] * 1e3:7.3f} mV (fit {row['fit_sigma_vt'] * 1e3:7.3f}), "
                    f"sigma beta {row['sigma_beta'] * 100:6.3f} % (fit {row['fit_sigma_beta'] * 100:6.3f}), correlation {row['correlation']:+.3f}"
                )
        print(f"  written to {arguments.data}")
    if not (arguments.check or arguments.check_only):
        return 0
    coefficients = pelgrom.read_data(arguments.data)
    rows = pelgromcheck.run(coefficients, arguments.samples, cache=cache, workers=arguments.workers)
    pelgromcheck.write_report(rows, arguments.report)
    mode = "--check-only" if arguments.check_only else "--check"
    data = arguments.data.resolve()
    shown = data.relative_to(ROOT) if data.is_relative_to(ROOT) else data
    header(arguments.report, f"enatune pelgrom {mode} --samples {arguments.samples} (coefficients of {shown})")
    text, misses = pelgromcheck.summary(rows)
    print(text)
    print(f"  report {arguments.report}")
    return pending.verdict("enatune:pelgrom_check", misses)


def command_detect(arguments):
    devices, roles = primitives.load(arguments.design)
    groups = primitives.detect(devices, roles)
    print(primitives.table(groups))
    return 0


def command_gatenet(arguments):
    return gatenet.run(arguments.netlist, pending_row="enatune:gatenet")


VERIFY_COLUMNS = ("metric", "unit", "profile", "equation", "simulation", "error_pct", "within")
LATIN_COLUMNS = ("size",) + tuple(f"{item.name}_{side}" for item in verify.METRICS for side in ("equation", "simulation"))
SUMMARY_COLUMNS = ("subset", "metric", "unit", "sizes", "mean", "sigma", "mae", "tolerance", "normalised_mean", "past_tolerance", "max_error_pct")


BBPD_COLUMNS = ("metric", "unit", "profile", "corner", "flip_ps", "equation", "simulation", "error_pct", "within")
BBPD_LATIN_COLUMNS = ("size", "flip_ps") + tuple(f"{item.name}_{side}" for item in verify_bbpd.METRICS for side in ("equation", "simulation"))
BBPD_SUMMARY_COLUMNS = ("metric", "unit", "sizes", "wrong_side", "mean", "sigma", "mae", "mean_pct", "sigma_pct", "mae_pct", "past_5pct", "max_error_pct")


def verdict_status(verdicts, block):
    """Print each metric's verdict and return the exit status, which a miss listed in
    signoff/pending as enatune:equations:BLOCK_METRIC leaves at 0."""
    status = 0
    for name, (passed, largest, where) in verdicts.items():
        if passed:
            print(f"{name}: within 5% at every profile (largest {largest:.2f}% at {where})")
        else:
            print(f"{name}: 5% missed, {largest:.2f}% at {where}")
        status |= pending.verdict(f"enatune:equations:{block}_{name}", 0 if passed else 1)
    return status


def command_verify(arguments):
    arguments.report = arguments.report or ROOT / "runs" / f"verify_{arguments.block}.csv"
    arguments.generalisation = arguments.generalisation or REPORTS / f"generalisation_{arguments.block}.csv"
    if arguments.block == "bbpd":
        return command_verify_bbpd(arguments)
    if arguments.block != "ota":
        print(f"enatune verify: block {arguments.block} has no equations yet; only ota and bbpd", file=sys.stderr)
        return 1
    names = None
    if arguments.metrics:
        names = [name.strip() for name in arguments.metrics.split(",") if name.strip()]
        for name in names:
            verify.metric(name)
    tree = commit()
    cache = lut.Cache(workers=arguments.workers, progress=False)
    command = "enatune verify ota" + (f" --metrics {arguments.metrics}" if arguments.metrics else "")
    command += f" --sizes {arguments.sizes} --seed {arguments.seed}"

    # the three profiles
    start = time.time()
    rows, verdicts = verify.verify_profiles(arguments.workers, cache=cache, names=names)
    report.write_csv(rows, arguments.report, VERIFY_COLUMNS)
    header(arguments.report, command, tree)
    print(f"{'metric':18s} {'profile':11s} {'equation':>12s} {'simulation':>12s} {'error %':>8s}")
    for row in rows:
        print(
            f"{row['metric']:18s} {row['profile']:11s} {row['equation']:12.5g} {row['simulation']:12.5g} "
            f"{row['error_pct']:8.2f}{'' if row['within'] == 'yes' else '  past 5%'}"
        )
    print(f"  report {arguments.report} ({time.time() - start:.0f} s)")

    status = verdict_status(verdicts, "ota")

    # generalisation
    if arguments.sizes:
        start = time.time()
        latin, table, drawn = verify.generalisation(arguments.sizes, arguments.seed, arguments.workers, cache=cache)
        report.write_csv(verify.by_size(latin), arguments.generalisation, LATIN_COLUMNS)
        header(arguments.generalisation, command + f" ({arguments.sizes} of {drawn} drawn sizes kept)", tree)
        summary_path = arguments.generalisation.with_name(arguments.generalisation.stem + "_summary.csv")
        report.write_csv(table, summary_path, SUMMARY_COLUMNS)
        header(summary_path, command, tree)
        print(f"generalisation on {arguments.sizes} Latin-hypercube sizes (of {drawn} drawn, seed {arguments.seed}):")
        print(f"{'sizes':13s} {'metric':18s} {'unit':5s} {'mean':>11s} {'sigma':>11s} {'MAE':>11s} {'past tol.':>9s}")
        for row in table:
            print(
                f"{row['subset']:13s} {row['metric']:18s} {row['unit']:5s} {row['mean']:11.4g} {row['sigma']:11.4g} "
                f"{row['mae']:11.4g} {row['past_tolerance']:4d}/{row['sizes']}"
            )
        print(f"  report {arguments.generalisation} and {summary_path} ({time.time() - start:.0f} s)")
        if arguments.plot:
            verify.box_plot(latin, arguments.plot, f"two-stage OTA, {arguments.sizes} Latin-hypercube sizes at tt, 27 C (seed {arguments.seed})")
            print(f"  plot {arguments.plot}")
    return status


def command_verify_bbpd(arguments):
    names = None
    if arguments.metrics:
        names = [name.strip() for name in arguments.metrics.split(",") if name.strip()]
        for name in names:
            verify_bbpd.metric(name)
    tree = commit()
    cache = lut.Cache(workers=arguments.workers, progress=False)
    command = "enatune verify bbpd" + (f" --metrics {arguments.metrics}" if arguments.metrics else "")
    command += f" --sizes {arguments.sizes} --seed {arguments.seed}"
    report_path = arguments.report

    # the three profiles
    start = time.time()
    rows, verdicts = verify_bbpd.verify_profiles(arguments.workers, cache=cache, names=names)
    report.write_csv(rows, report_path, BBPD_COLUMNS)
    header(report_path, command, tree)
    print(f"{'metric':18s} {'profile':11s} {'corner':8s} {'flip ps':>8s} {'equation':>10s} {'simulation':>10s} {'error %':>8s}")
    for row in rows:
        print(
            f"{row['metric']:18s} {row['profile']:11s} {row['corner']:8s} {row['flip_ps']:8.2f} {row['equation']:10.4g} "
            f"{row['simulation']:10.4g} {row['error_pct']:8.2f}{'' if row['within'] == 'yes' else '  past 5%'}"
        )
    print(f"  report {report_path} ({time.time() - start:.0f} s)")

    status = verdict_status(verdicts, "bbpd")

    # generalisation
    if arguments.sizes:
        start = time.time()
        generalisation = arguments.generalisation
        latin, table, drawn, left_out = verify_bbpd.generalisation(arguments.sizes, arguments.seed, arguments.workers, cache=cache)
        report.write_csv(verify_bbpd.by_size(latin), generalisation, BBPD_LATIN_COLUMNS)
        header(generalisation, command + f" ({arguments.sizes} kept of {len(left_out) + arguments.sizes} run, {drawn} drawn)", tree)
        summary_path = generalisation.with_name(generalisation.stem + "_summary.csv")
        report.write_csv(table, summary_path, BBPD_SUMMARY_COLUMNS)
        header(summary_path, command, tree)
        print(f"generalisation on {arguments.sizes} Latin-hypercube sizes at tt (seed {arguments.seed}); "
              f"{len(left_out)} sizes run before them gave no figure and were left out:")
        for index, reason in left_out:
            print(f"  size{index:04d}: {reason.splitlines()[0][:160]}")
        print(f"{'metric':18s} {'unit':5s} {'mean':>10s} {'sigma':>10s} {'MAE':>10s} {'MAE %':>7s} {'past 5%':>10s}")
        for row in table:
            print(
                f"{row['metric']:18s} {row['unit']:5s} {row['mean']:10.4g} {row['sigma']:10.4g} {row['mae']:10.4g} "
                f"{row['mae_pct']:7.2f} {row['past_5pct']:4d}/{row['sizes'] + row['wrong_side']}"
            )
        print(f"  report {generalisation} and {summary_path} ({time.time() - start:.0f} s)")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enatune", description="equation-based sizing on " + kit.KIT)
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("lut", help="build the gm/ID tables (cached in build/lut)")
    table.add_argument("--check", action="store_true", help="run the independent .op check")
    table.add_argument("--points", type=int, default=lutcheck.POINTS)
    table.add_argument("--seed", type=int, default=lutcheck.SEED)
    table.add_argument("--workers", type=int, default=None)
    table.add_argument("--report", type=Path, default=REPORTS / "lut_check.csv")
    table.set_defaults(handler=command_lut)

    mismatch = commands.add_parser("pelgrom", help="fit the Pelgrom coefficients into data/pelgrom.toml")
    mismatch.add_argument("--check", action="store_true", help="run the independent check after the fit")
    mismatch.add_argument("--check-only", action="store_true", help="check the coefficients in the data file")
    mismatch.add_argument("--samples", type=int, default=pelgrom.SAMPLES)
    mismatch.add_argument("--seed", type=int, default=1000)
    mismatch.add_argument("--data", type=Path, default=pelgrom.DATA)
    mismatch.add_argument("--workers", type=int, default=None)
    mismatch.add_argument("--report", type=Path, default=REPORTS / "pelgrom_check.csv")
    mismatch.set_defaults(handler=command_pelgrom)

    detection = commands.add_parser("detect", help="print the pairs, mirrors and matched groups of a design")
    detection.add_argument("design", type=Path, help="design folder with spec.toml, such as designs/bbpd")
    detection.set_defaults(handler=command_detect)

    mirror = commands.add_parser("gatenet", help="compare the mirrored gate nets of an extracted netlist")
    mirror.add_argument("netlist", type=Path, help="extracted netlist, such as build/extracted/bbpd.spice")
    mirror.set_defaults(handler=command_gatenet)

    check = commands.add_parser("verify", help="check each metric's equation against its testbench at three gm/ID profiles")
    check.add_argument("block", help="the block whose equations are checked (ota or bbpd)")
    check.add_argument("--metrics", default="", help="comma-separated metrics; all when left out")
    check.add_argument("--sizes", type=int, default=20, help="Latin-hypercube sizes for the generalisation (0 leaves it out)")
    check.add_argument("--seed", type=int, default=7)
    check.add_argument("--workers", type=int, default=lut.default_workers())
    check.add_argument("--report", type=Path, default=None, help="default runs/verify_BLOCK.csv")
    check.add_argument("--generalisation", type=Path, default=None, help="default build/reports/generalisation_BLOCK.csv")
    check.add_argument("--plot", type=Path, default=None, help="box plot of the normalised residuals")
    check.set_defaults(handler=command_verify)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (LutError, PelgromError, SpiceError, pending.PendingError, NetlistError, PrimitiveError, EquationError, VerifyError) as error:
        print(f"enatune {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

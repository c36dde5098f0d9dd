"""Benches that signoff runs as commands: a search in Python around a deck in signoff's form.

Under signoff, the corner, seed and netlist come from the SIGNOFF_* variables. Run by hand,
`python -m enatune.NAME NETLIST --corner ss_cold [--seed 3]` takes the corner from the locked
limits file and puts its runs under build/benches.
"""

import argparse
import fcntl
import hashlib
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from enatune import kit as kitfacts
from enatune import spice
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bbpd.limits.toml"


@dataclass
class Target:
    """Where a bench's runs go, and the netlist, corner and seed that they take."""

    netlist: Path
    folder: Path
    header: Path | None = None
    corner: dict = field(default_factory=dict)
    # the corner's name, process, temperature and supply, and the mismatch seed, which a header
    # from signoff holds but does not tell
    label: str = ""
    conditions: dict = field(default_factory=dict)
    seed: int | None = None
    runs: int = 0
    # figures of runs that several benches share, such as the settled internal reference
    shared: dict = field(default_factory=dict)

    def run(self, bench, params, expect=(), may_fail=()):
        """One run of `bench` with `params`, in a folder of its own; returns its figures."""
        self.runs += 1
        name = Path(bench).stem
        deck = spice.bench_deck(bench, [self.netlist], params=params, header=self.header, **self.corner)
        return spice.run_deck(deck, self.folder / f"{name}_{self.runs}", name=name, expect=expect, may_fail=may_fail)


def digest(*parts):
    """A short name for files and texts: each part a Path, whose bytes count, or a str."""
    hashed = hashlib.sha1()
    for part in parts:
        hashed.update(part.read_bytes() if isinstance(part, Path) else str(part).encode())
        hashed.update(b"\0")
    return hashed.hexdigest()[:16]


def circuit_text(netlist):
    """A netlist's text without its comment lines, which signoff fills with the bench's name."""
    lines = Path(netlist).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def header_text(target):
    """The model, corner and seed lines that `target`'s runs take."""
    if target.header is not None:
        return Path(target.header).read_text()
    return kitfacts.deck_header(**target.corner)


def once(path, compute):
    """The record at `path`, a dict; the first caller makes it with compute() under a lock, and the
    others, such as the benches of one corner that signoff runs side by side, wait and read it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                record = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise SpiceError(f"the record {path} cannot be read: {error}") from error
            if not isinstance(record, dict):
                raise SpiceError(f"the record {path} is not a table")
            return record
        record = compute()
        temporary = path.with_suffix(f".{os.getpid()}")
        temporary.write_text(json.dumps(record, indent=1) + "\n")
        temporary.replace(path)
        return record


def from_environment(environ):
    """The target that signoff sets up for a command bench, or None outside signoff."""
    if "SIGNOFF_HEADER" not in environ:
        return None
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise SpiceError(f"signoff set SIGNOFF_HEADER but not {', '.join(missing)}")

    # signoff sets all three; a bench that needs them refuses a target without them
    names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    given = [name for name in names if environ.get(name)]
    if given and len(given) < len(names):
        raise SpiceError(f"signoff set {', '.join(given)} but not the rest of {', '.join(names)}")
    try:
        conditions = {
            "process": environ["SIGNOFF_PROCESS"],
            "temp": float(environ["SIGNOFF_TEMP"]),
            "vdd": float(environ["SIGNOFF_VDD"]),
        } if given else {}
        seed = int(environ["SIGNOFF_SEED"]) if environ.get("SIGNOFF_SEED") else None
    except ValueError as error:
        raise SpiceError(f"signoff's corner settings cannot be read: {error}") from error
    return Target(
        netlist=Path(environ["SIGNOFF_NETLIST"]),
        folder=Path(environ["SIGNOFF_DIR"]),
        header=Path(environ["SIGNOFF_HEADER"]),
        label=environ.get("SIGNOFF_CORNER", ""),
        conditions=conditions,
        seed=seed,
    )


def from_arguments(name, argv):
    parser = argparse.ArgumentParser(prog=f"python -m enatune.{name}")
    parser.add_argument("netlist", type=Path, help="netlist that holds the cell (schematic or build/extracted)")
    parser.add_argument("--corner", default="tt", help="corner of the locked limits file")
    parser.add_argument("--seed", type=int, help="mismatch sample; none runs the nominal models")
    arguments = parser.parse_args(argv)

    corners = {corner["name"]: corner for corner in spice.corners(LIMITS)}
    if arguments.corner not in corners:
        raise SpiceError(f"corner {arguments.corner} is not one of {', '.join(corners)}")
    corner = corners[arguments.corner]
    settings = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    label = arguments.corner
    if arguments.seed is not None:
        settings.update(seed=arguments.seed, mismatch=True)
        label += f"_seed{arguments.seed}"

    # netlists of one name (the schematic and the extracted bbpd) must not share a folder
    netlist = arguments.netlist.resolve()
    key = hashlib.sha1(str(netlist).encode()).hexdigest()[:8]
    folder = ROOT / "build" / "benches" / name / f"{netlist.stem}_{key}_{label}"
    conditions = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    return Target(netlist=netlist, folder=folder, corner=settings, label=arguments.corner, conditions=conditions,
                  seed=arguments.seed)


def main(name, measure, argv=None, environ=None):
    """Run `measure(target)`, which returns (figure, value) pairs, and print them as figures.

    A failed run, search or reading exits with status 1 and prints no figure.
    """
    environ = os.environ if environ is None else environ
    try:
        target = from_environment(environ) or from_arguments(name, sys.argv[1:] if argv is None else argv)
        figures = measure(target)
    except SpiceError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0

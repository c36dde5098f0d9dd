"""Mirror check of the pair gate nets and their buffer chains on an extracted netlist."""

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from enatune import pending
from enatune.netlist import NetlistError, logical_lines, split_assignments, value

BUDGET_PS = 0.1
AGGRESSOR = "CLK"


@dataclass(frozen=True)
class Pair:
    left: str
    right: str
    sensitivity: float

    @property
    def label(self):
        return f"{self.left}/{self.right}"

    def bound(self, budget_ps=BUDGET_PS):
        return budget_ps / self.sensitivity


# skew in ps per fF added on one side, schematic two-chain testbench at ss_hot
TABLE = (
    Pair("REFG", "VREF", 2.84),  # pair gates, 2.18 at tt
    Pair("REFB", "CLKB", 7.0),  # chain internal nets, 5.09 at tt
)



@dataclass
class Capacitances:
    nets: set
    totals: dict
    couplings: dict

    def total(self, net):
        return self.totals.get(net.lower(), 0.0)

    def between(self, first, second):
        return self.couplings.get(frozenset((first.lower(), second.lower())), 0.0)


@dataclass(frozen=True)
class Row:
    pair: str
    quantity: str
    left: float
    right: float
    bound: float

    @property
    def difference(self):
        return self.left - self.right

    @property
    def passed(self):
        return abs(self.difference) <= self.bound


def net_of(node):
    """The net of an extracted node, in lower case: with wire resistance a net is split into NET__* pieces."""
    return node.split("__", 1)[0].lower()


def farads(text, where):
    """A capacitor's value; an expression, a parameter or a negative value is refused."""
    if text.startswith("{") or text.startswith("-"):
        raise NetlistError(f"{where}: cannot read capacitance {text!r}")
    try:
        capacitance = value(text, {}, where)
    except NetlistError:
        raise NetlistError(f"{where}: cannot read capacitance {text!r}") from None
    if not math.isfinite(capacitance) or capacitance < 0:
        raise NetlistError(f"{where}: cannot read capacitance {text!r}")
    return capacitance


def read_capacitors(path):
    """Wiring capacitance of an extracted netlist, in farads, by net and by pair of nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"extracted netlist {path} cannot be read: {error}") from error

    nodes = set()
    totals = defaultdict(float)
    couplings = defaultdict(float)
    subcircuits = 0
    capacitors = 0
    for number, line in logical_lines(text, str(path)):
        where = f"{path}:{number}"
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise NetlistError(f"{where}: second .subckt, only a flat extraction is read")
            positional, _ = split_assignments(tokens[1:], str(path), number)
            nodes.update(positional[1:])
        elif card in (".ends", ".end"):
            continue
        elif card.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: cannot read capacitor {line!r}")
            value = farads(tokens[3], where)
            nodes.update(tokens[1:3])
            capacitors += 1
            first, second = net_of(tokens[1]), net_of(tokens[2])
            if first != second:
                totals[first] += value
                totals[second] += value
                couplings[frozenset((first, second))] += value
        elif card.startswith("r"):
            if len(tokens) < 4:
                raise NetlistError(f"{where}: cannot read resistor {line!r}")
            nodes.update(tokens[1:3])
        elif card.startswith("x"):
            positional, _ = split_assignments(tokens[1:], str(path), number)
            if len(positional) < 2:
                raise NetlistError(f"{where}: device {tokens[0]} has no nodes or no model")
            nodes.update(positional[:-1])
        else:
            raise NetlistError(f"{where}: {tokens[0]} is not read here: {line!r}")

    # a netlist without parasitics would compare zeros and pass
    if not capacitors:
        raise NetlistError(f"{path}: no capacitor, extract with parasitics")
    return Capacitances({net_of(node) for node in nodes}, dict(totals), dict(couplings))


def compare(path, pairs=TABLE, budget_ps=BUDGET_PS):
    capacitances = read_capacitors(path)

    needed = [name for pair in pairs for name in (pair.left, pair.right)] + [AGGRESSOR]
    missing = [name for name in dict.fromkeys(needed) if name.lower() not in capacitances.nets]
    if missing:
        raise NetlistError(f"{path}: no node of {'net' if len(missing) == 1 else 'nets'} {', '.join(missing)}")
    bare = [name for pair in pairs for name in (pair.left, pair.right) if not capacitances.total(name)]
    if bare:
        raise NetlistError(f"{path}: no wiring capacitance on {'net' if len(bare) == 1 else 'nets'} {', '.join(bare)}")

    rows = []
    for pair in pairs:
        bound = pair.bound(budget_ps)
        rows.append(Row(pair.label, "total", capacitances.total(pair.left) * 1e15, capacitances.total(pair.right) * 1e15, bound))
        rows.append(
            Row(
                pair.label,
                f"to {AGGRESSOR}",
                capacitances.between(pair.left, AGGRESSOR) * 1e15,
                capacitances.between(pair.right, AGGRESSOR) * 1e15,
                bound,
            )
        )
    return rows


def table(rows):
    lines = [f"{'pair':10s} {'quantity':8s} {'left fF':>9s} {'right fF':>9s} {'diff fF':>9s} {'bound fF':>9s}  result"]
    for row in rows:
        lines.append(
            f"{row.pair:10s} {row.quantity:8s} {row.left:9.4f} {row.right:9.4f} {row.difference:+9.4f} {row.bound:9.4f}  "
            + ("pass" if row.passed else "FAIL")
        )
    return "\n".join(lines)


def run(path, budget_ps=BUDGET_PS, pending_row=None, pending_path=None):
    """Exit status of the check; with `pending_row`, a miss passes only while that row is listed."""
    try:
        rows = compare(path, budget_ps=budget_ps)
    except NetlistError as error:
        print(f"gatenet: cannot run: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    failed = sum(not row.passed for row in rows)
    print(f"gatenet: {failed} of {len(rows)} rows over the bound ({budget_ps:g} ps per pair)")
    if pending_row is not None:
        return pending.verdict(pending_row, failed, pending_path or pending.PENDING)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enatune.gatenet", description="compare the mirrored gate nets")
    parser.add_argument("netlist", type=Path, help="extracted netlist, such as build/extracted/bbpd.spice")
    arguments = parser.parse_args(argv)
    return run(arguments.netlist)


if __name__ == "__main__":
    sys.exit(main())

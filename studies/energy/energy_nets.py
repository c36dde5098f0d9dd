"""Capacitance, swing and activity of every signal net of the extracted BBPD, and the energy
per decision that they account for against the energy testbench."""

import argparse
import csv
import re
import resource
import sys
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from enatune import gatenet, kit, spice
from enatune.cli import commit, header
from enatune.netlist import NetlistError, logical_lines, split_assignments

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "energy.sp"
EXTRACTED = ROOT / "build" / "extracted" / "bbpd.spice"
FOLDER = ROOT / "build" / "energy_nets"
REPORT = ROOT / "runs" / "bbpd_energy_nets.csv"
WIRING = ROOT / "data" / "bbpd_wiring.toml"
CELL = "bbpd"
VDD = 1.2
CORNER = {"process": "tt", "temp": 27, "vdd": VDD}
RAW = "energy_nets.raw"

NETS = (
    "REF", "CLK", "CLKR", "REFB", "REFG", "CLKB", "VREF", "TAIL", "P", "Q",
    "OP", "ON", "SET", "RESET", "SETB", "RESETB", "EARLY", "LATE", "SA", "SB",
)
PORTS = {"REF", "CLK", "EARLY", "LATE"}
GROUND = {"VSS", "0", "GND"}
SUPPLIES = {"VDD"}

# CLK and CLKR are charged by the clock source, which the clock row counts as measured, and REF
# by the testbench's reference source, which the testbench does not count
CHARGED_BY = {"CLK": "clock", "CLKR": "clock", "REF": "reference"}

STAGES = {
    "REF buffer": ("REF", "REFB", "REFG"),
    "CLK buffer": ("CLKR", "CLKB", "VREF"),
    "latch": ("TAIL", "P", "Q", "OP", "ON"),
    "reset": ("CLK",),
    "output inverters": ("SET", "RESET", "SETB", "RESETB"),
    "SR latch and loads": ("EARLY", "LATE", "SA", "SB", "CEARLY", "CLATE"),
}

# PSP operating-point capacitances seen at each terminal
TERMINAL_CAPS = {
    "drain": ("cdd", "cgdol", "cjd"),
    "gate": ("cgg", "cgsol", "cgdol"),
    "source": ("css", "cgsol", "cjs"),
}

# waveform reading on a 1 ps grid. The 2nd and 98th percentiles bound the waveform, but OP, ON,
# P, Q and the buffer outputs are bootstrapped up to 0.17 V past the rails by the clock edges for
# long enough to set those percentiles, and that charge comes from the clock, not from VDD. Each
# plateau is therefore the level where the net dwells longest on its side of the middle (the
# median of its fullest 10 mV bin). A rise is counted once the net has passed the middle by a
# tenth of its swing on both sides, so that ringing at the middle is not counted twice.
BOUNDS = (2.0, 98.0)
BIN = 0.01
STEP = 1e-12
BAND = 0.1

COLUMNS = (
    "net", "wiring_ff", "coupling_ff", "device_gate_ff", "device_drain_ff", "device_ff",
    "swing_v", "transitions_per_decision", "energy_fj", "share_pct", "charged_by",
)


class EnergyNetsError(ValueError):
    """An input that the study cannot read, or a figure it cannot make."""


@dataclass
class Extraction:
    ground: dict
    supply: dict
    coupling: dict
    terminals: dict
    devices: list
    nodes: dict

    def wiring(self, net):
        return self.ground[net] + self.supply[net]

    def coupled(self, net):
        return sum(self.coupling[net].values())


@dataclass(frozen=True)
class Waveform:
    low: float
    high: float
    rising: int
    bottom: float
    top: float

    @property
    def swing(self):
        return self.high - self.low

    @property
    def span(self):
        return self.top - self.bottom


def upper_net(node):
    return gatenet.net_of(node).upper()


def read_extracted(path, nets=NETS):
    """Wiring capacitance in farads by net (to VSS, to VDD, to each other net), the device
    terminals on each net, and the MOS devices with their drain, gate and source nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EnergyNetsError(f"extracted netlist {path} cannot be read: {error}") from error

    wanted = set(nets)
    ground = defaultdict(float)
    supply = defaultdict(float)
    coupling = defaultdict(lambda: defaultdict(float))
    terminals = defaultdict(int)
    nodes = defaultdict(set)
    devices = []
    inside = False
    cells = 0
    capacitors = 0
    for number, line in logical_lines(text, str(path)):
        where = f"{path}:{number}"
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            cells += 1
            if cells > 1 or len(tokens) < 2:
                raise EnergyNetsError(f"{where}: only one flat subcircuit is read: {line!r}")
            inside = tokens[1] == CELL
            continue
        if card in (".ends", ".end"):
            inside = False
            continue
        if not inside:
            raise EnergyNetsError(f"{where}: line outside the {CELL} subcircuit: {line!r}")

        if card.startswith("c"):
            if len(tokens) != 4:
                raise EnergyNetsError(f"{where}: cannot read capacitor {line!r}")
            try:
                farads = gatenet.farads(tokens[3], where)
            except NetlistError as error:
                raise EnergyNetsError(str(error)) from None
            capacitors += 1
            first, second = upper_net(tokens[1]), upper_net(tokens[2])
            for node in tokens[1:3]:
                nodes[upper_net(node)].add(node)
            if first == second:
                continue
            for net, other in ((first, second), (second, first)):
                if net not in wanted:
                    continue
                if other in GROUND:
                    ground[net] += farads
                elif other in SUPPLIES:
                    supply[net] += farads
                else:
                    coupling[net][other] += farads
        elif card.startswith("r"):
            if len(tokens) < 4:
                raise EnergyNetsError(f"{where}: cannot read resistor {line!r}")
            for node in tokens[1:3]:
                nodes[upper_net(node)].add(node)
        elif card.startswith("x"):
            try:
                positional, _ = split_assignments(tokens[1:], str(path), number)
            except NetlistError as error:
                raise EnergyNetsError(str(error)) from None
            model = positional[-1] if positional else ""
            if model in kit.DEVICES and len(positional) == 5:
                drain, gate, source = positional[:3]
                connected = {"drain": upper_net(drain), "gate": upper_net(gate), "source": upper_net(source)}
                devices.append((tokens[0].lower(), model, connected))
                pins = (drain, gate, source)
            elif model == kit.RESISTOR and len(positional) == 4:
                pins = positional[:2]
            else:
                raise EnergyNetsError(f"{where}: cannot read device {line!r}")
            for node in pins:
                nodes[upper_net(node)].add(node)
                terminals[upper_net(node)] += 1
        else:
            raise EnergyNetsError(f"{where}: {tokens[0]} is not read here: {line!r}")

    if not cells:
        raise EnergyNetsError(f"{path} holds no subcircuit {CELL}")
    if not capacitors:
        raise EnergyNetsError(f"{path}: no capacitor, extract with parasitics")
    missing = [net for net in nets if net not in nodes]
    if missing:
        raise EnergyNetsError(f"{path}: no node of {'net' if len(missing) == 1 else 'nets'} {', '.join(missing)}")
    bare = [net for net in nets if not terminals[net]]
    if bare:
        raise EnergyNetsError(f"{path}: no device on {'net' if len(bare) == 1 else 'nets'} {', '.join(bare)}")
    unlisted = sorted(net for net in terminals if net not in wanted | GROUND | SUPPLIES)
    if unlisted:
        raise EnergyNetsError(f"{path}: devices on {', '.join(unlisted)}, which the net list leaves out")

    return Extraction(
        {net: ground[net] for net in nets},
        {net: supply[net] for net in nets},
        {net: dict(coupling[net]) for net in nets},
        {net: terminals[net] for net in nets},
        devices,
        {net: sorted(found) for net, found in nodes.items()},
    )


# device capacitance

def capacitance_terms(devices, net):
    """ngspice vectors of the gate part and of the drain and source part of a net's capacitance."""
    gate, drain = [], []
    for instance, model, connected in devices:
        for terminal, name in connected.items():
            if name == net:
                terms = [f"@n.xdut.{instance}.n{model}[{cap}]" for cap in TERMINAL_CAPS[terminal]]
                (gate if terminal == "gate" else drain).extend(terms)
    return gate, drain


def capacitance_deck(netlist, devices, nets):
    """An .op deck that prints each net's gate and drain capacitance in fF, in reset (CLK low)
    and in evaluation (CLK high), with REF low."""
    lets = []
    for net in nets:
        for part, terms in zip(("g", "d"), capacitance_terms(devices, net)):
            name = f"{part}_{net.lower()}"
            lets.append(f"let {name} = ({' + '.join(terms) or '0'}) * 1e15")
            lets.append(f"print {name}")
    lets = "\n".join(lets)
    return f"""bbpd device capacitance per net
{kit.deck_header(**CORNER)}.include {Path(netlist).resolve()}
.param clk_level=0
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCLK clk 0 {{clk_level}}
VREFIN ref 0 0
XDUT clk ref early late vdd vss {CELL}
.control
set num_threads=1
op
{lets}
alterparam clk_level={VDD}
reset
op
{lets}
.endc
.end
"""


def device_capacitance(figures, nets):
    """{net: (gate in reset, gate in evaluation, drain in reset, drain in evaluation)} in fF."""
    found = {}
    for net in nets:
        values = []
        for part in ("g", "d"):
            printed = figures.get(f"{part}_{net.lower()}", [])
            if len(printed) != 2:
                raise EnergyNetsError(f"capacitance {part}_{net.lower()} was printed {len(printed)} times, not once in each state")
            values += printed
        found[net] = (values[0], values[1], values[2], values[3])
    return found


# transient

def counted_window(bench_text):
    """Start and end of the bench's counted cycles, and their number."""
    numbers = {}
    for name in ("first", "last"):
        match = re.search(rf"^\s*let\s+{name}\s*=\s*(\d+)\s*$", bench_text, re.MULTILINE)
        if match is None:
            raise EnergyNetsError(f"the energy testbench sets no `let {name} = N`")
        numbers[name] = int(match.group(1))
    if not re.search(r"^\s*let\s+window_start\s*=\s*\(first - 1\) \* 1e-9 \+ 0\.9e-9\s*$", bench_text, re.MULTILINE):
        raise EnergyNetsError("the energy testbench's window_start is not (first - 1) * 1e-9 + 0.9e-9")
    cycles = numbers["last"] - numbers["first"] + 1
    if cycles < 1:
        raise EnergyNetsError(f"the energy testbench counts {cycles} cycles")
    start = (numbers["first"] - 1) * 1e-9 + 0.9e-9
    return start, start + cycles * 1e-9, cycles


def waveform_deck(bench_text):
    """The bench deck with the waveforms of its last transient written to a raw file."""
    lines = bench_text.splitlines()
    runs = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s", line)]
    if not runs:
        raise EnergyNetsError("the energy testbench runs no transient")
    lines[runs[-1] + 1:runs[-1] + 1] = ["set filetype=binary", f"write {RAW}"]
    return "\n".join(lines) + "\n"


def read_waveform(times, values, start, end, step=STEP, band=BAND):
    """Low and high plateau of a waveform over [start, end] and its rising transitions there."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise EnergyNetsError(f"a waveform needs two equal columns of at least two points, not {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise EnergyNetsError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(times) < 0):
        raise EnergyNetsError("a waveform's time runs backwards")
    if not start < end or start < times[0] or end > times[-1]:
        raise EnergyNetsError(f"the waveform from {times[0]:g} to {times[-1]:g} s does not cover {start:g} to {end:g} s")

    grid = np.linspace(start, end, int(round((end - start) / step)) + 1)
    wave = np.interp(grid, times, values)
    bottom, top = np.percentile(wave, BOUNDS)
    middle = 0.5 * (bottom + top)
    low = dwell_level(wave[wave <= middle])
    high = dwell_level(wave[wave > middle])
    middle = 0.5 * (low + high)
    margin = band * (high - low)
    rising = 0
    above = wave[0] > middle
    for level in wave:
        if above and level < middle - margin:
            above = False
        elif not above and level > middle + margin:
            above = True
            rising += 1
    return Waveform(float(low), float(high), rising, float(bottom), float(top))


def dwell_level(wave, width=BIN):
    """Median of the samples in the fullest bin of a histogram; a tie goes to the lower bin."""
    if wave.size == 0:
        raise EnergyNetsError("a waveform has no samples on one side of its middle")
    bins = np.floor(wave / width).astype(int)
    numbers, counts = np.unique(bins, return_counts=True)
    fullest = numbers[np.argmax(counts)]
    return float(np.median(wave[bins == fullest]))


def probe_node(extraction, net):
    """The node whose waveform stands for a net: the port itself, or a device terminal piece."""
    if net in PORTS:
        return net.lower()
    pieces = [node for node in extraction.nodes[net] if node.lower() != net.lower()]
    return f"xdut.{(pieces or extraction.nodes[net])[0].lower()}"


def bench_loads(bench_text):
    """The testbench's own capacitors on EARLY and LATE, in fF by instance name."""
    loads = {}
    for line in bench_text.splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].upper().startswith("C") and tokens[1].upper() in ("EARLY", "LATE") and tokens[2] == "0":
            try:
                loads[tokens[0].upper()] = (tokens[1].upper(), gatenet.farads(tokens[3], "energy testbench") * 1e15)
            except NetlistError as error:
                raise EnergyNetsError(str(error)) from None
    if sorted(net for net, _ in loads.values()) != ["EARLY", "LATE"]:
        raise EnergyNetsError(f"the energy testbench loads EARLY and LATE with {sorted(loads) or 'nothing'}, not one capacitor each")
    return loads


# energy

def net_energy(capacitance_ff, swing, vdd, per_decision):
    """fJ per decision drawn from the supply to charge a net."""
    return capacitance_ff * swing * vdd * per_decision


def ranked(values):
    """(name, value) from the largest value down; equal values in name order."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))


def stage_sums(energies, stages=STAGES):
    sums = {}
    for stage, members in stages.items():
        unknown = [name for name in members if name not in energies]
        if unknown:
            raise EnergyNetsError(f"stage {stage}: no energy for {', '.join(unknown)}")
        sums[stage] = sum(energies[name] for name in members)
    return sums


def fit_wiring(wiring_ff, terminals):
    """Wiring = a + b * device terminals by least squares, with the leave-one-out error of that
    line and of a constant (the mean of the other nets)."""
    nets = sorted(wiring_ff)
    if len(nets) < 3:
        raise EnergyNetsError(f"a line through {len(nets)} nets leaves no residual")
    missing = [net for net in nets if net not in terminals]
    if missing:
        raise EnergyNetsError(f"no terminal count for {', '.join(missing)}")
    counts = np.array([terminals[net] for net in nets], dtype=float)
    values = np.array([wiring_ff[net] for net in nets], dtype=float)
    if np.ptp(counts) == 0:
        raise EnergyNetsError("every net has the same number of terminals, so no slope can be fitted")

    slope, intercept = np.polyfit(counts, values, 1)
    residuals = values - (intercept + slope * counts)
    total = np.sum((values - values.mean()) ** 2)
    line_errors, mean_errors = [], []
    for index in range(len(nets)):
        keep = np.arange(len(nets)) != index
        if np.ptp(counts[keep]) == 0:
            raise EnergyNetsError(f"without {nets[index]} every net has the same number of terminals")
        b, a = np.polyfit(counts[keep], values[keep], 1)
        line_errors.append(values[index] - (a + b * counts[index]))
        mean_errors.append(values[index] - values[keep].mean())
    return {
        "a_ff": float(intercept),
        "b_ff": float(slope),
        "r2": float(1 - np.sum(residuals**2) / total) if total else 1.0,
        "rms_ff": float(np.sqrt(np.mean(residuals**2))),
        "loo_rms_ff": float(np.sqrt(np.mean(np.square(line_errors)))),
        "loo_mean_rms_ff": float(np.sqrt(np.mean(np.square(mean_errors)))),
        "largest_residual": max(zip(nets, residuals), key=lambda item: (abs(item[1]), item[0])),
    }


# study

def measure(netlist, folder, workers):
    extraction = read_extracted(netlist)
    bench_text = spice.bench_deck(BENCH, [netlist], **CORNER)
    start, end, cycles = counted_window(bench_text)
    loads = bench_loads(bench_text)

    jobs = [
        ("capacitance", capacitance_deck(netlist, extraction.devices, NETS), tuple(f"{part}_{net.lower()}" for net in NETS for part in "gd")),
        ("energy", waveform_deck(bench_text), ("decision_errors", "energy_fj", "clock_energy_fj")),
    ]
    capacitance_figures, bench_figures = spice.run_parallel(jobs, folder, workers)
    if bench_figures["decision_errors"] != [0.0]:
        raise EnergyNetsError(f"the energy testbench made {bench_figures['decision_errors']} decision errors")

    probes = {net: probe_node(extraction, net) for net in NETS}
    vectors = spice.read_raw(Path(folder) / "energy" / RAW, ["time"] + [f"v({node})" for node in probes.values()])
    waveforms = {net: read_waveform(vectors["time"], vectors[f"v({node})"], start, end) for net, node in probes.items()}
    return extraction, device_capacitance(capacitance_figures, NETS), waveforms, loads, cycles, bench_figures, probes


def equation_terms(wiring_ff, corner=CORNER):
    """Energy per decision (fJ) of the energy equation's terms beyond the net charge, for the
    signed-off sizes with the extracted wiring: the stages' short-circuit terms, the losing latch
    node's dip, the clock's feed-through and the leakage."""
    from enatune.equations import bbpd

    wiring = {net.lower(): value * 1e-15 for net, value in wiring_ff.items()}
    op = bbpd.operating_point(bbpd.netlist_sizes(bbpd.NETLIST), (corner["process"], float(corner["temp"])), vdd=corner["vdd"], wiring=wiring)
    terms = {f"short circuit {name}": float(value) * 1e15 for name, value in bbpd.short_circuit_energies(op).items()}
    for name, value in bbpd.net_energies(op).items():
        if name.endswith(("_dip", "_feedthrough")) or name == "leakage":
            terms[name.replace("_", " ")] = float(value) * 1e15
    return terms


def rows_of(extraction, devices, waveforms, loads, cycles, clock_fj, terms=None):
    rows = []
    for net in NETS:
        gate = 0.5 * (devices[net][0] + devices[net][1])
        drain = 0.5 * (devices[net][2] + devices[net][3])
        wiring = extraction.wiring(net) * 1e15
        coupling = extraction.coupled(net) * 1e15
        waveform = waveforms[net]
        per_decision = waveform.rising / cycles
        rows.append({
            "net": net, "wiring_ff": wiring, "coupling_ff": coupling,
            "device_gate_ff": gate, "device_drain_ff": drain, "device_ff": gate + drain,
            "swing_v": waveform.swing, "transitions_per_decision": per_decision,
            "energy_fj": net_energy(wiring + coupling + gate + drain, waveform.swing, VDD, per_decision),
            "span_fj": net_energy(wiring + coupling + gate + drain, waveform.span, VDD, per_decision),
            "charged_by": CHARGED_BY.get(net, "vdd"),
        })
    for name, (net, farads) in sorted(loads.items()):
        waveform = waveforms[net]
        per_decision = waveform.rising / cycles
        rows.append({
            "net": name, "device_ff": farads, "swing_v": waveform.swing, "transitions_per_decision": per_decision,
            "energy_fj": net_energy(farads, waveform.swing, VDD, per_decision),
            "span_fj": net_energy(farads, waveform.span, VDD, per_decision), "charged_by": "vdd",
        })
    rows.append({"net": "clock", "energy_fj": clock_fj, "charged_by": "clock"})
    net_total = sum(row["energy_fj"] for row in rows if row["net"] == "clock" or row["charged_by"] == "vdd")
    rows.append({"net": "net charge", "energy_fj": net_total, "charged_by": "sum"})
    for name, value in (terms or {}).items():
        rows.append({"net": name, "energy_fj": value, "charged_by": "equation"})
    counted = [row for row in rows if row["net"] == "clock" or row["charged_by"] in ("vdd", "equation")]
    total = sum(row["energy_fj"] for row in counted)
    for row in counted:
        row["share_pct"] = 100 * row["energy_fj"] / total
    rows.append({"net": "total", "energy_fj": total, "share_pct": 100.0})
    return rows


def write_report(rows, bench_fj, path, command, tree):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        for row in rows + [{"net": "energy_fj", "energy_fj": bench_fj, "charged_by": "testbench"}]:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    header(path, command, tree)


def write_wiring(extraction, fit, path, command, tree):
    lines = [
        f"# generated by: {command} on commit {tree}",
        "# wiring capacitance per net of the extracted bbpd in fF, summed over the net's pieces:",
        "# ground is to VSS and VDD, coupling to every other net, total is their sum",
        "",
        "[total]",
    ]
    parts = {
        "total": {net: (extraction.wiring(net) + extraction.coupled(net)) * 1e15 for net in NETS},
        "ground": {net: extraction.wiring(net) * 1e15 for net in NETS},
        "coupling": {net: extraction.coupled(net) * 1e15 for net in NETS},
    }
    for index, (name, values) in enumerate(parts.items()):
        if index:
            lines += ["", f"[{name}]"]
        lines += [f"{net} = {value:.4f}" for net, value in values.items()]
    lines += ["", "# device terminals (drain, gate, source, resistor ends) on each net", "[terminals]"]
    lines += [f"{net} = {extraction.terminals[net]}" for net in NETS]
    lines += [
        "",
        "# total = a + b * terminals over the nets above",
        "[fit]",
        f"a = {fit['a_ff']:.4f}",
        f"b = {fit['b_ff']:.4f}",
        f"r2 = {fit['r2']:.3f}",
        f"rms = {fit['rms_ff']:.4f}",
        f"leave_one_out_rms = {fit['loo_rms_ff']:.4f}",
        f"leave_one_out_rms_of_mean = {fit['loo_mean_rms_ff']:.4f}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/energy/energy_nets.py", description=__doc__)
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--wiring", type=Path, default=WIRING)
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2, 3))
    arguments = parser.parse_args(argv)
    tree = commit()
    command = "python studies/energy/energy_nets.py" + "".join(f" {word}" for word in (argv if argv is not None else sys.argv[1:]))
    wall = time.time()

    try:
        extraction, devices, waveforms, loads, cycles, bench, probes = measure(arguments.netlist, arguments.folder, arguments.workers)
    except (EnergyNetsError, spice.SpiceError) as error:
        print(f"energy_nets: cannot run: {error}", file=sys.stderr)
        return 2
    bench_fj = bench["energy_fj"][0]
    clock_fj = bench["clock_energy_fj"][0]
    wiring_ff = {net: (extraction.wiring(net) + extraction.coupled(net)) * 1e15 for net in NETS}
    rows = rows_of(extraction, devices, waveforms, loads, cycles, clock_fj, equation_terms(wiring_ff))
    total = rows[-1]["energy_fj"]
    net_total = next(row["energy_fj"] for row in rows if row["net"] == "net charge")
    fit = fit_wiring(wiring_ff, extraction.terminals)

    write_report(rows, bench_fj, arguments.report, command, tree)
    write_wiring(extraction, fit, arguments.wiring, command, tree)

    # table
    print(f"{'net':8s} {'wire fF':>8s} {'coupl fF':>8s} {'gate fF':>8s} {'drain fF':>8s} {'swing V':>8s} {'per dec':>8s} {'fJ':>7s} {'share':>6s}  charged by")
    for row in rows:
        cells = [row.get(key) for key in COLUMNS[1:10]]
        shown = [f"{value:8.3f}" if isinstance(value, float) else f"{'':8s}" for value in cells[:4] + cells[5:7]]
        energy = f"{row['energy_fj']:7.2f}"
        share = f"{row['share_pct']:5.1f}%" if "share_pct" in row else ""
        print(f"{row['net']:8s} {' '.join(shown)} {energy} {share:>6s}  {row.get('charged_by', '')}")
    print(f"net charge {net_total:.1f} fJ against energy_fj {bench_fj:.1f} fJ of the testbench, {bench_fj - net_total:+.1f} fJ "
          f"({100 * (bench_fj - net_total) / bench_fj:.1f}%) not accounted for by C * swing * VDD")
    print(f"with the energy equation's terms beyond the net charge {total:.1f} fJ, {100 * (total - bench_fj) / bench_fj:+.1f}% "
          f"against the testbench")
    span_fj = clock_fj + sum(row["span_fj"] for row in rows if row.get("charged_by") == "vdd")
    print(f"with the 2nd to 98th percentile span as the swing the sum would be {span_fj:.1f} fJ")
    clock_nets = sum(row["energy_fj"] for row in rows if row["net"] in ("CLK", "CLKR"))
    print(f"clock: CLK and CLKR give {clock_nets:.1f} fJ as C * swing * VDD, the testbench's clock_energy_fj {clock_fj:.1f} fJ")

    # stages
    energies = {row["net"]: row["energy_fj"] for row in rows if row["net"] not in ("clock", "total")}
    print("stages (CLK and CLKR by C * swing * VDD, REF charged by its source and left out of the sum):")
    for stage, energy in ranked(stage_sums(energies)):
        members = ranked({name: energies[name] for name in STAGES[stage]})
        print(f"  {stage:20s} {energy:7.1f} fJ  " + ", ".join(f"{name} {value:.1f}" for name, value in members))

    # wiring fit
    name, residual = fit["largest_residual"]
    print(f"wiring fit: total = {fit['a_ff']:.3f} fF + {fit['b_ff']:.3f} fF per terminal, r2 {fit['r2']:.3f}, rms {fit['rms_ff']:.3f} fF, "
          f"largest residual {name} {residual:+.3f} fF; leave-one-out rms {fit['loo_rms_ff']:.3f} fF against {fit['loo_mean_rms_ff']:.3f} fF for the mean")
    print(f"probes: " + ", ".join(f"{net} {node}" for net, node in probes.items()))
    print(f"written {arguments.report} and {arguments.wiring}; {time.time() - wall:.1f} s wall, {cpu_seconds():.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

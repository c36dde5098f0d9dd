import subprocess
from pathlib import Path

import pytest

from enatune import gatenet, kit, spice
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "energy.sp"
CONFIG = ROOT / "signoff" / "bbpd.toml"
EXTRACTED = ROOT / "build" / "extracted" / "bbpd.spice"
CASES = Path(__file__).parent / "cases" / "benches"

VDD = 1.2
LOAD_FF = 5.0
PERIOD_NS = 1.0
SUPPLIES = {"VDD", "VSS"}
MOS_MODELS = {kit.NMOS, kit.PMOS}

# Times each net is charged from the supply per clock cycle. P and Q are both discharged
# in evaluation, but only one of OP and ON falls, so one of SET and RESET rises and falls again
# and one of SETB and RESETB falls and is recharged. One of EARLY and LATE rises because the
# latch toggles every cycle. TAIL is recharged in reset only to the level that the .op gives.
# Both buffers switch every cycle, because the testbench's REF rises and falls once a cycle;
# CLKR is charged through the resistor by the clock source, which the clock energy counts. The
# NAND2 stack nodes (SA, SB) swing by part of the supply and are left out, and REF is charged
# by the testbench's own source, whose energy is not counted.
ACTIVITY = {
    "CLK": 1.0,
    "CLKR": 1.0,
    "CLKB": 1.0,
    "VREF": 1.0,
    "REFB": 1.0,
    "REFG": 1.0,
    "P": 1.0,
    "Q": 1.0,
    "OP": 0.5,
    "ON": 0.5,
    "SET": 0.5,
    "RESET": 0.5,
    "SETB": 0.5,
    "RESETB": 0.5,
    "EARLY": 0.5,
    "LATE": 0.5,
    "TAIL": None,
    "SA": 0.0,
    "SB": 0.0,
    "REF": 0.0,
}

# PSP operating-point capacitances seen at each terminal
TERMINAL_CAPS = {
    "drain": ("cdd", "cgdol", "cjd"),
    "gate": ("cgg", "cgsol", "cgdol"),
    "source": ("css", "cgsol", "cjs"),
}


def net_of(node):
    """The net of an extracted node, upper case as the ports are."""
    return gatenet.net_of(node).upper()


def cell_devices(netlist):
    """MOS devices of the bbpd subcircuit as (instance, model, {terminal: net}), its wiring
    capacitors as (net, net, farads), and one node of each net. Net names are upper case, as
    the ports are. Wire resistors and the poly resistor's own capacitance are left out."""
    devices, wiring, nodes = [], [], {}
    inside = False
    for number, line in enumerate(Path(netlist).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "bbpd"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c") and len(words) == 4:
            wiring.append((net_of(words[1]), net_of(words[2]), float(words[3])))
            continue
        if keyword.startswith("r") and len(words) == 4:
            continue
        if keyword.startswith("x") and len(words) > 4 and words[4] == kit.RESISTOR:
            continue
        if keyword.startswith("+") or not keyword.startswith("x") or len(words) < 6:
            raise AssertionError(f"{netlist}:{number}: the hand check reads one device, resistor or capacitor a line: {line!r}")
        instance, drain, gate, source, _bulk, model = words[:6]
        if model not in MOS_MODELS:
            raise AssertionError(f"{netlist}:{number}: model {model} is not one the hand check knows")
        terminals = {"drain": net_of(drain), "gate": net_of(gate), "source": net_of(source)}
        for node in (drain, gate, source):
            nodes.setdefault(net_of(node), node)
        devices.append((instance.lower(), model, terminals))
    if not devices:
        raise AssertionError(f"{netlist} holds no bbpd subcircuit with devices")
    return devices, wiring, nodes


def capacitance_deck(netlist, devices, nets, tail_node):
    """An .op deck that prints each net's capacitance in fF, in reset (CLK low) and in evaluation.

    The supply current is read in evaluation only, because in reset the SR latch of the .op
    sits at its balance point and draws a crossing current.
    """
    lets = []
    for net in nets:
        terms = []
        for instance, model, terminals in devices:
            for terminal, connected in terminals.items():
                if connected.upper() == net:
                    terms += [f"@n.xdut.{instance}.n{model}[{name}]" for name in TERMINAL_CAPS[terminal]]
        lets.append(f"let c_{net.lower()} = ({' + '.join(terms)}) * 1e15")
        lets.append(f"print c_{net.lower()}")
    lets = "\n".join(lets)
    return f"""bbpd net capacitances for the energy hand check
{kit.deck_header("tt", 27, VDD)}.include {netlist}
.param clk_level=0
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCLK clk 0 {{clk_level}}
VREF ref 0 0
XDUT clk ref early late vdd vss bbpd
.control
set num_threads=1
op
{lets}
let tail_reset = v(xdut.{tail_node})
print tail_reset
alterparam clk_level={VDD}
reset
op
{lets}
let static_current_ua = -i(vdd) * 1e6
print static_current_ua
.endc
.end
"""


@pytest.fixture(scope="module")
def extracted():
    """The extracted netlist, on which the threshold is trimmed and signoff measures energy."""
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed: {result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    return EXTRACTED


@pytest.fixture(scope="module")
def bench(tmp_path_factory, extracted):
    folder = tmp_path_factory.mktemp("energy")
    figures = spice.run_bench(BENCH, [extracted], folder, expect=("decision_errors",), process="tt", temp=27, vdd=VDD)
    errors = figures["decision_errors"][0]
    assert "energy_fj" in figures, f"the bench gives no energy figure, because {errors:g} of 16 decisions were wrong at tt"
    return figures


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory, extracted):
    devices, wiring, nodes = cell_devices(extracted)
    nets = sorted({net.upper() for _, _, terminals in devices for net in terminals.values()} - SUPPLIES)
    assert set(nets) == set(ACTIVITY), "the activity table must name exactly the nets of the cell"

    folder = tmp_path_factory.mktemp("capacitance")
    names = tuple(f"c_{net.lower()}" for net in nets)
    expect = names + ("tail_reset", "static_current_ua")
    figures = spice.run_deck(capacitance_deck(extracted, devices, nets, nodes["TAIL"]), folder, "capacitance", expect)
    for name in names:
        assert len(figures[name]) == 2, f"{name} was not printed once in each state"

    # the two states bound each swing, so their mean is taken; a wiring capacitor between two
    # signal nets is counted on both, as if the other net were quiet
    caps = {net: sum(figures[f"c_{net.lower()}"]) / 2 for net in nets}
    for first, second, farads in wiring:
        for net in (first, second):
            if net in caps:
                caps[net] += farads * 1e15
    return caps, figures["tail_reset"][0], figures["static_current_ua"][0]


def test_energy_matches_switched_capacitance(bench, capacitances):
    caps, tail_reset, static_current_ua = capacitances
    activity = dict(ACTIVITY, TAIL=tail_reset / VDD)
    cell_ff = sum(activity[net] * caps[net] for net in caps)
    load_ff = activity["EARLY"] * LOAD_FF + activity["LATE"] * LOAD_FF
    static_fj = VDD * static_current_ua * PERIOD_NS
    hand_fj = (cell_ff + load_ff) * VDD**2 + static_fj
    ratio = bench["energy_fj"][0] / hand_fj
    assert 0.7 < ratio < 1.4, f"bench {bench['energy_fj'][0]:.1f} fJ, hand {hand_fj:.1f} fJ"


def test_clock_energy_matches_gate_capacitance(bench, capacitances):
    caps = capacitances[0]
    hand_fj = (caps["CLK"] + caps["CLKR"]) * VDD**2
    ratio = bench["clock_energy_fj"][0] / hand_fj
    assert 0.7 < ratio < 1.4, f"bench {bench['clock_energy_fj'][0]:.1f} fJ, hand {hand_fj:.1f} fJ"


def test_missing_energy_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="energy_fj"):
        spice.run_bench(BENCH, [CASES / "stuck_bbpd.spice"], tmp_path, expect=("energy_fj",), process="tt", temp=27, vdd=VDD)
    figures = spice.parse_figures((tmp_path / "energy.log").read_text(), "energy.log")
    assert figures["decision_errors"] == [8.0]


def test_garbled_energy_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="garbled"):
        spice.run_bench(CASES / "energy_garbled.sp", [], tmp_path, expect=("energy_fj",), process="tt", temp=27, vdd=VDD)


def test_search_at_edges_three_and_four_sets_the_skew_of_the_counted_edges(tmp_path):
    figures = spice.run_bench(
        BENCH, [CASES / "ideal_bbpd.spice"], tmp_path, expect=("decision_errors", "energy_fj"), process="tt", temp=27, vdd=VDD
    )
    assert figures["decision_errors"] == [0.0]
    passes = len(figures["clk_late"])
    assert figures["clk_late"] == pytest.approx([3e-9] * passes, rel=0, abs=1e-15)
    assert figures["clk_early"] == pytest.approx([4e-9] * passes, rel=0, abs=1e-15)
    assert len(figures["ref_pin"]) == 16


# the extra load delays the stand-in's REF pin by 1 ps/fF from 4.5 ns on, after the search
def test_load_change_after_the_search_within_the_skew_limit(tmp_path):
    netlists = [CASES / "ideal_bbpd_late_load.spice"]
    figures = spice.run_bench(
        BENCH, netlists, tmp_path, params={"extra_load": "0.09f"}, process="tt", temp=27, vdd=VDD
    )
    assert figures["decision_errors"] == [0.0]
    assert "energy_fj" in figures


def test_load_change_after_the_search_past_the_skew_limit_gives_no_figure(tmp_path):
    netlists = [CASES / "ideal_bbpd_late_load.spice"]
    with pytest.raises(SpiceError, match="energy: skew at the pin not reached"):
        spice.run_bench(BENCH, netlists, tmp_path, params={"extra_load": "0.11f"}, process="tt", temp=27, vdd=VDD)
    figures = spice.parse_figures((tmp_path / "energy.log").read_text(), "energy.log")
    assert "decision_errors" not in figures
    assert "energy_fj" not in figures


def test_skews_placed_about_a_centre(tmp_path):
    # the stand-in's decisions at 3 ps are not full swing, so only the skews at the pins are read
    deck = spice.bench_deck(BENCH, [CASES / "ideal_bbpd.spice"], process="tt", temp=27, vdd=VDD, defaults={"skew_centre": 2e-12})
    figures = spice.run_deck(deck, tmp_path, "energy", expect=("decision_errors",))
    skews = [ref - clk for ref, clk in zip(figures["ref_pin"], figures["clk_pin"])]
    assert len(skews) == 16
    assert skews[0::2] == pytest.approx([7e-12] * 8, abs=0.1e-12)
    assert skews[1::2] == pytest.approx([-3e-12] * 8, abs=0.1e-12)

import math
from pathlib import Path

import pytest

from enatune import command, kit, regen, spice
from enatune.command import Target
from enatune.search import Flip, FlipError, Probe
from enatune.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "designs" / "bbpd" / "bbpd.spice"
CASES = Path(__file__).parent / "cases" / "regen"
OP_BENCH = CASES / "metastable_op.sp"

TT = {"process": "tt", "temp": 27.0, "vdd": 1.2}
NMOS, PMOS = kit.NMOS, kit.PMOS


def crossings(tau_ps, start_ps=500.0, gates_ps=400.0, **changes):
    """Figures of a run whose output grows as an exact exponential toward EARLY."""
    figures = {"vdd_level": [1.2], "diff_end": [-1.2], "t_refg": [gates_ps * 1e-12], "t_vref": [gates_ps * 1e-12]}
    for level in regen.LEVELS_MV:
        figures[f"t_{level}"] = [(start_ps + tau_ps * math.log(level / 20)) * 1e-12]
    figures.update({name: [value] for name, value in changes.items()})
    return figures


# time constant of one run

def test_exact_exponential_gives_its_time_constant():
    assert regen.read_run(crossings(45.0), "early") * 1e12 == pytest.approx(45.0)


def inner_scaled(factor, tau_ps=50.0):
    """Figures whose inner pair gives `factor` times the outer pair's time constant."""
    figures = crossings(tau_ps)
    middle = (figures["t_40"][0] + figures["t_100"][0]) / 2
    half = (figures["t_100"][0] - figures["t_40"][0]) / 2 * factor
    figures["t_40"] = [middle - half]
    figures["t_100"] = [middle + half]
    return figures


@pytest.mark.parametrize("factor", [0.81, 1.19])
def test_pairs_just_inside_agreement_pass(factor):
    assert regen.read_run(inner_scaled(factor), "early") * 1e12 == pytest.approx(50.0)


@pytest.mark.parametrize("factor", [0.79, 1.21])
def test_pairs_just_past_agreement_fail(factor):
    with pytest.raises(SpiceError, match="not exponential"):
        regen.read_run(inner_scaled(factor), "early")


def test_crossings_out_of_order_fail():
    figures = crossings(50.0)
    figures["t_40"], figures["t_100"] = figures["t_100"], figures["t_40"]
    with pytest.raises(SpiceError, match="out of order"):
        regen.read_run(figures, "early")


def test_unresolved_latch_fails():
    regen.read_run(crossings(50.0, diff_end=-1.09), "early")
    with pytest.raises(SpiceError, match="not resolved"):
        regen.read_run(crossings(50.0, diff_end=-1.07), "early")


@pytest.mark.parametrize("end, side, other", [(-1.2, "late", "EARLY"), (1.2, "early", "LATE")])
def test_decision_on_the_wrong_side_fails(end, side, other):
    regen.read_run(crossings(50.0, diff_end=end), other.lower())
    with pytest.raises(SpiceError, match=f"gave {other}, so the latch did not start on the {side.upper()} side"):
        regen.read_run(crossings(50.0, diff_end=end), side)


@pytest.mark.parametrize("late, early", [("t_refg", "t_vref"), ("t_vref", "t_refg")])
def test_growth_before_the_later_gate_settles_fails(late, early):
    # the later of the two gates counts, whichever it is
    regen.read_run(crossings(50.0, **{late: 499.9e-12, early: 300e-12}), "early")
    with pytest.raises(SpiceError, match="before the pair's gates settled"):
        regen.read_run(crossings(50.0, **{late: 500.1e-12, early: 300e-12}), "early")


@pytest.mark.parametrize("name", regen.figure_names())
def test_missing_figure_fails(name):
    figures = crossings(50.0)
    del figures[name]
    with pytest.raises(SpiceError, match=name):
        regen.read_run(figures, "early")


@pytest.mark.parametrize("values", [[math.nan], [5e-10, 6e-10]])
def test_figure_that_is_not_one_number_fails(values):
    figures = crossings(50.0)
    figures["t_20"] = values
    with pytest.raises(SpiceError, match="t_20 is not one finite number"):
        regen.read_run(figures, "early")


# picking the slower side

@pytest.mark.parametrize("early, late, expected", [(40.0, 60.0, ("late", 60.0)), (60.0, 40.0, ("early", 60.0))])
def test_slowest_takes_the_larger_time_constant(early, late, expected):
    assert regen.slowest({"early": early, "late": late}) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(SpiceError):
        regen.slowest({})


# one run of the flip search

def search_figures(end, **changes):
    figures = {name: [0.01 if end > 0 else -0.01] for name in regen.search_names()}
    figures.update(vdd_level=[1.2], skew=[-6e-12], diff_end=[end])
    figures.update({name: [value] for name, value in changes.items()})
    return figures


@pytest.mark.parametrize("end, high", [(-1.2, False), (1.2, True)])
def test_probe_decision_follows_the_differential(end, high):
    probe = regen.read_probe(search_figures(end), -8.0)
    assert probe.high is high
    assert probe.x == -8.0
    assert probe.extra["pin_skew_ps"] == pytest.approx(-6.0)
    assert len(probe.values) == len(regen.TIMES_PS) + 1


def test_probe_at_balance_fails():
    with pytest.raises(FlipError, match="not left balance"):
        regen.read_probe(search_figures(0.0), -8.0)


@pytest.mark.parametrize("name", ["skew", "diff_450", "vdd_level"])
def test_probe_missing_figure_fails(name):
    figures = search_figures(1.2)
    del figures[name]
    with pytest.raises(SpiceError, match=name):
        regen.read_probe(figures, -8.0)


# the command, on stand-ins

@pytest.fixture
def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit.deck_header("tt", 27, 1.2))
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(CASES / "exponential_bbpd.spice"),
        "SIGNOFF_DIR": str(tmp_path / "runs"),
    }


def run_command(environ, capsys):
    status = command.main("regen", regen.measure, argv=[], environ=environ)
    return status, capsys.readouterr()


def printed(output):
    return spice.parse_figures(output.out, "stdout")


@pytest.mark.parametrize(
    "netlist, early, late", [("exponential_bbpd.spice", 40.0, 60.0), ("exponential_swapped_bbpd.spice", 60.0, 40.0)]
)
def test_stand_in_gives_its_slower_time_constant(netlist, early, late, signoff_environment, capsys):
    # each stand-in also swings 30 mV the other way first, which the last crossings step over
    environ = dict(signoff_environment, SIGNOFF_NETLIST=str(CASES / netlist))
    status, output = run_command(environ, capsys)
    assert status == 0, output.err
    figures = printed(output)
    assert figures["tau_ps"][0] == pytest.approx(60.0, rel=1e-3)
    assert figures["tau_early_ps"][0] == pytest.approx(early, rel=1e-3)
    assert figures["tau_late_ps"][0] == pytest.approx(late, rel=1e-3)
    # the stand-ins flip where the pins cross together
    assert abs(figures["regen_flip_skew_ps"][0]) < regen.STEP_PS / 2
    assert figures["regen_runs"][0] <= regen.SEARCH_RUNS + 2


def test_levels_not_crossed_before_reset_fail(signoff_environment, capsys):
    environ = dict(signoff_environment, SIGNOFF_NETLIST=str(CASES / "slow_bbpd.spice"))
    status, output = run_command(environ, capsys)
    assert status == 1
    assert output.out == ""
    assert "t_100" in output.err and "t_200" in output.err


def test_no_flip_exits_without_figures(signoff_environment, capsys):
    environ = dict(signoff_environment, SIGNOFF_NETLIST=str(CASES / "one_sided_bbpd.spice"))
    status, output = run_command(environ, capsys)
    assert status == 1
    assert output.out == ""
    assert "no flip" in output.err


@pytest.mark.parametrize("deck, message", [("garbled.sp", "garbled"), ("missing.sp", "t_200")])
def test_bad_output_exits_without_figures(deck, message, monkeypatch, signoff_environment, capsys):
    flip = Flip(Probe(-0.1, False, (), {"pin_skew_ps": -0.1}), Probe(0.1, True, (), {"pin_skew_ps": 0.1}), 2)
    monkeypatch.setattr(regen, "find_flip", lambda target, max_step=regen.MAX_STEP, window=regen.WINDOW_PS: flip)
    monkeypatch.setattr(regen, "BENCH", CASES / deck)
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_garbled_search_run_exits_without_figures(monkeypatch, signoff_environment, capsys):
    monkeypatch.setattr(regen, "BENCH", CASES / "garbled.sp")
    status, output = run_command(signoff_environment, capsys)
    assert status == 1
    assert output.out == ""
    assert "garbled" in output.err


# hand check on the schematic at tt

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    target = Target(netlist=SCHEMATIC, folder=tmp_path_factory.mktemp("regen"), corner=TT)
    flip = regen.find_flip(target)
    runs = regen.side_runs(target, flip.x)
    taus = {side: regen.read_run(figures, side) for side, figures in runs.items()}
    return target, flip, runs, taus


@pytest.fixture(scope="module")
def metastable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("regen_op")
    deck = spice.bench_deck(OP_BENCH, [SCHEMATIC], **TT)
    return spice.run_deck(deck, folder, name="metastable_op")


def device(figures, instance, model, name):
    return figures[f"@n.xdut.{instance}.n{model}[{name}]"][0]


def hand_tau(figures):
    """C/gm of one side of the latch at its metastable point, in seconds.

    ON moves opposite to OP, so every capacitance between the two counts twice: the overlaps of
    the four cross-coupled devices and their intrinsic gate-drain terms. The output conductance
    of XM3 and XM5 is taken off their transconductance. Left out are the source degeneration of
    XM3 through P (the input pair in triode), the Miller gain of the SET inverter across its
    gate-drain capacitance, and wiring, which the schematic has none of. These put the hand
    figure some 20% below the bench.
    """
    capacitance = 0.0
    for instance, model in (("xm3", NMOS), ("xm5", PMOS)):
        values = {name: device(figures, instance, model, name) for name in ("cdd", "cdg", "cjd", "cgdol")}
        capacitance += values["cdd"] + values["cdg"] + values["cjd"] + 2 * values["cgdol"]
    for instance, model in (("xm4", NMOS), ("xm6", PMOS)):
        values = {name: device(figures, instance, model, name) for name in ("cgg", "cgd", "cgsol", "cgdol")}
        capacitance += values["cgg"] + values["cgd"] + values["cgsol"] + 2 * values["cgdol"]
    capacitance += sum(device(figures, "xm7", PMOS, name) for name in ("cdd", "cgdol", "cjd"))
    for instance, model in (("xmia", NMOS), ("xmib", PMOS)):
        capacitance += sum(device(figures, instance, model, name) for name in ("cgg", "cgsol", "cgdol"))

    gain = sum(device(figures, instance, model, "gm") - device(figures, instance, model, "gds")
               for instance, model in (("xm3", NMOS), ("xm5", PMOS)))
    return capacitance / gain


def test_runs_straddle_the_flip(bench):
    _, _, runs, _ = bench
    vdd = TT["vdd"]
    assert runs["early"]["diff_end"][0] < -regen.RESOLVED * vdd
    assert runs["late"]["diff_end"][0] > regen.RESOLVED * vdd
    # the source step carries through the 1 kohm to the pin
    skew_ps = {side: figures["skew"][0] * 1e12 for side, figures in runs.items()}
    assert skew_ps["late"] - skew_ps["early"] == pytest.approx(2 * regen.STEP_PS, rel=0.1)


def test_operating_point_is_metastable(metastable):
    op, on = metastable["v(xdut.op)"][0], metastable["v(xdut.on)"][0]
    assert abs(op - on) < 2e-3, f"v(op) {op:.4f} V and v(on) {on:.4f} V are not balanced"
    assert 0.2 * TT["vdd"] < op < 0.8 * TT["vdd"], f"v(op) {op:.4f} V is not between the rails"
    for gate in ("v(xdut.refg)", "v(xdut.vref)"):
        assert metastable[gate][0] == pytest.approx(TT["vdd"], abs=1e-3)


def test_tau_matches_hand_estimate(bench, metastable):
    _, _, _, taus = bench
    _, tau = regen.slowest(taus)
    bench_ps = tau * 1e12
    hand_ps = hand_tau(metastable) * 1e12
    ratio = bench_ps / hand_ps
    # the window catches a factor of two either way around the expected 1.2
    assert 0.8 < ratio < 1.6, f"bench {bench_ps:.1f} ps, hand {hand_ps:.1f} ps"


def test_tau_holds_with_half_the_step(bench):
    # the flip moves with the step, so the search runs again at the finer one
    target, _, _, taus = bench
    fine, _ = regen.time_constants(target, max_step="1p")
    for side, tau in fine.items():
        assert tau == pytest.approx(taus[side], rel=0.05)

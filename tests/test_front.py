import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "front"))

import front  # noqa: E402

NAMES = front.CORNERS
LIMITS = {"clk_to_q": 150.0, "tau": 20.0, "flip": (-1.0, 1.0), "energy": 60.0}
OFFSETS = {("tt", 27.0): 0.0, ("tt", -40.0): 0.6, ("tt", 125.0): -0.4, ("ss", -40.0): 1.5, ("ss", 125.0): 0.2,
           ("ff", -40.0): -0.3, ("ff", 125.0): -1.1}


# stub timing equations: a flip linear in the trim about a root that depends on the pair's fingers

def stub_timing_point(sizes, corner, vdd=1.2, cache=None, path=None, wiring=None, junctions=None):
    name = "l_trim" if "l_trim" in sizes else "l_reference_top"
    fingers = np.asarray(sizes["ng_pair"], dtype=float)
    return {"name": name, "trim": np.asarray(sizes[name], dtype=float), "root": 1.0 + fingers,
            "offset": np.full(fingers.shape, OFFSETS[corner]), "tau": 10.0 + np.asarray(sizes["ng_tail"], dtype=float)}


def stub_flip(point):
    return 4.0 * (point["trim"] - point["root"]) + point["offset"]


def stub_retrimmed(point, length, regenerate=True):
    return dict(point, trim=np.broadcast_to(np.asarray(length, dtype=float), point["root"].shape))


def stub_clk_to_q(point, centre_ps=0.0, skew_ps=5.0):
    away = np.abs(stub_flip(point) - centre_ps)
    return {"early": np.where(away < skew_ps, 100.0, np.inf), "late": 100.0 + away}


@pytest.fixture
def stubbed(monkeypatch):
    monkeypatch.setattr(front.bbpd, "timing_point", stub_timing_point, raising=False)
    monkeypatch.setattr(front.bbpd, "flip_ps", stub_flip, raising=False)
    monkeypatch.setattr(front.bbpd, "retrimmed", stub_retrimmed, raising=False)
    monkeypatch.setattr(front.bbpd, "regen_tau_ps", lambda point: point["tau"], raising=False)
    monkeypatch.setattr(front.bbpd, "clk_to_q_ps", stub_clk_to_q, raising=False)
    monkeypatch.setattr(front, "tools", lambda: (None, None))


def corners():
    return front.corner_table(front.LIMITS)


def per_corner(values):
    return np.array(values, dtype=float).T


def test_the_keep_rule_holds_each_limit_itself():
    good = {"early": [[100.0] * 7], "late": [[100.0] * 7], "tau": [[10.0] * 7], "flip": [[0.0] * 7]}
    cases = {
        "tcq at the limit": ("early", 150.0, True), "tcq past the limit": ("late", 150.01, False),
        "tau at the limit": ("tau", 20.0, True), "tau past the limit": ("tau", 20.01, False),
        "flip at the limit": ("flip", 1.0, True), "flip past the limit": ("flip", 1.01, False),
        "flip past the lower limit": ("flip", -1.01, False), "flip at the lower limit": ("flip", -1.0, True),
    }
    figures = {key: [] for key in good}
    for key, value, _ in cases.values():
        for name in good:
            row = list(good[name][0])
            if name == key:
                row[3] = value
            figures[name].append(row)
    figures = {key: per_corner(rows) for key, rows in figures.items()}
    worst = front.worst_figures(figures, NAMES)
    kept = front.kept(front.meets(figures, worst, LIMITS))
    assert list(kept) == [expected for _, _, expected in cases.values()]


@pytest.mark.parametrize("early_first", [True, False])
def test_the_worst_corner_is_found_first_and_last(early_first):
    low, high = (130.0, 90.0) if early_first else (90.0, 130.0)
    first = [140.0 if early_first else 95.0] + [100.0] * 6
    second = [95.0 if early_first else 140.0] + [100.0] * 6
    last = [100.0] * 6 + [low]
    last_other = [100.0] * 6 + [high]
    figures = {
        "early": per_corner([first, last]),
        "late": per_corner([second, last_other]),
        "tau": per_corner([[12.0] * 6 + [19.0], [18.0] + [12.0] * 6]),
        "flip": per_corner([[-0.9] + [0.2] * 6, [0.1] * 6 + [0.8]]),
    }
    worst = front.worst_figures(figures, NAMES)
    assert list(worst["clk_to_q"]) == [140.0, 130.0]
    assert list(worst["clk_to_q_corner"]) == ["tt", "ff_hot"]
    assert list(worst["tau_corner"]) == ["ff_hot", "tt"]
    assert list(worst["flip"]) == [-0.9, 0.8]
    assert list(worst["flip_corner"]) == ["tt", "ff_hot"]


def test_a_figure_that_is_not_a_number_is_the_worst():
    values, corner = front.worst(per_corner([[1.0, np.nan, 3.0, 0, 0, 0, 0]]), NAMES)
    assert values[0] == np.inf and corner[0] == "tt_cold"


@pytest.mark.parametrize("reverse", [False, True])
def test_pareto_front(reverse):
    delay = np.array([100.0, 120.0, 110.0, 140.0, 130.0, 100.0, np.inf])
    energy = np.array([90.0, 50.0, 70.0, 40.0, 60.0, 95.0, 10.0])
    order = np.arange(len(delay))[::-1] if reverse else np.arange(len(delay))
    front_rows = order[front.pareto(delay[order], energy[order])]
    assert list(delay[front_rows]) == [100.0, 110.0, 120.0, 140.0]
    assert list(energy[front_rows]) == [90.0, 70.0, 50.0, 40.0]


def test_the_trim_centres_a_linear_flip(stubbed):
    count = 5
    sizes = front.draw(front.form_defaults(front.FORMS["buffered"]), count, 3)
    sizes["ng_pair"] = np.array([1.0, 2.0, 3.0, 4.0, 6.0])
    result = front.timing_job("buffered", sizes, corners(), None, steps=8)
    middle = 0.5 * (result["flip"].max(axis=0) + result["flip"].min(axis=0))
    # offsets span -1.1 to 1.5 ps, so the root lies 0.05 um below 1 + ng_pair
    assert result["trim"][:4] == pytest.approx([1.95, 2.95, 3.95, 4.95])
    assert np.abs(middle[:4]).max() < 1e-6
    assert list(result["bracketed"]) == [True, True, True, True, False]
    assert result["trim"][4] == front.TRIM_RANGE[1]


def test_a_candidate_whose_equation_fails_stands_alone(stubbed, monkeypatch):
    def refuse(sizes, corner, **keywords):
        if np.any(np.asarray(sizes["ng_tail"]) > 3.0):
            raise front.EquationError("the output did not cross 50% of the supply")
        return stub_timing_point(sizes, corner, **keywords)

    monkeypatch.setattr(front.bbpd, "timing_point", refuse, raising=False)
    sizes = front.draw(front.form_defaults(front.FORMS["buffered"]), 6, 3)
    sizes["ng_tail"] = np.array([1.0, 2.0, 4.0, 1.0, 2.0, 3.0])
    result = front.timing_job("buffered", sizes, corners(), None)
    assert list(np.isnan(result["early"][0])) == [False, False, True, False, False, False]
    assert result["failures"] == {2: "tt: the output did not cross 50% of the supply"}
    assert np.all(np.isfinite(np.delete(result["flip"], 2, axis=1)))


def test_a_missing_corner_fails(tmp_path):
    text = front.LIMITS.read_text()
    cut = text.index('[[corner]]\nname = "ff_hot"')
    limits = tmp_path / "limits.toml"
    limits.write_text(text[:cut] + text[text.index("[[spec]]"):])
    with pytest.raises(front.FrontError, match="no corner ff_hot"):
        front.corner_table(limits)


def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bbpd.spice"
    path.write_text(front.FORMS["direct"].read_text().replace("ng_pair=2", "ng_pair=two"))
    with pytest.raises(front.FrontError, match="ng_pair=two"):
        front.form_defaults(path)


def test_the_study_writes_its_records(stubbed, monkeypatch, tmp_path):
    def stub_energy(form, sizes, corner_list, fit):
        count = len(sizes["ng_pair"])
        return {"energy": np.array([50.0 + sizes["ng_pair"] * 10.0 + index for index in range(len(corner_list))]).reshape(len(corner_list), count),
                "failures": {}, "cpu": 0.0}

    monkeypatch.setattr(front, "energy_job", stub_energy)
    arguments = ["--candidates", "40", "--chunk", "16", "--workers", "1", "--forms", "buffered", "--wiring", "none",
                 "--no-checks", "--no-speed", "--runs", str(tmp_path), "--plot", str(tmp_path / "front.png"), "--build", str(tmp_path / "build")]
    assert front.main(arguments) == 0
    lines = (tmp_path / "front_summary.csv").read_text().splitlines()
    assert lines[0].startswith("# command: python studies/front/front.py --candidates 40")
    assert lines[2].startswith("buffered,40,")
    assert (tmp_path / "front.png").stat().st_size > 0


def test_only_candidates_that_may_meet_the_limits_at_tt_see_every_corner(stubbed, monkeypatch, tmp_path):
    # a regeneration time constant of 2 (10 + tail fingers) ps: only one tail finger meets 20 ps
    # within the screen's margin at tt
    monkeypatch.setattr(front.bbpd, "regen_tau_ps", lambda point: 2 * point["tau"], raising=False)
    monkeypatch.setattr(front, "ENERGY_SAMPLE", 2)
    monkeypatch.setattr(front, "NEAREST_AT_TT", 1)
    monkeypatch.setattr(front, "energy_job", lambda form, sizes, corner_list, fit: {
        "energy": np.full((len(corner_list), len(sizes["ng_pair"])), 50.0), "failures": {}, "cpu": 0.0})
    arguments = ["--candidates", "40", "--chunk", "16", "--workers", "1", "--forms", "buffered", "--wiring", "none",
                 "--no-checks", "--no-speed", "--runs", str(tmp_path), "--plot", str(tmp_path / "front.png"), "--build", str(tmp_path / "build")]
    assert front.main(arguments) == 0
    saved = np.load(tmp_path / "build" / "buffered.npz")
    tails = saved["size_ng_tail"]
    evaluated = saved["evaluated"]
    met = np.flatnonzero(2 * (10 + tails) <= front.SCREEN_MARGIN * 20.0)
    assert set(met) <= set(evaluated) and len(evaluated) <= len(met) + 2 + 2
    others = np.setdiff1d(np.arange(40), evaluated)
    assert len(others) and np.all(np.isnan(saved["figure_flip"][1:, others]))
    assert not np.any(saved["kept"][others])

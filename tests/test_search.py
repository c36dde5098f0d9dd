import math

import pytest

from enatune.search import Flip, FlipError, Probe, find_flips

TIMES = (40.0, 100.0, 200.0, 300.0)


def latch(flip, gain=0.02, tau=60.0, window=0.0, offset=0.0):
    """A probe for a latch whose differential grows as gain * (x - flip) * exp(t / tau), with
    an undecided window above the flip in which the decision stays low."""
    calls = []

    def probe(points):
        calls.append(dict(points))
        answers = {}
        for key, x in points.items():
            values = tuple(1.2 * math.tanh(gain * (x - flip) * math.exp(t / tau) / 1.2) + offset for t in TIMES)
            answers[key] = Probe(x, x > flip + window, values, {"pin": 2 * x + 1})
        return answers

    probe.calls = calls
    return probe


def test_linear_flip_found_within_runs():
    probe = latch(3.37)
    flip = find_flips(probe, ["a"], -24, 24, resolution=0.1, tolerance=1.0, saturation=0.6)["a"]
    assert abs(flip.x - 3.37) < 0.02
    assert len(probe.calls) <= 8
    assert flip.at_flip("pin") == pytest.approx(2 * flip.x + 1)


def test_two_keys_in_lockstep():
    flips = {"early": -5.3, "late": 7.9}

    def probe(points):
        answers = {}
        for key, x in points.items():
            answers[key] = latch(flips[key])({key: x})[key]
        return answers

    found = find_flips(probe, ["early", "late"], -24, 24, resolution=0.1, tolerance=1.0, saturation=0.6)
    assert abs(found["early"].x + 5.3) < 0.02
    assert abs(found["late"].x - 7.9) < 0.02


@pytest.mark.parametrize("flip", [-30.0, 30.0])
def test_flip_outside_window_fails(flip):
    with pytest.raises(FlipError, match="no flip between"):
        find_flips(latch(flip), ["a"], -24, 24, resolution=0.1, tolerance=1.0)


def test_reversed_sense_fails():
    def probe(points):
        return {key: Probe(x, x < 0, (-x,)) for key, x in points.items()}

    with pytest.raises(FlipError, match="decision high at the low end, low at the high end"):
        find_flips(probe, ["a"], -24, 24, resolution=0.1)


def test_one_failing_key_fails_the_search():
    def probe(points):
        return {key: Probe(x, x > (0 if key == "a" else 40), ()) for key, x in points.items()}

    with pytest.raises(FlipError, match="b: no flip"):
        find_flips(probe, ["a", "b"], -24, 24, resolution=0.1)


def test_not_closed_within_runs_fails():
    # decisions only, so the search bisects: 48 ps in 6 halvings leaves 0.75 ps
    def probe(points):
        return {key: Probe(x, x > 1.234, ()) for key, x in points.items()}

    with pytest.raises(FlipError, match="only bracketed to 0.75 .* after 8 runs"):
        find_flips(probe, ["a"], -24, 24, bisections=6, runs=8, resolution=0.1)


def test_bisection_closes_at_resolution():
    # 0.75 ps after 8 runs, so a resolution just past that closes and one just short does not
    def probe(points):
        return {key: Probe(x, x > 1.234, ()) for key, x in points.items()}

    flip = find_flips(probe, ["a"], -24, 24, bisections=6, runs=8, resolution=0.75)["a"]
    assert flip.width == pytest.approx(0.75)
    assert flip.low.x < 1.234 < flip.high.x
    with pytest.raises(FlipError):
        find_flips(probe, ["a"], -24, 24, bisections=6, runs=8, resolution=0.7499)


def test_undecided_window_gives_the_decision_flip_or_fails():
    # the differential crosses zero at 2.0 but the decision flips at 2.6, so an answer near
    # 2.0 would be wrong
    probe = latch(2.0, window=0.6)
    try:
        flip = find_flips(probe, ["a"], -24, 24, resolution=0.1, tolerance=1.0, saturation=0.6)["a"]
    except FlipError as error:
        assert "only bracketed" in str(error)
    else:
        assert abs(flip.x - 2.6) <= 0.1


def test_interpolation_needs_values_on_the_sides_of_their_decisions():
    low = Probe(0.0, False, (0.01, 0.02))
    high = Probe(0.5, True, (0.03, 0.05))
    probe_answers = iter([low, high])

    def probe(points):
        return {key: next(probe_answers) for key in points}

    # both ends have positive values, so no interpolation, and 0.5 is wider than the resolution
    with pytest.raises(FlipError, match="only bracketed to 0.5"):
        find_flips(probe, ["a"], 0.0, 0.5, bisections=0, runs=2, resolution=0.1, tolerance=1.0)


@pytest.mark.parametrize("low_value, high_value, fraction", [(-0.01, 0.03, 0.25), (-0.03, 0.01, 0.75)])
def test_interpolated_flip_in_both_orders(low_value, high_value, fraction):
    answers = iter([Probe(0.0, False, (low_value,), {"pin": 10.0}), Probe(0.8, True, (high_value,), {"pin": 12.0})])

    def probe(points):
        return {key: next(answers) for key in points}

    flip = find_flips(probe, ["a"], 0.0, 0.8, bisections=0, runs=2, resolution=0.1, tolerance=1.0, saturation=0.6)["a"]
    assert flip.x == pytest.approx(0.8 * fraction)
    assert flip.at_flip("pin") == pytest.approx(10.0 + 2.0 * fraction)


def test_saturated_values_are_not_interpolated():
    answers = iter([Probe(0.0, False, (-0.7,)), Probe(0.8, True, (0.01,))])

    def probe(points):
        return {key: next(answers) for key in points}

    with pytest.raises(FlipError, match="only bracketed"):
        find_flips(probe, ["a"], 0.0, 0.8, bisections=0, runs=2, resolution=0.1, tolerance=1.0, saturation=0.6)


def test_missing_answer_fails():
    with pytest.raises(FlipError, match="no answer for b"):
        find_flips(lambda points: {"a": Probe(points["a"], False)}, ["a", "b"], -1, 1, resolution=0.1)


def test_answer_for_another_point_fails():
    with pytest.raises(FlipError, match="asked for"):
        find_flips(lambda points: {k: Probe(x + 1, False) for k, x in points.items()}, ["a"], -1, 1, resolution=0.1)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_value_fails(value):
    with pytest.raises(FlipError, match="not finite"):
        find_flips(lambda points: {k: Probe(x, x > 0, (value,)) for k, x in points.items()}, ["a"], -1, 1, resolution=0.1)


def test_missing_extra_figure_fails():
    flip = Flip(Probe(0.0, False, (), {"pin": 1.0}), Probe(0.1, True, (), {}), runs=3)
    with pytest.raises(FlipError, match="no finite pin"):
        flip.at_flip("pin")


def test_bad_settings_refused():
    with pytest.raises(ValueError):
        find_flips(latch(0), ["a"], 1, -1)
    with pytest.raises(ValueError):
        find_flips(latch(0), ["a"], -1, 1, resolution=0.1, tolerance=0.05)
    with pytest.raises(ValueError):
        find_flips(latch(0), ["a"], -1, 1, bisections=7, runs=8)


# starting brackets about a known flip, stepped outward where they hold none

def about(centre, half=6.0, window=24.0, **keys):
    flips = keys or {"a": centre}
    return {
        "low": {key: flips[key] - half for key in flips},
        "high": {key: flips[key] + half for key in flips},
        "bisections": 0,
        "widen": 3,
        "outer": (min(flips.values()) - window, max(flips.values()) + window),
    }


@pytest.mark.parametrize("flip", [5.99, -5.99])
def test_flip_just_inside_the_starting_bracket_needs_no_step_out(flip):
    probe = latch(flip)
    found = find_flips(probe, ["a"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **about(0.0))["a"]
    assert abs(found.x - flip) < 0.02
    assert [calls["a"] for calls in probe.calls[:2]] == [-6.0, 6.0]
    assert all(-6.0 <= calls["a"] <= 6.0 for calls in probe.calls)


@pytest.mark.parametrize("flip", [6.01, -6.01])
def test_flip_just_outside_the_starting_bracket_is_found_by_a_step_out(flip):
    probe = latch(flip)
    found = find_flips(probe, ["a"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **about(0.0))["a"]
    assert abs(found.x - flip) < 0.02
    # the third run steps out by the bracket's width from the end nearest the flip
    assert probe.calls[2]["a"] == pytest.approx(18.0 if flip > 0 else -18.0)


def test_steps_out_double_and_stop_at_the_outer_window():
    probe = latch(23.0)
    found = find_flips(probe, ["a"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **about(0.0))["a"]
    assert abs(found.x - 23.0) < 0.02
    assert [calls["a"] for calls in probe.calls[2:4]] == [18.0, 24.0]


@pytest.mark.parametrize("flip", [24.5, -24.5])
def test_flip_beyond_the_outer_window_fails(flip):
    with pytest.raises(FlipError, match="no flip between -24 and 24"):
        find_flips(latch(flip), ["a"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **about(0.0))


def test_steps_out_end_after_their_count():
    settings = about(0.0, window=200.0)
    with pytest.raises(FlipError, match="no flip found by 3 steps out of the starting bracket"):
        find_flips(latch(150.0), ["a"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **settings)


def test_steps_out_end_after_the_runs():
    with pytest.raises(FlipError, match="no flip found by 1 steps out"):
        find_flips(latch(23.0), ["a"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=3, **about(0.0))


@pytest.mark.parametrize("flips", [{"early": 1.3, "late": 9.7}, {"early": 9.7, "late": 1.3}])
def test_two_keys_with_unequal_flips_in_both_orders(flips):
    # one flip inside its starting bracket and one outside, each key bracketed about 0
    def probe(points):
        return {key: latch(flips[key])({key: x})[key] for key, x in points.items()}

    settings = about(0.0, early=0.0, late=0.0)
    found = find_flips(probe, ["early", "late"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **settings)
    for key, flip in flips.items():
        assert abs(found[key].x - flip) < 0.02


def test_each_key_keeps_its_own_starting_bracket():
    calls = []

    def probe(points):
        calls.append(dict(points))
        return {key: latch(-4.0 if key == "early" else 11.0)({key: x})[key] for key, x in points.items()}

    settings = about(0.0, early=-4.5, late=10.0)
    found = find_flips(probe, ["early", "late"], resolution=0.1, tolerance=1.0, saturation=0.6, runs=12, **settings)
    assert calls[0] == {"early": -10.5, "late": 4.0}
    assert calls[1] == {"early": 1.5, "late": 16.0}
    assert abs(found["early"].x + 4.0) < 0.02 and abs(found["late"].x - 11.0) < 0.02


def test_finished_key_is_not_needed_in_the_answers():
    open_sets = []

    def probe(points):
        open_sets.append(set(points.open))
        return {key: latch(2.0 if key == "fast" else 2.0 + 1e-3)({key: x})[key] for key, x in points.items()
                if key in points.open}

    find_flips(probe, ["fast", "slow"], -24, 24, resolution=0.1, tolerance=1.0, saturation=0.6, runs=12)
    assert open_sets[0] == open_sets[1] == {"fast", "slow"}


def test_failed_probe_reports_the_brackets():
    def probe(points):
        if len(probe.calls) == 3:
            raise FlipError("undecided")
        probe.calls.append(points)
        return {key: Probe(x, x > 1.0, ()) for key, x in points.items()}

    probe.calls = []
    with pytest.raises(FlipError, match="undecided") as raised:
        find_flips(probe, ["a"], -24, 24, bisections=4, runs=8, resolution=0.1)
    assert raised.value.brackets == {"a": (0.0, 24.0)}


def test_starting_brackets_must_name_every_key_and_fit_the_outer_window():
    with pytest.raises(ValueError, match="starting brackets"):
        find_flips(latch(0), ["a", "b"], {"a": -1}, {"a": 1}, resolution=0.1)
    with pytest.raises(ValueError, match="outer window"):
        find_flips(latch(0), ["a"], -6, 6, resolution=0.1, widen=2, outer=(-5, 24))

"""Flip searches bounded by a count of runs: a bracket check, bisection, then secant steps.

A probe at a point x gives a decision (low or high side) and a continuous quantity at a few
fixed times, such as a latch's differential output some ps after the clock edge, which has
the sign of the decision once the latch has resolved. A flip is found when its bracket is at
most `resolution` wide, or at most `tolerance` wide with both ends' quantities on the sides
of their decisions at a time at which neither has saturated; the flip is then where the line
between the two ends crosses zero.
"""

import math
from dataclasses import dataclass, field

from enatune.spice import SpiceError


class FlipError(SpiceError):
    """A flip that was not bracketed, or not narrowed within the runs.

    `brackets` holds {key: (low, high)} of the searches that had bracketed their flips when a
    probe failed, where that is known.
    """

    brackets = {}


@dataclass
class Probe:
    """One run's answer at one point: the decision and a continuous quantity at fixed times.

    `high` is true when the decision is the one taken at the high end of the window. Each of
    `values` grows toward that side (positive there), and `extra` holds figures such as the pin
    skew, which are interpolated at the flip.
    """

    x: float
    high: bool
    values: tuple = ()
    extra: dict = field(default_factory=dict)


def crossing(low, high, saturation):
    """Fraction of the way from `low` to `high` at which the continuous quantity crosses zero,
    at the latest time at which the two ends lie on the sides of their decisions and neither
    has saturated; None where no time qualifies."""
    for low_value, high_value in reversed(list(zip(low.values, high.values))):
        if low_value < 0 < high_value and max(-low_value, high_value) < saturation:
            return -low_value / (high_value - low_value)
    return None


@dataclass
class Flip:
    low: Probe
    high: Probe
    runs: int
    fraction: float = 0.5

    @property
    def width(self):
        return self.high.x - self.low.x

    @property
    def x(self):
        return self.low.x + self.fraction * self.width

    def at_flip(self, name):
        """A figure of `extra`, interpolated linearly at the flip."""
        for probe in (self.low, self.high):
            if name not in probe.extra or not math.isfinite(probe.extra[name]):
                raise FlipError(f"the probe at {probe.x:.6g} has no finite {name}")
        low, high = self.low.extra[name], self.high.extra[name]
        return low + self.fraction * (high - low)


class Search:
    """The state of one flip search."""

    def __init__(self, key, low, high, resolution, tolerance, saturation):
        self.key = key
        self.low = low
        self.high = high
        self.resolution = resolution
        self.tolerance = tolerance
        self.saturation = saturation
        self.history = [low, high]
        self.reach = {"low": tolerance / 4, "high": tolerance / 4}
        # Illinois weights: an end kept through two steps in a row counts half as much in the
        # secant each further time, so the secant does not creep toward the flip from one side
        self.weight = {"low": 1.0, "high": 1.0}

    @property
    def width(self):
        return self.high.x - self.low.x

    def fraction(self):
        """Where the flip lies in the bracket, or None while it is not found."""
        # rounding of the bracket ends must not cost a run
        if self.width <= self.tolerance * (1 + 1e-9):
            found = crossing(self.low, self.high, self.saturation)
            if found is not None:
                return found
        if self.width <= self.resolution * (1 + 1e-9):
            return 0.5
        return None

    @property
    def done(self):
        return self.fraction() is not None

    def estimate(self):
        """The flip as the continuous quantity puts it, or None where it gives no estimate.

        The secant through the two latest probes comes first, as it closes in fastest near the
        flip; where it leaves the bracket, the secant between the bracket ends, with the
        Illinois weights, stands in.
        """
        older, newer = self.history[-2:]
        for older_value, newer_value in reversed(list(zip(older.values, newer.values))):
            if max(abs(older_value), abs(newer_value)) >= self.saturation:
                continue
            slope = (newer_value - older_value) / (newer.x - older.x)
            if slope > 0:
                point = newer.x - newer_value / slope
                if self.low.x < point < self.high.x:
                    return point
            break
        found = crossing(
            Probe(self.low.x, False, tuple(v * self.weight["low"] for v in self.low.values)),
            Probe(self.high.x, True, tuple(v * self.weight["high"] for v in self.high.values)),
            self.saturation * max(self.weight.values()),
        )
        return None if found is None else self.low.x + found * self.width

    def next_point(self):
        # an end whose quantity has the other side's sign at the latest time lies in an
        # undecided window (the latch has not resolved before its reset, so the decision held),
        # where the quantity does not point to the flip: the search steps out of that end by a
        # step that grows fourfold each time
        if self.low.values and self.low.values[-1] > 0:
            return self.step("low")
        if self.high.values and self.high.values[-1] < 0:
            return self.step("high")

        point = self.estimate()
        if point is None:
            return self.low.x + self.width / 2

        # the next probe goes a little past the estimate, away from the end that the last probe
        # moved, so that the flip is bracketed from both sides
        last = self.history[-1]
        past = min(self.tolerance / 2, max(self.resolution / 2, abs(point - last.x) / 2))
        point += -past if last.high else past
        margin = self.resolution / 2
        return min(max(point, self.low.x + margin), self.high.x - margin)

    def step(self, end):
        reach = min(self.reach[end], self.width / 2)
        self.reach[end] *= 4
        return self.low.x + reach if end == "low" else self.high.x - reach

    def take(self, probe):
        end, other = ("high", "low") if probe.high else ("low", "high")
        if probe.high and probe.x >= self.high.x or not probe.high and probe.x <= self.low.x:
            raise FlipError(f"{self.key}: probe at {probe.x:.6g} is outside the bracket")
        if self.history[-1].high == probe.high:
            self.weight[other] /= 2
        self.weight[end] = 1.0
        setattr(self, end, probe)
        self.history.append(probe)


class Points(dict):
    """The points of one run, {key: x}; `open` names the keys whose searches are still going,
    so that a probe may skip the work that only finished searches would need."""

    def __init__(self, points, open_keys):
        super().__init__(points)
        self.open = frozenset(open_keys)


class Widening:
    """A search whose starting bracket held no flip: it keeps the end nearest the flip and steps
    outward from it, each step twice the last, as far as the outer window allows."""

    def __init__(self, key, near, step, limit):
        self.key = key
        self.near = near
        self.step = step
        self.limit = limit
        self.below = near.high

    def next_point(self):
        point = self.near.x - self.step if self.below else self.near.x + self.step
        return max(point, self.limit) if self.below else min(point, self.limit)

    def at_limit(self):
        return self.near.x == self.limit

    def take(self, probe):
        """The search once `probe` brackets the flip, or None while it does not."""
        if probe.high == self.near.high:
            if self.below and probe.x >= self.near.x or not self.below and probe.x <= self.near.x:
                raise FlipError(f"{self.key}: probe at {probe.x:.6g} does not step out of the bracket")
            self.near = probe
            self.step *= 2
            return None
        return (probe, self.near) if self.below else (self.near, probe)


def find_flips(probe, keys, low, high, bisections=2, runs=8, resolution=0.1, tolerance=None, saturation=math.inf,
               widen=0, outer=None):
    """Flips of several searches run in lockstep, one point each in every run.

    `probe(points)` takes {key: x} and returns {key: Probe}; `points.open` names the keys whose
    answers are still used. The first two runs check the bracket at `low` and `high`, which may
    be one bracket for every key or {key: x} each, the next `bisections` halve it, and the rest
    take secant steps until every flip is found (see the module's text; `tolerance` defaults to
    `resolution`). Where a starting bracket holds no flip, up to `widen` further runs step it
    outward, each step twice the last, within `outer` (low, high); without `outer` no bracket
    is stepped. A search that is not bracketed, or not found within `runs`, raises FlipError.
    """
    keys = list(keys)
    tolerance = resolution if tolerance is None else tolerance
    if not keys:
        raise ValueError("a flip search needs at least one key")
    lows = low if isinstance(low, dict) else dict.fromkeys(keys, low)
    highs = high if isinstance(high, dict) else dict.fromkeys(keys, high)
    if set(lows) != set(keys) or set(highs) != set(keys):
        raise ValueError(f"the starting brackets name {sorted(set(lows) | set(highs))}, not the keys {keys}")
    for key in keys:
        if not lows[key] < highs[key]:
            raise ValueError(f"{key}: the window {lows[key]:g} to {highs[key]:g} is empty")
        if not (0 < resolution < highs[key] - lows[key] and resolution <= tolerance):
            raise ValueError(f"resolution {resolution:g} and tolerance {tolerance:g} do not fit the window")
    if outer is not None:
        outer_low, outer_high = outer
        if any(not outer_low <= lows[key] < highs[key] <= outer_high for key in keys):
            raise ValueError(f"the outer window {outer_low:g} to {outer_high:g} does not hold every starting bracket")
    if widen < 0:
        raise ValueError(f"{widen} widening runs")
    if runs < 2 + bisections:
        raise ValueError(f"{runs} runs leave no room for the bracket check and {bisections} bisections")

    # bracket check
    ends = [ask(probe, Points({key: ends[key] for key in keys}, keys)) for ends in (lows, highs)]
    searches = {}
    widenings = {}
    failures = []
    for key in keys:
        at_low, at_high = ends[0][key], ends[1][key]
        if not at_low.high and at_high.high:
            searches[key] = Search(key, at_low, at_high, resolution, tolerance, saturation)
            continue
        # both ends on one side: the flip lies beyond the end nearest it
        limit = None
        if at_low.high == at_high.high and widen and outer is not None:
            limit = outer[0] if at_low.high else outer[1]
            near = at_low if at_low.high else at_high
        if limit is not None and near.x != limit:
            widenings[key] = Widening(key, near, at_high.x - at_low.x, limit)
        else:
            failures.append(
                f"{key}: no flip between {lows[key]:g} and {highs[key]:g} (decision {side(at_low)} at the low end, "
                f"{side(at_high)} at the high end)"
            )
    if failures:
        raise FlipError("; ".join(failures))
    used = 2
    widened = 0
    bisected = dict.fromkeys(keys, 0)

    # outward steps, bisection, then secant steps
    while used < runs and (widenings or not all(search.done for search in searches.values())):
        if widenings and widened == widen:
            break
        points = {}
        for key in keys:
            if key in widenings:
                points[key] = widenings[key].next_point()
            elif searches[key].done:
                # a finished search probes its middle, because every run holds a point for each key
                points[key] = (searches[key].low.x + searches[key].high.x) / 2
            elif bisected[key] < bisections:
                points[key] = (searches[key].low.x + searches[key].high.x) / 2
                bisected[key] += 1
            else:
                points[key] = searches[key].next_point()
        open_keys = [key for key in keys if key in widenings or not searches[key].done]
        try:
            answers = ask(probe, Points(points, open_keys))
        except FlipError as error:
            error.brackets = {key: (search.low.x, search.high.x) for key, search in searches.items()}
            raise
        used += 1
        if widenings:
            widened += 1
        for key in keys:
            if key not in open_keys:
                # a finished search still narrows on its middle where the run gave an answer
                if key in answers:
                    searches[key].take(answers[key])
            elif key in widenings:
                found = widenings[key].take(answers[key])
                if found is not None:
                    searches[key] = Search(key, *found, resolution, tolerance, saturation)
                    del widenings[key]
                elif widenings[key].at_limit():
                    failures.append(
                        f"{key}: no flip between {outer[0]:g} and {outer[1]:g} (decision {side(answers[key])} "
                        f"at {answers[key].x:g}, the end of the outer window)"
                    )
            else:
                searches[key].take(answers[key])
        if failures:
            raise FlipError("; ".join(failures))

    if widenings:
        raise FlipError(
            "; ".join(
                f"{key}: no flip found by {widened} steps out of the starting bracket "
                f"(decision {side(widening.near)} at {widening.near.x:.6g})"
                for key, widening in widenings.items()
            )
        )
    open_keys = [key for key, search in searches.items() if not search.done]
    if open_keys:
        raise FlipError(
            "; ".join(
                f"{key}: the flip is only bracketed to {searches[key].width:.4g} "
                f"(between {searches[key].low.x:.6g} and {searches[key].high.x:.6g}) after {used} runs"
                for key in open_keys
            )
        )
    return {key: Flip(search.low, search.high, used, search.fraction()) for key, search in searches.items()}


def ask(probe, points):
    answers = probe(points)
    missing = [key for key in points.open if key not in answers]
    if missing:
        raise FlipError(f"the probe gave no answer for {', '.join(map(str, sorted(missing)))}")
    for key, x in points.items():
        if key not in answers:
            continue
        answer = answers[key]
        if answer.x != x:
            raise FlipError(f"{key}: asked for {x:.6g}, answered for {answer.x:.6g}")
        for value in answer.values:
            if not math.isfinite(value):
                raise FlipError(f"{key}: a continuous value at {x:.6g} is not finite")
    return answers


def side(probe):
    return "high" if probe.high else "low"

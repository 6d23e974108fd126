import numpy as np
import pytest

from aladroop.search import BracketError, Threshold, bisect_one, search, worst

FULL_SCALE = 0.168
IDEAL = [(14 - 2 * k) / 14 * FULL_SCALE for k in range(15)]
OFFSETS = [3.1e-3, -2.4e-3, 1.7e-3, -0.6e-3, 5.2e-3, 0.0, -4.9e-3, 2.2e-3,
           -1.3e-3, 4.4e-3, -5.5e-3, 0.9e-3, -3.6e-3, 2.8e-3, -0.2e-3]
HALF_WIDTH = 0.012
ROUNDS = 10
RESOLUTION = HALF_WIDTH / 2 ** ROUNDS * (1 + 1e-9)


class Comparators:
    """Clocked comparators that hold their last decision, so they trip at
    T + h on a rising input and at T - h on a falling one."""

    def __init__(self, thresholds, hysteresis=0.0, inverted=(), state=None):
        self.thresholds = list(thresholds)
        self.hysteresis = hysteresis
        self.inverted = set(inverted)
        self.initial = state
        self.calls = []

    def __call__(self, levels):
        self.calls.append(list(levels))
        count = len(self.thresholds)
        state = list(self.initial) if self.initial is not None else [0] * count
        bits = []
        for level in levels:
            for k, threshold in enumerate(self.thresholds):
                trip = threshold - self.hysteresis if state[k] else threshold + self.hysteresis
                state[k] = int(level > trip)
            bits.append([1 - s if k in self.inverted else s for k, s in enumerate(state)])
        return bits


def actual():
    return [ideal + offset for ideal, offset in zip(IDEAL, OFFSETS)]


# known crossings

def test_known_thresholds():
    comparators = Comparators(actual())
    results = search(comparators, IDEAL, HALF_WIDTH, ROUNDS)

    assert len(comparators.calls) == ROUNDS + 2
    for k, (result, threshold) in enumerate(zip(results, actual())):
        assert abs(result.above - threshold) <= RESOLUTION, k
        assert abs(result.below - threshold) <= RESOLUTION, k
        assert abs(result.hysteresis) <= 2 * RESOLUTION, k
        assert result.signed_error(IDEAL[k]) == pytest.approx(OFFSETS[k], abs=RESOLUTION)


def test_schedule_layout():
    comparators = Comparators(actual())
    search(comparators, IDEAL, HALF_WIDTH, ROUNDS)
    top = [c + HALF_WIDTH for c in IDEAL]
    bottom = [c - HALF_WIDTH for c in IDEAL]

    first, second = comparators.calls[:2]
    assert first[1:16] == top and first[17:] == bottom[::-1]
    assert second[1:16] == bottom and second[17:] == top[::-1]
    for levels in comparators.calls:
        assert len(levels) == 32
        assert levels[0] > max(top) and levels[16] < min(bottom)
        assert all(a > b for a, b in zip(levels[:16], levels[1:16]))
        assert all(a < b for a, b in zip(levels[16:], levels[17:]))


def test_only_own_cycle_is_read():
    comparators = Comparators(actual())

    def scrambled(levels):
        bits = comparators(levels)
        count = len(IDEAL)
        own = {1 + k: k for k in range(count)}
        own.update({len(levels) - 1 - k: k for k in range(count)})
        return [[b if own.get(cycle) == k else 1 - b for k, b in enumerate(row)]
                for cycle, row in enumerate(bits)]

    results = search(scrambled, IDEAL, HALF_WIDTH, ROUNDS)
    for result, threshold in zip(results, actual()):
        assert abs(result.above - threshold) <= RESOLUTION
        assert abs(result.below - threshold) <= RESOLUTION


# hysteresis

def test_hysteresis_is_seen_from_both_sides():
    h = 7e-3
    state = np.random.default_rng(3).integers(0, 2, len(IDEAL))
    results = search(Comparators(IDEAL, hysteresis=h, state=state), IDEAL, HALF_WIDTH, ROUNDS)

    for ideal, result in zip(IDEAL, results):
        # a falling input keeps the 1 down to T - h, a rising one keeps the 0 up to T + h
        assert result.above == pytest.approx(ideal - h, abs=RESOLUTION)
        assert result.below == pytest.approx(ideal + h, abs=RESOLUTION)
        assert result.worst_error(ideal) == pytest.approx(h, abs=RESOLUTION)
        assert result.hysteresis == pytest.approx(-2 * h, abs=2 * RESOLUTION)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: expects above = T + h and below = T - h, as the review case words it, but a "
    "comparator that trips at T + h rising and T - h falling reads T - h from above"))
def test_hysteresis_as_worded_in_review():
    h = 7e-3
    results = search(Comparators(IDEAL, hysteresis=h), IDEAL, HALF_WIDTH, ROUNDS)
    for ideal, result in zip(IDEAL, results):
        assert result.above == pytest.approx(ideal + h, abs=RESOLUTION)
        assert result.below == pytest.approx(ideal - h, abs=RESOLUTION)


# worst-of picks

@pytest.mark.parametrize("values, expected", [
    ([3e-3, -5e-3], -5e-3),
    ([-5e-3, 3e-3], -5e-3),
    ([5e-3, -3e-3], 5e-3),
    ([-3e-3, 5e-3], 5e-3),
    ([1e-3, 4e-3, -2e-3], 4e-3),
])
def test_worst(values, expected):
    assert worst(values) == expected


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1e-3, float("nan")])


@pytest.mark.parametrize("above, below, signed", [
    (0.102, 0.095, -5e-3),
    (0.095, 0.102, -5e-3),
    (0.105, 0.098, 5e-3),
    (0.098, 0.105, 5e-3),
])
def test_threshold_error(above, below, signed):
    threshold = Threshold(above, below)
    assert threshold.signed_error(0.1) == pytest.approx(signed)
    assert threshold.worst_error(0.1) == pytest.approx(abs(signed))
    assert threshold.hysteresis == pytest.approx(above - below)


# wrong polarity and brackets

def test_inverted_comparator_raises():
    with pytest.raises(BracketError, match="comparator 6 "):
        search(Comparators(actual(), inverted={6}), IDEAL, HALF_WIDTH, ROUNDS)


@pytest.mark.parametrize("shift, approach, end", [
    (+0.020, "from above", "upper"),
    (-0.020, "from below", "lower"),
])
def test_threshold_outside_bracket_raises(shift, approach, end):
    thresholds = actual()
    thresholds[3] = IDEAL[3] + shift
    with pytest.raises(BracketError, match=f"comparator 3 {approach}: {end} end"):
        search(Comparators(thresholds), IDEAL, HALF_WIDTH, ROUNDS)


def test_hysteresis_beyond_bracket_raises():
    # T sits inside the bracket but T - h and T + h do not
    with pytest.raises(BracketError, match="comparator 0 from above: lower end"):
        search(Comparators(IDEAL, hysteresis=0.015), IDEAL, HALF_WIDTH, ROUNDS)


def test_simulation_failure_passes_through():
    def broken(levels):
        raise RuntimeError("ngspice died")

    with pytest.raises(RuntimeError, match="ngspice died"):
        search(broken, IDEAL, HALF_WIDTH, ROUNDS)


def test_malformed_decisions_raise():
    with pytest.raises(ValueError):
        search(lambda levels: [[1] * 15] * (len(levels) - 1), IDEAL, HALF_WIDTH, ROUNDS)
    with pytest.raises(ValueError):
        search(lambda levels: [[0.5] * 15] * len(levels), IDEAL, HALF_WIDTH, ROUNDS)


# single comparator

def test_bisect_one():
    calls = []

    def decide(level):
        calls.append(level)
        return int(level > 0.0123)

    found = bisect_one(decide, -0.04, 0.04, 12)
    assert found == pytest.approx(0.0123, abs=0.04 / 2 ** 12)
    assert calls[:2] == [-0.04, 0.04] and len(calls) == 14


@pytest.mark.parametrize("decide, end", [
    (lambda level: int(level > -0.05), "lower end"),
    (lambda level: int(level > 0.05), "upper end"),
    (lambda level: int(level < 0.01), "lower end"),
])
def test_bisect_one_bracket_errors(decide, end):
    with pytest.raises(BracketError, match=end):
        bisect_one(decide, -0.04, 0.04, 12)


def test_monte_carlo_sigma():
    sigma = 9e-3
    drawn = np.random.default_rng(1).normal(0.0, sigma, 30)

    # a draw outside the bracket would raise BracketError, not test the sigma
    assert np.max(np.abs(drawn)) < 0.04

    rounds = 14
    found = np.array([bisect_one(lambda level, t=t: int(level > t), -0.04, 0.04, rounds)
                      for t in drawn])

    assert np.max(np.abs(found - drawn)) <= 0.04 / 2 ** rounds
    drawn_sigma = np.std(drawn, ddof=1)
    assert np.std(found, ddof=1) == pytest.approx(drawn_sigma, abs=0.2e-3)
    assert np.std(found, ddof=1) == pytest.approx(sigma, abs=3 * sigma / np.sqrt(2 * 29))

import numpy as np
import pytest

from aladroop.search import BracketError, Threshold, bisect_one, search, seeded_search, worst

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


# seeded search: from above, then from below at the interval found from above

class Asymmetric(Comparators):
    """Comparators that trip at T falling but at T + extra rising, one extra for each."""

    def __init__(self, thresholds, extra):
        super().__init__(thresholds)
        self.extra = list(extra)

    def __call__(self, levels):
        self.calls.append(list(levels))
        state = [0] * len(self.thresholds)
        bits = []
        for level in levels:
            for k, threshold in enumerate(self.thresholds):
                state[k] = int(level > (threshold if state[k] else threshold + self.extra[k]))
            bits.append(list(state))
        return bits


def test_seeded_known_thresholds():
    comparators = Comparators(actual())
    results = seeded_search(comparators, IDEAL, HALF_WIDTH, ROUNDS)

    # ends, rounds and one check from below, with no fallback
    assert len(comparators.calls) == ROUNDS + 2
    for k, (result, threshold) in enumerate(zip(results, actual())):
        assert abs(result.above - threshold) <= RESOLUTION, k
        assert abs(result.below - threshold) <= RESOLUTION, k
        assert result.signed_error(IDEAL[k]) == pytest.approx(OFFSETS[k], abs=RESOLUTION)


def test_seeded_bench_settings_resolve_1p25_mv():
    thresholds = [ideal + offset for ideal, offset in zip(IDEAL, np.linspace(-9.3e-3, 9.7e-3, 15))]
    results = seeded_search(Comparators(thresholds), IDEAL, 0.010, 3)
    for result, threshold in zip(results, thresholds):
        assert abs(result.above - threshold) <= 1.25e-3 * (1 + 1e-9)
        assert abs(result.below - threshold) <= 1.25e-3 * (1 + 1e-9)


def test_seeded_shared_ends_are_read_once():
    comparators = Comparators(actual())
    seeded_search(comparators, IDEAL, HALF_WIDTH, ROUNDS)
    ends = comparators.calls[0]
    assert len(ends) == 17
    assert ends[1:] == pytest.approx([IDEAL[0] + HALF_WIDTH] + [c - HALF_WIDTH for c in IDEAL])


def test_seeded_passes_are_monotonic_and_approach_from_their_side():
    comparators = Comparators(actual())
    seeded_search(comparators, IDEAL, 0.010, ROUNDS)
    top = [c + 0.010 for c in IDEAL]
    bottom = [c - 0.010 for c in IDEAL]

    ends = comparators.calls[0]
    assert ends[1::2] == top and ends[2::2] == bottom
    for levels in comparators.calls[:-1]:
        assert levels[0] > max(top)
        assert all(a > b for a, b in zip(levels, levels[1:]))
    last = comparators.calls[-1]
    assert len(last) == 31 and last[0] < min(bottom)
    assert all(a < b for a, b in zip(last, last[1:]))


def test_seeded_hysteresis_falls_back_to_a_search_from_below():
    h = 7e-3
    comparators = Comparators(IDEAL, hysteresis=h)
    results = seeded_search(comparators, IDEAL, HALF_WIDTH, ROUNDS)

    # ends and rounds from above, the seeded check, one interval further, then ends and rounds from below
    assert len(comparators.calls) == 2 * ROUNDS + 4
    for ideal, result in zip(IDEAL, results):
        assert result.above == pytest.approx(ideal - h, abs=RESOLUTION)
        assert result.below == pytest.approx(ideal + h, abs=RESOLUTION)
        assert result.hysteresis == pytest.approx(-2 * h, abs=2 * RESOLUTION)


@pytest.mark.parametrize("extra", [[0.0, 4e-3], [4e-3, 0.0]])
def test_seeded_fallback_touches_only_the_misses(extra):
    extra = extra + [0.0] * 13
    comparators = Asymmetric(actual(), extra)
    results = seeded_search(comparators, IDEAL, HALF_WIDTH, ROUNDS)
    missed = extra.index(4e-3)

    for level in comparators.calls[ROUNDS + 2]:
        assert level < IDEAL[-1] - HALF_WIDTH or abs(level - IDEAL[missed]) <= HALF_WIDTH + 1e-12
    for k, (result, threshold) in enumerate(zip(results, actual())):
        assert result.above == pytest.approx(threshold, abs=RESOLUTION)
        assert result.below == pytest.approx(threshold + extra[k], abs=RESOLUTION)


@pytest.mark.parametrize("shift, approach, end", [
    (+0.020, "from above", "upper"),
    (-0.020, "from above", "lower"),
])
def test_seeded_threshold_outside_bracket_raises(shift, approach, end):
    thresholds = actual()
    thresholds[5] = IDEAL[5] + shift
    with pytest.raises(BracketError, match=f"comparator 5 {approach}: {end} end"):
        seeded_search(Comparators(thresholds), IDEAL, HALF_WIDTH, ROUNDS)


def test_seeded_rising_threshold_outside_bracket_raises():
    extra = [0.0] * 15
    extra[4] = 0.015
    with pytest.raises(BracketError, match="comparator 4 from below: upper end"):
        seeded_search(Asymmetric(actual(), extra), IDEAL, HALF_WIDTH, ROUNDS)


def test_seeded_inverted_comparator_raises():
    with pytest.raises(BracketError, match="comparator 9 "):
        seeded_search(Comparators(actual(), inverted={9}), IDEAL, HALF_WIDTH, ROUNDS)


def test_seeded_overlapping_brackets_raise():
    with pytest.raises(BracketError, match="not monotonic"):
        seeded_search(Comparators(actual()), IDEAL, 0.013, ROUNDS)


def test_seeded_garbled_decisions_raise():
    with pytest.raises(ValueError):
        seeded_search(lambda levels: [[1] * 15] * (len(levels) - 1), IDEAL, HALF_WIDTH, ROUNDS)
    with pytest.raises(ValueError):
        seeded_search(lambda levels: [[1] * 14] * len(levels), IDEAL, HALF_WIDTH, ROUNDS)
    with pytest.raises(ValueError):
        seeded_search(lambda levels: [[0.5] * 15] * len(levels), IDEAL, HALF_WIDTH, ROUNDS)


def test_seeded_simulation_failure_passes_through():
    def broken(levels):
        raise RuntimeError("ngspice died")

    with pytest.raises(RuntimeError, match="ngspice died"):
        seeded_search(broken, IDEAL, HALF_WIDTH, ROUNDS)


@pytest.mark.parametrize("extra, interval", [(2.0e-3, (2.5e-3, 5.0e-3)), (-2.0e-3, (-2.5e-3, 0.0))])
def test_seeded_miss_by_one_interval_costs_one_pass(extra, interval):
    # thresholds 1 mV above each center, inside the interval c to c + 2.5 mV that three rounds find
    thresholds = [c + 1.0e-3 for c in IDEAL]
    extras = [0.0] * 15
    extras[6] = extra
    comparators = Asymmetric(thresholds, extras)
    results = seeded_search(comparators, IDEAL, 0.010, 3)

    assert len(comparators.calls) == 3 + 3
    assert comparators.calls[-1][1:] == pytest.approx([IDEAL[6] + interval[extra > 0]])
    assert results[6].above == pytest.approx(IDEAL[6] + 1.25e-3)
    assert results[6].below == pytest.approx(IDEAL[6] + sum(interval) / 2)
    assert abs(results[6].below - thresholds[6] - extra) <= 1.25e-3
    for k in set(range(15)) - {6}:
        assert results[k].below == results[k].above == pytest.approx(IDEAL[k] + 1.25e-3)

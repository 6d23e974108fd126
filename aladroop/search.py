import math
import numbers
from dataclasses import dataclass


class BracketError(Exception):
    pass


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"non-finite value among {values}")
    return max(values, key=abs)


@dataclass(frozen=True)
class Threshold:
    above: float
    below: float

    def signed_error(self, ideal):
        return worst([self.above - ideal, self.below - ideal])

    def worst_error(self, ideal):
        return abs(self.signed_error(ideal))

    @property
    def hysteresis(self):
        return self.above - self.below


def check_bits(bits, cycles, count):
    if len(bits) != cycles:
        raise ValueError(f"simulate returned {len(bits)} cycles for {cycles} levels")
    for cycle, decisions in enumerate(bits):
        if len(decisions) != count:
            raise ValueError(f"cycle {cycle}: {len(decisions)} decisions for {count} comparators")
        for decision in decisions:
            if decision not in (0, 1):
                raise ValueError(f"cycle {cycle}: decision {decision!r} is not 0 or 1")


class Schedule:
    """One transient: a falling pass that approaches each comparator from
    above, then a rising pass that approaches each from below."""

    def __init__(self, high, low, from_above, from_below):
        count = len(from_above)
        self.levels = [high, *from_above, low, *reversed(from_below)]
        self.above_cycle = [1 + k for k in range(count)]
        self.below_cycle = [len(self.levels) - 1 - k for k in range(count)]

        falling = self.levels[:count + 1]
        rising = self.levels[count + 1:]
        if any(b >= a for a, b in zip(falling, falling[1:])):
            raise BracketError(f"falling pass is not monotonic: {falling}")
        if any(b <= a for a, b in zip(rising, rising[1:])):
            raise BracketError(f"rising pass is not monotonic: {rising}")

    def run(self, simulate):
        count = len(self.above_cycle)
        bits = simulate(list(self.levels))
        check_bits(bits, len(self.levels), count)
        above = [bits[self.above_cycle[k]][k] for k in range(count)]
        below = [bits[self.below_cycle[k]][k] for k in range(count)]
        return above, below


def check_ends(decisions, levels, expected, approach, end):
    for k, decision in enumerate(decisions):
        if decision != expected:
            raise BracketError(
                f"comparator {k} {approach}: {end} end {levels[k]:.6g} V reads "
                f"{decision}, so its threshold lies outside the bracket")


def narrow(bracket, trial, decision):
    if decision:
        bracket[1] = trial
    else:
        bracket[0] = trial


def brackets(centers, half_width, rounds):
    """Bracket ends of every comparator and the lead-in levels a full bracket beyond the outermost."""
    count = len(centers)
    if count == 0:
        raise ValueError("no comparators")
    if any(b >= a for a, b in zip(centers, centers[1:])):
        raise ValueError("centers must descend, comparator 0 highest")
    if isinstance(half_width, numbers.Real):
        half_width = [half_width] * count
    if len(half_width) != count or min(half_width) <= 0:
        raise ValueError("one positive half width per comparator")
    if rounds < 1:
        raise ValueError("at least one bisection round")

    bottom = [c - w for c, w in zip(centers, half_width)]
    top = [c + w for c, w in zip(centers, half_width)]
    margin = 2 * max(half_width)
    return count, bottom, top, max(top) + margin, min(bottom) - margin


def search(simulate, centers, half_width, rounds):
    count, bottom, top, high, low = brackets(centers, half_width, rounds)

    # bracket ends
    above, below = Schedule(high, low, top, bottom).run(simulate)
    check_ends(above, top, 1, "from above", "upper")
    check_ends(below, bottom, 0, "from below", "lower")
    above, below = Schedule(high, low, bottom, top).run(simulate)
    check_ends(above, bottom, 0, "from above", "lower")
    check_ends(below, top, 1, "from below", "upper")

    # bisection
    above_bracket = [[lo, hi] for lo, hi in zip(bottom, top)]
    below_bracket = [[lo, hi] for lo, hi in zip(bottom, top)]
    for _ in range(rounds):
        above_trial = [(lo + hi) / 2 for lo, hi in above_bracket]
        below_trial = [(lo + hi) / 2 for lo, hi in below_bracket]
        above, below = Schedule(high, low, above_trial, below_trial).run(simulate)
        for k in range(count):
            narrow(above_bracket[k], above_trial[k], above[k])
            narrow(below_bracket[k], below_trial[k], below[k])

    return [Threshold((a_lo + a_hi) / 2, (b_lo + b_hi) / 2)
            for (a_lo, a_hi), (b_lo, b_hi) in zip(above_bracket, below_bracket)]


def bisect_one(decide, lo, hi, rounds):
    if not lo < hi:
        raise ValueError(f"empty bracket {lo} to {hi}")
    if rounds < 1:
        raise ValueError("at least one bisection round")

    def ask(level):
        decision = decide(level)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} at {level:.6g} V is not 0 or 1")
        return decision

    if ask(lo) != 0:
        raise BracketError(f"lower end {lo:.6g} V reads 1")
    if ask(hi) != 1:
        raise BracketError(f"upper end {hi:.6g} V reads 0")

    for _ in range(rounds):
        trial = (lo + hi) / 2
        if ask(trial):
            hi = trial
        else:
            lo = trial
    return (lo + hi) / 2


def run_pass(simulate, lead, probes, count, falling):
    """One transient: the lead level, then each (comparator, level) probe in turn, in one direction.

    Consecutive probes at the same level, such as the shared end of two touching brackets,
    are read from one simulated level. Returns the decision of each probe's own comparator.
    """
    levels, index = [lead], []
    for _, level in probes:
        if abs(level - levels[-1]) > 1e-12 or len(levels) == 1:
            levels.append(level)
        index.append(len(levels) - 1)
    steps = list(zip(levels, levels[1:]))
    if any((b >= a) if falling else (b <= a) for a, b in steps):
        raise BracketError(f"{'falling' if falling else 'rising'} pass is not monotonic: {levels}")
    bits = simulate(list(levels))
    check_bits(bits, len(levels), count)
    return [bits[i][k] for i, (k, _) in zip(index, probes)]


def check_end(comparator, approach, end, level, decision, expected):
    if decision != expected:
        raise BracketError(
            f"comparator {comparator} {approach}: {end} end {level:.6g} V reads "
            f"{decision}, so its threshold lies outside the bracket")


def seeded_search(simulate, centers, half_width, rounds):
    """Bisects every threshold from above, then checks it from below at the ends of the
    interval found from above, which seeds a bracket of one resolution step.

    A comparator that reads alike at both ends from below is read once more from below, one
    interval further in the direction its decisions point. Where that fails too, it is
    bisected again from below over its whole bracket, after a check of that bracket's ends.
    """
    count, bottom, top, high, low = brackets(centers, half_width, rounds)

    # bracket ends from above
    probes = [(k, level) for k in range(count) for level in (top[k], bottom[k])]
    decisions = run_pass(simulate, high, probes, count, falling=True)
    for k in range(count):
        check_end(k, "from above", "upper", top[k], decisions[2 * k], 1)
        check_end(k, "from above", "lower", bottom[k], decisions[2 * k + 1], 0)

    # bisection from above
    above = [[lo, hi] for lo, hi in zip(bottom, top)]
    for _ in range(rounds):
        trials = [(lo + hi) / 2 for lo, hi in above]
        decisions = run_pass(simulate, high, list(enumerate(trials)), count, falling=True)
        for k in range(count):
            narrow(above[k], trials[k], decisions[k])

    # from below at the ends of the interval found from above
    probes = [(k, level) for k in reversed(range(count)) for level in above[k]]
    decisions = run_pass(simulate, low, probes, count, falling=False)
    below = {}
    shifts = {}
    for i, k in enumerate(reversed(range(count))):
        lo, hi = above[k]
        width = hi - lo
        seen = (decisions[2 * i], decisions[2 * i + 1])
        if seen == (0, 1):
            below[k] = [lo, hi]
        elif seen == (1, 1) and lo - width >= bottom[k] - 1e-12:
            shifts[k] = (lo - width, lo, 0)
        elif seen == (0, 0) and hi + width <= top[k] + 1e-12:
            shifts[k] = (hi, hi + width, 1)

    # one interval further where the interval read alike at both ends from below
    if shifts:
        probes = [(k, shifts[k][shifts[k][2]]) for k in reversed(sorted(shifts))]
        decisions = run_pass(simulate, low, probes, count, falling=False)
        for (k, _), decision in zip(probes, decisions):
            lo, hi, expected = shifts[k]
            if decision == expected:
                below[k] = [lo, hi]
    misses = [k for k in range(count) if k not in below]

    # whole bracket from below where the seed missed
    if misses:
        probes = [(k, level) for k in reversed(misses) for level in (bottom[k], top[k])]
        decisions = run_pass(simulate, low, probes, count, falling=False)
        for i, k in enumerate(reversed(misses)):
            check_end(k, "from below", "lower", bottom[k], decisions[2 * i], 0)
            check_end(k, "from below", "upper", top[k], decisions[2 * i + 1], 1)
            below[k] = [bottom[k], top[k]]
        for _ in range(rounds):
            trials = [(k, sum(below[k]) / 2) for k in reversed(misses)]
            decisions = run_pass(simulate, low, trials, count, falling=False)
            for (k, trial), decision in zip(trials, decisions):
                narrow(below[k], trial, decision)

    return [Threshold(sum(above[k]) / 2, sum(below[k]) / 2) for k in range(count)]

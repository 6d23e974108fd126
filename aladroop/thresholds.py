"""Thresholds of all 15 comparators on the whole quantizer, bisected from above and from below."""

import argparse
import sys

from .levels import InvalidLevel
from .quantizer import SPAN, VSET, comparator_bits, corner, edge, simulate
from .search import BracketError, seeded_search, worst
from .spice import SimulationError
from .waves import crossing, window_mean

# 50 ps moved no threshold against 10 ps, and 100 ps stopped with 'timestep too small'
MAX_STEP = 50e-12
INTEGRATION = 0.4e-9
INPUT_LINES = ["rail", "set"]
REFERENCE_LINES = ["setref", "refp", "refn"]
LINES = INPUT_LINES + REFERENCE_LINES


def ideal(span):
    return [(14 - 2 * n) / 14 * span for n in range(15)]


def settled_levels(level, span):
    """The level each line settles to, that of its own source, with rail - set = level."""
    return {"rail": VSET + level, "set": VSET, "setref": VSET, "refp": VSET + span, "refn": VSET - span}


def line_deviations(result, reads, span, vdd, window=INTEGRATION):
    """Each line's deviation from its settled level, averaged over the integration window of every read cycle.

    reads holds (cycle, level) pairs. The window opens where xdut.ck rises through vdd/2.
    """
    missing = [f"xdut.{line}" for line in LINES if f"xdut.{line}" not in result.waves]
    if missing:
        raise SimulationError("no wave of " + ", ".join(missing))
    sums = {line: 0.0 for line in LINES}
    for cycle, level in reads:
        start = crossing(result.time, result.waves["xdut.ck"], vdd / 2, edge(cycle), edge(cycle) + 0.5e-9,
                         direction=1)
        if start is None:
            raise SimulationError(f"cycle {cycle}: ck does not rise after the clock edge")
        settled = settled_levels(level, span)
        for line in LINES:
            mean = window_mean(result.time, result.waves[f"xdut.{line}"], start, start + window)
            sums[line] += mean - settled[line]
    if not reads:
        raise ValueError("no read cycles")
    return {line: total / len(reads) for line, total in sums.items()}


def line_difference(deviations):
    """Largest difference between the mean deviation of an input line and that of a reference line."""
    return max(abs(deviations[a] - deviations[b]) for a in INPUT_LINES for b in REFERENCE_LINES)


def print_deviations(runs):
    """Prints each line's deviation over the read cycles of every run, from (deviations, reads) pairs."""
    reads = sum(count for _, count in runs)
    mean = {line: sum(run[line] * count for run, count in runs) / reads for line in LINES}
    for line in LINES:
        print(f"{line}_deviation_mv = {1e3 * mean[line]:.3f}")
    print(f"line_difference_mv = {1e3 * line_difference(mean):.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", choices=SPAN, required=True)
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--half-width", type=float, default=0.010)
    args = parser.parse_args()
    settings = corner()
    vdd = settings["vdd"]
    span = SPAN[args.range]
    centers = ideal(span)
    runs = []
    deviations = []

    # each level is held for a settling cycle and read in the next, because a step of one
    # threshold spacing leaves about a tenth of itself on rail after one cycle. The first
    # level is held above every bracket, so its two cycles also serve as the discarded lead.
    def run_levels(levels):
        name = f"thresholds_{len(runs)}"
        runs.append(name)
        padded = [level for level in levels for _ in range(2)]
        saves = ["xdut.ck"] + [f"xdut.{line}" for line in LINES]
        result, bits = simulate(name, padded, args.range, settings, extra_save=saves, max_step=MAX_STEP)
        read = list(range(1, len(padded), 2))

        measured = [(cycle, padded[cycle]) for cycle in read[1:]]
        deviations.append((line_deviations(result, measured, span, vdd), len(measured)))
        ordered = comparator_bits(bits)
        return [ordered[cycle] for cycle in read]

    # line deviations are printed even when a bracket check fails, because they show why
    try:
        thresholds = seeded_search(run_levels, centers, args.half_width, args.rounds)
    finally:
        if deviations:
            print_deviations(deviations)

    errors = [t.signed_error(c) for t, c in zip(thresholds, centers)]
    for n, (t, c) in enumerate(zip(thresholds, centers)):
        print(f"comparator {n:2d}: ideal {1e3 * c:+8.2f} mV, from above {1e3 * t.above:+8.2f}, "
              f"from below {1e3 * t.below:+8.2f}", file=sys.stderr)
    print(f"resolution_mv = {1e3 * args.half_width / 2 ** args.rounds:.3f}")
    print(f"error_mv = {1e3 * abs(worst(errors)):.3f}")
    print(f"hysteresis_mv = {1e3 * abs(worst([t.hysteresis for t in thresholds])):.3f}")
    for n, t in enumerate(thresholds):
        print(f"threshold_{n:02d}_mv = {1e3 * (t.above + t.below) / 2:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel) as error:
        sys.exit(f"thresholds: {error}")

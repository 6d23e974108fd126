"""Thresholds of all 15 comparators on the whole quantizer, bisected from above and from below."""

import argparse
import sys

from .levels import InvalidLevel
from .quantizer import SPAN, VSET, comparator_bits, corner, edge, simulate
from .search import BracketError, search, worst
from .spice import SimulationError

LEAD = 2
RELEASE = 0.1e-9


def ideal(span):
    return [(14 - 2 * n) / 14 * span for n in range(15)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", choices=SPAN, required=True)
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--half-width", type=float, default=0.010)
    args = parser.parse_args()
    settings = corner()
    span = SPAN[args.range]
    centers = ideal(span)
    kicks = {"rail": [], "ref": []}
    runs = []

    # each level is held for a settling cycle and read in the next, because a step of one
    # threshold spacing leaves about a tenth of itself on rail after one cycle
    def run_levels(levels):
        name = f"thresholds_{len(runs)}"
        runs.append(name)
        padded = [levels[0]] * LEAD + [level for level in levels for _ in range(2)]
        result, bits = simulate(name, padded, args.range, settings,
                                extra_save=["xdut.rail", "xdut.set", "xdut.refp", "xdut.refn"])
        read = list(range(LEAD + 1, len(padded), 2))

        # input and reference deviation at release
        for cycle in read:
            t = edge(cycle) + RELEASE
            kicks["rail"].append(result.value("xdut.rail", t) - result.value("xdut.set", t) - padded[cycle])
            kicks["ref"].append(worst([result.value("xdut.refp", t) - VSET - span,
                                       result.value("xdut.refn", t) - VSET + span]))
        ordered = comparator_bits(bits)
        return [ordered[cycle] for cycle in read]

    thresholds = search(run_levels, centers, args.half_width, args.rounds)

    errors = [t.signed_error(c) for t, c in zip(thresholds, centers)]
    for n, (t, c) in enumerate(zip(thresholds, centers)):
        print(f"comparator {n:2d}: ideal {1e3 * c:+8.2f} mV, from above {1e3 * t.above:+8.2f}, "
              f"from below {1e3 * t.below:+8.2f}", file=sys.stderr)
    print(f"resolution_mv = {1e3 * args.half_width / 2 ** args.rounds:.3f}")
    print(f"error_mv = {1e3 * abs(worst(errors)):.3f}")
    print(f"hysteresis_mv = {1e3 * abs(worst([t.hysteresis for t in thresholds])):.3f}")
    for n, t in enumerate(thresholds):
        print(f"threshold_{n:02d}_mv = {1e3 * (t.above + t.below) / 2:.3f}")
    print(f"kick_rail_mv = {1e3 * abs(worst(kicks['rail'])):.3f}")
    print(f"kick_ref_mv = {1e3 * abs(worst(kicks['ref'])):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel) as error:
        sys.exit(f"thresholds: {error}")

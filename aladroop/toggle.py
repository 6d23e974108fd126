"""Cycles until the codes are right after the range pin toggles, slowest of four cases."""

import sys

from .levels import InvalidLevel
from .quantizer import EDGE, LEAD, SPAN, edge, corner, simulate
from .spice import SimulationError

SETTLE = 2
OBSERVE = 6
TOGGLE_LEAD = 50e-12

# rail - set, range before, range after
CASES = [
    (+0.156, "coarse", "fine"),
    (+0.208, "fine", "coarse"),
    (-0.156, "coarse", "fine"),
    (-0.208, "fine", "coarse"),
]


def expected_code(level, span_range):
    span = SPAN[span_range]
    return sum(1 for n in range(15) if (14 - 2 * n) / 14 * span < level)


def main():
    settings = corner()
    vdd = settings["vdd"]
    pin = {"fine": 0.0, "coarse": vdd}

    # the settled start's lead, at the first level in the first range
    levels, range_points, windows = [CASES[0][0]] * LEAD, [(0.0, pin[CASES[0][1]])], []
    for level, before, after in CASES:
        first = len(levels) + SETTLE
        levels += [level] * (SETTLE + OBSERVE)
        toggle = edge(first) - TOGGLE_LEAD
        range_points += [(toggle - EDGE, pin[before]), (toggle, pin[after])]
        windows.append((first, level, after))

    _, bits = simulate("toggle", levels, None, settings, range_points=range_points)

    slowest = 0
    for first, level, after in windows:
        target = expected_code(level, after)
        codes = [sum(bits[cycle]) for cycle in range(first, first + OBSERVE)]
        wrong = [i for i, code in enumerate(codes) if code != target]
        cycles = wrong[-1] + 2 if wrong else 1
        print(f"{1e3 * level:+.0f} mV to {after}: codes {codes}, expected {target}, right from cycle {cycles}",
              file=sys.stderr)
        slowest = max(slowest, cycles)
    print(f"cycles = {slowest}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, InvalidLevel) as error:
        sys.exit(f"toggle: {error}")

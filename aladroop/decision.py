"""Decision time of comparator 1 on the whole quantizer at 12 mV of overdrive, both polarities."""

import sys

from .levels import InvalidLevel
from .quantizer import SPAN, comparator_bits, corner, edge, simulate
from .search import BracketError, bisect_one
from .spice import SimulationError
from .waves import crossing

LEAD = 2
SETTLE = 6
OVERDRIVE = 0.012
# wider than the threshold limit, because the row is the decision time about the own threshold
BRACKET = 0.030
FULL_SCALE = 0.2
OUTPUT = "therm13"


def main():
    settings = corner()
    vdd = settings["vdd"]
    ideal = 12 / 14 * SPAN["fine"]
    runs = []

    # the lines and vb take several cycles from the operating point to their periodic state,
    # so each level is read after SETTLE cycles; the 50 ps step is the threshold search's own
    def decide(level):
        name = f"bisect_{len(runs)}"
        runs.append(name)
        _, bits = simulate(name, [level] * (SETTLE + 1), "fine", settings, max_step=50e-12)
        return comparator_bits(bits)[SETTLE][1]

    threshold = bisect_one(decide, ideal - BRACKET, ideal + BRACKET, 6)
    print(f"comparator 1 threshold {1e3 * threshold:.2f} mV", file=sys.stderr)

    # full-scale decisions both ways, then one settling cycle, because a full-scale step
    # leaves several millivolts on rail after one cycle
    levels = [-FULL_SCALE, FULL_SCALE] * LEAD + [threshold - OVERDRIVE]
    first = len(levels)
    levels += [threshold + OVERDRIVE, threshold - OVERDRIVE] * 3
    saves = ["clk", "xdut.ck", "xdut.xslice01.bankl", "xdut.xslice01.bankr"]
    result, bits = simulate("decision", levels, "fine", settings, extra_save=saves)

    times, residues = [], []
    for cycle in range(LEAD, len(levels)):
        # bank drains of comparator 1 where ck rises, on every cycle after the first two
        rise = crossing(result.time, result.waves["xdut.ck"], vdd / 2, edge(cycle), edge(cycle) + 0.5e-9, direction=1)
        if rise is None:
            raise SimulationError(f"cycle {cycle}: ck never rose")
        residues.append(result.value("xdut.xslice01.bankl", rise) - result.value("xdut.xslice01.bankr", rise))
        if cycle < first:
            continue

        expected = 1 if levels[cycle] > threshold else 0
        if comparator_bits(bits)[cycle][1] != expected:
            raise SimulationError(f"cycle {cycle}: comparator 1 decided {1 - expected} at "
                                  f"{1e3 * (levels[cycle] - threshold):+.1f} mV of overdrive")
        start = crossing(result.time, result.waves["clk"], vdd / 2, edge(cycle) - 0.2e-9, edge(cycle) + 0.2e-9)
        if start is None:
            raise SimulationError(f"cycle {cycle}: no clock edge found")
        done = crossing(result.time, result.waves[OUTPUT], vdd / 2, start, edge(cycle) + 2.4e-9)

        # an output that keeps its level needs no transition
        if done is None:
            previous = comparator_bits(bits)[cycle - 1][1]
            if previous == expected:
                continue
            raise SimulationError(f"cycle {cycle}: therm13 never crossed vdd/2")
        times.append(done - start)

    if not times:
        raise SimulationError("no decision changed the output")
    print(f"time_ns = {1e9 * max(times):.4f}")
    print(f"equalization_mv = {1e3 * max(abs(r) for r in residues):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel) as error:
        sys.exit(f"decision: {error}")

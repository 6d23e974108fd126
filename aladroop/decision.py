"""Decision time of comparator 1 on the whole quantizer at 12 mV of overdrive, both polarities."""

import sys

import numpy as np

from .levels import InvalidLevel
from .quantizer import SPAN, comparator_bits, corner, edge, simulate
from .search import BracketError, bisect_one
from .spice import SimulationError

LEAD = 2
OVERDRIVE = 0.012
OUTPUT = "therm13"


def crossing(time, wave, level, start, stop):
    """First time after start at which wave crosses level, or None."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window] - level
    change = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    if not len(change):
        return None
    i = change[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main():
    settings = corner()
    vdd = settings["vdd"]
    ideal = 12 / 14 * SPAN["fine"]
    runs = []

    def decide(level):
        name = f"bisect_{len(runs)}"
        runs.append(name)
        _, bits = simulate(name, [level] * (LEAD + 1), "fine", settings)
        return comparator_bits(bits)[LEAD][1]

    threshold = bisect_one(decide, ideal - 0.010, ideal + 0.010, 5)
    print(f"comparator 1 threshold {1e3 * threshold:.2f} mV", file=sys.stderr)

    levels = [threshold - OVERDRIVE] * LEAD
    levels += [threshold + OVERDRIVE, threshold - OVERDRIVE] * 3
    saves = ["clk", "xdut.rst", "xdut.xslice01.outl", "xdut.xslice01.outr"]
    result, bits = simulate("decision", levels, "fine", settings, extra_save=saves)

    times, residues = [], []
    for cycle in range(LEAD, len(levels)):
        expected = 1 if levels[cycle] > threshold else 0
        if comparator_bits(bits)[cycle][1] != expected:
            raise SimulationError(f"cycle {cycle}: comparator 1 decided {1 - expected} at "
                                  f"{1e3 * (levels[cycle] - threshold):+.1f} mV of overdrive")
        start = crossing(result.time, result.waves["clk"], vdd / 2, edge(cycle) - 0.2e-9, edge(cycle) + 0.2e-9)
        done = crossing(result.time, result.waves[OUTPUT], vdd / 2, start, edge(cycle) + 2.4e-9) if start else None
        if start is None:
            raise SimulationError(f"cycle {cycle}: no clock edge found")

        # an output that keeps its level needs no transition
        if done is None:
            previous = comparator_bits(bits)[cycle - 1][1]
            if previous == expected:
                continue
            raise SimulationError(f"cycle {cycle}: therm13 never crossed vdd/2")
        times.append(done - start)

        # output equalization where rst crosses vdd/2 on its way down
        release = crossing(result.time, result.waves["xdut.rst"], vdd / 2, start, start + 1e-9)
        if release is None:
            raise SimulationError(f"cycle {cycle}: rst never fell")
        residues.append(result.value("xdut.xslice01.outl", release) - result.value("xdut.xslice01.outr", release))

    if not times:
        raise SimulationError("no decision changed the output")
    print(f"time_ns = {1e9 * max(times):.4f}")
    print(f"equalization_mv = {1e3 * max(abs(r) for r in residues):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel) as error:
        sys.exit(f"decision: {error}")

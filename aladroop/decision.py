"""Decision time of comparator 1 on the whole quantizer at 12 mV of overdrive, both polarities, and its
memory of a full-scale cycle."""

import os
import sys

from . import memory
from .levels import InvalidLevel
from .quantizer import LEAD, SPAN, comparator_bits, corner, edge, simulate
from .search import BracketError, bisect_one
from .spice import SimulationError
from .waves import crossing

OVERDRIVE = 0.012
# wider than the threshold limit, because the row is the decision time about the own threshold
BRACKET = 0.030
ROUNDS = 7
FULL_SCALE = 0.2
OUTPUT = "therm13"
# the threshold search's step limit, in every run
MAX_STEP = 50e-12
SLICE = "xdut.xslice01"


def timing_levels(threshold, overdrive=OVERDRIVE, full_scale=FULL_SCALE, lead=LEAD):
    """Settling cycles, full-scale decisions both ways, then alternating steps about the threshold."""
    below, above = threshold - overdrive, threshold + overdrive
    # the input moves 1.5 ns before the edge of its cycle, so the cycle after the lead holds the
    # lead's level too, which keeps vb's check at the end of the lead clear of the first step
    return [below] * (lead + 1) + [-full_scale, full_scale] * 2 + [below] + [above, below] * 3


def judge(decisions, levels, threshold, first, label):
    """Every cycle from first on must decide as its level lies against the threshold."""
    if len(decisions) != len(levels):
        raise SimulationError(f"{label}: {len(decisions)} decisions for {len(levels)} cycles")
    for cycle in range(first, len(levels)):
        expected = int(levels[cycle] > threshold)
        if decisions[cycle] != expected:
            raise SimulationError(f"{label}: cycle {cycle} at {1e3 * levels[cycle]:+.2f} mV "
                                  f"({1e3 * (levels[cycle] - threshold):+.2f} mV from the threshold): "
                                  f"comparator 1 decided {decisions[cycle]}")


def main():
    settings = corner()
    vdd = settings["vdd"]
    label = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    ideal = 12 / 14 * SPAN["fine"]
    runs = []

    # steady threshold, one judged cycle a run after the settling lead
    def decide(level):
        name = f"bisect_{len(runs)}"
        runs.append(name)
        _, bits = simulate(name, [level] * (LEAD + 1), "fine", settings, max_step=MAX_STEP)
        return comparator_bits(bits)[LEAD][1]

    threshold = bisect_one(decide, ideal - BRACKET, ideal + BRACKET, ROUNDS)
    half_step = BRACKET / 2 ** ROUNDS
    steady = (threshold - half_step, threshold + half_step)
    print(f"{label}: comparator 1 threshold {1e3 * threshold:+.2f} mV", file=sys.stderr)

    # every cycle after the lead is judged, the full-scale cycles and the one after them too
    levels = timing_levels(threshold)
    saves = ["clk", "xdut.ck", f"{SLICE}.bankl", f"{SLICE}.bankr"]
    # the step limit of the run that checked vb's start, since vb after the lead moved 2.3 mV
    # at slow_cold under ngspice's own limit
    result, bits = simulate("decision", levels, "fine", settings, extra_save=saves, max_step=MAX_STEP)
    decisions = [row[1] for row in comparator_bits(bits)]
    judge(decisions, levels, threshold, LEAD, f"decision at {label}")

    times, residues = [], []
    for cycle in range(LEAD, len(levels)):
        # bank drains of comparator 1 where ck rises
        rise = crossing(result.time, result.waves["xdut.ck"], vdd / 2, edge(cycle), edge(cycle) + 0.5e-9, direction=1)
        if rise is None:
            raise SimulationError(f"cycle {cycle}: ck never rose")
        residues.append(result.value(f"{SLICE}.bankl", rise) - result.value(f"{SLICE}.bankr", rise))
        if cycle == LEAD or decisions[cycle] == decisions[cycle - 1]:
            continue

        start = crossing(result.time, result.waves["clk"], vdd / 2, edge(cycle) - 0.2e-9, edge(cycle) + 0.2e-9)
        if start is None:
            raise SimulationError(f"cycle {cycle}: no clock edge found")
        done = crossing(result.time, result.waves[OUTPUT], vdd / 2, start, edge(cycle) + 2.4e-9)
        if done is None:
            raise SimulationError(f"cycle {cycle}: therm13 never crossed vdd/2")
        times.append(done - start)
    if not times:
        raise SimulationError("no decision changed the output")

    # the level of the cycle after each full-scale cycle, bisected
    def run(levels):
        name = f"memory_{len(runs)}"
        runs.append(name)
        nodes = {"rail": "xdut.rail", "set": "xdut.set"}
        nodes.update({node: f"{SLICE}.{node}" for node in memory.RESET_NODES})
        result, bits = simulate(name, levels, "fine", settings, extra_save=list(nodes.values()), max_step=MAX_STEP)
        waves = {short: result.waves[long] for short, long in nodes.items()}
        return [row[1] for row in comparator_bits(bits)], result.time, waves

    found = [memory.after_full_scale(run, polarity, FULL_SCALE, steady, LEAD, f"memory at {label}")
             for polarity in memory.POLARITIES]
    shift, residue = memory.figures(threshold, found, label)

    print(f"time_ns = {1e9 * max(times):.4f}")
    print(f"equalization_mv = {1e3 * max(abs(r) for r in residues):.4f}")
    print(f"memory_mv = {1e3 * shift:.3f}")
    print(f"reset_residue_mv = {1e3 * residue:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel, memory.MeasurementError, ValueError) as error:
        sys.exit(f"decision at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}: {error}")

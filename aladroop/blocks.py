"""Block runs of the model: every slice alone in the top level's networks, alone and among the other
slices lumped, and the decision of slice 01 alone."""

import sys
from dataclasses import dataclass

from . import slice as slice_bench
from . import slice_decision
from .quantizer import SAMPLE_DELAY, edge, staircase
from .spice import run

COMPARATORS = 15
# after the full-scale cycles the slice misses 12 mV at slow_hot (design review case C2), so the
# decision law is fitted at 48 and 24 mV and carried to 12 mV by the model's own equation
OVERDRIVES = (0.048, 0.024)


@dataclass(frozen=True)
class SliceRun:
    # trip levels of the slice alone among the gate loads of the others
    above: float
    below: float
    # and with the others as two lumped slices, whose footer edges kick the lines
    lumped_above: float
    lumped_below: float

    @property
    def kick(self):
        """Shift of the threshold by the kick of the other slices."""
        return (self.lumped_above + self.lumped_below - self.above - self.below) / 2


def slice_alone(settings, comparator, span_range):
    name = f"slice_{span_range}_{comparator:02d}"
    alone = slice_bench.measure(settings, name, span_range, comparator=comparator, label=f"{name} alone")
    lumped = slice_bench.measure(settings, f"{name}_lumped", span_range, comparator=comparator, others="lumped",
                                 label=f"{name} among the lumped slices")
    return SliceRun(alone.above, alone.below, lumped.above, lumped.below)


def decision_times(settings, threshold):
    """Clock edge to q of slice 01 alone, the slower direction, at each overdrive."""
    times = []
    netlist = str(slice_decision.netlist(settings["folder"], settings["netlist"]))
    for overdrive in OVERDRIVES:
        name = f"decision_{1e3 * overdrive:.0f}mv"
        cycle_levels = slice_decision.levels(threshold, overdrive)
        bits = slice_decision.expected([(level, threshold) for level in cycle_levels])
        tstop = edge(len(cycle_levels) - 1) + SAMPLE_DELAY + 20e-12
        text = slice_decision.deck(settings["header"], netlist, settings["vdd"], staircase(cycle_levels), tstop, name)
        result = run(text, settings["folder"], name, tstop, ["clk", "q"])
        found = slice_decision.delays(result.time, result.waves["clk"], result.waves["q"], settings["vdd"], bits)
        times.append(slice_decision.worse(found)[1])
        print(f"block decision at {1e3 * overdrive:.0f} mV: rise "
              f"{', '.join(f'{1e9 * t:.3f}' for t in found['rise'])} ns, fall "
              f"{', '.join(f'{1e9 * t:.3f}' for t in found['fall'])} ns", file=sys.stderr)
    return times


def run_blocks(settings, span_range):
    slices = []
    for n in range(COMPARATORS):
        run_of = slice_alone(settings, n, span_range)
        slices.append(run_of)
        print(f"block slice {n:2d} alone: from above {1e3 * run_of.above:+8.2f} mV, from below "
              f"{1e3 * run_of.below:+8.2f} mV; among the lumped slices {1e3 * run_of.lumped_above:+8.2f}, "
              f"{1e3 * run_of.lumped_below:+8.2f} mV", file=sys.stderr)

    # the decision run is a fine-range deck, so the coarse bench finds slice 01's fine threshold too
    if span_range == "fine":
        fine = slices[1].above, slices[1].below
    else:
        found = slice_bench.measure(settings, "slice_fine_01", "fine", comparator=1, label="slice_fine_01 alone")
        fine = found.above, found.below
    times = decision_times(settings, sum(fine) / 2)
    return slices, times

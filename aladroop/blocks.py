"""Block runs of the model: every slice alone in the top level's networks, and the decision of slice 01 alone."""

import sys
from dataclasses import dataclass

from . import slice as slice_bench
from . import slice_decision
from .levels import bit
from .quantizer import SAMPLE_DELAY, SPAN, VSET, edge, staircase
from .slice import CHANGE, MARGIN, apply, cycles, plan, read, subckts
from .spice import SimulationError, run
from .thresholds import LINES, line_deviations

COMPARATORS = 15
# after the full-scale cycles the slice misses 12 mV at slow_hot (design review case C2), so the
# decision law is fitted at 48 and 24 mV and carried to 12 mV by the model's own equation
OVERDRIVES = (0.048, 0.024)
HOLD = 3


@dataclass(frozen=True)
class SliceRun:
    above: float
    below: float
    # mean deviation of each line while the slice decides 1 and while it decides 0
    kick_one: dict
    kick_zero: dict


def spacing(span_range):
    return SPAN[span_range] / 7


def kick_tail(rounds, step):
    """Control events after the bisection: a hold one spacing above the threshold found from above,
    then one below the threshold found from below, each read twice after a settling cycle."""
    last = cycles(len(plan(rounds)) - 1)[2]
    high, low = last + 1, last + 1 + HOLD
    events = [(edge(last) + CHANGE, [f"let level = (loa + hia) / 2 + {step:.6f}", *apply(high)]),
              (edge(high + HOLD - 1) + CHANGE, [f"let level = (lob + hib) / 2 - {step:.6f}", *apply(low)])]
    for cycle in list(range(high + 1, high + HOLD)) + list(range(low + 1, low + HOLD)):
        events.append((edge(cycle) + SAMPLE_DELAY, read(cycle)))
    return events, list(range(high + 1, high + HOLD)), list(range(low + 1, low + HOLD))


def held_kicks(result, search_text, reads, wanted, span, vdd, label):
    """Line deviations over the read cycles of one hold, after a check that the slice decided as wanted."""
    found, levels = slice_bench.parse(search_text)
    first = reads[0] - 1
    if first not in levels:
        raise SimulationError(f"{label}: no level printed for hold cycle {first}")
    level = levels[first][0]
    for cycle in reads:
        if cycle not in found:
            raise SimulationError(f"{label}: no decision printed for hold cycle {cycle}")
        if bit(found[cycle][1], vdd) != wanted:
            raise SimulationError(f"{label}: cycle {cycle} at {1e3 * level:+.2f} mV decided "
                                  f"{1 - wanted}, not {wanted}")
    return line_deviations(result, [(cycle, level) for cycle in reads], span, vdd)


def slice_alone(settings, comparator, span_range):
    vdd = settings["vdd"]
    span = SPAN[span_range]
    name = f"slice_{span_range}_{comparator:02d}"
    tail, high, low = kick_tail(slice_bench.ROUNDS, spacing(span_range))
    probes = ["xdut.ck"] + [f"xdut.{line}" for line in LINES]
    kept = []
    found = slice_bench.measure(settings, name, span_range, comparator=comparator, probes=probes, tail=tail,
                                keep=kept, label=f"{name} alone")
    text = (settings["folder"] / f"{name}.search").read_text()
    one = held_kicks(kept[0], text, high, 1, span, vdd, name)
    zero = held_kicks(kept[0], text, low, 0, span, vdd, name)
    return SliceRun(found.above, found.below, one, zero)


def gate_counts(text, name):
    """Gates of the triode elements on each line, by bank drain."""
    cells = subckts(text)
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    ports, body = cells[name]
    counts = {"bankl": {}, "bankr": {}}
    for words in body:
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) == 5 and nets[0] in counts and nets[1] in ports:
            counts[nets[0]][nets[1]] = counts[nets[0]].get(nets[1], 0) + 1
    return counts


def sensitivities(counts):
    """Threshold shift in rail - set for 1 V on each line, from equal triode elements on both banks.

    The slice decides where the gate voltages of both banks sum alike, so a line with c more gates
    on the left bank than on the right moves the threshold by -c / (left rail gates - right rail gates).
    """
    left, right = counts["bankl"], counts["bankr"]
    difference = {line: left.get(line, 0) - right.get(line, 0) for line in LINES}
    if difference["rail"] == 0:
        raise ValueError("rail drives no more gates on one bank than on the other")
    unknown = (set(left) | set(right)) - set(LINES)
    if unknown:
        raise ValueError(f"element gates on {sorted(unknown)}, which no line deviation covers")
    return {line: -difference[line] / difference["rail"] for line in LINES}


def slice_sensitivities(cells=None):
    folder = slice_bench.CELLS if cells is None else cells
    result = []
    for n in range(COMPARATORS):
        name = f"aladroop_slice_{n:02d}"
        result.append(sensitivities(gate_counts((folder / f"{name}.sp").read_text(), name)))
    return result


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
              f"{1e3 * run_of.below:+8.2f} mV, rail kick {1e3 * run_of.kick_one['rail']:+.2f} / "
              f"{1e3 * run_of.kick_zero['rail']:+.2f} mV", file=sys.stderr)

    # the decision run is a fine-range deck, so the coarse bench finds slice 01's fine threshold too
    fine = slices[1] if span_range == "fine" else slice_alone(settings, 1, "fine")
    times = decision_times(settings, (fine.above + fine.below) / 2)
    return slices, times

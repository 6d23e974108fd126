"""Decision time of comparator 1 alone, 12 mV above and below its own threshold at the corner."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import memory, settle
from .levels import InvalidLevel, bit
from .quantizer import PERIOD, ROOT, SAMPLE_DELAY, SPAN, VSET, clock, corner, edge, pwl, sources, staircase
from .search import BracketError, bisect_one
from .slice import COMPARATOR, bench_subckt, ideal, measure
from .spice import SimulationError, run

OVERDRIVE = 0.012
LEADS = settle.LEAD
STEPS = 4
# the steady threshold for the memory figure, about the one that the search found
STEADY_HALF_WIDTH = 0.010
STEADY_ROUNDS = 6
SLICE = "xdut.xslice01"
OWN_CELLS = ["aladroop_clkbuf", "aladroop_refsel", "aladroop_bias"]


class DecisionError(Exception):
    pass


def levels(threshold, overdrive=OVERDRIVE, full_scale=SPAN["fine"]):
    """rail - set of every cycle: the settling lead below, full scale above and below, the cycle
    after it below, then the steps.

    A threshold near or beyond an end of the fine range moves that full-scale level out to four
    overdrives past it, so that the full-scale cycle still lies on its own side.
    """
    if not math.isfinite(threshold):
        raise DecisionError(f"threshold {threshold} is not a level")
    high = max(full_scale, threshold + 4 * overdrive)
    low = min(-full_scale, threshold - 4 * overdrive)
    steps = [threshold + overdrive if k % 2 == 0 else threshold - overdrive for k in range(STEPS)]
    # the input moves 1.5 ns before the edge of its cycle, so the cycle after the lead holds the
    # lead's level too, which keeps vb's check at the end of the lead clear of the first step
    return [threshold - overdrive] * (LEADS + 1) + [high, low, threshold - overdrive] + steps


def full_scale(threshold, overdrive=OVERDRIVE, span=SPAN["fine"]):
    """Both full-scale levels, as levels() places them."""
    cycles = levels(threshold, overdrive, span)
    return {"+": cycles[LEADS + 1], "-": cycles[LEADS + 2]}


def expected(cycles):
    return [int(level > threshold) for level, threshold in cycles]


def crossing(time, wave, level, start, stop, rising):
    """First time in (start, stop) at which wave passes level in the given direction, by linear interpolation."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or not np.all(np.isfinite(wave)):
        raise DecisionError("the wave is empty, uneven or not finite")
    above = wave > level
    change = np.flatnonzero(above[1:] != above[:-1])
    for k in change:
        if above[k + 1] != rising:
            continue
        t = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        if start < t < stop:
            return float(t)
    return None


def where(cycle, levels):
    return f"cycle {cycle}" + ("" if levels is None else f" at {1e3 * levels[cycle]:+.2f} mV")


def delays(time, clk, q, vdd, bits, levels=None):
    """Clock edge to output for every step whose bit differs from the one before, by direction.

    The lead cycles only settle the slice; from the full-scale cycles on, q must follow every bit.
    """
    middle = vdd / 2
    found = {"rise": [], "fall": []}
    for cycle in range(LEADS, len(bits)):
        try:
            level = bit(float(np.interp(edge(cycle) + SAMPLE_DELAY, time, q)), vdd)
        except InvalidLevel as error:
            raise DecisionError(f"{where(cycle, levels)}: q is undecided, {error}") from None
        if level != bits[cycle]:
            raise DecisionError(f"{where(cycle, levels)}: q reads {level}, the input asks for {bits[cycle]}")
        if bits[cycle] == bits[cycle - 1] or cycle < LEADS + 4:
            continue
        start = edge(cycle) - PERIOD / 2
        clock_time = crossing(time, clk, middle, start, start + PERIOD, True)
        if clock_time is None:
            raise DecisionError(f"cycle {cycle}: clk does not rise through {middle:.3f} V")
        rising = bool(bits[cycle])
        output_time = crossing(time, q, middle, clock_time, edge(cycle) + SAMPLE_DELAY, rising)
        if output_time is None:
            raise DecisionError(f"cycle {cycle}: q does not {'rise' if rising else 'fall'} after the clock")
        found["rise" if rising else "fall"].append(output_time - clock_time)
    if not found["rise"] or not found["fall"]:
        raise DecisionError("both directions must be timed at least once")
    return found


def worse(found):
    """The slower direction and its time."""
    rise, fall = max(found["rise"]), max(found["fall"])
    return ("rise", rise) if rise >= fall else ("fall", fall)


def netlist(folder, extracted):
    """The slice's netlist with the cells of its input networks that it does not hold itself."""
    text = Path(extracted).read_text()
    held = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    path = Path(folder) / "slice_cells.sp"
    lines = [f".include {Path(extracted).resolve()}"]
    lines += [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in OWN_CELLS if cell not in held]
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(header, cells, vdd, points, tstop, name, saves=("clk", "q"), start=None, tstep="10p"):
    """The slice-alone run; start is a vb step from the operating point, "find" for the secant, or None."""
    initial, prologue = "", ""
    if start is not None:
        initial = "\n".join(settle.initial_lines())
        lines = settle.secant_lines(tstep) if start == "find" else settle.start_lines(start)
        prologue = "\n".join(lines) + "\n"
    signals = " ".join(saves)
    return f"""aladroop slice_decision: comparator {COMPARATOR} alone, {1e3 * OVERDRIVE:.0f} mV about its own threshold
.include {header}
.include {cells}
.option num_threads=1

{bench_subckt()}
* supply and inputs, each through its own source impedance
{sources(vdd, f"pwl({pwl(points, VSET)})")}
vrange rangesrc 0 0
rrange rangesrc range 1k
{clock(vdd)}

xdut vrail vset vrefp_f vrefn_f vrefp_c vrefn_c range clk q vdd 0 aladroop_slice_bench
cload q 0 5f
{initial}
.control
set num_threads=1
{prologue}save {signals}
tran {tstep} {tstop:.5e}
wrdata {name}.dat {signals}
.endc
.end
"""


def find_start(settings, level):
    """The vb step at which the clocked slice leaves vb, checked by a run started there."""
    tstop = edge(settle.DRIFT_TO) + 20e-12
    saves = ["clk", "q", settle.NODE]
    # the secant runs read only vb's drift, so they take the offset bench's 50 ps step
    text = deck(settings["header"], settings["netlist"], settings["vdd"], staircase([level]), tstop, "vb_start",
                saves, start="find", tstep="50p")
    result = run(text, settings["folder"], "vb_start", tstop, saves)
    step = settle.step_from_log(result.log)
    settle.check_settled(result.time, result.waves[settle.NODE], settle.DRIFT_FROM, settle.DRIFT_TO,
                         f"vb started {1e3 * step:+.2f} mV from its operating point")
    return step, settle.at_edge(result.time, result.waves[settle.NODE], LEADS)


def simulate(settings, name, cycles, saves=("clk", "q")):
    """A settled run of the given levels; returns the result."""
    saves = list(saves) + [settle.NODE]
    tstop = edge(len(cycles) - 1) + SAMPLE_DELAY + 20e-12
    text = deck(settings["header"], settings["netlist"], settings["vdd"], staircase(cycles), tstop, name, saves,
                start=settings["slice_vb_step"])
    result = run(text, settings["folder"], name, tstop, saves)
    settle.check_run(result.time, result.waves[settle.NODE], settings["slice_vb_lead"], name)
    return result


def decisions(result, cycles, vdd, label):
    """q at the sampling time of every cycle; an undecided q fails with its cycle and level."""
    found = []
    for cycle in range(len(cycles)):
        try:
            found.append(bit(result.value("q", edge(cycle) + SAMPLE_DELAY), vdd))
        except InvalidLevel as error:
            raise DecisionError(f"{label}: {where(cycle, cycles)}: q is undecided, {error}") from None
    return found


def main():
    settings = corner()
    label = settings["corner"]
    vdd = settings["vdd"]
    settings["netlist"] = str(netlist(settings["folder"], settings["netlist"]))
    settings["slice_vb_step"], settings["slice_vb_lead"] = find_start(settings, ideal())
    print(f"{label}: vb started {1e3 * settings['slice_vb_step']:+.2f} mV from its operating point", file=sys.stderr)

    # threshold of this slice at this corner
    found = measure(settings, "threshold", label=f"slice_decision at {label}")
    threshold = found.threshold
    print(f"{label}: threshold {1e3 * threshold:+.3f} mV, hysteresis {1e3 * found.hysteresis:.3f} mV", file=sys.stderr)

    # alternating steps about it
    cycles = levels(threshold)
    bits = expected([(level, threshold) for level in cycles])
    result = simulate(settings, "decision", cycles)
    try:
        found_delays = delays(result.time, result.waves["clk"], result.waves["q"], vdd, bits, cycles)
    except DecisionError as error:
        raise DecisionError(f"decision run at {label}: {error}") from None
    direction, time = worse(found_delays)

    print(f"{label}: rise {', '.join(f'{1e9 * t:.3f}' for t in found_delays['rise'])} ns, "
          f"fall {', '.join(f'{1e9 * t:.3f}' for t in found_delays['fall'])} ns, worse {direction}", file=sys.stderr)
    if not math.isfinite(time) or time <= 0:
        raise DecisionError(f"decision time {time} s is not a delay")

    # steady threshold with the lead that the memory runs have
    runs = []

    def decide(level):
        name = f"steady_{len(runs)}"
        runs.append(name)
        cycles = [level] * (LEADS + 1)
        return decisions(simulate(settings, name, cycles), cycles, vdd, f"{name} at {label}")[LEADS]

    steady = bisect_one(decide, threshold - STEADY_HALF_WIDTH, threshold + STEADY_HALF_WIDTH, STEADY_ROUNDS)
    half_step = STEADY_HALF_WIDTH / 2 ** STEADY_ROUNDS

    # the level of the cycle after each full-scale cycle, bisected
    def run_memory(cycles):
        name = f"memory_{len(runs)}"
        runs.append(name)
        nodes = {"rail": "xdut.rail", "set": "xdut.set"}
        nodes.update({node: f"{SLICE}.{node}" for node in memory.RESET_NODES})
        result = simulate(settings, name, cycles, ["clk", "q"] + list(nodes.values()))
        waves = {short: result.waves[long] for short, long in nodes.items()}
        return decisions(result, cycles, vdd, f"{name} at {label}"), result.time, waves

    after = [memory.after_full_scale(run_memory, polarity, full_scale(threshold), (steady - half_step,
                                     steady + half_step), LEADS, f"memory at {label}")
             for polarity in memory.POLARITIES]
    shift, residue = memory.figures(steady, after, label)

    print(f"time_ns = {1e9 * time:.4f}")
    print(f"threshold_mv = {1e3 * threshold:.3f}")
    print(f"memory_mv = {1e3 * shift:.3f}")
    print(f"reset_residue_mv = {1e3 * residue:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, DecisionError, InvalidLevel, memory.MeasurementError,
            settle.SettleError, ValueError, OSError) as error:
        sys.exit(f"slice_decision at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}: {error}")

"""Thresholds of all 15 comparators on the whole quantizer, bisected from above and from below."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import blocks, model
from .levels import InvalidLevel
from .quantizer import SPAN, VSET, comparator_bits, corner, edge, simulate
from .search import BracketError, seeded_search, worst
from .slice_decision import DecisionError
from .spice import SimulationError
from .waves import crossing, window_mean

# 50 ps moved no threshold against 10 ps, and 100 ps stopped with 'timestep too small'
MAX_STEP = 50e-12
INTEGRATION = 0.4e-9
INPUT_LINES = ["rail", "set"]
REFERENCE_LINES = ["setref", "refp", "refn"]
LINES = INPUT_LINES + REFERENCE_LINES
MODEL_HALF_WIDTH = 0.100
MODEL_ROUNDS = 17
# 127 cycles in 1024 samples keeps the record coherent, and 7/8 of the span is near full scale
SINE_SAMPLES = 1024
SINE_CYCLES = 127
SINE_AMPLITUDE = 8 / 7 * 0.95
LEAD = 2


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
    # five rounds of a 10 mV half-width read each threshold to within 0.31 mV, finer than the
    # model rows' 2 mV needs; three rounds left up to 1.25 mV of the error on the transistor side
    parser.add_argument("--rounds", type=int, default=5)
    parser.add_argument("--half-width", type=float, default=0.010)
    parser.add_argument("--no-model", action="store_true")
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

    if not args.no_model:
        model_figures(settings, args.range, [(t.above, t.below) for t in thresholds])


def model_figures(settings, span_range, transistors):
    """Fits the model from the block runs, searches its thresholds in Icarus and prints its figures."""
    slices, times = blocks.run_blocks(settings, span_range)
    shifts = [run.kick for run in slices]
    fitted = model.fit([run.above for run in slices], [run.below for run in slices], shifts, times,
                       blocks.OVERDRIVES)
    folder = Path(settings["folder"]).resolve() / "model"
    folder.mkdir(parents=True, exist_ok=True)
    label = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    parameters = folder / "model_params.txt"
    parameters.write_text(model.parameter_text(fitted, span_range, label))

    executable = model.compile_model(folder)
    runs = []

    def simulate_model(levels):
        runs.append(len(runs))
        return model.simulate(executable, parameters, levels, span_range, folder, f"search_{len(runs)}")

    found = model.bisect_model(simulate_model, ideal(SPAN[span_range]), MODEL_HALF_WIDTH, MODEL_ROUNDS)
    for n, ((above, below), (t_above, t_below), shift) in enumerate(zip(found, transistors, shifts)):
        print(f"comparator {n:2d}: model from above {1e3 * above:+8.2f} mV, from below {1e3 * below:+8.2f}, "
              f"transistors {1e3 * t_above:+8.2f}, {1e3 * t_below:+8.2f}, kick of the other slices "
              f"{1e3 * shift:+.2f} mV", file=sys.stderr)
    print(f"model_decision_ns = {1e9 * fitted['decision']:.4f}")
    print(f"model_regeneration_ns = {1e9 * fitted['regeneration']:.4f}")
    print(f"model_error_mv = {1e3 * abs(model.model_error(found, transistors)):.3f}")

    if span_range == "fine":
        levels = model.sine_levels(SINE_SAMPLES, SINE_CYCLES, SINE_AMPLITUDE * SPAN["fine"])
        bits = model.simulate(executable, parameters, [0.0] * LEAD + levels, span_range, folder, "sine")[LEAD:]
        codes = [sum(row) for row in bits]
        value, power = model.sndr(codes, SINE_CYCLES)
        spectrum = Path(settings["folder"]) / "model_spectrum.csv"
        full = (SINE_SAMPLES / 2 * 7.5) ** 2
        rows = [f"{k},{k / SINE_SAMPLES * 400:.4f},{10 * math.log10(max(p, 1e-30) / full):.3f}"
                for k, p in enumerate(power)]
        spectrum.write_text("bin,frequency_mhz,power_dbfs\n" + "\n".join(rows) + "\n")
        print(f"model_sndr_db = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel, model.ModelError, DecisionError, ValueError) as error:
        sys.exit(f"thresholds: {error}")

"""Parameters of the real-number model, their fit from block runs, and runs of the model in Icarus."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .quantizer import ROOT, SPAN
from .search import BracketError, worst

COMPARATORS = 15
MODEL = ROOT / "model" / "aladroop_model.sv"
TESTBENCH = ROOT / "model" / "aladroop_model_tb.sv"
RANGES = ("fine", "coarse")
# decision_ns is the decision time at this overdrive
REFERENCE_OVERDRIVE = 0.012
TIMEOUT = 300


class ModelError(Exception):
    pass


def ideal(span_range):
    return [(14 - 2 * n) / 14 * SPAN[span_range] for n in range(COMPARATORS)]


# fit

def fit(above, below, shifts, decision_times, overdrives):
    """Trip levels in V of rail - set, and decision and regeneration times in s."""
    for name, values in (("above", above), ("below", below), ("shift", shifts)):
        if len(values) != COMPARATORS:
            raise ValueError(f"{len(values)} {name} levels for {COMPARATORS} comparators")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a {name} level is not finite: {values}")
    (near, far), (t_near, t_far) = overdrives, decision_times
    if not near > far > 0:
        raise ValueError(f"overdrives {overdrives} must fall")
    if not 0 < t_near <= t_far:
        raise ValueError(f"decision times {decision_times} s must be positive and grow as the overdrive falls")
    regeneration = (t_far - t_near) / math.log(near / far)
    return {
        "above": [a + s for a, s in zip(above, shifts)],
        "below": [b + s for b, s in zip(below, shifts)],
        "decision": t_near + regeneration * math.log(near / REFERENCE_OVERDRIVE),
        "regeneration": regeneration,
    }


def parameter_text(fitted, span_range, corner):
    """The model's parameter file; the other range was not simulated and gets ideal levels."""
    lines = [f"# {span_range} range fitted from block runs at {corner}, levels in mV of rail - set"]
    for group in RANGES:
        if group != span_range:
            lines.append(f"# {group} range not simulated in this run, ideal levels")
            above = below = ideal(group)
        else:
            above, below = fitted["above"], fitted["below"]
        lines += [f"above_{group}_{n:02d} {1e3 * v:.4f}" for n, v in enumerate(above)]
        lines += [f"below_{group}_{n:02d} {1e3 * v:.4f}" for n, v in enumerate(below)]
    lines += [f"decision_ns {1e9 * fitted['decision']:.4f}", f"regeneration_ns {1e9 * fitted['regeneration']:.4f}",
              f"corner {corner}"]
    return "\n".join(lines) + "\n"


# runs in Icarus

def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "aladroop_model.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(TESTBENCH), str(MODEL)],
                          capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return target


LINE = re.compile(r"^cycle\s+(\d+)\s+([01]{15})\s*$")


def parse_bits(text, count):
    """therm of every cycle, as printed by the model's testbench, reordered by comparator."""
    rows = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            if line.startswith("cycle"):
                raise ModelError(f"unreadable line {line!r}")
            continue
        cycle = int(match.group(1))
        if cycle in rows:
            raise ModelError(f"cycle {cycle} printed twice")
        # printed therm[14] first, and comparator n drives therm[14 - n]
        rows[cycle] = [int(c) for c in match.group(2)]
    if sorted(rows) != list(range(count)):
        raise ModelError(f"the model printed cycles {sorted(rows)[:3]}... , {len(rows)} of {count}")
    if "done" not in text.split():
        raise ModelError("the model's testbench did not finish")
    return [rows[cycle] for cycle in range(count)]


def simulate(executable, parameters, levels, span_range, folder, name):
    """rail - set held for one clock cycle each; returns the decisions of every cycle by comparator."""
    folder = Path(folder).resolve()
    stimulus = folder / f"{name}.levels"
    stimulus.write_text("".join(f"{level:.9f}\n" for level in levels))
    done = subprocess.run(["vvp", "-n", str(executable), f"+aladroop_params={parameters}",
                           f"+levels={stimulus}", f"+count={len(levels)}",
                           f"+range={1 if span_range == 'coarse' else 0}"],
                          capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"{name}: vvp failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse_bits(done.stdout, len(levels))


def bisect_model(simulate_levels, centers, half_width, rounds):
    """Every trip level from above and from below, all brackets narrowed together, one run a round.

    A probe is a lead cycle beyond the bracket on its side, then the trial, which is read.
    """
    count = len(centers)
    brackets = {(n, d): [c - half_width, c + half_width] for n, c in enumerate(centers) for d in ("above", "below")}
    keys = sorted(brackets)
    leads = {(n, d): c + 2 * half_width if d == "above" else c - 2 * half_width for (n, d), c in
             ((key, centers[key[0]]) for key in keys)}

    def probe(trials):
        levels = []
        for key in keys:
            levels += [leads[key], trials[key]]
        bits = simulate_levels(levels)
        if len(bits) != len(levels) or any(len(row) != count for row in bits):
            raise ModelError(f"{len(bits)} cycles of decisions for {len(levels)} levels")
        return {key: bits[2 * i + 1][key[0]] for i, key in enumerate(keys)}

    for end, wanted in ((1, 1), (0, 0)):
        decisions = probe({key: brackets[key][end] for key in keys})
        for key in keys:
            if decisions[key] != wanted:
                raise BracketError(f"model comparator {key[0]} from {key[1]}: the bracket end "
                                   f"{1e3 * brackets[key][end]:+.3f} mV reads {decisions[key]}")
    for _ in range(rounds):
        trials = {key: sum(brackets[key]) / 2 for key in keys}
        decisions = probe(trials)
        for key in keys:
            brackets[key][decisions[key]] = trials[key]
    return [(sum(brackets[n, "above"]) / 2, sum(brackets[n, "below"]) / 2) for n in range(count)]


def model_error(model, transistors):
    """Worst |model - transistor| over every comparator and both directions, signed."""
    if len(model) != len(transistors) or not model:
        raise ValueError(f"{len(model)} model thresholds against {len(transistors)} on transistors")
    return worst([m - t for pair_m, pair_t in zip(model, transistors) for m, t in zip(pair_m, pair_t)])


# sine

def sine_levels(samples, cycles, amplitude):
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent with unique codes")
    return [amplitude * math.sin(2 * math.pi * cycles * k / samples) for k in range(samples)]


def sndr(codes, cycles):
    """SNDR in dB of a coherent record with the signal in bin cycles, and the power spectrum."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or not 0 < cycles < len(codes) // 2:
        raise ValueError(f"a record of {codes.shape} samples cannot carry bin {cycles}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        return math.inf, power
    return 10 * math.log10(signal / rest), power

"""Threshold shift and reset residue of comparator 1 in the cycle right after a full-scale decision."""

import math
import sys
from dataclasses import dataclass, field

import numpy as np

from .quantizer import edge
from .search import bisect_one

# comparator 1's bank drains, element sources and latch outputs
RESET_NODES = ["bankl", "bankr", "tail", "outl", "outr"]
POLARITIES = ("+", "-")
HALF_WIDTH = 0.030
ROUNDS = 7


class MeasurementError(Exception):
    pass


def sequence(level, full_scale, lead):
    """Settling cycles and a steady cycle at level, the full-scale cycle, then level again.

    Returns the levels and the steady, full-scale and following cycle.
    """
    if lead < 1:
        raise ValueError("at least one settling cycle")
    levels = [level] * (lead + 1) + [full_scale, level]
    return levels, lead, lead + 1, lead + 2


def expected_in_bracket(level, bracket):
    """The bits that a steady cycle at level may read, given the bracket that holds the threshold."""
    low, high = bracket
    if not low < high:
        raise ValueError(f"empty bracket {low} to {high}")
    if level >= high:
        return {1}
    if level <= low:
        return {0}
    return {0, 1}


def edge_values(time, waves, names, cycle):
    """Each named wave where the clock pin starts the given cycle's rising edge."""
    t = edge(cycle)
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= t <= time[-1]:
        raise MeasurementError(f"cycle {cycle} lies outside the run")
    values = {}
    for name in names:
        if name not in waves:
            raise MeasurementError(f"no wave {name!r} in the run")
        wave = np.asarray(waves[name], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasurementError(f"{name} is uneven or not finite")
        values[name] = float(np.interp(t, time, wave))
    return values


def edge_residues(time, waves, names, cycle, steady):
    """Each named wave at the edge of cycle less its value at the edge of the steady cycle."""
    now = edge_values(time, waves, names, cycle)
    then = edge_values(time, waves, names, steady)
    return {name: now[name] - then[name] for name in names}


def shift(after, steady, rail_residue):
    """Threshold shift after a full-scale cycle, less what rail - set still carries at the edge.

    after is the level that trips the comparator in that cycle, and rail_residue the part of
    rail - set at the edge that the full-scale cycle left.
    """
    values = (after, steady, rail_residue)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"non-finite value among {values}")
    return after + rail_residue - steady


def worse_signed(values):
    """The key and signed value of the larger magnitude."""
    values = dict(values)
    if not values:
        raise ValueError("no values to pick from")
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError(f"non-finite value among {values}")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


@dataclass
class Probe:
    level: float
    decision: int
    rail_residue: float
    node_residues: dict


@dataclass
class AfterFullScale:
    polarity: str
    threshold: float
    probes: list = field(default_factory=list)

    def final_probe(self):
        """The probe of the last bisection round, nearest the threshold found."""
        if not self.probes:
            raise MeasurementError(f"no run after {self.polarity} full scale")
        return self.probes[-1]


def after_full_scale(run, polarity, full_scale, steady_bracket, lead, label,
                     half_width=HALF_WIDTH, rounds=ROUNDS):
    """Bisects the level of the cycle after a full-scale cycle of one polarity.

    full_scale is the magnitude of both full-scale levels, or a dict of the level by polarity.

    run(levels) simulates the levels and returns (decisions, time, waves): comparator 1's
    decision of every cycle, and waves that hold "rail", "set" and the reset nodes. Every cycle
    after the settling lead is judged, except the bisected one.
    """
    if polarity not in POLARITIES:
        raise ValueError(f"polarity {polarity!r}")
    low, high = steady_bracket
    steady = (low + high) / 2
    if isinstance(full_scale, dict):
        full = full_scale[polarity]
    else:
        full = full_scale if polarity == "+" else -full_scale
    if (full > 0) != (polarity == "+"):
        raise ValueError(f"full-scale level {full} does not have polarity {polarity}")
    found = AfterFullScale(polarity, math.nan)

    def decide(level):
        levels, steady_cycle, full_cycle, after = sequence(level, full, lead)
        decisions, time, waves = run(levels)
        if len(decisions) != len(levels):
            raise MeasurementError(f"{label}: {len(decisions)} decisions for {len(levels)} cycles")
        allowed = expected_in_bracket(level, steady_bracket)
        if decisions[steady_cycle] not in allowed:
            raise MeasurementError(f"{label}: cycle {steady_cycle} at {1e3 * level:+.2f} mV decided "
                               f"{decisions[steady_cycle]} against a steady threshold of "
                               f"{1e3 * low:+.2f} to {1e3 * high:+.2f} mV")
        if decisions[full_cycle] != int(full > 0):
            raise MeasurementError(f"{label}: cycle {full_cycle} at {1e3 * full:+.1f} mV decided "
                               f"{decisions[full_cycle]}")
        rail = edge_residues(time, waves, ["rail", "set"], after, steady_cycle)
        nodes = edge_residues(time, waves, RESET_NODES, after, steady_cycle)
        found.probes.append(Probe(level, decisions[after], rail["rail"] - rail["set"], nodes))
        return decisions[after]

    found.threshold = bisect_one(decide, steady - half_width, steady + half_width, rounds)
    return found


def figures(steady, results, label, stream=None):
    """memory_mv and reset_residue_mv from both polarities, with their detail on stream."""
    stream = stream or sys.stderr
    shifts = {}
    nodes = {}
    for result in results:
        probe = result.final_probe()
        shifts[result.polarity] = shift(result.threshold, steady, probe.rail_residue)
        print(f"{label}: after {result.polarity}full scale comparator 1 trips at {1e3 * result.threshold:+.2f} mV "
              f"against {1e3 * steady:+.2f} mV steady, rail - set carries {1e3 * probe.rail_residue:+.2f} mV "
              f"at the edge, shift {1e3 * shifts[result.polarity]:+.2f} mV", file=stream)
        for number, each in enumerate(result.probes):
            for name, value in each.node_residues.items():
                nodes[f"{name} after {result.polarity}full scale, run {number} at {1e3 * each.level:+.2f} mV"] = value
    if set(shifts) != set(POLARITIES):
        raise MeasurementError(f"{label}: both polarities are needed, found {sorted(shifts)}")
    _, memory = worse_signed(shifts)
    where, residue = worse_signed(nodes)
    print(f"{label}: worst reset residue {1e3 * residue:+.3f} mV on {where}", file=stream)
    return memory, abs(residue)

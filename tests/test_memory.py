import io
import math

import numpy as np
import pytest

from aladroop import memory
from aladroop.quantizer import edge
from synthetic import after_full_scale

STEADY = 0.1432
STEP = 5e-12


class Comparator:
    """Comparator 1 with a threshold shift in the cycle after a full-scale cycle, and a rail that
    still carries part of the full-scale step at that cycle's edge."""

    def __init__(self, shifts, rail_residues, node_residues=None, wrong_full_scale=False, short=False):
        self.shifts = shifts
        self.rail_residues = rail_residues
        self.node_residues = node_residues or {}
        self.wrong_full_scale = wrong_full_scale
        self.short = short
        self.calls = []

    def __call__(self, levels):
        self.calls.append(list(levels))
        time = np.arange(0.0, edge(len(levels)) + 1e-9, STEP)
        rail, nodes, decisions = after_full_scale(levels, time, memory.RESET_NODES, self.rail_residues,
                                                  self.shifts, STEADY, self.node_residues)
        if self.wrong_full_scale:
            decisions = [1 - bit if abs(level) > 0.19 else bit for bit, level in zip(decisions, levels)]
        waves = {"rail": 0.95 + rail, "set": np.full_like(time, 0.95), **nodes}
        return (decisions[:-1] if self.short else decisions), time, waves


BRACKET = (STEADY - 0.15e-3, STEADY + 0.15e-3)


def measure(comparator, polarity, full_scale=0.2):
    return memory.after_full_scale(comparator, polarity, full_scale, BRACKET, 3, "test")


def test_sequence_places_the_cycles():
    levels, steady, full, after = memory.sequence(0.14, -0.2, 3)
    assert levels == [0.14] * 4 + [-0.2, 0.14]
    assert (steady, full, after) == (3, 4, 5)
    with pytest.raises(ValueError):
        memory.sequence(0.14, 0.2, 0)


@pytest.mark.parametrize("level, allowed", [(0.1434, {1}), (0.1430, {0}), (0.1432, {0, 1})])
def test_steady_cycle_is_judged_against_the_bracket(level, allowed):
    assert memory.expected_in_bracket(level, BRACKET) == allowed


def test_shift_takes_out_what_rail_still_carries():
    # trips 10 mV early after +full scale while rail carries 6 mV: 4 mV of memory
    assert memory.shift(0.1332, 0.1432, 0.006) == pytest.approx(-0.004)
    assert memory.shift(0.1532, 0.1432, -0.006) == pytest.approx(0.004)
    with pytest.raises(ValueError):
        memory.shift(math.nan, 0.1432, 0.0)


@pytest.mark.parametrize("values, key, value", [
    ({"+": -0.004, "-": 0.0025}, "+", -0.004),
    ({"+": 0.0025, "-": -0.004}, "-", -0.004),
    ({"+": 0.001, "-": 0.003}, "-", 0.003),
])
def test_worse_signed_in_both_orders(values, key, value):
    assert memory.worse_signed(values) == (key, value)
    assert memory.worse_signed(dict(reversed(list(values.items())))) == (key, value)


@pytest.mark.parametrize("values", [{}, {"+": math.nan, "-": 0.001}])
def test_worse_signed_needs_finite_values(values):
    with pytest.raises(ValueError):
        memory.worse_signed(values)


@pytest.mark.parametrize("polarity, shift, residue", [("+", -0.004, 0.006), ("-", 0.0025, -0.0035),
                                                      ("+", 0.003, 0.002)])
def test_memory_is_found_less_the_rail_residue(polarity, shift, residue):
    comparator = Comparator({"+": 0.0, "-": 0.0, polarity: shift}, {"+": 0.0, "-": 0.0, polarity: residue})
    found = measure(comparator, polarity)
    probe = found.final_probe()
    assert probe.rail_residue == pytest.approx(residue, abs=1e-9)
    # 60 mV in 7 rounds
    assert memory.shift(found.threshold, STEADY, probe.rail_residue) == pytest.approx(shift, abs=0.24e-3)
    assert len(comparator.calls) == 2 + memory.ROUNDS
    full = 0.2 if polarity == "+" else -0.2
    assert all(call[4] == full for call in comparator.calls)


def test_run_count_is_fixed():
    counts = []
    for shift in (-0.02, 0.0, 0.017):
        comparator = Comparator({"+": shift, "-": 0.0}, {"+": 0.0, "-": 0.0})
        measure(comparator, "+")
        counts.append(len(comparator.calls))
    assert counts == [2 + memory.ROUNDS] * 3


def test_full_scale_levels_by_polarity():
    comparator = Comparator({"+": 0.0, "-": 0.0}, {"+": 0.0, "-": 0.0})
    memory.after_full_scale(comparator, "-", {"+": 0.23, "-": -0.21}, BRACKET, 3, "test")
    assert all(call[4] == -0.21 for call in comparator.calls)
    with pytest.raises(ValueError):
        memory.after_full_scale(comparator, "+", {"+": -0.2, "-": -0.2}, BRACKET, 3, "test")


def test_figures_give_the_worse_polarity_with_its_sign_and_the_worst_node():
    comparator = Comparator({"+": -0.004, "-": 0.0025}, {"+": 0.006, "-": -0.002},
                            {"+": {"tail": 0.0008}, "-": {"outr": -0.0015, "bankl": 0.0004}})
    found = [measure(comparator, polarity) for polarity in memory.POLARITIES]
    stream = io.StringIO()
    shift, residue = memory.figures(STEADY, found, "tt", stream)
    assert shift == pytest.approx(-0.004, abs=0.32e-3)
    assert residue == pytest.approx(0.0015, abs=1e-9)
    text = stream.getvalue()
    assert "after +full scale" in text and "after -full scale" in text
    assert "-1.500 mV on outr after -full scale" in text


def test_figures_need_both_polarities():
    comparator = Comparator({"+": 0.0, "-": 0.0}, {"+": 0.0, "-": 0.0})
    with pytest.raises(memory.MeasurementError):
        memory.figures(STEADY, [measure(comparator, "+")], "tt", io.StringIO())


def test_wrong_full_scale_decision_fails():
    comparator = Comparator({"+": 0.0, "-": 0.0}, {"+": 0.0, "-": 0.0}, wrong_full_scale=True)
    with pytest.raises(memory.MeasurementError, match="cycle 4 at \\+200.0 mV"):
        measure(comparator, "+")


def test_steady_cycle_against_the_bracket_fails():
    comparator = Comparator({"+": 0.0, "-": 0.0}, {"+": 0.0, "-": 0.0})
    with pytest.raises(memory.MeasurementError, match="cycle 3"):
        memory.after_full_scale(comparator, "+", 0.2, (STEADY + 0.01, STEADY + 0.0103), 3, "test")


def test_truncated_run_fails():
    comparator = Comparator({"+": 0.0, "-": 0.0}, {"+": 0.0, "-": 0.0}, short=True)
    with pytest.raises(memory.MeasurementError, match="decisions for"):
        measure(comparator, "+")


def test_missing_or_garbled_wave_fails():
    time = np.linspace(0, edge(6), 100)
    waves = {"rail": np.ones_like(time)}
    with pytest.raises(memory.MeasurementError, match="set"):
        memory.edge_residues(time, waves, ["rail", "set"], 5, 3)
    waves["set"] = np.ones_like(time)
    waves["set"][40] = np.nan
    with pytest.raises(memory.MeasurementError, match="not finite"):
        memory.edge_residues(time, waves, ["rail", "set"], 5, 3)
    with pytest.raises(memory.MeasurementError, match="outside"):
        memory.edge_residues(time, {"rail": np.ones_like(time)}, ["rail"], 9, 3)

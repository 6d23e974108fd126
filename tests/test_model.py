import math
import shutil

import numpy as np
import pytest

from aladroop import blocks, model
from aladroop.search import BracketError

from pathlib import Path

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_params_ideal.txt"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


# fit

def flat(value):
    return [value] * model.COMPARATORS


def test_fit_adds_the_shift_and_times_regeneration():
    above = [0.100 - 0.01 * n for n in range(15)]
    below = [a - 0.002 for a in above]
    shifts = [0.001 * n for n in range(15)]
    tau = 0.05e-9
    fitted = model.fit(above, below, shifts, (0.8e-9, 0.8e-9 + tau * math.log(4)), (0.012, 0.003))
    assert fitted["above"][3] == pytest.approx(0.070 + 0.003)
    assert fitted["below"][3] == pytest.approx(0.068 + 0.003)
    assert fitted["decision"] == pytest.approx(0.8e-9)
    assert fitted["regeneration"] == pytest.approx(tau)


def test_fit_carries_the_decision_time_to_12_mv():
    tau = 0.07e-9
    times = (1.3e-9 - tau * math.log(4), 1.3e-9 - tau * math.log(2))
    fitted = model.fit(flat(0.0), flat(0.0), flat(0.0), times, (0.048, 0.024))
    assert fitted["decision"] == pytest.approx(1.3e-9)
    assert fitted["regeneration"] == pytest.approx(tau)


@pytest.mark.parametrize("times, overdrives", [((0.9e-9, 0.8e-9), (0.012, 0.003)),
                                               ((0.8e-9, 0.9e-9), (0.003, 0.012))])
def test_fit_refuses_swapped_times_or_overdrives(times, overdrives):
    with pytest.raises(ValueError):
        model.fit(flat(0.0), flat(0.0), flat(0.0), times, overdrives)


def test_fit_refuses_a_missing_slice():
    with pytest.raises(ValueError):
        model.fit(flat(0.0)[:14], flat(0.0), flat(0.0), (0.8e-9, 0.9e-9), (0.012, 0.003))


# block runs

@pytest.mark.parametrize("alone, lumped, kick", [((0.200, 0.198), (0.170, 0.166), -0.031),
                                                 ((0.170, 0.166), (0.200, 0.198), 0.031)])
def test_kick_is_the_shift_of_the_mean_trip_level(alone, lumped, kick):
    assert blocks.SliceRun(*alone, *lumped).kick == pytest.approx(kick)


def test_fit_keeps_the_slice_own_hysteresis_under_the_kick():
    runs = [blocks.SliceRun(0.200, 0.198, 0.170, 0.166) for _ in range(15)]
    fitted = model.fit([r.above for r in runs], [r.below for r in runs], [r.kick for r in runs],
                       (0.8e-9, 0.9e-9), (0.048, 0.024))
    assert fitted["above"][0] == pytest.approx(0.169)
    assert fitted["below"][0] == pytest.approx(0.167)


# comparisons

@pytest.mark.parametrize("model_levels, transistor_levels, expected", [
    ([(0.010, 0.008)], [(0.011, 0.005)], 0.003),
    ([(0.011, 0.005)], [(0.010, 0.008)], -0.003),
    ([(0.010, 0.008), (0.0, 0.0)], [(0.010, 0.008), (0.002, -0.001)], -0.002),
    ([(0.0, 0.0), (0.010, 0.008)], [(0.002, -0.001), (0.010, 0.008)], -0.002),
])
def test_model_error_is_the_worst_in_either_order(model_levels, transistor_levels, expected):
    assert model.model_error(model_levels, transistor_levels) == pytest.approx(expected)


def test_model_error_needs_every_comparator():
    with pytest.raises(ValueError):
        model.model_error([(0.0, 0.0)], [(0.0, 0.0), (0.0, 0.0)])


# model output

def printed(rows):
    return "\n".join(f"cycle {k} {row}" for k, row in enumerate(rows)) + "\ndone\n"


def test_bits_are_read_in_comparator_order():
    bits = model.parse_bits(printed(["100000000000000", "111111111111110"]), 2)
    assert bits[0][0] == 1 and sum(bits[0]) == 1
    assert bits[1][14] == 0 and sum(bits[1]) == 14


@pytest.mark.parametrize("text", [
    printed(["100000000000000"]).replace("done\n", ""),
    printed(["10000000000000x"]),
    printed(["100000000000000", "100000000000000"]).replace("cycle 1", "cycle 0"),
    printed(["100000000000000"]) + "cycle 1 0000",
    "",
])
def test_garbled_or_truncated_model_output_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_bits(text, 2 if "cycle 1" in text else 1)


def fake_model(trips, hysteresis):
    state = [0] * len(trips)

    def simulate(levels):
        rows = []
        for level in levels:
            for n, trip in enumerate(trips):
                state[n] = int(level > (trip if state[n] else trip + hysteresis))
            rows.append(list(state))
        return rows
    return simulate


def test_bisection_finds_known_trips_from_each_side():
    trips = [0.05 - 0.02 * n for n in range(5)]
    found = model.bisect_model(fake_model(trips, 0.003), [0.05 - 0.02 * n for n in range(5)], 0.01, 14)
    for (above, below), trip in zip(found, trips):
        assert above == pytest.approx(trip, abs=2e-6)
        assert below == pytest.approx(trip + 0.003, abs=2e-6)


def test_bisection_fails_outside_its_bracket():
    with pytest.raises(BracketError):
        model.bisect_model(fake_model([0.05, 0.03], 0.0), [0.05, 0.0], 0.01, 4)


# sine

def test_sndr_of_two_tones_is_their_ratio():
    k = np.arange(1024)
    codes = 7.5 + 6 * np.sin(2 * np.pi * 127 * k / 1024) + 0.6 * np.sin(2 * np.pi * 301 * k / 1024)
    value, power = model.sndr(codes, 127)
    assert value == pytest.approx(20.0, abs=1e-6)
    assert np.argmax(power) == 127


def test_sine_must_be_coherent():
    with pytest.raises(ValueError):
        model.sine_levels(1024, 128, 0.1)


# the model in Icarus

def parameters(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


@needs_icarus
def test_model_meets_its_fitted_trips(tmp_path):
    above = [0.150 - 0.022 * n for n in range(15)]
    fitted = {"above": above, "below": [a + 0.004 for a in above], "decision": 0.8e-9, "regeneration": 0.05e-9}
    path = parameters(tmp_path, model.parameter_text(fitted, "fine", "case"))
    executable = model.compile_model(tmp_path)
    found = model.bisect_model(lambda levels: model.simulate(executable, path, levels, "fine", tmp_path, "run"),
                               model.ideal("fine"), 0.05, 16)
    for n, (a, b) in enumerate(found):
        assert a == pytest.approx(above[n], abs=1e-5)
        assert b == pytest.approx(above[n] + 0.004, abs=1e-5)


# 1.4 ns lands after the falling edge at 1.25 ns but before the next rising edge, 2.6 ns does not
@needs_icarus
@pytest.mark.parametrize("decision, bit", [("1.4", 1), ("2.6", 0)])
def test_only_a_decision_past_the_next_edge_keeps_the_bit(tmp_path, decision, bit):
    text = IDEAL.read_text().replace("decision_ns 0.8", f"decision_ns {decision}")
    executable = model.compile_model(tmp_path)
    bits = model.simulate(executable, parameters(tmp_path, text), [0.2, 0.2], "fine", tmp_path, "run")
    assert bits == [[bit] * 15, [bit] * 15]


@needs_icarus
def test_slow_regeneration_at_a_small_overdrive_keeps_the_bit(tmp_path):
    # 0.8 + 0.5 ln(12 / 1) = 2.04 ns lands before the next edge at 2.5 ns, 0.1 mV (3.19 ns) does not
    text = IDEAL.read_text().replace("regeneration_ns 0.05", "regeneration_ns 0.5")
    executable = model.compile_model(tmp_path)
    bits = model.simulate(executable, parameters(tmp_path, text), [-0.01, 1e-3, -0.01, 1e-4], "fine", tmp_path, "run")
    assert [row[7] for row in bits] == [0, 1, 0, 0]


@needs_icarus
@pytest.mark.parametrize("edit", [
    lambda text: text.replace("decision_ns 0.8\n", ""),
    lambda text: text.replace("regeneration_ns 0.05", "regeneration_ns x"),
    lambda text: text.replace("above_fine_03 96.0000", "above_fine_03 96.0000 97"),
    lambda text: text + "above_fine_03 96\n",
])
def test_missing_or_garbled_parameter_stops_the_model(tmp_path, edit):
    executable = model.compile_model(tmp_path)
    with pytest.raises(model.ModelError):
        model.simulate(executable, parameters(tmp_path, edit(IDEAL.read_text())), [0.0], "fine", tmp_path, "run")


@needs_icarus
def test_missing_parameter_file_stops_the_model(tmp_path):
    executable = model.compile_model(tmp_path)
    with pytest.raises(model.ModelError):
        model.simulate(executable, tmp_path / "none.txt", [0.0], "fine", tmp_path, "run")


@pytest.mark.parametrize("span_range", ["fine", "coarse"])
def test_decision_runs_about_the_fine_threshold_in_both_benches(monkeypatch, span_range):
    def level(comparator, which):
        return {"fine": 0.160 - 0.01 * comparator, "coarse": 0.220 - 0.01 * comparator}[which]

    def alone(settings, comparator, which):
        return blocks.SliceRun(*[level(comparator, which)] * 4)

    def measure(settings, name, which, comparator, label):
        return blocks.slice_bench.Measured(level(comparator, which), level(comparator, which))

    asked = []
    monkeypatch.setattr(blocks, "slice_alone", alone)
    monkeypatch.setattr(blocks.slice_bench, "measure", measure)
    monkeypatch.setattr(blocks, "decision_times", lambda settings, threshold: asked.append(threshold) or [1, 2])
    blocks.run_blocks({}, span_range)
    # comparator 1 sits at 0.150 in the fine range and 0.210 in the coarse range
    assert asked == [pytest.approx(0.150)]


def test_a_missing_lumped_run_stops_the_block_runs(monkeypatch):
    def measure(settings, name, span_range, comparator, label, others="gates"):
        if others == "lumped" and comparator == 7:
            raise blocks.slice_bench.SimulationError(f"{name}: the run wrote no {name}.search")
        return blocks.slice_bench.Measured(0.0, 0.0)

    monkeypatch.setattr(blocks.slice_bench, "measure", measure)
    monkeypatch.setattr(blocks, "decision_times", lambda settings, threshold: [1, 2])
    with pytest.raises(blocks.slice_bench.SimulationError, match="slice_fine_07_lumped"):
        blocks.run_blocks({}, "fine")

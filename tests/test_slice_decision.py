import numpy as np
import pytest

from aladroop import slice_decision as decision
from aladroop.quantizer import PERIOD, SAMPLE_DELAY, edge, staircase
from aladroop.spice import Result, SimulationError, read_wrdata

VDD = 1.2
STEP = 10e-12


def waves(bits, rise_ns, fall_ns):
    """clk and a q that follows bits, rising rise_ns and falling fall_ns after each clock edge at vdd/2."""
    time = np.arange(0.0, edge(len(bits) - 1) + SAMPLE_DELAY + 50e-12, STEP)
    clk = np.zeros_like(time)
    q = np.full_like(time, VDD * bits[0])
    for cycle, value in enumerate(bits):
        start = edge(cycle)
        clk = np.where((time >= start) & (time < start + PERIOD / 2), VDD, clk)
        ramp = np.clip((time - start) / 50e-12, 0, 1)
        clk = np.where((time >= start) & (time < start + 50e-12), VDD * ramp, clk)
        if cycle and value != bits[cycle - 1]:
            crossing = start + 25e-12 + 1e-9 * (rise_ns if value else fall_ns)
            shape = np.clip(0.5 + (time - crossing) / 40e-12, 0, 1)
            level = VDD * (shape if value else 1 - shape)
            q = np.where(time >= crossing - 20e-12, level, q)
    return time, clk, q


def bits_for(threshold=0.015):
    cycles = decision.levels(threshold)
    return decision.expected([(level, threshold) for level in cycles])


LEADS = decision.LEADS


def test_levels_step_about_the_threshold():
    cycles = decision.levels(0.0213)
    assert LEADS == 3
    assert cycles[:LEADS + 1] == [pytest.approx(0.0093)] * (LEADS + 1)
    assert cycles[LEADS + 1] > 0.1 and cycles[LEADS + 2] < -0.1
    assert cycles[LEADS + 3] == pytest.approx(0.0093)
    assert cycles[LEADS + 4:] == pytest.approx([0.0333, 0.0093, 0.0333, 0.0093])
    assert bits_for(0.0213) == [0] * (LEADS + 1) + [1, 0, 0, 1, 0, 1, 0]


def test_full_scale_moves_out_past_a_threshold_near_the_end():
    cycles = decision.levels(0.1799)
    assert cycles[LEADS + 1] == pytest.approx(0.2279)
    assert cycles[LEADS + 2] == pytest.approx(-0.168)
    assert decision.full_scale(0.1799) == {"+": pytest.approx(0.2279), "-": pytest.approx(-0.168)}
    assert bits_for(0.1799) == [0] * (LEADS + 1) + [1, 0, 0, 1, 0, 1, 0]


def test_wrong_cycle_right_after_full_scale_is_named_with_its_level():
    bits = bits_for()
    time, clk, q = waves(bits, 0.5, 0.5)
    after = LEADS + 3
    cycles = decision.levels(0.015)
    # q rises in the cycle after the full-scale cycles although the level lies below the threshold
    shape = np.clip(0.5 + (time - edge(after) - 0.5e-9) / 40e-12, 0, 1)
    stuck = np.where((time > edge(after)) & (time < edge(after + 1) + 0.5e-9), VDD * shape, q)
    with pytest.raises(decision.DecisionError, match=f"cycle {after} at \\+3.00 mV: q reads 1"):
        decision.delays(time, clk, stuck, VDD, bits, cycles)


def test_threshold_that_is_no_level_fails():
    with pytest.raises(decision.DecisionError):
        decision.levels(float("nan"))


def test_known_crossing():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 0.2, 1.0, 1.2])
    assert decision.crossing(time, wave, 0.6, 0.0, 3e-9, True) == pytest.approx(1.5e-9)
    assert decision.crossing(time, wave, 0.6, 0.0, 3e-9, False) is None
    assert decision.crossing(time, wave, 0.6, 1.6e-9, 3e-9, True) is None


@pytest.mark.parametrize("rise_ns, fall_ns, slower", [(0.62, 0.41, "rise"), (0.38, 0.57, "fall")])
def test_worse_polarity_in_both_orders(rise_ns, fall_ns, slower):
    bits = bits_for()
    time, clk, q = waves(bits, rise_ns, fall_ns)
    found = decision.delays(time, clk, q, VDD, bits)
    assert len(found["rise"]) == 2 and len(found["fall"]) == 2
    direction, worst = decision.worse(found)
    assert direction == slower
    assert worst == pytest.approx(1e-9 * max(rise_ns, fall_ns), abs=5e-12)


def test_output_that_does_not_follow_fails():
    bits = bits_for()
    time, clk, q = waves(bits, 0.5, 0.5)
    stuck = np.where(time > edge(5), q[np.searchsorted(time, edge(5))], q)
    with pytest.raises(decision.DecisionError):
        decision.delays(time, clk, stuck, VDD, bits)


def test_undecided_output_fails():
    bits = bits_for()
    time, clk, q = waves(bits, 0.5, 0.5)
    with pytest.raises(decision.DecisionError):
        decision.delays(time, clk, np.where(time > edge(6), VDD / 2, q), VDD, bits)


def test_garbled_wave_fails():
    bits = bits_for()
    time, clk, q = waves(bits, 0.5, 0.5)
    q[len(q) // 2] = np.nan
    with pytest.raises(decision.DecisionError):
        decision.delays(time, clk, q, VDD, bits)


def test_garbled_or_missing_output_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "decision.dat", ["clk", "q"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0.0 0.0 0.0 1.2\n 1e-11 0.1 1e-11 oops\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled, ["clk", "q"])


def test_netlist_adds_only_the_cells_it_lacks(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt aladroop_slice_01 a b\n.ends\n.subckt aladroop_bias a b c d\n.ends\n")
    text = decision.netlist(tmp_path, extracted).read_text()
    assert "aladroop_clkbuf.sp" in text and "aladroop_refsel.sp" in text
    assert "aladroop_bias.sp" not in text
    assert str(extracted.resolve()) in text


def test_deck_runs_the_slice_bench_and_writes_both_waves():
    cycles = decision.levels(0.15)
    text = decision.deck("header.sp", "cells.sp", VDD, staircase(cycles), 21e-9, "decision")
    assert text.splitlines()[0].startswith("aladroop slice_decision")
    assert "aladroop_slice_bench" in text and "xslice01" in text
    assert "wrdata decision.dat clk q" in text and "num_threads=1" in text
    assert ".ic" not in text


def test_settled_deck_starts_vb_by_its_step():
    cycles = decision.levels(0.15)
    text = decision.deck("header.sp", "cells.sp", VDD, staircase(cycles), 21e-9, "decision",
                         ["clk", "q", "xdut.vb"], start=0.0214)
    assert ".ic v(xdut.vb)={vbstart}" in text
    control = text[text.index(".control"):]
    assert control.index("op") < control.index("alterparam vbstart") < control.index("reset") < control.index("tran")
    assert "2.140000e-02" in control
    assert "wrdata decision.dat clk q xdut.vb" in text


def test_decisions_name_an_undecided_cycle_and_its_level():
    bits = bits_for()
    time, clk, q = waves(bits, 0.5, 0.5)
    cycles = decision.levels(0.015)
    result = Result(time, {"clk": clk, "q": q})
    assert decision.decisions(result, cycles, VDD, "run") == bits
    half = np.where((time > edge(7) + 1e-9) & (time < edge(8)), VDD / 2, q)
    with pytest.raises(decision.DecisionError, match="run: cycle 7 at \\+27.00 mV: q is undecided"):
        decision.decisions(Result(time, {"clk": clk, "q": half}), cycles, VDD, "run")

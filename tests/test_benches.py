import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aladroop import ci_time, quantizer, ramp_post, settle, toggle
from aladroop.spice import Result
from aladroop.decision import crossing
from aladroop.quantizer import (
    EDGE, FIRST_EDGE, LEVEL_DELAY, PERIOD, comparator_bits, edge, pwl, staircase)
from aladroop.thresholds import ideal
from aladroop.toggle import expected_code
from aladroop.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
LEVELS = [0.012, -0.034, 0.156, 0.0, -0.208, 0.071, -0.005]


# staircase

def interpolate(points, t):
    times, values = zip(*points)
    assert list(times) == sorted(times)
    return float(np.interp(t, times, values))


def test_edges_fall_on_the_clock():
    assert edge(0) == pytest.approx(1.25e-9, abs=1e-15)
    assert edge(3) == pytest.approx(8.75e-9, abs=1e-15)


def test_staircase_holds_each_level_at_its_edge():
    points = staircase(LEVELS)
    for cycle, level in enumerate(LEVELS):
        assert interpolate(points, edge(cycle)) == pytest.approx(level, abs=1e-12)
        assert interpolate(points, edge(cycle) + LEVEL_DELAY / 2) == pytest.approx(level, abs=1e-12)


def test_staircase_moves_between_edges():
    points = staircase(LEVELS)
    for cycle in range(1, len(LEVELS)):
        change = edge(cycle - 1) + LEVEL_DELAY
        assert interpolate(points, change - 1e-12) == pytest.approx(LEVELS[cycle - 1], abs=1e-9)
        assert interpolate(points, change + EDGE) == pytest.approx(LEVELS[cycle], abs=1e-12)
        assert interpolate(points, change + EDGE / 2) == pytest.approx(
            (LEVELS[cycle - 1] + LEVELS[cycle]) / 2, abs=1e-9)


def test_pwl_text_carries_the_offset():
    fields = [float(text) for text in pwl(staircase(LEVELS), 0.95).split()]
    times, values = fields[0::2], fields[1::2]
    assert times[0] == 0.0 and times[1] == pytest.approx(FIRST_EDGE + LEVEL_DELAY)
    assert values[0] == pytest.approx(0.95 + LEVELS[0], abs=1e-6)
    assert values[-1] == pytest.approx(0.95 + LEVELS[-1], abs=1e-6)


# comparator order

def test_comparator_bits_reverse_therm_order():
    therm = [0] * 15
    therm[2] = 1
    rows = comparator_bits([therm, [1] * 4 + [0] * 11])
    assert rows[0] == [0] * 12 + [1] + [0] * 2
    assert rows[0].index(1) == 12
    assert rows[1] == [0] * 11 + [1] * 4


# expected codes

@pytest.mark.parametrize("level, span_range, code", [
    (+0.156, "fine", 14),
    (-0.156, "fine", 1),
    (+0.208, "coarse", 14),
    (-0.208, "coarse", 1),
    (0.0, "fine", 7),
    (0.0, "coarse", 7),
    (+0.200, "fine", 15),
    (-0.200, "fine", 0),
    (+0.180, "coarse", 13),
    (+0.013, "fine", 8),
])
def test_expected_code(level, span_range, code):
    assert expected_code(level, span_range) == code


# cycles after a range toggle

def toggle_bits(wrong):
    """Decision rows of the toggle run, right everywhere except at (case, observed cycle)."""
    # the lead cycles read nothing, so they are wrong here
    rows = [[0] * 15] * toggle.LEAD
    for case, (level, _, after) in enumerate(toggle.CASES):
        code = expected_code(level, after)
        for cycle in range(toggle.SETTLE + toggle.OBSERVE):
            observed = cycle - toggle.SETTLE
            value = code - 3 if observed >= 0 and (case, observed) in wrong else code
            rows.append([1] * value + [0] * (15 - value))
    return rows


@pytest.mark.parametrize("wrong, cycles", [
    (set(), 1),
    ({(1, 0)}, 2),
    ({(2, 0), (2, 2)}, 4),
    ({(0, 1), (3, 5)}, 7),
])
def test_toggle_counts_cycles_to_the_first_right_code(monkeypatch, capsys, wrong, cycles):
    def simulate(name, levels, span_range, settings, range_points=None):
        bits = toggle_bits(wrong)
        assert len(bits) == len(levels)
        return None, bits

    monkeypatch.setattr(toggle, "corner", lambda: {"vdd": VDD})
    monkeypatch.setattr(toggle, "simulate", simulate)
    toggle.main()
    assert capsys.readouterr().out.splitlines() == [f"cycles = {cycles}"]


# crossings

def test_rising_crossing_is_interpolated():
    time = np.arange(0, 1e-9, 30e-12)
    wave = 0.2 + time / 1e-9
    assert crossing(time, wave, 0.6, 0, 1e-9) == pytest.approx(0.4e-9, abs=1e-12)


def test_falling_crossing_is_interpolated():
    time = np.arange(0, 1e-9, 30e-12)
    wave = 1.2 - 1.2 * time / 1e-9
    assert crossing(time, wave, 0.35, 0, 1e-9) == pytest.approx(0.7083333e-9, abs=1e-12)


def test_no_crossing_gives_none():
    time = np.arange(0, 1e-9, 30e-12)
    assert crossing(time, 0.2 + 0.1 * time / 1e-9, 0.6, 0, 1e-9) is None
    assert crossing(time, 0.2 + time / 1e-9, 0.6, 0.5e-9, 1e-9) is None


def test_first_of_two_crossings_is_returned():
    time = np.arange(0, 2e-9, 30e-12)
    wave = 1.2 - np.abs(time - 1e-9) * 1.2e9
    assert crossing(time, wave, 0.6, 0, 2e-9) == pytest.approx(0.5e-9, abs=1e-12)
    assert crossing(time, wave, 0.6, 1e-9, 2e-9) == pytest.approx(1.5e-9, abs=1e-12)


# ramp bench post-processing

RAMP_CYCLES = 38
RAMP_STOP = FIRST_EDGE + RAMP_CYCLES * PERIOD
RAMP_STEP = 25e-12
THERM_THRESHOLDS = [(2 * k - 14) / 14 * 0.168 for k in range(15)]
CK_DELAY = 0.1e-9
SPLIT = 0.2e-9
RESET_UA = 40.0
EVALUATE_MA = 2.5


def rail(t):
    # as in benches/ramp.sp: held for 5 ns, then 400 mV in 90 ns
    return -0.2 + 0.4 * np.clip((t - 5e-9) / 90e-9, 0, 1)


def ramp_time(edges):
    # a grid, plus points 0.1 ps either side of every step of the synthetic waves
    steps = np.concatenate([edges - 0.5e-9, edges, edges + CK_DELAY, edges + CK_DELAY + PERIOD / 2])
    grid = np.arange(0, RAMP_STOP + RAMP_STEP / 2, RAMP_STEP)
    time = np.concatenate([grid, steps - 0.1e-12, steps + 0.1e-12])
    return np.unique(time[(time >= 0) & (time <= RAMP_STOP)])


def write_ramp(folder, thresholds=THERM_THRESHOLDS, undecided=None, flash=None, vb_drift=0.0):
    edges = FIRST_EDGE + PERIOD * np.arange(RAMP_CYCLES)
    time = ramp_time(edges)

    # each output follows the rail sampled at the latest edge, settled 0.5 ns later
    cycle = np.searchsorted(edges + 0.5e-9, time, side="right") - 1
    held = np.where(cycle >= 0, rail(edges[np.maximum(cycle, 0)]), -1.0)
    if flash is not None:
        # the code of one cycle jumps up by a number of steps
        held = np.where(cycle == flash[0], held + 0.024 * flash[1], held)
    therm = [VDD * (held > threshold) for threshold in thresholds]

    # clock phase, comparator 1 and supply, cycle by cycle
    latest = np.searchsorted(edges, time, side="right") - 1
    since = time - (edges[np.maximum(latest, 0)] + CK_DELAY)
    high = (latest >= 0) & (since >= 0) & (since < PERIOD / 2)
    ck = np.where(high, VDD, 0.0)
    fast = np.clip(VDD - 1.5e9 * since, 0, VDD)
    slow = np.clip(VDD - 0.9e9 * since, 0, VDD)
    odd = latest % 2 == 1
    outl = np.where(high, np.where(odd, fast, slow), VDD)
    outr = np.where(high, np.where(odd, slow, fast), VDD)
    if undecided is not None:
        hold = latest == undecided
        outr = np.where(hold, outl, outr)
    tail = np.where(high, 0.05 + 0.1e9 * since, 0.3)
    drain = np.where(high, tail + 0.30 - 0.5e9 * since, 0.3)
    to_edge = edges[np.minimum(latest + 1, RAMP_CYCLES - 1)] - time
    quiet = (to_edge > 0) & (to_edge <= 0.5e-9)
    supply = np.where(quiet, -RESET_UA * 1e-6, -EVALUATE_MA * 1e-3)

    vb = 0.70 + vb_drift * time / RAMP_STOP
    columns = therm + [supply, ck, outl, outr, drain + 0.01, drain - 0.01, tail, vb]
    assert len(columns) == len(ramp_post.SIGNALS)
    data = np.column_stack([part for column in columns for part in (time, column)])
    path = folder / "ramp.dat"
    np.savetxt(path, data, fmt="%.12e")
    return path


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_ramp_figures(signoff, capsys):
    write_ramp(signoff)
    ramp_post.main()
    out = capsys.readouterr()
    values = figures(out.out)

    assert list(values) == ["codes", "missing_codes", "nonmonotonic_steps", "sparkles", "power_mw",
                            "reset_current_ua", "bank_vds_mv"]
    assert values["codes"] == 16
    assert values["missing_codes"] == 0
    assert values["nonmonotonic_steps"] == 0 and values["sparkles"] == 0
    mean_ma = (0.5 * RESET_UA * 1e-3 + 2.0 * EVALUATE_MA) / 2.5
    assert values["power_mw"] == pytest.approx(VDD * mean_ma, abs=2e-3)

    # the quiet 0.5 ns before each edge, not the busy phase after it
    assert values["reset_current_ua"] == pytest.approx(RESET_UA, abs=0.5)

    # read 0.2 ns after ck rises, where the outputs are 0.12 V apart
    assert values["bank_vds_mv"] == pytest.approx(1e3 * (0.30 - 0.5e9 * SPLIT), abs=0.5)
    codes = [int(code) for code in out.err.splitlines()[0].split(":")[1].split()]
    assert len(codes) == RAMP_CYCLES
    assert codes == sorted(codes) and codes[2] == 0 and codes[-1] == 15


def test_ramp_fails_when_comparator_1_does_not_decide(signoff):
    write_ramp(signoff, undecided=9)
    with pytest.raises(SimulationError, match="does not decide"):
        ramp_post.main()


def test_ramp_reports_a_missing_code(signoff, capsys):
    thresholds = list(THERM_THRESHOLDS)
    thresholds[8] = thresholds[7]
    write_ramp(signoff, thresholds)
    ramp_post.main()
    out = capsys.readouterr()
    values = figures(out.out)
    assert values["codes"] == 15
    assert values["missing_codes"] == 1
    assert "missing: 8" in out.err


def test_ramp_counts_a_sparkle_and_its_fall(signoff, capsys):
    write_ramp(signoff, flash=(17, 5))
    ramp_post.main()
    out = capsys.readouterr()
    values = figures(out.out)
    assert values["sparkles"] == 1
    assert values["nonmonotonic_steps"] == 1
    assert "sparkles in cycles: 17" in out.err
    assert "code falls in cycles: 18" in out.err


def test_ramp_fails_when_vb_is_not_settled(signoff):
    write_ramp(signoff, vb_drift=-0.010)
    with pytest.raises(SimulationError, match="ramp: vb moves -1"):
        ramp_post.main()


def test_ramp_deck_carries_the_settled_start():
    deck = (ROOT / "benches" / "ramp.sp").read_text()
    assert "\n".join(settle.secant_lines("10p", 50e-12)) in deck
    assert ".ic v(xdut.vb)={vbstart}" in deck
    control = deck[deck.index(".control"):]
    assert control.index("echo vb_start_step") < control.index("tran 10p 96.25n")
    assert control.count("xdut.vb\n") == 2


def run_ramp_post(folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "aladroop.ramp_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_ramp_runs_clean_as_a_script(tmp_path):
    write_ramp(tmp_path)
    done = run_ramp_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["codes"] == 16


@pytest.mark.parametrize("damage", ["truncate", "remove"])
def test_ramp_rejects_a_bad_file(tmp_path, damage):
    path = write_ramp(tmp_path)
    if damage == "truncate":
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2][:200]
        path.write_text("\n".join(lines) + "\n")
    else:
        path.unlink()
    done = run_ramp_post(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("ramp: ramp.dat"), done.stderr
    assert "codes =" not in done.stdout


# run time table

def stamp(folder, minutes, start=1.7e9):
    folder.mkdir(parents=True)
    for name, offset in [("run.sp", 0.0), ("run.log", minutes / 2), ("run.dat", minutes)]:
        path = folder / name
        path.write_text(name)
        os.utime(path, (start + 60 * offset, start + 60 * offset))


def table(capsys, spec, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ci_time", str(spec), "--label", "nightly"])
    ci_time.main()
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "bench":
            rows[cells[0]] = dict(zip(ci_time.CORNERS, cells[1:]))
    return rows


def test_run_minutes_land_in_their_cells(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "spec"
    stamp(spec / "ramp" / "slow_hot", 6)
    stamp(spec / "ramp" / "tt", 2.5)
    for sample in range(30):
        stamp(spec / "offset" / f"fast_hot_sample_{sample}", 0.5 + sample % 2)

    rows = table(capsys, spec, monkeypatch)
    assert rows["ramp"] == {"tt": "2.5", "slow_cold": "not run", "slow_hot": "6.0", "fast_hot": "not run"}
    assert rows["offset"]["fast_hot"] == "30.0 (30 samples)"
    assert rows["offset"]["tt"] == "not run"


def test_run_minutes_are_summed_against_the_budget(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "spec"
    stamp(spec / "ramp" / "slow_hot", 6)
    stamp(spec / "ramp" / "tt", 2.5)
    for sample in range(30):
        stamp(spec / "offset" / f"tt_sample_{sample}", 0.5 + sample % 2)
    monkeypatch.setattr(sys, "argv", ["ci_time", str(spec), "--label", "nightly"])
    ci_time.main()
    lines = capsys.readouterr().out.splitlines()
    sums = {line.split("|")[1].strip(): float(line.split("|")[-2]) for line in lines if line.startswith("| ")
            and line.split("|")[1].strip() not in ("bench",)}
    assert sums == {"offset": 30.0, "ramp": 8.5, "total": 38.5}
    assert lines[-1] == "The run took 38.5 CPU minutes, within the budget of 200 CPU minutes."


def test_fault_runs_count_under_their_own_name(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "aladroop" / "spec"
    fault = tmp_path / "aladroop" / "faults" / "refsel_range_swapped" / "run" / "spec"
    stamp(spec / "ramp" / "tt", 2.5)
    stamp(fault / "ramp" / "tt", 3)
    monkeypatch.setattr(sys, "argv", ["ci_time", str(spec), str(fault), "--label", "nightly"])
    ci_time.main()
    lines = capsys.readouterr().out.splitlines()
    assert "| ramp under fault refsel_range_swapped | 3.0 | not run | not run | not run | 3.0 |" in lines
    assert "| total |  |  |  |  | 5.5 |" in lines


def test_run_over_budget_says_so(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "spec"
    for corner, length in zip(ci_time.CORNERS, [60, 70, 50, 21]):
        stamp(spec / "thresholds_fine" / corner, length)
    monkeypatch.setattr(sys, "argv", ["ci_time", str(spec), "--label", "nightly"])
    ci_time.main()
    assert capsys.readouterr().out.splitlines()[-1] == (
        "The run took 201.0 CPU minutes, over the budget of 200 CPU minutes.")


def test_empty_spec_folder_exits(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "spec"
    spec.mkdir()
    with pytest.raises(SystemExit) as stop:
        table(capsys, spec, monkeypatch)
    assert stop.value.code not in (0, None)


def test_empty_run_folder_exits(tmp_path, capsys, monkeypatch):
    spec = tmp_path / "spec"
    (spec / "ramp" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit) as stop:
        table(capsys, spec, monkeypatch)
    assert "too few files" in str(stop.value.code)


# ideal thresholds

def test_ideal_thresholds():
    values = ideal(0.168)
    assert len(values) == 15
    assert all(high > low for high, low in zip(values, values[1:]))
    assert values[0] == pytest.approx(0.168, abs=1e-15)
    assert values[7] == pytest.approx(0.0, abs=1e-15)
    assert values[-1] == pytest.approx(-0.168, abs=1e-15)
    assert values[1] - values[2] == pytest.approx(0.024, abs=1e-12)


# line deviations during integration

from aladroop.spice import Result
from aladroop.thresholds import LINES, line_deviations, line_difference, settled_levels

WINDOW_DEVIATIONS = {"rail": -0.020, "set": -0.018, "setref": -0.004, "refp": -0.006, "refn": 0.003}


def line_result(levels, deviations, ck_rises=True):
    """Lines off their settled level by the given deviation for 0.4 ns after ck rises, 50 mV off before and after."""
    time = np.arange(0, edge(len(levels)) + 1e-9, 5e-12)
    steps = [edge(c) + 0.08e-9 + d for c in range(len(levels)) for d in (-0.1e-12, 0.1e-12, 0.3999e-9, 0.4001e-9)]
    time = np.unique(np.concatenate([time, steps]))
    cycle = np.clip(np.searchsorted([edge(c) for c in range(len(levels))], time, side="right") - 1, 0, None)
    since = time - np.array([edge(c) for c in cycle]) - 0.08e-9
    inside = (since >= 0) & (since < 0.4e-9)
    waves = {"xdut.ck": np.where((since >= 0) & (since < PERIOD / 2) & ck_rises, VDD, 0.0)}
    for line in LINES:
        settled = np.array([settled_levels(levels[c], 0.168)[line] for c in cycle])
        waves[f"xdut.{line}"] = settled + np.where(inside, deviations[line], 0.05)
    return Result(time, waves)


def test_line_deviations_are_read_in_the_integration_window():
    levels = [0.2, 0.2, 0.178, 0.178, 0.158, 0.158]
    result = line_result(levels, WINDOW_DEVIATIONS)
    found = line_deviations(result, [(3, levels[3]), (5, levels[5])], 0.168, VDD)
    for line in LINES:
        assert found[line] == pytest.approx(WINDOW_DEVIATIONS[line], abs=0.05e-3), line


@pytest.mark.parametrize("deviations, expected", [
    ({"rail": -0.020, "set": -0.018, "setref": -0.004, "refp": -0.006, "refn": 0.003}, 0.023),
    ({"rail": -0.018, "set": -0.020, "setref": 0.003, "refp": -0.006, "refn": -0.004}, 0.023),
    ({"rail": 0.001, "set": 0.002, "setref": 0.009, "refp": -0.001, "refn": 0.0}, 0.008),
    ({"rail": 0.002, "set": 0.001, "setref": 0.0, "refp": -0.001, "refn": 0.009}, 0.008),
])
def test_line_difference_takes_the_largest_input_to_reference_gap(deviations, expected):
    assert line_difference(deviations) == pytest.approx(expected, abs=1e-12)


def test_line_difference_ignores_gaps_within_a_group():
    deviations = {"rail": -0.030, "set": 0.0, "setref": 0.0, "refp": 0.0, "refn": 0.0}
    assert line_difference(deviations) == pytest.approx(0.030)
    deviations = {"rail": 0.0, "set": 0.0, "setref": -0.030, "refp": 0.0, "refn": 0.030}
    assert line_difference(deviations) == pytest.approx(0.030)


def test_line_deviations_fail_without_a_clock_edge():
    levels = [0.2, 0.2, 0.178, 0.178]
    result = line_result(levels, WINDOW_DEVIATIONS, ck_rises=False)
    with pytest.raises(SimulationError, match="ck does not rise"):
        line_deviations(result, [(3, levels[3])], 0.168, VDD)
    with pytest.raises(ValueError):
        line_deviations(line_result(levels, WINDOW_DEVIATIONS), [], 0.168, VDD)


def test_line_deviations_fail_on_a_missing_line():
    levels = [0.2, 0.2, 0.178, 0.178]
    result = line_result(levels, WINDOW_DEVIATIONS)
    del result.waves["xdut.refn"]
    with pytest.raises(SimulationError, match="xdut.refn"):
        line_deviations(result, [(3, levels[3])], 0.168, VDD)


# decision bench

from aladroop import decision
from synthetic import after_full_scale

TRUE_THRESHOLD = 0.1452


def decision_run(levels, residues, rise_time, fall_time, wrong=None):
    """Waves of the decision run: clk, ck 55 ps later, therm13 and comparator 1's bank drains."""
    time = np.arange(0, edge(len(levels) - 1) + 2.5e-9, 5e-12)
    waves = {"clk": np.zeros_like(time), "xdut.ck": np.zeros_like(time), "therm13": np.zeros_like(time),
             "xdut.xslice01.bankl": np.full_like(time, 0.3), "xdut.xslice01.bankr": np.full_like(time, 0.3)}
    bits = []
    state = 0
    for cycle, level in enumerate(levels):
        start = edge(cycle)
        after = (time >= start) & (time < start + PERIOD)
        high = np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - PERIOD / 2) / EDGE, 0, 1)
        waves["clk"] = np.where(after, VDD * high, waves["clk"])
        rise = start + EDGE / 2 + 55e-12
        waves["xdut.ck"] = np.where(after, VDD * np.clip((time - rise) / 20e-12 + 0.5, 0, 1), waves["xdut.ck"])
        offset = residues[cycle] + 0.1 * np.abs(time - rise) * 1e9
        waves["xdut.xslice01.bankl"] = np.where(after, 0.3 + offset, waves["xdut.xslice01.bankl"])
        new = int(level > TRUE_THRESHOLD) if cycle != wrong else int(level <= TRUE_THRESHOLD)
        switch = start + EDGE / 2 + (rise_time if new else fall_time)
        if new != state:
            ramp = np.clip((time - switch) / 20e-12 + 0.5, 0, 1)
            waves["therm13"] = np.where(after, VDD * (state + (new - state) * ramp), waves["therm13"])
        else:
            waves["therm13"] = np.where(after, VDD * state, waves["therm13"])
        state = new
        bits.append([0] * 13 + [new, 0])
    return Result(time, waves), bits


MEMORY = {"+": -0.0021, "-": 0.0013}
RAIL_LEFT = {"+": 0.0035, "-": -0.0042}


def memory_run(levels, residue_node=None):
    """A memory run: comparator 1 trips MEMORY away from its threshold in the cycle after a
    full-scale cycle, while rail still carries RAIL_LEFT at that edge."""
    time = np.arange(0, edge(len(levels) - 1) + 2.5e-9, 5e-12)
    residues = {polarity: {residue_node: 0.0007} for polarity in "+-"} if residue_node else {}
    rail, nodes, decisions = after_full_scale(levels, time, decision.memory.RESET_NODES, RAIL_LEFT, MEMORY,
                                              TRUE_THRESHOLD, residues)
    bits = [[0] * 13 + [bit, 0] for bit in decisions]
    waves = {"xdut.rail": 0.95 + rail, "xdut.set": np.full_like(time, 0.95)}
    waves.update({f"xdut.xslice01.{node}": wave for node, wave in nodes.items()})
    return Result(time, waves), bits


def run_decision(monkeypatch, capsys, residues, wrong=None, residue_node=None):
    def simulate(name, levels, span_range, settings, extra_save=(), max_step=None):
        if name.startswith("bisect"):
            return None, [[0] * 13 + [int(level > TRUE_THRESHOLD), 0] for level in levels]
        if name.startswith("memory"):
            return memory_run(levels, residue_node)
        return decision_run(levels, residues, 0.61e-9, 0.74e-9, wrong)

    monkeypatch.setattr(decision, "corner", lambda: {"vdd": VDD})
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(decision, "simulate", simulate)
    decision.main()
    out = capsys.readouterr()
    return figures(out.out), out.err


LEAD = decision.LEAD
QUIET = [0.0] * LEAD


@pytest.mark.parametrize("residues, worst", [
    (QUIET + [-1.5e-3, 0.2e-3, 1.2e-3] + [0.3e-3] * 9, 1.5),
    (QUIET + [1.2e-3, 0.2e-3, -1.5e-3] + [0.3e-3] * 9, 1.5),
    (QUIET + [0.1e-3, 0.2e-3, 0.3e-3] + [0.3e-3] * 8 + [-0.9e-3], 0.9),
])
def test_decision_time_and_equalization(monkeypatch, capsys, residues, worst):
    values, _ = run_decision(monkeypatch, capsys, residues)
    assert values["time_ns"] == pytest.approx(0.74, abs=0.01)
    assert values["equalization_mv"] == pytest.approx(worst, abs=0.02)


def test_decision_prints_memory_and_reset_residue(monkeypatch, capsys):
    values, err = run_decision(monkeypatch, capsys, [0.0] * 15, residue_node="tail")
    # the worse polarity with its sign, within the resolution of both bisections
    assert values["memory_mv"] == pytest.approx(1e3 * MEMORY["+"], abs=0.5)
    assert values["reset_residue_mv"] == pytest.approx(0.7, abs=1e-6)
    assert "after +full scale" in err and "after -full scale" in err
    assert "on tail after" in err


@pytest.mark.parametrize("cycle", [LEAD, LEAD + 1, LEAD + 5, LEAD + 8])
def test_decision_fails_on_a_wrong_decision_in_any_judged_cycle(monkeypatch, capsys, cycle):
    # the full-scale cycle, the cycle right after them and a step
    with pytest.raises(SimulationError, match=f"at tt: cycle {cycle} at .* comparator 1 decided"):
        run_decision(monkeypatch, capsys, [0.0] * 15, wrong=cycle)


def test_decision_levels_judge_every_cycle_after_the_lead():
    levels = decision.timing_levels(0.144)
    assert len(levels) == LEAD + 12
    assert levels[LEAD] == pytest.approx(0.132)
    assert levels[LEAD + 1:LEAD + 5] == [-0.2, 0.2, -0.2, 0.2]
    assert levels[LEAD + 5] == pytest.approx(0.132)
    with pytest.raises(SimulationError, match="cycle 5"):
        decision.judge([0, 0, 0, 0, 1, 1, 1], [0.1, 0.1, 0.1, -0.2, 0.2, 0.1, 0.2], 0.144, 3, "tt")
    decision.judge([1, 0, 0, 0, 1, 0, 1], [0.1, 0.1, 0.1, -0.2, 0.2, 0.1, 0.2], 0.144, 3, "tt")
    with pytest.raises(SimulationError, match="decisions for"):
        decision.judge([0, 0], [0.1, 0.1, 0.2], 0.144, 0, "tt")


def test_staircase_holds_repeated_levels_without_corners():
    levels = [0.1, 0.1, 0.05, 0.05, 0.05, -0.02]
    points = staircase(levels)
    assert len(points) == 1 + 2 * 2
    for cycle, level in enumerate(levels):
        assert interpolate(points, edge(cycle)) == pytest.approx(level, abs=1e-12)
    assert len(staircase([0.1, 0.1, 0.1])) == 2
    assert interpolate(staircase([0.1, 0.1, 0.1]), edge(2)) == pytest.approx(0.1)


# retry after a stopped time step

def fake_run(logs, calls):
    def run(text, folder, name, tstop, signals):
        calls.append(text)
        log = logs.pop(0)
        (folder / f"{name}.log").write_text(log)
        if log != "fine":
            raise quantizer.SimulationError(f"{name}: ngspice reported errors")
        time = np.linspace(0.0, tstop, 2000)
        return Result(time, {signal: np.zeros_like(time) for signal in signals})
    return run


@pytest.fixture
def settings(tmp_path):
    return {"vdd": VDD, "header": "header.spice", "netlist": "cells.spice", "folder": tmp_path}


def test_stopped_time_step_is_run_again_without_the_limit(monkeypatch, settings):
    calls = []
    logs = ["doAnalyses: TRAN:  Timestep too small; time = 3.4e-08: trouble with node \"vrail\"", "fine"]
    monkeypatch.setattr(quantizer, "run", fake_run(logs, calls))
    _, bits = quantizer.simulate("probe", [0.0, 0.01], "fine", settings, max_step=50e-12, settled=False)
    assert len(calls) == 2 and len(bits) == 2
    assert " 0 5e-11" in calls[0] and " 0 5e-11" not in calls[1]


@pytest.mark.parametrize("log", ["Error: no such vector v(therm3)", "fine but short"])
def test_other_failures_are_not_run_again(monkeypatch, settings, log):
    calls = []
    monkeypatch.setattr(quantizer, "run", fake_run([log, "fine"], calls))
    with pytest.raises(quantizer.SimulationError):
        quantizer.simulate("probe", [0.0, 0.01], "fine", settings, max_step=50e-12, settled=False)
    assert len(calls) == 1


def test_no_second_run_without_a_limit(monkeypatch, settings):
    calls = []
    logs = ["doAnalyses: TRAN:  Timestep too small", "fine"]
    monkeypatch.setattr(quantizer, "run", fake_run(logs, calls))
    with pytest.raises(quantizer.SimulationError):
        quantizer.simulate("probe", [0.0, 0.01], "fine", settings, settled=False)
    assert len(calls) == 1


# settled start

def test_settled_runs_find_the_start_once(monkeypatch, settings):
    calls, found = [], []

    def run(text, folder, name, tstop, signals):
        calls.append(text)
        time = np.linspace(0.0, tstop, 2000)
        waves = {signal: np.zeros_like(time) for signal in signals}
        waves["xdut.vb"] = np.full_like(time, 0.7025 if name == "off" else 0.70)
        return Result(time, waves)

    def find_start(settings, level, span_range, max_step):
        found.append((level, max_step))
        return 0.0551, 0.7005

    monkeypatch.setattr(quantizer, "run", run)
    monkeypatch.setattr(quantizer, "find_start", find_start)
    quantizer.simulate("first", [0.01] * 5, "fine", settings, max_step=50e-12)
    quantizer.simulate("second", [0.02] * 5, "fine", settings, max_step=50e-12)
    quantizer.simulate("third", [0.03] * 9, "fine", settings)
    assert found == [(0.01, 50e-12)]
    assert all("v(xdut.vb) + 5.510000e-02" in text and ".ic v(xdut.vb)={vbstart}" in text for text in calls)
    with pytest.raises(SimulationError, match="off: vb is 702.50 mV after the lead, against 700.50 mV"):
        quantizer.simulate("off", [0.02] * 6, "fine", settings)
    quantizer.simulate("unsettled", [0.02] * 6, "fine", settings, settled=False)
    assert ".ic" not in calls[-1]


def test_undecided_output_names_its_cycle_and_level(monkeypatch, settings):
    def run(text, folder, name, tstop, signals):
        time = np.linspace(0.0, tstop, 2000)
        waves = {signal: np.zeros_like(time) for signal in signals}
        waves["therm13"] = np.where(time > edge(1) + 2e-9, VDD / 2, 0.0)
        return Result(time, waves)

    monkeypatch.setattr(quantizer, "run", run)
    with pytest.raises(quantizer.InvalidLevel, match="probe: therm13 undecided in cycle 1 at \\+144.00 mV"):
        quantizer.simulate("probe", [0.13, 0.144], "fine", settings, settled=False)

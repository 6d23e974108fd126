import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aladroop import ci_time, ramp_post, toggle
from aladroop.decision import crossing
from aladroop.quantizer import (
    EDGE, FIRST_EDGE, LEVEL_DELAY, PERIOD, comparator_bits, edge, pwl, staircase)
from aladroop.thresholds import ideal
from aladroop.toggle import expected_code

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
    rows = []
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


def rail(t):
    return -0.2 + 0.4 * t / RAMP_STOP


def write_ramp(folder, thresholds=THERM_THRESHOLDS):
    time = np.arange(0, RAMP_STOP + RAMP_STEP / 2, RAMP_STEP)

    # each output follows the rail sampled at the latest edge, settled 0.5 ns later
    edges = FIRST_EDGE + PERIOD * np.arange(RAMP_CYCLES)
    cycle = np.searchsorted(edges + 0.5e-9, time, side="right") - 1
    held = np.where(cycle >= 0, rail(edges[np.maximum(cycle, 0)]), -1.0)
    therm = [VDD * (held > threshold) for threshold in thresholds]

    columns = therm + [np.full_like(time, -2.5e-3), np.full_like(time, 0.1),
                       0.95 + rail(time), np.full_like(time, 0.3)]
    assert len(columns) == len(ramp_post.SIGNALS)
    data = np.column_stack([part for column in columns for part in (time, column)])
    path = folder / "ramp.dat"
    np.savetxt(path, data, fmt="%.9e")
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

    assert list(values) == ["codes", "missing_codes", "power_mw", "vds1_mv", "branch_ua", "vds_over_vdsat"]
    assert values["codes"] == 16
    assert values["missing_codes"] == 0
    assert values["power_mw"] == pytest.approx(3.0, abs=1e-3)
    assert values["vds1_mv"] == pytest.approx(100.0, abs=0.01)

    # the earliest read has the lowest rail, so the largest ratio
    first = FIRST_EDGE + 2 * PERIOD - 50e-12
    assert values["vds_over_vdsat"] == pytest.approx(0.1 / (0.95 + rail(first) - 0.3), abs=1e-3)
    codes = [int(code) for code in out.err.splitlines()[0].split(":")[1].split()]
    assert len(codes) == RAMP_CYCLES
    assert codes == sorted(codes) and codes[2] == 0 and codes[-1] == 15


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

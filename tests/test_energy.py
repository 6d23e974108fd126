from pathlib import Path

import numpy as np
import pytest

from aladroop import energy
from aladroop.energy import EnergyError
from aladroop.quantizer import PERIOD, edge

CASES = Path(__file__).parent / "cases"
CAPACITANCE = CASES / "energy_capacitance.txt"
WANTED = [net for _, net in energy.SLICE_NODES]


# capacitance printout

def test_capacitance_reads_every_node():
    found = energy.parse_capacitance(CAPACITANCE.read_text(), WANTED)
    assert found["s_outl"] == pytest.approx(58.2722e-15)
    assert found["s_tail"] == pytest.approx(191.818e-15)
    assert found["ck_footer"] == pytest.approx(10.7739e-15)


def test_truncated_capacitance_fails():
    lines = CAPACITANCE.read_text().splitlines()
    cut = [line for line in lines if "s_xsr_qb" not in line]
    with pytest.raises(EnergyError, match="s_xsr_qb"):
        energy.parse_capacitance("\n".join(cut), WANTED)


@pytest.mark.parametrize("line", [
    "capacitance s_xsr_qb",
    "capacitance s_xsr_q",
    "capacitance s_xsr_qb -1.93496E-15",
    "capacitance s_xsr_qb nan",
    "capacitance s_xsr_qb 1.93496E-15 1",
    "capacitance s_xsr_qb 1.93496E-1x",
])
def test_garbled_capacitance_fails(line):
    lines = [old for old in CAPACITANCE.read_text().splitlines() if "s_xsr_qb" not in old]
    with pytest.raises(EnergyError):
        energy.parse_capacitance("\n".join(lines + [line]), WANTED)


def test_capacitance_printed_twice_fails():
    text = CAPACITANCE.read_text() + "capacitance s_outl 5.8E-14\n"
    with pytest.raises(EnergyError, match="twice"):
        energy.parse_capacitance(text, WANTED)


# arithmetic of the waves

def test_cycle_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 1e-3)
    edges = [1.25e-9, 3.75e-9, 6.25e-9]
    assert energy.cycle_charge(time, current, edges) == pytest.approx([2.5e-12, 2.5e-12])


def test_cycle_charge_outside_the_run_fails():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(EnergyError, match="outside"):
        energy.cycle_charge(time, np.ones_like(time), [1.25e-9, 3.75e-9, 6.25e-9])


def test_cycle_swing_of_a_sine():
    time = np.linspace(0, 10e-9, 4001)
    wave = 0.6 + 0.3 * np.sin(2 * np.pi * time / PERIOD)
    assert energy.cycle_swing(time, wave, [0, PERIOD, 2 * PERIOD]) == pytest.approx([0.6, 0.6], abs=1e-4)


def test_steady_takes_the_mean_and_refuses_a_drift():
    assert energy.steady([1.0, 1.01, 0.99], "charge") == pytest.approx(1.0)
    with pytest.raises(EnergyError, match="settled"):
        energy.steady([1.0, 1.05, 1.10], "charge")
    with pytest.raises(EnergyError):
        energy.steady([], "charge")


def test_extrapolate_finds_the_end_of_an_exponential():
    levels = [0.7 - 0.06 * 0.93 ** k for k in range(31)]
    assert energy.extrapolate(levels, 10) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(EnergyError):
        energy.extrapolate(levels[:15], 10)


def test_constant_current_threshold():
    gate = np.linspace(0, 1.2, 1201)
    width, length = 10e-6, 0.13e-6
    current = 100e-9 * width / length * np.exp((gate - 0.31) / 0.04)
    assert energy.constant_current_threshold(gate, current, width, length) == pytest.approx(0.31, abs=1e-6)
    with pytest.raises(EnergyError):
        energy.constant_current_threshold(gate, current * 1e-12, width, length)


def test_a_run_that_stopped_short_fails():
    time = np.linspace(0, edge(5), 501)
    waves = {"q": np.zeros_like(time)}
    with pytest.raises(EnergyError, match="stopped"):
        energy.read_transient(time, waves, 1.2, 8, 4)
    with pytest.raises(EnergyError, match="stopped"):
        energy.read_kick(time, waves, 1.2, 8, 4)


# tables

def test_node_rows_multiply_capacitance_swing_and_vdd():
    swing = {label: 0.5 for label, _ in energy.SLICE_NODES} | {"ck": 1.2, "ckb": 1.2}
    transient = energy.Transient(1.2, {}, {}, swing, {}, 0.0)
    capacitance = energy.parse_capacitance(CAPACITANCE.read_text(), WANTED)
    rows = energy.node_rows(transient, capacitance)
    outl = rows[0]
    assert outl[0].startswith("outl") and outl[3] == pytest.approx(58.2722e-15 * 0.5 * 1.2)
    ck = [row for row in rows if row[0].startswith("gates on ck ")][0]
    on_ck = sum(value for net, value in capacitance.items() if net.startswith("ck_"))
    assert ck[3] == pytest.approx(on_ck * 1.2 * 1.2) and ck[4] == "clock"


def test_clock_loads_scale_slice_01_by_the_counts():
    _, cells = energy.read_cells(Path(__file__).parent.parent / "cells")
    charges = {("ck", kind): (2e-15, -2e-15) for kind in ("footer", "precharge", "eqout", "eqlatch", "neutral")}
    charges |= {("ck", "wire"): (36e-15, -36e-15), ("ck", "lumped"): (28e-15, -28e-15),
                ("ckb", "reset"): (-1e-15, 1e-15), ("ckb", "driver"): (-60e-15, 60e-15),
                ("ckb", "wire"): (-24e-15, 24e-15), ("ckb", "lumped"): (-14e-15, 14e-15)}
    transient = energy.Transient(1.2, {}, charges, {}, {}, 0.0)
    rows, measured = energy.clock_loads(transient, {}, cells)
    by_kind = {(row["clock"], row["kind"]): row for row in rows}
    assert by_kind["ck", "precharge"]["in_slice"] == 2 and by_kind["ck", "precharge"]["total"] == 30
    assert by_kind["ck", "precharge"]["load"] == pytest.approx(2e-15 / 2 * 30 / 1.2)
    assert by_kind["ck", "wire"]["load"] == pytest.approx(30e-15)
    assert measured["ckb"] == pytest.approx((1e-15 + 14e-15 + 60e-15 + 24e-15) / 1.2)


def test_unbalanced_clock_charge_fails():
    _, cells = energy.read_cells(Path(__file__).parent.parent / "cells")
    charges = {("ck", "footer"): (2e-15, -1e-15)}
    with pytest.raises(EnergyError):
        energy.clock_loads(energy.Transient(1.2, {}, charges, {}, {}, 0.0), {}, cells)


# netlists

def test_clock_loads_of_the_quantizer_are_counted_by_kind():
    _, cells = energy.read_cells(Path(__file__).parent.parent / "cells")
    counts = energy.count_kinds(cells, [f"aladroop_slice_{n:02d}" for n in range(15)] + ["aladroop_clkbuf"])
    assert counts[("footer", "ck")] == 15
    assert counts[("precharge", "ck")] == 30
    assert counts[("neutral", "ck")] == 30
    assert counts[("reset", "ckb")] == 15
    assert counts[("driver", "ckb")] == 2


def test_unknown_clock_load_fails():
    device = energy.Device("xbad", "sg13_lv_nmos", ("outl", "ck", "vss", "vss"), ("outl", "ck", "vss", "vss"),
                           ("w=1u", "l=0.13u"), "aladroop_core")
    with pytest.raises(EnergyError, match="no known clock load"):
        energy.clock_kind(device)


def test_neutralizers_are_taken_out_of_a_copy():
    texts, cells = energy.read_cells(Path(__file__).parent.parent / "cells")
    text = energy.cell_text(texts)
    edited, count = energy.without_neutralizers(text, cells)
    assert count == 30
    assert "xcnrail" not in edited and "xcnset" not in edited
    assert edited.count("sg13_lv_nmos w=0.3u l=2.3u") == text.count("sg13_lv_nmos w=0.3u l=2.3u")


def test_flattened_slice_keeps_every_device():
    _, cells = energy.read_cells(Path(__file__).parent.parent / "cells")
    ports = cells[energy.SLICE][0]
    devices = energy.flatten(cells, energy.SLICE, {port: port for port in ports}, "s_")
    assert len(devices) == 56 + 2 + 12 + 12
    lines, feeds = energy.split_clocks(devices)
    assert "vl_ck_footer ck ck_footer 0" in feeds
    assert not any(" ck " in f" {line} " for line in lines)


# ramp figure

def ramp_folder(root, text="power_mw = 3.4756\n", view="schematic"):
    (root / "spec" / "ramp" / "tt").mkdir(parents=True)
    (root / "netlists").mkdir()
    (root / "spec" / "ramp" / "tt" / "post.log").write_text("codes = 16\n" + text)
    (root / "netlists" / f"aladroop_slice_01.{view}.spice").write_text("")
    return root


def test_ramp_power_is_read(tmp_path):
    assert energy.ramp_power(ramp_folder(tmp_path)) == pytest.approx(3.4756)


@pytest.mark.parametrize("text, view", [
    ("", "schematic"),
    ("power_mw = 3.4756\npower_mw = 3.1\n", "schematic"),
    ("power_mw = 3.47.56\n", "schematic"),
    ("power_mw = 3.4756\n", "extracted"),
])
def test_bad_ramp_run_fails(tmp_path, text, view):
    with pytest.raises(EnergyError):
        energy.ramp_power(ramp_folder(tmp_path, text, view))


def test_missing_ramp_run_fails(tmp_path):
    with pytest.raises(EnergyError, match="missing"):
        energy.ramp_power(tmp_path)

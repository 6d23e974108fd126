from pathlib import Path

import pytest

from aladroop import sweeps

CASES = Path(__file__).parent / "cases"


def test_decision_curve_reads_figures_and_failures():
    rows = sweeps.read_curve(CASES / "datasheet_decision_time.csv", sweeps.DECISION_COLUMNS)
    assert [row["overdrive_mv"] for row in rows] == [3.0, 12.0, 12.0]
    assert rows[0]["worse_ns"] is None and rows[0]["failure"].startswith("cycle 5")
    assert rows[1]["rise_ns"] == 0.8043 and rows[1]["fall_ns"] == 0.7465
    assert rows[2]["worse_ns"] == 1.3885


def test_power_curve_reads_figures_and_failures():
    rows = sweeps.read_curve(CASES / "datasheet_power.csv", sweeps.POWER_COLUMNS)
    assert [row["power_mw"] for row in rows] == [2.3, 2.91, None]


@pytest.mark.parametrize("old, new", [
    ("1.20,2.91,16,", "1.20,2.91,16"),
    ("1.20,2.91,16,", "1.20,2.9.1,16,"),
    ("1.20,2.91,16,", "1.20,,16,"),
    ("vdd_v,power_mw", "vdd,power_mw"),
])
def test_garbled_curve_fails(tmp_path, old, new):
    text = (CASES / "datasheet_power.csv").read_text()
    assert old in text
    (tmp_path / "power.csv").write_text(text.replace(old, new))
    with pytest.raises(sweeps.SweepError):
        sweeps.read_curve(tmp_path / "power.csv", sweeps.POWER_COLUMNS)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.read_curve(tmp_path / "power.csv", sweeps.POWER_COLUMNS)


def test_extracted_slice_must_define_slice_01_once(tmp_path):
    path = tmp_path / "slice.spice"
    path.write_text(".subckt aladroop_slice_01 rail set\n.ends\n")
    assert "aladroop_slice_01" in sweeps.extracted_slice(path)
    path.write_text(".subckt aladroop_slice_02 rail set\n.ends\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.extracted_slice(path)
    with pytest.raises(sweeps.SweepError):
        sweeps.extracted_slice(tmp_path / "none.spice")


def test_ramp_deck_takes_models_and_cells_from_the_run_folder():
    deck = "aladroop ramp: fine range\n.include $ROOT/cells/aladroop.sp\nvdd vdd 0 {vdd}\n.end\n"
    text = sweeps.ramp_deck(deck, "/run/header.sp", "/run/netlist.sp")
    lines = text.splitlines()
    assert lines[0] == "aladroop ramp: fine range"
    assert lines[1:3] == [".include /run/header.sp", ".include /run/netlist.sp"]
    assert "$ROOT" not in text
    with pytest.raises(sweeps.SweepError):
        sweeps.ramp_deck(".include x\n" + deck, "/run/header.sp", "/run/netlist.sp")

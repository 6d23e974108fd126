import shutil
from pathlib import Path

import pytest

from aladroop import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet_run"
CONFIGS = ["signoff/demo.toml", "signoff/demo_slice.toml"]


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def table(root):
    found, corners = datasheet.rows(root / "runs", CONFIGS, root)
    return {row["row"]: row for row in found}, corners


def test_figures_at_each_corner(case):
    found, corners = table(case)
    assert corners == ["tt", "slow"]
    assert found["codes"]["cells"] == {"tt": "16", "slow": "14"}
    assert found["power"]["cells"] == {"tt": "2.5"}
    assert found["slice_time"]["cells"]["tt"] == "0.8043"


def test_worst_of_several_printed_values_in_both_orders(case):
    found, _ = table(case)
    # the log prints 7.25 before 4.5 and 3 before 2
    assert found["error"]["cells"]["tt"] == "7.25"
    assert found["margin"]["cells"]["tt"] == "2"
    log = case / "runs/demo/spec/search/tt/command.log"
    log.write_text("error_mv = 4.5\nmargin_mv = 2\nerror_mv = 7.25\nmargin_mv = 3\n")
    found, _ = table(case)
    assert found["error"]["cells"]["tt"] == "7.25"
    assert found["margin"]["cells"]["tt"] == "2"


def test_sigma_of_samples_and_a_failed_sample(case):
    found, _ = table(case)
    assert float(found["spread"]["cells"]["tt"]) == pytest.approx(1.291, abs=1e-3)
    slow = found["spread"]["cells"]["slow"]
    assert slow.startswith("4 over 3 of 4 samples (sample 3: the bottom end -56.00 mV")


def test_failed_corner_shows_its_own_line(case):
    found, _ = table(case)
    error = found["error"]["cells"]["slow"]
    assert error.startswith("comparator 3 from above: upper end 0.178 V reads 0")
    assert error.endswith(" ...") and len(error) <= datasheet.LONGEST + 4
    assert found["slice_time"]["cells"]["slow"] == "cycle 5: q reads 0, the input asks for 1"
    assert found["fit"]["cells"]["tt"] == "no model_error_mv printed"
    assert found["logic"]["cells"]["tt"] == "there is no [[bench]] named encoder yet"


def test_views_and_status(case):
    found, _ = table(case)
    assert found["codes"]["view"] == "schematic, demo slice extracted"
    assert found["spread"]["view"] == "extracted"
    assert found["fit"]["view"] == "model"
    assert found["slice_time"]["view"] == "extracted"
    assert found["power"]["status"] == "met"
    assert found["codes"]["status"] == "open, pending"
    assert found["error"]["status"] == "failed"
    assert found["slice_time"]["status"] == "no report"


def test_missing_log_fails(case):
    (case / "runs/demo/spec/search/slow/command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        table(case)


def test_missing_sample_fails(case):
    shutil.rmtree(case / "runs/demo/spec/offset/slow_sample_2")
    with pytest.raises(datasheet.DatasheetError, match="slow_sample_2 is missing"):
        table(case)


def test_garbled_figure_fails(case):
    (case / "runs/demo/spec/search/tt/command.log").write_text("error_mv = 7.2.5\nmargin_mv = 2\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable figure line"):
        table(case)


def test_garbled_values_fail(case):
    (case / "runs/demo/spec/values.csv").write_text("row,where,value,unit,netlist\ncodes,tt,sixteen,codes,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable line"):
        table(case)


def test_missing_run_fails(case):
    shutil.rmtree(case / "runs/demo_slice")
    with pytest.raises(datasheet.DatasheetError, match="demo_slice/spec is missing"):
        table(case)


def test_insert_between_markers():
    document = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.insert(document, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.insert("head\ntail\n", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.insert(f"{datasheet.END}\n{datasheet.BEGIN}\n", "new")


def test_label_is_written(case):
    found, corners = datasheet.rows(case / "runs", CONFIGS, case)
    text = datasheet.markdown(found, corners, "run 7 of the demo")
    assert "Figures of run 7 of the demo" in text
    assert "| codes: distinct codes on a ramp | at least 16 | codes | 16 | 14 |" in text


def test_widest_corner_in_both_orders():
    assert datasheet.widest({"tt": 79.6, "fast_hot": 106.1}) == "fast_hot"
    assert datasheet.widest({"fast_hot": 106.1, "tt": 79.6}) == "fast_hot"
    assert datasheet.widest({"tt": 106.1, "fast_hot": 79.6}) == "tt"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.widest({})


def test_bench_prefix_from_its_command():
    assert datasheet.script_name({"command": "python3 -m aladroop.thresholds --range fine"}) == "thresholds"
    assert datasheet.script_name({"deck": "benches/ramp.sp", "post": "python3 -m aladroop.ramp_post"}) == "ramp_post"
    assert datasheet.script_name({"command": "$PYTHON_EXE layout/rules.py build/gds/x.gds"}) == "rules"


def test_toggle_past_its_observed_cycles_reads_in_words():
    spec = {"name": "range_toggle", "figure": "toggle.cycles", "max": 4}
    assert datasheet.figure_text(spec, 4.0) == "4"
    assert datasheet.figure_text(spec, 7.0) == "never right within the six observed cycles"
    assert datasheet.figure_text({"figure": "ramp.codes"}, 7.0) == "7"


def test_toggle_row_names_the_levels_it_holds_at():
    text = datasheet.about({"figure": "toggle.cycles", "about": "clock cycles until the codes are correct"})
    assert text.startswith("clock cycles until the codes are correct. The cycle counts hold at")
    assert "+156 mV switched to fine" in text and "-208 mV switched to coarse" in text
    assert datasheet.about({"figure": "ramp.codes", "about": "codes"}) == "codes"

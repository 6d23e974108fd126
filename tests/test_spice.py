import sys
import time
from pathlib import Path

import numpy as np
import pytest

from aladroop.spice import Measures, Result, SimulationError, parse_measures, require, run

CASES = Path(__file__).parent / "cases"
TSTOP = 10e-9

def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    return tmp_path / "work"


def fake_deck(*lines):
    return "fake deck\n" + "".join(f"*fake {line}\n" for line in lines) + ".end\n"


GOOD_DAT = ["dat 0 0 0 1", "dat 5e-9 0.6 5e-9 0.9", f"dat {TSTOP} 1.2 {TSTOP} 0.8"]


# real ngspice

def test_divider_waves_and_measures(tmp_path):
    result = run(case("divider.sp"), tmp_path, "divider", TSTOP, ["v(a)", "v(b)"])

    assert result.time[0] == 0
    assert result.time[-1] == pytest.approx(TSTOP)
    assert np.allclose(result.waves["v(b)"], result.waves["v(a)"] / 2, atol=1e-9)
    assert result.value("v(a)", 2e-9) == pytest.approx(1.2)
    assert result.value("v(a)", 0.5e-9) == pytest.approx(0.0)
    assert result.value("v(b)", 1.05e-9) == pytest.approx(0.3, abs=1e-6)

    assert require(result.measures, ["vbmax"]) == {"vbmax": pytest.approx(0.6)}
    assert result.measures["tcross"] == pytest.approx(1.05e-9, rel=1e-3)
    assert (tmp_path / "divider.sp").read_text() == case("divider.sp")
    assert "Circuit: divider under a pulse" in (tmp_path / "divider.log").read_text()


def test_failed_measure_with_old_value_is_missing(tmp_path):
    # ngspice prints "x = 0.6" after the failed second measure of x
    result = run(case("stale_measure.sp"), tmp_path, "stale_measure", TSTOP, ["v(b)"])

    assert "x = 6.000000e-01" in result.log
    assert "x" not in result.measures
    assert "x" in result.measures.failed
    with pytest.raises(SimulationError, match=r"x \(failed\)"):
        require(result.measures, ["vbmax", "x"])
    assert require(result.measures, ["vbmax"])["vbmax"] == pytest.approx(0.6)


def test_deck_error_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        run(case("unknown_subckt.sp"), tmp_path, "unknown_subckt", TSTOP, ["v(a)"])


def test_run_shorter_than_tstop_raises(tmp_path):
    with pytest.raises(SimulationError, match="before 2e-08"):
        run(case("divider.sp"), tmp_path, "divider", 2 * TSTOP, ["v(a)", "v(b)"])


def test_old_outputs_are_never_read(tmp_path):
    (tmp_path / "no_wrdata.dat").write_text(f"0 0\n{TSTOP} 1.2\n")
    (tmp_path / "no_wrdata.log").write_text("stale = 1\n")

    with pytest.raises(SimulationError, match="missing"):
        run(case("no_wrdata.sp"), tmp_path, "no_wrdata", TSTOP, ["v(a)"])
    assert not (tmp_path / "no_wrdata.dat").exists()
    assert "stale" not in (tmp_path / "no_wrdata.log").read_text()


# fake ngspice

def test_fake_clean_run_passes(fake_ngspice):
    result = run(fake_deck("log vout = 1.5", *GOOD_DAT), fake_ngspice, "clean", TSTOP, ["a", "b"])
    assert result.measures == {"vout": 1.5}
    assert result.value("b", 7.5e-9) == pytest.approx(0.85)


@pytest.mark.parametrize("line", [
    "dat 1e-9 0.5 1e-9",
    "dat 1e-9 0.5 1e-9 0.3 1e-9 0.1",
    "dat 1e-9 0.5 1e-9 abc",
    "dat 1e-9 nan 1e-9 0.3",
    "dat 1e-9 0.5 2e-9 0.3",
    "dat",
])
def test_garbled_wrdata_line_raises(fake_ngspice, line):
    deck = fake_deck(GOOD_DAT[0], line, GOOD_DAT[2])
    with pytest.raises(SimulationError, match="line 2"):
        run(deck, fake_ngspice, "garbled", TSTOP, ["a", "b"])


def test_time_running_backwards_raises(fake_ngspice):
    deck = fake_deck(GOOD_DAT[1], GOOD_DAT[0], GOOD_DAT[2])
    with pytest.raises(SimulationError, match="backwards"):
        run(deck, fake_ngspice, "backwards", TSTOP, ["a", "b"])


def test_last_time_tolerance(fake_ngspice):
    inside = fake_deck(GOOD_DAT[0], f"dat {TSTOP * (1 - 5e-7)} 1 {TSTOP * (1 - 5e-7)} 1")
    short = fake_deck(GOOD_DAT[0], f"dat {TSTOP * (1 - 2e-6)} 1 {TSTOP * (1 - 2e-6)} 1")
    run(inside, fake_ngspice, "inside", TSTOP, ["a", "b"])
    with pytest.raises(SimulationError, match="stopped at"):
        run(short, fake_ngspice, "short", TSTOP, ["a", "b"])


def test_nonzero_exit_raises(fake_ngspice):
    with pytest.raises(SimulationError, match="exited with 3"):
        run(fake_deck(*GOOD_DAT, "exit 3"), fake_ngspice, "exit", TSTOP, ["a", "b"])


@pytest.mark.parametrize("text", [
    "Error: no such vector v(therm3)",
    "doAnalyses: TRAN: Error in timestep",
    "tran simulation(s) aborted, error: timestep too small",
])
def test_error_line_raises(fake_ngspice, text):
    with pytest.raises(SimulationError, match="reported errors"):
        run(fake_deck(f"log {text}", *GOOD_DAT), fake_ngspice, "error", TSTOP, ["a", "b"])


@pytest.mark.parametrize("text", [
    "Circuit: threshold error bench",
    "Warning: 2 errors were corrected in the model card",
    "Note: error tolerance relaxed",
    "Error: measure  tdelay  when(WHEN) : out of interval",
])
def test_harmless_lines_pass(fake_ngspice, text):
    # only "Error" and "error:" count, and a failed measure is left to require()
    result = run(fake_deck(f"log {text}", *GOOD_DAT), fake_ngspice, "harmless", TSTOP, ["a", "b"])
    assert text in result.log


def test_timeout_raises(fake_ngspice):
    start = time.monotonic()
    with pytest.raises(SimulationError, match="timed out"):
        run(fake_deck("sleep 20", *GOOD_DAT), fake_ngspice, "slow", TSTOP, ["a", "b"], timeout=0.5)
    assert time.monotonic() - start < 10


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="cannot start ngspice"):
        run(case("divider.sp"), tmp_path, "divider", TSTOP, ["v(a)", "v(b)"])


# results and measures

def test_value_outside_simulated_time_raises():
    result = Result(np.array([0.0, 1e-9, 2e-9]), {"out": np.array([0.0, 0.6, 1.2])})
    assert result.value("out", 1.5e-9) == pytest.approx(0.9)
    for t in (-1e-12, 2.001e-9):
        with pytest.raises(SimulationError, match="outside"):
            result.value("out", t)
    with pytest.raises(SimulationError, match="no wave"):
        result.value("therm0", 1e-9)


def test_measure_lines():
    log = "\n".join([
        "vbmax               =  6.000000e-01 at=  8.100000e-09",
        "tdel                =  1.000000e-10 targ=  1.150000e-09 trig=  1.050000e-09",
        "idd = -2.5e-03",
        "Total analysis time (seconds) = 0.000811739",
        "Stack = 0 bytes.",
        "No. of Data Rows : 132",
    ])
    assert parse_measures(log) == {"vbmax": 0.6, "tdel": 1e-10, "idd": -2.5e-3}


def test_require_names_every_missing_measure():
    measures = Measures({"tpd": 1e-10, "bad": float("nan")}, failed={"tsetup"})
    with pytest.raises(SimulationError) as error:
        require(measures, ["tpd", "thold", "tsetup", "bad"])
    message = str(error.value)
    assert "thold" in message and "tsetup (failed)" in message and "bad" in message
    assert "tpd" not in message
    assert require({"tpd": 1e-10}, "tpd") == {"tpd": 1e-10}

import shutil
import subprocess

import numpy as np
import pytest

from aladroop import settle
from aladroop.quantizer import edge
from aladroop.spice import SimulationError


def test_step_is_read_from_the_log():
    log = "vb_early0 = 0.61\nvb_start_step = 0.0214\nvb_early1 = 0.64\n"
    assert settle.step_from_log(log) == pytest.approx(0.0214)


@pytest.mark.parametrize("log", ["", "vb_start_step = 0.02\nvb_start_step = 0.02\n", "vb_start_step = nan\n",
                                 "vb_start_step = oops\n", "vb_start_step = 0.9\n"])
def test_missing_twice_or_garbled_step_fails(log):
    with pytest.raises(settle.SettleError):
        settle.step_from_log(log)


def test_settle_error_is_a_simulation_error():
    assert issubclass(settle.SettleError, SimulationError)


def vb_wave(offset, tau=60e-9, cycles=12):
    time = np.linspace(0, edge(cycles), 4000)
    return time, 0.62 + offset * np.exp(-time / tau)


def test_drift_between_two_edges():
    time, vb = vb_wave(-0.020)
    expected = 0.020 * (np.exp(-edge(3) / 60e-9) - np.exp(-edge(9) / 60e-9))
    assert settle.drift(time, vb, 3, 9) == pytest.approx(expected, rel=1e-3)
    assert settle.drift(*vb_wave(0.020), 3, 9) == pytest.approx(-expected, rel=1e-3)


def test_settled_run_passes_and_drifting_run_fails():
    assert abs(settle.check_settled(*vb_wave(0.0005), 1, 11, "run")) < 1e-3
    with pytest.raises(settle.SettleError, match="run: vb moves \\+"):
        settle.check_settled(*vb_wave(-0.020), 1, 11, "run")
    with pytest.raises(settle.SettleError, match="vb moves -"):
        settle.check_settled(*vb_wave(0.020), 1, 11, "run")


def test_garbled_or_short_wave_fails():
    time, vb = vb_wave(0.0)
    vb[100] = np.nan
    with pytest.raises(settle.SettleError):
        settle.drift(time, vb, 1, 5)
    with pytest.raises(settle.SettleError):
        settle.drift(*vb_wave(0.0, cycles=4), 1, 9)
    with pytest.raises(settle.SettleError):
        settle.drift(time[:10], vb[:9], 1, 2)


def test_start_lines_add_the_step_to_the_operating_point():
    lines = settle.start_lines(-0.0125)
    assert lines[0] == "op"
    assert "v(xdut.vb) + -1.250000e-02" in lines[1]
    assert lines[-2:] == ["alterparam vbstart = $&vb_start", "reset"]
    assert settle.initial_lines() == [".param vbstart=0", ".ic v(xdut.vb)={vbstart}"]


def test_secant_makes_its_short_runs_and_one_start():
    lines = settle.secant_lines(max_step=50e-12)
    assert sum(line.startswith("tran ") for line in lines) == settle.TRIALS
    assert all(line.endswith(" 0 5e-11") for line in lines if line.startswith("tran "))
    assert sum(line.startswith("reset") for line in lines) == settle.TRIALS + 1
    assert lines[-1] == "reset"
    assert any(line.startswith("echo vb_start_step") for line in lines)


TOY = """toy: a node behind 50k, pumped by the clock, as vb is by the slices
.subckt toy ck
rb ck vb 50k
cb vb 0 10p
rl vb 0 50k
.ends
vclk ck 0 pulse(0 0.4 1.25n 50p 50p 1.2n 2.5n)
xdut ck toy
{initial}
.control
{control}
save xdut.vb
tran 10p 60n
wrdata toy.dat xdut.vb
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_secant_starts_a_pumped_node_settled(tmp_path):
    # the node starts at 0 V from its operating point, with a time constant of 250 ns
    deck = TOY.format(initial="\n".join(settle.initial_lines()), control="\n".join(settle.secant_lines()))
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    step = settle.step_from_log(done.stdout)
    assert step == pytest.approx(0.10, abs=0.005)
    data = np.loadtxt(tmp_path / "toy.dat")
    assert abs(settle.drift(data[:, 0], data[:, 1], 3, 22)) < 0.2e-3


def test_run_is_judged_against_the_level_after_the_lead():
    time, vb = vb_wave(0.0)
    assert settle.check_run(time, vb, 0.6215, "run") == pytest.approx(0.62)
    assert settle.check_run(time, vb, 0.6185, "run") == pytest.approx(0.62)
    with pytest.raises(settle.SettleError, match="run: vb is 620.00 mV after the lead, against 622.50 mV"):
        settle.check_run(time, vb, 0.6225, "run")
    with pytest.raises(settle.SettleError, match="against 617.90 mV"):
        settle.check_run(time, vb, 0.6179, "run")
    with pytest.raises(settle.SettleError):
        settle.check_run(time[:10], vb[:10], 0.62, "run")

import subprocess
from pathlib import Path

import numpy as np
import pytest

from aladroop import elements, kit
from aladroop.spice import SimulationError, parse_measures

LEVELS = np.linspace(0.100, 0.200, 201)


# balance point

@pytest.mark.parametrize("crossing", [0.1234, 0.1871])
def test_balance_of_a_known_crossing(crossing):
    left = 300e-6 + 0.8e-3 * (LEVELS - crossing)
    right = np.full_like(LEVELS, 300e-6)
    assert elements.balance(LEVELS, left, right) == pytest.approx(crossing, abs=1e-7)
    assert elements.balance(LEVELS, right, left) == pytest.approx(crossing, abs=1e-7)


def test_balance_on_curved_currents():
    left = 1e-3 * (LEVELS - 0.3 * LEVELS ** 2)
    right = np.full_like(LEVELS, 1e-3 * (0.15 - 0.3 * 0.15 ** 2))
    assert elements.balance(LEVELS, left, right) == pytest.approx(0.15, abs=2e-6)


def test_no_balance_inside_the_sweep_fails():
    left = 300e-6 + 0.8e-3 * (LEVELS - 0.250)
    with pytest.raises(SimulationError, match="0 balance points"):
        elements.balance(LEVELS, left, np.full_like(LEVELS, 300e-6))


def test_two_balance_points_fail():
    left = 300e-6 + 1e-3 * np.abs(LEVELS - 0.150) - 10.3e-6
    with pytest.raises(SimulationError, match="2 balance points"):
        elements.balance(LEVELS, left, np.full_like(LEVELS, 300e-6))


# wiring read from the slice generator

def test_wiring_of_comparator_1_from_the_generator():
    found = elements.wiring(elements.make_slices().slice_text(1))
    sides = [side for _, side, _ in found]
    gates = [gate for _, _, gate in found]
    assert sides.count("bankl") == sides.count("bankr") == 28
    assert sum(1 for _, side, gate in found if side == "bankl" and gate == "rail") == 14
    assert sum(1 for _, side, gate in found if side == "bankr" and gate == "set") == 14
    assert "rail" not in [gate for _, side, gate in found if side == "bankr"]
    assert gates.count("refp") > gates.count("refn")


def test_wiring_without_elements_fails():
    with pytest.raises(ValueError, match="no triode element"):
        elements.wiring("* empty\n.subckt x a b\n.ends x\n")


def test_wiring_with_an_element_on_an_unknown_line_fails():
    text = "xmil00 bankl vb tail vss sg13_lv_nmos w=0.6u l=2u\nxmir00 bankr set tail vss sg13_lv_nmos w=0.6u l=2u\n"
    with pytest.raises(ValueError, match="not a bank line"):
        elements.wiring(text)


def test_deck_holds_every_size_and_both_drain_levels():
    wiring = [("xa", "bankl", "rail"), ("xb", "bankr", "set")]
    text, probes, _ = elements.deck(wiring, [("0.3u", "2.3u"), ("0.6u", "2u")], [0.15, 0.25], "* header\n", 0.168)
    assert probes == ["i(vbankl0)", "i(vbankr0)", "i(vbankl1)", "i(vbankr1)"]
    assert "xa_1 bankl1 rail 0 0 sg13_lv_nmos w=0.6u l=2u" in text
    assert "alter vdrain dc = 0.15" in text and "alter vdrain dc = 0.25" in text


# the kit's poly resistor in .noise

def test_poly_resistor_makes_thermal_noise(tmp_path):
    kit.spiceinit(tmp_path)
    deck = (Path(__file__).parent / "cases" / "rppd_noise.sp").read_text()
    title, _, body = deck.partition("\n")
    (tmp_path / "run.sp").write_text(f"{title}\n{kit.header('tt', 'typ', 27)}{body}")
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = parse_measures(log.stdout)
    assert log.returncode == 0 and "r_ohm" in values and "density_nv" in values, log.stdout[-2000:]
    resistance = abs(values["r_ohm"])
    assert 100 < resistance < 400
    expected = 1e9 * (4 * 1.380649e-23 * 300.15 * resistance) ** 0.5
    assert values["density_nv"] == pytest.approx(expected, rel=0.1)

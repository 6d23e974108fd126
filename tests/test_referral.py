import pytest

from aladroop import referral


# referral netlist edit

CORE = """.subckt aladroop_core outl outr nl nr vdd vss
xm4l outl outr nl vss sg13_lv_nmos w=8u l=0.2u ng=2
xm5l outl outr vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends aladroop_core
"""


def test_step_lowers_an_nmos_gate():
    text = referral.stepped("aladroop_core", "xm4l", "sg13_lv_nmos", 0.01)(CORE)
    assert "xm4l outl xm4l_stepped nl vss sg13_lv_nmos" in text
    assert "vxm4l_step outr xm4l_stepped 0.01" in text


def test_step_raises_a_pmos_gate():
    text = referral.stepped("aladroop_core", "xm5l", "sg13_lv_pmos", 0.01)(CORE)
    assert "vxm5l_step outr xm5l_stepped -0.01" in text


def test_step_of_a_missing_device_fails():
    with pytest.raises(ValueError, match="found 0 times"):
        referral.stepped("aladroop_core", "xm9", "sg13_lv_nmos", 0.01)(CORE)


def test_pelgrom_figures_read_from_the_kit():
    figures = referral.pelgrom()
    assert figures["nmos"] == pytest.approx(3.9e-3)
    assert figures["pmos"] == pytest.approx(2.2e-3)


def test_devices_of_the_generated_comparator():
    cells = "\n".join((referral.ROOT / "cells" / f"{name}.sp").read_text()
                      for name in ("aladroop_core", "aladroop_srlatch", referral.SLICE))
    found = {role: (instance, count) for role, _, instance, _, _, count in referral.devices(cells)}
    assert found["latch NMOS"][1] == 2 and found["latch PMOS"][1] == 2
    assert sum(count for role, (_, count) in found.items() if role.startswith("element")) == 56
    assert found["element, left on rail"][1] == 14 and found["element, right on set"][1] == 14


def test_devices_need_both_of_a_pair():
    cells = CORE
    cells += ".subckt aladroop_srlatch a b q vdd vss\n.ends aladroop_srlatch\n"
    cells += f".subckt {referral.SLICE} a\nxmil00 bankl rail tail vss sg13_lv_nmos w=0.5u l=2u\n.ends\n"
    with pytest.raises(ValueError, match="xm4r"):
        referral.devices(cells)

import pytest

from aladroop import crossings, kit


def test_header_loads_the_corner_libraries():
    text = kit.header("ss", "wcs", 0)
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert "cornerRES.lib res_wcs\n" in text and "cornerCAP.lib cap_wcs\n" in text
    assert ".temp 0" in text and "seed" not in text


def test_header_with_a_seed_takes_the_mismatch_libraries():
    text = kit.header("tt", "typ", 27, seed=7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert ".option seed=7" in text


def test_header_crosses_passives_against_transistors():
    text = kit.header("ff", "wcs", 27)
    assert "mos_ff\n" in text and "res_wcs\n" in text and "dio_ff" in text


@pytest.mark.parametrize("process, passives", [("nokit", "typ"), ("tt", "nokit")])
def test_header_refuses_an_unknown_corner(process, passives):
    with pytest.raises(ValueError):
        kit.header(process, passives, 27)


def test_crossings_cover_the_four_cases():
    settings = {name: (mos, passives, vdd, temp) for name, (mos, passives, vdd, temp, _) in crossings.CROSSINGS.items()}
    assert ("ff", "bcs", 1.08, 105) in settings.values()
    assert ("ss", "wcs", 1.32, 0) in settings.values()
    assert ("ff", "wcs", 1.2, 27) in settings.values()
    assert ("ss", "bcs", 1.2, 27) in settings.values()


def test_crossing_header_sets_the_supply():
    text, vdd = crossings.header_text("ss_1v32_0c")
    assert vdd == 1.32 and ".param vdd=1.32" in text and "mos_ss\n" in text

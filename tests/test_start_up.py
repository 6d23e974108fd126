import pytest

from aladroop import start_up
from aladroop.quantizer import edge


def test_triangle_steps_one_code_a_cycle_through_mid_code_levels():
    levels, codes = start_up.triangle(32)
    assert codes[:17] == list(range(16)) + [14]
    assert codes[29:] == [1, 0, 1]
    assert levels[0] == pytest.approx(-0.180)
    assert levels[15] == pytest.approx(0.180)
    assert levels[8] == pytest.approx(0.012)
    thresholds = [(14 - 2 * n) / 14 * 0.168 for n in range(15)]
    for level, code in zip(levels, codes):
        assert sum(1 for t in thresholds if t < level) == code
        assert min(abs(level - t) for t in thresholds) == pytest.approx(0.012)


@pytest.mark.parametrize("codes, first", [
    ([1, 2, 3, 4], 0),
    ([None, 7, 3, 4], 2),
    ([1, 9, 3, None, 5], 4),
    ([1, 2, 3, 9], None),
    ([5, 2, 9, 4], 3),
])
def test_first_cycle_from_which_every_code_is_right(codes, first):
    expected = [1, 2, 3, 4, 5][:len(codes)]
    assert start_up.start_up_cycle(codes, expected) == first


def test_uneven_or_empty_codes_fail():
    with pytest.raises(start_up.StartUpError):
        start_up.start_up_cycle([1, 2], [1, 2, 3])
    with pytest.raises(start_up.StartUpError):
        start_up.start_up_cycle([], [])


def test_settled_from_the_last_value_outside_the_tolerance():
    values = [0.0, 0.4, 0.58, 0.5995, 0.6004, 0.5998, 0.6001, 0.6, 0.6]
    assert start_up.settled_from(values) == 3
    assert start_up.settled_from([0.6] * 6) == 0
    with pytest.raises(start_up.StartUpError, match="still span"):
        start_up.settled_from([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    with pytest.raises(start_up.StartUpError):
        start_up.settled_from([0.6, float("nan"), 0.6, 0.6, 0.6, 0.6])


def test_report_names_the_run_and_a_start_up_never_reached():
    runs = [{"corner": "tt", "cycles": 300, "first": 210, "wrong": 180, "last_wrong": 209, "vb": 0.6342,
             "vb_from": 190, "vb_rate": 0.0},
            {"corner": "fast_hot", "cycles": 300, "first": None, "wrong": 300, "last_wrong": 299, "vb": 0.6163,
             "vb_from": None, "vb_rate": 0.0008}]
    text = start_up.report(runs, [], [], "python3 -m aladroop.start_up", "abc1234")
    assert "`python3 -m aladroop.start_up` at commit abc1234" in text and "schematic" in text
    assert f"| tt | {1e9 * edge(210):.1f} | 210 | 180 of 300 | 634.2 |" in text
    assert "| fast_hot | not within 300 cycles | none |" in text
    assert "| 616.3 | not by the end, still moving +0.80 mV a cycle |" in text


def test_regenerated_side_is_read_late_in_the_high_phase():
    import numpy as np
    time = np.linspace(0, edge(3), 3000)
    phase = (time - edge(0)) % 2.5e-9
    high = (time >= edge(0)) & (phase < 1.25e-9)
    cycle = np.floor((time - edge(0)) / 2.5e-9)
    outl = np.where(high & (cycle == 0), 0.1, 1.2)
    outr = np.where(high & (cycle == 1), 0.1, np.where(high & (cycle == 2), 0.7, 1.2))
    assert start_up.regenerated(time, outl, outr, 1.2, 3) == ["l", "r", None]
    assert start_up.regenerated(time, outr, outl, 1.2, 3) == ["r", "l", None]
    with pytest.raises(start_up.StartUpError):
        start_up.regenerated(time, outl, outr, 1.2, 4)

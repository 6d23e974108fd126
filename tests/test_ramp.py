import numpy as np
import pytest

from aladroop.levels import InvalidLevel, bit
from aladroop.ramp import average_power_mw, distinct_codes, missing_codes, nonmonotonic_steps, sample_codes, sparkles
from aladroop.spice import Result

VDD = 1.2
PERIOD = 2.5e-9
SIGNALS = [f"therm{k}" for k in range(15)]
THRESHOLDS = [(2 * k - 14) / 14 * 0.168 for k in range(15)]


class Quantizer:
    """Thermometer outputs of a slow ramp, each settling 0.3 to 0.5 ns after its clock edge."""

    def __init__(self, thresholds=THRESHOLDS, cycles=80, low=-0.2, high=0.2):
        self.thresholds = dict(zip(SIGNALS, thresholds))
        self.edges = [(i + 1) * PERIOD for i in range(cycles)]
        self.inputs = np.linspace(low, high, cycles)

    def value(self, signal, t):
        cycle = int(np.searchsorted(self.edges, t, side="right")) - 1
        if cycle < 0:
            return 0.0
        new = VDD * (self.inputs[cycle] > self.thresholds[signal])
        old = VDD * (self.inputs[cycle - 1] > self.thresholds[signal]) if cycle else 0.0
        settled = np.clip((t - self.edges[cycle] - 0.3e-9) / 0.2e-9, 0.0, 1.0)
        return old + (new - old) * settled


# codes

def test_ramp_gives_every_code():
    quantizer = Quantizer()
    codes = sample_codes(quantizer.value, quantizer.edges, 1e-9, SIGNALS, VDD)
    assert codes[2:6] == [0, 0, 0, 0] and codes[-1] == 15
    assert codes == sorted(codes)
    assert distinct_codes(codes) == 16
    assert missing_codes(codes) == []


def test_missing_code_is_reported():
    thresholds = list(THRESHOLDS)
    thresholds[7] = thresholds[8]
    quantizer = Quantizer(thresholds)
    codes = sample_codes(quantizer.value, quantizer.edges, 1e-9, SIGNALS, VDD)
    assert distinct_codes(codes) == 15
    assert missing_codes(codes) == [8]


def test_mid_swing_read_raises():
    quantizer = Quantizer()
    with pytest.raises(InvalidLevel, match="therm"):
        sample_codes(quantizer.value, quantizer.edges, 0.4e-9, SIGNALS, VDD)


def test_result_object_is_read():
    time = np.array([0.0, 1e-9, 1.2e-9, 4e-9])
    high = np.array([0.0, 0.0, VDD, VDD])
    low = np.zeros(4)
    result = Result(time, {"therm0": high, "therm1": low, "therm2": high})
    assert sample_codes(result, [0.0, 2e-9], 0.5e-9, ["therm0", "therm1", "therm2"], VDD) == [0, 2]


def test_skipped_cycles():
    codes = [7, 15, 0, 1, 1, 2]
    assert distinct_codes(codes) == 3
    assert distinct_codes(codes, skip=0) == 5
    assert missing_codes(codes, nbits=2) == [3]
    with pytest.raises(ValueError, match=r"\[7, 15\]"):
        missing_codes(codes, nbits=2, skip=0)
    with pytest.raises(ValueError):
        distinct_codes(codes[:2])
    with pytest.raises(ValueError):
        missing_codes([0, 0, 3, 16], nbits=4)


# levels

@pytest.mark.parametrize("v, expected", [(0.0, 0), (0.23, 0), (0.97, 1), (1.2, 1)])
def test_bit(v, expected):
    assert bit(v, VDD) == expected


@pytest.mark.parametrize("v", [0.25, 0.6, 0.95, float("nan")])
def test_mid_level_raises(v):
    with pytest.raises(InvalidLevel):
        bit(v, VDD)


# power

def test_constant_current_power():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(11, -2e-3)
    assert average_power_mw(time, current, VDD, 1e-9, 9e-9) == pytest.approx(2.4)


def test_ramped_current_power_with_window_between_points():
    # i = -(1 mA + 1 mA * t / 10 ns), mean over 2.5 to 7.5 ns is -1.5 mA
    time = np.array([0.0, 1e-9, 3e-9, 3.5e-9, 6e-9, 8e-9, 10e-9])
    current = -(1e-3 + 1e-3 * time / 10e-9)
    assert average_power_mw(time, current, VDD, 2.5e-9, 7.5e-9) == pytest.approx(1.8)


def test_pulsed_current_power():
    # -4 mA for the first half of every period, 1 ps edges
    edge = 1e-12
    time, current = [], []
    for cycle in range(8):
        start = cycle * PERIOD
        time += [start, start + edge, start + PERIOD / 2, start + PERIOD / 2 + edge]
        current += [0.0, -4e-3, -4e-3, 0.0]
    power = average_power_mw(time, current, VDD, 0.0, 7 * PERIOD)
    assert power == pytest.approx(2.4, rel=1e-3)


def test_power_window_outside_raises():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(11, -2e-3)
    with pytest.raises(ValueError):
        average_power_mw(time, current, VDD, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        average_power_mw(time, current, VDD, 5e-9, 5e-9)


# order of the codes

def test_monotonic_ramp_has_no_falls_or_sparkles():
    codes = [3, 9, 0, 0, 1, 1, 2, 3, 3, 4, 5]
    assert nonmonotonic_steps(codes) == []
    assert sparkles(codes) == []


def test_fall_is_counted_in_its_own_cycle():
    codes = [0, 0, 4, 5, 4, 5, 6, 6, 5]
    assert nonmonotonic_steps(codes) == [4, 8]
    assert sparkles(codes) == []


def test_sparkle_needs_both_neighbours_more_than_one_away():
    codes = [0, 0, 4, 4, 9, 5, 5, 7, 6, 2, 7]
    assert sparkles(codes) == [4, 9]
    assert nonmonotonic_steps(codes) == [5, 8, 9]


def test_sparkle_downward_and_upward_alike():
    assert sparkles([0, 0, 6, 2, 6]) == [3]
    assert sparkles([0, 0, 2, 6, 2]) == [3]


def test_step_of_two_on_one_side_is_no_sparkle():
    assert sparkles([0, 0, 4, 6, 7]) == []
    assert sparkles([0, 0, 4, 6, 4]) == [3]


def test_lead_cycles_are_not_read():
    assert nonmonotonic_steps([9, 1, 2, 3]) == []
    assert sparkles([0, 9, 2, 3]) == []


def test_too_short_a_record_fails():
    with pytest.raises(ValueError):
        nonmonotonic_steps([4, 5])
    with pytest.raises(ValueError):
        sparkles([4])

"""Waveform measurement tests"""

import pytest

from humgate import measure
from humgate.measure import MeasurementError, crossing, logic_level, spread, value_at

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
PULSE = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]


def test_rising_crossing_interpolates():
    assert crossing(TIME, PULSE, 0.9, "rise") == pytest.approx(1.5)


def test_falling_crossing_is_not_the_rising_one():
    assert crossing(TIME, PULSE, 0.9, "fall") == pytest.approx(3.5)


def test_crossing_at_a_quarter_level():
    assert crossing(TIME, PULSE, 0.45, "rise") == pytest.approx(1.25)


def test_crossing_after_a_time_skips_earlier_edges():
    train = [0, 0, 1.8, 0, 1.8, 0]
    assert crossing(TIME, train, 0.9, "rise", after=2.5) == pytest.approx(3.5)


def test_second_occurrence():
    train = [0, 0, 1.8, 0, 1.8, 0]
    assert crossing(TIME, train, 0.9, "rise", occurrence=2) == pytest.approx(3.5)


def test_missing_edge_fails():
    with pytest.raises(MeasurementError):
        crossing(TIME, [0.0] * 6, 0.9, "rise")


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        crossing(TIME, PULSE[:3], 0.9, "rise")
    with pytest.raises(MeasurementError):
        crossing(TIME, PULSE, 0.9, "up")


def test_value_at_interpolates_and_refuses_outside():
    assert value_at(TIME, PULSE, 1.25) == pytest.approx(0.45)
    with pytest.raises(MeasurementError):
        value_at(TIME, PULSE, 6.0)


def test_spread_in_both_orders():
    assert spread([3.0, 1.0, 2.0]) == pytest.approx(2.0)
    assert spread([1.0, 3.0, 2.0]) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        spread([])


def test_logic_level_refuses_a_middle_voltage():
    assert logic_level(1.7, 1.8) == 1
    assert logic_level(0.1, 1.8) == 0
    with pytest.raises(MeasurementError):
        logic_level(0.9, 1.8)


def test_walk_known_answer_in_both_orders():
    # delays fall by 35 ps over 100 mV of excess bias
    low = [0.3e-9 + 17.5e-12 + pixel * 1e-12 for pixel in range(8)]
    high = [0.3e-9 - 17.5e-12 + pixel * 1e-12 for pixel in range(8)]
    print("walk of 35 ps per 100 mV from delays 50 mV either side")
    assert measure.walk_per_100mv(low, high, 0.05) == pytest.approx(35e-12, rel=1e-9)
    assert measure.walk_per_100mv(high, low, 0.05) == pytest.approx(-35e-12, rel=1e-9)


def test_walk_refuses_missing_or_garbled_delays():
    with pytest.raises(measure.MeasurementError):
        measure.walk_per_100mv([1e-10] * 8, [1e-10] * 7, 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.walk_per_100mv([], [], 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.walk_per_100mv([1e-10] * 8, [1e-10] * 8, 0.0)

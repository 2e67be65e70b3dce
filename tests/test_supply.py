"""Supply bounce measurement tests"""

import pytest

from humgate.measure import MeasurementError
from humgate.supply import charge, edge_against_rails, largest_magnitude, worst_shift

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_largest_magnitude_takes_the_deeper_swing():
    ring = [0.0, 0.4, -0.13, 0.1, -0.05, 0.0]
    assert largest_magnitude(TIME, ring, 0.0, 5.0) == pytest.approx(0.4)
    assert largest_magnitude(TIME, [-value for value in ring], 0.0, 5.0) == pytest.approx(0.4)


def test_largest_magnitude_keeps_to_its_span():
    ring = [0.0, 0.4, -0.13, 0.1, -0.05, 0.0]
    assert largest_magnitude(TIME, ring, 2.0, 5.0) == pytest.approx(0.13)


def test_charge_of_a_triangle():
    current = [0.0, 0.0, 2.0, 0.0, 0.0, 0.0]
    assert charge(TIME, current, 0.0, 5.0) == pytest.approx(2.0)
    assert charge(TIME, [-value for value in current], 0.0, 5.0) == pytest.approx(-2.0)


def test_charge_of_a_constant_over_part_of_the_run():
    assert charge(TIME, [3.0] * 6, 1.0, 4.0) == pytest.approx(9.0)


def test_edge_against_fixed_rails_is_the_mid_supply_crossing():
    clock = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]
    high, low = [1.8] * 6, [0.0] * 6
    assert edge_against_rails(TIME, clock, high, low) == pytest.approx(1.5)


def test_edge_follows_a_lifted_ground():
    # A ground lifted by 0.4 V moves the mid-rail to 1.1 V, so the edge is later.
    clock = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]
    high, low = [1.8] * 6, [0.4] * 6
    assert edge_against_rails(TIME, clock, high, low) == pytest.approx(1.0 + 1.1 / 1.8)


def test_falling_edge_against_rails():
    clock = [1.8, 1.8, 1.8, 0.0, 0.0, 0.0]
    high, low = [1.8] * 6, [0.0] * 6
    assert edge_against_rails(TIME, clock, high, low, "fall") == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        edge_against_rails(TIME, clock, high, low, "rise")


def test_worst_shift_in_both_orders():
    assert worst_shift([1.0, 2.0, 3.0], [1.5, 2.0, 2.9]) == pytest.approx(0.5)
    assert worst_shift([1.5, 2.0, 2.9], [1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert worst_shift([1.0, 2.0, 3.0], [1.0, 1.3, 3.0]) == pytest.approx(0.7)


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        largest_magnitude(TIME, [0.0] * 5, 0.0, 5.0)
    with pytest.raises(MeasurementError):
        charge(TIME, [0.0] * 6, 4.0, 6.0)
    with pytest.raises(MeasurementError):
        charge(TIME, [0.0] * 6, 3.0, 2.0)
    with pytest.raises(MeasurementError):
        edge_against_rails(TIME, [0.0] * 6, [1.8] * 5, [0.0] * 6)
    with pytest.raises(MeasurementError):
        worst_shift([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        worst_shift([], [])

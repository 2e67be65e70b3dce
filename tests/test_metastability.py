"""Flip-flop resolution fit"""

import math

import pytest

from humgate.measure import MeasurementError
from humgate.metastability import fit_resolution

DISTANCES = [0.1e-12, 0.25e-12, 0.7e-12, 2e-12, 3.5e-12]


def resolving(tau, delay_at_1ps, distances=DISTANCES):
    """Clock-to-pin delays of an ideal flip-flop at given distances from its capture point."""
    return [(distance, delay_at_1ps - tau * math.log(distance / 1e-12)) for distance in distances]


def test_known_time_constant_and_delay():
    tau, delay = fit_resolution(resolving(50e-12, 300e-12))
    assert tau == pytest.approx(50e-12, rel=1e-6)
    assert delay == pytest.approx(300e-12, rel=1e-6)


def test_twice_the_time_constant_reads_twice():
    tau, _ = fit_resolution(resolving(100e-12, 300e-12))
    assert tau == pytest.approx(100e-12, rel=1e-6)


def test_order_of_points_does_not_matter():
    forward = fit_resolution(resolving(40e-12, 250e-12))
    backward = fit_resolution(list(reversed(resolving(40e-12, 250e-12))))
    assert forward == pytest.approx(backward)


def test_too_few_points_fail():
    with pytest.raises(MeasurementError):
        fit_resolution(resolving(50e-12, 300e-12, DISTANCES[:3]))


def test_no_points_fail():
    with pytest.raises(MeasurementError):
        fit_resolution([])


def test_a_distance_of_zero_fails():
    with pytest.raises(MeasurementError):
        fit_resolution(resolving(50e-12, 300e-12) + [(0.0, 900e-12)])


def test_delay_that_shrinks_toward_capture_fails():
    swapped = [(distance, 600e-12 - delay) for distance, delay in resolving(50e-12, 300e-12)]
    with pytest.raises(MeasurementError):
        fit_resolution(swapped)

"""Edge jitter arithmetic tests"""

import math

import pytest

from humgate.jitter import charge_jitter, quadrature, reader_jitter

RAMP_TIME = 1e-9
RAMP_CURRENT = 10e-6
WHITE = 2e-12


def log_grid(low, high, points_per_decade=200):
    count = int(math.log10(high / low) * points_per_decade)
    return [low * 10 ** (index / points_per_decade) for index in range(count + 1)]


def test_white_current_noise_gives_the_textbook_charge_error():
    # one-sided density S over a ramp of time T gives a charge variance of S T / 2
    frequency = log_grid(1e3, 1e13)
    jitter = charge_jitter(frequency, [WHITE] * len(frequency), RAMP_TIME, RAMP_CURRENT)
    expected = math.sqrt(WHITE ** 2 * RAMP_TIME / 2) / RAMP_CURRENT
    assert jitter == pytest.approx(expected, rel=0.01)


def test_charge_error_grows_with_the_square_root_of_ramp_time():
    frequency = log_grid(1e3, 1e13)
    short = charge_jitter(frequency, [WHITE] * len(frequency), RAMP_TIME, RAMP_CURRENT)
    long = charge_jitter(frequency, [WHITE] * len(frequency), 4 * RAMP_TIME, RAMP_CURRENT)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_doubling_the_ramp_current_halves_the_time_error():
    frequency = log_grid(1e3, 1e13)
    low = charge_jitter(frequency, [WHITE] * len(frequency), RAMP_TIME, RAMP_CURRENT)
    high = charge_jitter(frequency, [WHITE] * len(frequency), RAMP_TIME, 2 * RAMP_CURRENT)
    assert low / high == pytest.approx(2.0, rel=1e-6)


def test_reader_noise_is_referred_through_gain_and_slew():
    # 1 uV/rtHz flat over 1 GHz is 31.6 mV at the output, 3.16 mV at the input, 3.16 ps at 1 V/ns
    frequency = [0.0, 1e9]
    jitter = reader_jitter(frequency, [1e-6, 1e-6], gain=-10, slew=1e9)
    assert jitter == pytest.approx(3.162e-12, rel=1e-3)


def test_quadrature_sum():
    assert quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert quadrature([4.0, 3.0]) == pytest.approx(5.0)


def test_mismatched_spectrum_fails():
    with pytest.raises(ValueError):
        charge_jitter([1.0, 2.0, 3.0], [1e-12, 1e-12], RAMP_TIME, RAMP_CURRENT)
    with pytest.raises(ValueError):
        reader_jitter([1.0], [1e-6], gain=-10, slew=1e9)


def test_nonpositive_ramp_fails():
    frequency = [1e3, 1e6]
    with pytest.raises(ValueError):
        charge_jitter(frequency, [WHITE, WHITE], 0.0, RAMP_CURRENT)
    with pytest.raises(ValueError):
        charge_jitter(frequency, [WHITE, WHITE], RAMP_TIME, -RAMP_CURRENT)

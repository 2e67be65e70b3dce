"""Trim arithmetic tests"""

import pytest

from humgate import trim

# W(code) = 14400 / (16 + code) + 150, so 600 ps at code 16
SLOPE, OFFSET = 14400.0, 150.0


def width(code):
    return SLOPE / (16 + code) + OFFSET


def test_fit_recovers_a_known_line():
    slope, offset = trim.fit(8, width(8), 24, width(24))
    assert slope == pytest.approx(SLOPE)
    assert offset == pytest.approx(OFFSET)


def test_fit_is_the_same_in_both_orders():
    assert trim.fit(24, width(24), 8, width(8)) == pytest.approx(trim.fit(8, width(8), 24, width(24)))


def test_predicted_code_is_sixteen_for_the_known_line():
    assert trim.predicted_code(SLOPE, OFFSET) == 16


def test_slow_die_takes_a_higher_code():
    slow = 1.3
    slope, offset = trim.fit(8, slow * width(8), 24, slow * width(24))
    code = trim.predicted_code(slope, offset)
    assert code > 24
    assert abs(trim.predicted_width(slope, offset, code) - 600) < 15


def test_fit_refuses_a_width_that_rises_with_code():
    with pytest.raises(trim.TrimError):
        trim.fit(8, width(24), 24, width(8))


def test_fit_refuses_garbled_input():
    with pytest.raises(trim.TrimError):
        trim.fit(8, width(8), 8, width(8))
    with pytest.raises(trim.TrimError):
        trim.fit(8, width(8), 40, width(24))
    with pytest.raises(trim.TrimError):
        trim.fit(8, -1.0, 24, width(24))


def test_nearest_code_in_both_orders():
    assert trim.nearest_code({15: 612.0, 16: 597.0}) == 16
    assert trim.nearest_code({16: 597.0, 15: 612.0}) == 16
    assert trim.nearest_code({15: 603.0, 16: 590.0}) == 15


def test_nearest_code_needs_widths():
    with pytest.raises(trim.TrimError):
        trim.nearest_code({})


class Counter:
    """A die with a known width curve, counting the runs that the search asks for."""

    def __init__(self, scale):
        self.scale = scale
        self.runs = []

    def __call__(self, code):
        self.runs.append(code)
        return self.scale * width(code)


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.25, 1.38])
def test_search_finds_the_nearest_code(scale):
    die = Counter(scale)
    code, widths = trim.search(die)
    best = min(trim.CODES, key=lambda candidate: abs(scale * width(candidate) - 600))
    assert code == best
    assert len(die.runs) <= 5


def test_search_stops_at_the_end_of_the_range():
    die = Counter(1.6)
    code, _ = trim.search(die)
    assert code == 31


def test_search_brackets_an_offset_prediction():
    # a curve the two-point fit mispredicts: the search must still step to the nearest code
    def bent(code):
        return width(code) + 2.0 * (code - 16) ** 2 / 10

    code, widths = trim.search(bent)
    assert code == min(widths, key=lambda candidate: abs(widths[candidate] - 600))
    assert any(widths[candidate] >= 600 for candidate in widths)
    assert any(widths[candidate] <= 600 for candidate in widths)

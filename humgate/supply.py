"""Supply bounce measurements"""

from .measure import MeasurementError, crossing


def _span(time, values, start, stop):
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("waveform needs matching time and value vectors of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"span {start:g} to {stop:g} is not inside the waveform")
    return [(t, v) for t, v in zip(time, values) if start <= t <= stop]


def largest_magnitude(time, values, start, stop):
    """Largest absolute value within a span, as the excursion of a ground or the peak of a pin current."""
    return max(abs(value) for _, value in _span(time, values, start, stop))


def charge(time, current, start, stop):
    """Trapezoidal integral of a current over a span."""
    points = _span(time, current, start, stop)
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def edge_against_rails(time, signal, high_rail, low_rail, direction="rise", after=0.0):
    """Time at which a signal crosses the middle of its own moving rails."""
    if not len(time) == len(signal) == len(high_rail) == len(low_rail):
        raise MeasurementError("signal and rails need vectors of one length")
    offset = [value - (high + low) / 2 for value, high, low in zip(signal, high_rail, low_rail)]
    return crossing(time, offset, 0.0, direction, after)


def worst_shift(reference, moved):
    """Largest distance between paired edges, as the shift of a group of clocks."""
    reference, moved = list(reference), list(moved)
    if not reference or len(reference) != len(moved):
        raise MeasurementError("shift needs two equal, non-empty sets of edges")
    return max(abs(after - before) for before, after in zip(reference, moved))

"""Flip-flop resolution time constant"""

import math

from .measure import MeasurementError

LEAST_POINTS = 4


def fit_resolution(points):
    """Fit clock-to-pin delay = t1 - tau * ln(distance / 1 ps) by least squares.

    points holds (distance of the photon from the capture point, clock-to-pin delay).
    Returns tau and t1, the delay of a photon 1 ps from capture.
    """
    if len(points) < LEAST_POINTS:
        raise MeasurementError(f"{len(points)} timed photons, {LEAST_POINTS} needed")
    if any(not distance > 0 for distance, _ in points):
        raise MeasurementError("every photon needs a distance from capture above zero")
    logs = [math.log(distance / 1e-12) for distance, _ in points]
    delays = [delay for _, delay in points]
    mean_log = sum(logs) / len(logs)
    mean_delay = sum(delays) / len(delays)
    spread = sum((value - mean_log) ** 2 for value in logs)
    if spread == 0:
        raise MeasurementError("the timed photons all lie at one distance from capture")
    slope = sum((log - mean_log) * (delay - mean_delay) for log, delay in zip(logs, delays)) / spread
    if slope >= 0:
        raise MeasurementError("the delay does not grow toward the capture point")
    return -slope, mean_delay - slope * mean_log

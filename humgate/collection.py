"""Photon collection against bias-edge position"""

# Times run from the opening of the collection window, the earliest time at which a photon
# on a settled pixel reads 0 at the opening flip-flop. The opening clock comes an opening
# lead L later, at t = L. The bias edge b is the 50% point of the bias line at the core's pin.
#
# Anode after the bias edge, a single-pole discharge:
#     Va(t) = V0                                        for t < b + td
#     Va(t) = Vf + (V0 - Vf) * exp(-(t - b - td) / tau) for t >= b + td
#
# The detector output falls through half supply a detector delay dd after the anode
# crosses the skewed inverter's DC threshold Vth:
#     t_low = b + td + tau * ln((V0 - Vf) / (Vth - Vf)) + dd
#
# The opening flip-flop reads 0 only if det is low a setup time tsu ahead of its clock, so
# the latest bias edge that arms the pixel in time is
#     b_edge = L - tsu - (t_low - b)
#
# A photon at p, 0 <= p <= W, sees the excess bias Ve(p) = vex - Va(p), held to 0..vex, and
# is detected with the law's probability P(Ve / vex). The share that reads 01 is the mean
# over N photons spread evenly over the window, p_i = (i + 1/2) * W / N:
#     S(b) = [b <= b_edge] * (1/N) * sum_i P(Ve(p_i) / vex)
#
# A photon that strikes while det is still falling can turn det round before the opening
# clock and read 11. The model leaves this race out, so the transistors can lose the
# earliest photons of the window somewhat before b_edge.
#
# Detection laws of u = Ve / vex:
#     step          P = 1 for u > 0, else 0 (the bench SPAD, which fires at any excess bias)
#     proportional  P = u
#
# The proportional law is the datasheet's. "A 1024 x 8, 700-ps Time-Gated SPAD Line Sensor
# for Planetary Surface Exploration With Laser Raman Spectroscopy and LIBS", section III.C
# (Photon Detection Efficiency), gives 10.2% at 3 V and 19.3% at 5 V of excess bias for its
# type-II SPAD. A line through the origin and the 3 V point gives 17% at 5 V, within 12% of
# the measured value, and no point below 3 V is given. Efficiency proportional to excess bias
# is therefore taken as the simplest law that stays near both points and vanishes at
# breakdown. It is normalised at full vex, so a share is relative to a fully armed SPAD.

import math
from dataclasses import dataclass, fields

from .measure import MeasurementError

PHOTONS = 400


class ModelError(ValueError):
    pass


def step_law(fraction):
    return 1.0 if fraction > 0 else 0.0


def proportional_law(fraction):
    return min(max(fraction, 0.0), 1.0)


LAWS = {"step": step_law, "proportional": proportional_law}


@dataclass(frozen=True)
class Parameters:
    """Model parameters in volts and seconds."""

    # V0, Vf, td, tau, Vth, dd, tsu, L, W and vex of the equations above
    start: float
    settled: float
    delay: float
    time_constant: float
    threshold: float
    detector_delay: float
    setup: float
    opening_lead: float
    width: float
    excess: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value!r}, not a finite number")
        for name in ("time_constant", "opening_lead", "width", "excess"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} is {getattr(self, name):g}, not positive")
        if self.detector_delay < 0:
            raise ModelError(f"parameter detector_delay is {self.detector_delay:g}, negative")
        if not self.settled < self.threshold < self.start:
            raise ModelError(f"threshold {self.threshold:g} V does not lie between the settled anode "
                             f"{self.settled:g} V and its start {self.start:g} V")

    @classmethod
    def from_mapping(cls, mapping):
        """Parameters from a mapping of names to numbers or numeric strings; every name is required."""
        values = {}
        for field in fields(cls):
            if field.name not in mapping:
                raise ModelError(f"parameter {field.name} is missing")
            raw = mapping[field.name]
            try:
                values[field.name] = float(raw) if isinstance(raw, str) else raw
            except ValueError:
                raise ModelError(f"parameter {field.name} is {raw!r}, not a number") from None
        unknown = set(mapping) - set(values)
        if unknown:
            raise ModelError(f"unknown parameters {', '.join(sorted(unknown))}")
        return cls(**values)

    def as_mapping(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def anode(parameters, bias_edge, time):
    """Anode voltage at a time, for a bias edge at bias_edge."""
    elapsed = time - bias_edge - parameters.delay
    if elapsed < 0:
        return parameters.start
    swing = parameters.start - parameters.settled
    return parameters.settled + swing * math.exp(-elapsed / parameters.time_constant)


def detector_low_after_bias(parameters):
    """Bias edge to the fall of det at the flip-flops."""
    swing = parameters.start - parameters.settled
    crossing = parameters.time_constant * math.log(swing / (parameters.threshold - parameters.settled))
    return parameters.delay + crossing + parameters.detector_delay


def latest_bias_edge(parameters):
    """Latest bias edge that leaves det low a setup time ahead of the opening clock."""
    return parameters.opening_lead - parameters.setup - detector_low_after_bias(parameters)


def share(parameters, bias_edge, law="step", photons=PHOTONS):
    """Share of photons spread evenly over the window that read 01."""
    if law not in LAWS:
        raise ModelError(f"unknown detection law {law!r}")
    if photons < 1:
        raise ModelError("at least one photon is needed")
    if bias_edge > latest_bias_edge(parameters):
        return 0.0

    detection = LAWS[law]
    total = 0.0
    for index in range(photons):
        time = (index + 0.5) * parameters.width / photons
        excess = parameters.excess - anode(parameters, bias_edge, time)
        total += detection(excess / parameters.excess)
    return total / photons


def fit_discharge(time, voltage, bias_edge, end, start, settled, upper=0.8, lower=0.1):
    """Delay and time constant of the exponential that fits the anode between two shares of its swing.

    Least squares of ln((V - Vf) / (V0 - Vf)) against time over the samples from the bias
    edge to end whose remaining share of the swing lies between lower and upper.
    """
    if len(time) != len(voltage) or len(time) < 2:
        raise MeasurementError("discharge fit needs matching time and voltage vectors")
    swing = start - settled
    if swing <= 0:
        raise MeasurementError(f"anode start {start:g} V is not above its settled {settled:g} V")

    points = []
    for instant, value in zip(time, voltage):
        remaining = (value - settled) / swing
        if bias_edge <= instant <= end and lower < remaining < upper:
            points.append((instant, math.log(remaining)))
    if len(points) < 5:
        raise MeasurementError(f"only {len(points)} anode samples between {lower:g} and {upper:g} of the swing")

    slope, intercept = _line([point[0] for point in points], [point[1] for point in points])
    if slope >= 0:
        raise MeasurementError("the anode does not fall after the bias edge")
    time_constant = -1.0 / slope
    return intercept * time_constant - bias_edge, time_constant


def _line(abscissae, ordinates):
    """Slope and intercept of the least-squares line."""
    count = len(abscissae)
    mean_x = sum(abscissae) / count
    mean_y = sum(ordinates) / count
    spread = sum((x - mean_x) ** 2 for x in abscissae)
    if spread <= 0:
        raise MeasurementError("fit points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(abscissae, ordinates)) / spread
    return slope, mean_y - slope * mean_x

"""Waveform measurements for the column benches"""


class MeasurementError(ValueError):
    pass


def crossing(time, values, level, direction="rise", after=0.0, occurrence=1):
    """Time at which values cross level in the given direction, interpolated linearly."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("waveform needs matching time and value vectors of two points or more")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"unknown direction {direction}")

    found = 0
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if direction == "rise" and before < level <= now or direction == "fall" and before > level >= now:
            found += 1
            if found == occurrence:
                share = (level - before) / (now - before)
                return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasurementError(f"no {direction} through {level:g} after {after:g}")


def value_at(time, values, instant):
    """Linear interpolation of values at one instant inside the waveform."""
    if len(time) != len(values) or not time:
        raise MeasurementError("waveform needs matching time and value vectors")
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"{instant:g} lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (instant - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def settled(levels, margin=0.1):
    """True where every level, a share of the supply, stands within the margin of a rail."""
    return all(level < margin or level > 1 - margin for level in levels)


def spread(values):
    """Largest minus smallest of a set, the skew of a group of edges."""
    values = list(values)
    if not values:
        raise MeasurementError("no edges to compare")
    return max(values) - min(values)


def logic_level(voltage, supply):
    """Read a pin as a logic level, refusing anything between 20% and 80% of supply."""
    if voltage >= 0.8 * supply:
        return 1
    if voltage <= 0.2 * supply:
        return 0
    raise MeasurementError(f"{voltage:.3f} V is no logic level at {supply:.2f} V")


def walk_per_100mv(delays_low, delays_high, step):
    """Fall of the mean photon-to-flip-flop delay per 100 mV of excess bias, from delays at vex - step and vex + step."""
    delays_low, delays_high = list(delays_low), list(delays_high)
    if len(delays_low) != len(delays_high) or not delays_low:
        raise MeasurementError("walk needs one delay per pixel at both excess biases")
    if not step > 0:
        raise MeasurementError("walk needs a positive step of excess bias")
    shift = sum(delays_low) / len(delays_low) - sum(delays_high) / len(delays_high)
    return shift / (2 * step) * 0.1

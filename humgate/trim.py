"""Window trim arithmetic"""

CODES = range(32)
BASE_UNITS = 16
TARGET_PS = 600.0


class TrimError(ValueError):
    pass


def fit(code_low, width_low, code_high, width_high):
    """Fit W(code) = A / (16 + code) + B through two measured widths."""
    if code_low == code_high:
        raise TrimError("two different codes are needed for a fit")
    for code in (code_low, code_high):
        if code not in CODES:
            raise TrimError(f"code {code} is outside 0 to 31")
    if not width_low > 0 or not width_high > 0:
        raise TrimError("widths must be positive")

    inverse_low = 1.0 / (BASE_UNITS + code_low)
    inverse_high = 1.0 / (BASE_UNITS + code_high)
    slope = (width_low - width_high) / (inverse_low - inverse_high)
    if slope <= 0:
        raise TrimError("width does not fall as the code rises")
    return slope, width_low - slope * inverse_low


def fit_widths(widths):
    """Least-squares fit of W(code) = A / (16 + code) + B over a mapping of codes to widths; exact for two."""
    if len(widths) < 2:
        raise TrimError("two different codes are needed for a fit")
    for code, width in widths.items():
        if code not in CODES:
            raise TrimError(f"code {code} is outside 0 to 31")
        if not width > 0:
            raise TrimError("widths must be positive")

    # sum in code order, so the result does not depend on the order of the scans
    codes = sorted(widths)
    inverses = [1.0 / (BASE_UNITS + code) for code in codes]
    values = [widths[code] for code in codes]
    mean_inverse = sum(inverses) / len(codes)
    mean_width = sum(values) / len(codes)
    spread = sum((inverse - mean_inverse) ** 2 for inverse in inverses)
    slope = sum((inverse - mean_inverse) * (value - mean_width) for inverse, value in zip(inverses, values)) / spread
    if slope <= 0:
        raise TrimError("width does not fall as the code rises")
    return slope, mean_width - slope * mean_inverse


def predicted_width(slope, offset, code):
    return slope / (BASE_UNITS + code) + offset


def predicted_code(slope, offset, target=TARGET_PS):
    """Code whose predicted width is nearest the target."""
    return min(CODES, key=lambda code: abs(predicted_width(slope, offset, code) - target))


def nearest_code(widths, target=TARGET_PS):
    """Of the codes measured, the one whose width lies nearest the target; ties go to the lower code."""
    if not widths:
        raise TrimError("no measured widths")
    return min(sorted(widths), key=lambda code: abs(widths[code] - target))


def search(measure, fit_codes=(8, 24), target=TARGET_PS):
    """Fit two codes, then step from the predicted code until the target is bracketed.

    measure(code) returns the width at that code. Returns the chosen code and every width measured.
    """
    widths = {code: measure(code) for code in fit_codes}
    code = predicted_code(*fit(fit_codes[0], widths[fit_codes[0]], fit_codes[1], widths[fit_codes[1]]), target)

    while code not in widths:
        widths[code] = measure(code)
        step = 1 if widths[code] > target else -1
        if code + step in CODES and code + step not in widths:
            code += step

    return nearest_code(widths, target), widths

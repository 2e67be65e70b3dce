"""Production window trim from tester scans"""

import argparse
import math
import statistics
import sys
from collections import namedtuple

from . import trim

HEADER = "delay_ps,hits,shots"
OUTSIDE_POINTS = 3

# A window must stand this many counting sigmas of one point above the baseline, so that a
# noisy flat scan is refused rather than split into a baseline and a plateau.
CONTRAST_SIGMAS = 5.0

FIT_ITERATIONS = 100
RAMP_POINTS = 2
RAMP_SIGMAS = 3.0
MEDIAN_EFFICIENCY = math.sqrt(math.pi / 2)

Scan = namedtuple("Scan", "delays hits shots")
Edge = namedtuple("Edge", "position error baseline_span plateau_span")
Edges = namedtuple("Edges", "rising falling width baseline plateau half rising_error falling_error width_error counting")


class ScanError(ValueError):
    pass


def parse_scan(lines, name="scan"):
    """Scan from the lines of a tester's CSV file, refusing anything but a clean, ordered scan."""
    lines = list(lines)
    if not lines:
        raise ScanError(f"{name}: empty, header {HEADER} expected")
    if lines[0].rstrip("\r\n") != HEADER:
        raise ScanError(f"{name}: header '{lines[0].rstrip()}', {HEADER} expected")

    delays, hits, shots = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{name} line {number}"
        text = line.rstrip("\r\n")
        if not text.strip():
            raise ScanError(f"{where}: blank line")
        fields = text.split(",")
        if len(fields) != 3:
            raise ScanError(f"{where}: 3 fields expected, found {len(fields)}")
        delay = _number(fields[0], "delay", where)
        hit_count = _count(fields[1], "hits", where)
        shot_count = _count(fields[2], "shots", where)
        if shot_count == 0:
            raise ScanError(f"{where}: zero shots")
        if hit_count > shot_count:
            raise ScanError(f"{where}: {hit_count} hits in {shot_count} shots")
        # refuse rather than sort, because an unordered scan means the tester lost track of its delays
        if delays and delay <= delays[-1]:
            raise ScanError(f"{where}: delay {delay:g} ps does not follow {delays[-1]:g} ps, "
                            "delays must rise strictly")
        delays.append(delay)
        hits.append(hit_count)
        shots.append(shot_count)

    if not delays:
        raise ScanError(f"{name}: no scan points")
    return Scan(delays, hits, shots)


def _number(text, field, where):
    try:
        value = float(text)
    except ValueError:
        raise ScanError(f"{where}: {field} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ScanError(f"{where}: {field} '{text}' is not a finite number")
    if value < 0:
        raise ScanError(f"{where}: {field} {text} is negative")
    return value


def _count(text, field, where):
    try:
        value = int(text)
    except ValueError:
        raise ScanError(f"{where}: {field} '{text}' is not a whole number") from None
    if value < 0:
        raise ScanError(f"{where}: {field} {text} is negative")
    return value


def read_scan(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return parse_scan(handle.read().splitlines(), path)
    except OSError as error:
        raise ScanError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ScanError(f"{path}: not a text file") from None


def levels(scan):
    """Hits per shot at every delay."""
    return [hit / shot for hit, shot in zip(scan.hits, scan.shots)]


def level_variance(level, shots, counting=True):
    """Variance of one point's hits per shot at a true level.

    A count between none and every shot is rounded to whole hits, which adds 1/12 of a hit squared.
    Binomial noise comes on top unless the scan is noiseless. For hits summed over pixels whose
    levels differ, the binomial variance is an upper bound.
    """
    variance = 1.0 / (12 * shots * shots) if 0 < level < 1 else 0.0
    if counting:
        variance += level * (1 - level) / shots
    return variance


def state_levels(values):
    """Baseline and plateau as the medians of the lower and upper groups of levels, with the group sizes.

    The groups are split at the midpoint of their medians, starting from the midpoint of the
    lowest and highest level, until the split stops moving. Edge points and a few outliers
    then shift neither estimate.
    """
    low, high = min(values), max(values)
    if high == low:
        raise ScanError("no window: the scan is flat")

    split = (low + high) / 2
    previous = None
    for _ in range(len(values)):
        groups = [value >= split for value in values]
        if groups == previous:
            break
        previous = groups
        baseline = statistics.median(value for value, above in zip(values, groups) if not above)
        plateau = statistics.median(value for value, above in zip(values, groups) if above)
        split = (baseline + plateau) / 2
    return baseline, plateau, previous.count(False), previous.count(True)


def check_contrast(baseline, plateau, shots):
    """Refuse a plateau that is not clearly above the baseline against the counting noise of one point."""
    contrast = plateau - baseline
    sigma = math.sqrt(level_variance(baseline, shots) + level_variance(plateau, shots))
    needed = CONTRAST_SIGMAS * sigma
    if contrast < needed:
        raise ScanError(f"no window: plateau {plateau:.4f} is only {contrast:.4f} above baseline {baseline:.4f} "
                        f"hits per shot, {needed:.4f} needed at {shots:g} shots a point")


def transition(shares, first):
    """Indices of the last point at or below share 0 before a rising edge and the first at or above share 1 after it.

    first is the index of the first point at or above the 50% level.
    """
    low = first - 1
    while low > 0 and shares[low] > 0:
        low -= 1
    high = first
    while high < len(shares) - 1 and shares[high] < 1:
        high += 1
    return low, high


def centroid_edge(delays, shares, shots, first, variance):
    """Rising edge as the centroid of its transition.

    Each point stands for the cell between the midpoints to its neighbours, and the edge lies as
    far after the first cell as the cells' shares below the plateau add up to. That is the centre
    of any ramp a whole number of cells wide and of any symmetric edge, and a dithered staircase of
    n levels is measured within a cell over 2n.
    """
    low, high = transition(shares, first)
    points = range(low, high + 1)

    # cells of the points from the clipped one below to the clipped one above, extended at the ends
    bounds = []
    for index in range(low - 1, high + 1):
        if index < 0:
            bounds.append(delays[0] - (delays[1] - delays[0]) / 2)
        elif index + 1 >= len(delays):
            bounds.append(delays[-1] + (delays[-1] - delays[-2]) / 2)
        else:
            bounds.append((delays[index] + delays[index + 1]) / 2)
    cells = [after - before for before, after in zip(bounds, bounds[1:])]

    # Both clipped points enter at their own shares. Whether a point is reached depends on the points
    # nearer the edge only, so a noisy baseline or plateau point adds noise but no bias.
    position = bounds[0] + sum((1 - shares[index]) * cell for index, cell in zip(points, cells))
    error = math.sqrt(sum(cell * cell * variance(min(max(shares[index], 0.0), 1.0), shots[index])
                          for index, cell in zip(points, cells)))
    if high - low == 1:
        # no point on the edge, which may lie anywhere between the two around it
        error = math.hypot(error, (delays[high] - delays[low]) / math.sqrt(12))
    baseline_span = sum((1 - shares[index]) * cell for index, cell in zip(points, cells))
    plateau_span = sum(shares[index] * cell for index, cell in zip(points, cells))
    return Edge(position, error, baseline_span, plateau_span)


def ramp_edge(delays, shares, shots, clear, variance):
    """Rising edge as the centre of a clipped linear ramp fitted to its points, or None.

    The first fit takes the points clear of both levels, and every later one the points on the
    ramp, each weighted by its variance(share, shots), until they stop changing. None is returned
    unless the ramp settles with RAMP_POINTS points on it or more, because fewer cannot fix its
    width and its centre.
    """
    inside = list(clear)
    centre = slope = on_ramp = None
    for _ in range(FIT_ITERATIONS):
        if len(inside) < RAMP_POINTS:
            return None
        if on_ramp is None:
            weights = [1.0 / variance(min(max(shares[index], 0.0), 1.0), shots[index]) for index in inside]
        else:
            weights = [1.0 / variance(slope * (delays[index] - centre) + 0.5, shots[index]) for index in inside]

        # fit a line to the points on the ramp
        total = sum(weights)
        mean_delay = sum(weight * delays[index] for weight, index in zip(weights, inside)) / total
        mean_share = sum(weight * shares[index] for weight, index in zip(weights, inside)) / total
        spread = sum(weight * (delays[index] - mean_delay) ** 2 for weight, index in zip(weights, inside))
        new_slope = sum(weight * (delays[index] - mean_delay) * (shares[index] - mean_share)
                        for weight, index in zip(weights, inside)) / spread
        if new_slope <= 0:
            return None
        new_centre = mean_delay + (0.5 - mean_share) / new_slope

        settled = inside == on_ramp and abs(new_centre - centre) < 1e-9 and abs(new_slope - slope) < 1e-12 * slope
        centre, slope, on_ramp = new_centre, new_slope, inside
        if settled:
            break
        inside = [index for index, delay in enumerate(delays) if 0 < slope * (delay - centre) + 0.5 < 1]
    else:
        return None

    # standard error of the centre with the slope fitted too
    first_moment = sum(weight * (delays[index] - centre) for weight, index in zip(weights, inside))
    second_moment = sum(weight * (delays[index] - centre) ** 2 for weight, index in zip(weights, inside))
    error = math.sqrt(second_moment / (slope * slope * (total * second_moment - first_moment ** 2)))
    return Edge(centre, error, 0.5 / slope, 0.5 / slope)


def fit_edge(delays, shares, shots, first, variance):
    """Rising edge from a weighted ramp fit where the transition fixes one, else from its centroid.

    A ramp is fitted where RAMP_POINTS points or more stand RAMP_SIGMAS counting sigmas clear of
    both the baseline and the plateau. With fewer, the ramp's width is not fixed by the scan, and
    a fit would jump between the widths that a noisy point next to the edge allows.
    """
    low, high = transition(shares, first)
    clear = []
    for index in range(low + 1, high):
        sigma = math.sqrt(variance(min(max(shares[index], 0.0), 1.0), shots[index]))
        if RAMP_SIGMAS * sigma < shares[index] < 1 - RAMP_SIGMAS * sigma:
            clear.append(index)
    ramp = ramp_edge(delays, shares, shots, clear, variance) if len(clear) >= RAMP_POINTS else None
    return ramp or centroid_edge(delays, shares, shots, first, variance)


def window_run(values, half, name):
    """First and last index of the one run of points at or above the 50% level, with enough points outside it."""
    runs = []
    for index, value in enumerate(values):
        if value >= half:
            if runs and runs[-1][1] == index - 1:
                runs[-1][1] = index
            else:
                runs.append([index, index])
    if len(runs) != 1:
        raise ScanError(f"{name}: {len(runs)} windows, the level crosses {half:.4f} hits per shot "
                        f"{2 * len(runs)} times where two crossings are expected")
    first, last = runs[0]

    # check the points below 50% outside each side
    after = len(values) - 1 - last
    if first < OUTSIDE_POINTS:
        raise ScanError(f"{name}: truncated before the rising side, {first} points below the 50% level "
                        f"where {OUTSIDE_POINTS} are needed")
    if after < OUTSIDE_POINTS:
        raise ScanError(f"{name}: truncated after the falling side, {after} points below the 50% level "
                        f"where {OUTSIDE_POINTS} are needed")
    return first, last


def fit_sides(scan, values, baseline, plateau, counting, name):
    """Rising and falling Edge, each with the indices of the clipped points around its transition."""
    contrast = plateau - baseline
    first, last = window_run(values, (baseline + plateau) / 2, name)

    def variance(share, count):
        return level_variance(baseline + contrast * share, count, counting) / contrast ** 2

    # fit each side up to the middle of the plateau, the falling one mirrored in delay
    middle = (first + last) // 2
    shares = [(value - baseline) / contrast for value in values]
    count = len(values)
    sides = []
    for side, indices in (("rising", range(0, middle + 1)), ("falling", range(count - 1, middle - 1, -1))):
        sign = 1 if side == "rising" else -1
        delays = [sign * scan.delays[index] for index in indices]
        side_shares = [shares[index] for index in indices]
        side_shots = [scan.shots[index] for index in indices]
        side_first = first if side == "rising" else count - 1 - last
        edge = fit_edge(delays, side_shares, side_shots, side_first, variance)
        bracket = [indices[index] for index in transition(side_shares, side_first)]
        sides.append((Edge(sign * edge.position, *edge[1:]), bracket))
    return sides


def find_edges(scan, name="scan"):
    """Rising and falling 50% points, each fitted over its transition, at halfway between baseline and plateau."""
    values = levels(scan)
    shots = statistics.median(scan.shots)
    try:
        baseline, plateau, low_points, high_points = state_levels(values)
        check_contrast(baseline, plateau, shots)
    except ScanError as error:
        raise ScanError(f"{name}: {error}") from None

    # A plateau of every shot on a baseline of none is taken as a noiseless simulated scan, because
    # no SPAD detects every photon. Its counts carry no binomial noise, so only the rounding to
    # whole hits is stated, which for the dithered staircase is the quantisation of the step.
    counting = not (baseline == 0 and plateau == 1)

    # Fit the edges, then take the levels again from the points outside both transitions and refit.
    # The first levels count the edge points of each group, which pull the plateau down and the
    # baseline up by a share of a point's noise, and the edges would follow.
    (rising, rising_bracket), (falling, falling_bracket) = fit_sides(scan, values, baseline, plateau, counting, name)
    outside = values[:rising_bracket[0]] + values[falling_bracket[0] + 1:]
    inside = values[rising_bracket[1] + 1:falling_bracket[1]]
    if outside and inside and statistics.median(inside) > statistics.median(outside):
        baseline, plateau = statistics.median(outside), statistics.median(inside)
        low_points, high_points = len(outside), len(inside)
        (rising, _), (falling, _) = fit_sides(scan, values, baseline, plateau, counting, name)
    if not falling.position > rising.position:
        raise ScanError(f"{name}: no window, the 50% points do not enclose a width")

    # add the errors of the baseline and plateau, which move both edges inward or outward together
    contrast = plateau - baseline
    level_weight = MEDIAN_EFFICIENCY if counting else 0.0
    baseline_error = level_weight * math.sqrt(level_variance(baseline, shots, counting) / low_points) / contrast
    plateau_error = level_weight * math.sqrt(level_variance(plateau, shots, counting) / high_points) / contrast
    rising_error = math.hypot(rising.error, baseline_error * rising.baseline_span, plateau_error * rising.plateau_span)
    falling_error = math.hypot(falling.error, baseline_error * falling.baseline_span,
                               plateau_error * falling.plateau_span)
    width_error = math.hypot(rising.error, falling.error,
                             baseline_error * (rising.baseline_span + falling.baseline_span),
                             plateau_error * (rising.plateau_span + falling.plateau_span))
    return Edges(rising.position, falling.position, falling.position - rising.position, baseline, plateau,
                 (baseline + plateau) / 2, rising_error, falling_error, width_error, counting)


def parse_argument(text):
    """CODE:FILE of the command line as (code, path)."""
    code_text, colon, path = text.partition(":")
    if not colon or not path:
        raise ScanError(f"'{text}' is not CODE:FILE")
    try:
        code = int(code_text)
    except ValueError:
        raise ScanError(f"'{text}': code '{code_text}' is not a whole number") from None
    if code not in trim.CODES:
        raise ScanError(f"'{text}': code {code} is outside 0 to 31")
    return code, path


def parse_arguments(texts):
    scans = [parse_argument(text) for text in texts]
    codes = [code for code, _ in scans]
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    if repeated:
        raise ScanError(f"code {', '.join(map(str, repeated))} is given more than once")
    if len(scans) < 2:
        raise ScanError("scans at two codes or more are needed for a code")
    return scans


def choose_code(widths, target=trim.TARGET_PS):
    """Fit the trim law to the widths of each code and pick the code nearest the target.

    Returns the code, the law's slope and offset, and its width at that code.
    """
    slope, offset = trim.fit_widths(widths)
    code = trim.predicted_code(slope, offset, target)
    return code, slope, offset, trim.predicted_width(slope, offset, code)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m humgate.trim_procedure",
        description="Measure the window in tester scans at two trim codes or more and print the code "
                    "whose predicted width is nearest 600 ps, as the last line 'code = N'.")
    parser.add_argument("scans", nargs="+", metavar="CODE:FILE",
                        help=f"a trim code (0 to 31) and its scan, a CSV file with the header {HEADER}")
    arguments = parser.parse_args(argv)

    try:
        # measure every scan
        widths = {}
        for code, path in parse_arguments(arguments.scans):
            edges = find_edges(read_scan(path), path)
            widths[code] = edges.width
            basis = "binomial counts" if edges.counting else "noiseless scan, whole counts"
            print(f"code {code}: rising {edges.rising:.2f} ps, falling {edges.falling:.2f} ps, "
                  f"width {edges.width:.2f} ps, standard error {edges.width_error:.2f} ps "
                  f"(rising {edges.rising_error:.2f} ps, falling {edges.falling_error:.2f} ps, {basis}; "
                  f"baseline {edges.baseline:.4f}, plateau {edges.plateau:.4f}, "
                  f"50% level {edges.half:.4f} hits per shot, {path})", flush=True)

        # fit the trim law and choose the code
        code, slope, offset, width = choose_code(widths)
    except (ScanError, trim.TrimError) as error:
        print(f"trim_procedure: refused, no code: {error}", file=sys.stderr, flush=True)
        return 1

    sign = "+" if offset >= 0 else "-"
    print(f"fit over {len(widths)} codes: width {slope:.1f} ps / (16 + code) {sign} {abs(offset):.2f} ps")
    print(f"predicted width at code {code}: {width:.2f} ps")
    print(f"code = {code}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

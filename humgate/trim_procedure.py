"""Production window trim from tester scans"""

import argparse
import math
import statistics
import sys
from collections import namedtuple

from . import trim

HEADER = "delay_ps,hits,shots"
OUTSIDE_POINTS = 3

# A window must stand 0.05 hits per shot and five counting sigmas above the baseline, so that a
# noisy flat scan is refused rather than split into a baseline and a plateau.
MIN_CONTRAST = 0.05
CONTRAST_SIGMAS = 5.0

Scan = namedtuple("Scan", "delays hits shots")
Edges = namedtuple("Edges", "rising falling width baseline plateau half")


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


def state_levels(values):
    """Baseline and plateau as the medians of the lower and upper groups of levels.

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
    return baseline, plateau


def check_contrast(baseline, plateau, shots):
    """Refuse a plateau that is not clearly above the baseline, both absolutely and against counting noise."""
    contrast = plateau - baseline
    sigma = math.sqrt((baseline * (1 - baseline) + plateau * (1 - plateau)) / shots)
    needed = max(MIN_CONTRAST, CONTRAST_SIGMAS * sigma)
    if contrast < needed:
        raise ScanError(f"no window: plateau {plateau:.4f} is only {contrast:.4f} above baseline {baseline:.4f} "
                        f"hits per shot, {needed:.4f} needed")


def crossing(delay_before, level_before, delay_after, level_after, level):
    share = (level - level_before) / (level_after - level_before)
    return delay_before + share * (delay_after - delay_before)


def find_edges(scan, name="scan"):
    """Rising and falling 50% points, interpolated, at halfway between baseline and plateau."""
    values = levels(scan)
    try:
        baseline, plateau = state_levels(values)
        check_contrast(baseline, plateau, statistics.median(scan.shots))
    except ScanError as error:
        raise ScanError(f"{name}: {error}") from None
    half = (baseline + plateau) / 2

    # find the runs of points at or above the 50% level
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

    rising = crossing(scan.delays[first - 1], values[first - 1], scan.delays[first], values[first], half)
    falling = crossing(scan.delays[last], values[last], scan.delays[last + 1], values[last + 1], half)
    if not falling > rising:
        raise ScanError(f"{name}: no window, the 50% points do not enclose a width")
    return Edges(rising, falling, falling - rising, baseline, plateau, half)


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
            print(f"code {code}: rising {edges.rising:.2f} ps, falling {edges.falling:.2f} ps, "
                  f"width {edges.width:.2f} ps (baseline {edges.baseline:.4f}, plateau {edges.plateau:.4f}, "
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

"""Production trim procedure tests"""

import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy
import pytest

from humgate import trim
from humgate.trim_procedure import (Scan, ScanError, choose_code, find_edges, parse_arguments, parse_scan,
                                    read_scan)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCANS = os.path.join(ROOT, "tests", "cases", "scans")

SPEC = importlib.util.spec_from_file_location("make_scans", os.path.join(SCANS, "make_scans.py"))
make_scans = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_scans)


def scan_path(name):
    return os.path.join(SCANS, name)


def edges_of(name):
    return find_edges(read_scan(scan_path(name)), name)


# file: rising and falling 50% points in ps, baseline and plateau in hits per shot
KNOWN = {
    "plateau_1p0.csv": (2355.0, 2955.0, 0.0, 1.0),
    "plateau_0p6.csv": (2395.0, 2935.0, 0.0, 0.6),
    "plateau_0p3.csv": (2315.0, 3015.0, 0.0, 0.3),
    # half the peak (0.3) would give 2345 and 2925 ps here
    "dark_baseline.csv": (2375.0, 2915.0, 0.1, 0.6),
    "slow_rise.csv": (2310.0, 2930.0, 0.0, 1.0),
    "slow_fall.csv": (2310.0, 2950.0, 0.0, 1.0),
    "three_points_rising.csv": (2355.0, 2955.0, 0.0, 1.0),
    "three_points_falling.csv": (2355.0, 2955.0, 0.0, 1.0),
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_answer(name):
    rising, falling, baseline, plateau = KNOWN[name]
    edges = edges_of(name)
    assert edges.baseline == pytest.approx(baseline, abs=1e-9)
    assert edges.plateau == pytest.approx(plateau, abs=1e-9)
    assert edges.half == pytest.approx((baseline + plateau) / 2, abs=1e-9)
    assert edges.rising == pytest.approx(rising, abs=0.01)
    assert edges.falling == pytest.approx(falling, abs=0.01)
    assert edges.width == pytest.approx(falling - rising, abs=0.01)


def test_unequal_edges_keep_their_sides():
    slow_rise, slow_fall = edges_of("slow_rise.csv"), edges_of("slow_fall.csv")
    assert slow_rise.rising == pytest.approx(slow_fall.rising, abs=0.01)
    assert slow_fall.width - slow_rise.width == pytest.approx(20.0, abs=0.01)


def test_counting_noise_moves_the_edges_little():
    edges = edges_of("noisy.csv")
    assert edges.baseline == pytest.approx(0.05, abs=0.005)
    assert edges.plateau == pytest.approx(0.6, abs=0.005)
    assert edges.rising == pytest.approx(2355.0, abs=2.0)
    assert edges.falling == pytest.approx(2955.0, abs=2.0)


@pytest.mark.xfail(strict=True, reason="the 50% points were interpolated between neighbours here (2344.0 and "
                   "2946.667 ps); the centroid of the transition now gives 2342.50 and 2945.00 ps")
def test_staircase_known_answer():
    # every pixel's window is 2351 to 2953 ps and pixel k's photon comes 2.5k ps late, so the
    # scan reads 3 of 8 at 2340 ps, 6 of 8 at 2940 ps and 0 or 8 elsewhere
    edges = edges_of("staircase.csv")
    assert edges.rising == pytest.approx(2344.0, abs=0.01)
    assert edges.falling == pytest.approx(2946.667, abs=0.01)
    assert edges.width == pytest.approx(602.667, abs=0.01)

    # the pixels' mean edges in scan delay sit 3.5 x 2.5 ps early
    assert abs(edges.rising - (2351 - 8.75)) < 0.15 * 20
    assert abs(edges.falling - (2953 - 8.75)) < 0.15 * 20


def staircase_errors(dither, step=20.0, stated=None):
    """Error of each 50% point against the pixels' mean edge, over grid phases across one step, in steps."""
    grid = range(2200, 3101, int(step))
    errors = []
    for quarter in range(80):
        opening, closing = 2351.0 + quarter * step / 80, 2953.0 - quarter * step / 160
        scan = make_scans.dithered_scan([opening] * 8, [closing] * 8, step * dither, grid)
        edges = find_edges(parse_scan(make_scans.text(scan).splitlines()))
        offset = 3.5 * step * dither / 8
        errors += [(edges.rising - (opening - offset)) / step, (edges.falling - (closing - offset)) / step]
        if stated is not None:
            stated += [edges.rising_error / step, edges.falling_error / step]
    return errors


@pytest.mark.xfail(strict=True, reason="interpolation reached 7/48 of a step; the centroid of the transition "
                   "holds each edge within 1/16 of a step, so the lower bound of 0.13 is not reached")
def test_dither_holds_each_edge_within_a_seventh_of_a_step():
    errors = staircase_errors(dither=1)
    assert max(abs(error) for error in errors) <= 7 / 48 + 1e-9
    assert max(abs(error) for error in errors) > 0.13


def test_undithered_staircase_errs_by_half_a_step():
    assert max(abs(error) for error in staircase_errors(dither=0)) > 0.45


def test_staircase_centroid_known_answer():
    # 3 of 8 at 2340 ps and 6 of 8 at 2940 ps, each read as the centre of a ramp one step wide
    edges = edges_of("staircase.csv")
    print(f"staircase: rising {edges.rising:.3f} ps, falling {edges.falling:.3f} ps, width {edges.width:.3f} ps")
    assert edges.rising == pytest.approx(2340 + 10 - 3 / 8 * 20, abs=1e-9)
    assert edges.falling == pytest.approx(2940 - 10 + 6 / 8 * 20, abs=1e-9)
    assert not edges.counting

    # a noiseless scan states the rounding of each count, a step over 8 levels over root 12
    floor = 20 / 8 / math.sqrt(12)
    assert edges.rising_error == pytest.approx(floor, rel=1e-9)
    assert edges.falling_error == pytest.approx(floor, rel=1e-9)
    assert edges.width_error == pytest.approx(floor * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("step", [20.0, 40.0])
def test_dither_holds_each_edge_within_a_sixteenth_of_a_step(step):
    stated = []
    errors = staircase_errors(dither=1, step=step, stated=stated)
    worst = max(abs(error) for error in errors)
    rms = math.sqrt(sum(error * error for error in errors) / len(errors))
    print(f"staircase at {step:g} ps: worst edge {worst * step:.2f} ps, rms {rms * step:.3f} ps, "
          f"stated {stated[0] * step:.3f} ps")
    assert 1 / 16 - 0.01 < worst <= 1 / 16 + 1e-9

    # The phases spread the error evenly over one level, so its rms is the stated floor. Where the
    # scan jumps from none to all 8, the edge may lie anywhere in the step as far as the scan shows.
    floor, gap = 1 / 8 / math.sqrt(12), 1 / math.sqrt(12)
    assert all(value == pytest.approx(floor, rel=1e-9) or value == pytest.approx(gap, rel=1e-9) for value in stated)
    assert sum(value == pytest.approx(floor, rel=1e-9) for value in stated) > 0.9 * len(stated)
    assert rms == pytest.approx(floor, rel=0.05)


@pytest.mark.parametrize("name, message", [
    ("truncated_rising.csv", "truncated before the rising side"),
    ("starts_inside.csv", "truncated before the rising side"),
    ("truncated_falling.csv", "truncated after the falling side"),
])
def test_truncated_scan_fails(name, message):
    with pytest.raises(ScanError, match=message):
        edges_of(name)


@pytest.mark.parametrize("name, message", [
    ("flat.csv", "no window"),
    ("noise_only.csv", "no window"),
    ("noise_only_low.csv", "no window"),
    ("contrast_0p010.csv", "no window"),
    ("two_windows.csv", "2 windows"),
])
def test_scan_without_one_window_fails(name, message):
    with pytest.raises(ScanError, match=message):
        edges_of(name)


@pytest.mark.parametrize("name, message", [
    ("empty.csv", "empty"),
    ("header_only.csv", "no scan points"),
    ("wrong_header.csv", "header"),
    ("missing_field.csv", "found 2"),
    ("extra_field.csv", "found 4"),
    ("blank_line.csv", "blank line"),
    ("not_a_number.csv", "not a whole number"),
    ("not_finite.csv", "not a finite number"),
    ("fractional_hits.csv", "not a whole number"),
    ("negative_hits.csv", "negative"),
    ("negative_delay.csv", "negative"),
    ("hits_above_shots.csv", "9 hits in 8 shots"),
    ("zero_shots.csv", "zero shots"),
    ("unordered.csv", "rise strictly"),
    ("repeated_delay.csv", "rise strictly"),
])
def test_garbled_scan_fails(name, message):
    with pytest.raises(ScanError, match=message):
        read_scan(scan_path(name))


def test_missing_file_fails():
    with pytest.raises(ScanError, match="cannot be read"):
        read_scan(scan_path("absent.csv"))


# trim law of the trim scans: W = 16940 / (16 + code) + 115 ps
SLOPE, OFFSET = 16940.0, 115.0


def law(code):
    return SLOPE / (16 + code) + OFFSET


def test_least_squares_fit_recovers_the_law():
    # residuals of +3, -8 and +5 ps are orthogonal to both terms at codes 8, 16 and 24
    widths = {8: law(8) + 3, 16: law(16) - 8, 24: law(24) + 5}
    assert trim.fit_widths(widths) == pytest.approx((SLOPE, OFFSET))


def test_two_point_fit_is_exact():
    assert trim.fit_widths({12: 720.0, 28: 500.0}) == pytest.approx((SLOPE, OFFSET))
    assert trim.fit_widths({28: 500.0, 12: 720.0}) == pytest.approx(trim.fit(12, 720.0, 28, 500.0))


def test_fit_refuses_bad_widths():
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.fit_widths({12: 500.0, 28: 720.0})
    with pytest.raises(trim.TrimError, match="two different codes"):
        trim.fit_widths({12: 720.0})
    with pytest.raises(trim.TrimError, match="outside"):
        trim.fit_widths({12: 720.0, 32: 500.0})


def scan_widths(*pairs):
    return {code: edges_of(name).width for code, name in pairs}


def test_two_scans_give_the_known_code_in_both_orders():
    forward = choose_code(scan_widths((12, "trim_code12.csv"), (28, "trim_code28.csv")))
    backward = choose_code(scan_widths((28, "trim_code28.csv"), (12, "trim_code12.csv")))
    assert forward[0] == backward[0] == 19
    assert forward[1:] == pytest.approx((SLOPE, OFFSET, 599.0))
    assert backward[1:] == pytest.approx(forward[1:])


def test_three_scans_give_the_known_code():
    code, *_ = choose_code(scan_widths((12, "trim_code12.csv"), (19, "trim_code19.csv"), (28, "trim_code28.csv")))
    assert code == 19


@pytest.mark.parametrize("arguments, message", [
    (["12:a.csv", "40:b.csv"], "outside 0 to 31"),
    (["12:a.csv", "-1:b.csv"], "outside 0 to 31"),
    (["12:a.csv", "x:b.csv"], "not a whole number"),
    (["12:a.csv", "12:b.csv"], "more than once"),
    (["12:a.csv", "b.csv"], "not CODE:FILE"),
    (["12:a.csv", "28:"], "not CODE:FILE"),
    (["12:a.csv"], "two codes or more"),
])
def test_bad_arguments_fail(arguments, message):
    with pytest.raises(ScanError, match=message):
        parse_arguments(arguments)


def procedure(*arguments):
    return subprocess.run([sys.executable, "-m", "humgate.trim_procedure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def code_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("code =")]


@pytest.mark.parametrize("arguments", [
    ["12:tests/cases/scans/trim_code12.csv", "28:tests/cases/scans/trim_code28.csv"],
    ["28:tests/cases/scans/trim_code28.csv", "12:tests/cases/scans/trim_code12.csv"],
])
def test_command_prints_the_code_last(arguments):
    result = procedure(*arguments)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "code = 19"
    assert "width 720.00 ps" in result.stdout
    assert "width 500.00 ps" in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["12:tests/cases/scans/truncated_rising.csv", "28:tests/cases/scans/trim_code28.csv"], "truncated"),
    (["12:tests/cases/scans/trim_code12.csv", "28:tests/cases/scans/truncated_falling.csv"], "truncated"),
    (["12:tests/cases/scans/trim_code12.csv", "28:tests/cases/scans/unordered.csv"], "rise strictly"),
    (["28:tests/cases/scans/trim_code12.csv", "12:tests/cases/scans/trim_code28.csv"], "does not fall"),
    (["12:tests/cases/scans/trim_code12.csv", "12:tests/cases/scans/trim_code28.csv"], "more than once"),
    (["12:tests/cases/scans/trim_code12.csv", "28:tests/cases/scans/absent.csv"], "cannot be read"),
    (["12:tests/cases/scans/trim_code12.csv"], "two codes or more"),
])
def test_command_refuses_without_a_code(arguments, message):
    result = procedure(*arguments)
    assert result.returncode != 0
    assert code_lines(result) == []
    assert message in result.stderr


def test_command_needs_arguments():
    result = procedure()
    assert result.returncode != 0
    assert code_lines(result) == []


def test_scan_files_match_their_script(tmp_path):
    make_scans.write(str(tmp_path))
    names = sorted(name for name in os.listdir(SCANS) if name.endswith(".csv"))
    assert names == sorted(os.listdir(tmp_path))
    for name in names:
        with open(os.path.join(SCANS, name)) as committed, open(tmp_path / name) as fresh:
            assert committed.read() == fresh.read(), name


BENCH = importlib.util.spec_from_file_location("trim_scan", os.path.join(ROOT, "bench", "trim_scan.py"))
trim_scan = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(trim_scan)


def test_bench_plan_leaves_dark_points_on_each_side():
    step = trim_scan.STEP_PS
    dark = trim_scan.DARK_POINTS
    openings = [2290.1 + 0.3 * pixel for pixel in range(8)]
    closings = [2806.8 - 0.2 * pixel for pixel in range(8)]
    delays = trim_scan.scan_delays(openings, closings)
    assert all(delay % step == 0 for delay in delays)
    assert all(delay + 7 * step / 8 < min(openings) for delay in delays[:dark])
    assert all(delay >= max(closings) for delay in delays[-dark:])

    rows = make_scans.dithered_scan(openings, closings, step, delays)
    edges = find_edges(parse_scan(make_scans.text(rows).splitlines()))
    assert edges.width == pytest.approx(sum(closings) / 8 - sum(openings) / 8, abs=2 * 7 / 48 * step)


class DitheredColumn:
    """Pixels whose window the photons see later than the plan placed it, counting the gates run."""

    def __init__(self, opening, closing):
        self.opening, self.closing = opening, closing
        self.gates = 0

    def point(self, column, trigger, closing, delay, step):
        self.gates += 1
        return make_scans.dithered_scan([self.opening] * 8, [self.closing] * 8, step, [delay])[0][1]


def test_bench_scan_extends_past_a_late_window(monkeypatch):
    # planned from 2290 to 2807 ps, seen by the photons from 2300 to 2845 ps
    column = DitheredColumn(2300.0, 2845.0)
    monkeypatch.setattr(trim_scan, "scan_point", column.point)
    planned = trim_scan.scan_delays([2290.0] * 8, [2807.0] * 8)
    rows = trim_scan.scan(None, 0.0, [2.845e-9] * 8, 28, planned)
    dark = [0] * trim_scan.DARK_POINTS
    assert len(rows) == len(planned) + 1 == column.gates
    assert [hits for _, hits, _ in rows[-len(dark):]] == dark
    assert [hits for _, hits, _ in rows[:len(dark)]] == dark


def test_bench_scan_fails_without_dark_points(monkeypatch):
    column = DitheredColumn(2300.0, 4000.0)
    monkeypatch.setattr(trim_scan, "scan_point", column.point)
    with pytest.raises(SystemExit):
        trim_scan.scan(None, 0.0, [4.0e-9] * 8, 28, trim_scan.scan_delays([2290.0] * 8, [2807.0] * 8))


# counting statistics

def ramp_levels(delays, rise, fall, baseline, plateau):
    """Hits per shot of a window of linear ramps, rise and fall given as (start, end) in ps."""
    delays = numpy.asarray(delays, dtype=float)
    up = numpy.clip((delays - rise[0]) / (rise[1] - rise[0]), 0, 1)
    down = numpy.clip((fall[1] - delays) / (fall[1] - fall[0]), 0, 1)
    return baseline + (plateau - baseline) * numpy.minimum(up, down)


def drawn_scans(count, seed, step, rise_width, fall_width, baseline, plateau, shots):
    """Binomial scans of a window from 2350 to 2950 ps, each at a random grid phase, with their true edges."""
    generator = numpy.random.default_rng(seed)
    delays = numpy.arange(2000, 3201, step, dtype=float)
    for _ in range(count):
        phase = generator.uniform(0, step)
        rising, falling = 2350 + phase, 2950 + phase
        levels = ramp_levels(delays, (rising - rise_width / 2, rising + rise_width / 2),
                             (falling - fall_width / 2, falling + fall_width / 2), baseline, plateau)
        hits = generator.binomial(shots, levels)
        yield Scan(list(delays), [int(hit) for hit in hits], [shots] * len(delays)), rising, falling


def pull_statistics(count, *conditions):
    """Mean error and the spread of error over stated error, of each edge and the width."""
    errors, pulls = {"rising": [], "falling": [], "width": []}, {"rising": [], "falling": [], "width": []}
    for scan, rising, falling in drawn_scans(count, *conditions):
        edges = find_edges(scan)
        for name, error, stated in (("rising", edges.rising - rising, edges.rising_error),
                                    ("falling", edges.falling - falling, edges.falling_error),
                                    ("width", edges.width - (falling - rising), edges.width_error)):
            errors[name].append(error)
            pulls[name].append(error / stated)
    return {name: (numpy.mean(errors[name]), numpy.std(errors[name]), numpy.std(pulls[name])) for name in errors}


PULL_SCANS = 300

# seed, step, rising and falling edge widths in ps, baseline, plateau, shots
PULL_CASES = {
    "plateau 0.4, 40 ps edges, 10 ps step": (31, 10, 40, 40, 0.0, 0.4, 2000),
    "plateau 0.4, 40 ps edges, 20 ps step": (32, 20, 40, 40, 0.0, 0.4, 2000),
    "plateau 0.049 above 0.002": (33, 20, 40, 40, 0.002, 0.051, 2000),
    "slow rise, fast fall": (34, 20, 120, 40, 0.002, 0.4, 2000),
    "fast rise, slow fall": (35, 20, 40, 120, 0.002, 0.4, 2000),
    "plateau 0.6 on 0.05, 100 ps edges": (36, 20, 100, 100, 0.05, 0.6, 4000),
    "plateau 0.4, 40 ps edges, 40 ps step": (37, 40, 40, 40, 0.0, 0.4, 2000),
}


@pytest.mark.parametrize("conditions", PULL_CASES.values(), ids=PULL_CASES.keys())
def test_stated_errors_match_the_spread(conditions):
    # Over n scans the mean error may stray 4 sigma / root n and the spread of the pulls 4 / root 2n.
    statistics = pull_statistics(PULL_SCANS, *conditions)
    for name, (bias, spread, pull) in statistics.items():
        print(f"{name}: bias {bias:+.3f} ps, rms {spread:.3f} ps, spread over stated error {pull:.3f}")
    for name, (bias, spread, pull) in statistics.items():
        assert abs(bias) < 4 * spread / math.sqrt(PULL_SCANS), name
        assert abs(pull - 1) < 4 / math.sqrt(2 * PULL_SCANS), name


# file: true rising and falling 50% points in ps
NOISY = {
    "noisy_0p4.csv": (2350.0, 2950.0),
    "low_contrast.csv": (2350.0, 2950.0),
    "noisy_slow_rise.csv": (2350.0, 2950.0),
    "noisy_slow_fall.csv": (2350.0, 2950.0),
}


@pytest.mark.parametrize("name", sorted(NOISY))
def test_noisy_known_answer(name):
    # A fixed-seed scan lies within 4 stated sigmas, and its stated errors within 25% of those of
    # the same window drawn again at other seeds.
    rising, falling = NOISY[name]
    edges = edges_of(name)
    print(f"{name}: rising {edges.rising:.2f} +/- {edges.rising_error:.2f} ps, falling {edges.falling:.2f} +/- "
          f"{edges.falling_error:.2f} ps, width {edges.width:.2f} +/- {edges.width_error:.2f} ps")
    assert edges.counting
    assert abs(edges.rising - rising) < 4 * edges.rising_error
    assert abs(edges.falling - falling) < 4 * edges.falling_error
    assert abs(edges.width - (falling - rising)) < 4 * edges.width_error


def test_low_contrast_scan_is_measured():
    # 0.049 hits per shot over 0.002 at 2000 shots, ten sigmas of one plateau point
    edges = edges_of("low_contrast.csv")
    assert edges.plateau - edges.baseline == pytest.approx(0.049, abs=4 * math.sqrt(0.051 * 0.949 / 2000))
    assert abs(edges.width - 600) < 4 * edges.width_error


def test_contrast_is_judged_by_counting_noise():
    # 0.028 over 0.002 at 2000 shots is 7 sigmas and is measured; 0.010 is 3.8 sigmas and is refused
    edges = edges_of("contrast_0p028.csv")
    assert edges.rising == pytest.approx(2350.0, abs=1e-6)
    assert edges.falling == pytest.approx(2950.0, abs=1e-6)
    with pytest.raises(ScanError, match="0.0132 needed at 2000 shots"):
        edges_of("contrast_0p010.csv")


def test_unequal_noisy_edges_keep_their_sides():
    # the slow edge has the larger error, on whichever side it is
    slow_rise, slow_fall = edges_of("noisy_slow_rise.csv"), edges_of("noisy_slow_fall.csv")
    assert slow_rise.rising_error > 1.4 * slow_rise.falling_error
    assert slow_fall.falling_error > 1.4 * slow_fall.rising_error


def test_command_states_the_errors_in_the_bench_format():
    result = procedure("12:tests/cases/scans/staircase.csv", "28:tests/cases/scans/noisy_0p4.csv")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if trim_scan.SCAN_LINE.match(line)]
    assert len(lines) == 2
    widths = [float(trim_scan.SCAN_LINE.match(line).group(4)) for line in lines]
    assert widths[0] == pytest.approx(602.5, abs=0.005)
    stated = [float(re.search(r"standard error (\S+) ps", line).group(1)) for line in lines]
    assert stated[0] == pytest.approx(20 / 8 / math.sqrt(12) * math.sqrt(2), abs=0.005)
    assert "noiseless scan" in lines[0] and "binomial counts" in lines[1]
    assert trim_scan.CODE_LINE.match(result.stdout.splitlines()[-1])

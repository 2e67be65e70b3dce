#!/usr/bin/env python3
"""Tester scans for the trim procedure tests"""

import os
import random
import sys
from fractions import Fraction

HEADER = "delay_ps,hits,shots"
HERE = os.path.dirname(os.path.abspath(__file__))

# 20 ps grid of the ramp scans, 4000 shots, so every level below is an exact count
GRID = range(2000, 3201, 20)
SHOTS = 4000

# 10 ps grid of the fine noisy scan
FINE_GRID = range(2000, 3201, 10)

# 20 ps grid of the staircase scans, 8 pixels of one shot each
STAIRCASE_GRID = range(2200, 3101, 20)
PIXELS = 8


def shape(delay, rise, fall):
    """Window of linear ramps: 0 before rise[0], 1 from rise[1] to fall[0], 0 after fall[1]."""
    delay = Fraction(delay)
    if delay <= rise[0] or delay >= fall[1]:
        return Fraction(0)
    if delay < rise[1]:
        return (delay - rise[0]) / (rise[1] - rise[0])
    if delay <= fall[0]:
        return Fraction(1)
    return (fall[1] - delay) / (fall[1] - fall[0])


def ramp_scan(windows, baseline, plateau, grid=GRID, shots=SHOTS):
    """Rows of exact counts for one or more ramp windows; refuses levels that are not whole counts."""
    baseline, plateau = Fraction(baseline), Fraction(plateau)
    rows = []
    for delay in grid:
        share = max(shape(delay, rise, fall) for rise, fall in windows)
        hits = (baseline + (plateau - baseline) * share) * shots
        if hits.denominator != 1:
            raise ValueError(f"{hits} hits at {delay} ps is no whole count")
        rows.append((delay, int(hits), shots))
    return rows


def noisy_scan(rise, fall, baseline, plateau, seed, grid=GRID, shots=SHOTS):
    """A ramp window with binomial counting noise from a fixed seed."""
    generator = random.Random(seed)
    rows = []
    for delay in grid:
        level = float(Fraction(baseline) + (Fraction(plateau) - Fraction(baseline)) * shape(delay, rise, fall))
        rows.append((delay, sum(generator.random() < level for _ in range(shots)), shots))
    return rows


def dithered_scan(openings, closings, step, grid):
    """Summed reads of pixels whose photon comes k/8 of a step later for pixel k.

    Pixel k reads 01 when its photon falls at or after its opening and before its closing.
    """
    rows = []
    for delay in grid:
        hits = sum(opening <= delay + pixel * step / PIXELS < closing
                   for pixel, (opening, closing) in enumerate(zip(openings, closings)))
        rows.append((delay, hits, len(openings)))
    return rows


def text(rows):
    return "".join(f"{HEADER}\n" if row is None else ",".join(str(field) for field in row) + "\n"
                   for row in [None] + rows)


def replaced(rows, index, line):
    """The scan as text with one data row replaced by a raw line."""
    lines = text(rows).splitlines(keepends=True)
    lines[index + 1] = line
    return "".join(lines)


def scans():
    """Every scan file, by name."""
    files = {}

    # plateaus of 1.0, 0.6 and 0.3 and a nonzero baseline, 100 ps ramps
    files["plateau_1p0.csv"] = text(ramp_scan([((2305, 2405), (2905, 3005))], 0, 1))
    files["plateau_0p6.csv"] = text(ramp_scan([((2345, 2445), (2885, 2985))], 0, "0.6"))
    files["plateau_0p3.csv"] = text(ramp_scan([((2265, 2365), (2965, 3065))], 0, "0.3"))
    files["dark_baseline.csv"] = text(ramp_scan([((2325, 2425), (2865, 2965))], "0.1", "0.6"))

    # unequal edges in both orders, 200 ps against 40 ps
    files["slow_rise.csv"] = text(ramp_scan([((2210, 2410), (2910, 2950))], 0, 1))
    files["slow_fall.csv"] = text(ramp_scan([((2290, 2330), (2850, 3050))], 0, 1))

    # counting noise on a nonzero baseline
    files["noisy.csv"] = text(noisy_scan((2305, 2405), (2905, 3005), "0.05", "0.6", seed=7))

    # counting noise at 2000 shots: a 0.4 plateau on a 10 ps grid, a low plateau, unequal edges in both orders
    files["noisy_0p4.csv"] = text(noisy_scan((2330, 2370), (2930, 2970), 0, "0.4", seed=21, grid=FINE_GRID, shots=2000))
    files["low_contrast.csv"] = text(noisy_scan((2330, 2370), (2930, 2970), "0.002", "0.051", seed=22, shots=2000))
    files["noisy_slow_rise.csv"] = text(noisy_scan((2290, 2410), (2930, 2970), "0.002", "0.4", seed=23, shots=2000))
    files["noisy_slow_fall.csv"] = text(noisy_scan((2330, 2370), (2890, 3010), "0.002", "0.4", seed=24, shots=2000))

    # plateaus of 0.030 and 0.012 on a baseline of 0.002 at 2000 shots, exact counts
    files["contrast_0p028.csv"] = text(ramp_scan([((2330, 2370), (2930, 2970))], "0.002", "0.030", shots=2000))
    files["contrast_0p010.csv"] = text(ramp_scan([((2330, 2370), (2930, 2970))], "0.002", "0.012", shots=2000))

    # dithered staircase, every pixel's window 2351 to 2953 ps
    staircase = dithered_scan([2351] * PIXELS, [2953] * PIXELS, 20, STAIRCASE_GRID)
    files["staircase.csv"] = text(staircase)

    # truncation at and beyond three points below 50%
    plateau = ramp_scan([((2305, 2405), (2905, 3005))], 0, 1)
    delays = [row[0] for row in plateau]
    files["three_points_rising.csv"] = text(plateau[delays.index(2300):])
    files["truncated_rising.csv"] = text(plateau[delays.index(2320):])
    files["three_points_falling.csv"] = text(plateau[:delays.index(3000) + 1])
    files["truncated_falling.csv"] = text(plateau[:delays.index(2980) + 1])
    files["starts_inside.csv"] = text(plateau[delays.index(2500):])

    # no window and two windows
    files["flat.csv"] = text(ramp_scan([((2305, 2405), (2905, 3005))], 0, 0))
    files["noise_only.csv"] = text(noisy_scan((2305, 2405), (2905, 3005), "0.05", "0.05", seed=11))
    files["noise_only_low.csv"] = text(noisy_scan((2305, 2405), (2905, 3005), "0.026", "0.026", seed=25, shots=2000))
    files["two_windows.csv"] = text(ramp_scan([((2105, 2205), (2405, 2505)), ((2705, 2805), (3005, 3105))], 0, 1))

    # garbled rows, one fault a file, in the staircase scan
    files["empty.csv"] = ""
    files["header_only.csv"] = f"{HEADER}\n"
    files["wrong_header.csv"] = text(staircase).replace(HEADER, "delay,hits,shots", 1)
    files["missing_field.csv"] = replaced(staircase, 5, "2300,0\n")
    files["extra_field.csv"] = replaced(staircase, 5, "2300,0,8,8\n")
    files["blank_line.csv"] = replaced(staircase, 5, "\n")
    files["not_a_number.csv"] = replaced(staircase, 5, "2300,none,8\n")
    files["not_finite.csv"] = replaced(staircase, 5, "nan,0,8\n")
    files["fractional_hits.csv"] = replaced(staircase, 10, "2400,7.5,8\n")
    files["negative_hits.csv"] = replaced(staircase, 5, "2300,-1,8\n")
    files["negative_delay.csv"] = replaced(staircase, 0, "-2200,0,8\n")
    files["hits_above_shots.csv"] = replaced(staircase, 10, "2400,9,8\n")
    files["zero_shots.csv"] = replaced(staircase, 5, "2300,0,0\n")

    # delays out of order, and repeated
    swapped = list(staircase)
    swapped[7], swapped[8] = swapped[8], swapped[7]
    files["unordered.csv"] = text(swapped)
    files["repeated_delay.csv"] = replaced(staircase, 8, "2340,3,8\n")

    # trim law W = 16940 / (16 + code) + 115 ps, exactly 720, 599 and 500 ps at codes 12, 19 and 28
    files["trim_code12.csv"] = text(ramp_scan([((2305, 2405), (3025, 3125))], 0, 1))
    files["trim_code19.csv"] = text(ramp_scan([((2305, 2405), (2904, 3004))], 0, 1))
    files["trim_code28.csv"] = text(ramp_scan([((2305, 2405), (2805, 2905))], 0, 1))
    return files


def write(folder):
    for name, content in sorted(scans().items()):
        with open(os.path.join(folder, name), "w", newline="") as handle:
            handle.write(content)
        print(f"make_scans: {name}", flush=True)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else HERE)

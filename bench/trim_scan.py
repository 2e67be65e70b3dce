#!/usr/bin/env python3
"""Trim from dithered ngspice scans through the production procedure"""

import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import (PIXELS, ROOT, TRIM_SUPPLY, TRIM_TEMPERATURE, Column,  # noqa: E402
                            corner_from_environment, fail, report, run_bench)
from humgate.measure import spread  # noqa: E402

# The codes bracket those that the window bench chooses over the corners and slow samples.
SCAN_CODES = (12, 28)
STEP_PS = 60
# Scan photons sit 7.5 ps apart, so few come close enough to a capture point to need longer
SCAN_SETTLE = 0.7e-9
DARK_POINTS = 3
EXTRA_POINTS = 6
SCAN_LINE = re.compile(r"^code (\d+): rising (\S+) ps, falling (\S+) ps, width (\S+) ps")
CODE_LINE = re.compile(r"^code = (\d+)$")


def scan_delays(openings, closings, step=STEP_PS):
    """Delays on a grid of whole steps from the trigger, with DARK_POINTS dark points beyond each side.

    openings and closings are the pixels' collection-window edges in ps after the trigger,
    as the clock edges and the photon-to-flip-flop delay place them.
    """
    first = math.floor(min(openings) / step) - DARK_POINTS
    last = math.ceil(max(closings) / step) + DARK_POINTS - 1
    return [index * step for index in range(first, last + 1)]


def scan_point(column, trigger, closing, delay, step=STEP_PS):
    """Hits of one gate with pixel k's photon k/8 of a step after the scan delay.

    The gate runs until SCAN_SETTLE after the last closing clock, or to the read-out time where a
    flip-flop is still undecided then, and a hit is a pixel whose flip-flops stored 01.
    """
    photons = {(pixel, 0): trigger + (delay + pixel * step / len(PIXELS)) * 1e-12 for pixel in PIXELS}
    column.schedule(photons)
    column.settled_run(max(closing) + SCAN_SETTLE, ("open", "close"))
    return sum(read == (False, True) for read in column.stored_reads())


def scan(column, trigger, closing, code, delays, step=STEP_PS):
    """Rows of a scan over the delays, extended by whole steps until its outer points read no hit.

    The flip-flops capture some picoseconds after their clock edges, so the window that the
    photons see sits later than the clock edges place it, and a planned scan can come up short.
    """
    hits = {}

    def measure(delay):
        hits[delay] = scan_point(column, trigger, closing, delay, step)
        print(f"trim_scan: code {code} delay {delay} ps: {hits[delay]} of {len(PIXELS)} hits", flush=True)

    for delay in delays:
        measure(delay)

    # extend each side until its outer points are dark
    for side, name in ((-1, "rising"), (1, "falling")):
        for extra in range(EXTRA_POINTS + 1):
            outer = sorted(hits)[:DARK_POINTS] if side < 0 else sorted(hits)[-DARK_POINTS:]
            if not any(hits[delay] for delay in outer):
                break
            if extra == EXTRA_POINTS:
                fail(f"code {code}: no {DARK_POINTS} dark points beyond the {name} side after {EXTRA_POINTS} more")
            measure(min(hits) - step if side < 0 else max(hits) + step)

    return [(delay, hits[delay], len(PIXELS)) for delay in sorted(hits)]


def write_scan(path, rows):
    with open(path, "w") as handle:
        handle.write("delay_ps,hits,shots\n")
        handle.writelines(f"{delay},{hits},{shots}\n" for delay, hits, shots in rows)


def run_procedure(paths):
    """Run the trim procedure command on the scans; returns its code and each scan's width."""
    command = [sys.executable, "-m", "humgate.trim_procedure"] + [f"{code}:{path}" for code, path in paths.items()]
    print("trim_scan: running python3 -m humgate.trim_procedure on " + ", ".join(
        f"code {code}" for code in paths), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)

    # echo the procedure with its code line reworded, so that only this bench prints figures
    lines = result.stdout.splitlines()
    for line in lines:
        match = CODE_LINE.match(line)
        print(f"trim_scan: procedure returns code {match.group(1)}" if match else f"trim_scan: procedure: {line}",
              flush=True)
    for line in result.stderr.splitlines():
        print(f"trim_scan: procedure: {line}", flush=True)
    if result.returncode != 0:
        fail(f"the trim procedure refused the scans (exit {result.returncode})")

    match = CODE_LINE.match(lines[-1]) if lines else None
    if not match:
        fail("the trim procedure printed no code line last")
    widths = {}
    for line in lines:
        scan = SCAN_LINE.match(line)
        if scan:
            widths[int(scan.group(1))] = float(scan.group(4))
    if sorted(widths) != sorted(paths):
        fail(f"the trim procedure reported widths for codes {sorted(widths)}, not {sorted(paths)}")
    return int(match.group(1)), widths


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"])
    source = "extracted layout" if column.extracted else "schematic"
    print(f"trim_scan: column core from its {source}, {STEP_PS} ps scan step, {len(PIXELS)} shots a point",
          flush=True)

    # locate the collection window at 27 C and 1.8 V
    column.set_conditions(TRIM_SUPPLY, TRIM_TEMPERATURE)
    column.set_code(SCAN_CODES[0])
    window = column.locate_window("trim_scan")

    paths, clock_widths = {}, {}
    for code in SCAN_CODES:
        if code == SCAN_CODES[0]:
            opening, closing = window.opening, window.closing
        else:
            print(f"trim_scan: dark gate at code {code}", flush=True)
            column.schedule({})
            _, opening, closing = column.window_width(code)
        clock_widths[code] = sum(close - open_ for open_, close in zip(opening, closing)) / len(PIXELS) * 1e12

        # collection-window edges of each pixel in ps after the trigger
        openings = [(opening[pixel] - window.delays[pixel] - window.trigger) * 1e12 for pixel in PIXELS]
        closings = [(closing[pixel] - window.delays[pixel] - window.trigger) * 1e12 for pixel in PIXELS]
        delays = scan_delays(openings, closings)
        print(f"trim_scan: code {code} at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C, clock width "
              f"{clock_widths[code]:.1f} ps, collection window {min(openings):.1f} to {max(closings):.1f} ps, "
              f"scan {delays[0]} to {delays[-1]} ps in {len(delays)} points", flush=True)

        # scan the photon delay across the window
        rows = scan(column, window.trigger, closing, code, delays)
        paths[code] = os.path.join(corner["workdir"], f"scan_code{code}.csv")
        write_scan(paths[code], rows)

    code, scan_widths = run_procedure(paths)

    # find the collection window at the corner with the returned code
    print(f"trim_scan: code {code} at {corner['supply']} V and {corner['temperature']:g} C", flush=True)
    column.set_conditions(corner["supply"], corner["temperature"])
    column.set_code(code)
    at_corner = column.locate_window("trim_scan")
    found = column.collection_window("trim_scan", at_corner)
    print(f"trim_scan: {column.transients} transients in {time.monotonic() - started:.0f} s; figures from the column "
          f"with its core from the {source}", flush=True)

    report("code", code)
    for pixel in PIXELS:
        report("width_ps", (found.closing[pixel] - found.opening[pixel]) * 1e12)
    for pixel in PIXELS:
        report("clock_width_ps", (at_corner.closing[pixel] - at_corner.opening[pixel]) * 1e12)
    report("skew_ps", max(spread(found.opening), spread(found.closing)) * 1e12)
    for scan_code in SCAN_CODES:
        report(f"scan_width_ps_code{scan_code}", scan_widths[scan_code])
        report(f"clock_width_ps_code{scan_code}", clock_widths[scan_code])
        report(f"scan_minus_clock_ps_code{scan_code}", scan_widths[scan_code] - clock_widths[scan_code])
    column.close()


if __name__ == "__main__":
    run_bench(main)

#!/usr/bin/env python3
"""Collection window width, lead and skew after a trim at 27 C and 1.8 V"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import PIXELS, Column, corner_from_environment, report, run_bench  # noqa: E402
from humgate.measure import mean, spread  # noqa: E402


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"])
    source = "extracted layout" if column.extracted else "schematic"

    code, trim_width, excess, offsets = column.trim_collection("window")
    report("code", code)
    report("width_trim_ps", trim_width)
    report("excess_trim_ps", excess)

    # find every pixel's collection window at the corner
    print(f"window: code {code} at {corner['supply']} V and {corner['temperature']:g} C", flush=True)
    column.set_conditions(corner["supply"], corner["temperature"])
    column.set_code(code)
    window = column.locate_window("window")
    found = column.collection_window("window", window, offsets["q_open"], offsets["q_close"])
    print(f"window: {column.transients} transients in {time.monotonic() - started:.0f} s, "
          f"column core from its {source}", flush=True)

    widths = [(close - open_) * 1e12 for open_, close in zip(found.opening, found.closing)]
    clock_widths = [(close - open_) * 1e12 for open_, close in zip(window.opening, window.closing)]
    for value in widths:
        report("width_ps", value)
    for pixel in PIXELS:
        report("lead_ns", (found.opening[pixel] - found.trigger) * 1e9)
    for pixel in PIXELS:
        report("photon_to_ff_ps", window.delays[pixel] * 1e12)
    for value in clock_widths:
        report("clock_width_ps", value)
    report("excess_ps", mean(widths) - mean(clock_widths))
    for pixel in PIXELS:
        report("detector_low_ns", (window.opening[pixel] - window.detector_low[pixel]) * 1e9)
    report("skew_open_ps", spread(found.opening) * 1e12)
    report("skew_close_ps", spread(found.closing) * 1e12)
    report("skew_ps", max(spread(found.opening), spread(found.closing)) * 1e12)
    report("clock_skew_ps", max(spread(window.opening), spread(window.closing)) * 1e12)
    column.close()


if __name__ == "__main__":
    run_bench(main)

#!/usr/bin/env python3
"""Window width, lead and skew after a trim search at 27 C and 1.8 V"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate import trim  # noqa: E402
from humgate.column import PIXELS, Column, corner_from_environment, report, run_bench  # noqa: E402
from humgate.measure import spread  # noqa: E402

TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27.0


def clock_edges_at(column, code):
    column.set_code(code)
    column.run()
    opening, closing = column.clock_edges()
    width = sum(close - open_ for open_, close in zip(opening, closing)) / len(opening) * 1e12
    print(f"window: code {code} gives {width:.1f} ps", flush=True)
    return width, opening, closing


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"])

    print(f"window: trim search at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C, {corner['name']} process", flush=True)
    column.set_conditions(TRIM_SUPPLY, TRIM_TEMPERATURE)
    edges = {}

    def measure(code):
        width, *edges[code] = clock_edges_at(column, code)
        return width

    code, widths = trim.search(measure)
    opening, closing = edges[code]
    report("code", code)
    report("width_trim_ps", widths[code])

    # photons mid-window give the photon-to-flip-flop delay of each pixel in the same run
    print(f"window: code {code} at {corner['supply']} V and {corner['temperature']:g} C", flush=True)
    column.set_conditions(corner["supply"], corner["temperature"])
    column.set_code(code)
    photons = {(pixel, 0): (opening[pixel] + closing[pixel]) / 2 for pixel in PIXELS}
    column.schedule(photons)
    column.run()

    trigger = column.trigger_edge()
    opening, closing = column.clock_edges()
    delays = column.detector_delays(photons)
    for pixel in PIXELS:
        report("width_ps", (closing[pixel] - opening[pixel]) * 1e12)
    for pixel in PIXELS:
        report("lead_ns", (opening[pixel] - delays[pixel] - trigger) * 1e9)
    for pixel in PIXELS:
        report("photon_to_ff_ps", delays[pixel] * 1e12)
    report("skew_open_ps", spread(opening) * 1e12)
    report("skew_close_ps", spread(closing) * 1e12)
    report("skew_ps", max(spread(opening), spread(closing)) * 1e12)
    column.close()


if __name__ == "__main__":
    run_bench(main)

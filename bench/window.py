#!/usr/bin/env python3
"""Window width, lead and skew after a trim search at 27 C and 1.8 V"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import PIXELS, Column, corner_from_environment, report, run_bench  # noqa: E402
from humgate.measure import spread  # noqa: E402


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"])

    code, widths, (opening, closing) = column.trim("window", corner["supply"], corner["temperature"])
    report("code", code)
    report("width_trim_ps", widths[code])

    # photons mid-window give the photon-to-flip-flop delay of each pixel in the same run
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

#!/usr/bin/env python3
"""Collection window width, lead and skew after a trim at 27 C and 1.8 V"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate import edges, trim  # noqa: E402
from humgate.column import (CLOSING_OFFSET, DARK_STOP, DELAY_PROBE_LEAD, OPENING_OFFSET, PIXELS,  # noqa: E402
                            TRIM_SUPPLY, TRIM_TEMPERATURE, Column, corner_from_environment, report,
                            run_bench)
from humgate.measure import spread  # noqa: E402

# Codes of the trim fit, and the span of photons that places each edge at 27 C and 1.8 V
FIT_CODES = (12, 28)
TRIM_SPAN = 32e-12


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def trim_collection(column, label):
    """Trim at 27 C and 1.8 V on the collection window, as the production scans do.

    The trim law is fitted to the clock-edge widths at two codes, less the collection window's
    excess over them. At the second code the eight pixels' photons are spread across each edge,
    and the count of early reads places that edge, as the summed hits of a scan do. Returns the
    code, its predicted width and the two edges' offsets from the clock edges less the detector
    delay.
    """
    print(f"{label}: trim at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C on the collection window", flush=True)
    column.set_conditions(TRIM_SUPPLY, TRIM_TEMPERATURE)

    # clock edges at the first code from a dark gate
    column.set_code(FIT_CODES[0])
    column.schedule({})
    column.run(gates=1, stop=DARK_STOP)
    opening, first_closing = column.clock_edges()

    # detector delays and clock edges at the second code
    column.set_code(FIT_CODES[1])
    photons = {(pixel, 0): opening[pixel] - DELAY_PROBE_LEAD for pixel in PIXELS}
    column.schedule(photons)
    column.run(gates=1, stop=DARK_STOP)
    delays = column.detector_delays(photons)
    _, second_closing = column.clock_edges()

    # place both edges at the second code
    offsets = {}
    for pin, clocks, centre in (("q_open", opening, OPENING_OFFSET), ("q_close", second_closing, CLOSING_OFFSET)):
        estimates = [clock - delay for clock, delay in zip(clocks, delays)]
        offsets[pin], _, _ = edges.shared_offset(lambda times: column.edge_reads(times, pin, clocks), estimates,
                                              centre, TRIM_SPAN)
    excess = (offsets["q_close"] - offsets["q_open"]) * 1e12

    widths = {}
    for code, closing in zip(FIT_CODES, (first_closing, second_closing)):
        clock_width = mean(close - open_ for open_, close in zip(opening, closing)) * 1e12
        widths[code] = clock_width + excess
        print(f"{label}: code {code}: clock edges {clock_width:.1f} ps apart, collection window "
              f"{widths[code]:.1f} ps", flush=True)

    slope, offset = trim.fit(FIT_CODES[0], widths[FIT_CODES[0]], FIT_CODES[1], widths[FIT_CODES[1]])
    code = trim.predicted_code(slope, offset)
    width = trim.predicted_width(slope, offset, code)
    print(f"{label}: trim law {slope:.0f} ps / (16 + code) {offset:+.1f} ps gives code {code}, {width:.1f} ps",
          flush=True)
    return code, width, excess, offsets


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"])
    source = "extracted layout" if column.extracted else "schematic"

    code, trim_width, excess, offsets = trim_collection(column, "window")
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

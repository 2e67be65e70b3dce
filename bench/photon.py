#!/usr/bin/env python3
"""Photon reads early in the window while the bias switch is on, and mid-window"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import PIXELS, Column, corner_from_environment, probes, report, run_bench  # noqa: E402
from humgate.measure import value_at  # noqa: E402

EARLY_INTO_WINDOW = 100e-12
GATE_PERIOD = 20e-9
TRIGGER_HIGH = 10e-9


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"], gates=2,
                    gate_period=GATE_PERIOD, trigger_high=TRIGGER_HIGH, replicas=True)
    column.set_conditions(corner["supply"], corner["temperature"])

    window = column.locate_window("photon")
    opening, closing, delays = window.opening, window.closing, window.delays

    # gate 0: 100 ps into the collection window; gate 1: mid-window
    early = {(pixel, 0): opening[pixel] - delays[pixel] + EARLY_INTO_WINDOW for pixel in PIXELS}
    middle = {(pixel, 1): (opening[pixel] + closing[pixel]) / 2 - delays[pixel] + GATE_PERIOD for pixel in PIXELS}
    print("photon: early and mid-window photons", flush=True)
    column.schedule({**early, **middle})
    column.run()

    count = 0
    early_reads, middle_reads = column.reads(0), column.reads(1)
    for pixel in PIXELS:
        bias = value_at(column.wave("time"), column.wave(probes(pixel)["bias"]), early[(pixel, 0)])
        bias_on = bias > corner["supply"] / 2
        first, second = early_reads[pixel], middle_reads[pixel]
        print(f"photon: pixel {pixel} early {first[0]}{first[1]} (bias {bias:.2f} V) mid {second[0]}{second[1]}",
              flush=True)
        count += (first == (0, 1) and bias_on) + (second == (0, 1))
    report("pixels_01", count)
    for pixel in PIXELS:
        report("photon_to_ff_ps", delays[pixel] * 1e12)

    margin, lift, threshold = column.lift_margin()
    report("lift_mv", lift * 1e3)
    report("threshold_mv", threshold * 1e3)
    report("lift_margin_mv", margin * 1e3)
    column.close()


if __name__ == "__main__":
    run_bench(main)

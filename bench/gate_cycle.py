#!/usr/bin/env python3
"""Four gates, each pixel seeing no photon, an early, an inside and a late photon in turn"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import PIXELS, Column, corner_from_environment, report, run_bench  # noqa: E402

CASES = ("none", "early", "inside", "late")
EXPECTED = {"none": (0, 0), "early": (1, 1), "inside": (0, 1), "late": (0, 0)}
GATE_PERIOD = 40e-9
LATE_AFTER_CLOSE = 300e-12


def case_of(pixel, gate):
    """Gate 0 settles the flip-flops; gates 1 to 4 rotate the cases across the pixels."""
    return CASES[(gate - 1 + pixel) % len(CASES)]


def photon_times(armed, opening, closing, delays):
    """Times after the trigger of each case's photon for one pixel."""
    window_open = opening - delays
    window_close = closing - delays
    return {
        "early": (armed + window_open) / 2,
        "inside": (window_open + window_close) / 2,
        "late": window_close + LATE_AFTER_CLOSE,
    }


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"], gates=5, gate_period=GATE_PERIOD)
    column.set_conditions(corner["supply"], corner["temperature"])

    trigger, opening, closing, delays, armed = column.locate_window("gate_cycle", armed_level=0.1 * corner["vex"])

    photons = {}
    for pixel in PIXELS:
        times = photon_times(armed[pixel] - trigger, opening[pixel] - trigger, closing[pixel] - trigger,
                             delays[pixel])
        for gate in range(1, 5):
            case = case_of(pixel, gate)
            if case != "none":
                photons[(pixel, gate)] = trigger + gate * GATE_PERIOD + times[case]
    print("gate_cycle: four gates", flush=True)
    column.schedule(photons)
    column.run()

    correct = 0
    print("gate_cycle: pixel  " + "  ".join(f"{case:>7}" for case in CASES), flush=True)
    table = {pixel: {} for pixel in PIXELS}
    for gate in range(1, 5):
        for pixel, read in enumerate(column.reads(gate)):
            case = case_of(pixel, gate)
            table[pixel][case] = read
            correct += read == EXPECTED[case]
    for pixel in PIXELS:
        cells = [f"{table[pixel][case][0]}{table[pixel][case][1]}{'' if table[pixel][case] == EXPECTED[case] else '!'}"
                 for case in CASES]
        print(f"gate_cycle: {pixel:5d}  " + "  ".join(f"{cell:>7}" for cell in cells), flush=True)
    report("pixels_correct", correct)
    column.close()


if __name__ == "__main__":
    run_bench(main)

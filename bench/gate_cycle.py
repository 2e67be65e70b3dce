#!/usr/bin/env python3
"""Four gates, each pixel seeing no photon, an early, an inside and a late photon in turn"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import PIXELS, Column, corner_from_environment, probes, report, run_bench  # noqa: E402

CASES = ("none", "early", "inside", "late")
EXPECTED = {"none": (0, 0), "early": (1, 1), "inside": (0, 1), "late": (0, 0)}
GATE_PERIOD = 20e-9
TRIGGER_HIGH = 10e-9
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
    column = Column(corner["workdir"], corner["header"], corner["netlist"], gates=5, gate_period=GATE_PERIOD,
                    trigger_high=TRIGGER_HIGH)
    code, _, _ = column.trim("gate_cycle", corner["supply"], corner["temperature"])
    report("code", code)

    trigger, opening, closing, delays, armed, _ = column.locate_window("gate_cycle", armed_level=0.1 * corner["vex"])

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

    half, settled = clock_to_pin(column)
    report("clock_to_pin_ps", half * 1e12)
    report("clock_to_pin_settled_ps", settled * 1e12)
    column.close()


def clock_to_pin(column):
    """Worst delay from a clock edge at the flip-flops to its output pin, at 50% and at 10 or 90%.

    Every output that changes between two gates is timed from its own clock edge at its pixel.
    """
    worst_half, worst_settled = 0.0, 0.0
    supply = column.supply
    for gate in range(1, 5):
        start = column.trigger_edge(gate)
        before, after = column.reads(gate - 1), column.reads(gate)
        for pixel in PIXELS:
            for side, clock in ((0, "open"), (1, "close")):
                if before[pixel][side] == after[pixel][side]:
                    continue
                pin = probes(pixel)["q_open" if side == 0 else "q_close"]
                direction = "rise" if after[pixel][side] else "fall"
                edge = column.edge(probes(pixel)[clock], after=start)
                half = column.edge(pin, direction, after=edge) - edge
                level = 0.9 * supply if direction == "rise" else 0.1 * supply
                settled = column.edge(pin, direction, after=edge, level=level) - edge
                worst_half, worst_settled = max(worst_half, half), max(worst_settled, settled)
    if worst_settled == 0:
        raise ValueError("no output changed between gates, so no clock-to-pin delay was timed")
    return worst_half, worst_settled


if __name__ == "__main__":
    run_bench(main)

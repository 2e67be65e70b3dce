#!/usr/bin/env python3
"""Photon reads early in the window while the bias switch is on, and mid-window"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import (DELAY_PROBE_LEAD, DELAY_PROBE_STOP, PIXELS, Column,  # noqa: E402
                            corner_from_environment, probes, report, run_bench)
from humgate.measure import crossing, value_at, walk_per_100mv  # noqa: E402
from humgate.metastability import fit_resolution  # noqa: E402

EARLY_INTO_WINDOW = 100e-12
GATE_PERIOD = 20e-9
TRIGGER_HIGH = 10e-9
CAPTURE_BRACKET = 30e-12
CAPTURE_SEARCHES = 2
CAPTURE_HALVINGS = 6
CAPTURE_MARGIN = 0.5e-12
FIT_DISTANCES = (0.3e-12, 0.5e-12, 0.8e-12, 1.3e-12, 2e-12, 3.5e-12, 6e-12, 10e-12)
RESOLVE_AFTER_CLOSE = 1.5e-9
WALK_STEP = 0.05


def photon_run(column, window, offsets, stop):
    """Light each pixel at its offset from its own expected capture point, and time its q_close pin.

    Returns, per pixel, whether the photon was captured and the clock-to-pin delay of a rising pin.
    """
    photons = {(pixel, 0): window.closing[pixel] - window.delays[pixel] + offsets[pixel] for pixel in PIXELS}
    column.schedule(photons)
    column.run(stop=stop)
    time = column.wave("time")
    results = []
    for pixel in PIXELS:
        pin = column.wave(probes(pixel)["q_close"])
        clock = column.edge(probes(pixel)["close"], after=window.trigger)
        captured = pin[-1] > column.supply / 2
        delay = crossing(time, pin, column.supply / 2, "rise", after=clock) - clock if captured else None
        results.append((captured, delay))
    return results


def walk(column, window, vex):
    """Photon-to-flip-flop delays at vex - WALK_STEP and vex + WALK_STEP, the clock edges taken as unmoved."""
    probe = {(pixel, 0): window.opening[pixel] - DELAY_PROBE_LEAD for pixel in PIXELS}
    delays = {}
    for excess in (vex - WALK_STEP, vex + WALK_STEP):
        print(f"photon: detector delays at vex {excess:.3f} V", flush=True)
        column.alter(vex=excess)
        column.schedule(probe)
        column.run(gates=1, stop=max(window.opening) + DELAY_PROBE_STOP)
        delays[excess] = column.detector_delays(probe)
    column.alter(vex=vex)
    return walk_per_100mv(delays[vex - WALK_STEP], delays[vex + WALK_STEP], WALK_STEP)


def capture_sweep(column, window):
    """Find each closing flip-flop's capture point, then time photons at set distances before it.

    The pixels first share a search, since their flip-flops are drawn alike: each run spreads
    them across the bracket that is left, which narrows it ninefold. Each pixel then halves a
    bracket of its own, because the detector delays that place the photons differ by tenths of
    a picosecond. The last run places pixel k at the k-th of FIT_DISTANCES before its capture
    point. Returns the (distance, delay) pairs of the last run, and the slowest clock-to-pin
    delay of any captured photon in the sweep.
    """
    stop = max(window.closing) + RESOLVE_AFTER_CLOSE
    slowest = 0.0
    low, high = -CAPTURE_BRACKET, CAPTURE_BRACKET
    for search in range(CAPTURE_SEARCHES):
        offsets = [low + (pixel + 1) * (high - low) / (len(PIXELS) + 1) for pixel in PIXELS]
        results = photon_run(column, window, offsets, stop)
        slowest = max([slowest] + [delay for hit, delay in results if hit])
        captured = [offset for offset, (hit, _) in zip(offsets, results) if hit]
        missed = [offset for offset, (hit, _) in zip(offsets, results) if not hit]
        low, high = max(captured, default=low), min(missed, default=high)
        if low > high:
            low, high = high, low
        print(f"photon: capture points between {low * 1e12:+.3f} and {high * 1e12:+.3f} ps", flush=True)

    lows, highs = [low - CAPTURE_MARGIN] * len(PIXELS), [high + CAPTURE_MARGIN] * len(PIXELS)
    for halving in range(CAPTURE_HALVINGS):
        offsets = [(lows[pixel] + highs[pixel]) / 2 for pixel in PIXELS]
        for pixel, (hit, delay) in enumerate(photon_run(column, window, offsets, stop)):
            if hit:
                slowest = max(slowest, delay)
                lows[pixel] = offsets[pixel]
            else:
                highs[pixel] = offsets[pixel]
    print("photon: capture points at " + " ".join(f"{(low + high) / 2 * 1e12:+.3f}" for low, high in zip(lows, highs))
          + f" ps, each within {(highs[0] - lows[0]) / 2 * 1e12:.3f} ps", flush=True)

    # A photon within a few tenths of a picosecond can land either way, since the transient's
    # own timing error is of that order, so a missed photon is reported and left out.
    offsets = [(lows[pixel] + highs[pixel]) / 2 - FIT_DISTANCES[pixel] for pixel in PIXELS]
    points = []
    for pixel, (hit, delay) in enumerate(photon_run(column, window, offsets, stop)):
        if hit:
            slowest = max(slowest, delay)
            points.append((FIT_DISTANCES[pixel], delay))
        else:
            print(f"photon: pixel {pixel} missed its photon {FIT_DISTANCES[pixel] * 1e12:g} ps before capture, "
                  "left out of the fit", flush=True)
    return points, slowest


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"], gates=2,
                    gate_period=GATE_PERIOD, trigger_high=TRIGGER_HIGH, replicas=True)
    code, _, _ = column.trim("photon", corner["supply"], corner["temperature"])
    report("code", code)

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

    # walk of the collection window with excess bias
    report("walk_ps_per_100mv", walk(column, window, corner["vex"]) * 1e12)

    margin, lift, threshold = column.lift_margin()
    report("lift_mv", lift * 1e3)
    report("threshold_mv", threshold * 1e3)
    report("lift_margin_mv", margin * 1e3)

    # photons onto the closing capture point for the resolution time constant
    points, slowest = capture_sweep(column, window)
    for distance, delay in points:
        print(f"photon: {distance * 1e12:.2f} ps before capture, {delay * 1e12:.0f} ps from clock to pin", flush=True)
    tau, delay_at_1ps = fit_resolution(points)
    report("resolution_tau_ps", tau * 1e12)
    report("clock_to_pin_at_1ps_ps", delay_at_1ps * 1e12)
    report("slowest_clock_to_pin_ps", slowest * 1e12)
    column.close()


if __name__ == "__main__":
    run_bench(main)

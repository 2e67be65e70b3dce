#!/usr/bin/env python3
"""Window edges and ground bounce through package leads"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import (DELAY_PROBE_LEAD, PIXELS, Column, corner_from_environment, probes,  # noqa: E402
                            report, run_bench)
from humgate.measure import MeasurementError  # noqa: E402
from humgate.supply import charge, edge_against_rails, largest_magnitude, worst_shift  # noqa: E402

PACKAGE = {"lead_r": 1.0, "lead_l": 1e-9, "pad_c": 1e-12}
NEAR_IDEAL = {"lead_r": 1e-3, "lead_l": 1e-12, "pad_c": 1e-15}
READ_AFTER_TRIGGER = 6e-9
RUN_AFTER_TRIGGER = 6.5e-9
INSIDE_OPENING = 50e-12
BEFORE_TRIGGER = 0.2e-9
EXPECTED = {"dark": (0, 0), "arming": (1, 1), "opening": (0, 1)}
SAVED = ["v(vdd)", "v(vss)", "v(vss_timing)", "v(xdut.vss_core)",
         "i(vsupply_pin)", "i(vground_pin)", "i(vtiming_pin)", "i(vexcess)"]


def read(column, pin, trigger):
    """Logic level of an output pin at the read time, or None for a voltage between levels."""
    try:
        return column.level(pin, trigger + READ_AFTER_TRIGGER)
    except MeasurementError:
        return None


def gate(column, label, photons=None):
    """One gate from the operating point: clock edges against the core's rails, reads and pin waveforms."""
    print(f"supply: {label} gate", flush=True)
    column.schedule(photons or {})
    column.run(stop=column.trigger_time(0) + RUN_AFTER_TRIGGER)
    time = column.wave("time")
    trigger = column.trigger_edge()
    rails = column.wave("v(vdd)"), column.wave("v(xdut.vss_core)")

    def clock(pixel, side):
        return edge_against_rails(time, column.wave(probes(pixel)[side]), *rails, after=trigger)

    opening = [clock(pixel, "open") - trigger for pixel in PIXELS]
    closing = [clock(pixel, "close") - trigger for pixel in PIXELS]
    reads = [(read(column, probes(pixel)["q_open"], trigger), read(column, probes(pixel)["q_close"], trigger))
             for pixel in PIXELS]

    start, stop = trigger - BEFORE_TRIGGER, time[-1]
    ground, timing = column.wave("v(vss)"), column.wave("v(vss_timing)")
    return {
        "time": time,
        "trigger": trigger,
        "opening": opening,
        "closing": closing,
        "reads": reads,
        "vss_mv": largest_magnitude(time, ground, start, stop) * 1e3,
        "vss_timing_mv": largest_magnitude(time, timing, start, stop) * 1e3,
        "timing_against_vss_mv": largest_magnitude(time, [a - b for a, b in zip(timing, ground)], start, stop) * 1e3,
        "vss_peak_ma": largest_magnitude(time, column.wave("i(vground_pin)"), start, stop) * 1e3,
        "vdd_peak_ma": largest_magnitude(time, column.wave("i(vsupply_pin)"), start, stop) * 1e3,
        "timing_peak_ma": largest_magnitude(time, column.wave("i(vtiming_pin)"), start, stop) * 1e3,
        "cathode_pc": -charge(time, column.wave("i(vexcess)"), trigger, trigger + READ_AFTER_TRIGGER) * 1e12,
        "cathode_peak_ma": -min(column.wave("i(vexcess)")) * 1e3,
    }


def arming_charge(column, dark):
    """vss pin charge from just before the trigger to just before the first opening clock, idle current taken off.

    Near-ideal leads keep the on-chip capacitance from ringing charge in and out of the pin.
    """
    time, current = dark["time"], column.wave("i(vground_pin)")
    start = dark["trigger"] - BEFORE_TRIGGER
    stop = dark["trigger"] + min(dark["opening"]) - BEFORE_TRIGGER
    idle = current[max(index for index, instant in enumerate(time) if instant <= start)]
    return charge(time, current, start, stop) - idle * (stop - start)


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"], extra_saves=SAVED)
    column.set_conditions(corner["supply"], corner["temperature"])

    column.alter(**NEAR_IDEAL)
    ideal = gate(column, "near-ideal leads, dark")
    report("arming_charge_pc", arming_charge(column, ideal) * 1e12)

    column.alter(**PACKAGE)
    dark = gate(column, "package leads, dark")
    armed = [column.edge(probes(pixel)["anode"], "fall", after=dark["trigger"], level=0.1 * corner["vex"])
             for pixel in PIXELS]

    # photons just before each clock opening give the photon-to-flip-flop delays
    print("supply: package leads, photons before the opening for the detector delays", flush=True)
    probe = {(pixel, 0): dark["trigger"] + dark["opening"][pixel] - DELAY_PROBE_LEAD for pixel in PIXELS}
    column.schedule(probe)
    column.run(stop=column.trigger_time(0) + RUN_AFTER_TRIGGER)
    delays = column.detector_delays(probe)

    # every pixel fires as its anode arms, then just inside the collection window
    arming = gate(column, "package leads, photons at arming", {(pixel, 0): armed[pixel] for pixel in PIXELS})
    inside = {(pixel, 0): dark["trigger"] + dark["opening"][pixel] - delays[pixel] + INSIDE_OPENING
              for pixel in PIXELS}
    opening = gate(column, "package leads, photons at the window opening", inside)

    # compare the lit gates with the dark one
    report("opening_shift_ps", worst_shift(dark["opening"], arming["opening"]) * 1e12)
    report("closing_shift_ps", worst_shift(dark["closing"], opening["closing"]) * 1e12)
    report("dark_edge_shift_ps", max(worst_shift(ideal["opening"], dark["opening"]),
                                     worst_shift(ideal["closing"], dark["closing"])) * 1e12)

    correct = 0
    for label, record in (("dark", dark), ("arming", arming), ("opening", opening)):
        text = " ".join("".join("x" if bit is None else str(bit) for bit in pair) for pair in record["reads"])
        print(f"supply: {label} gate reads {text}, each expected {EXPECTED[label][0]}{EXPECTED[label][1]}",
              flush=True)
        correct += sum(read == EXPECTED[label] for read in record["reads"])
    report("reads_correct", correct)

    gates = (dark, arming, opening)
    report("vss_excursion_mv", max(record["vss_mv"] for record in gates))
    report("vss_timing_excursion_mv", max(record["vss_timing_mv"] for record in gates))
    report("timing_against_vss_mv", max(record["timing_against_vss_mv"] for record in gates))
    report("ideal_vss_peak_ma", ideal["vss_peak_ma"])
    for label, record in (("dark", dark), ("arming", arming), ("opening", opening)):
        report(f"{label}_vss_peak_ma", record["vss_peak_ma"])
        report(f"{label}_vdd_peak_ma", record["vdd_peak_ma"])
        report(f"{label}_timing_peak_ma", record["timing_peak_ma"])

    detection = (arming["cathode_pc"] - dark["cathode_pc"]) / len(PIXELS)
    if detection <= 0:
        raise MeasurementError("the lit gate drew no more charge from vex than the dark one")
    report("charge_per_detection_pc", detection)
    report("avalanche_peak_ma", arming["cathode_peak_ma"])
    column.close()


if __name__ == "__main__":
    run_bench(main)

#!/usr/bin/env python3
"""Waveforms of one trimmed gate"""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from humgate.column import (CLOSING_OFFSET, OPENING_OFFSET, Column, corner_from_environment,  # noqa: E402
                            probes, report, run_bench)

LIT = 0
DARK = 1


def main():
    corner = corner_from_environment()
    column = Column(corner["workdir"], corner["header"], corner["netlist"])
    code, _, _ = column.trim("gate", corner["supply"], corner["temperature"])
    report("code", code)

    # place the photon from the clock edges and detector delay at this corner
    window = column.locate_window("gate")
    opening, closing = window.opening, window.closing
    photon = (opening[LIT] + closing[LIT] + OPENING_OFFSET + CLOSING_OFFSET) / 2 - window.delays[LIT]

    # light pixel 0 mid-window and leave pixel 1 dark
    print("gate: one gate with a photon mid-window in pixel 0", flush=True)
    column.schedule({(LIT, 0): photon})
    column.run()

    # write the nets of both pixels against time from the trigger
    trigger = column.trigger_edge()
    nets = {"trigger": "v(trigger)", "bias": probes(LIT)["bias"]}
    for label, pixel in (("lit", LIT), ("dark", DARK)):
        for name in ("anode", "det", "open", "close", "q_open", "q_close"):
            nets[f"{name}_{label}"] = probes(pixel, column.extracted)[name]
    time = column.wave("time")
    path = os.path.join(corner["workdir"], "gate_waveforms.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns"] + list(nets))
        waves = [column.wave(net) for net in nets.values()]
        for index, instant in enumerate(time):
            writer.writerow([f"{(instant - trigger) * 1e9:.5f}"] + [f"{wave[index]:.5f}" for wave in waves])
    print(f"gate: waveforms written to {path}", flush=True)

    report("photon_ns", (photon - trigger) * 1e9)
    report("opening_ns", (opening[LIT] - trigger) * 1e9)
    report("closing_ns", (closing[LIT] - trigger) * 1e9)
    column.close()


if __name__ == "__main__":
    run_bench(main)

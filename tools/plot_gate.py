#!/usr/bin/env python3
"""Datasheet plot of one gate"""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PANELS = (
    ("Gating", (("trigger", "trigger pin"), ("bias", "bias line"))),
    ("Anodes", (("anode_lit", "anode, photon mid-window"), ("anode_dark", "anode, dark"))),
    ("Clocks at the pixel", (("open_lit", "opening clock"), ("close_lit", "closing clock"), ("det_lit", "detector, lit"))),
    ("Outputs of the lit pixel", (("q_open_lit", "q_open"), ("q_close_lit", "q_close"))),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", help="gate_waveforms.csv of the waveform run")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run that made the waveforms, for the caption")
    arguments = parser.parse_args()

    # read the run's waveforms
    with open(arguments.waveforms) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"error: {arguments.waveforms} holds no samples")
    time = [float(row["time_ns"]) for row in rows]
    print(f"plot_gate: {len(rows)} samples from {arguments.waveforms}", flush=True)

    # draw one panel for each group of nets
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(6.4, 6.4), sharex=True)
    for axis, (title, nets) in zip(axes, PANELS):
        for net, label in nets:
            axis.plot(time, [float(row[net]) for row in rows], label=label, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("V", fontsize=8)
        axis.legend(fontsize=7, loc="center right")
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlim(-0.5, 6.5)
    axes[-1].set_xlabel("time from the trigger edge, ns", fontsize=8)
    figure.suptitle(f"One gate at tt, 27 C, 1.8 V, extracted core ({arguments.run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    print(f"plot_gate: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Photon collection plot and table"""

import argparse
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TYPICAL = "tt_027C_1v80"
COMMAND = "signoff sim bench/collection/collection.toml collection"
COLUMNS = ["corner", "kind", "source", "name", "bias_edge_ns", "value"]


def read_run(run):
    """Rows of every corner's collection.csv in a run folder, typical corner first."""
    paths = sorted(glob.glob(os.path.join(run, "spec", "collection", "*", "collection.csv")))
    if not paths:
        raise SystemExit(f"error: no collection.csv under {run}/spec/collection")
    corners = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise SystemExit(f"error: {path} has columns {reader.fieldnames}, not {COLUMNS}")
            rows = list(reader)
        if not rows or len({row["corner"] for row in rows}) != 1:
            raise SystemExit(f"error: {path} holds no rows or more than one corner")
        corners[rows[0]["corner"]] = rows
        print(f"plot_collection: read {len(rows)} rows of {rows[0]['corner']} from {path}", flush=True)
    if TYPICAL not in corners:
        raise SystemExit(f"error: the run {run} has no {TYPICAL} corner")
    return {name: corners[name] for name in sorted(corners, key=lambda name: (name != TYPICAL, name))}


def series(rows, kind, name):
    picked = [(float(row["bias_edge_ns"]), float(row["value"])) for row in rows
              if row["kind"] == kind and row["name"] == name]
    if not picked:
        raise SystemExit(f"error: no {kind} rows named {name} for {rows[0]['corner']}")
    return [edge for edge, _ in picked], [value for _, value in picked]


def parameter(rows, name):
    for row in rows:
        if row["kind"] == "parameter" and row["name"] == name:
            return float(row["value"])
    raise SystemExit(f"error: no parameter {name} for {rows[0]['corner']}")


def plot(corners, run, path):
    figure, (typical, every) = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    rows = corners[TYPICAL]

    # draw the typical corner with both laws
    typical.axvspan(0, parameter(rows, "width") * 1e9, color="0.9", label="collection window")
    typical.plot(*series(rows, "curve", "step"), color="C0", label="model, step law")
    typical.plot(*series(rows, "curve", "proportional"), color="C1", linestyle="--", label="model, proportional law")
    typical.plot(*series(rows, "point", "transistors"), "o", color="C3", markersize=4, label="extracted layout")
    typical.set_title(f"{TYPICAL}", fontsize=9)
    typical.set_xlabel("bias edge from window opening (ns)")
    typical.set_ylabel("share of photons reading 01")
    typical.legend(fontsize=7, loc="lower left")

    # draw every corner with the step law
    for index, (corner, rows) in enumerate(corners.items()):
        color = f"C{index}"
        every.plot(*series(rows, "curve", "step"), color=color, linewidth=1, label=f"{corner}")
        every.plot(*series(rows, "point", "transistors"), "o", color=color, markersize=3)
    every.set_title("every corner: model step law (lines), extracted layout (points)", fontsize=9)
    every.set_xlabel("bias edge from window opening (ns)")
    every.legend(fontsize=7, loc="lower left")

    for axes in (typical, every):
        axes.set_xlim(-3.1, 0.9)
        axes.set_ylim(-0.05, 1.1)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    figure.text(0.5, 0.01, f"run {run} ({COMMAND})", ha="center", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    print(f"plot_collection: wrote {path}", flush=True)


def write_table(corners, run, path):
    with open(path, "w", newline="") as handle:
        handle.write(f"# photon collection against bias-edge position from run {run} ({COMMAND}), "
                     "written by tools/plot_collection.py; shares from the model and the extracted layout\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for rows in corners.values():
            for row in rows:
                if row["kind"] in ("parameter", "point"):
                    writer.writerow([row[column] for column in COLUMNS])
    print(f"plot_collection: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/collection.sim.collection")
    parser.add_argument("--png", default="doc/collection.png")
    parser.add_argument("--csv", default="doc/collection.csv")
    arguments = parser.parse_args()

    corners = read_run(arguments.run)
    plot(corners, arguments.run, arguments.png)
    write_table(corners, arguments.run, arguments.csv)


if __name__ == "__main__":
    sys.exit(main())

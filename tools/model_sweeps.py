#!/usr/bin/env python3
"""Window model sweeps over code, supply and temperature"""

import argparse
import csv
import datetime
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from humgate import model, trim  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "humgate.limits.toml")
RUNS = os.path.join("build", "signoff", "humgate.sim.model", "spec", "model")
COMMAND = "signoff sim signoff/humgate.toml model --samples 0"
PARAMETERS = "model_parameters.json"
SUPPLY_STEPS = np.round(np.arange(1.62, 1.98 + 1e-9, 0.02), 3)
TEMPERATURE_STEPS = np.arange(0.0, 85.0 + 1e-9, 5.0)


def corners():
    """Name, supply and temperature of every sign-off corner."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return [(corner["name"], float(corner["vdd"]), float(corner["temp"])) for corner in table["corner"]]


def load_models(folder):
    """The model bench's parameter set of every corner, and the time each was written."""
    models = {}
    for name, _, _ in corners():
        path = os.path.join(folder, name, PARAMETERS)
        if not os.path.exists(path):
            raise SystemExit(f"model_sweeps: no parameter set for {name} in {folder}; run {COMMAND} first")
        written = datetime.datetime.fromtimestamp(os.path.getmtime(path)).strftime("%Y-%m-%d %H:%M")
        models[name] = (model.WindowModel.load(path), written)
        print(f"model_sweeps: {name} from {path}, written {written}", flush=True)
    return models


def sweep_rows(models):
    """Rows of the nominal die's width, the mean, least and greatest over the eight pixels."""
    rows = []

    def add(name, sweep, supply, temperature, code, widths):
        rows.append([name, sweep, f"{supply:.2f}", f"{temperature:g}", int(code),
                     f"{np.mean(widths):.2f}", f"{np.min(widths):.2f}", f"{np.max(widths):.2f}"])

    for name, supply, temperature in corners():
        window, _ = models[name]
        for code in trim.CODES:
            add(name, "code", supply, temperature, code, window.width(supply, temperature, code))
        code = window.trim()
        for level in model.TEMPERATURES:
            for step in SUPPLY_STEPS:
                add(name, "supply", step, level, code, window.width(step, level, code))
        for level in model.SUPPLIES:
            for step in TEMPERATURE_STEPS:
                add(name, "temperature", level, step, code, window.width(level, step, code))
    return rows


def source_line(folder, models):
    stamps = sorted(stamp for _, stamp in models.values())
    return f"model fitted by {COMMAND} in {folder}, parameter sets written {stamps[0]} to {stamps[-1]}"


def write_csv(path, rows, source):
    with open(path, "w", newline="") as handle:
        handle.write("# Collection window width of the nominal die, from the window model (humgate/model.py)\n")
        handle.write(f"# {source}\n")
        handle.write("# code sweeps are at the corner's supply and temperature; supply and temperature sweeps use "
                     "the model's own code, trimmed at 27 C and 1.8 V\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sweep", "supply_v", "temperature_c", "code", "width_model_mean_ps",
                         "width_model_min_ps", "width_model_max_ps"])
        writer.writerows(rows)
    print(f"model_sweeps: wrote {path}", flush=True)


def plot(rows, source, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [name for name, _, _ in corners()]
    table = {}
    for row in rows:
        table.setdefault((row[0], row[1]), []).append(row)

    # draw width against code
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for name in names:
        points = table[name, "code"]
        axes.plot([row[4] for row in points], [float(row[5]) for row in points], marker=".", label=name)
    for level in model.WIDTH_LIMITS_PS:
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(trim.TARGET_PS, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("collection window width, mean of 8 pixels (ps)")
    axes.set_title("Collection window width against code at each corner (model)", fontsize=10)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.005, source, fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(folder, "model_width_code.png")
    figure.savefig(path, dpi=120)
    print(f"model_sweeps: wrote {path}", flush=True)

    # draw width after trim against supply and temperature
    figure, axes = plt.subplots(2, len(names), figsize=(12, 5.2), sharey=True)
    for column, name in enumerate(names):
        for sweep, row_axes, level_index, step_index, unit in (("supply", axes[0, column], 3, 2, "C"),
                                                               ("temperature", axes[1, column], 2, 3, "V")):
            points = table[name, sweep]
            for level in sorted({row[level_index] for row in points}, key=float):
                chosen = [row for row in points if row[level_index] == level]
                row_axes.plot([float(row[step_index]) for row in chosen], [float(row[5]) for row in chosen],
                              label=f"{level} {unit}")
            for limit in model.WIDTH_LIMITS_PS:
                row_axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
            row_axes.set_xlabel("supply (V)" if sweep == "supply" else "temperature (C)", fontsize=8)
            row_axes.tick_params(labelsize=7)
            row_axes.legend(fontsize=6)
        axes[0, column].set_title(f"{name}, code {table[name, 'supply'][0][4]}", fontsize=8)
    axes[0, 0].set_ylabel("width (ps)", fontsize=8)
    axes[1, 0].set_ylabel("width (ps)", fontsize=8)
    figure.suptitle("Collection window width after trim at 27 C and 1.8 V, mean of 8 pixels (model)", fontsize=10)
    figure.text(0.01, 0.005, source, fontsize=5)
    figure.tight_layout(rect=(0, 0.03, 1, 0.96))
    path = os.path.join(folder, "model_width_conditions.png")
    figure.savefig(path, dpi=100)
    print(f"model_sweeps: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=RUNS, help="folder of the model bench's corner runs")
    parser.add_argument("output", nargs="?", default="doc", help="folder for the CSV and the plots")
    arguments = parser.parse_args()

    models = load_models(arguments.runs)
    rows = sweep_rows(models)
    source = source_line(arguments.runs, models)
    write_csv(os.path.join(arguments.output, "model_sweeps.csv"), rows, source)
    plot(rows, source, arguments.output)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Pixel capture sensitivity to each device's mismatch"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIXTURE = os.path.join(ROOT, "bench", "blocks", "pixel_capture.sp")

# Kit mismatch coefficients: threshold sigma times sqrt(W L) in V um, resistance sigma
# times sqrt(W L) (body) or sqrt(W) (head) as a share
THRESHOLD_AREA = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
}
GENERIC_POLY_AREA = 0.12
HIGH_POLY_AREA = 0.0206
POLY_HEAD_WIDTH = 0.063
HIGH_POLY_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# Blocks whose devices set a capture point, with the edges that each one moves
BLOCKS = (
    ("pixel_frontend", "xpix.xfe", ("open", "close")),
    ("tg_dff", "xpix.xff_open", ("open",)),
    ("tg_dff", "xpix.xff_close", ("close",)),
    ("bench_clock", "xdopen", ("open",)),
    ("bench_clock", "xdclose", ("close",)),
)
# The neighbour's leaf only loads the limb
SKIPPED = re.compile(r"^xtwin")

BRACKET = 12e-12
HALVINGS = 8
RESOLVE = 1.5e-9
WORKERS = 8


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_devices(text, name):
    """Instance name, model and parameters of every kit device in one subcircuit."""
    devices = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == name
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        parameters = dict(re.findall(r"(\w+)=([^\s]+)", line))
        devices.append((words[0], models[0], parameters))
    return devices


def number(text):
    return float(text.strip("{}"))


def shifts(path, model, parameters):
    """The alterations that move one device by one sigma, each as (label, vector, factor or offset)."""
    if model in THRESHOLD_AREA:
        width, length = number(parameters["w"]), number(parameters["l"])
        sigma = THRESHOLD_AREA[model] / math.sqrt(width * length)
        return [(path, f"@m.{path}.m{model}[delvto]", "offset", sigma)]
    if model == "sky130_fd_pr__res_generic_po":
        width, length = number(parameters["w"]), number(parameters["l"])
        sigma = GENERIC_POLY_AREA / math.sqrt(width * length)
        return [(path, f"@r.{path}.r{model}[resistance]", "factor", sigma)]
    match = re.fullmatch(r"sky130_fd_pr__res_high_po_(\w+)", model)
    if match:
        width, length = HIGH_POLY_WIDTHS[match.group(1)], number(parameters["l"])
        return [(path + " body", f"@r.{path}.x0.rbody[resistance]", "factor",
                 HIGH_POLY_AREA / math.sqrt(width * length)),
                (path + " head", f"@r.{path}.x0.rhead[resistance]", "factor",
                 POLY_HEAD_WIDTH / math.sqrt(width))]
    raise ValueError(f"no mismatch coefficient for {model}")


def fixture_text():
    """The capture bench's circuit, with every slave starting from a dark gate's read."""
    with open(FIXTURE) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    return body


def bisect_lines(edge, low, high, halvings, stop):
    """Halve the photon time between a captured bound and a missed one, in string variables,
    since each transient starts a new plot that hides the vectors of the last."""
    return [
        f"set pass_at = {low:.6e}",
        f"set fail_at = {high:.6e}",
        f"repeat {halvings}",
        "  let trial = 0.5*($pass_at + $fail_at)",
        "  let trial_rise = trial + 5e-12",
        "  let trial_fall = trial + 20e-12",
        "  let trial_end = trial + 25e-12",
        "  alter @vphoton[pwl] = [ 0 0 $&trial 0 $&trial_rise 1 $&trial_fall 1 $&trial_end 0 ]",
        "  set trial = $&trial",
        f"  tran 10p {stop:.6e}",
        f"  meas tran qend find v(q_{edge}) at={stop - 10e-12:.6e}",
        "  if qend gt 0.5*v(vdd)[0]",
        "    set pass_at = $trial",
        "  else",
        "    set fail_at = $trial",
        "  end",
        "end",
        "let found = 0.5*($pass_at + $fail_at)",
    ]


def control_lines(jobs, clocks, nominal):
    """Bisect each job's capture point with its device moved, then put the device back."""
    lines = [".control", "save v(vdd) v(photon) v(q_open) v(q_close)"]
    for index, (label, vector, kind, sigma, edge) in enumerate(jobs):
        lines += [
            f"let base = {vector}",
            "set base = $&base",
            f"let moved = $base + {sigma:.6e}" if kind == "offset" else f"let moved = $base*(1+{sigma:.6e})",
            f"alter {vector} = $&moved",
        ]
        lines += bisect_lines(edge, nominal[edge] - BRACKET, nominal[edge] + BRACKET, HALVINGS,
                              clocks[edge] + RESOLVE)
        lines += [f"echo \"job {index} $&found\"", f"alter {vector} = $base"]
    lines += ["quit", ".endc", ".end", ""]
    return lines


def run_deck(folder, name, header, netlist, controls):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(["pixel capture sensitivity", f".include {header}", f".include {netlist}",
                                fixture_text()] + controls))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT), log


def read_log(log, pattern):
    with open(log) as handle:
        text = handle.read()
    if re.search(r"(^|\s)(error|fatal)\b|singular matrix|timestep too small", text, re.IGNORECASE):
        raise SystemExit(f"error: the simulation in {log} failed")
    return re.findall(pattern, text, re.MULTILINE)


def edge_times(workdir, name, header, netlist, controls, label):
    """Run a deck in the nominal folder and read the time that it echoes for each edge."""
    process, log = run_deck(os.path.join(workdir, "nominal"), name, header, netlist,
                            controls + ["quit", ".endc", ".end", ""])
    if process.wait():
        raise SystemExit(f"error: the {name} run failed")
    found = {edge: float(value) for edge, value in read_log(log, rf"^{label} (\w+) (\S+)")}
    if set(found) != {"open", "close"}:
        raise SystemExit(f"error: the {name} run gave no {label} of both edges")
    return found


def nominal_capture(workdir, header, netlist):
    """Clock edges at the pins, then each edge's capture point without a moved device."""
    controls = [".control", "save v(vdd) v(photon) v(q_open) v(q_close) v(clk_open) v(clk_close)", "tran 10p 5n"]
    for edge in ("open", "close"):
        controls += [f"meas tran t{edge} when v(clk_{edge})=0.5*v(vdd)[0] rise=1",
                     f"echo \"clock {edge} $&t{edge}\""]
    clocks = edge_times(workdir, "clocks", header, netlist, controls, "clock")

    # Search each edge from a photon 400 ps ahead of its clock, 150 ps either side
    controls = [".control", "save v(vdd) v(photon) v(q_open) v(q_close)"]
    for edge in ("open", "close"):
        controls += bisect_lines(edge, clocks[edge] - 550e-12, clocks[edge] - 250e-12, 14,
                                 clocks[edge] + RESOLVE)
        controls.append(f"echo \"capture {edge} $&found\"")
    return clocks, edge_times(workdir, "capture", header, netlist, controls, "capture")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="move only the devices under this instance prefix, such as xpix.xff_open")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise SystemExit(f"error: not run by signoff: {missing} is not set") from None

    # List every device with its one-sigma move
    with open(netlist) as handle:
        cells = handle.read()
    sources = {"pixel_frontend": cells, "tg_dff": cells, "bench_clock": fixture_text()}
    jobs = []
    for block, prefix, edges in BLOCKS:
        if arguments.only and prefix != arguments.only:
            continue
        devices = subckt_devices(sources[block], block)
        if not devices:
            raise SystemExit(f"error: no devices found in {block}")
        for name, model, parameters in devices:
            if SKIPPED.match(name) and block == "bench_clock":
                continue
            for label, vector, kind, sigma in shifts(f"{prefix}.{name}".lower(), model, parameters):
                jobs += [(label, vector, kind, sigma, edge) for edge in edges]
    print(f"pixel_sensitivity: {len(jobs)} device moves", flush=True)

    clocks, nominal = nominal_capture(workdir, header, netlist)
    for edge in ("open", "close"):
        print(f"pixel_sensitivity: {edge} clock {clocks[edge] * 1e9:.4f} ns, "
              f"capture point {nominal[edge] * 1e9:.4f} ns", flush=True)

    # Share the moves among the workers, one folder and one ngspice each
    runs = []
    for worker in range(arguments.workers):
        share = list(range(worker, len(jobs), arguments.workers))
        if not share:
            continue
        controls = control_lines([jobs[index] for index in share], clocks, nominal)
        runs.append((share, *run_deck(os.path.join(workdir, f"worker{worker}"), "moves", header, netlist,
                                      controls)))
    found = {}
    for share, process, log in runs:
        if process.wait():
            raise SystemExit(f"error: the run in {log} failed")
        for local, value in read_log(log, r"^job (\d+) (\S+)"):
            found[share[int(local)]] = float(value)
    if len(found) != len(jobs):
        raise SystemExit(f"error: {len(jobs) - len(found)} device moves gave no capture point")

    # Print the moves, largest first, and their sum of squares for each edge
    rows = []
    for index, (label, vector, kind, sigma, edge) in enumerate(jobs):
        shift = (found[index] - nominal[edge]) * 1e12
        if abs(abs(shift) - BRACKET * 1e12) < 0.2:
            raise SystemExit(f"error: {label} moved the {edge} capture point to the end of its bracket")
        rows.append((abs(shift), label, edge, sigma, shift))
    rows.sort(reverse=True)
    print(f"{'device':32} {'edge':6} {'sigma':>10} {'shift ps':>9}")
    for _, label, edge, sigma, shift in rows:
        print(f"{label:32} {edge:6} {sigma:10.4g} {shift:9.2f}")
    for edge in ("open", "close"):
        total = math.sqrt(sum(shift ** 2 for _, _, moved, _, shift in rows if moved == edge))
        print(f"{edge}_sigma_ps = {total:.4g}")
        for block, prefix, edges in BLOCKS:
            if edge in edges:
                part = math.sqrt(sum(shift ** 2 for _, label, moved, _, shift in rows
                                     if moved == edge and label.startswith(prefix + ".")))
                print(f"pixel_sensitivity: {edge} edge, {prefix} {part:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

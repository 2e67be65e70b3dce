#!/usr/bin/env python3
"""Photon collection against bias-edge position, drawn core alone"""

import csv
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from humgate import collection  # noqa: E402
from humgate.column import (PHOTON_RISE, PHOTON_WIDTH, PIXELS, corner_from_environment, is_extracted,  # noqa: E402
                            report, run_bench)
from humgate.measure import MeasurementError, crossing, logic_level, value_at  # noqa: E402
from humgate.ngspice import Session, user_init_lines  # noqa: E402

SPAD = os.path.join(ROOT, "bench", "spad.spice")
FIXTURE = os.path.join(ROOT, "bench", "collection", "fixture.spice")
SCHEMATIC_PIXEL = os.path.join(ROOT, "spice", "pixel.spice")

# Source edges of the bench. The quench is released first and the roots of the open and
# close trees follow it, so that the clocks reach the pixels about 2.6 ns and 3.2 ns after
# the release, as in the column.
SOURCE_EDGE = 100e-12
SOURCE_RESISTANCE = 200
QUENCH_AT = 0.9e-9
OPEN_AT = 3.35e-9
CLOSE_AT = 3.95e-9
STOP = 4.9e-9

# The first run arms the anode well ahead of the window, with the bias edge soon after the
# quench release, and lights every pixel near the middle of its window. CLOCK_LAG is the
# typical delay from a tree's source to the pixels.
CALIBRATION_BIAS_AT = QUENCH_AT + 0.25e-9
CLOCK_LAG = 0.33e-9
MIDDLE_TOLERANCE = 120e-12

# Bias edges against the window opening: a coarse sweep, and a dense one around the edge
# that the model places from the first run, reaching further ahead of it because the
# earliest photons of the window can be lost first. The earliest edges come before the
# quench is released, which the model does not describe, but the anode is fully armed there.
COARSE_EDGES = (-3.0e-9, -2.0e-9, -1.5e-9, -0.6e-9, 0.0, 0.35e-9, 0.7e-9)
AROUND_EDGE = (-160e-12, -100e-12, -60e-12, -30e-12, -10e-12, 10e-12, 40e-12)
CURVE_STEP = 5e-12
CURVE_SPAN = (-3.0e-9, 0.8e-9)

# The setup search moves the bias edge of one drawn pixel across its opening clock.
SETUP_PIXEL = 4
SETUP_BRACKET = (CALIBRATION_BIAS_AT - OPEN_AT, 0.3e-9)
SETUP_HALVINGS = 12
LEAD_BRACKET = (-0.6e-9, 0.2e-9)
LEAD_HALVINGS = 10
THRESHOLD_COARSE = 20e-3
THRESHOLD_FINE = 1e-3


def core_deck(path, header, netlist, extracted):
    lines = ["collection bench, drawn column core", f".include {header}", f".include {netlist}",
             f".include {SPAD}", f".include {FIXTURE}", ""]
    lines.append(".param bias_at=1n " + " ".join(f"photon{pixel}=5n lit{pixel}=0" for pixel in PIXELS))
    lines += sources(bias_driver="wn=6 wp=24", clock_driver="wn=2 wp=4")
    lines.append("xcore win_open win_close quench_b bias "
                 + " ".join(f"anode{pixel}" for pixel in PIXELS) + " "
                 + " ".join(f"q_open{pixel}" for pixel in PIXELS) + " "
                 + " ".join(f"q_close{pixel}" for pixel in PIXELS) + " vdd 0 column_core")
    for pixel in PIXELS:
        lines.append(f"xspad{pixel} anode{pixel} cathode photon{pixel} spad")
        lines.append(photon_source(pixel))
        lines.append(f"cq_open{pixel} q_open{pixel} 0 20f")
        lines.append(f"cq_close{pixel} q_close{pixel} 0 20f")

    saved = ["v(vdd)", "v(bias)", "v(quench_b)"]
    for pixel in PIXELS:
        saved += [f"v({net})" for net in core_probes(pixel, extracted).values()]
    lines += [".save " + " ".join(saved), ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def core_probes(pixel, extracted):
    det = f"xcore.xpix{pixel}_det" if extracted else f"xcore.xpix{pixel}.det"
    return {"anode": f"anode{pixel}", "det": det, "open": f"xcore.clk_open{pixel}",
            "close": f"xcore.clk_close{pixel}", "q_open": f"q_open{pixel}", "q_close": f"q_close{pixel}"}


def sources(bias_driver, clock_driver):
    """Supply, quench, bias and window edges, each a ramp behind a resistor and an inverter pair."""
    def edge(name, at, driver, output):
        return [f"v{name} {name}_source 0 pwl(0 0 {{{at}}} 0 {{{at}+{SOURCE_EDGE:g}}} {{vdd}})",
                f"r{name} {name}_source {name}_in {SOURCE_RESISTANCE}",
                f"x{name}_driver {name}_in {output} vdd 0 collection_driver {driver}"]

    return (["vsupply vdd 0 {vdd}"]
            + edge("quench", f"{QUENCH_AT:g}", "wn=4 wp=12", "quench_b")
            + edge("bias", "bias_at", bias_driver, "bias")
            + edge("open", f"{OPEN_AT:g}", clock_driver, "win_open")
            + edge("close", f"{CLOSE_AT:g}", clock_driver, "win_close"))


def photon_source(pixel):
    start = f"photon{pixel}"
    level = f"lit{pixel}"
    return (f"vphoton{pixel} photon{pixel} 0 pwl(0 0 {{{start}}} 0 {{{start}+{PHOTON_RISE:g}}} {{{level}}} "
            f"{{{start}+{PHOTON_WIDTH:g}}} {{{level}}} {{{start}+{PHOTON_WIDTH + PHOTON_RISE:g}}} 0)")


def carve_pixel(netlist, pixel):
    """One pixel of the flat extracted core as a subcircuit, drawn_pixel, with its wiring capacitors.

    A device belongs to the pixel when one of its nets does. Capacitors from the pixel to a
    net outside it go to vss, and the shared lines keep only their capacitance to the pixel.
    """
    ports = {f"anode{pixel}": "anode", "quench_b": "quench_b", "bias": "bias", f"clk_open{pixel}": "clk_open",
             f"clk_close{pixel}": "clk_close", f"q_open{pixel}": "q_open", f"q_close{pixel}": "q_close",
             "vdd": "vdd", "vss": "vss"}
    own = {f"anode{pixel}", f"q_open{pixel}", f"q_close{pixel}"}
    local = {f"clk_open{pixel}", f"clk_close{pixel}"}

    def inside(net):
        return net in own or net.startswith(f"xpix{pixel}_")

    def rename(net):
        return ports.get(net, net)

    devices, capacitors = [], []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_")]
            if not models:
                raise MeasurementError(f"extracted device without a kit model: {line}")
            nets = words[1:models[0]]
            if not any(inside(net) for net in nets):
                continue
            foreign = [net for net in nets if not inside(net) and net not in ports]
            if foreign:
                raise MeasurementError(f"pixel {pixel} device {words[0]} reaches {', '.join(foreign)}")
            devices.append(" ".join([words[0]] + [rename(net) for net in nets] + words[models[0]:]))
        elif kind == "c":
            if len(words) < 4:
                raise MeasurementError(f"garbled extracted capacitor: {line}")
            first, second = words[1], words[2]
            if not (inside(first) or inside(second) or {first, second} <= local | {"vdd", "vss"}):
                continue
            first, second = (rename(net) if inside(net) or net in ports else "vss" for net in (first, second))
            capacitors.append(" ".join([words[0], first, second] + words[3:]))
        elif kind in "rl":
            raise MeasurementError(f"pixel carving expects capacitance-only extraction: {line}")
    if not devices:
        raise MeasurementError(f"no device of pixel {pixel} in the extracted netlist")
    header = ".subckt drawn_pixel anode quench_b bias clk_open clk_close q_open q_close vdd vss"
    return "\n".join([header] + devices + capacitors + [".ends drawn_pixel", ""])


def pixel_deck(path, header, netlist, extracted):
    """One pixel with its bias, opening clock and photon from the bench; returns its det net.

    The pixel is carved from the drawn core, or is the schematic pixel when the core is a schematic.
    """
    if extracted:
        with open(netlist) as handle:
            cell = carve_pixel(handle.read(), SETUP_PIXEL)
        name, det = "drawn_pixel", f"xpixel.xpix{SETUP_PIXEL}_det"
    else:
        cell, name, det = f".include {SCHEMATIC_PIXEL}", "pixel", "xpixel.det"
    lines = ["collection bench, flip-flop setup of one pixel", f".include {header}", cell,
             f".include {SPAD}", f".include {FIXTURE}", "", ".param bias_at=1n photon0=5n lit0=0"]
    lines += sources(bias_driver="wn=1 wp=2", clock_driver="wn=1 wp=3")
    lines += ["xspad anode cathode photon0 spad", photon_source(0),
              f"xpixel anode quench_b bias win_open win_close q_open q_close vdd 0 {name}",
              "cq_open q_open 0 20f", "cq_close q_close 0 20f",
              f".save v(vdd) v(bias) v(win_open) v({det}) v(q_open)", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return det


def opening_lead(bench):
    """Opening clock less the earliest photon that the opening flip-flop of a settled pixel reads as 0."""
    bias_source = CALIBRATION_BIAS_AT

    def reads_low(offset):
        bench.run(bias_at=bias_source, photon0=OPEN_AT + offset, lit0=1)
        return bench.final_level("q_open") == 0

    early, late = LEAD_BRACKET
    if reads_low(early):
        raise MeasurementError("the pixel reads 0 at its opening with the photon at the start of the search")
    if not reads_low(late):
        raise MeasurementError("the pixel reads 1 at its opening with the photon at the end of the search")
    for _ in range(LEAD_HALVINGS):
        middle = (early + late) / 2
        if reads_low(middle):
            late = middle
        else:
            early = middle
    clock = bench.edge("win_open")
    return clock - (OPEN_AT + late), late - early


def threshold_deck(path, header, netlist, extracted):
    """The drawn core with every anode on one swept source, quench released and bias off."""
    lines = ["collection bench, detector threshold of the drawn core", f".include {header}",
             f".include {netlist}", f".include {FIXTURE}", "",
             "vsupply vdd 0 {vdd}",
             "vquench quench_source 0 {vdd}", f"rquench quench_source quench_b {SOURCE_RESISTANCE}",
             "vbias bias_source 0 0", f"rbias bias_source bias {SOURCE_RESISTANCE}",
             "vopen open_source 0 0", f"ropen open_source win_open {SOURCE_RESISTANCE}",
             "vclose close_source 0 0", f"rclose close_source win_close {SOURCE_RESISTANCE}",
             "vanode anode_source 0 0"]
    for pixel in PIXELS:
        lines.append(f"ranode{pixel} anode_source anode{pixel} 1k")
    lines.append("xcore win_open win_close quench_b bias "
                 + " ".join(f"anode{pixel}" for pixel in PIXELS) + " "
                 + " ".join(f"q_open{pixel}" for pixel in PIXELS) + " "
                 + " ".join(f"q_close{pixel}" for pixel in PIXELS) + " vdd 0 column_core")
    saved = ["v(vdd)"] + [f"v({core_probes(pixel, extracted)[net]})" for pixel in PIXELS for net in ("anode", "det")]
    lines += [".save " + " ".join(saved), ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def detector_thresholds(session, supply, extracted):
    """Anode voltage at which each pixel's det crosses half supply, from a coarse and a fine DC sweep."""
    def sweep(low, high, step):
        session.checked(f"dc vanode {low:.4f} {high:.4f} {step:g}")
        found = []
        for pixel in PIXELS:
            probe = core_probes(pixel, extracted)
            anode = session.vector(f"v({probe['anode']})")
            det = session.vector(f"v({probe['det']})")
            found.append(crossing(anode, det, supply / 2, "rise"))
        return found

    coarse = sweep(0.0, 0.6 * supply, THRESHOLD_COARSE)
    return sweep(min(coarse) - THRESHOLD_COARSE, max(coarse) + THRESHOLD_COARSE, THRESHOLD_FINE)


class Bench:
    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.waves = {}

    def run(self, **parameters):
        self.session.alter(**parameters)
        self.session.checked(f"tran 5p {STOP:g} 0 20p")
        self.waves = {"time": self.session.vector("time")}

    def wave(self, net):
        if net not in self.waves:
            self.waves[net] = self.session.vector(f"v({net})")
        return self.waves[net]

    def edge(self, net, direction="rise", after=0.0, level=None):
        level = self.supply / 2 if level is None else level
        return crossing(self.wave("time"), self.wave(net), level, direction, after)

    def value(self, net, instant):
        return value_at(self.wave("time"), self.wave(net), instant)

    def final_level(self, net):
        return logic_level(self.wave(net)[-1], self.supply)


def setup_time(bench, det):
    """Opening clock less det's fall at the latest bias edge that the opening flip-flop still reads as 0.

    The bracket is set against the opening source's edge.
    """
    def reads_low(offset):
        bench.run(bias_at=OPEN_AT + offset)
        return bench.final_level("q_open") == 0

    def margin():
        clock = bench.edge("win_open")
        return clock - bench.edge(det, "fall", after=QUENCH_AT)

    early, late = SETUP_BRACKET
    if not reads_low(early):
        raise MeasurementError("the pixel misses its opening with the bias edge at the start of the search")
    setup = margin()
    if reads_low(late):
        raise MeasurementError("the pixel reads 0 at its opening with the bias edge at the end of the search")

    for _ in range(SETUP_HALVINGS):
        middle = (early + late) / 2
        if reads_low(middle):
            early = middle
            setup = margin()
        else:
            late = middle
    return setup, late - early


def calibrate(bench, extracted, threshold, lead, excess, bias_source):
    """Model parameters and the bench's timing from one run with the bias well ahead of the window."""
    middle = (OPEN_AT + CLOSE_AT) / 2 + CLOCK_LAG
    lit = {f"lit{pixel}": 1 for pixel in PIXELS}
    bench.run(bias_at=bias_source, **{f"photon{pixel}": middle for pixel in PIXELS}, **lit)

    bias_pin = bench.edge("bias", after=bias_source)
    timing = {"pin_delay": bias_pin - bias_source, "quench": bench.edge("quench_b", after=QUENCH_AT),
              "opening": [], "closing": [], "photon_delay": []}
    measured = {name: [] for name in ("start", "settled", "delay", "time_constant", "detector_delay")}
    for pixel in PIXELS:
        probe = core_probes(pixel, extracted)
        opening = bench.edge(probe["open"], after=QUENCH_AT)
        closing = bench.edge(probe["close"], after=opening)
        if abs(middle - (opening + closing) / 2) > MIDDLE_TOLERANCE:
            raise MeasurementError(f"pixel {pixel}: the first run's photon is {(middle - opening) * 1e12:.0f} ps "
                                   "after the opening clock, too far from the middle of the window")
        if (bench.final_level(probe["q_open"]), bench.final_level(probe["q_close"])) != (0, 1):
            raise MeasurementError(f"pixel {pixel} does not read 01 with the bias early and a photon mid-window")
        timing["opening"].append(opening)
        timing["closing"].append(closing)
        timing["photon_delay"].append(bench.edge(probe["det"], "rise", after=middle) - middle)

        # fit the discharge up to the photon and time det from the threshold crossing
        anode = probe["anode"]
        start = bench.value(anode, bias_source)
        settled = bench.value(anode, middle)
        delay, constant = collection.fit_discharge(bench.wave("time"), bench.wave(anode), bias_pin, middle,
                                                   start, settled)
        crossed = bench.edge(anode, "fall", after=bias_pin, level=threshold)
        det_low = bench.edge(probe["det"], "fall", after=bias_pin)
        for name, value in zip(measured, (start, settled, delay, constant, det_low - crossed)):
            measured[name].append(value)

    parameters = {name: mean(values) for name, values in measured.items()}
    parameters.update(
        threshold=threshold,
        excess=excess,
        opening_lead=lead,
        width=mean([close - open_ for open_, close in zip(timing["opening"], timing["closing"])]),
    )
    timing["lead"] = lead
    timing["window_opening"] = mean(timing["opening"]) - lead
    timing["bias_edge"] = bias_pin - timing["window_opening"]
    return parameters, timing


def mean(values):
    return sum(values) / len(values)


def sweep_point(bench, extracted, timing, target):
    """Share of the eight pixels that read 01 with the bias edge near target, and the edge reached."""
    photons = {}
    for pixel in PIXELS:
        opening = timing["opening"][pixel] - timing["lead"]
        width = timing["closing"][pixel] - timing["opening"][pixel]
        photons[f"photon{pixel}"] = opening + (pixel + 0.5) / len(PIXELS) * width
    bias_source = timing["window_opening"] + target - timing["pin_delay"]
    bench.run(bias_at=bias_source, **photons, **{f"lit{pixel}": 1 for pixel in PIXELS})

    edge = bench.edge("bias", after=bias_source) - timing["window_opening"]
    reads = []
    for pixel in PIXELS:
        probe = core_probes(pixel, extracted)
        reads.append((bench.final_level(probe["q_open"]), bench.final_level(probe["q_close"])))
    return edge, reads


def positions(parameters):
    """Coarse bias edges and the dense group around the model's edge, none closer than 10 ps."""
    edge = collection.latest_bias_edge(parameters)
    chosen = []
    for target in sorted(list(COARSE_EDGES) + [edge + offset for offset in AROUND_EDGE]):
        if not chosen or target - chosen[-1] > 10e-12:
            chosen.append(target)
    return chosen


def main():
    corner = corner_from_environment()
    workdir = corner["workdir"]
    supply = corner["supply"]
    started = time.monotonic()
    session = Session(os.path.join(workdir, "ngspice.log"), user_init_lines())

    def progress(text):
        print(f"collection: {text} ({time.monotonic() - started:.0f} s)", flush=True)

    # find the detector threshold with a DC sweep of the core
    extracted = is_extracted(corner["netlist"])
    source = "extracted" if extracted else "schematic"
    deck = os.path.join(workdir, "threshold.sp")
    threshold_deck(deck, corner["header"], corner["netlist"], extracted)
    session.load(deck)
    thresholds = detector_thresholds(session, supply, extracted)
    progress("detector thresholds " + " ".join(f"{value * 1e3:.1f}" for value in thresholds) + f" mV, {source}")

    # time the setup and the opening lead on one pixel of the core
    deck = os.path.join(workdir, "setup.sp")
    det = pixel_deck(deck, corner["header"], corner["netlist"], extracted)
    session.load(deck)
    pixel = Bench(session, supply)
    setup, resolution = setup_time(pixel, det)
    progress(f"pixel {SETUP_PIXEL} setup {setup * 1e12:.1f} ps, {source}, bias edge found within "
             f"{resolution * 1e12:.1f} ps")
    lead, resolution = opening_lead(pixel)
    progress(f"pixel {SETUP_PIXEL} opening lead {lead * 1e12:.1f} ps, {source}, photon found within "
             f"{resolution * 1e12:.1f} ps")

    # fit the anode discharge and the detector delay in a first run of the core
    deck = os.path.join(workdir, "core.sp")
    core_deck(deck, corner["header"], corner["netlist"], extracted)
    session.load(deck)
    bench = Bench(session, supply)
    measured, timing = calibrate(bench, extracted, mean(thresholds), lead, corner["vex"], CALIBRATION_BIAS_AT)
    parameters = collection.Parameters(setup=setup, **measured)
    progress(f"first run: quench released at {timing['quench'] * 1e9:.3f} ns, clocks at the pixels "
             f"{(mean(timing['opening']) - timing['quench']) * 1e9:.3f} and "
             f"{(mean(timing['closing']) - timing['quench']) * 1e9:.3f} ns after it, "
             f"bias edge {timing['bias_edge'] * 1e9:+.3f} ns from the window opening")

    report(f"{source}_anode_start_v", parameters.start)
    report(f"{source}_anode_settled_mv", parameters.settled * 1e3)
    report(f"{source}_anode_delay_ps", parameters.delay * 1e12)
    report(f"{source}_anode_tau_ps", parameters.time_constant * 1e12)
    report(f"{source}_threshold_mv", parameters.threshold * 1e3)
    report(f"{source}_detector_delay_ps", parameters.detector_delay * 1e12)
    report(f"{source}_opening_lead_ps", parameters.opening_lead * 1e12)
    report(f"{source}_photon_to_ff_ps", mean(timing["photon_delay"]) * 1e12)
    report(f"{source}_width_ps", parameters.width * 1e12)
    report(f"{source}_setup_ps", setup * 1e12)
    report("model_edge_ns", collection.latest_bias_edge(parameters) * 1e9)

    # sweep the bias edge across the window
    rows = []
    for target in positions(parameters):
        bias_edge, reads = sweep_point(bench, extracted, timing, target)
        transistors = sum(read == (0, 1) for read in reads) / len(PIXELS)
        step = collection.share(parameters, bias_edge, "step")
        proportional = collection.share(parameters, bias_edge, "proportional")
        codes = " ".join(f"{first}{second}" for first, second in reads)
        progress(f"bias edge {bias_edge * 1e9:+.3f} ns, {source} {transistors:.3f} ({codes}), "
                 f"model step {step:.3f}, proportional {proportional:.3f}")
        rows.append((bias_edge, transistors, step, proportional))

    # compare the falls of the share
    low, high = fall_bracket([(edge, share) for edge, share, _, _ in rows])
    edge = collection.latest_bias_edge(parameters)
    report(f"{source}_edge_after_ns", low * 1e9)
    report(f"{source}_edge_before_ns", high * 1e9)
    report("model_edge_error_ps", (min(edge - low, 0) + max(edge - high, 0)) * 1e12)
    report(f"{source}_first_miss_ns", next(edge for edge, share, _, _ in rows if share < 1) * 1e9)
    report("model_share_error_max", max(abs(transistors - step) for _, transistors, step, _ in rows))
    write_csv(os.path.join(workdir, "collection.csv"), corner["name"], source, parameters, rows)
    session.close()


def fall_bracket(points):
    """Last swept bias edge with at least half the pixels reading 01, and the next one."""
    for (edge, share), (next_edge, next_share) in zip(points, points[1:]):
        if share >= 0.5 > next_share:
            return edge, next_edge
    raise MeasurementError("the share never falls through one half in the sweep")


def write_csv(path, corner, source, parameters, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "kind", "source", "name", "bias_edge_ns", "value"])
        for name, value in parameters.as_mapping().items():
            origin = "bench" if name == "excess" else source
            writer.writerow([corner, "parameter", origin, name, "", f"{value:.6g}"])
        for bias_edge, transistors, step, proportional in rows:
            writer.writerow([corner, "point", source, "transistors", f"{bias_edge * 1e9:.4f}", f"{transistors:.4f}"])
            writer.writerow([corner, "point", "model", "step", f"{bias_edge * 1e9:.4f}", f"{step:.4f}"])
            writer.writerow([corner, "point", "model", "proportional", f"{bias_edge * 1e9:.4f}",
                             f"{proportional:.4f}"])
        low, high = CURVE_SPAN
        count = int(round((high - low) / CURVE_STEP))
        for index in range(count + 1):
            bias_edge = low + index * CURVE_STEP
            for law in collection.LAWS:
                share = collection.share(parameters, bias_edge, law)
                writer.writerow([corner, "curve", "model", law, f"{bias_edge * 1e9:.4f}", f"{share:.4f}"])


if __name__ == "__main__":
    run_bench(main)

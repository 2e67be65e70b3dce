#!/usr/bin/env python3
"""Window model from block simulations, against the whole column"""

import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from humgate import edges, jitter, model  # noqa: E402
from humgate.column import (CLOSING_OFFSET, EDGE_SETTLE, OPENING_OFFSET, PIXELS, READ_AFTER_TRIGGER,  # noqa: E402
                            TOP_CELL, Column, corner_from_environment, is_extracted,
                            report, run_bench)
from humgate.measure import MeasurementError, crossing, mean, settled  # noqa: E402
from humgate.ngspice import Session, SimulationError, user_init_lines  # noqa: E402

BENCH = os.path.dirname(os.path.abspath(__file__))
LOADS = os.path.join(BENCH, "model", "loads.spice")
CORE_BENCH = os.path.join(BENCH, "model", "core_bench.spice")
SPAD = os.path.join(BENCH, "spad.spice")
PARAMETERS = "model_parameters.json"

STEP = "10p"
MAX_STEP = "20p"
TRIGGER_AT = 0.2e-9
TRIGGER_EDGE = 100e-12
TIMING_STOP = 6e-9

# Replayed edges start early where nothing else needs time to settle.
DARK_OPEN_AT = 0.3e-9
RUN_ON = 0.3e-9

# The photon run arms the pixels a lead ahead of the opening, with the quench and bias lines
# at the timing table's typical 0.15 and 0.30 ns after the trigger. The photon-to-flip-flop
# delay still grows by about 13 ps per ns of arming time between 1.5 and 3 ns, so the arming
# time is kept as in the column.
PHOTON_OPEN_AT = 3.0e-9
LINE_DELAYS = (0.15e-9, 0.30e-9)

# A photon this long after the open root's 50% reaches the flip-flops just after the opening
# clock, about where the whole column's own measure of the delay puts it.
PHOTON_AFTER_OPEN = 120e-12

# Each edge's capture offset, its collection edge against the clock pin less the photon-to-flip-flop
# delay, is placed as a tester's summed scan places it: the eight pixels' photons spread over a
# span about each pixel's estimate, then over one spacing of that span about the count's answer,
# which gives the pixels' common offset to within a sixteenth of the span.
CAPTURE_SPAN = 32e-12
CAPTURE_CENTRES = {"open": OPENING_OFFSET, "close": CLOSING_OFFSET}

# Levels at which a root edge is sampled for its replay at the drawn core
EDGE_LEVELS = (0.01, 0.03, 0.06, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.94, 0.97, 0.99)

# Fixed sample counts and seeds of the mismatch decks
DIE_COPIES = 40
DIE_SEED = 11
CORE_COPIES = 4
CORE_SEED = 12

# Extracted nets whose wire capacitance loads the timing blocks
LOAD_NETS = {
    "open_root": "win_open", "open_trunk": "xtree_open_trunk", "open_limb": "xtree_open_limb_a",
    "close_root": "win_close", "close_trunk": "xtree_close_trunk", "close_limb": "xtree_close_limb_a",
    "bias": "bias", "quench": "quench_b",
}


class Clock:
    """Progress lines with the time since the bench started."""

    def __init__(self):
        self.start = time.time()

    def say(self, text):
        print(f"model: {time.time() - self.start:6.1f} s  {text}", flush=True)


# measurements
def net_capacitance(netlist, cell, nets):
    """Sum of the capacitors on each net inside one subcircuit of a netlist."""
    totals = {net: 0.0 for net in nets}
    found = inside = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                found = found or inside
            elif keyword == ".ends":
                inside = False
            elif inside and keyword[0] == "c":
                try:
                    value = float(words[3])
                except (IndexError, ValueError):
                    raise MeasurementError(f"unreadable capacitor in {cell}: {line.strip()}") from None
                for node in words[1:3]:
                    if node in totals:
                        totals[node] += value
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in {netlist}")
    empty = [net for net, total in totals.items() if total <= 0]
    if empty:
        raise MeasurementError(f"no wire capacitance on {', '.join(empty)} in {cell}")
    return totals


def edge_shape(time_points, values, supply, after=0.0, levels=EDGE_LEVELS):
    """Times at which a rising edge passes each level (a share of supply).

    The edge is the first 50% crossing after a time. Lower levels take the last crossing
    before it and higher levels the first after it, so a kick ahead of the edge is skipped.
    """
    middle = crossing(time_points, values, 0.5 * supply, "rise", after)
    times = []
    for level in levels:
        threshold = level * supply
        if level > 0.5:
            times.append(crossing(time_points, values, threshold, "rise", middle))
            continue
        for index in range(len(time_points) - 1, 0, -1):
            before, now = values[index - 1], values[index]
            if time_points[index - 1] < middle and before < threshold <= now:
                share = (threshold - before) / (now - before)
                times.append(time_points[index - 1] + share * (time_points[index] - time_points[index - 1]))
                break
        else:
            raise MeasurementError(f"the edge at {middle:g} never starts below {level:.0%} of supply")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"the edge at {middle:g} is not monotonic")
    return times


def replay_points(times, levels=EDGE_LEVELS):
    """PWL corners of a sampled edge, from 0 V one interval before its first level to full supply one after its last."""
    return ([times[0] - (times[1] - times[0])] + list(times) + [times[-1] + (times[-1] - times[-2])],
            [0.0] + list(levels) + [1.0])


def largest_difference(ours, theirs):
    """Largest difference in size between two equal-length sets of values, pair by pair."""
    if len(ours) != len(theirs) or not len(ours):
        raise MeasurementError("the model and the column must give one value for every pixel")
    return max(abs(mine - other) for mine, other in zip(ours, theirs))


def spread_about_means(samples):
    """Variance of samples (copies x pixels) about each pixel's own mean over the copies, unbiased."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2:
        raise MeasurementError("a spread needs two copies or more")
    deviations = samples - samples.mean(axis=0)
    return float(np.sum(deviations ** 2) / (samples.shape[1] * (samples.shape[0] - 1)))


# deck text
def top_cell_statements():
    """Statements of the top cell, each with its continuation lines, without comments."""
    with open(TOP_CELL) as handle:
        lines = handle.read().splitlines()
    statements = []
    inside = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".subckt humgate"):
            inside = True
            statements.append(None)
        elif inside and word.startswith(".ends"):
            inside = False
        elif inside and word.startswith("+"):
            if statements[-1] is not None:
                statements[-1].append(line)
        elif inside and word and not word.startswith("*"):
            statements.append([line])
    return [statement for statement in statements if statement is not None]


def timing_copy(name, loads, light=False):
    """The top cell's timing blocks and wires, with the core replaced by its root loads.

    A light copy has no lead_delay, so win_open is a port that the bench drives, and its
    closing edge sees the bias driver's first stage in place of the whole driver.
    """
    dropped = {"xcore", "xlead", "xbias"} if light else {"xcore"}
    kept = []
    for statement in top_cell_statements():
        instance = statement[0].split()[0].lower()
        if instance in dropped:
            dropped.remove(instance)
        else:
            kept += statement
    needed = ("xwin ", "xtrim ") + (() if light else ("xlead ", "xbias "))
    if dropped or not all(any(line.lower().startswith(item) for line in kept) for item in needed):
        raise SimulationError(f"{TOP_CELL} no longer has the blocks that the model bench expects")

    def root(edge):
        return (f"root_wire={loads[edge + '_root']:.5g} trunk_wire={loads[edge + '_trunk']:.5g} "
                f"limb_wire={loads[edge + '_limb']:.5g}")

    ports = "vdd vss vss_timing trigger iref trim0 trim1 trim2 trim3 trim4" + (" win_open" if light else "")
    lines = [f".subckt {name} {ports}"] + kept
    lines.append(f"xclose_load win_close_core vdd vss_core model_root_load {root('close')}")
    if light:
        lines.append("xclose_input win_close_bias vdd vss_timing model_close_input")
    else:
        lines += [f"xopen_load win_open_core vdd vss_core model_root_load {root('open')}",
                  f"cquench_wire quench_b_core vss_core {loads['quench']:.5g}",
                  f"cbias_wire bias_core vss_core {loads['bias']:.5g}"]
    return lines + [f".ends {name}", ""]


def trim_sources(name, supply, code):
    bits = [(code >> bit) & 1 for bit in range(5)]
    return [f"v{name}_trim{bit} {name}_trim{bit} 0 {supply * value:g}" for bit, value in enumerate(bits)]


def timing_instance(name, supply_node, trim_node, trigger_node=None, open_node=None):
    """One die's timing blocks with its own reference and its own trigger (or win_open) and trim resistors."""
    lines = [f"ireference_{name} {supply_node} iref_{name} 5u",
             f"rreference_{name} {supply_node} iref_{name} 10meg"]
    lines += [f"rtrim{bit}_{name} {trim_node}_trim{bit} trim{bit}_{name} 1k" for bit in range(5)]
    trims = " ".join(f"trim{bit}_{name}" for bit in range(5))
    if open_node is None:
        lines.append(f"rtrigger_{name} {trigger_node} trigger_{name} 200")
        return lines + [f"x{name} {supply_node} 0 0 trigger_{name} iref_{name} {trims} model_timing"]
    lines.append(f"ropen_{name} {open_node} win_open_{name} 50")
    return lines + [f"x{name} {supply_node} 0 0 0 iref_{name} {trims} win_open_{name} model_window"]


def timing_probes(name):
    return {"trigger": f"v(trigger_{name})", "open": f"v(x{name}.win_open_core)", "close": f"v(x{name}.win_close_core)"}


def replay_source(name):
    """A PWL source on node NAME whose corners are the parameters NAME_0 and on, at levels of vdd."""
    _, levels = replay_points(EDGE_LEVELS)
    defaults = " ".join(f"{name}_{index}={index + 1}n" for index in range(len(levels)))
    corners = " ".join(f"{{{name}_{index}}} {{{level:g}*vdd}}" for index, level in enumerate(levels))
    return [f".param {defaults}", f"v{name} {name} 0 pwl(0 0 {corners})"]


def replay_values(name, shape, start):
    """Parameters of a replay source that put a stored edge shape at a start time."""
    points, _ = replay_points([start + point for point in shape])
    return {f"{name}_{index}": point for index, point in enumerate(points)}


def write_deck(path, title, header, netlist, body, saved):
    lines = [title, f".include {header}", f".include {netlist}", f".include {LOADS}"] + body
    lines += [".save " + " ".join(saved), ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def mismatch_header(header, seed, path):
    """A copy of the corner's header with the kit's mismatch on and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise SimulationError(f"{header} does not set MC_MM_SWITCH and the seed exactly once")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def grid_point(supply, temperature):
    for row, grid_supply in enumerate(model.SUPPLIES):
        for column, grid_temperature in enumerate(model.TEMPERATURES):
            if model.same_condition((grid_supply, grid_temperature), (supply, temperature)):
                return row, column
    raise SimulationError(f"{supply} V and {temperature} C is not a point of the model's grid")


# block runs
class Blocks:
    """Block simulations of one corner, every deck in one ngspice session."""

    def __init__(self, corner, clock):
        self.corner = corner
        self.clock = clock
        self.folder = corner["workdir"]
        if not is_extracted(corner["netlist"]):
            raise SimulationError("the model bench reads the drawn core's wires, so it needs the extracted core")
        capacitance = net_capacitance(corner["netlist"], "column_core", LOAD_NETS.values())
        self.loads = {key: capacitance[net] for key, net in LOAD_NETS.items()}
        self.session = Session(os.path.join(self.folder, "model_blocks.log"), user_init_lines())
        self.time_points = []
        self.conditions = [model.TRIM_CONDITION]
        if not model.same_condition(model.TRIM_CONDITION, (corner["supply"], corner["temperature"])):
            self.conditions.append((corner["supply"], corner["temperature"]))

    def load(self, name, title, body, saved, header=None):
        path = os.path.join(self.folder, name)
        write_deck(path, title, header or self.corner["header"], self.corner["netlist"], body, saved)
        self.session.load(path)

    def transient(self, stop, temperature, **parameters):
        """One run at a temperature; parameters are set with alterparam, which needs a reset."""
        if parameters:
            self.session.alter(**parameters)
        else:
            self.session.checked("reset")
        self.session.set_temperature(temperature)
        self.session.checked(f"tran {STEP} {stop:g} 0 {MAX_STEP}")
        self.time_points = self.session.vector("time")

    def edge(self, name, supply, after=0.0):
        return crossing(self.time_points, self.session.vector(name), supply / 2, "rise", after)

    def root_edges(self, name, supply, lead=True):
        """Lead, root-to-root delay and both root edges' shapes, from the open root's 50%, of one copy."""
        probe = timing_probes(name)
        trigger = self.edge(probe["trigger"], supply) if lead else 0.0
        opening = self.edge(probe["open"], supply, trigger)
        closing = self.edge(probe["close"], supply, opening)
        shapes = {root: [point - opening for point in
                         edge_shape(self.time_points, self.session.vector(probe[root]), supply, start)]
                  for root, start in (("open", trigger), ("close", opening))}
        return {"lead": opening - trigger, "root_to_root": closing - opening,
                "open_shape": shapes["open"], "close_shape": shapes["close"]}

    def grid(self):
        """Timing blocks at every grid supply and both fit codes, run at every grid temperature."""
        body = timing_copy("model_timing", self.loads)
        saved = []
        for group, supply in enumerate(model.SUPPLIES):
            body += [f"vsupply{group} vdd{group} 0 {supply:g}",
                     f"vtrigger{group} trigger{group} 0 pulse(0 {supply:g} {TRIGGER_AT:g} {TRIGGER_EDGE:g} "
                     f"{TRIGGER_EDGE:g} 20n 40n)"]
            for code in model.FIT_CODES:
                name = f"grid{group}_{code}"
                body += trim_sources(name, supply, code)
                body += timing_instance(name, f"vdd{group}", name, trigger_node=f"trigger{group}")
                saved += timing_probes(name).values()
        self.load("model_grid.sp", "window model: timing blocks", body, saved)

        results = {}
        for column, temperature in enumerate(model.TEMPERATURES):
            self.transient(TIMING_STOP, temperature)
            for row, supply in enumerate(model.SUPPLIES):
                results[row, column] = [self.root_edges(f"grid{row}_{code}", supply) for code in model.FIT_CODES]
            self.clock.say(f"timing blocks at {temperature:g} C, three supplies, codes "
                           + " and ".join(str(code) for code in model.FIT_CODES))
        return results

    # drawn core
    @staticmethod
    def core_body(copies, photons):
        """Drawn cores that share one pair of replayed root edges, each through its own resistors.

        With photons, pixel k of every copy is lit at photon_at{k}, and every flip-flop's slave
        starts from a dark gate's read, since the operating point can leave a latch anywhere.
        """
        body = [f".include {SPAD}", f".include {CORE_BENCH}",
                "vsupply vdd 0 {vdd}",
                "vexcess cathode_source 0 {vex}", "rexcess cathode_source cathode 10", "cexcess cathode 0 100p",
                ".param quench_at=10n bias_at=10n",
                "vquench quench_source 0 pwl(0 0 {quench_at} 0 {quench_at+100p} {vdd})",
                "vbias bias_source 0 pwl(0 0 {bias_at} 0 {bias_at+100p} {vdd})"]
        if photons:
            lights = [f"photon{pixel}" for pixel in PIXELS]
            for pixel in PIXELS:
                at = f"photon_at{pixel}"
                body += [f".param {at}=10n",
                         f"vphoton{pixel} photon{pixel} 0 pwl(0 0 {{{at}}} 0 {{{at}+5p}} 1 {{{at}+20p}} 1 "
                         f"{{{at}+25p}} 0)"]
            body += [f".ic v(xbench{copy}.xcore.xpix{pixel}_xff_{edge}_slave)={{vdd}}"
                     for copy in range(copies) for pixel in PIXELS for edge in ("open", "close")]
        else:
            lights = ["dark"] * len(PIXELS)
            body.append("vdark dark 0 0")
        body += replay_source("open_root") + replay_source("close_root")
        for copy in range(copies):
            body.append(f"xbench{copy} open_root close_root quench_source bias_source " + " ".join(lights)
                        + " cathode vdd 0 model_core")
        return body

    @staticmethod
    def core_saves(copies, photons):
        saved = []
        for copy in range(copies):
            prefix = f"xbench{copy}"
            saved += [f"v({prefix}.win_open)", f"v({prefix}.win_close)"]
            for pixel in PIXELS:
                saved += [f"v({prefix}.xcore.clk_open{pixel})", f"v({prefix}.xcore.clk_close{pixel})",
                          f"v({prefix}.xcore.xpix{pixel}_xff_open_clki)",
                          f"v({prefix}.xcore.xpix{pixel}_xff_close_clki)"]
                if photons:
                    saved.append(f"v({prefix}.xcore.xpix{pixel}_det)")
                    saved += [f"v({prefix}.xcore.xpix{pixel}_{name})"
                              for edge in ("open", "close")
                              for name in (f"q_{edge}_int", f"xff_{edge}_master", f"xff_{edge}_slave")]
        return saved

    def core_run(self, supply, temperature, shapes, opening, stop=None, **parameters):
        if stop is None:
            stop = opening + shapes["close_shape"][-1] + RUN_ON
        values = replay_values("open_root", shapes["open_shape"], opening)
        values.update(replay_values("close_root", shapes["close_shape"], opening))
        self.transient(stop, temperature, vdd=supply, **values, **parameters)

    @staticmethod
    def lit(times):
        """Photon times of the eight pixels, one time for all or one a pixel."""
        times = list(times) if isinstance(times, (list, tuple)) else [times] * len(PIXELS)
        return {f"photon_at{pixel}": time for pixel, time in zip(PIXELS, times)}

    def pin_edges(self, supply, copy=0):
        """Root edges and every pixel's clock pin edges, absolute times, in the last run of one copy."""
        prefix = f"xbench{copy}"
        opening = self.edge(f"v({prefix}.win_open)", supply)
        closing = self.edge(f"v({prefix}.win_close)", supply, opening)
        return {"open_root": opening, "close_root": closing,
                "open": [self.edge(f"v({prefix}.xcore.clk_open{pixel})", supply, opening) for pixel in PIXELS],
                "close": [self.edge(f"v({prefix}.xcore.clk_close{pixel})", supply, closing) for pixel in PIXELS]}

    def flops_settled(self, edge, supply):
        """True where the master and the slave of every pixel's flip-flop on one edge end near a rail."""
        return settled([self.session.vector(f"v(xbench0.xcore.xpix{pixel}_xff_{edge}_{node})")[-1] / supply
                        for pixel in PIXELS for node in ("master", "slave")])

    def capture_offset(self, edge, supply, temperature, shapes, arming, readout, pins, detector):
        """Common offset of the pixels' collection edges on one clock from their pins less their detector delays.

        Each read runs until EDGE_SETTLE after the last clock pin, and on to the read-out time
        when a flip-flop has not settled there. A photon on the early side of the edge is
        stored as 1 by the flip-flop of that edge.
        """
        estimates = [pin - delay for pin, delay in zip(pins, detector)]

        def reads(times):
            for stop in (max(pins) + EDGE_SETTLE, readout):
                self.core_run(supply, temperature, shapes, PHOTON_OPEN_AT, stop=stop, **arming, **self.lit(times))
                if self.flops_settled(edge, supply):
                    return [bool(self.session.vector(f"v(xbench0.xcore.xpix{pixel}_q_{edge}_int)")[-1] > supply / 2)
                            for pixel in PIXELS]
            raise MeasurementError(f"a {edge} flip-flop of the drawn core has not settled by the read-out time")

        coarse, spacing, _ = edges.shared_offset(reads, estimates, CAPTURE_CENTRES[edge], CAPTURE_SPAN)
        fine, _, _ = edges.shared_offset(reads, estimates, coarse, spacing)
        return fine

    def core_delays(self, copy, supply):
        """Per pixel: open tree delay to the clock pin, and close less open tree delay to the pins and inner clocks."""
        prefix = f"xbench{copy}"
        edges_of_copy = self.pin_edges(supply, copy)
        opening, closing = edges_of_copy["open_root"], edges_of_copy["close_root"]
        result = {"open_tree": [], "pins": [], "clocks": []}
        for pixel, open_pin, close_pin in zip(PIXELS, edges_of_copy["open"], edges_of_copy["close"]):
            open_clock = self.edge(f"v({prefix}.xcore.xpix{pixel}_xff_open_clki)", supply, opening)
            close_clock = self.edge(f"v({prefix}.xcore.xpix{pixel}_xff_close_clki)", supply, closing)
            result["open_tree"].append(open_pin - opening)
            result["pins"].append((close_pin - closing) - (open_pin - opening))
            result["clocks"].append((close_clock - closing) - (open_clock - opening))
        return result

    def core(self, grid):
        """The drawn core alone at every grid point, driven with each fit code's root edges.

        At each code the pixels are armed a lead ahead of the opening and lit just after it,
        which gives the trees' delays and, at the higher code, the photon-to-flip-flop delay.
        The capture offsets follow: the closing edge's at both codes, the opening edge's at the
        higher code alone, since lead_delay is not trimmed.
        """
        results = {}
        self.load("model_core_photon.sp", "window model: drawn core with photons", self.core_body(1, True),
                  self.core_saves(1, True))
        for (row, column), by_code in sorted(grid.items()):
            supply, temperature = model.SUPPLIES[row], model.TEMPERATURES[column]
            trigger = PHOTON_OPEN_AT - by_code[-1]["lead"]
            if trigger < 0:
                raise SimulationError(f"a lead of {by_code[-1]['lead'] * 1e9:.2f} ns does not fit the photon run")
            arming = {"quench_at": trigger + LINE_DELAYS[0], "bias_at": trigger + LINE_DELAYS[1]}
            readout = trigger + READ_AFTER_TRIGGER
            photon = PHOTON_OPEN_AT + PHOTON_AFTER_OPEN
            delays, pins = [], []
            for shapes in by_code:
                self.core_run(supply, temperature, shapes, PHOTON_OPEN_AT, **arming, **self.lit(photon))
                delays.append(self.core_delays(0, supply))
                pins.append(self.pin_edges(supply))
            detector = [self.edge(f"v(xbench0.xcore.xpix{pixel}_det)", supply, photon) - photon for pixel in PIXELS]
            capture_close = [self.capture_offset("close", supply, temperature, shapes, arming, readout,
                                                 edge_times["close"], detector)
                             for shapes, edge_times in zip(by_code, pins)]
            capture_open = self.capture_offset("open", supply, temperature, by_code[-1], arming, readout,
                                               pins[-1]["open"], detector)
            results[row, column] = {"open_tree": delays[-1]["open_tree"], "core_low": delays[0]["pins"],
                                    "core_high": delays[-1]["pins"], "photon": detector,
                                    "capture_open": capture_open, "capture_close": capture_close}
            self.clock.say(f"drawn core with photons at {supply:g} V and {temperature:g} C: capture offsets "
                           f"{capture_open * 1e12:.1f} ps opening, "
                           + " and ".join(f"{value * 1e12:.1f}" for value in capture_close)
                           + " ps closing at codes " + " and ".join(str(code) for code in model.FIT_CODES))
        return results

    def pixel_spread(self, grid):
        """Sigma of each pixel's close less open clock delay, tree and flip-flop clock buffers, over mismatch copies.

        The copies replay the higher fit code's edges, the nearer code to those that trim sets.
        Each pixel's offset is taken from its own mean over the copies, since the pixels of the
        drawn core differ a little by layout.
        """
        header = mismatch_header(self.corner["header"], CORE_SEED, os.path.join(self.folder, "model_core_header.spice"))
        self.load("model_core_mismatch.sp", "window model: drawn cores with mismatch",
                  self.core_body(CORE_COPIES, False), self.core_saves(CORE_COPIES, False), header)
        supply, temperature = self.corner["supply"], self.corner["temperature"]
        self.core_run(supply, temperature, grid[grid_point(supply, temperature)][-1], DARK_OPEN_AT)
        samples = np.array([self.core_delays(copy, supply)["clocks"] for copy in range(CORE_COPIES)]) * 1e12
        self.clock.say(f"{CORE_COPIES} mismatch copies of the drawn core at {supply:g} V and {temperature:g} C")
        return float(np.sqrt(spread_about_means(samples)))

    # timing blocks with mismatch
    def die_spread(self, grid):
        """A and B of fixed-seed mismatch copies of trim_bias and window_delay at 27 C, 1.8 V and the corner.

        lead_delay is left out, since the width starts at win_open, so each copy's win_open is
        driven through 50 ohm with the open root edge of the grid run at the same condition.
        """
        header = mismatch_header(self.corner["header"], DIE_SEED, os.path.join(self.folder, "model_die_header.spice"))
        body = timing_copy("model_window", self.loads, light=True) + [".param code=16", "vsupply vdd 0 {vdd}"]
        body += replay_source("open_root")
        body += [f"vdie_trim{bit} die_trim{bit} 0 {{vdd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}"
                 for bit in range(5)]
        saved = []
        for copy in range(DIE_COPIES):
            body += timing_instance(f"die{copy}", "vdd", "die", open_node="open_root")
            saved += [timing_probes(f"die{copy}")[root] for root in ("open", "close")]
        self.load("model_die.sp", "window model: timing blocks with mismatch", body, saved, header)

        columns = []
        for supply, temperature in self.conditions:
            widths = []
            for code, shapes in zip(model.FIT_CODES, grid[grid_point(supply, temperature)]):
                stop = DARK_OPEN_AT + shapes["close_shape"][-1] + RUN_ON
                self.transient(stop, temperature, vdd=supply, code=code,
                               **replay_values("open_root", shapes["open_shape"], DARK_OPEN_AT))
                widths.append([self.root_edges(f"die{copy}", supply, lead=False)["root_to_root"] * 1e12
                               for copy in range(DIE_COPIES)])
                self.clock.say(f"{DIE_COPIES} mismatch copies of trim_bias and window_delay at {supply:g} V, "
                               f"{temperature:g} C, code {code}")
            columns += model.law_from_widths(np.array(widths[0]), np.array(widths[1]))
        return np.column_stack(columns)


def parameters_from(corner, grid, core, die, pixel_sigma, conditions):
    """The model's parameter set from the block results, in ps."""
    def on_grid(function):
        return [[function(grid[row, column], core[row, column]) for column in range(3)] for row in range(3)]

    def ps(values):
        return [value * 1e12 for value in values]

    return {
        "corner": corner["name"],
        "source": "block simulations: timing blocks from their schematics, column_core extracted",
        "supplies": list(model.SUPPLIES),
        "temperatures": list(model.TEMPERATURES),
        "root_to_root_ps": on_grid(lambda blocks, _: ps(result["root_to_root"] for result in blocks)),
        "core_ps": on_grid(lambda _, drawn: [ps(drawn["core_low"]), ps(drawn["core_high"])]),
        "lead_ps": on_grid(lambda blocks, _: blocks[-1]["lead"] * 1e12),
        "open_tree_ps": on_grid(lambda _, drawn: ps(drawn["open_tree"])),
        "photon_ps": on_grid(lambda _, drawn: ps(drawn["photon"])),
        "capture_open_ps": on_grid(lambda _, drawn: drawn["capture_open"] * 1e12),
        "capture_close_ps": on_grid(lambda _, drawn: ps(drawn["capture_close"])),
        "die": {"conditions": [list(condition) for condition in conditions], "copies": DIE_COPIES, "seed": DIE_SEED,
                "covariance": np.cov(die, rowvar=False).tolist()},
        "pixel": {"conditions": [[corner["supply"], corner["temperature"]]], "copies": CORE_COPIES,
                  "seed": CORE_SEED, "sigma_ps": pixel_sigma},
    }


def print_parameters(window_model, corner):
    print("model: trim law of the pixels' mean width, W = A / (16 + code) + B, from the block simulations", flush=True)
    print("model:   supply  temp      A ps     B ps   W(8) ps  W(24) ps  core(8) ps  core(24) ps  lead ns",
          flush=True)
    for supply in model.SUPPLIES:
        for temperature in model.TEMPERATURES:
            slope, offset = window_model.pixel_law(supply, temperature)
            low, high = (window_model.width(supply, temperature, code).mean() for code in model.FIT_CODES)
            core = window_model.grid_value("core_ps", supply, temperature).mean(axis=-1)
            lead = window_model.position(supply, temperature).mean() / 1e3
            print(f"model:   {supply:5.2f}  {temperature:4.0f}  {slope.mean():8.0f} {offset.mean():8.1f}  "
                  f"{low:8.1f} {high:9.1f} {core[0]:11.1f} {core[1]:12.1f} {lead:8.3f}", flush=True)

    sigma, correlation = model.sigma_and_correlation(window_model.die_covariance)
    for index, (supply, temperature) in enumerate(window_model.die_conditions):
        print(f"model: die term at {supply:g} V and {temperature:g} C: sigma A {sigma[2 * index]:.0f} ps, "
              f"sigma B {sigma[2 * index + 1]:.2f} ps, correlation {correlation[2 * index, 2 * index + 1]:+.3f}",
              flush=True)
    if len(window_model.die_conditions) > 1:
        print(f"model: die term between the conditions: correlation of A {correlation[0, 2]:+.3f}, "
              f"of B {correlation[1, 3]:+.3f}", flush=True)
    print(f"model: pixel term at {corner['supply']:g} V and {corner['temperature']:g} C: "
          f"sigma {window_model.pixel_sigma:.2f} ps", flush=True)

    index = window_model.die_index(corner["supply"], corner["temperature"])
    report("die_sigma_a_model_ps", sigma[2 * index])
    report("die_sigma_b_model_ps", sigma[2 * index + 1])
    report("pixel_sigma_model_ps", window_model.pixel_sigma)


def fit_model(corner, clock):
    """Block simulations at the corner, and the model that they give."""
    clock.say(f"block simulations at {corner['name']}")
    blocks = Blocks(corner, clock)
    grid = blocks.grid()
    core = blocks.core(grid)
    die = blocks.die_spread(grid)
    pixel_sigma = blocks.pixel_spread(grid)
    window_model = model.WindowModel(parameters_from(corner, grid, core, die, pixel_sigma, blocks.conditions))
    window_model.save(os.path.join(corner["workdir"], PARAMETERS))
    return window_model


def run_column(corner, clock):
    """Trim on the collection window at 27 C and 1.8 V, then every pixel's collection window at the corner."""
    clock.say("whole column: trim on the collection window, then the collection window at the corner")
    column = Column(corner["workdir"], corner["header"], corner["netlist"])
    code, _, _, offsets = column.trim_collection("model")
    column.set_conditions(corner["supply"], corner["temperature"])
    column.set_code(code)
    window = column.locate_window("model")
    found = column.collection_window("model", window, offsets["q_open"], offsets["q_close"])
    column.close()
    clock.say(f"whole column done, {column.transients} transients")
    return code, window, found


def compare(window_model, corner, code, window, found):
    """The model's width and lead against the collection window of the whole column, at the column's code."""
    supply, temperature = corner["supply"], corner["temperature"]
    model_width = window_model.width(supply, temperature, code)
    column_width = [(closing - opening) * 1e12 for opening, closing in zip(found.opening, found.closing)]
    clock_width = [(closing - opening) * 1e12 for opening, closing in zip(window.opening, window.closing)]
    model_lead = window_model.position(supply, temperature) / 1e3
    column_lead = [(opening - found.trigger) * 1e9 for opening in found.opening]
    report("code_extracted", code)
    report("code_model", int(window_model.trim()))
    for value in model_width:
        report("width_model_ps", value)
    for value in column_width:
        report("width_extracted_ps", value)
    report("excess_extracted_ps", mean(column_width) - mean(clock_width))
    for value in model_lead:
        report("lead_ns", value)
    for value in column_lead:
        report("lead_extracted_ns", value)
    report("width_error_ps", largest_difference(model_width, column_width))


def main():
    clock = Clock()
    corner = corner_from_environment()

    # fit the model at this corner
    window_model = fit_model(corner, clock)
    print_parameters(window_model, corner)

    # compare it with the whole column
    code, window, found = run_column(corner, clock)
    compare(window_model, corner, code, window, found)

    # estimate the edge jitter at the trimmed code
    clock.say("edge jitter from .noise at each ramp's switching point, an estimate")
    bench = jitter.JitterBench(corner["workdir"], corner["header"], corner["netlist"])
    estimate = bench.estimate(corner["supply"], corner["temperature"], code)
    for stage, figures in estimate.stages.items():
        report(f"jitter_{stage}_charge_ps", figures["charge"] * 1e12)
        report(f"jitter_{stage}_reader_ps", figures["reader"] * 1e12)
    report("jitter_opening_ps", estimate.opening * 1e12)
    report("jitter_width_ps", estimate.width * 1e12)
    report("edge_jitter_ps", estimate.closing * 1e12)

    # draw dies for the yield
    clock.say(f"yield of {model.YIELD_DIES} drawn dies, seed {model.YIELD_SEED}")
    report("yield_pct", window_model.yield_percent(corner["supply"], corner["temperature"]))
    clock.say("done")


if __name__ == "__main__":
    run_bench(main)

"""Whole-column transient runs for the command benches"""

import os
from collections import namedtuple

from . import edges, measure, trim
from .ngspice import Session, SimulationError, user_init_lines

PIXELS = range(8)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_CELL = os.path.join(ROOT, "spice", "humgate.spice")
FIXTURE = os.path.join(ROOT, "bench", "column_fixture.spice")
FRONTEND = os.path.join(ROOT, "spice", "pixel_frontend.spice")

TRIGGER_DELAY = 0.3e-9
PHOTON_RISE = 5e-12
PHOTON_WIDTH = 20e-12
READ_AFTER_TRIGGER = 5.5e-9
DELAY_PROBE_LEAD = 100e-12
DETECTOR_LOW_SHARE = 0.1
DARK_STOP = TRIGGER_DELAY + 4.5e-9
DELAY_PROBE_STOP = 0.5e-9
EDGE_SETTLE = 1.2e-9
EDGE_STEP = 2e-12
EDGE_RESOLUTION = 1e-12
SHARED_SPAN = 16e-12

# First guesses of the collection-window edges against the clock edges less the detector delay.
# At 27 C and 1.8 V and at ss 0 C 1.62 V the closing edge sat 28 to 29 ps after its clock less the
# delay, and the opening edge within 10 ps of its own.
OPENING_OFFSET = 4e-12
CLOSING_OFFSET = 28e-12
TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27.0

# Codes of the trim fit on the collection window, and the span of photons that places each edge
TRIM_FIT_CODES = (12, 28)
TRIM_SPAN = 32e-12

# Clock edges, photon-to-flip-flop delays and arming times of every pixel in gate 0
Window = namedtuple("Window", "trigger opening closing delays armed detector_low")

# Photon times at which each pixel's read changes, with the clock edges of the same gate
Collection = namedtuple("Collection", "trigger opening closing clock_opening clock_closing probes")


def probes(pixel, extracted=True):
    """Nets of one pixel that the benches read, named as in the extracted core or in its schematic."""
    flop = f"xdut.xcore.xpix{pixel}_xff_{{}}_{{}}" if extracted else f"xdut.xcore.xpix{pixel}.xff_{{}}.{{}}"
    latches = {f"{node}_{edge}": f"v({flop.format(edge, node)})"
               for edge in ("open", "close") for node in ("master", "slave")}
    return {
        "anode": f"v(anode{pixel})",
        "det": f"v(xdut.xcore.xpix{pixel}_det)" if extracted else f"v(xdut.xcore.xpix{pixel}.det)",
        "open": f"v(xdut.xcore.clk_open{pixel})",
        "close": f"v(xdut.xcore.clk_close{pixel})",
        "bias": "v(xdut.bias_core)",
        "q_open": f"v(q_open{pixel})",
        "q_close": f"v(q_close{pixel})",
        "q_open_int": f"v(xdut.xcore.xpix{pixel}_q_open_int)" if extracted else f"v(xdut.xcore.xpix{pixel}.q_open_int)",
        "q_close_int": f"v(xdut.xcore.xpix{pixel}_q_close_int)" if extracted else f"v(xdut.xcore.xpix{pixel}.q_close_int)",
        **latches,
    }


def slave_presets(extracted):
    """Start every flip-flop's slave from a dark gate's read, since the operating point can leave
    a latch anywhere. A captured photon then shows as a rising output."""
    return [f".ic {probes(pixel, extracted)[f'slave_{edge}']}=1.6" for pixel in PIXELS for edge in ("open", "close")]


def is_extracted(netlist):
    """True when a sign-off netlist holds the drawn core, which is flat, rather than its schematic."""
    with open(netlist) as handle:
        return ".subckt pixel " not in handle.read().lower()


def top_cell_text():
    """The top cell without its includes, so the leaf netlists come from the sign-off run."""
    with open(TOP_CELL) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


class Column:
    """A column with eight SPADs, gated by a train of triggers and lit by scheduled photons."""

    def __init__(self, workdir, header, netlist, gates=1, gate_period=40e-9, trigger_high=20e-9,
                 replicas=False, extra_saves=()):
        self.workdir = workdir
        self.gates = gates
        self.gate_period = gate_period
        self.trigger_high = trigger_high
        self.deck = os.path.join(workdir, "column.sp")
        self.extracted = is_extracted(netlist)
        self.extra_saves = list(extra_saves)
        self._write(header, netlist, replicas)
        self.session = Session(os.path.join(workdir, "ngspice.log"), user_init_lines())
        self.session.load(self.deck)
        self.supply = None
        self.temperature = None
        self.waves = {}
        self.transients = 0
        self.dark_stop = DARK_STOP

    def trigger_time(self, gate):
        return TRIGGER_DELAY + gate * self.gate_period

    def _photon_source(self, pixel):
        points = ["0 0"]
        for gate in range(self.gates):
            name = f"photon{pixel}_{gate}"
            amplitude = f"lit{pixel}_{gate}"
            points.append(f"{{{name}}} 0")
            points.append(f"{{{name}+{PHOTON_RISE:g}}} {{{amplitude}}}")
            points.append(f"{{{name}+{PHOTON_WIDTH:g}}} {{{amplitude}}}")
            points.append(f"{{{name}+{PHOTON_WIDTH + PHOTON_RISE:g}}} 0")
        return f"vphoton{pixel} photon{pixel} 0 pwl({' '.join(points)})"

    def _write(self, header, netlist, replicas):
        lines = ["humgate column run", f".include {header}", f".include {netlist}", top_cell_text(),
                 f".include {FIXTURE}", ""]

        lines.append(f"vtrigger trigger_source 0 pulse(0 {{vdd}} {TRIGGER_DELAY:g} 100p 100p "
                     f"{self.trigger_high:g} {self.gate_period:g})")
        for pixel in PIXELS:
            for gate in range(self.gates):
                # park each unlit photon at a fixed time with zero amplitude
                lines.append(f".param photon{pixel}_{gate}={self.trigger_time(gate) + 10e-9:g} "
                             f"lit{pixel}_{gate}=0")
            lines.append(self._photon_source(pixel))

        saved = ["v(trigger)", "i(vsupply)"] + [probe for pixel in PIXELS
                                               for probe in probes(pixel, self.extracted).values()]
        saved += self.extra_saves
        if replicas:
            # An extracted core is flat, so the replicas take the front end's schematic,
            # which is all that a DC solve of the lift needs.
            if self.extracted:
                lines.append(f".include {FRONTEND}")
            lines += self._replicas()
            saved += ["v(lift_anode)", "v(threshold_anode)", "v(threshold_det)"]

        lines += slave_presets(self.extracted)
        lines += [".save " + " ".join(saved), ".end", ""]
        with open(self.deck, "w") as handle:
            handle.write("\n".join(lines))

    @staticmethod
    def _replicas():
        # Eight sustained avalanches with the bias switches held on share a vex source with the
        # fixture's 10 ohm, as when every pixel fires early, and a ninth frontend has its anode
        # swept. The replicas have a source of their own, so the column's vex stays undisturbed.
        lines = ["vlift_photon lift_photon 0 1",
                 "vlift_excess lift_cathode_source 0 {vex}",
                 "rlift_excess lift_cathode_source lift_cathode 10"]
        for pixel in PIXELS:
            anode = "lift_anode" if pixel == 0 else f"lift_anode{pixel}"
            lines += [f"xlift_frontend{pixel} {anode} vdd vdd lift_det{pixel} vdd 0 pixel_frontend",
                      f"xlift_spad{pixel} {anode} lift_cathode lift_photon spad"]
        return lines + [
            "xthreshold_frontend threshold_anode vdd 0 threshold_det vdd 0 pixel_frontend",
            "vthreshold threshold_anode 0 0",
        ]

    def schedule(self, photons):
        """Light pixels: photons maps (pixel, gate) to an absolute time; every other pair stays dark."""
        values = {}
        for pixel in PIXELS:
            for gate in range(self.gates):
                when = photons.get((pixel, gate))
                values[f"photon{pixel}_{gate}"] = when if when is not None else self.trigger_time(gate) + 10e-9
                values[f"lit{pixel}_{gate}"] = 1 if when is not None else 0
        self.alter(**values)

    def alter(self, **values):
        """Change parameters; the reset that this needs restores the deck's temperature, so set it again."""
        self.session.alter(**values)
        if self.temperature is not None:
            self.session.set_temperature(self.temperature)

    def set_code(self, code):
        self.alter(code=code)

    def set_conditions(self, supply, temperature):
        """Supply and temperature for the next run; the mismatch sample is kept."""
        self.supply = supply
        self.temperature = temperature
        self.alter(vdd=supply)

    def run(self, gates=None, stop=None):
        """Transient over the first gates, or to stop; a 20 ps step limit keeps edge times within 1 ps of a 5 ps limit."""
        gates = self.gates if gates is None else gates
        if stop is None:
            stop = (gates - 1) * self.gate_period + TRIGGER_DELAY + READ_AFTER_TRIGGER + 0.5e-9
        self.session.checked(f"tran 10p {stop:g} 0 20p")
        self.transients += 1
        self.waves = {"time": self.session.vector("time")}

    def wave(self, name):
        if name not in self.waves:
            self.waves[name] = self.session.vector(name)
        return self.waves[name]

    def edge(self, name, direction="rise", after=0.0, level=None):
        level = self.supply / 2 if level is None else level
        return measure.crossing(self.wave("time"), self.wave(name), level, direction, after)

    def level(self, name, instant):
        return measure.logic_level(measure.value_at(self.wave("time"), self.wave(name), instant), self.supply)

    def clock_edges(self, gate=0):
        """Rising clock edges at every pixel's flip-flops in one gate."""
        start = self.trigger_edge(gate)
        opening = [self.edge(probes(pixel)["open"], after=start) for pixel in PIXELS]
        closing = [self.edge(probes(pixel)["close"], after=start) for pixel in PIXELS]
        return opening, closing

    def trigger_edge(self, gate=0):
        return self.edge("v(trigger)", after=self.trigger_time(gate) - 0.5e-9)

    def detector_delays(self, photons, gate=0):
        """Photon to detector output at the flip-flops, per pixel, from a run with those photons."""
        return [self.edge(probes(pixel, self.extracted)["det"], after=photons[(pixel, gate)]) - photons[(pixel, gate)]
                for pixel in PIXELS]

    def window_width(self, code):
        """Mean clock-edge difference over the pixels in one dark gate at a code."""
        self.set_code(code)
        self.run(gates=1, stop=self.dark_stop)
        opening, closing = self.clock_edges()
        width = sum(close - open_ for open_, close in zip(opening, closing)) / len(opening)
        return width, opening, closing

    def trim(self, label, supply, temperature):
        """Trim at 27 C and 1.8 V in this run's process and sample, then return to the corner.

        Returns the code, every width measured and the clock edges at the chosen code.
        """
        print(f"{label}: trim search at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C", flush=True)
        self.set_conditions(TRIM_SUPPLY, TRIM_TEMPERATURE)
        edges = {}

        def width_at(code):
            width, *edges[code] = self.window_width(code)
            print(f"{label}: code {code} gives {width * 1e12:.1f} ps", flush=True)
            return width * 1e12

        code, widths = trim.search(width_at)
        print(f"{label}: code {code} at {supply} V and {temperature:g} C", flush=True)
        self.set_conditions(supply, temperature)
        self.set_code(code)
        return code, widths, edges[code]

    def trim_collection(self, label):
        """Trim at 27 C and 1.8 V on the collection window, as the production scans do.

        The trim law is fitted to the clock-edge widths at two codes, less the collection window's
        excess over them. At the second code the eight pixels' photons are spread across each edge,
        and the count of early reads places that edge, as the summed hits of a scan do. Returns the
        code, its predicted width and the two edges' offsets from the clock edges less the detector
        delay. The conditions stay at 27 C and 1.8 V and the code at the second fit code.
        """
        print(f"{label}: trim at {TRIM_SUPPLY} V and {TRIM_TEMPERATURE:g} C on the collection window", flush=True)
        self.set_conditions(TRIM_SUPPLY, TRIM_TEMPERATURE)
        first, second = TRIM_FIT_CODES

        # clock edges at the first code from a dark gate
        self.set_code(first)
        self.schedule({})
        self.run(gates=1, stop=DARK_STOP)
        opening, first_closing = self.clock_edges()

        # detector delays and clock edges at the second code
        self.set_code(second)
        photons = {(pixel, 0): opening[pixel] - DELAY_PROBE_LEAD for pixel in PIXELS}
        self.schedule(photons)
        self.run(gates=1, stop=DARK_STOP)
        delays = self.detector_delays(photons)
        _, second_closing = self.clock_edges()

        # place both edges at the second code
        offsets = {}
        for pin, clocks, centre in (("q_open", opening, OPENING_OFFSET), ("q_close", second_closing, CLOSING_OFFSET)):
            estimates = [clock - delay for clock, delay in zip(clocks, delays)]
            offsets[pin], _, _ = edges.shared_offset(lambda times: self.edge_reads(times, pin, clocks), estimates,
                                                     centre, TRIM_SPAN)
        excess = (offsets["q_close"] - offsets["q_open"]) * 1e12

        widths = {}
        for code, closing in zip(TRIM_FIT_CODES, (first_closing, second_closing)):
            clock_width = measure.mean(close - open_ for open_, close in zip(opening, closing)) * 1e12
            widths[code] = clock_width + excess
            print(f"{label}: code {code}: clock edges {clock_width:.1f} ps apart, collection window "
                  f"{widths[code]:.1f} ps", flush=True)

        slope, offset = trim.fit(first, widths[first], second, widths[second])
        code = trim.predicted_code(slope, offset)
        width = trim.predicted_width(slope, offset, code)
        print(f"{label}: trim law {slope:.0f} ps / (16 + code) {offset:+.1f} ps gives code {code}, {width:.1f} ps",
              flush=True)
        return code, width, excess, offsets

    def locate_window(self, label, armed_level=None, low_share=DETECTOR_LOW_SHARE):
        """Clock edges from a dark gate, then each pixel's detector delay from a photon just before its opening.

        The dark gate also gives the time at which each detector output has fallen to low_share
        of the supply after arming.
        """
        print(f"{label}: dark gate for the clock edges", flush=True)
        self.schedule({})
        self.run(gates=1, stop=self.dark_stop)
        self.check_presets()
        trigger = self.trigger_edge()
        opening, closing = self.clock_edges()
        armed = None
        if armed_level is not None:
            armed = [self.edge(probes(pixel)["anode"], "fall", after=trigger, level=armed_level) for pixel in PIXELS]
        low = [self.edge(probes(pixel, self.extracted)["det"], "fall", after=trigger, level=low_share * self.supply)
               for pixel in PIXELS]

        print(f"{label}: photons just before the clock opening for the detector delay", flush=True)
        probe = {(pixel, 0): opening[pixel] - DELAY_PROBE_LEAD for pixel in PIXELS}
        self.schedule(probe)
        self.run(gates=1, stop=max(opening) + DELAY_PROBE_STOP)
        return Window(trigger, opening, closing, self.detector_delays(probe), armed, low)

    def edge_reads(self, times, pin, clocks):
        """Light pixel k at times[k] in one gate; true where its flip-flop on that pin stored a 1.

        The flip-flop's own output is read, ahead of the pin's buffers, once the master and
        the slave of every pixel's flip-flop on that pin stand within 10% of a rail. The run
        stops EDGE_SETTLE after the last clock edge, and runs again to the read-out time when a
        photon within a picosecond or so of a capture point has left a master undecided.
        """
        flop = "close" if pin == "q_close" else "open"
        self.schedule({(pixel, 0): time for pixel, time in zip(PIXELS, times)})
        self.settled_run(max(clocks) + EDGE_SETTLE, (flop,))
        return [stored[flop == "close"] for stored in self.stored_reads()]

    def settled_run(self, stop, flops):
        """One gate to stop, run again to the read-out time if a flip-flop of those named is undecided there."""
        self.run(gates=1, stop=stop)
        if all(self.latches_settled(flop) for flop in flops):
            return
        print(f"flip-flops unsettled at {stop * 1e9:.2f} ns, run to the read-out time", flush=True)
        self.run(gates=1, stop=self.trigger_time(0) + READ_AFTER_TRIGGER)
        for flop in flops:
            if not self.latches_settled(flop):
                raise measure.MeasurementError(f"a {flop} flip-flop has not settled by the read-out time")

    def check_presets(self):
        """Fail unless the last run, a dark gate, left every slave where slave_presets starts it."""
        for pixel in PIXELS:
            for edge in ("open", "close"):
                level = self.wave(probes(pixel, self.extracted)[f"slave_{edge}"])[-1] / self.supply
                if level < 0.9:
                    raise measure.MeasurementError(f"pixel {pixel}: a dark gate leaves the {edge} slave at "
                                                   f"{level:.2f} of the supply, where its preset starts it high")

    def latches_settled(self, flop):
        """True where the master and the slave of every pixel's flip-flop on one edge end within 10% of a rail."""
        levels = [self.wave(probes(pixel, self.extracted)[f"{node}_{flop}"])[-1] / self.supply
                  for pixel in PIXELS for node in ("master", "slave")]
        return measure.settled(levels)

    def stored_reads(self):
        """Both flip-flops of every pixel at the end of the last run, read at their own outputs."""
        return [tuple(self.wave(probes(pixel, self.extracted)[name])[-1] > self.supply / 2
                      for name in ("q_open_int", "q_close_int")) for pixel in PIXELS]

    def collection_window(self, label, window, opening_offset=OPENING_OFFSET, closing_offset=CLOSING_OFFSET):
        """Both edges of every pixel's collection window, found with photons in this run.

        Photons spread over SHARED_SPAN about each pixel's clock edge less its detector delay, plus
        the offset given for that edge, place the pixels' common offset first, and each pixel's
        own search starts from there. Returns the edges with the number of transients that they took.
        """
        counted = [0]

        def probe(pin, clocks):
            def reads(times):
                counted[0] += 1
                return self.edge_reads(times, pin, clocks)
            return reads

        found = []
        for pin, clocks, offset in (("q_open", window.opening, opening_offset),
                                    ("q_close", window.closing, closing_offset)):
            estimates = [clock - delay for clock, delay in zip(clocks, window.delays)]
            offset, _, seen = edges.shared_offset(probe(pin, clocks), estimates, offset, SHARED_SPAN)
            estimates = [estimate + offset for estimate in estimates]
            found.append(edges.middles(edges.search(probe(pin, clocks), estimates, EDGE_STEP, EDGE_RESOLUTION,
                                                    seen=seen)))
        print(f"{label}: collection window found in {counted[0]} transients", flush=True)
        return Collection(window.trigger, found[0], found[1], window.opening, window.closing, counted[0])

    def reads(self, gate):
        """Flip-flop pair of every pixel, read before the next gate opens."""
        instant = self.trigger_time(gate) + READ_AFTER_TRIGGER
        return [(self.level(probes(pixel)["q_open"], instant), self.level(probes(pixel)["q_close"], instant))
                for pixel in PIXELS]

    def lift_margin(self):
        """Sustained-avalanche anode less the skewed inverter's threshold, from operating points of the replicas."""
        def detector_high(anode):
            self.session.checked(f"alter vthreshold dc={anode:.6f}")
            self.session.checked("op")
            return self.session.vector("v(threshold_det)")[0] > self.supply / 2

        low, high = 0.0, 0.8 * self.supply
        if detector_high(low) or not detector_high(high):
            raise measure.MeasurementError("the skewed inverter does not switch between 0 V and 80% of supply")
        while high - low > 0.5e-3:
            middle = (low + high) / 2
            low, high = (low, middle) if detector_high(middle) else (middle, high)
        threshold = (low + high) / 2
        lift = self.session.vector("v(lift_anode)")[0]
        return lift - threshold, lift, threshold

    def close(self):
        self.session.close()


def corner_from_environment():
    """The sign-off corner of a command bench run."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "supply": float(os.environ["SIGNOFF_VDD"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
            "vex": float(os.environ["SIGNOFF_VEX"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "workdir": os.environ["SIGNOFF_DIR"],
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


def report(name, value):
    """Print a figure the way signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"error: {message}", flush=True)
    raise SystemExit(1)


def run_bench(main):
    """Run a bench script, turning a failed simulation or measurement into a non-zero exit."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        fail(str(error))


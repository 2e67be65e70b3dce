#!/usr/bin/env python3
"""Collection-window skew of the drawn column core"""

import math
import os
import sys
import time
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from humgate.column import (PIXELS, Column, corner_from_environment, probes, report, run_bench,  # noqa: E402
                            slave_presets)
from humgate.measure import MeasurementError, spread  # noqa: E402

SPAD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "spad.spice")

# The dark gate and the delay probe end once the closing flip-flops have settled.
GATE_STOP = 4.6e-9

# Spreads over the pixels in seconds, the larger of the two, and each pixel's width
Skew = namedtuple("Skew", "worst opening closing widths")

DRIVE = """\
* supplies
vsupply vdd 0 {vdd}
vexcess cathode_source 0 {vex}
rexcess cathode_source cathode 10
cexcess cathode 0 100p

* two-inverter driver
.subckt edge_driver in out vdd vss wn=2 wp=4
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends edge_driver

* release the quench, then turn on the bias
vquench quench_source 0 pwl(0 0 0.1n 0 0.2n {vdd})
rquench quench_source quench_in 200
xquench_driver quench_in quench_b vdd 0 edge_driver wn=4 wp=12
vbias bias_source 0 pwl(0 0 0.4n 0 0.5n {vdd})
rbias bias_source bias_in 200
xbias_driver bias_in bias vdd 0 edge_driver wn=6 wp=24

* open and close the window 600 ps apart
* The opening source edge comes 2.6 ns after the bias source edge. Every detector output is
* then low over half a nanosecond before the opening clock at the slow corners, as in the column.
vopen open_source 0 pwl(0 0 3n 0 3.1n {vdd})
ropen open_source open_in 200
xopen_driver open_in win_open vdd 0 edge_driver
vclose close_source 0 pwl(0 0 3.6n 0 3.7n {vdd})
rclose close_source close_in 200
xclose_driver close_in win_close vdd 0 edge_driver
"""

PINS = ("win_open win_close quench_b bias " + " ".join(f"anode{pixel}" for pixel in PIXELS)
        + " " + " ".join(f"q_open{pixel}" for pixel in PIXELS)
        + " " + " ".join(f"q_close{pixel}" for pixel in PIXELS))


def window_skew(opening, closing):
    """Spread of the opening and of the closing edges over the pixels, and each pixel's width."""
    opening, closing = list(opening), list(closing)
    if not opening or len(opening) != len(closing):
        raise MeasurementError(f"{len(opening)} opening and {len(closing)} closing edges do not pair up")
    for edge in opening + closing:
        if isinstance(edge, bool) or not isinstance(edge, (int, float)) or not math.isfinite(edge):
            raise MeasurementError(f"edge {edge!r} is not a time")
    widths = [close - open_ for open_, close in zip(opening, closing)]
    for pixel, width in enumerate(widths):
        if width <= 0:
            raise MeasurementError(f"pixel {pixel} closes {-width:g} s before it opens")
    return Skew(max(spread(opening), spread(closing)), spread(opening), spread(closing), widths)


class Core(Column):
    """The drawn core alone, driven by edge drivers in place of the timing blocks.

    The core sits in a wrapper named xdut, so its inner nets carry the names that the column's
    probes use. The quench driver's input stands in for the trigger pin as the timing reference.
    """

    def _write(self, header, netlist, replicas):
        if replicas:
            raise MeasurementError("the core bench has no lift replicas")
        self.deck = os.path.join(self.workdir, "core.sp")
        lines = ["column core collection window", f".include {header}", f".include {netlist}",
                 f".include {SPAD}", "", DRIVE]

        # wrap the core
        lines += [f".subckt core_bench {PINS} vdd vss",
                  f"xcore {PINS} vdd vss column_core",
                  ".ends core_bench",
                  f"xdut {PINS} vdd 0 core_bench", ""]

        # hang a SPAD with its own photon source on every anode
        for pixel in PIXELS:
            lines.append(f"xspad{pixel} anode{pixel} cathode photon{pixel} spad")
            lines.append(f".param photon{pixel}_0={self.trigger_time(0) + 10e-9:g} lit{pixel}_0=0")
            lines.append(self._photon_source(pixel))

        # load the outputs
        for pixel in PIXELS:
            lines.append(f"cq_open{pixel} q_open{pixel} 0 20f")
            lines.append(f"cq_close{pixel} q_close{pixel} 0 20f")

        saved = ["v(quench_in)"]
        for pixel in PIXELS:
            nets = probes(pixel, self.extracted)
            saved += [nets[name] for name in ("det", "open", "close", "q_open", "q_close", "q_open_int",
                                              "q_close_int", "master_open", "slave_open", "master_close",
                                              "slave_close")]
        lines += slave_presets(self.extracted)
        lines += ["", ".save " + " ".join(saved), ".end", ""]
        with open(self.deck, "w") as handle:
            handle.write("\n".join(lines))

    def trigger_edge(self, gate=0):
        return self.edge("v(quench_in)")

    def run(self, gates=None, stop=None):
        super().run(gates, GATE_STOP if stop is None else stop)


def main():
    started = time.monotonic()
    corner = corner_from_environment()
    core = Core(corner["workdir"], corner["header"], corner["netlist"])
    core.dark_stop = GATE_STOP
    source = "extracted layout" if core.extracted else "schematic"
    print(f"core: column core from its {source} at {corner['name']}", flush=True)
    core.set_conditions(corner["supply"], corner["temperature"])

    # find the clock edges, the detector delays and both window edges
    window = core.locate_window("core")
    collection = core.collection_window("core", window)
    transients = core.transients

    # report the collection window and the clock pins
    skew = window_skew(collection.opening, collection.closing)
    clocks = window_skew(collection.clock_opening, collection.clock_closing)
    for pixel in PIXELS:
        print(f"core: pixel {pixel} opens {(collection.opening[pixel] - collection.trigger) * 1e12:.1f} ps "
              f"and closes {(collection.closing[pixel] - collection.trigger) * 1e12:.1f} ps after the quench edge, "
              f"{(collection.clock_opening[pixel] - collection.opening[pixel]) * 1e12:.1f} and "
              f"{(collection.clock_closing[pixel] - collection.closing[pixel]) * 1e12:.1f} ps ahead of its clocks, "
              f"detector delay {window.delays[pixel] * 1e12:.1f} ps", flush=True)
    report("skew_ps", skew.worst * 1e12)
    report("skew_open_ps", skew.opening * 1e12)
    report("skew_close_ps", skew.closing * 1e12)
    report("clock_skew_ps", clocks.worst * 1e12)
    report("det_low_margin_ns", min(clock - low for clock, low in zip(window.opening, window.detector_low)) * 1e9)
    for width in skew.widths:
        report("width_ps", width * 1e12)
    report("transients", transients)
    print(f"core: {transients} transients in {time.monotonic() - started:.1f} s", flush=True)
    core.close()


if __name__ == "__main__":
    run_bench(main)

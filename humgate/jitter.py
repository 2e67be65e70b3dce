"""Window-edge jitter estimate"""

# ngspice has no periodic noise analysis and its devices are silent in transient, so the
# jitter of each timed edge is estimated from .noise at frozen operating points. Every
# ramp is held at its reader's switching point by a bench source, and two noise runs are
# made there:
#
#   charge noise   S_i(f), the current noise into the held ramp, integrated over the ramp
#                  time T as the charge error  sigma_Q^2 = int S_i(f) (T sinc(f T))^2 df,
#                  so the crossing moves by  sigma_t = sigma_Q / I  (I, the ramp current)
#   reader noise   the reader's output noise over its gain at the switching point, a voltage
#                  at the ramp, so  sigma_t = sigma_v / slew
#
# Stages add in quadrature. The opening edge carries the lead_delay ramp alone, the closing edge
# the lead_delay ramp and both window ramps, and the width only the window ramps, because the
# lead is common to both edges. Unstarved buffers, the clock trees and the flip-flop
# clocks switch in tens of ps with full drive, and are left out.

import math
import os
from collections import namedtuple

from .measure import crossing, value_at
from .ngspice import Session, SimulationError, user_init_lines

FREQUENCY_LOW = 1e3
FREQUENCY_HIGH = 100e9
POINTS_PER_DECADE = 20
SWEEP_STEP = 2e-3
TRIGGER_AT = 1e-9
HOLD_OPEN = 1e12
HOLD_SHORT = 1e-3

# Each stage: its ramp, the reader output, and the hold settings of its operating point.
# A value of None leaves a hold open. "supply" and "ground" follow the corner's rails.
Stage = namedtuple("Stage", "name ramp reader holds")
STAGES = (
    Stage("lead", "xlead.ramp", "xlead.done", {"lead": "switching", "running": "supply"}),
    Stage("window_first", "xwin.ramp1", "xwin.edge1", {"first": "switching", "second": "supply"}),
    Stage("window_second", "xwin.ramp2", "win_close", {"first": "ground", "second": "switching"}),
)
HOLD_NODES = {"lead": "xlead.ramp", "running": "xlead.running", "first": "xwin.ramp1", "second": "xwin.ramp2"}

Estimate = namedtuple("Estimate", "stages opening closing width")


def charge_jitter(frequency, current_density, ramp_time, ramp_current):
    """Crossing-time error from a ramp current's noise density (A/rtHz) integrated over ramp_time."""
    if len(frequency) != len(current_density) or len(frequency) < 2:
        raise ValueError("noise spectrum needs matching frequency and density vectors")
    if ramp_time <= 0 or ramp_current <= 0:
        raise ValueError("ramp time and current must be positive")
    variance = 0.0
    for index in range(1, len(frequency)):
        pieces = []
        for point in (index - 1, index):
            window = ramp_time * _sinc(frequency[point] * ramp_time)
            pieces.append(current_density[point] ** 2 * window ** 2)
        variance += (pieces[0] + pieces[1]) / 2 * (frequency[index] - frequency[index - 1])
    return math.sqrt(variance) / ramp_current


def reader_jitter(frequency, output_density, gain, slew):
    """Crossing-time error from a reader's output noise, referred to its input over its gain."""
    if len(frequency) != len(output_density) or len(frequency) < 2:
        raise ValueError("noise spectrum needs matching frequency and density vectors")
    if gain == 0 or slew == 0:
        raise ValueError("reader gain and ramp slew must be nonzero")
    variance = sum((output_density[index - 1] ** 2 + output_density[index] ** 2) / 2
                   * (frequency[index] - frequency[index - 1]) for index in range(1, len(frequency)))
    return math.sqrt(variance) / abs(gain) / abs(slew)


def quadrature(values):
    return math.sqrt(sum(value ** 2 for value in values))


def _sinc(x):
    return 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)


def deck_text(header, netlist):
    """Lead delay, trim bias and window delay as in the column, with a hold source on every ramp."""
    lines = ["humgate edge jitter", f".include {header}", f".include {netlist}",
             ".param code=16 trigger_level=0",
             ".param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}",
             ".param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}",
             ".param bit4={floor(code/16)}",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             "iref vdd iref 5u",
             "rref vdd iref 10meg"]

    # trim bits through 1 kohm
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_in 0 {{vdd*bit{bit}}}", f"rtrim{bit} trim{bit}_in trim{bit} 1k"]

    # trigger through 200 ohm, a 100 ps edge for the transient, a level for the operating points
    lines += [f"vtrigger trigger_in 0 dc {{vdd*trigger_level}} pwl(0 0 {TRIGGER_AT:g} 0 {TRIGGER_AT + 100e-12:g} {{vdd}})",
              "rtrigger trigger_in trigger 200",
              "ctrigger trigger vss 8f",
              "xtrim iref trim0 trim1 trim2 trim3 trim4 nbias pbias vdd vss trim_bias",
              "xlead trigger iref win_open vdd vss lead_delay",
              "xwin win_open win_close nbias pbias vdd vss window_delay",
              "copen win_open vss 22f",
              "cclose win_close vss 33f"]

    # hold sources, open unless a stage closes them
    for name, node in HOLD_NODES.items():
        lines += [f".param hold_{name}=0 resistance_{name}={HOLD_OPEN:g}",
                  f"vhold_{name} hold_{name} 0 dc {{hold_{name}}} ac 1",
                  f"rhold_{name} hold_{name} sense_{name} {{resistance_{name}}}",
                  f"vsense_{name} sense_{name} {node} 0",
                  f"hsense_{name} current_{name} 0 vsense_{name} 1"]

    lines += [".end", ""]
    return "\n".join(lines)


class JitterBench:
    """One ngspice session on the timing blocks, at a corner's supply and temperature."""

    def __init__(self, workdir, header, netlist, session=None):
        self.deck = os.path.join(workdir, "jitter.sp")
        with open(self.deck, "w") as handle:
            handle.write(deck_text(header, netlist))
        self.session = session or Session(os.path.join(workdir, "jitter.log"), user_init_lines())
        self.session.load(self.deck)
        self.supply = None
        self.temperature = None

    def _set(self, **values):
        self.session.alter(**values)
        self.session.set_temperature(self.temperature)

    def _release(self):
        values = {"trigger_level": 0}
        for name in HOLD_NODES:
            values[f"hold_{name}"] = 0
            values[f"resistance_{name}"] = HOLD_OPEN
        return values

    def ramp_timing(self, stage, switching):
        """Ramp time and slew at the switching point, from one free-running gate."""
        self._set(**self._release())
        self.session.checked(f"tran 2p {TRIGGER_AT + 6e-9:g} 0 10p")
        time = self.session.vector("time")
        ramp = self.session.vector(f"v({stage.ramp})")
        idle = value_at(time, ramp, TRIGGER_AT)
        start = crossing(time, ramp, idle - 0.02 * self.supply, "fall", after=TRIGGER_AT)
        cross = crossing(time, ramp, switching, "fall", after=start)
        before = crossing(time, ramp, switching + 0.05 * self.supply, "fall", after=start)
        after = crossing(time, ramp, switching - 0.05 * self.supply, "fall", after=start)
        return cross - start, 0.1 * self.supply / (after - before)

    def _hold(self, stage, switching):
        values = self._release()
        values["trigger_level"] = 1
        for name, setting in stage.holds.items():
            level = {"switching": switching, "supply": self.supply, "ground": 0.0}[setting]
            values[f"hold_{name}"] = level
            values[f"resistance_{name}"] = HOLD_SHORT
        return values

    def switching_point(self, stage):
        """Ramp voltage at which the reader output crosses half supply, and the reader's gain there."""
        held = next(name for name, setting in stage.holds.items() if setting == "switching")
        self._set(**self._hold(stage, 0.0))
        self.session.checked(f"dc vhold_{held} 0 {self.supply:g} {SWEEP_STEP:g}")
        sweep = self.session.vector(f"v(hold_{held})")
        reader = self.session.vector(f"v({stage.reader})")
        switching = crossing(sweep, reader, self.supply / 2, "fall")
        below = crossing(sweep, reader, 0.6 * self.supply, "fall")
        above = crossing(sweep, reader, 0.4 * self.supply, "fall")
        return switching, -0.2 * self.supply / (above - below)

    def stage_jitter(self, stage):
        switching, gain = self.switching_point(stage)
        ramp_time, slew = self.ramp_timing(stage, switching)
        held = next(name for name, setting in stage.holds.items() if setting == "switching")
        self._set(**self._hold(stage, switching))

        self.session.checked("op")
        ramp_current = abs(self.session.vector(f"i(vsense_{held})")[0])

        span = f"dec {POINTS_PER_DECADE} {FREQUENCY_LOW:g} {FREQUENCY_HIGH:g}"
        frequency, density = self._spectrum(f"v(current_{held}) vhold_{held} {span}")
        charge = charge_jitter(frequency, density, ramp_time, ramp_current)

        frequency, density = self._spectrum(f"v({stage.reader}) vhold_{held} {span}")
        reader = reader_jitter(frequency, density, gain, slew)

        return {"charge": charge, "reader": reader, "switching": switching, "gain": gain,
                "ramp_time": ramp_time, "slew": slew, "current": ramp_current}

    def _spectrum(self, arguments):
        # drop older plots, so the spectrum is always noise1
        self.session.checked("destroy all")
        self.session.checked(f"noise {arguments}")
        frequency = self.session.vector("noise1.frequency")
        density = self.session.vector("noise1.onoise_spectrum")
        if any(math.isnan(value) for value in density):
            raise SimulationError("noise spectrum holds nan")
        return frequency, density

    def estimate(self, supply, temperature, code):
        """Jitter of every stage and of both window edges, in seconds rms."""
        self.supply = supply
        self.temperature = temperature
        self._set(vdd=supply, code=code)
        stages = {stage.name: self.stage_jitter(stage) for stage in STAGES}
        totals = {name: quadrature([figures["charge"], figures["reader"]]) for name, figures in stages.items()}
        opening = totals["lead"]
        closing = quadrature([totals["lead"], totals["window_first"], totals["window_second"]])
        width = quadrature([totals["window_first"], totals["window_second"]])
        return Estimate(stages, opening, closing, width)

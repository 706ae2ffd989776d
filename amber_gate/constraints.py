# Setup and hold search

import math
from dataclasses import dataclass

import numpy as np

from . import crossing, kit
from .methods import (NS, RAIL_MARGIN, SETTLE_NS, CHOSEN, Edge, MeasureFailure, Stimulus,
                      expect_level, node, ramp, simulate, tail)

# Allowed push-out of the output edge against its arrival with relaxed data
DEGRADE = 0.10

# Bisection ends when the bracket is this narrow (ns); the step count follows from it
RESOLUTION_NS = 1e-4

# Half width of the first bracket around a guess from the table (ns)
GUESS_HALF_WIDTH_NS = 0.01

# Extra bracket room beyond the two ramps, by corner (ns)
MARGIN_NS = {"tt": 1.0, "ff": 0.8, "ss": 2.0}


class BracketError(Exception):
    pass


def steps_for(low, high):
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION_NS)))


def search(passes, low, high, ends_checked=False):
    """Smallest passing offset between a failing low end and a passing high end."""
    if not high > low:
        raise BracketError(f"bracket [{low:.4g}, {high:.4g}] is empty")
    if not ends_checked:
        if not passes(high):
            raise BracketError(f"offset {high:.4g} ns should pass and does not")
        if passes(low):
            raise BracketError(f"offset {low:.4g} ns should fail and passes")
    for _ in range(steps_for(low, high)):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# Pass rules

def pushout_passes(delay, relaxed, final_share, final_level):
    """Output edge no later than DEGRADE after its relaxed arrival, and settled at its new level."""
    if not relaxed > 0:
        raise MeasureFailure(f"relaxed delay {relaxed:.4g} ns is not positive")
    if delay is None:
        return False
    if abs(final_share - final_level) > RAIL_MARGIN:
        return False
    return delay <= relaxed * (1 + DEGRADE)


def hold_still_passes(shares, level):
    """Output stays within RAIL_MARGIN of its held rail through the whole window."""
    shares = np.asarray(shares, dtype=float)
    if shares.size == 0:
        raise MeasureFailure("hold-still rule got an empty window")
    return bool(np.max(np.abs(shares - level)) <= RAIL_MARGIN)


# Latch stimuli

@dataclass(frozen=True)
class Point:
    arc: object
    direction: str
    related_slew: float
    data_slew: float


def latch_stimulus(cell, corner, point, offset, load):
    """Data edge and closing enable edge; offset is setup (clock minus data) or hold (data minus clock)."""
    header = kit.kit_header()
    settle = SETTLE_NS[corner.name]
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    new = 1 if point.direction == "rise" else 0
    data_width = ramp(point.data_slew, header)
    clock_width = ramp(point.related_slew, header)
    # Take the sign of the offset from the recipe: setup is clock minus data, hold the reverse
    signs = {"latch_setup": 1, "latch_hold": -1}
    if point.arc.recipe not in signs:
        raise MeasureFailure(f"no latch constraint stimulus for recipe {point.arc.recipe!r}")
    gap = signs[point.arc.recipe] * offset

    # Place the earlier ramp start one settling time after zero
    data_at = settle + max(data_width / 2, clock_width / 2 - gap)
    clock_at = data_at + gap
    initial = {pin: 0 for pin in cell.inputs}
    initial[data] = 1 - new
    initial[enable] = 1
    edges = [Edge(data, new, data_at, point.data_slew),
             Edge(enable, 0, clock_at, point.related_slew)]
    stop = max(data_at + data_width / 2, clock_at + clock_width / 2) + tail(corner, load) + settle
    return Stimulus(initial, edges, edges[0], point.arc.pin, 1 - new, new, stop,
                    notes={"start": settle})


def bracket(corner, point):
    header = kit.kit_header()
    widths = 0.5 * (ramp(point.data_slew, header) + ramp(point.related_slew, header))
    margin = MARGIN_NS[corner.name]
    return -(widths + margin), widths + 2 * margin


class LatchSearch:
    """Bisection for one latch constraint point in a loaded session."""

    def __init__(self, session, cell, corner, point, load, method=CHOSEN):
        self.session, self.cell, self.corner = session, cell, corner
        self.point, self.load, self.method = point, load, method
        self.relaxed = None
        self.runs = 0

    def run(self, offset):
        stimulus = latch_stimulus(self.cell, self.corner, self.point, offset, self.load)
        plot = simulate(self.session, self.cell, self.corner, stimulus,
                        {out: self.load for out in self.cell.outputs}, self.method)
        self.runs += 1
        expect_level(plot, self.cell.outputs[0], stimulus.notes["start"], stimulus.before,
                     self.corner.vdd,
                     "before the first edge")
        return stimulus, plot

    def arrival(self, offset):
        """Data-to-output delay (ns) of the captured edge, or None, and the final level."""
        stimulus, plot = self.run(offset)
        output = self.cell.outputs[0]
        vdd = self.corner.vdd
        time = plot.scale
        value = plot.vector(f"v({node(output)})")
        header = kit.kit_header()
        share = header.delay_rise / 100 if stimulus.after else header.delay_fall / 100
        data_edge = stimulus.edges[0]
        start = (data_edge.at - ramp(data_edge.slew, header) / 2) * NS
        direction = "rise" if stimulus.after else "fall"
        delay = None
        if len(crossing.intervals(time, value, share * vdd, direction, start)):
            found = crossing.METHODS[self.method.crossing](time, value, share * vdd,
                                                          direction, start)
            delay = found / NS - data_edge.at
        return stimulus, delay, float(value[-1]) / vdd

    def passes(self, offset):
        rule = self.point.arc.rule
        if rule == "hold_still":
            stimulus, plot = self.run(offset)
            value = plot.vector(f"v({node(self.cell.outputs[0])})")
            window = plot.scale >= stimulus.notes["start"] * NS
            return hold_still_passes(value[window] / self.corner.vdd, stimulus.before)
        if rule == "pushout":
            if self.relaxed is None:
                raise MeasureFailure("pushout rule needs the relaxed arrival first")
            stimulus, delay, final = self.arrival(offset)
            return pushout_passes(delay, self.relaxed, final, stimulus.after)
        raise MeasureFailure(f"unknown pass rule {rule!r}")

    def find(self, guess=None):
        low, high = bracket(self.corner, self.point)

        # Time the output with data far ahead of the clock
        if self.point.arc.rule == "pushout":
            stimulus, delay, final = self.arrival(high)
            if delay is None or abs(final - stimulus.after) > RAIL_MARGIN:
                raise BracketError(f"relaxed run at offset {high:.4g} ns does not capture")
            self.relaxed = delay

        # Try a narrow bracket around the guess, and the full one if it does not hold
        if guess is not None:
            near_low, near_high = guess - GUESS_HALF_WIDTH_NS, guess + GUESS_HALF_WIDTH_NS
            if low < near_low and near_high < high:
                if self.passes(near_high) and not self.passes(near_low):
                    return search(self.passes, near_low, near_high, ends_checked=True)
        return search(self.passes, low, high)

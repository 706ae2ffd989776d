# Setup and hold search

import math
from dataclasses import dataclass

import numpy as np

from . import crossing, kit
from .methods import (NS, RAIL_MARGIN, SETTLE_NS, SETUP_SLEW_NS, CHOSEN, Edge, MeasureFailure,
                      Stimulus, expect_level, node, ramp, simulate, tail, write_state)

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


def steps_for(low, high, resolution=RESOLUTION_NS):
    return max(1, math.ceil(math.log2((high - low) / resolution)))


def search(passes, low, high, ends_checked=False, resolution=RESOLUTION_NS):
    """Smallest passing offset between a failing low end and a passing high end, to within
    the resolution."""
    if not high > low:
        raise BracketError(f"bracket [{low:.4g}, {high:.4g}] is empty")
    if not ends_checked:
        if not passes(high):
            raise BracketError(f"offset {high:.4g} ns should pass and does not")
        if passes(low):
            raise BracketError(f"offset {low:.4g} ns should fail and passes")
    for _ in range(steps_for(low, high, resolution)):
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


def pulse_figure(time_ns, shares, edge_at, start_at, fall_at, relaxed, find, middle):
    """How far a clock gate's output misses a whole, on-time pulse: the larger of its push-out
    beyond DEGRADE of the relaxed delay (as a share of that delay), its shortfall from the
    rail while the clock is high, and its distance from the low rail at the end, each less
    its margin. Zero or less passes; None when the output never rises through the delay
    threshold between the start of the clock's rising ramp (start_at) and the start of its
    falling ramp (fall_at). find(time, value, level, start) gives the rising crossing, and
    middle is the delay threshold as a share of the swing."""
    time_ns = np.asarray(time_ns, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if shares.size < 2 or shares.size != time_ns.size or not np.all(np.isfinite(shares)):
        raise MeasureFailure("pulse rule got an empty, uneven or non-finite waveform")
    if not relaxed > 0:
        raise MeasureFailure(f"relaxed delay {relaxed:.4g} ns is not positive")
    if not start_at <= edge_at < fall_at:
        raise MeasureFailure(f"clock edge at {edge_at:.4g} ns does not lie between "
                             f"{start_at:.4g} ns and {fall_at:.4g} ns")
    if not 0 < middle < 1:
        raise MeasureFailure(f"delay threshold {middle!r} is not a share of the swing")
    if not len(crossing.intervals(time_ns, shares, middle, "rise", start_at)):
        return None
    crossed = find(time_ns, shares, middle, start_at)
    if crossed > fall_at:
        return None
    pushout = (crossed - edge_at) / relaxed - (1 + DEGRADE)

    # Take the lowest level after the output's first peak above its high margin. The rising
    # edge itself passes the margin, so a figure taken from there would sit at zero for
    # every whole pulse; the edge is monotonic up to the peak, so the verdict is the same.
    high = shares[(time_ns >= crossed) & (time_ns <= fall_at)]
    reached = np.flatnonzero(high >= 1 - RAIL_MARGIN)
    if not reached.size:
        lowest = float(np.max(high))
    else:
        after = high[reached[0]:]
        falls = np.flatnonzero(np.diff(after) < 0)
        lowest = float(np.min(after[falls[0]:])) if falls.size else float(after[-1])
    shortfall = (1 - lowest) - RAIL_MARGIN
    tail_level = float(shares[-1]) - RAIL_MARGIN
    return max(pushout, shortfall, tail_level)


def pulse_passes(time_ns, shares, edge_at, start_at, fall_at, relaxed, find, middle):
    figure = pulse_figure(time_ns, shares, edge_at, start_at, fall_at, relaxed, find, middle)
    return figure is not None and figure <= 0


def hold_still_passes(shares, level):
    """Output stays within RAIL_MARGIN of its held rail through the whole window."""
    shares = np.asarray(shares, dtype=float)
    if shares.size == 0:
        raise MeasureFailure("hold-still rule got an empty window")
    return bool(np.max(np.abs(shares - level)) <= RAIL_MARGIN)


# Constraint points and stimuli

@dataclass(frozen=True)
class Point:
    arc: object
    direction: str
    related_slew: float
    data_slew: float


def placed(point, recipes, offset, settle, base):
    """Data and clock edge centres and the end of the later ramp (ns), for an offset that is
    setup (clock minus data, the first recipe) or hold (data minus clock, the second), with
    the earlier ramp from base."""
    header = kit.kit_header()
    if point.arc.recipe not in recipes:
        raise MeasureFailure(f"no constraint stimulus for recipe {point.arc.recipe!r}")
    gap = offset if point.arc.recipe == recipes[0] else -offset
    data_width = ramp(point.data_slew, header)
    clock_width = ramp(point.related_slew, header)
    data_at = base + max(data_width / 2, clock_width / 2 - gap)
    clock_at = data_at + gap
    return data_at, clock_at, max(data_at + data_width / 2, clock_at + clock_width / 2)


def latch_stimulus(cell, corner, point, offset, load):
    """Data edge and closing enable edge."""
    settle = SETTLE_NS[corner.name]
    data = cell.latch["data_in"]
    enable, transparent = cell.latch_enable()
    new = 1 if point.direction == "rise" else 0
    data_at, clock_at, last = placed(point, ("latch_setup", "latch_hold"), offset, settle,
                                     settle)
    initial = {pin: 0 for pin in cell.inputs}
    initial[data] = 1 - new
    initial[enable] = transparent
    edges = [Edge(data, new, data_at, point.data_slew),
             Edge(enable, 1 - transparent, clock_at, point.related_slew)]
    stop = last + tail(corner, load) + settle
    return Stimulus(initial, edges, edges[0], point.arc.pin, 1 - new, new, stop,
                    notes={"start": settle, "from": edges[0]})


@dataclass(frozen=True)
class Case:
    """Side levels, stored bit and pass rule of one flop constraint measurement."""
    side: tuple
    stored: int
    rule: str
    expected: int

    def side_levels(self):
        return dict(self.side)


def flop_case(cell, arc, direction, side):
    """Stored bit and rule for one side assignment: where the captured bit differs from a
    stored bit, Q must move (pushout); where it can only equal it, Q must keep still."""
    new = 1 if direction == "rise" else 0
    first = {**side, arc.pin: 1 - new}
    second = {**side, arc.pin: new}
    found = []
    for stored in (0, 1):
        before, after = cell.next_state(first, stored), cell.next_state(second, stored)
        expected, other = (after, before) if arc.recipe == "flop_setup" else (before, after)
        if expected == other:
            continue
        rule = "pushout" if expected != stored else "hold_still"
        found.append(Case(tuple(sorted(side.items())), stored, rule, expected))
    found.sort(key=lambda case: case.rule != "pushout")
    if not found:
        raise MeasureFailure(f"{cell.short} {arc.pin} {direction} with {side} does not change "
                             f"what the clock captures")
    return found[0]


def flop_stimulus(cell, corner, point, case, offset, load):
    """Write the stored bit with one clock pulse, set the side levels, then the constrained
    edge and the timed clock edge."""
    settle = SETTLE_NS[corner.name]
    clock = cell.ff["clocked_on"]
    pin = point.arc.pin
    new = 1 if point.direction == "rise" else 0
    first = {**case.side_levels(), pin: 1 - new}
    write = write_state(cell, first, case.stored)
    data_at, clock_at, last = placed(point, ("flop_setup", "flop_hold"), offset, settle,
                                     4 * settle)

    # Clock the stored bit in, then move the side pins
    initial = {name: 0 for name in cell.inputs}
    initial.update(write)
    initial[clock] = 0
    timed = Edge(clock, 1, clock_at, point.related_slew)
    edges = [Edge(pin, new, data_at, point.data_slew), timed,
             Edge(clock, 1, settle, SETUP_SLEW_NS), Edge(clock, 0, 2 * settle, SETUP_SLEW_NS)]
    edges += [Edge(name, level, 2.5 * settle, SETUP_SLEW_NS)
              for name, level in first.items() if write[name] != level]
    stop = last + tail(corner, load) + settle
    return Stimulus(initial, edges, timed, cell.outputs[0], case.stored, case.expected, stop,
                    notes={"start": 3 * settle, "from": timed})


def gate_case(cell, arc, direction):
    """Pass rule of one clock-gate table: where the latched enable passes the clock pulse,
    the output must give a whole, on-time pulse; where it blocks it, no pulse at all."""
    new = 1 if direction == "rise" else 0
    side = arc.side_levels()
    stored = cell.gate_enabled({**side, arc.pin: 1 - new})
    after = cell.gate_enabled({**side, arc.pin: new})
    if stored == after:
        raise MeasureFailure(f"{cell.short} {arc.pin} {direction} with {side} does not change "
                             f"the enable")
    captured = after if arc.recipe == "gate_setup" else stored
    return Case(tuple(sorted(side.items())), stored, "pulse" if captured else "hold_still",
                captured)


def gate_stimulus(cell, corner, point, case, offset, load):
    """Enable edge and a clock pulse whose rising edge is timed; the clock stays high one
    tail and two settling times after its rising ramp, so a passed pulse reaches its rail."""
    settle = SETTLE_NS[corner.name]
    header = kit.kit_header()
    clock = cell.clock_gate["clock"]
    pin = point.arc.pin
    new = 1 if point.direction == "rise" else 0
    data_at, clock_at, last = placed(point, ("gate_setup", "gate_hold"), offset, settle,
                                     settle)
    width = ramp(point.related_slew, header)
    fall_start = clock_at + width / 2 + 2 * settle + tail(corner, load)
    initial = {name: 0 for name in cell.inputs}
    initial.update(case.side_levels())
    initial[pin] = 1 - new
    initial[clock] = 0
    timed = Edge(clock, 1, clock_at, point.related_slew)
    edges = [Edge(pin, new, data_at, point.data_slew), timed,
             Edge(clock, 0, fall_start + width / 2, point.related_slew)]
    stop = max(last, fall_start + width) + tail(corner, load) + settle
    return Stimulus(initial, edges, timed, cell.outputs[0], 0, 1,
                    stop, notes={"start": settle, "from": timed, "fall": fall_start})


def bracket(corner, point):
    header = kit.kit_header()
    widths = 0.5 * (ramp(point.data_slew, header) + ramp(point.related_slew, header))
    margin = MARGIN_NS[corner.name]
    return -(widths + margin), widths + 2 * margin


class ConstraintSearch:
    """Bisection for one constraint point in a loaded session: a latch point, or a flop point
    in one side assignment (case)."""

    def __init__(self, session, cell, corner, point, load, method=CHOSEN, case=None):
        self.session, self.cell, self.corner = session, cell, corner
        self.point, self.load, self.method, self.case = point, load, method, case
        self.relaxed = None
        self.runs = 0

    @property
    def rule(self):
        return self.case.rule if self.case else self.point.arc.rule

    def stimulus(self, offset):
        if self.cell.clock_gate:
            return gate_stimulus(self.cell, self.corner, self.point, self.case, offset,
                                 self.load)
        if self.case:
            return flop_stimulus(self.cell, self.corner, self.point, self.case, offset,
                                 self.load)
        return latch_stimulus(self.cell, self.corner, self.point, offset, self.load)

    def run(self, offset):
        stimulus = self.stimulus(offset)
        plot = simulate(self.session, self.cell, self.corner, stimulus,
                        {out: self.load for out in self.cell.outputs}, self.method)
        self.runs += 1
        expect_level(plot, self.cell.outputs[0], stimulus.notes["start"], stimulus.before,
                     self.corner.vdd, "before the first edge")
        return stimulus, plot

    def arrival(self, offset):
        """Delay (ns) of the captured output edge from the timing edge (the latch's data edge,
        the flop's clock edge), or None, and the final level."""
        stimulus, plot = self.run(offset)
        output = self.cell.outputs[0]
        vdd = self.corner.vdd
        time = plot.scale
        value = plot.vector(f"v({node(output)})")
        header = kit.kit_header()
        share = header.delay_rise / 100 if stimulus.after else header.delay_fall / 100
        edge = stimulus.notes["from"]
        start = (edge.at - ramp(edge.slew, header) / 2) * NS
        direction = "rise" if stimulus.after else "fall"
        delay = None
        if len(crossing.intervals(time, value, share * vdd, direction, start)):
            found = crossing.METHODS[self.method.crossing](time, value, share * vdd,
                                                          direction, start)
            delay = found / NS - edge.at
        return stimulus, delay, float(value[-1]) / vdd

    def rise_share(self):
        """Delay threshold of a rising output, as a share of the swing."""
        return kit.kit_header().delay_rise / 100

    def pulse(self, stimulus, plot, crossing_name, relaxed=None):
        """Pulse figure of one run with the given crossing, and the output's delay (ns) from
        the timed clock edge; both None when the output never rises through the threshold."""
        edge = stimulus.notes["from"]
        value = plot.vector(f"v({node(self.cell.outputs[0])})") / self.corner.vdd
        method = crossing.METHODS[crossing_name]

        def find(time, shares, level, start):
            return method(time, shares, level, "rise", start)

        time = plot.scale / NS
        middle = self.rise_share()
        start = edge.at - ramp(edge.slew, kit.kit_header()) / 2
        if not len(crossing.intervals(time, value, middle, "rise", start)):
            return None, None
        delay = find(time, value, middle, start) - edge.at
        if relaxed is None:
            relaxed = self.relaxed
        figure = pulse_figure(time, value, edge.at, start, stimulus.notes["fall"], relaxed,
                              find, middle)
        return figure, delay

    def passes(self, offset):
        rule = self.rule
        if rule == "pulse":
            if self.relaxed is None:
                raise MeasureFailure("pulse rule needs the relaxed arrival first")
            figure, _ = self.pulse(*self.run(offset), self.method.crossing)
            return figure is not None and figure <= 0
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

    def relaxed_pulse(self, offset, error, crossing_name=None):
        """Delay of a clock gate's output pulse with the enable far from the clock edge; the
        pulse must be whole by the same rule, its own delay taken as the relaxed one."""
        stimulus, plot = self.run(offset)
        name = crossing_name or self.method.crossing
        _, delay = self.pulse(stimulus, plot, name, relaxed=1.0)
        if delay is None or not delay > 0:
            raise error(f"relaxed run at offset {offset:.4g} ns gives no pulse")
        figure, _ = self.pulse(stimulus, plot, name, relaxed=delay)
        if figure is None or figure > 0:
            raise error(f"relaxed run at offset {offset:.4g} ns gives no whole pulse")
        return delay

    def find(self, guess=None):
        low, high = bracket(self.corner, self.point)

        # Time the output with data far ahead of the clock
        if self.rule == "pushout":
            stimulus, delay, final = self.arrival(high)
            if delay is None or abs(final - stimulus.after) > RAIL_MARGIN:
                raise BracketError(f"relaxed run at offset {high:.4g} ns does not capture")
            self.relaxed = delay
        if self.rule == "pulse":
            self.relaxed = self.relaxed_pulse(high, BracketError)

        # Try a narrow bracket around the guess, and the full one if it does not hold
        if guess is not None:
            near_low, near_high = guess - GUESS_HALF_WIDTH_NS, guess + GUESS_HALF_WIDTH_NS
            if low < near_low and near_high < high:
                if self.passes(near_high) and not self.passes(near_low):
                    return search(self.passes, near_low, near_high, ends_checked=True)
        return search(self.passes, low, high)


def cases(cell, point):
    """Flop cases of a constraint point, one per side assignment; None for a latch."""
    if point.arc.recipe in ("gate_setup", "gate_hold"):
        return [gate_case(cell, point.arc, point.direction)]
    if point.arc.recipe not in ("flop_setup", "flop_hold"):
        return [None]
    return [flop_case(cell, point.arc, point.direction, side)
            for side in point.arc.variant_levels()]


def larger(values):
    """Written value of a select pin measured for each stored level: the larger one."""
    values = list(values)
    if not values:
        raise MeasureFailure("no constraint value to choose from")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureFailure(f"constraint values {values} are not all finite numbers")
    return max(values)


def find_each(session, cell, corner, point, load, method=CHOSEN, guesses=None):
    """Constraint of one point for each case; guesses is None, one value for every case, or
    a list with one value per case."""
    found = cases(cell, point)
    if guesses is None or isinstance(guesses, (int, float)):
        guesses = [guesses] * len(found)
    if len(guesses) != len(found):
        raise MeasureFailure(f"{len(guesses)} guesses for {len(found)} cases")
    return [ConstraintSearch(session, cell, corner, point, load, method, case).find(guess)
            for case, guess in zip(found, guesses)]


def find(session, cell, corner, point, load, method=CHOSEN, guess=None):
    """Constraint of one point: the larger over the side assignments of a flop pin."""
    return larger(find_each(session, cell, corner, point, load, method, guess))

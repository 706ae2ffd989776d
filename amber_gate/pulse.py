# Minimum pulse width

import math
from dataclasses import dataclass

import numpy as np

from . import constraints, crossing, kit, spice
from .constraints import (JUMP_FIGURE, RESOLUTION_NS, BracketError, block_figure,
                          hold_still_figure, pulse_figure, pushout_figure, verdict)
from .methods import (CHOSEN, NS, RAIL_MARGIN, SETTLE_NS, SETUP_SLEW_NS, Edge, MeasureFailure,
                      Stimulus, expect_level, node, ramp, simulate, tail, write_state)

# Liberty table of each pulse level
TABLES = {1: "rise_constraint", 0: "fall_constraint"}


@dataclass(frozen=True)
class Case:
    """One job a pulse of the given level on pin must leave done: the output makes the given
    edge after the pulse's first or second edge (first, second), a clock gate passes or
    blocks a whole GCLK pulse (gate_high, gate_pass, gate_block), or a latch keeps its
    output through a pulse that closes it (hold)."""
    pin: str
    level: int
    job: str
    direction: str

    @property
    def rule(self):
        if self.job in ("first", "second"):
            return "pushout"
        if self.job in ("gate_high", "gate_pass"):
            return "pulse"
        if self.job == "gate_block":
            return "block"
        return "hold_still"


def pulse_pins(cell):
    """Clock and enable pins that get a min_pulse_width group."""
    return list(cell.clocks)


def cases(cell, pin, level):
    """Jobs of a pulse of one level on a clock or enable pin."""
    if cell.ff:
        job = "first" if level == 1 else "second"
        return [Case(pin, level, job, direction) for direction in ("rise", "fall")]
    if cell.latch:
        enable, transparent = cell.latch_enable()
        if pin != enable:
            raise MeasureFailure(f"{pin} is not the enable of {cell.short}")
        if level == transparent:
            return [Case(pin, level, "first", direction) for direction in ("rise", "fall")]
        return [Case(pin, level, "hold", direction) for direction in ("rise", "fall")]
    if cell.clock_gate:
        if level == 1:
            return [Case(pin, level, "gate_high", "rise")]
        return [Case(pin, level, "gate_pass", "rise"), Case(pin, level, "gate_block", "fall")]
    raise MeasureFailure(f"{cell.short} has no clock or enable pin")


def full_width(slew):
    """Full 0 to 100 % time (ns) of one ramp of the pulse."""
    return ramp(slew, kit.kit_header())


def shortest(slew):
    """Shortest pulse (ns, between the 50 % points) whose ramps do not overlap."""
    return full_width(slew) + RESOLUTION_NS


def longest(corner, slew, load):
    """A pulse long enough for the output to finish, taken as relaxed."""
    settle = SETTLE_NS[corner.name]
    return full_width(slew) + 2 * settle + tail(corner, load)


def stimulus(cell, corner, case, slew, width, load):
    """Stimulus of one pulse; notes hold the timed edge (from), the time its output is first
    checked (start) and, for a clock gate, the start of the clock's falling ramp (fall)."""
    settle = SETTLE_NS[corner.name]
    ramp_ns = full_width(slew)
    if not width > ramp_ns:
        raise MeasureFailure(f"pulse of {width:.4g} ns is no longer than its ramps "
                             f"({ramp_ns:.4g} ns)")
    after = 1 if case.direction == "rise" else 0
    before = 1 - after
    pin, level = case.pin, case.level
    initial = {name: 0 for name in cell.inputs}
    notes = {}

    if cell.ff:
        clock = cell.ff["clocked_on"]
        data = {name: 0 for name in cell.inputs if name != clock}
        data.update(cell.pulse_side)
        data[cell.pulse_data] = after
        if cell.next_state(data, before) != after:
            raise MeasureFailure(f"{cell.short} with {data} does not capture {after}")
        write = write_state(cell, data, before)
        initial.update(write)
        initial[clock] = 0
        edges = [Edge(clock, 1, settle, SETUP_SLEW_NS)]
        if level == 1:
            # Store the old bit, move the data with the clock low, then the high pulse
            edges.append(Edge(clock, 0, 2 * settle, SETUP_SLEW_NS))
            moved = 2.5 * settle
            first_at = max(4 * settle, 2 * settle + tail(corner, load)) + ramp_ns / 2
        else:
            # Store the old bit and move the data with the clock high, then the low pulse
            moved = 2 * settle
            first_at = 3 * settle + ramp_ns / 2
        edges += [Edge(name, value, moved, SETUP_SLEW_NS) for name, value in data.items()
                  if write[name] != value]
        first = Edge(clock, level, first_at, slew)
        second = Edge(clock, 1 - level, first_at + width, slew)
        edges += [first, second]
        notes["from"] = first if case.job == "first" else second

    elif cell.latch:
        enable, transparent = cell.latch_enable()
        data = cell.latch["data_in"]
        initial[data] = before
        initial[enable] = transparent
        if case.job == "first":
            # Close on the old value, move D, then open for the pulse
            edges = [Edge(enable, 1 - transparent, settle, SETUP_SLEW_NS),
                     Edge(data, after, 2 * settle, SETUP_SLEW_NS)]
            first_at = 3 * settle + ramp_ns / 2
        else:
            edges = []
            first_at = settle + ramp_ns / 2
        first = Edge(enable, level, first_at, slew)
        second = Edge(enable, 1 - level, first_at + width, slew)
        edges += [first, second]
        notes["from"] = first
        if case.job == "hold":
            after = before

    else:
        clock = cell.clock_gate["clock"]
        gate = cell.pulse_data
        initial.update(cell.pulse_side)
        if case.job == "gate_high":
            initial[gate] = 1
            first = Edge(clock, 1, settle + ramp_ns / 2, slew)
            second = Edge(clock, 0, first.at + width, slew)
            edges = [first, second]
            notes["from"], notes["fall"] = first, second.at - ramp_ns / 2
            before, after = 0, 0
        else:
            # Latch the opposite enable, move it with the clock high, then the low pulse and a
            # long high phase
            passing = case.job == "gate_pass"
            initial[gate] = 0 if passing else 1
            edges = [Edge(clock, 1, settle, SETUP_SLEW_NS),
                     Edge(gate, 1 if passing else 0, 2 * settle, SETUP_SLEW_NS)]
            first = Edge(clock, 0, 3 * settle + ramp_ns / 2, slew)
            second = Edge(clock, 1, first.at + width, slew)
            third = Edge(clock, 0, second.at + ramp_ns + 2 * settle + tail(corner, load), slew)
            edges += [first, second, third]
            notes["from"], notes["fall"] = second, third.at - ramp_ns / 2
            notes["first"] = first
            before, after = (0, 0) if passing else (1, 0)
        if cell.gate_enabled({**initial, gate: 1}) != 1 or \
                cell.gate_enabled({**initial, gate: 0}) != 0:
            raise MeasureFailure(f"{gate} of {cell.short} does not switch the enable with "
                                 f"{cell.pulse_side}")

    last = max(edge.at for edge in edges)
    stop = last + ramp_ns / 2 + tail(corner, load) + settle
    notes["start"] = min(edge.at for edge in (first, second)) - ramp_ns / 2
    return Stimulus(initial, edges, notes["from"], cell.outputs[0], before, after, stop, notes)


class PulseSearch:
    """Shortest passing pulse of one case at one slew, in a loaded session."""

    def __init__(self, session, cell, corner, case, slew, load, method=CHOSEN):
        self.session, self.cell, self.corner = session, cell, corner
        self.case, self.slew, self.load, self.method = case, slew, load, method
        self.relaxed = None
        self.figures = {}

    def run(self, width):
        stimulus_ = stimulus(self.cell, self.corner, self.case, self.slew, width, self.load)
        plot = simulate(self.session, self.cell, self.corner, stimulus_,
                        {out: self.load for out in self.cell.outputs}, self.method)
        expect_level(plot, self.cell.outputs[0], stimulus_.notes["start"], stimulus_.before,
                     self.corner.vdd, "before the pulse")
        return stimulus_, plot

    def shares(self, plot):
        return plot.scale / NS, plot.vector(f"v({node(self.cell.outputs[0])})") / self.corner.vdd

    def arrival(self, stimulus_, plot):
        """Delay (ns) of the output edge from the timed edge, or None, and the final share."""
        time, shares = self.shares(plot)
        header = kit.kit_header()
        edge = stimulus_.notes["from"]
        start = edge.at - ramp(edge.slew, header) / 2
        middle = (header.delay_rise if stimulus_.after else header.delay_fall) / 100
        direction = "rise" if stimulus_.after else "fall"

        # Take no delay when the output left its old level before the timed ramp
        if abs(float(np.interp(start, time, shares)) - stimulus_.before) > RAIL_MARGIN:
            return None, float(shares[-1])
        if not len(crossing.intervals(time, shares, middle, direction, start)):
            return None, float(shares[-1])
        found = crossing.METHODS[self.method.crossing](time, shares, middle, direction, start)
        return found - edge.at, float(shares[-1])

    def gate_pulse(self, stimulus_, plot, relaxed):
        time, shares = self.shares(plot)
        edge = stimulus_.notes["from"]
        start = edge.at - ramp(edge.slew, kit.kit_header()) / 2
        method = crossing.METHODS[self.method.crossing]

        def find(time_, values, level_, begin):
            return method(time_, values, level_, "rise", begin)

        middle = kit.kit_header().delay_rise / 100
        if not len(crossing.intervals(time, shares, middle, "rise", start)):
            return None, None
        delay = find(time, shares, middle, start) - edge.at
        return pulse_figure(time, shares, edge.at, start, stimulus_.notes["fall"], relaxed,
                            find, middle), delay

    def fall_delay(self, stimulus_, plot):
        """Delay (ns) of GCLK's fall from the CLK fall that begins the low pulse, or None."""
        time, shares = self.shares(plot)
        first = stimulus_.notes["first"]
        start = first.at - ramp(first.slew, kit.kit_header()) / 2
        middle = kit.kit_header().delay_fall / 100
        if not len(crossing.intervals(time, shares, middle, "fall", start)):
            return None
        return crossing.METHODS[self.method.crossing](time, shares, middle, "fall",
                                                      start) - first.at

    def blocked(self, stimulus_, plot, relaxed):
        """Block figure of GCLK, which must reach the low rail by the CLK rise that ends the
        low pulse plus the relaxed CLK to GCLK delay, the earliest a GCLK pulse of the next
        high phase could start, and stay there."""
        time, shares = self.shares(plot)
        first = stimulus_.notes["first"]
        start = first.at - ramp(first.slew, kit.kit_header()) / 2
        return block_figure(time, shares, start, stimulus_.notes["from"].at + relaxed)

    def measure_figure(self, width):
        stimulus_, plot = self.run(width)
        job = self.case.job
        if job in ("first", "second"):
            delay, final = self.arrival(stimulus_, plot)
            return pushout_figure(delay, self.relaxed, final, stimulus_.after)
        if job in ("gate_high", "gate_pass"):
            return self.gate_pulse(stimulus_, plot, self.relaxed)[0]
        if job == "gate_block":
            return self.blocked(stimulus_, plot, self.relaxed)
        _, shares = self.shares(plot)
        time = plot.scale / NS
        return hold_still_figure(shares[time >= stimulus_.notes["start"]], stimulus_.before)

    def figure(self, width):
        key = round(width, 9)
        if key not in self.figures:
            self.figures[key] = self.measure_figure(width)
        return self.figures[key]

    def prepare(self):
        """Relaxed arrival from the long pulse, which must itself do the job."""
        if self.case.rule == "hold_still" or self.relaxed is not None:
            return
        long = longest(self.corner, self.slew, self.load)
        with spice.counting(self.session, "relaxed"):
            stimulus_, plot = self.run(long)
            if self.case.rule == "pulse":
                _, delay = self.gate_pulse(stimulus_, plot, 1.0)
                if delay is None or not delay > 0:
                    raise BracketError(f"long pulse of {long:.4g} ns gives no GCLK pulse")
                figure, _ = self.gate_pulse(stimulus_, plot, delay)
                if figure is None or figure > 0:
                    raise BracketError(f"long pulse of {long:.4g} ns gives no whole GCLK "
                                       f"pulse")
            elif self.case.rule == "block":
                delay = self.fall_delay(stimulus_, plot)
                if delay is None or not delay > 0:
                    raise BracketError(f"long pulse of {long:.4g} ns gives no GCLK fall")
                if not verdict(self.blocked(stimulus_, plot, delay)):
                    raise BracketError(f"long pulse of {long:.4g} ns does not block GCLK")
            else:
                delay, final = self.arrival(stimulus_, plot)
                if delay is None or abs(final - stimulus_.after) > RAIL_MARGIN:
                    raise BracketError(f"long pulse of {long:.4g} ns leaves the job undone")
        self.relaxed = delay

    def locate(self):
        """Shortest passing pulse (ns) to the resolution, by the method's search; the
        shortest pulse the ramps allow where that one passes."""
        self.prepare()
        low = shortest(self.slew)
        high = longest(self.corner, self.slew, self.load)
        if not verdict(self.figure(high)):
            raise BracketError(f"long pulse of {high:.4g} ns should pass and does not")
        if verdict(self.figure(low)):
            return low
        if self.method.search == "root":
            jump = None if self.case.rule == "pushout" else JUMP_FIGURE
            return constraints.root(self.figure, (low, self.figure(low)),
                                    (high, self.figure(high)), RESOLUTION_NS, jump)
        if self.method.search != "bisection":
            raise MeasureFailure(f"unknown constraint search {self.method.search!r}")
        return constraints.bisect(lambda width: verdict(self.figure(width)), low, high)


def pulse_grid(cell, pin):
    """Slew index of a clock or enable pin: the related index of the kit's constraint table
    of the first constraint arc timed from it."""
    for arc in cell.constraint_arcs():
        if arc.related_pin == pin:
            return kit.kit_constraint_grid(cell.name, arc.pin, arc.related_pin,
                                           arc.timing_type)[0]
    raise MeasureFailure(f"{cell.short} has no constraint arc timed from {pin}")


def widest(values):
    """Written pulse width over a level's cases: the largest."""
    values = list(values)
    if not values or not all(isinstance(value, float) and math.isfinite(value)
                             for value in values):
        raise MeasureFailure(f"pulse widths {values} are not all finite numbers")
    return max(values)

# Setup and hold search

import math
import threading
from dataclasses import dataclass

import numpy as np

from . import crossing, kit, spice
from .tables import Within
from .methods import (NS, RAIL_MARGIN, SETTLE_NS, SETUP_SLEW_NS, CHOSEN, Edge, MeasureFailure,
                      Stimulus, expect_level, node, ramp, simulate, tail, write_state)

# Allowed push-out of the output edge against its arrival with relaxed data
DEGRADE = 0.10

# A search ends when the bracket is this narrow (ns), and reports its passing end
RESOLUTION_NS = 1e-4

# Half width of the reference sweep's first bracket around the written value (ns)
GUESS_HALF_WIDTH_NS = 0.01

# First step out from a known offset, which doubles until the verdict turns (ns)
STEP_OUT_NS = 0.01

# Hold-still or pulse figure at which the output has crossed the middle of the rail
JUMP_FIGURE = 0.4

# Extra bracket room beyond the two ramps, by corner (ns)
MARGIN_NS = {"tt": 1.0, "ff": 0.8, "ss": 2.0}

# Side moves of a flop stimulus, in settling times from the start, and the wait from them to
# the earlier ramp of the constrained pair
MOVE_SETTLES = 2.5
WAIT_SETTLES = 6.0


class BracketError(Exception):
    pass


def steps_for(low, high, resolution=RESOLUTION_NS):
    """Halvings that bring a bracket down to the resolution; none when it is there already."""
    width = high - low
    if not width > resolution:
        return 0
    return math.ceil(math.log2(width / resolution) - 1e-9)


def bisect(passes, low, high, resolution=RESOLUTION_NS):
    """Passing end of a bracket from a failing low end to a passing high end, halved down to
    the resolution."""
    for _ in range(steps_for(low, high, resolution)):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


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
    return bisect(passes, low, high, resolution)


def verdict(figure):
    """A run passes when its figure is zero or less; a run without a figure fails."""
    return figure is not None and figure <= 0


def root(figure, failing, passing, resolution=RESOLUTION_NS, jump=None):
    """Passing end of a bracket narrowed to the resolution by false position on the pass
    figure (Illinois). failing and passing are (offset, figure) pairs that straddle the
    boundary. A failing end without a figure (no output edge), or with one at or past jump
    (the output swung across the rail), gives no slope, so the next step halves; so does
    a pair of steps that did not halve the bracket."""
    (low, low_figure), (high, high_figure) = failing, passing
    if not high > low:
        raise BracketError(f"bracket [{low:.4g}, {high:.4g}] is empty")
    if not verdict(high_figure):
        raise BracketError(f"offset {high:.4g} ns should pass and has figure {high_figure!r}")
    if verdict(low_figure):
        raise BracketError(f"offset {low:.4g} ns should fail and has figure {low_figure!r}")
    widths = [high - low]
    kept = None
    while high - low > resolution:
        sloped = low_figure is not None and (jump is None or low_figure < jump)
        slow = len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]
        if sloped and not slow:
            trial = high - high_figure * (high - low) / (high_figure - low_figure)

            # Keep the trial inside the bracket, so a trial that lands on the boundary
            # still narrows it below the resolution
            edge = 0.45 * resolution
            trial = min(max(trial, low + edge), high - edge)
        else:
            trial = 0.5 * (low + high)
        found = figure(trial)
        if found is not None and not math.isfinite(found):
            raise BracketError(f"pass figure at {trial:.6g} ns is not finite")
        if verdict(found):
            high, high_figure = trial, found
            if kept == "low" and low_figure is not None:
                low_figure *= 0.5
            kept = "low"
        else:
            low, low_figure = trial, found
            if kept == "high":
                high_figure *= 0.5
            kept = "high"
        widths.append(high - low)
    return high


# Pass rules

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


def pushout_figure(delay_ns, relaxed_ns, final_share, final_level):
    """Push-out beyond its limit (ns): zero or less passes; None when nothing was captured."""
    if not relaxed_ns > 0:
        raise MeasureFailure(f"relaxed delay {relaxed_ns:.4g} ns is not positive")
    if delay_ns is None or abs(final_share - final_level) > RAIL_MARGIN:
        return None
    return delay_ns - relaxed_ns * (1 + DEGRADE)


def block_figure(time_ns, shares, start_at, deadline_at):
    """How far a clock gate's output misses blocking the clock: once it has fallen within the
    margin of the low rail, which it must do between start_at and deadline_at (ns), its
    largest excursion from that rail to the end of the run less the margin; where it has not
    fallen by deadline_at, its lowest share until then less the margin. Zero or less
    passes."""
    time_ns = np.asarray(time_ns, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if shares.size < 2 or shares.size != time_ns.size or not np.all(np.isfinite(shares)):
        raise MeasureFailure("block rule got an empty, uneven or non-finite waveform")
    if not time_ns[0] <= start_at < deadline_at <= time_ns[-1]:
        raise MeasureFailure(f"block window {start_at:.4g} to {deadline_at:.4g} ns does not "
                             f"lie within the run, {time_ns[0]:.4g} to {time_ns[-1]:.4g} ns")
    inside = time_ns >= start_at
    below = np.flatnonzero(inside & (shares <= RAIL_MARGIN))
    if below.size:
        first = below[0]
        reached = time_ns[first]
        # Take the margin crossing between the two samples around it
        if first > 0 and inside[first - 1]:
            before, after = shares[first - 1], shares[first]
            reached = time_ns[first - 1] + (before - RAIL_MARGIN) / (before - after) * \
                (time_ns[first] - time_ns[first - 1])
        if reached <= deadline_at:
            return hold_still_figure(shares[first:], 0)
    window = shares[inside & (time_ns <= deadline_at)]
    lowest = float(np.interp(deadline_at, time_ns, shares))
    if window.size:
        lowest = min(lowest, float(np.min(window)))
    return lowest - RAIL_MARGIN


def hold_still_figure(shares, level):
    """Largest excursion from the held rail beyond its margin: zero or less passes."""
    shares = np.asarray(shares, dtype=float)
    if shares.size == 0 or not np.all(np.isfinite(shares)):
        raise MeasureFailure("hold-still figure got an empty or non-finite window")
    return float(np.max(np.abs(shares - level)) - RAIL_MARGIN)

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
    """Side levels, stored bit and pass rule of one flop constraint measurement; moved names
    a deselected pin that holds the other level through the store pulse and then moves to
    its side level."""
    side: tuple
    stored: int
    rule: str
    expected: int
    moved: str | None = None

    def side_levels(self):
        return dict(self.side)


def flop_case(cell, arc, direction, side, moved=None):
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
        found.append(Case(tuple(sorted(side.items())), stored, rule, expected, moved))
    found.sort(key=lambda case: case.rule != "pushout")
    if not found:
        raise MeasureFailure(f"{cell.short} {arc.pin} {direction} with {side} does not change "
                             f"what the clock captures")
    return found[0]


def moved_start(cell, case, first):
    """Levels asked of the store pulse: first, with a moved pin at its other level."""
    if case.moved is None:
        return first
    if first.get(case.moved) not in (0, 1):
        raise MeasureFailure(f"{cell.short}: moved pin {case.moved} has no side level")
    return {**first, case.moved: 1 - first[case.moved]}


def flop_stimulus(cell, corner, point, case, offset, load):
    """Write the stored bit with one clock pulse, set the side levels, wait for them to
    settle, then the constrained edge and the timed clock edge."""
    settle = SETTLE_NS[corner.name]
    clock = cell.ff["clocked_on"]
    pin = point.arc.pin
    new = 1 if point.direction == "rise" else 0
    first = {**case.side_levels(), pin: 1 - new}
    write = write_state(cell, moved_start(cell, case, first), case.stored)
    if case.moved and (write[case.moved] == first[case.moved]
                       or cell.deselected(pin, write) != case.moved):
        raise MeasureFailure(f"{cell.short} {pin} {point.direction}: the store pulse of "
                             f"{case.side_levels()} leaves {case.moved} still or selected")
    data_at, clock_at, last = placed(point, ("flop_setup", "flop_hold"), offset, settle,
                                     (MOVE_SETTLES + WAIT_SETTLES) * settle)

    # Clock the stored bit in, then move the side pins
    initial = {name: 0 for name in cell.inputs}
    initial.update(write)
    initial[clock] = 0
    timed = Edge(clock, 1, clock_at, point.related_slew)
    edges = [Edge(pin, new, data_at, point.data_slew), timed,
             Edge(clock, 1, settle, SETUP_SLEW_NS), Edge(clock, 0, 2 * settle, SETUP_SLEW_NS)]
    edges += [Edge(name, level, MOVE_SETTLES * settle, SETUP_SLEW_NS)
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


class Relaxed:
    """Relaxed arrivals of one arc by key, each run once and shared by its searches."""

    def __init__(self):
        self.values, self.locks = {}, {}
        self.lock = threading.Lock()

    def get(self, key, run):
        with self.lock:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.values:
                self.values[key] = run()
            return self.values[key]


class Store:
    """What the searches of one arc keep across points and rounds: the relaxed arrivals,
    and the pass figure of every run by point, case and offset."""

    def __init__(self):
        self.relaxed = Relaxed()
        self.figures = {}

    def figures_of(self, point, number):
        return self.figures.setdefault(
            (point.direction, point.related_slew, point.data_slew, number), {})


class ConstraintSearch:
    """Search for one constraint point in a loaded session: a latch point, or a flop or clock
    gate point in one side assignment (case, the number-th of the point)."""

    def __init__(self, session, cell, corner, point, load, method=CHOSEN, case=None,
                 store=None, number=0):
        self.session, self.cell, self.corner = session, cell, corner
        self.point, self.load, self.method, self.case = point, load, method, case
        self.store = store if store is not None else Store()
        self.number = number
        self.figures = self.store.figures_of(point, number)
        self.relaxed = None
        self.runs = 0

    @property
    def rule(self):
        return self.case.rule if self.case else self.point.arc.rule

    def stimulus(self, offset, point=None):
        point = point or self.point
        if self.cell.clock_gate:
            return gate_stimulus(self.cell, self.corner, point, self.case, offset, self.load)
        if self.case:
            return flop_stimulus(self.cell, self.corner, point, self.case, offset, self.load)
        return latch_stimulus(self.cell, self.corner, point, offset, self.load)

    def run(self, offset, point=None):
        stimulus = self.stimulus(offset, point)

        # Count a point's later side cases apart
        with spice.counting(self.session, "later side case" if self.number else None):
            plot = simulate(self.session, self.cell, self.corner, stimulus,
                            {out: self.load for out in self.cell.outputs}, self.method)
        self.runs += 1
        expect_level(plot, self.cell.outputs[0], stimulus.notes["start"], stimulus.before,
                     self.corner.vdd, "before the first edge")
        return stimulus, plot

    def delay_of(self, stimulus, plot):
        """Delay (ns) of the captured output edge from the timing edge (the latch's data edge,
        the flop's clock edge), or None, and the final level."""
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
        return delay, float(value[-1]) / vdd

    def arrival(self, offset, point=None):
        stimulus, plot = self.run(offset, point)
        return (stimulus, *self.delay_of(stimulus, plot))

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

    def measure_figure(self, offset):
        """Pass figure of one run: zero or less passes, None fails."""
        rule = self.rule
        if rule in ("pulse", "pushout") and self.relaxed is None:
            raise MeasureFailure(f"{rule} rule needs the relaxed arrival first")
        if rule == "pulse":
            figure, _ = self.pulse(*self.run(offset), self.method.crossing)
            return figure
        if rule == "hold_still":
            stimulus, plot = self.run(offset)
            value = plot.vector(f"v({node(self.cell.outputs[0])})")
            window = plot.scale >= stimulus.notes["start"] * NS
            return hold_still_figure(value[window] / self.corner.vdd, stimulus.before)
        if rule == "pushout":
            stimulus, delay, final = self.arrival(offset)
            return pushout_figure(delay, self.relaxed, final, stimulus.after)
        raise MeasureFailure(f"unknown pass rule {rule!r}")

    def figure(self, offset):
        key = round(offset, 9)
        if key not in self.figures:
            self.figures[key] = self.measure_figure(offset)
        return self.figures[key]

    def passes(self, offset):
        return verdict(self.figure(offset))

    def jump(self):
        """Figure at or past which the output has swung across the rail, so it gives no
        slope; a push-out figure has none."""
        return None if self.rule == "pushout" else JUMP_FIGURE

    def relaxed_pulse(self, offset, error, crossing_name=None, point=None):
        """Delay of a clock gate's output pulse with the enable far from the clock edge; the
        pulse must be whole by the same rule, its own delay taken as the relaxed one."""
        stimulus, plot = self.run(offset, point)
        name = crossing_name or self.method.crossing
        _, delay = self.pulse(stimulus, plot, name, relaxed=1.0)
        if delay is None or not delay > 0:
            raise error(f"relaxed run at offset {offset:.4g} ns gives no pulse")
        figure, _ = self.pulse(stimulus, plot, name, relaxed=delay)
        if figure is None or figure > 0:
            raise error(f"relaxed run at offset {offset:.4g} ns gives no whole pulse")
        return delay

    def timing_slew(self):
        """Slew of the edge the output is timed from: the data edge of a latch, else the
        clock edge."""
        if self.point.arc.recipe in ("latch_setup", "latch_hold"):
            return self.point.data_slew
        return self.point.related_slew

    def relaxed_run(self, slew):
        """Relaxed arrival with the output's timing edge at the given slew and the other edge
        at the same slew, far from it."""
        point = Point(self.point.arc, self.point.direction, slew, slew)
        high = bracket(self.corner, point)[1]
        with spice.counting(self.session, "relaxed"):
            if self.rule == "pulse":
                return self.relaxed_pulse(high, BracketError, point=point)
            stimulus, delay, final = self.arrival(high, point)
        if delay is None or abs(final - stimulus.after) > RAIL_MARGIN:
            raise BracketError(f"relaxed run at offset {high:.4g} ns does not capture")
        return delay

    def prepare(self):
        """Take the relaxed arrival, which depends on the timing edge's slew, the load and
        the case but not on the offset or the other slew, so each arc runs it once per key."""
        if self.rule not in ("pushout", "pulse") or self.relaxed is not None:
            return
        slew = self.timing_slew()
        key = (self.point.direction, slew, self.load, self.case)
        self.relaxed = self.store.relaxed.get(key, lambda: self.relaxed_run(slew))

    def widen(self, fail_at=None, pass_at=None, step=STEP_OUT_NS):
        """Bracket from what is known: with one end, step away from it, doubling each time,
        until the verdict turns, no further than the full bracket; with none, the full
        bracket, whose ends must fail and pass."""
        low, high = bracket(self.corner, self.point)
        if fail_at is None and pass_at is None:
            if not self.passes(high):
                raise BracketError(f"offset {high:.4g} ns should pass and does not")
            if self.passes(low):
                raise BracketError(f"offset {low:.4g} ns should fail and passes")
            return low, high
        while pass_at is None:
            trial = min(fail_at + step, high)
            if self.passes(trial):
                pass_at = trial
            elif trial >= high:
                raise BracketError(f"offset {high:.4g} ns should pass and does not")
            else:
                fail_at, step = trial, 2 * step
        while fail_at is None:
            trial = max(pass_at - step, low)
            if not self.passes(trial):
                fail_at = trial
            elif trial <= low:
                raise BracketError(f"offset {low:.4g} ns should fail and passes")
            else:
                pass_at, step = trial, 2 * step
        if not pass_at > fail_at:
            raise BracketError(f"failing offset {fail_at:.4g} ns does not lie below passing "
                               f"offset {pass_at:.4g} ns")
        return fail_at, pass_at

    def locate(self, fail_at=None, pass_at=None):
        """Boundary to the resolution, with the method's search, from an offset known to
        fail, one known to pass, both or neither; returns the passing end."""
        self.prepare()
        low, high = self.widen(fail_at, pass_at)
        if self.method.search == "root":
            return root(self.figure, (low, self.figure(low)), (high, self.figure(high)),
                        RESOLUTION_NS, self.jump())
        if self.method.search != "bisection":
            raise MeasureFailure(f"unknown constraint search {self.method.search!r}")
        return bisect(self.passes, low, high)


def cases(cell, point):
    """Flop cases of a constraint point: one per side assignment, then on a scan flop one
    per assignment with the deselected scan-mux input moved; None for a latch."""
    if point.arc.recipe in ("gate_setup", "gate_hold"):
        return [gate_case(cell, point.arc, point.direction)]
    if point.arc.recipe not in ("flop_setup", "flop_hold"):
        return [None]
    sides = point.arc.variant_levels()
    found = [flop_case(cell, point.arc, point.direction, side) for side in sides]
    new = 1 if point.direction == "rise" else 0
    for side in sides:
        moved = cell.deselected(point.arc.pin, {**side, point.arc.pin: 1 - new})
        if moved is not None:
            found.append(flop_case(cell, point.arc, point.direction, side, moved))
    return found


def larger(values):
    """Written value of a select pin measured for each stored level: the larger one."""
    values = list(values)
    if not values:
        raise MeasureFailure("no constraint value to choose from")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureFailure(f"constraint values {values} are not all finite numbers")
    return max(values)


def searches_at(session, cell, corner, point, load, method=CHOSEN, store=None):
    store = store if store is not None else Store()
    return [ConstraintSearch(session, cell, corner, point, load, method, case, store, number)
            for number, case in enumerate(cases(cell, point))]


def larger_boundary(searches, known):
    """Larger boundary over a point's cases, to the resolution. known gives each case an
    offset at which it fails and one at which it passes, either None. A case known to fail
    somewhere is searched first, and each later case only where it fails at the boundary
    found so far, which takes one run where it does not."""
    if len(known) != len(searches):
        raise MeasureFailure(f"{len(known)} known brackets for {len(searches)} cases")
    order = sorted(range(len(searches)), key=lambda number: known[number][0] is None)
    best = None
    for number in order:
        search = searches[number]
        fail_at, pass_at = known[number]
        if best is not None:
            if pass_at is not None and pass_at <= best:
                continue
            if fail_at is None or fail_at < best:
                search.prepare()
                if search.passes(best):
                    continue
                fail_at = best
        found = search.locate(fail_at, pass_at)
        best = found if best is None else max(best, found)
    return larger([best])


def check_point(searches, lookup, allowance, share):
    """Two-run check of a table's lookup between grid points: every case must pass at the
    allowance above it and one case must fail at the allowance below. Returns Within, which
    holds what the runs showed, or, where the check misses, the boundary searched from the
    side its runs gave."""
    session = searches[0].session
    above, below = lookup + allowance, lookup - allowance
    known = [(None, None)] * len(searches)
    for number, search in enumerate(searches):
        search.prepare()
        if not search.passes(above):
            known[number] = (above, None)
            with spice.counting(session, "searched check"):
                return larger_boundary(searches, known)
        known[number] = (None, above)
    for number, search in enumerate(searches):
        if not search.passes(below):
            known[number] = (below, above)
            return Within(share, tuple(known))
        known[number] = (None, below)
    with spice.counting(session, "searched check"):
        return larger_boundary(searches, known)


def measure_point(session, cell, corner, point, load, method=CHOSEN, store=None, hint=None):
    """Constraint of one grid point to the resolution, the larger over a select pin's cases;
    a Within hint from an earlier check at this point bounds each case's search."""
    searches = searches_at(session, cell, corner, point, load, method, store)
    known = list(hint.detail) if hint is not None else [(None, None)] * len(searches)
    with spice.counting(session, "constraint grid"):
        return larger_boundary(searches, known)


def check_at(session, cell, corner, point, load, lookup, allowance, share, method=CHOSEN,
             store=None):
    """Two-run check of one point between the grid."""
    searches = searches_at(session, cell, corner, point, load, method, store)
    with spice.counting(session, "two-run check"):
        return check_point(searches, lookup, allowance, share)


def find(session, cell, corner, point, load, method=CHOSEN, store=None):
    """Constraint of one point from the full bracket: the larger over the side assignments
    of a flop pin."""
    return measure_point(session, cell, corner, point, load, method, store)

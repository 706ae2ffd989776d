# Fine-step reference runs

import math
from dataclasses import dataclass

from . import crossing, kit
from .constraints import (GUESS_HALF_WIDTH_NS, BracketError, ConstraintSearch, Point, bracket,
                          cases, hold_still_figure, larger, pushout_figure, search)
from .methods import METHODS, NS, RAIL_MARGIN, Method, MeasureFailure, delay_run, node, ramp

# Reference and halved-step runs; tstep stays below the maximum step, because a run with
# tran 0.5p STOP 0 0.5p stopped with "Timestep too small" at a PWL corner
REFERENCE = METHODS["reference"]
HALVED = Method("reference-halved", "linear", 0.00025, "reltol=1e-6", 0.00005, "reference")

# Convergence bounds on halving the step
DELAY_SHARE = 0.001
DELAY_FLOOR_NS = 0.00005
CONSTRAINT_NS = 0.0001

# Constraint sweep: offset step and most runs of one sweep
SWEEP_STEP_NS = 0.001
SWEEP_RUNS = 30

# Halving of a step whose failing end has no pass figure (the output never moved there):
# width at which it stops (ns), and most halvings
CLIFF_NS = 0.00005
HALVINGS = 8

# Bracket width at which a search for the sweep's first offset stops (ns); it is used only
# where the written table's value is not within GUESS_HALF_WIDTH_NS of this side's boundary
COARSE_NS = 0.002


class SweepError(Exception):
    pass


# Delay and slew

def thresholds(header, direction):
    """Delay, lower and upper slew thresholds of an output edge, as shares of the swing."""
    if direction == "rise":
        shares = (header.delay_rise, header.slew_lower_rise, header.slew_upper_rise)
    elif direction == "fall":
        shares = (header.delay_fall, header.slew_lower_fall, header.slew_upper_fall)
    else:
        raise MeasureFailure(f"direction must be rise or fall, not {direction!r}")
    return tuple(share / 100.0 for share in shares)


def edge_times(time, value, direction, after_s, vdd, header):
    """Times (s) at which one output edge passes its delay and two slew thresholds."""
    middle, lower, upper = thresholds(header, direction)
    for share in (middle, lower, upper):
        passes = len(crossing.intervals(time, value, share * vdd, "rise", after_s)) \
            + len(crossing.intervals(time, value, share * vdd, "fall", after_s))
        if passes != 1:
            raise MeasureFailure(f"output passes {share:.0%} of VDD {passes} times after "
                                 f"{after_s / NS:.4g} ns, expected once")
    try:
        return tuple(crossing.linear(time, value, share * vdd, direction, after_s)
                     for share in (middle, lower, upper))
    except crossing.CrossingError as error:
        raise MeasureFailure(str(error)) from None


def delay(session, cell, corner, arc, direction, slew, load, method=REFERENCE, state=None):
    """Delay and output slew (ns) of one arc in one side state, from the reference's own
    threshold crossings."""
    header = kit.kit_header()
    stimulus, plot, start = delay_run(session, cell, corner, arc, direction, slew, load, method,
                                      state)
    value = plot.vector(f"v({node(arc.pin)})")
    middle, lower, upper = edge_times(plot.scale, value, direction, start * NS, corner.vdd,
                                      header)
    return middle / NS - stimulus.timed.at, abs(upper - lower) / NS / header.slew_derate


def delay_converged(fine, halved):
    """True when a halved step moved a delay or slew by no more than its bound."""
    bound = max(DELAY_SHARE * abs(halved), DELAY_FLOOR_NS)
    return abs(fine - halved) <= bound, bound


# Constraints

@dataclass
class Straddle:
    boundary: float
    failing: tuple
    passing: tuple
    runs: int
    placed: str = "interpolated"


def place(failing, passing):
    """Offset where the pass figure reaches zero between a failing and a passing offset."""
    (fail_at, fail_figure), (pass_at, pass_figure) = failing, passing
    if fail_figure is None:
        raise SweepError(f"pass figure is undefined at {fail_at:.4g} ns, next to the "
                         f"passing offset, so the boundary cannot be placed")
    if pass_figure is None:
        raise SweepError(f"pass figure is undefined at the passing offset {pass_at:.4g} ns, "
                         f"so the boundary cannot be placed")
    if not (fail_figure > 0 >= pass_figure):
        raise SweepError(f"figures {fail_figure:.4g} at {fail_at:.4g} ns and "
                         f"{pass_figure:.4g} at {pass_at:.4g} ns do not straddle zero")
    return fail_at + (pass_at - fail_at) * fail_figure / (fail_figure - pass_figure)


def halve(figure, failing, passing, width=CLIFF_NS, halvings=HALVINGS):
    """Narrow a failing offset without a pass figure and a passing offset by halving, until
    both ends have a figure or they lie closer than width. Returns the boundary, the final
    pair, the runs and how the boundary was placed: by interpolation between two figures, or
    at the middle of the last interval, within width / 2 of the cliff."""
    (fail_at, fail_figure), (pass_at, pass_figure) = failing, passing
    if pass_figure is None or not math.isfinite(pass_figure) or pass_figure > 0:
        raise SweepError(f"offset {pass_at:.4g} ns has no passing figure to halve towards")
    if not fail_at < pass_at:
        raise SweepError(f"failing offset {fail_at:.4g} ns is not below the passing "
                         f"offset {pass_at:.4g} ns")
    count = 0
    while fail_figure is None and pass_at - fail_at >= width:
        if count >= halvings:
            raise SweepError(f"the boundary between {fail_at:.6g} and {pass_at:.6g} ns is "
                             f"still {(pass_at - fail_at) * 1000:.4g} ps wide after "
                             f"{halvings} halvings")
        middle = (fail_at + pass_at) / 2
        value = figure(middle)
        count += 1
        if value is not None and not math.isfinite(value):
            raise SweepError(f"pass figure at {middle:.6g} ns is not finite")
        if value is None or value > 0:
            fail_at, fail_figure = middle, value
        else:
            pass_at, pass_figure = middle, value
    pair = ((fail_at, fail_figure), (pass_at, pass_figure))
    times = "once" if count == 1 else f"{count} times"
    if fail_figure is None:
        return ((fail_at + pass_at) / 2, *pair, count,
                f"cliff, halved {times} to {(pass_at - fail_at) * 1000:.3g} ps")
    return (place(*pair), *pair, count, f"halved {times}, then interpolated")


def sweep(figure, guess, step=SWEEP_STEP_NS, runs=SWEEP_RUNS):
    """Walk the offset in fixed steps from a guess to the pair that straddles the boundary,
    run one more offset on each side, and place the boundary between the pair.

    figure(offset) is zero or less where the offset passes and larger (or None) where it
    fails, and the constraint passes at larger offsets."""
    figures = {}

    def at(k):
        if k not in figures:
            if len(figures) >= runs:
                raise SweepError(f"no straddle found within {runs} runs of {step * 1000:g} ps "
                                 f"from {guess:.4g} ns")
            value = figure(guess + k * step)
            if value is not None and not math.isfinite(value):
                raise SweepError(f"pass figure at {guess + k * step:.4g} ns is not finite")
            figures[k] = value
        return figures[k]

    def fails(k):
        value = at(k)
        return value is None or value > 0

    # Walk towards the boundary
    k = 0
    if fails(k):
        while fails(k + 1):
            k += 1
    else:
        while not fails(k - 1):
            k -= 1
        k -= 1

    # Confirm one failing offset below and one passing above the pair
    if not fails(k - 1) or fails(k + 2):
        raise SweepError(f"pass figure is not monotonic around {guess + k * step:.4g} ns")
    failing = (guess + k * step, figures[k])
    passing = (guess + (k + 1) * step, figures[k + 1])
    if figures[k] is not None:
        return Straddle(place(failing, passing), failing, passing, len(figures))

    # Halve a step whose failing end left the output still
    boundary, failing, passing, count, placed = halve(figure, failing, passing)
    return Straddle(boundary, failing, passing, len(figures) + count, placed)


class ReferenceSearch(ConstraintSearch):
    """Constraint by an offset sweep at the reference step."""

    def __init__(self, session, cell, corner, point, load, method=REFERENCE, case=None):
        super().__init__(session, cell, corner, point, load, method, case)

    def data_delay(self, stimulus, plot):
        """Delay (ns) of the captured output edge from the timing edge, or None."""
        header = kit.kit_header()
        output = self.cell.outputs[0]
        direction = "rise" if stimulus.after else "fall"
        share = thresholds(header, direction)[0]
        time = plot.scale
        value = plot.vector(f"v({node(output)})")
        edge = stimulus.notes["from"]
        start = (edge.at - ramp(edge.slew, header) / 2) * NS
        if not len(crossing.intervals(time, value, share * self.corner.vdd, direction, start)):
            return None, float(value[-1]) / self.corner.vdd
        found = crossing.linear(time, value, share * self.corner.vdd, direction, start)
        return found / NS - edge.at, float(value[-1]) / self.corner.vdd

    def rise_share(self):
        """Delay threshold of a rising output, from the reference's own header reading."""
        return thresholds(kit.kit_header(), "rise")[0]

    def figure(self, offset):
        rule = self.rule
        stimulus, plot = self.run(offset)
        if rule == "hold_still":
            value = plot.vector(f"v({node(self.cell.outputs[0])})")
            window = plot.scale >= stimulus.notes["start"] * NS
            return hold_still_figure(value[window] / self.corner.vdd, stimulus.before)
        if rule == "pulse":
            if self.relaxed is None:
                raise MeasureFailure("pulse figure needs the relaxed arrival first")
            figure, _ = self.pulse(stimulus, plot, "linear")
            return figure
        if rule == "pushout":
            if self.relaxed is None:
                raise MeasureFailure("pushout figure needs the relaxed arrival first")
            delay_ns, final = self.data_delay(stimulus, plot)
            return pushout_figure(delay_ns, self.relaxed, final, stimulus.after)
        raise MeasureFailure(f"unknown pass rule {rule!r}")

    def find(self, guess=None):
        low, high = bracket(self.corner, self.point)
        if guess is None or not low < guess < high:
            raise SweepError(f"reference sweep needs a guess inside [{low:.4g}, {high:.4g}] ns")

        # Time the output with data far ahead of the clock
        if self.rule == "pushout":
            stimulus, plot = self.run(high)
            relaxed, final = self.data_delay(stimulus, plot)
            if relaxed is None or abs(final - stimulus.after) > RAIL_MARGIN:
                raise SweepError(f"relaxed run at offset {high:.4g} ns does not capture")
            self.relaxed = relaxed
        if self.rule == "pulse":
            self.relaxed = self.relaxed_pulse(high, SweepError, "linear")

        # Keep each offset's figure, so the start check and the sweep share runs
        known = {}

        def figure(offset):
            key = round(offset * 1e6)
            if key not in known:
                known[key] = self.figure(offset)
            return known[key]

        def passes(offset):
            value = figure(offset)
            return value is not None and value <= 0

        # Start at the guess where the boundary lies within GUESS_HALF_WIDTH_NS of it, else
        # at the passing end of a coarse search at this step
        first = guess
        if not (passes(guess + GUESS_HALF_WIDTH_NS) and not passes(guess - GUESS_HALF_WIDTH_NS)):
            try:
                first = search(passes, low, high, resolution=COARSE_NS)
            except BracketError as error:
                raise SweepError(f"coarse search for the sweep's start failed: {error}") \
                    from None
        self.straddle = sweep(figure, first)
        return self.straddle.boundary


def constraint(session, cell, corner, arc, direction, related_slew, data_slew, load, guess,
               method=REFERENCE):
    """Reference constraint of one point, the larger over a flop pin's side assignments, and
    the searches that placed it."""
    point = Point(arc, direction, related_slew, data_slew)
    searches = [ReferenceSearch(session, cell, corner, point, load, method, case)
                for case in cases(cell, point)]
    return larger(search.find(guess) for search in searches), searches

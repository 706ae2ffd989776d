# Stimuli and the alter-session delay method

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from . import crossing, kit, spice

NS = 1e-9
PF = 1e-12

# Settling time before each stimulus event (ns), and the run time after the last edge,
# which grows with the output load (ns and ns per pF), by corner
SETTLE_NS = {"tt": 0.5, "ff": 0.4, "ss": 1.0}
TAIL_NS = {"tt": 0.5, "ff": 0.4, "ss": 1.0}
TAIL_NS_PER_PF = {"tt": 25.0, "ff": 20.0, "ss": 50.0}

# Slew of the edges that set up the stored state (ns)
SETUP_SLEW_NS = 0.05

# Share of the swing within which a settled level must lie
RAIL_MARGIN = 0.1


class MeasureFailure(Exception):
    pass


@dataclass(frozen=True)
class Method:
    name: str
    crossing: str
    max_step_ns: float | None
    options: str = "reltol=1e-4"
    step_ns: float = 0.001
    mode: str = "session"
    kinds: tuple = ("delay", "constraint")
    search: str = "bisection"


# Measurement methods, one row each; a session row also searches constraints, by bisection
# or by false position on the pass figure (root). The first meas deck leaves the maximum step
# to ngspice, whose limit is min(tstep, span/50); the second runs at the library's step.
METHODS = {method.name: method for method in (
    Method("meas-deck", "meas", None, "", 0.01, "deck", ("delay",)),
    Method("meas-deck-5p", "meas", 0.005, "reltol=1e-4", 0.001, "deck", ("delay",)),
    Method("alter-linear-5p", "linear", 0.005),
    Method("alter-cubic-5p", "cubic", 0.005),
    Method("alter-cubic-5p-root", "cubic", 0.005, search="root"),
    Method("alter-linear-20p", "linear", 0.02),
    Method("alter-cubic-20p", "cubic", 0.02),
    Method("reference", "linear", 0.0005, "reltol=1e-6", 0.0001, "reference"),
)}

CHOSEN = METHODS["alter-cubic-5p-root"]


@dataclass(frozen=True)
class Edge:
    pin: str
    level: int
    at: float
    slew: float


@dataclass
class Stimulus:
    initial: dict
    edges: list
    timed: Edge
    output: str
    before: int
    after: int
    stop: float
    notes: dict = field(default_factory=dict)


def ramp(slew, header):
    """Full 0 to 100 % time of a straight ramp with the given table slew."""
    share = (header.slew_upper_rise - header.slew_lower_rise) / 100.0
    return slew * header.slew_derate / share


def pwl(pin, stimulus, vdd, header):
    """PWL pairs (s, V) for one input pin."""
    level = stimulus.initial[pin]
    points = [(0.0, level * vdd)]
    for edge in sorted((e for e in stimulus.edges if e.pin == pin), key=lambda e: e.at):
        width = ramp(edge.slew, header)
        start = edge.at - width / 2
        if start * NS <= points[-1][0]:
            raise MeasureFailure(f"edges on {pin} overlap near {edge.at:.4g} ns")
        if edge.level == level:
            raise MeasureFailure(f"edge on {pin} at {edge.at:.4g} ns does not change the level")
        points.append((start * NS, level * vdd))
        points.append(((start + width) * NS, edge.level * vdd))
        level = edge.level
    return points


# Testbench

def node(pin):
    return pin.lower()


def testbench(cell, corner, method, sources=None, control=""):
    nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
    ports = []
    for port in cell.ports():
        if port in nodes:
            ports.append(nodes[port])
        elif port in cell.inputs or port in cell.outputs:
            ports.append(node(port))
        else:
            raise MeasureFailure(f"{cell.name} port {port} is not in the cell table")
    if sources is None:
        sources = "\n".join(f"Vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)"
                            for pin in cell.inputs)

    # Leave out an empty option card
    options = f".option {method.options}" if method.options.strip() else "* default options"
    loads = "\n".join(f"Cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs)
    return spice.render("cell_tb.spice", cell=cell.name, corner=corner.name,
                        models=kit.model_lib(), section=corner.section,
                        netlist=kit.netlist_for(corner, cell.name), temp=f"{corner.temp:g}",
                        options=options, vdd=f"{corner.vdd:g}", sources=sources,
                        ports=" ".join(ports), loads=loads, control=control)


def vectors(cell):
    voltages = [f"v({node(pin)})" for pin in (*cell.inputs, *cell.outputs)]
    currents = [f"i(vin_{node(pin)})" for pin in cell.inputs]
    return voltages + currents + ["i(vvpwr)", "i(vvpb)"]


def open_session(cell, corner, folder, method=CHOSEN):
    session = spice.Session(folder)
    circuit = folder / "circuit.spice"
    circuit.write_text(testbench(cell, corner, method))
    session.load(circuit)

    # Keep only ports and supply currents in memory
    session.checked("save " + " ".join(vectors(cell)))
    return session


def pwl_pairs(pin, stimulus, vdd, header):
    """PWL pairs of one pin as the deck writes them."""
    return [(float(f"{t:.6e}"), float(f"{v:.6g}")) for t, v in pwl(pin, stimulus, vdd, header)]


# Share of a step within which a stop counts as half a step off a corner, and the finer
# offsets tried after a whole step
HALF_STEP_MARGIN = 0.01
STOP_OFFSETS = (0.0, 0.25, 0.125, 0.375, 0.625, 0.75, 0.875)


def half_step_off(stop, corner, step):
    """True when stop lies an odd number of half steps after corner."""
    share = ((stop - corner) / step) % 1.0
    return abs(share - 0.5) < HALF_STEP_MARGIN


def stop_time(stimulus, cell, vdd, header, max_step_ns):
    """Stop time (s) a whole number of maximum steps after the last PWL corner, and no odd
    number of half steps after any corner.

    ngspice 45 stops with "Timestep too small" at the stop time when the stop lies an odd
    number of half maximum steps after a PWL corner (tran 1e-12 6.794e-09 0 5e-12 after
    a corner at 1.7615e-09 fails, 6.7615e-09 and 6.76275e-09 run). That corner need not be
    the last: a dlclkp_1 run whose clock ramp ends at 4.5125 ns and whose GATE ramp ends at
    6.25 ns fails at 7.265, 7.27 and 7.275 ns and runs at 7.2675 ns. The stop is therefore
    moved up to the next whole step after the last corner, and on by a fraction of a step
    where it would still lie half a step after another corner."""
    corners = sorted({t for pin in cell.inputs for t, _ in pwl_pairs(pin, stimulus, vdd, header)})
    last = corners[-1]
    step = max_step_ns * NS
    steps = math.ceil((stimulus.stop * NS - last) / step - 1e-6)
    for whole in range(steps, steps + 2):
        for offset in STOP_OFFSETS:
            stop = float(f"{last + (whole + offset) * step:.12g}")
            if not any(half_step_off(stop, corner, step) for corner in corners):
                return stop
    raise MeasureFailure(f"no stop near {stimulus.stop:.6g} ns keeps clear of half a step "
                         f"after every PWL corner")


# Time grid of a quiet transient

# Move each PWL corner or stop that the time grid of a quiet ngspice 45 run would reach end on
# (from GRID_AFTER_S short of it to half of GRID_LEAD_S past it) to GRID_LEAD_S before the grid
# point, so ngspice cuts a whole step to land on it. Left there, the summed time stops a few
# hundred ulp short, and ngspice drops the corner or takes a step of only the shortfall, which
# does not converge ("Timestep too small").
GRID_AFTER_S = 1e-16
GRID_LEAD_S = 1e-17


def clear_of_grid(corners, stop, max_step, step):
    """Moved corners {old: new} and the stop (all s), from a walk over the time points that
    ngspice 45 takes with tran step stop 0 max_step when no step is cut for accuracy.

    The walk follows dctran: the first step is step/100, is taken twice and then doubles up to
    max_step; a step that would pass the next breakpoint is cut to land on it; after landing,
    the step restarts at the smallest of twice the landing step, max_step and a tenth of the
    step before the cut or of the span to the next breakpoint. A circuit that cuts its own
    steps for accuracy leaves this grid for points set by its truncation error, which a
    corner meets end on only by chance."""
    points = sorted({corner for corner in corners if 0 < corner < stop}) + [stop]
    moved = {}

    # Start as at time zero, which is itself a breakpoint
    delta = min(min(stop / 100, step) / 10, 0.1 * min(stop / 50, points[0])) / 10
    time = 0.0
    grow = False
    index = 0
    while True:
        target = points[index]

        # Skip whole maximum steps up to the last two before the breakpoint
        if delta == max_step and target - time > 3 * max_step:
            time += (math.floor((target - time) / max_step) - 2) * max_step
        reach = time + delta

        # Move a breakpoint that this point would reach end on
        if target - GRID_AFTER_S < reach < target + GRID_LEAD_S / 2:
            target = reach - GRID_LEAD_S
            moved[points[index]] = target

        # Take a whole step short of the breakpoint
        if reach <= target:
            time = reach
            if grow:
                delta = min(2 * delta, max_step)
            grow = True
            continue

        # Land on the breakpoint with a cut step and restart the step
        index += 1
        if index == len(points):
            return {old: new for old, new in moved.items() if old != stop}, moved.get(stop, stop)
        landing = target - time
        time = target
        delta = min(2 * landing, max_step, 0.1 * min(delta, points[index] - target))


def corner_text(time):
    """A corner as the session writes it: six decimals, or twelve for a moved corner."""
    short = f"{time:.6e}"
    return short if float(short) == time else f"{time:.12e}"


def run_pairs(stimulus, cell, vdd, header, method):
    """PWL pairs of every input and the stop time (s) of one run, in a session or a batch
    deck, with the corners and the stop that the time grid would meet end on moved off it.
    A deck with no maximum step gets ngspice's own, min(tstep, span/50), which is tstep for
    runs of a few ns."""
    max_step_ns = method.max_step_ns or method.step_ns
    pairs = {pin: pwl_pairs(pin, stimulus, vdd, header) for pin in cell.inputs}
    stop = stop_time(stimulus, cell, vdd, header, max_step_ns)
    corners = [time for found in pairs.values() for time, _ in found]
    moved, stop = clear_of_grid(corners, stop, max_step_ns * NS, method.step_ns * NS)
    return {pin: [(moved.get(time, time), value) for time, value in found]
            for pin, found in pairs.items()}, stop


def pwl_text(pairs):
    """PWL pairs as a deck or an alter line writes them."""
    return " ".join(f"{corner_text(time)} {value:.6g}" for time, value in pairs)


def simulate(session, cell, corner, stimulus, loads, method=CHOSEN):
    """Apply a stimulus and output loads (pF) in a loaded session and run one transient."""
    header = kit.kit_header()
    pairs, stop = run_pairs(stimulus, cell, corner.vdd, header, method)
    for pin in cell.inputs:
        session.checked(f"alter @vin_{node(pin)}[pwl] = [ {pwl_text(pairs[pin])} ]")
    for pin in cell.outputs:
        session.checked(f"alter cload_{node(pin)} = {loads.get(pin, 0.0) * PF:.6e}")
    return session.tran(method.step_ns * NS, stop, method.max_step_ns * NS, vectors(cell))


# Waveform checks

def level_at(plot, pin, when_ns, vdd):
    time = plot.scale
    return float(np.interp(when_ns * NS, time, plot.vector(f"v({node(pin)})"))) / vdd


def expect_level(plot, pin, when_ns, level, vdd, what):
    share = level_at(plot, pin, when_ns, vdd)
    if abs(share - level) > RAIL_MARGIN:
        raise MeasureFailure(f"{pin} is at {share:.2f} of VDD {what} ({when_ns:.4g} ns), "
                             f"expected {level}")


def output_edge(plot, pin, direction, after_ns, vdd, header, method):
    """Times (ns) of the delay threshold and the two slew thresholds on one output edge."""
    time = plot.scale
    value = plot.vector(f"v({node(pin)})")
    delay_share = (header.delay_rise if direction == "rise" else header.delay_fall) / 100
    lower = (header.slew_lower_rise if direction == "rise" else header.slew_lower_fall) / 100
    upper = (header.slew_upper_rise if direction == "rise" else header.slew_upper_fall) / 100

    # Reject an output that passes the delay threshold more than once
    after = after_ns * NS
    rises = crossing.intervals(time, value, delay_share * vdd, "rise", after)
    falls = crossing.intervals(time, value, delay_share * vdd, "fall", after)
    if len(rises) + len(falls) != 1:
        raise MeasureFailure(f"{pin} crosses {delay_share:.0%} of VDD {len(rises)} times rising "
                             f"and {len(falls)} times falling after {after_ns:.4g} ns")

    find = crossing.METHODS[method.crossing]
    try:
        middle = find(time, value, delay_share * vdd, direction, after)
        low = find(time, value, lower * vdd, direction, after)
        high = find(time, value, upper * vdd, direction, after)
    except crossing.CrossingError as error:
        raise MeasureFailure(f"{pin}: {error}") from None
    return middle / NS, low / NS, high / NS


# Flop states

def data_inputs(cell):
    return [pin for pin in cell.inputs if pin not in cell.clocks]


def captures(cell, levels):
    """Bit a clock edge stores with the inputs at levels, or None when it depends on the
    bit already stored."""
    found = {cell.next_state(levels, stored) for stored in (0, 1)}
    return found.pop() if len(found) == 1 else None


def write_state(cell, levels, stored):
    """Input levels that store the given bit whatever was stored before: levels themselves,
    else levels with the fewest pins changed, earlier pins first."""
    pins = data_inputs(cell)
    for count in range(len(pins) + 1):
        for changed in itertools.combinations(pins, count):
            trial = {**levels, **{pin: 1 - levels[pin] for pin in changed}}
            if captures(cell, trial) == stored:
                return trial
    raise MeasureFailure(f"no input levels of {cell.short} store {stored}")


def delay_states(cell, arc, direction):
    """Side states of one delay arc: every data-input assignment in which the clock edge moves
    a flop's output to the new level, or the arc's own side levels."""
    pins = data_inputs(cell)
    if arc.recipe == "gate_clock":
        states = [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]
        states = [state for state in states if cell.gate_enabled(state)]
        if not states:
            raise MeasureFailure(f"no input levels of {cell.short} enable {arc.pin}")
        return states
    if arc.recipe != "flop_clock":
        return [arc.side_levels()]
    after = 1 if direction == "rise" else 0
    states = []
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        if cell.next_state(state, 1 - after) == after:
            states.append(state)
    if not states:
        raise MeasureFailure(f"no input levels of {cell.short} move {arc.pin} to {after}")
    return states


def slowest(figures):
    """Largest value of each table over the side states, each table on its own."""
    figures = list(figures)
    if not figures:
        raise MeasureFailure("no side state was measured")
    names = set(figures[0])
    for found in figures:
        if set(found) != names:
            raise MeasureFailure(f"side states give tables {sorted(found)} and {sorted(names)}")
        for name, value in found.items():
            if not (isinstance(value, float) and math.isfinite(value)):
                raise MeasureFailure(f"{name} is {value!r}, not a finite number")
    return {name: max(found[name] for found in figures) for name in figures[0]}


# Delay arcs

def tail(corner, load):
    return TAIL_NS[corner.name] + TAIL_NS_PER_PF[corner.name] * load


def delay_stimulus(cell, corner, arc, direction, slew, load, state=None):
    """Stimulus for one delay arc whose output makes the given edge (rise or fall); a flop
    arc needs the side state of its data inputs."""
    settle = SETTLE_NS[corner.name]
    header = kit.kit_header()
    width = ramp(slew, header)
    after = 1 if direction == "rise" else 0
    before = 1 - after

    if arc.recipe == "comb":
        sense = arc.timing_sense
        if sense not in ("positive_unate", "negative_unate"):
            raise MeasureFailure(f"arc {arc.name} needs a unate sense for recipe comb")
        final = after if sense == "positive_unate" else 1 - after
        initial = {pin: 0 for pin in cell.inputs}
        initial.update(arc.side_levels())
        initial[arc.related_pin] = 1 - final
        timed = Edge(arc.related_pin, final, settle + width / 2, slew)
        edges = [timed]

    elif arc.recipe == "latch_enable":
        # Open the latch on the old value, close it, move D, then open it again
        data = cell.latch["data_in"]
        enable, transparent = cell.latch_enable()
        initial = {pin: 0 for pin in cell.inputs}
        initial[data] = before
        initial[enable] = transparent
        close = Edge(enable, 1 - transparent, settle, SETUP_SLEW_NS)
        move = Edge(data, after, 2 * settle, SETUP_SLEW_NS)
        timed = Edge(enable, transparent, 3 * settle + width / 2, slew)
        edges = [close, move, timed]

    elif arc.recipe == "gate_clock":
        # Enable the gate with the clock low; for a falling output raise the clock first and
        # wait for the output to settle high
        if state is None:
            raise MeasureFailure(f"arc {arc.name} needs a side state")
        clock = cell.clock_gate["clock"]
        initial = {pin: 0 for pin in cell.inputs}
        initial.update(state)
        initial[clock] = 0
        if after:
            edges = []
            timed = Edge(clock, 1, settle + width / 2, slew)
        else:
            edges = [Edge(clock, 1, settle, SETUP_SLEW_NS)]
            timed = Edge(clock, 0, 2 * settle + tail(corner, load) + width / 2, slew)
        edges.append(timed)

    elif arc.recipe == "flop_clock":
        # Clock the opposite bit in, move the data inputs, then clock the new bit
        if state is None:
            raise MeasureFailure(f"arc {arc.name} needs a side state")
        clock = cell.ff["clocked_on"]
        write = write_state(cell, state, before)
        initial = {pin: 0 for pin in cell.inputs}
        initial.update(write)
        initial[clock] = 0
        edges = [Edge(clock, 1, settle, SETUP_SLEW_NS), Edge(clock, 0, 2 * settle, SETUP_SLEW_NS)]
        edges += [Edge(pin, level, 2.5 * settle, SETUP_SLEW_NS) for pin, level in state.items()
                  if write[pin] != level]
        # Start the timed edge once the written bit has settled on the load
        timed = Edge(clock, 1, max(4 * settle, 2 * settle + tail(corner, load)) + width / 2,
                     slew)
        edges.append(timed)

    else:
        raise MeasureFailure(f"unknown delay recipe {arc.recipe!r}")

    stop = timed.at + width / 2 + tail(corner, load)
    return Stimulus(initial, edges, timed, arc.pin, before, after, stop)


def delay_run(session, cell, corner, arc, direction, slew, load, method=CHOSEN, state=None):
    """Run one delay stimulus and check the output levels; returns the stimulus, the plot and
    the start of the timed ramp (ns)."""
    header = kit.kit_header()
    stimulus = delay_stimulus(cell, corner, arc, direction, slew, load, state)
    plot = simulate(session, cell, corner, stimulus, {arc.pin: load}, method)
    start = stimulus.timed.at - ramp(slew, header) / 2
    expect_level(plot, arc.pin, start, stimulus.before, corner.vdd, "before the timed edge")
    expect_level(plot, arc.pin, stimulus.stop, stimulus.after, corner.vdd, "at the end")
    return stimulus, plot, start


def measure_delay(session, cell, corner, arc, direction, slew, load, method=CHOSEN,
                  state=None):
    """Delay and output slew (ns) of one arc at one input slew (ns) and load (pF)."""
    delay, transition, _ = measure_delay_run(session, cell, corner, arc, direction, slew, load,
                                             method, state)
    return delay, transition


def measure_delay_run(session, cell, corner, arc, direction, slew, load, method=CHOSEN,
                      state=None):
    """Delay and output slew (ns) of one arc, and the run they came from as (stimulus, plot,
    start of the timed ramp in ns)."""
    header = kit.kit_header()
    stimulus, plot, start = delay_run(session, cell, corner, arc, direction, slew, load, method,
                                      state)
    middle, low, high = output_edge(plot, arc.pin, direction, start, corner.vdd, header, method)
    delay = middle - stimulus.timed.at
    transition = abs(high - low) / header.slew_derate
    return delay, transition, (stimulus, plot, start)

# Ring oscillator period, simulated and predicted

import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import borrow, counter, crossing, kit, liberty, raw, spice
from . import log as spicelog
from .borrow import RULE, SLACK
from .counter import CounterError, find_timing
from .methods import CHOSEN, NS, RAIL_MARGIN

ROOT = spice.ROOT
STA_FOLDER = ROOT / "sta"
LIBRARY = Path("build", "lib")
OUT = Path("build", "ring")

LATCH = "sky130_fd_sc_hd__dlxtp_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
STAGES = 11

# Periods left out at the start, and the fewest periods averaged after them
SETTLE_PERIODS = 3
LEAST_PERIODS = 5

# Largest spread of the averaged periods, as a share of their mean
SPREAD_LIMIT = 0.001

# Allowed error of the prediction, as a share of the simulated period
BOUND = 0.10

# Simulated time per ring stage (ns), about eleven periods at each corner, longer for the
# extracted ring, whose tt period was 1.5 times the plain one's (6.19 against 4.09 ns in
# doc/ring.md, run on 60d690e)
RUN_NS_PER_STAGE = {"tt": 4.0, "ss": 6.5, "ff": 3.0}
RUN_SCALE = {"plain": 1.0, "extracted": 1.6}

# Largest time step (ns). At the library's 5 ps step the tt period came out 0.13 % longer
# than at 1 ps and jittered by 0.5 ps from period to period, so the ring runs finer.
MAX_STEP_NS = 0.002

# Enable clock of the STA netlist (ns), and the arrival at the cut after its opening edge
CLOCK_NS = 1000.0
ARRIVAL_NS = 1.0

# Slew at the cut: first guess, runs allowed, and the change that counts as settled (ns)
FIRST_SLEW_NS = 0.05
SLEW_RUNS = 10
SLEW_SETTLED_NS = 1e-5

# OpenSTA prints six decimals here, so its own sums agree to within this (ns)
STA_TOLERANCE_NS = 1e-4

# Slew of the ideal enable clock (ns)
ENABLE_SLEW_NS = 0.0


class RingError(Exception):
    pass


def edge_word(edge):
    return {"rise": "rising", "fall": "falling"}[edge]


def other(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def shown(path):
    path = Path(path)
    resolved = path.resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


# Period from a waveform

@dataclass(frozen=True)
class Period:
    mean: float
    spread: float
    periods: tuple
    settled: int

    @property
    def count(self):
        return len(self.periods)


def rising_crossings(time, value, level):
    """Times of every rising crossing of level, each on the cubic through its samples."""
    try:
        found = crossing.intervals(time, value, level, "rise")
        return [crossing.cubic(time, value, level, "rise", after=time[index])
                for index in found]
    except crossing.CrossingError as error:
        raise RingError(f"ring waveform: {error}") from None


def period(time, value, vdd, settle=SETTLE_PERIODS, least=LEAST_PERIODS):
    """Mean of the periods after the first settle ones, between rising crossings of half the
    supply; a ring that stops, never swings to its rails or spreads past the limit fails."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise RingError(f"ring waveform: supply must be a positive number, not {vdd!r}")
    times = rising_crossings(time, value, vdd / 2)
    periods = np.diff(times)
    if len(periods) < settle + least:
        raise RingError(f"the ring made {len(periods)} whole periods; {settle} are left to "
                        f"settle and at least {least} are averaged")

    # Require a full swing over the averaged periods
    window = (time >= times[settle]) & (time <= times[-1])
    low, high = float(value[window].min()), float(value[window].max())
    if low > RAIL_MARGIN * vdd or high < (1 - RAIL_MARGIN) * vdd:
        raise RingError(f"the ring swings from {low:.3f} V to {high:.3f} V, not within "
                        f"{RAIL_MARGIN:.0%} of both rails of {vdd:g} V")
    used = periods[settle:]
    mean = float(np.mean(used))
    spread = float((used.max() - used.min()) / mean)
    if spread > SPREAD_LIMIT:
        raise RingError(f"the ring's {len(used)} periods after the first {settle} spread by "
                        f"{spread:.3%} of their mean {mean / NS:.5f} ns, past "
                        f"{SPREAD_LIMIT:.1%}")
    return Period(mean, spread, tuple(float(item) for item in used), settle)


# Deck

def nets(stages):
    """Input and output net of each stage; the inverter closes the loop on n0."""
    return [(f"n{index - 1}", f"n{index}") for index in range(1, stages + 1)] + \
        [(f"n{stages}", "n0")]


def instance(name, cell, connections):
    ports = kit.subckt_ports(cell)
    try:
        return f"X{name} " + " ".join(connections[port] for port in ports) + f" {cell}"
    except KeyError as error:
        raise RingError(f"{cell} has port {error.args[0]}, which the ring does not "
                        f"connect") from None


def check_stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise RingError(f"the ring needs a whole number of latch stages of at least 1, "
                        f"not {stages!r}")


def cells_netlist(corner, folder):
    """The netlist file that the ring deck includes: the kit's SPICE, or for the extracted
    kind one file in the run folder with the extracted latch and inverter."""
    if corner.netlist == "plain":
        return kit.cell_netlist()
    path = Path(folder) / "cells.spice"
    path.write_text("* extracted ring cells\n" + "".join(
        kit.netlist_for(corner, cell).read_text() for cell in (LATCH, INVERTER)))
    return path


def deck(corner, stages=STAGES, control="", netlist=None):
    check_stages(stages)
    supplies = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
    lines = []
    for index, (source, target) in enumerate(nets(stages), 1):
        if index <= stages:
            connections = {**supplies, "D": source, "GATE": "gate", "Q": target}
            lines.append(instance(f"stage{index}", LATCH, connections))
        else:
            connections = {**supplies, "A": source, "Y": target}
            lines.append(instance(f"stage{index}", INVERTER, connections))
    initial = [f"v(n0)={corner.vdd:g}"] + [f"v(n{index})=0" for index in range(1, stages + 1)]
    options = f".option {CHOSEN.options}" if CHOSEN.options.strip() else "* default options"
    return spice.render("ring.spice", stages=str(stages), corner=corner.name,
                        models=kit.model_lib(), section=corner.section,
                        netlist=netlist or kit.cell_netlist(), temp=f"{corner.temp:g}",
                        options=options, vdd=f"{corner.vdd:g}", ring="\n".join(lines),
                        initial=" ".join(initial), control=control)


def run_stop(corner, stages, max_step_ns=MAX_STEP_NS):
    """Stop time (s), a whole number of maximum steps."""
    steps = round(RUN_NS_PER_STAGE[corner.name] * RUN_SCALE[corner.netlist] * (stages + 1) /
                  max_step_ns)
    return steps * max_step_ns * NS


@dataclass(frozen=True)
class Simulated:
    period: Period
    stop: float
    transients: int
    cpu_s: float


def simulate(corner, stages=STAGES, folder=None, max_step_ns=MAX_STEP_NS):
    """Run the ring once in an ngspice session and take its period from the raw file."""
    folder = Path(folder) if folder is not None else spice.run_folder("ring", *corner.folder())
    folder.mkdir(parents=True, exist_ok=True)
    circuit = folder / "ring.spice"
    circuit.write_text(deck(corner, stages, netlist=cells_netlist(corner, folder)))
    stop = run_stop(corner, stages, max_step_ns)
    try:
        with spice.Session(folder) as session:
            session.load(circuit)
            session.checked("save v(n0)")
            plot = session.tran(CHOSEN.step_ns * NS, stop, max_step_ns * NS, ["v(n0)"])
            cpu = session.cpu_seconds()
            transients = session.transients
        cut = plot.vector("v(n0)")
    except (spice.SpiceError, spicelog.LogError, raw.RawError) as error:
        raise RingError(f"ring at {corner.name}: {error}") from None
    found = period(plot.scale, cut, corner.vdd)
    return Simulated(found, stop, transients, cpu)


# STA netlist and script

def verilog(stages=STAGES, gate="gate"):
    """The same ring as a Verilog netlist, cut at the first D. A copy of the first stage
    loads the inverter where the loop is cut."""
    check_stages(stages)
    wires = ", ".join(f"n{index}" for index in range(1, stages + 2))
    lines = ["module ring (in, gate);", "  input in;", "  input gate;", f"  wire {wires};"]
    source = "in"
    for index in range(1, stages + 1):
        lines.append(f"  {LATCH} stage{index} (.D({source}), .GATE({gate}), "
                     f".Q(n{index}));")
        source = f"n{index}"
    lines.append(f"  {INVERTER} stage{stages + 1} (.A({source}), .Y(n{stages + 1}));")
    lines.append(f"  {LATCH} cut (.D(n{stages + 1}), .GATE({gate}), .Q());")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(libraries, netlist, stages, slews):
    values = {"libraries": "{" + " ".join(str(Path(path).resolve()) for path in libraries)
              + "}",
              "netlist": Path(netlist).resolve(), "stages": stages,
              "clock_period": f"{CLOCK_NS:g}", "arrival": f"{ARRIVAL_NS:g}",
              "rise_slew": f"{slews['rise']:.6g}", "fall_slew": f"{slews['fall']:.6g}"}
    lines = [f"set {name} {value}" for name, value in values.items()]
    return "\n".join(lines + [f"source {STA_FOLDER / 'ring.tcl'}", ""])


def run_sta(script, folder):
    """Run one OpenSTA script; a non-zero exit, a time-out or any warning fails."""
    try:
        text = borrow.run_sta(script, Path(folder))
    except borrow.BorrowError as error:
        raise RingError(str(error)) from None
    warnings = [line.strip() for line in text.splitlines()
                if re.search(r"\b(Warning|Error)\b", line)]
    if warnings:
        raise RingError(f"OpenSTA in {shown(folder)}: {warnings[0]}"
                        + (f" (and {len(warnings) - 1} more)" if len(warnings) > 1 else ""))
    return text


# OpenSTA report

MARKER = re.compile(r"^ring: (?P<edge>rise|fall) (?P<stage>\d+)$")
END = "ring: end"
PIN = re.compile(r"^(?P<instance>[^\s/]+)/(?P<pin>\S+) \((?P<cell>\S+)\)$")
STEPS = counter.STEPS | {"time given to startpoint", "time borrowed from endpoint"}
BORROWING = "Time Borrowing Information"
BORROW_LINE = re.compile(r"^(?P<text>\S.*?)\s+(?P<value>-?\d+\.\d+)$")
BORROW_TEXT = {"gate pulse width", "library setup time", "max time borrow",
               "actual time borrow"}
EDGES = {"^": "rise", "v": "fall"}


def sections(text):
    """Report of each marked stage, as {(edge, stage): lines}; output outside the markers
    or a missing end fails."""
    found, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        marked = MARKER.match(line.strip())
        if marked:
            current = (marked.group("edge"), int(marked.group("stage")))
            if current in found:
                raise RingError(f"OpenSTA report line {number}: a second section "
                                f"{line.strip()!r}")
            found[current] = []
        elif line.strip() == END:
            ended = True
            current = None
        elif current is not None:
            found[current].append(line)
        elif line.strip():
            raise RingError(f"OpenSTA report line {number}: unparsed line {line!r}")
    if not ended:
        raise RingError("OpenSTA report has no end line; the script did not finish")
    return found


def path_rows(lines, where):
    """Headers, rows and borrowing figures of one path, with each row's edge as rise or fall;
    None when OpenSTA found no path. Every line must be a known header, step, pin, clock,
    slack or borrowing line."""
    if [line.strip() for line in lines if line.strip()] == ["No paths found."]:
        return None
    stripped = [line.strip() for line in lines]
    cut = stripped.index(BORROWING) if BORROWING in stripped else len(lines)
    borrowing = {}
    for number, line in enumerate(lines[cut + 1:], cut + 2):
        if not line.strip() or RULE.match(line.strip()):
            continue
        found = BORROW_LINE.match(line.strip())
        if not found or found.group("text") not in BORROW_TEXT:
            raise RingError(f"{where} line {number}: unparsed line {line!r}")
        borrowing[found.group("text")] = float(found.group("value"))
    try:
        headers, rows = counter.path_rows(lines[:cut], where, STEPS)
    except CounterError as error:
        raise RingError(str(error)) from None
    return headers, [replace(row, edge=EDGES.get(row.edge)) for row in rows], borrowing


@dataclass(frozen=True)
class Stage:
    index: int
    instance: str
    cell: str
    input_edge: str
    output_edge: str
    input_slew: float
    load: float
    delay: float
    slew: float


@dataclass
class Segment:
    given: float
    arrival: float
    stages: list
    end_pin: str
    end_slew: float


def stage_index(instance, stages):
    found = re.fullmatch(r"stage(\d+)", instance)
    index = int(found.group(1)) if found else None
    if index is None or not 1 <= index <= stages + 1:
        return None
    return index


def segment(parsed, edge, number, stages, where):
    """One segment of the ring, from latch stage number to the next latch's D, as read by
    path_rows. The stage's D must launch it, and each cell on it must carry the edge of its
    place in the ring."""
    if parsed is None:
        raise RingError(f"{where}: OpenSTA found no path through stage{number}/Q")
    _, rows, _ = parsed
    end = next((index for index, row in enumerate(rows) if row.text == "data arrival time"),
               None)
    if end is None:
        raise RingError(f"{where}: no data arrival time")
    arrival_rows = rows[:end]
    given = [row.delay for row in arrival_rows if row.text == "time given to startpoint"]
    if len(given) != 1:
        raise RingError(f"{where}: stage{number} is not launched by its D input (no time "
                        f"given to startpoint)")
    slacks = [SLACK.match(row.text).group(1) for row in rows if SLACK.match(row.text)]
    if slacks != ["MET"]:
        raise RingError(f"{where}: slack {slacks}, expected one MET")

    # Pair each cell's input pin with its output pin; the last pin ends the segment
    pins = [(PIN.match(row.text), row) for row in arrival_rows if PIN.match(row.text)]
    if len(pins) < 3 or len(pins) % 2 == 0:
        raise RingError(f"{where}: {len(pins)} pins on the path, expected a D, pairs of "
                        f"cell pins and an end pin")
    found = []
    expected = [number] if number < stages else [number, number + 1]
    for (entry, entry_row), (exit_, exit_row) in zip(pins[:-1:2], pins[1:-1:2]):
        if entry.group("instance") != exit_.group("instance"):
            raise RingError(f"{where}: {entry.group(0)} is followed by {exit_.group(0)}")
        index = stage_index(entry.group("instance"), stages)
        if index is None:
            raise RingError(f"{where}: {entry.group('instance')} is not a ring stage")
        cell = entry.group("cell")
        if exit_row.delay is None or exit_row.cap is None or exit_row.slew is None \
                or entry_row.slew is None:
            raise RingError(f"{where}: {exit_.group(0)} lacks its load, slew or delay")
        found.append(Stage(index, entry.group("instance"), cell, entry_row.edge,
                           exit_row.edge, entry_row.slew, exit_row.cap, exit_row.delay,
                           exit_row.slew))
    if [item.index for item in found] != expected:
        raise RingError(f"{where}: stages {[item.index for item in found]} on the path, "
                        f"expected {expected}")

    # Require the cell, pins and edge of each place
    for item, (entry, _), (exit_, _) in zip(found, pins[:-1:2], pins[1:-1:2]):
        latch = item.index <= stages
        cell, pin_in, pin_out = (LATCH, "D", "Q") if latch else (INVERTER, "A", "Y")
        edge_in, edge_out = edge, (edge if latch else other(edge))
        if (item.cell, entry.group("pin"), exit_.group("pin")) != (cell, pin_in, pin_out):
            raise RingError(f"{where}: stage{item.index} is {item.cell} "
                            f"{entry.group('pin')} to {exit_.group('pin')}, expected {cell} "
                            f"{pin_in} to {pin_out}")
        if (item.input_edge, item.output_edge) != (edge_in, edge_out):
            raise RingError(f"{where}: stage{item.index} goes {item.input_edge} to "
                            f"{item.output_edge}, expected {edge_in} to {edge_out}")
        for name, value in (("delay", item.delay), ("slew", item.slew),
                            ("input slew", item.input_slew), ("load", item.load)):
            if value <= 0:
                raise RingError(f"{where}: stage{item.index} shows a {name} of {value:.5f}")
    last, last_row = pins[-1]
    expected_end = f"stage{number + 1}" if number < stages else "cut"
    end_edge = edge if number < stages else other(edge)
    if (last.group("instance"), last.group("pin"), last_row.edge) != \
            (expected_end, "D", end_edge):
        raise RingError(f"{where}: the path ends at {last.group(0)} "
                        f"({last_row.edge}), expected {expected_end}/D ({end_edge})")
    if last_row.slew is None or last_row.slew <= 0:
        raise RingError(f"{where}: {last.group(0)} shows no slew")
    arrival = arrival_rows[-1].time
    if abs(given[0] + sum(item.delay for item in found) - arrival) > STA_TOLERANCE_NS:
        raise RingError(f"{where}: the arrival {arrival:.5f} ns is not the time given to the "
                        f"startpoint plus the stage delays")
    return Segment(given[0], arrival, found, last.group(0), last_row.slew)


@dataclass
class Half:
    edge: str
    delay: float
    stages: list
    end_slew: float


def half_periods(text, stages):
    """Rising and falling half of the loop, each the sum of its stage delays; a missing or
    zero stage fails."""
    found = sections(text)
    missing = [f"{edge} {number}" for edge in ("rise", "fall")
               for number in range(1, stages + 1)
               if (edge, number) not in found]
    if missing:
        raise RingError(f"OpenSTA report lacks the sections {', '.join(missing)}")
    extra = sorted(set(found) - {(edge, number) for edge in ("rise", "fall")
                                  for number in range(1, stages + 1)})
    if extra:
        raise RingError(f"OpenSTA report has unexpected sections {extra}")

    # Require every stage of both halves before anything else
    parsed = {key: path_rows(lines, f"OpenSTA {edge_word(key[0])} segment from "
                                    f"stage{key[1]}") for key, lines in found.items()}
    absent = [f"stage{number} {edge_word(edge)}" for edge in ("rise", "fall")
              for number in range(1, stages + 1) if parsed[(edge, number)] is None]
    if absent:
        raise RingError(f"{len(absent)} of {2 * stages} segments are missing from the OpenSTA "
                        f"report ({', '.join(absent[:4])}{', ...' if len(absent) > 4 else ''})"
                        f"; the ring has {stages + 1} stages and each must show a delay")
    halves = {}
    for edge in ("rise", "fall"):
        chain, given = [], ARRIVAL_NS
        end_slew = None
        for number in range(1, stages + 1):
            where = f"OpenSTA {edge_word(edge)} segment from stage{number}"
            part = segment(parsed[(edge, number)], edge, number, stages, where)
            if abs(part.given - given) > STA_TOLERANCE_NS:
                raise RingError(f"{where}: time given to startpoint {part.given:.5f} ns, "
                                f"but the edge reached stage{number}/D at {given:.5f} ns")
            chain += part.stages
            given = part.arrival
            end_slew = part.end_slew
        delay = sum(item.delay for item in chain)
        if abs(given - ARRIVAL_NS - delay) > STA_TOLERANCE_NS:
            raise RingError(f"OpenSTA {edge_word(edge)} half: arrival {given:.5f} ns less the "
                            f"launch {ARRIVAL_NS:g} ns is not the sum of the stage delays")
        halves[edge] = Half(edge, delay, chain, end_slew)
    return halves


# Own sum from the written tables

def lookup(index_1, index_2, values, x, y):
    """Bilinear lookup that extrapolates from the edge intervals, as OpenSTA does beyond a
    table; returns the value and the largest distance outside the table on either axis."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)) or len(index_1) < 2 or len(index_2) < 2:
        raise RingError(f"table of shape {values.shape} does not fit its index of "
                        f"{len(index_1)} by {len(index_2)} points")
    if not (math.isfinite(x) and math.isfinite(y)):
        raise RingError(f"lookup at ({x!r}, {y!r}) is not at finite numbers")
    i = min(max(int(np.searchsorted(index_1, x, side="right")) - 1, 0), len(index_1) - 2)
    j = min(max(int(np.searchsorted(index_2, y, side="right")) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    value = ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
             + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
    outside = max(index_1[0] - x, x - index_1[-1], index_2[0] - y, y - index_2[-1], 0.0)
    return float(value), float(outside)


def find_arc(arcs, cell, pin_in, pin_out, timing_type, where):
    try:
        return find_timing(arcs, cell, pin_out, pin_in, {timing_type}, where)
    except CounterError as error:
        raise RingError(str(error)) from None


def table_value(arc, table, x, y, where):
    if table not in arc["tables"]:
        raise RingError(f"{where}: {arc['related_pin']} to {arc['pin']} has no {table}")
    return lookup(arc["index_1"], arc["index_2"], arc["tables"][table], x, y)


def own_figures(arcs, item, where):
    """Delay and slew of one stage from the written tables at OpenSTA's input slew and load,
    with the distance of the delay lookup outside its table, and the D arc's own slew.

    OpenSTA carries the slew of the enable arc to a transparent latch's Q, so a latch
    stage's slew is the GATE to Q table at the ideal enable's zero slew."""
    latch = item.cell == LATCH
    pin_in, pin_out = ("D", "Q") if latch else ("A", "Y")
    arc = find_arc(arcs, item.cell, pin_in, pin_out, "combinational", where)
    delay, outside = table_value(arc, f"cell_{item.output_edge}", item.input_slew, item.load,
                                 where)
    own_slew, distance = table_value(arc, f"{item.output_edge}_transition", item.input_slew,
                                     item.load, where)
    outside = max(outside, distance)
    slew = own_slew
    if latch:
        enable = find_arc(arcs, item.cell, "GATE", "Q", "rising_edge", where)
        slew, _ = table_value(enable, f"{item.output_edge}_transition", ENABLE_SLEW_NS,
                              item.load, where)
    return delay, slew, outside, own_slew


def check_own_sums(halves, libraries):
    """Hold each stage's OpenSTA delay and slew to a lookup in the written tables. Returns
    the largest delay and slew gaps, the farthest delay lookup outside a table (ns or pF),
    and the largest gap between a latch's slew in OpenSTA and its D arc's own (ns)."""
    arcs = {}
    for path in libraries:
        for cell, found in liberty.read_arcs(path).items():
            arcs.setdefault(cell, []).extend(found)
    delay_gap = slew_gap = outside = d_arc_gap = 0.0
    for half in halves.values():
        for item in half.stages:
            where = f"stage{item.index} {edge_word(half.edge)} half"
            delay, slew, distance, own_slew = own_figures(arcs, item, where)
            outside = max(outside, distance)
            delay_gap = max(delay_gap, abs(item.delay - delay))
            slew_gap = max(slew_gap, abs(item.slew - slew))
            d_arc_gap = max(d_arc_gap, abs(item.slew - own_slew))
            for name, sta, own in (("delay", item.delay, delay), ("slew", item.slew, slew)):
                if abs(sta - own) > STA_TOLERANCE_NS:
                    raise RingError(f"{where}: OpenSTA {name} {sta:.6f} ns, the written "
                                    f"table gives {own:.6f} ns")
    return OwnSum(delay_gap, slew_gap, outside, d_arc_gap)


@dataclass(frozen=True)
class OwnSum:
    delay_gap: float
    slew_gap: float
    outside: float
    d_arc_slew_gap: float


# Prediction

@dataclass
class Prediction:
    period: float
    halves: dict
    slews: dict
    runs: int
    libraries: list
    unreleased: list = field(default_factory=list)
    own: OwnSum | None = None


def predict(libraries, folder, stages=STAGES, netlist_text=None):
    """Period (ns) from OpenSTA on the given libraries, with the slew at the cut iterated
    until it equals the slew at the loop's end, and each stage held to the tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ring.v"
    netlist.write_text(verilog(stages) if netlist_text is None else netlist_text)
    slews = {"rise": FIRST_SLEW_NS, "fall": FIRST_SLEW_NS}
    for run in range(1, SLEW_RUNS + 1):
        text = run_sta(sta_script(libraries, netlist, stages, slews), folder)
        halves = half_periods(text, stages)

        # The rising half ends in a falling edge at the cut, and the other way round
        ends = {"rise": halves["fall"].end_slew, "fall": halves["rise"].end_slew}
        if all(abs(ends[edge] - slews[edge]) <= SLEW_SETTLED_NS for edge in ends):
            result = Prediction(halves["rise"].delay + halves["fall"].delay, halves, slews, run,
                                [Path(path) for path in libraries])
            result.own = check_own_sums(halves, libraries)
            return result
        slews = ends
    raise RingError(f"the slew at the cut did not settle in {SLEW_RUNS} OpenSTA runs "
                    f"(last {slews['rise']:.5f} ns rising, {slews['fall']:.5f} ns falling)")


def library_files(library, corner_name, netlist="plain"):
    """Merged library of the corner and kind, and the unreleased file of each ring cell that
    is left out of it; a cell in neither place fails."""
    merged = Path(library, f"{liberty.library_name(corner_name, netlist=netlist)}.lib")
    if not (ROOT / merged).is_file():
        raise RingError(f"{merged} is missing; make it with make merge or make sample")
    text = (ROOT / merged).read_text()
    files, unreleased = [merged], []
    for cell in (LATCH, INVERTER):
        if re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M):
            continue
        aside = liberty.unreleased_folder(liberty.kind_folder(library, netlist),
                                          corner_name) / f"{cell}.lib"
        if not (ROOT / aside).is_file():
            raise RingError(f"{cell} is neither in {merged} nor in {aside}")
        files.append(aside)
        unreleased.append(cell)
    return files, unreleased


def kit_file(corner_name, folder):
    """Kit Liberty header with the two ring cells, as a run-time copy in the run folder."""
    header, latch = kit.kit_cell_text(corner_name, LATCH)
    _, inverter = kit.kit_cell_text(corner_name, INVERTER)
    path = Path(folder) / f"kit_{corner_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + latch + "\n" + inverter + "\n}\n")
    return path


# Comparison

def relative_error(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0 \
            or predicted <= 0:
        raise RingError(f"periods must be positive numbers, got predicted {predicted!r} and "
                        f"simulated {simulated!r}")
    return (predicted - simulated) / simulated


def within_bound(predicted, simulated, bound=BOUND):
    return abs(relative_error(predicted, simulated)) <= bound


@dataclass
class CornerResult:
    corner: str
    stages: int
    simulated: Simulated | None = None
    prediction: Prediction | None = None
    kit: Prediction | None = None
    halved: Simulated | None = None
    problems: list = field(default_factory=list)
    netlist: str = "plain"

    @property
    def label(self):
        """The corner as the printout names it: tt, or extracted tt."""
        return self.corner if self.netlist == "plain" else f"{self.netlist} {self.corner}"

    @property
    def error(self):
        return relative_error(self.prediction.period, self.simulated.period.mean / NS)

    @property
    def kit_error(self):
        return relative_error(self.kit.period, self.simulated.period.mean / NS)

    @property
    def passed(self):
        return not self.problems and self.simulated is not None \
            and self.prediction is not None and self.kit is not None \
            and within_bound(self.prediction.period, self.simulated.period.mean / NS)


def run_corner(corner_name, stages=STAGES, library=LIBRARY, out=OUT, halved=False,
               netlist="plain"):
    corner = kit.corner(corner_name, netlist)
    result = CornerResult(corner_name, stages, netlist=netlist)
    folder = ROOT / out / Path(*corner.folder())
    try:
        files, unreleased = library_files(library, corner_name, netlist)
        result.prediction = predict([ROOT / path for path in files], folder / "sta", stages)
        result.prediction.libraries = files
        result.prediction.unreleased = unreleased
        result.kit = predict([kit_file(corner_name, folder / "kit")], folder / "kit", stages)
        result.simulated = simulate(corner, stages, spice.run_folder("ring", *corner.folder()))
        if halved:
            result.halved = simulate(corner, stages,
                                     spice.run_folder("ring", *corner.folder()[:-1],
                                                      f"{corner_name}-halved"),
                                     MAX_STEP_NS / 2)
    except (RingError, kit.KitError, liberty.LibertyError) as error:
        result.problems.append(str(error))
        return result
    if not within_bound(result.prediction.period, result.simulated.period.mean / NS):
        result.problems.append(
            f"predicted {result.prediction.period:.5f} ns is {result.error:+.2%} off the "
            f"simulated {result.simulated.period.mean / NS:.5f} ns, past the "
            f"{BOUND:.0%} bound")
    return result


def run_all(corners, stages=STAGES, library=LIBRARY, out=OUT, jobs=None, halved=False,
            extracted=()):
    """Results of the plain ring at each corner, then of the extracted ring at each of
    extracted."""
    runs = [(name, "plain") for name in corners] + [(name, "extracted") for name in extracted]
    workers = max(1, min(jobs or spice.jobs(), len(runs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: run_corner(run[0], stages, library, out, halved,
                                                    run[1]), runs))


# Printout

def note(result):
    if result.prediction is None or not result.prediction.unreleased:
        return ""
    names = ", ".join(cell.removeprefix("sky130_fd_sc_hd__")
                      for cell in result.prediction.unreleased)
    return f"reads the unreleased {names} file, not a signed-off library"


def table_lines(results):
    lines = ["| Corner | Netlist | Simulated (ns) | Spread | Periods | Predicted (ns) | Error | "
             "Kit Liberty (ns) | Kit error | Note |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result.simulated is None or result.prediction is None or result.kit is None:
            lines.append(f"| {result.corner} | {result.netlist} | failed | | | | | | | |")
            continue
        simulated = result.simulated.period
        lines.append(f"| {result.corner} | {result.netlist} | {simulated.mean / NS:.4f} | "
                     f"{simulated.spread:.4%} | "
                     f"{simulated.count} | {result.prediction.period:.4f} | "
                     f"{result.error:+.2%} | {result.kit.period:.4f} | "
                     f"{result.kit_error:+.2%} | {note(result)} |")
    return lines


CSV_FIELDS = ("corner", "netlist", "stages", "simulated_ns", "spread_pct", "periods_averaged",
              "predicted_ns", "error_pct", "kit_predicted_ns", "kit_error_pct",
              "unreleased_cells")


def write_csv(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_FIELDS)
        for result in results:
            if result.simulated is None or result.prediction is None or result.kit is None:
                continue
            simulated = result.simulated.period
            writer.writerow([result.corner, result.netlist, result.stages,
                             f"{simulated.mean / NS:.5f}",
                             f"{100 * simulated.spread:.4f}", simulated.count,
                             f"{result.prediction.period:.5f}", f"{100 * result.error:.3f}",
                             f"{result.kit.period:.5f}", f"{100 * result.kit_error:.3f}",
                             " ".join(result.prediction.unreleased)])


def report(results, run, stages):
    lines = ["# Ring period", "",
             f"This file is written by `{run['command']}`. It gives the period of a ring of "
             f"{stages} sky130_fd_sc_hd__dlxtp_1 stages with GATE held high and one "
             f"sky130_fd_sc_hd__inv_1 at each corner, simulated in ngspice on the kit's plain "
             f"netlists and predicted by OpenSTA from the written plain Liberty, and where the "
             f"netlist column says extracted, simulated on the project's extracted netlists "
             f"and predicted from the extracted Liberty. The kit's own Liberty's prediction "
             f"is beside each.", "",
             "| Run | |", "|---|---|",
             f"| Commit | {run['commit']} |", f"| Date | {run['date']} |",
             f"| Machine | {run['cpu']} |", f"| Simulator | {run['ngspice']} |",
             f"| STA | {run['sta']} |", "", "## Periods", ""]
    lines += table_lines(results)
    lines += ["", "## Halves and own lookups", "",
              "Each stage's delay and slew in OpenSTA's report is looked up again in the "
              "tables that OpenSTA read, at the input slew and load that OpenSTA prints. "
              "OpenSTA carries the GATE to Q slew to a transparent latch's Q, so a latch "
              "stage's slew is held to that arc at the ideal enable's zero slew, and the last "
              "column gives how far it lies from the D to Q arc's own slew.", "",
              "| Corner | Liberty | Rising half (ns) | Falling half (ns) | Slew at the cut, "
              "rising / falling (ns) | OpenSTA runs | Largest delay gap (ps) | Largest slew "
              "gap (ps) | Farthest delay lookup outside a table (ns or pF) | Latch slew "
              "against the D arc (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for name, prediction in (("written", result.prediction), ("kit", result.kit)):
            if prediction is None or prediction.own is None:
                continue
            own = prediction.own
            lines.append(f"| {result.label} | {name} | {prediction.halves['rise'].delay:.6f} | "
                         f"{prediction.halves['fall'].delay:.6f} | "
                         f"{prediction.slews['rise']:.6f} / {prediction.slews['fall']:.6f} | "
                         f"{prediction.runs} | {1000 * own.delay_gap:.3f} | "
                         f"{1000 * own.slew_gap:.3f} | {own.outside:.6f} | "
                         f"{1000 * own.d_arc_slew_gap:.3f} |")
    lines += ["", "## Simulation", "",
              "| Corner | Simulated time (ns) | Periods averaged | ngspice CPU (s) |",
              "|---|---|---|---|"]
    for result in results:
        if result.simulated is not None:
            lines.append(f"| {result.label} | {result.simulated.stop / NS:g} | "
                         f"{result.simulated.period.count} | {result.simulated.cpu_s:.0f} |")
    step_lines = ["", "## Time step", "",
                  f"The ring runs with a largest time step of {1000 * MAX_STEP_NS:g} ps. For "
                  f"this report each corner was run again at half that step, and the table "
                  f"gives how far the period moved.", "",
                  f"| Corner | Period at {1000 * MAX_STEP_NS:g} ps (ns) | Period at "
                  f"{500 * MAX_STEP_NS:g} ps (ns) | Change | ngspice CPU at the half step (s) |",
                  "|---|---|---|---|---|"]
    for result in results:
        if result.halved is not None:
            coarse, fine = result.simulated.period.mean, result.halved.period.mean
            step_lines.append(f"| {result.label} | {coarse / NS:.5f} | {fine / NS:.5f} | "
                              f"{(coarse - fine) / fine:+.4%} | {result.halved.cpu_s:.0f} |")
    return "\n".join(lines + step_lines) + "\n"


def main(corners, stages=STAGES, library=LIBRARY, out=OUT, report_path=None,
         command="python -m amber_gate ring", jobs=None, extracted=()):
    check_stages(stages)
    for name in [*corners, *extracted]:
        kit.corner(name)
    places = [*corners, *(f"extracted {name}" for name in extracted)]
    print(f"ring: {stages} dlxtp_1 stages and one inv_1 at {', '.join(places)}, libraries "
          f"from {library}", file=sys.stderr)
    results = run_all(corners, stages, library, out, jobs, halved=report_path is not None,
                      extracted=extracted)
    for line in table_lines(results):
        print(line)
    csv_path = ROOT / out / "periods.csv"
    write_csv(results, csv_path)
    print(f"wrote {shown(csv_path)}", file=sys.stderr)
    failed = 0
    for result in results:
        if result.passed:
            print(f"PASS ring {result.label}: predicted {result.prediction.period:.5f} ns, "
                  f"simulated {result.simulated.period.mean / NS:.5f} ns "
                  f"({result.error:+.2%}, bound {BOUND:.0%})"
                  + (f"; {note(result)}" if note(result) else ""))
            continue
        failed += 1
        for problem in result.problems or ["no result"]:
            print(f"FAIL ring {result.label}: {problem}")
    if report_path is not None and not failed:
        Path(report_path).write_text(report(results, borrow.run_name(command, report_path), stages))
        print(f"wrote {report_path}", file=sys.stderr)
    elif report_path is not None:
        print(f"{report_path} is left as it was, because the ring failed", file=sys.stderr)
    return 1 if failed else 0

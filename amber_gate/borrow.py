# Latch time borrowing against OpenSTA

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, checkout, crossing, kit, liberty, spice, tables
from .methods import (CHOSEN, NS, RAIL_MARGIN, SETTLE_NS, SETUP_SLEW_NS, Edge, MeasureFailure,
                      Stimulus, level_at, node, open_session, ramp, simulate, tail)

ROOT = spice.ROOT
STA_FOLDER = ROOT / "sta"
LIBRARY = ROOT / "lib"
CORNER = "tt"

# Enable clock (ns), and the one input slew (ns) and Q load (pF) of every point
PERIOD_NS = 4.0
PHASE_NS = 2.0
SLEW_NS = 0.122474
LOAD_PF = 0.01

# D arrivals (ns from the opening edge), and the distance of the two points that straddle
# the written setup limit
BEFORE_NS = (-0.5, -0.25)
INSIDE_NS = (0.25, 0.75, 1.25)
NEAR_NS = 0.02

# Allowed STA error, as a share of the simulated Q arrival from the opening edge
BOUND = 0.10

# OpenSTA prints five decimals, so its own figures must agree to within this (ns)
STA_TOLERANCE_NS = 5e-5

STA_TIMEOUT_S = 120


class BorrowError(Exception):
    pass


@dataclass(frozen=True)
class Latch:
    cell: str
    enable: str
    opening: str
    closing: str

    @property
    def short(self):
        return self.cell.removeprefix(cells.PREFIX)


LATCHES = (
    Latch("sky130_fd_sc_hd__dlxtp_1", "GATE", "rise", "fall"),
    Latch("sky130_fd_sc_hd__dlxtn_2", "GATE_N", "fall", "rise"),
)


def latch_row(name):
    for latch in LATCHES:
        if name in (latch.cell, latch.short):
            return latch
    raise BorrowError(f"{name} is not in the borrowing table "
                      f"(known: {', '.join(latch.short for latch in LATCHES)})")


def level(edge):
    return 1 if edge == "rise" else 0


def edge_word(edge):
    return {"rise": "rising", "fall": "falling"}[edge]


# Written library

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def liberty_path(latch, library=LIBRARY):
    """Released per-cell file of the latch; an unreleased or missing file fails."""
    path = Path(library, CORNER, f"{latch.cell}.lib")
    if path.is_file():
        return path
    unreleased = liberty.unreleased_folder(library, CORNER) / f"{latch.cell}.lib"
    if unreleased.is_file():
        raise BorrowError(f"{shown(unreleased)} is left out of the {CORNER} library")
    raise BorrowError(f"{shown(path)} is missing")


def cell_of(latch):
    """Cell table entry of the latch, checked against its borrowing row."""
    try:
        cell = cells.cell(latch.cell)
    except KeyError as error:
        raise BorrowError(error.args[0]) from None
    enable = (cell.latch or {}).get("enable", "").replace(" ", "")
    expected = latch.enable if latch.opening == "rise" else f"!{latch.enable}"
    if enable != expected:
        raise BorrowError(f"the cell table gives latch enable {enable!r}, and the borrowing "
                          f"row opens the latch on {latch.enable} {latch.opening}")
    return cell


def find_arc(arcs, pin, related, timing_type, where):
    found = [arc for arc in arcs if arc["pin"] == pin and arc["related_pin"] == related
             and arc["timing_type"] == timing_type]
    if len(found) != 1:
        raise BorrowError(f"{where} has {len(found)} {timing_type} groups {related} -> {pin}, "
                          f"expected one")
    return found[0]


def setup_limits(latch, path):
    """Written setup (ns) of D to the closing edge, for D rising and falling."""
    arcs = liberty.read_arcs(path).get(latch.cell)
    if arcs is None:
        raise BorrowError(f"{path} holds no cell {latch.cell}")
    setup = find_arc(arcs, "D", latch.enable, f"setup_{edge_word(latch.closing)}", path)
    delays = [find_arc(arcs, "Q", "D", "combinational", path),
              find_arc(arcs, "Q", latch.enable, f"{edge_word(latch.opening)}_edge", path)]

    # Refuse a slew or load outside a delay table, which OpenSTA would extrapolate
    for arc in delays:
        index_1, index_2 = arc["index_1"], arc["index_2"]
        if not (index_1[0] <= SLEW_NS <= index_1[-1] and index_2[0] <= LOAD_PF <= index_2[-1]):
            raise BorrowError(f"{path}: slew {SLEW_NS} ns or load {LOAD_PF} pF lies outside "
                              f"the {arc['related_pin']} to Q tables")
    limits = {}
    for direction, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        if table not in setup["tables"]:
            raise BorrowError(f"{path}: the setup of D has no {table}")
        try:
            limits[direction] = tables.bilinear(setup["index_1"], setup["index_2"],
                                                setup["tables"][table], SLEW_NS, SLEW_NS)
        except tables.TableError as error:
            raise BorrowError(f"{path}: setup {table}: {error}") from None
    return limits


# Points

@dataclass(frozen=True)
class Point:
    direction: str
    arrival: float
    phase: str


def plan(setups):
    """D arrivals of each direction: before the opening edge, inside the phase, and past the
    written setup limit up to the closing edge."""
    points = []
    for direction in ("rise", "fall"):
        limit = PHASE_NS - setups[direction]
        if not limit < PHASE_NS:
            raise BorrowError(f"D {direction} has a written setup of {setups[direction]:.5f} "
                              f"ns, so no point lies past the limit before the closing edge")
        near = min(NEAR_NS, 0.5 * (PHASE_NS - limit))
        if not limit - near > INSIDE_NS[-1]:
            raise BorrowError(f"D {direction} has a setup limit at {limit:.5f} ns, which leaves "
                              f"no room for the points inside a {PHASE_NS:g} ns phase")
        points += [Point(direction, arrival, "before") for arrival in BEFORE_NS]
        points += [Point(direction, arrival, "inside") for arrival in INSIDE_NS]
        points += [Point(direction, round(limit - near, 5), "inside"),
                   Point(direction, round(limit + near, 5), "past"),
                   Point(direction, PHASE_NS, "past")]
    return points


# Simulation

@dataclass
class Simulated:
    arrival: float | None
    outcome: str
    final: float


def opening_at():
    """Centre of the opening edge (ns), after the write and the earliest D edge."""
    return 3 * SETTLE_NS[CORNER] + max(0.0, -min(BEFORE_NS))


def stimulus(cell, latch, point):
    """Write the old bit with the latch open and close it, then open it, move D and close it
    again."""
    settle = SETTLE_NS[CORNER]
    data, output = cell.latch["data_in"], cell.outputs[0]
    new = level(point.direction)
    start = opening_at()
    opened, closed = level(latch.opening), level(latch.closing)
    initial = {pin: 0 for pin in cell.inputs}
    initial[data] = 1 - new
    initial[latch.enable] = opened
    moved = Edge(data, new, start + point.arrival, SLEW_NS)
    edges = [Edge(latch.enable, closed, settle, SETUP_SLEW_NS),
             Edge(latch.enable, opened, start, SLEW_NS),
             moved,
             Edge(latch.enable, closed, start + PHASE_NS, SLEW_NS)]
    width = ramp(SLEW_NS, kit.kit_header())
    stop = (start + max(PHASE_NS, point.arrival) + width / 2
            + tail(kit.corner(CORNER), LOAD_PF) + settle)
    return Stimulus(initial, edges, moved, output, 1 - new, new, stop,
                    notes={"opening": start})


def judge_waveform(time, value, threshold, vdd, old, after):
    """First crossing (s) of Q towards the new bit after a time (s), and the outcome:
    captured (one clean edge to the new rail), lost (Q never moved) or glitch (Q crossed
    and came back)."""
    new = 1 - old
    towards, back = ("rise", "fall") if new else ("fall", "rise")
    final = float(value[-1]) / vdd
    ahead = crossing.intervals(time, value, threshold, towards, after)
    behind = crossing.intervals(time, value, threshold, back, after)
    arrival = None
    if len(ahead):
        arrival = crossing.METHODS[CHOSEN.crossing](time, value, threshold, towards, after)
    if abs(final - new) <= RAIL_MARGIN and len(ahead) == 1 and len(behind) == 0:
        return arrival, "captured", final
    if abs(final - old) <= RAIL_MARGIN and len(ahead) == len(behind) <= 1:
        return arrival, ("glitch" if len(ahead) else "lost"), final
    raise MeasureFailure(f"Q ends at {final:.2f} of VDD after {len(ahead)} {towards} and "
                         f"{len(behind)} {back} crossings")


def simulate_point(session, cell, latch, point):
    """Q arrival (ns from the opening edge) and outcome of one point."""
    corner = kit.corner(CORNER)
    header = kit.kit_header()
    run = stimulus(cell, latch, point)
    plot = simulate(session, cell, corner, run, {run.output: LOAD_PF})
    start = run.notes["opening"]
    width = ramp(SLEW_NS, header)

    # Check that Q holds the old bit until the latch opens and until D moves
    first = min(start, start + point.arrival) - width / 2
    for when in sorted({start - width / 2, start + point.arrival - width / 2}):
        share = level_at(plot, run.output, when, corner.vdd)
        if abs(share - run.before) > RAIL_MARGIN:
            raise MeasureFailure(f"Q is at {share:.2f} of VDD at {when:.4g} ns, before it "
                                 f"may move")
    share = (header.delay_rise if run.after else header.delay_fall) / 100
    value = plot.vector(f"v({node(run.output)})")
    arrival, outcome, final = judge_waveform(plot.scale, value, share * corner.vdd,
                                             corner.vdd, run.before, first * NS)
    if arrival is not None:
        arrival = arrival / NS - start
    return Simulated(arrival, outcome, final)


# OpenSTA runs

def sta_program():
    path = shutil.which("sta")
    if path is None:
        raise BorrowError("OpenSTA (sta) is not on PATH")
    return path


def clock_edges(latch):
    """Enable waveform with the opening edge at time 0, and the SDC option that refers D and
    Q to that edge."""
    if latch.opening == "rise":
        return f"0 {PHASE_NS:g}", ""
    return f"{PHASE_NS:g} {PERIOD_NS:g}", "-clock_fall"


def point_script(latch, path, point):
    waveform, option = clock_edges(latch)
    values = {"liberty": Path(path).resolve(), "netlist": STA_FOLDER / f"{latch.short}.v",
              "sdc": STA_FOLDER / "borrow.sdc", "period": f"{PERIOD_NS:g}",
              "waveform": f"{{{waveform}}}", "edge_option": f"{{{option}}}",
              "slew": f"{SLEW_NS:g}", "load": f"{LOAD_PF:g}", "arrival": f"{point.arrival:g}",
              "direction": point.direction}
    lines = [f"set {name} {value}" for name, value in values.items()]
    return "\n".join(lines + [f"source {STA_FOLDER / 'borrow.tcl'}", ""])


def run_sta(script, folder):
    """Run one OpenSTA script and return its output; a non-zero exit fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.tcl").write_text(script)
    try:
        done = subprocess.run([sta_program(), "-no_init", "-no_splash", "-exit", "point.tcl"],
                              cwd=folder, capture_output=True, text=True,
                              timeout=STA_TIMEOUT_S, env=spice.environment())
    except subprocess.TimeoutExpired:
        raise BorrowError(f"OpenSTA in {folder} did not finish in {STA_TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise BorrowError(f"OpenSTA in {folder} exited with {done.returncode}: {last}")
    return text


# OpenSTA report

NUMBER = r"-?\d+\.\d+"
VALUE = re.compile(rf"^\s*(?:(?P<delay>{NUMBER})\s+)?(?P<time>{NUMBER})\s+"
                   rf"(?:(?P<mark>[v^]) )?(?P<text>\S.*?)\s*$")
INFO = re.compile(rf"^(?P<text>\S.*?)\s+(?P<value>{NUMBER})$")
HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
COLUMNS = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
CLOCK = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
PIN = re.compile(r"^(\S+) \(\S+\)$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
STEPS = ("clock network delay (ideal)", "clock reconvergence pessimism",
         "input external delay", "output external delay", "data arrival time",
         "data required time", "time borrowed from endpoint", "time given to startpoint")
BORROW_INFO = re.compile(r"^(\S+ pulse width|library setup time|max time borrow|"
                         r"actual time borrow)$")
MARKERS = ("borrow: D check", "borrow: Q path", "borrow: end")


@dataclass
class PathReport:
    startpoint: str
    endpoint: str
    launch: tuple
    arrival: float
    required: float
    slack: float
    verdict: str
    steps: dict
    pins: list
    info: dict


def _number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise BorrowError(f"{where}: {text!r} is not a finite number")
    return value


def _lines(lines, where):
    """Headers, path rows (delay, time, text) and borrowing figures of one path; a line of
    any other form fails."""
    headers, rows, info = {}, [], {}
    borrowing = False
    for number, line in enumerate(lines, 1):
        at = f"{where} line {number}"
        if not line.strip() or RULE.match(line) or COLUMNS.match(line):
            continue
        if line == "Time Borrowing Information":
            borrowing = True
            continue
        found = HEADER.match(line)
        if found and not borrowing:
            if found.group(1) in headers:
                raise BorrowError(f"{at}: a second {found.group(1)} line")
            headers[found.group(1)] = found.group(2)
            continue
        if borrowing:
            found = INFO.match(line)
            if not found or not BORROW_INFO.match(found.group("text")):
                raise BorrowError(f"{at}: unparsed line {line!r}")
            info[found.group("text")] = _number(found.group("value"), at)
            continue
        found = VALUE.match(line)
        text = found.group("text") if found else ""
        if found and found.group("mark") and PIN.match(text):
            text = "pin " + text
        elif not found or not (CLOCK.match(text) or SLACK.match(text) or text in STEPS):
            raise BorrowError(f"{at}: unparsed line {line!r}")
        delay = found.group("delay")
        rows.append((None if delay is None else _number(delay, at),
                     _number(found.group("time"), at), text))
    return headers, rows, info


def parse_path(lines, where):
    """One report_checks path in full_clock_expanded format."""
    headers, rows, info = _lines(lines, where)
    for name in ("Startpoint", "Endpoint"):
        if name not in headers:
            raise BorrowError(f"{where}: no {name} line")

    def times(text, count):
        found = [row[1] for row in rows if row[2] == text]
        if len(found) != count:
            raise BorrowError(f"{where}: {len(found)} '{text}' lines, expected {count}")
        return found

    # Take the arrival from the path, and check that the summary repeats it
    arrival, negated = times("data arrival time", 2)
    required, repeated = times("data required time", 2)
    if abs(negated + arrival) > STA_TOLERANCE_NS or abs(repeated - required) > STA_TOLERANCE_NS:
        raise BorrowError(f"{where}: the summary does not repeat the arrival and required time")
    slacks = [(row[1], SLACK.match(row[2]).group(1)) for row in rows if SLACK.match(row[2])]
    if len(slacks) != 1:
        raise BorrowError(f"{where}: {len(slacks)} slack lines, expected 1")
    slack, verdict = slacks[0]
    if abs(required - arrival - slack) > 2 * STA_TOLERANCE_NS:
        raise BorrowError(f"{where}: slack {slack} is not the required time {required} less "
                          f"the arrival {arrival}")
    clocks = [(CLOCK.match(row[2]), row[1]) for row in rows if CLOCK.match(row[2])]
    if not clocks:
        raise BorrowError(f"{where}: no launch clock line")
    launch = (clocks[0][0].group(1), clocks[0][0].group(2), clocks[0][1])
    steps = {}
    for text in ("time borrowed from endpoint", "time given to startpoint"):
        found = [row[0] for row in rows if row[2] == text]
        if len(found) > 1 or found and found[0] is None:
            raise BorrowError(f"{where}: '{text}' is not one line with a delay")
        if found:
            steps[text] = found[0]

    # Keep the pins of the data path, ahead of the first arrival line
    ahead = rows[:next(index for index, row in enumerate(rows) if row[2] == "data arrival time")]
    pins = [row[2].split()[1] for row in ahead if row[2].startswith("pin ")]
    return PathReport(headers["Startpoint"], headers["Endpoint"], launch, arrival, required,
                      slack, verdict, steps, pins, info)


@dataclass
class StaPoint:
    arrival: float
    borrow: float
    max_borrow: float
    setup: float
    slack: float
    violated: bool
    through: str
    d_arrival: float


def parse_report(text, latch, where="OpenSTA report"):
    """D check and Q path of one point, with times from the opening edge."""
    lines = text.splitlines()
    marks = []
    for marker in MARKERS:
        found = [index for index, line in enumerate(lines) if line == marker]
        if len(found) != 1:
            raise BorrowError(f"{where}: {len(found)} '{marker}' lines, expected 1")
        marks.append(found[0])
    if marks != sorted(marks):
        raise BorrowError(f"{where}: the report sections are out of order")
    for line in lines[:marks[0]] + lines[marks[2] + 1:]:
        if line.strip():
            raise BorrowError(f"{where}: unparsed line {line!r} outside the reports")
    check = parse_path(lines[marks[0] + 1:marks[1]], f"{where}, D check")
    q_path = parse_path(lines[marks[1] + 1:marks[2]], f"{where}, Q path")

    # Check that both paths start from the opening edge and end where they should
    for name, path in (("D check", check), ("Q path", q_path)):
        if path.launch[:2] != ("enable", latch.opening):
            raise BorrowError(f"{where}: the {name} starts from clock {path.launch[0]} "
                              f"{path.launch[1]} edge, not enable {latch.opening}")
    if not check.pins or check.pins[-1] != "latch/D":
        raise BorrowError(f"{where}: the D check does not end at latch/D")
    if not q_path.pins or q_path.pins[-1] != "q":
        raise BorrowError(f"{where}: the Q path does not end at q")
    if "time borrowed from endpoint" not in check.steps:
        raise BorrowError(f"{where}: the D check has no 'time borrowed from endpoint' line")
    for name in ("max time borrow", "actual time borrow", "library setup time"):
        if name not in check.info:
            raise BorrowError(f"{where}: the D check has no '{name}' line")
    borrow = check.info["actual time borrow"]
    if abs(check.steps["time borrowed from endpoint"] - borrow) > STA_TOLERANCE_NS:
        raise BorrowError(f"{where}: the borrowed time "
                          f"{check.steps['time borrowed from endpoint']} differs from the "
                          f"actual time borrow {borrow}")

    # Tell a Q edge launched by the enable from one that D carries through the latch
    given = q_path.steps.get("time given to startpoint")
    if given is not None and q_path.pins[0] == "latch/D":
        through = "D"
        if abs(given - borrow) > STA_TOLERANCE_NS:
            raise BorrowError(f"{where}: time given to startpoint {given} differs from the "
                              f"borrowed time {borrow}")
    elif given is None and q_path.pins[0] == f"latch/{latch.enable}":
        through = "enable"
    else:
        raise BorrowError(f"{where}: the Q path starts neither at the enable nor at D with "
                          f"borrowed time")
    return StaPoint(arrival=q_path.arrival - q_path.launch[2], borrow=borrow,
                    max_borrow=check.info["max time borrow"],
                    setup=-check.info["library setup time"], slack=check.slack,
                    violated=check.verdict == "VIOLATED", through=through,
                    d_arrival=check.arrival - check.launch[2])


# Comparison

@dataclass
class Result:
    point: Point
    simulated: Simulated
    sta: StaPoint
    error: float | None
    problems: list

    @property
    def judged(self):
        return self.point.phase in ("before", "inside")

    @property
    def verdict(self):
        return "FAIL" if self.problems else "pass"


def relative_error(sta, simulated):
    """STA error as a share of the simulated Q arrival, both from the opening edge."""
    if simulated is None or not simulated > 0:
        raise BorrowError(f"simulated Q arrival {simulated!r} is not a positive time")
    return (sta - simulated) / simulated


def compare(point, simulated, sta, setup):
    """One point judged: the bound before the opening edge and inside the phase, the
    violation past the setup limit, and the borrowing OpenSTA must show."""
    problems = []
    error = None
    if abs(sta.d_arrival - point.arrival) > STA_TOLERANCE_NS:
        problems.append(f"STA places D at {sta.d_arrival} ns, not at {point.arrival} ns")
    if abs(sta.setup - setup) > STA_TOLERANCE_NS:
        problems.append(f"STA takes a setup of {sta.setup} ns, and the written table gives "
                        f"{setup:.5f} ns")
    if abs(sta.max_borrow - (PHASE_NS - setup)) > STA_TOLERANCE_NS:
        problems.append(f"STA max borrow {sta.max_borrow} ns is not the phase less the "
                        f"written setup ({PHASE_NS - setup:.5f} ns)")
    if simulated.arrival is not None:
        error = relative_error(sta.arrival, simulated.arrival)

    if point.phase in ("before", "inside"):
        if simulated.outcome != "captured":
            problems.append(f"the simulated latch did not capture D ({simulated.outcome})")
        elif not abs(error) <= BOUND:
            problems.append(f"STA Q arrival {sta.arrival:.5f} ns is {100 * error:+.2f} % off "
                            f"the simulated {simulated.arrival:.5f} ns")
        if sta.violated:
            problems.append(f"STA reports a violation at D (slack {sta.slack} ns)")
        through, borrow = ("enable", 0.0) if point.phase == "before" else ("D", point.arrival)
        if sta.through != through:
            problems.append(f"STA launches Q from {sta.through}, not from {through}")
        if abs(sta.borrow - borrow) > STA_TOLERANCE_NS:
            problems.append(f"STA borrows {sta.borrow} ns, not {borrow} ns")
    elif point.phase == "past":
        if not sta.violated:
            problems.append(f"STA reports no violation past the setup limit (slack "
                            f"{sta.slack} ns)")
    else:
        raise BorrowError(f"unknown phase {point.phase!r}")
    return Result(point, simulated, sta, error, problems)


def worst(results):
    """Judged result with the largest error."""
    judged = [result for result in results if result.judged and result.error is not None]
    if not judged:
        raise BorrowError("no point before the opening edge or inside the phase has an error")
    return max(judged, key=lambda result: abs(result.error))


# Study

@dataclass
class CellStudy:
    latch: Latch
    liberty: Path | None = None
    setups: dict = field(default_factory=dict)
    results: list = field(default_factory=list)
    failure: str | None = None

    @property
    def problems(self):
        if self.failure:
            return [f"{self.latch.short}: {self.failure}"]
        found = [f"{self.latch.short} D {result.point.direction} at "
                 f"{result.point.arrival:+g} ns: {problem}"
                 for result in self.results for problem in result.problems]
        if not self.results:
            found.append(f"{self.latch.short}: no point was run")
        return found


def study_cell(latch, library=LIBRARY):
    """Simulate and time every point of one latch."""
    path = liberty_path(latch, library)
    cell = cell_of(latch)
    setups = setup_limits(latch, path)
    points = plan(setups)
    folder = spice.run_folder("borrow", latch.short)
    results = []
    with open_session(cell, kit.corner(CORNER), folder / "spice") as session:
        for number, point in enumerate(points, 1):
            simulated = simulate_point(session, cell, latch, point)
            place = folder / "sta" / f"point-{number}"
            text = run_sta(point_script(latch, path, point), place)
            sta = parse_report(text, latch, str(place / "sta.log"))
            result = compare(point, simulated, sta, setups[point.direction])
            shown = "none" if simulated.arrival is None else f"{simulated.arrival:.4f} ns"
            error = "" if result.error is None else f", error {100 * result.error:+.2f} %"
            print(f"{latch.short} D {point.direction} at {point.arrival:+.4f} ns "
                  f"({point.phase}): ngspice Q {shown} ({simulated.outcome}), STA Q "
                  f"{sta.arrival:.4f} ns, borrowed {sta.borrow:.4f} ns, slack "
                  f"{sta.slack:.4f} ns{error}: {result.verdict}", flush=True)
            results.append(result)
    return CellStudy(latch, path, setups, results)


def run_all(names=None, library=LIBRARY):
    """Study every latch of the table (or the named ones); a latch that cannot be run is kept
    with its reason."""
    studies = []
    for latch in LATCHES if names is None else [latch_row(name) for name in names]:
        print(f"{latch.short}: starting", flush=True)
        try:
            studies.append(study_cell(latch, library))
        except (BorrowError, MeasureFailure, spice.SpiceError, kit.KitError,
                liberty.LibertyError, crossing.CrossingError) as error:
            print(f"{latch.short}: FAIL {error}", flush=True)
            studies.append(CellStudy(latch, failure=str(error)))
    return studies


# Report

def run_name(command, report_path=None):
    """Command, commit or working tree, date, CPU and tool versions of this run."""

    try:
        commit, dirty = checkout.commit(report_path, ROOT)
    except checkout.CheckoutError:
        commit, dirty = "no git checkout", False
    tree = f"{commit}, working tree with uncommitted changes" if dirty else commit
    when = subprocess.run(["date"], capture_output=True, text=True, check=True).stdout.strip()
    models = [line.split(":", 1)[1].strip() for line in
              Path("/proc/cpuinfo").read_text().splitlines() if line.startswith("model name")]
    cpu = f"{models[0] if models else 'unknown model'}, {os.cpu_count()} cores"
    ngspice = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True,
                             timeout=60).stdout
    found = re.search(r"ngspice-\d+\S*", ngspice)
    sta = subprocess.run([sta_program(), "-version"], capture_output=True, text=True,
                         timeout=60).stdout.strip()
    return {"command": command, "commit": tree, "date": when, "cpu": cpu,
            "ngspice": found.group(0) if found else "unknown version",
            "sta": f"OpenSTA {sta}" if sta else "unknown version"}


PHASES = {"before": "before opening", "inside": "inside", "past": "past setup"}


def _ns(value):
    return "none" if value is None else f"{value:.4f}"


def cell_section(study):
    latch = study.latch
    lines = [f"## {latch.cell}", ""]
    if study.failure:
        return lines + [f"Not run, so the study fails for this cell: {study.failure}.", ""]
    lines += [
        f"The latch is transparent while {latch.enable} is "
        f"{'high' if latch.opening == 'rise' else 'low'}, so its opening edge is "
        f"{latch.enable} {edge_word(latch.opening)} and its closing edge {latch.enable} "
        f"{edge_word(latch.closing)}. OpenSTA read `{shown(study.liberty)}`. "
        f"The written setup of D at these slews is {study.setups['rise']:.5f} ns for D "
        f"rising and {study.setups['fall']:.5f} ns for D falling, so the setup limit lies "
        f"at {PHASE_NS - study.setups['rise']:.5f} ns and "
        f"{PHASE_NS - study.setups['fall']:.5f} ns.",
        "",
        "| D edge | D arrival (ns) | Phase | ngspice Q arrival (ns) | ngspice Q | "
        "STA Q arrival (ns) | STA borrowed (ns) | STA slack at D (ns) | Error | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in study.results:
        point, simulated, sta = result.point, result.simulated, result.sta
        error = "" if result.error is None else f"{100 * result.error:+.2f} %"
        if not result.judged and error:
            error += " (not judged)"
        lines.append(f"| {point.direction} | {point.arrival:+.4f} | {PHASES[point.phase]} | "
                     f"{_ns(simulated.arrival)} | {simulated.outcome} | {sta.arrival:.4f} | "
                     f"{sta.borrow:.4f} | {sta.slack:.4f} | {error} | {result.verdict} |")
    lines.append("")
    past = [result for result in study.results if result.point.phase == "past"]
    kept = sum(result.simulated.outcome == "captured" for result in past)
    lines.append(f"Past the setup limit the simulated latch captured D in {kept} of "
                 f"{len(past)} runs.")
    try:
        top = worst(study.results)
        lines.append(f"The worst error is {100 * top.error:+.2f} % "
                     f"({1000 * (top.sta.arrival - top.simulated.arrival):+.1f} ps), at D "
                     f"{top.point.direction} {top.point.arrival:+.4f} ns.")
    except BorrowError as error:
        lines.append(f"No worst error: {error}.")
    for problem in study.problems:
        lines.append(f"\nFAIL {problem}")
    return lines + [""]


def report(name, studies):
    problems = [problem for study in studies for problem in study.problems]
    lines = [
        "# Latch time borrowing at tt",
        "",
        f"This report is generated by `{name['command']}`, which rewrites it on every "
        "run.",
        "",
        "The study moves the D edge of each latch through its transparent phase and compares "
        "the Q arrival that ngspice simulates with the one that OpenSTA reports from the "
        "written tt library. The enable clock has a period of "
        f"{PERIOD_NS:g} ns with a transparent phase of {PHASE_NS:g} ns. Every time is "
        "measured from the 50 % point of the opening enable edge, which is OpenSTA's clock "
        f"edge at time 0. D and the enable have a slew of {SLEW_NS:g} ns, and Q drives "
        f"{LOAD_PF:g} pF. Both lie inside every table that is read, so OpenSTA interpolates "
        "and never extrapolates.",
        "",
        "ngspice runs every point of a latch in one session on the kit's netlist of the cell "
        f"with the library's method ({CHOSEN.name}). Each run writes the old bit with the "
        "latch open and closes the latch, then opens it, moves D at the arrival time and "
        f"closes it {PHASE_NS:g} ns after the opening edge. The Q arrival is Q's 50 % "
        "crossing. OpenSTA reads the per-cell Liberty of the cell (`make borrow` reads the "
        "committed file that `make merge` puts into the tt library, and CI the file it has "
        "just written in `build/lib/tt`) with the netlist and SDC in `sta/`, and "
        "reports the setup check at the latch D with its borrowed time and the latest Q edge "
        "of the same direction. OpenSTA launches Q from the enable when D arrives before the "
        "opening edge, and from D with the borrowed time when D arrives inside the phase. "
        "Past the setup limit it caps the borrowed time at its max time borrow, so its Q "
        "arrival stays where the limit puts it. The OpenSTA script and report of every point "
        "are kept in `build/runs/borrow/CELL/sta/`.",
        "",
        "Each D direction is run at these arrivals:",
        "",
        "| Phase | D arrival |",
        "|---|---|",
        f"| before opening | {', '.join(f'{value:g}' for value in BEFORE_NS)} ns |",
        f"| inside | {', '.join(f'{value:g}' for value in INSIDE_NS)} ns, and "
        f"{1000 * NEAR_NS:g} ps before the setup limit |",
        f"| past setup | {1000 * NEAR_NS:g} ps past the setup limit (or halfway to the "
        f"closing edge, where that is nearer), and the closing edge ({PHASE_NS:g} ns) |",
        "",
        "The setup limit is the phase less the written setup of D, which is looked up "
        "bilinearly in the written table at the study's slews. OpenSTA's own setup and max "
        "time borrow must agree with it to 0.05 ps.",
        "",
        "At every point before the opening edge and inside the phase, the simulated latch "
        "must capture D, and the STA Q arrival must lie within "
        f"{100 * BOUND:g} % of the simulated one. The error is (STA - ngspice) / ngspice, "
        "with both arrivals measured from the opening edge. OpenSTA must also meet the check "
        "at D and borrow exactly the time by which D follows the opening edge (none before "
        "it). Past the setup limit, OpenSTA must report a violation (negative slack) at the "
        "latch D. There the simulated outcome is recorded but not judged: captured, lost "
        "(Q never moves) or glitch (Q crosses 50 % and falls back).",
        "",
        f"Result: {'FAIL, with every miss named under its cell' if problems else 'PASS'}.",
        "",
    ]
    for study in studies:
        lines += cell_section(study)
    lines += [
        "## Run",
        "",
        "| Run | |",
        "|---|---|",
        f"| Command | `{name['command']}` |",
        f"| Commit | {name['commit']} |",
        f"| Date | {name['date']} |",
        f"| CPU | {name['cpu']} |",
        f"| Simulator | {name['ngspice']} |",
        f"| Timer | {name['sta']} |",
        f"| Corner | {CORNER}, models `libs.tech/combined/sky130.lib.spice` |",
        "",
    ]
    return "\n".join(lines)


def main(out, report_path=None, names=None, command="python -m amber_gate borrow",
         library=LIBRARY):
    """Run the study on the per-cell files under library, write the report, and return every
    miss."""
    studies = run_all(names, library)
    problems = [problem for study in studies for problem in study.problems]
    text = report(run_name(command, report_path), studies)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "time_borrowing.md").write_text(text)
    if report_path is not None:
        Path(report_path).write_text(text)
    return problems

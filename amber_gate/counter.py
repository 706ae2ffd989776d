# Counter mapping, simulation and timing

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, liberty, pending, spice, tables
from .borrow import CLOCK as CLOCK_EDGE, HEADER, RULE, SLACK

ROOT = spice.ROOT
SYNTH = Path("synth")
STA = Path("sta")
OUT = Path("build", "counter")
LIBRARY = Path("build", "lib", "amber_gate__tt.lib")
PENDING = Path("signoff", "pending")

# Library and output folder as the committed Yosys scripts name them
SCRIPT_LIBRARY = "build/lib/amber_gate__tt.lib"
SCRIPT_OUT = "build/counter/"

# Cells the counter instantiates, and how many of each
INSTANTIATED = {"sky130_fd_sc_hd__sdlclkp_4": 1, "sky130_fd_sc_hd__sedfxtp_1": 4}
KIT_VERILOG = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")

# Agreement of the own table sums with OpenSTA
SUM_TOLERANCE_NS = 0.001

# A tool that has not finished by then has hung
TIMEOUT_S = 600

SEQUENTIAL_GROUPS = ("ff", "latch", "statetable")


class CounterError(Exception):
    pass


def run(command, where, log=None):
    """Exit status and output of a tool run from the checkout; a missing tool or a time-out
    fails."""
    if shutil.which(command[0]) is None:
        raise CounterError(f"{command[0]} is not on PATH")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=spice.environment())
    except subprocess.TimeoutExpired:
        raise CounterError(f"{where}: {command[0]} did not finish in {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    if log is not None:
        Path(ROOT, log).write_text(text)
    return done.returncode, text


# Library

@dataclass
class CellView:
    name: str
    sequential: bool
    inputs: set
    outputs: set
    clocks: set
    checks: dict


def library_cells(path):
    """Pins, clocks and setup and hold groups of every cell in a Liberty file."""
    library = liberty.read_library(path)
    found = {}
    for group in library.get_groups("cell"):
        name = liberty.text_of(group.args[0])
        sequential = (any(group.get_groups(kind) for kind in SEQUENTIAL_GROUPS)
                      or bool(group.get_attributes("clock_gating_integrated_cell")))
        view = CellView(name, sequential, set(), set(), set(), {})
        for pin in group.get_groups("pin"):
            pin_name = liberty.text_of(pin.args[0])
            direction = [liberty.text_of(value) for value in pin.get_attributes("direction")]
            if direction == ["input"]:
                view.inputs.add(pin_name)
            elif direction == ["output"]:
                view.outputs.add(pin_name)
            if [liberty.text_of(value) for value in pin.get_attributes("clock")] == ["true"]:
                view.clocks.add(pin_name)
            kinds = set()
            for timing in pin.get_groups("timing"):
                kinds.update(liberty.text_of(value)
                             for value in timing.get_attributes("timing_type"))
            view.checks[pin_name] = kinds
        found[name] = view
    if not found:
        raise CounterError(f"{path}: no cell")
    return found


def check_units(path):
    """The own lookup reads table numbers as ns and pF."""
    library = liberty.read_library(path)
    time_unit = [liberty.text_of(value) for value in library.get_attributes("time_unit")]
    if time_unit != ["1ns"]:
        raise CounterError(f"{path}: time_unit is {time_unit}, and the path sum reads ns")
    load_unit = [[str(part).lower() for part in value]
                 for value in library.get_attributes("capacitive_load_unit")]
    if load_unit != [["1", "pf"]]:
        raise CounterError(f"{path}: capacitive_load_unit is {load_unit}, and the path sum "
                           f"reads pF")


# Netlist

INSTANCE = re.compile(r"^[ \t]*(?P<type>\\?\S+)[ \t]+(?P<name>\\?\S+)[ \t]*\((?P<body>[^;]*)\);",
                      re.M)
CONNECTION = re.compile(r"\s*\.(?P<pin>\w+)\(\s*(?P<net>[^()]*?)\s*\)\s*(?:,|$)")
ASSIGN = re.compile(r"^\s*assign\s+(?P<left>.+?)\s*=\s*(?P<right>.+?)\s*;", re.M)
MODULE = re.compile(r"^\s*module\s+(\\?\S+?)\s*\(", re.M)
OPERATOR = re.compile(r"[&|^~!?+*/<>%]|(?<![\w'])-")
CONSTANT = re.compile(r"^\d*'[bhdo][0-9a-fA-FxzXZ_]+$")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


@dataclass
class Instance:
    type: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    module: str
    instances: list
    assigns: list


def read_netlist(path):
    """Instances with named connections and the assigns of one flat module."""
    path = Path(path)
    if not path.is_file():
        raise CounterError(f"netlist {path} is missing")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", path.read_text(), flags=re.S)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise CounterError(f"{path}: holds {len(modules)} modules ({', '.join(modules)}), "
                           f"expected one flat module")
    instances = []
    for found in INSTANCE.finditer(text):
        if found.group("type") in KEYWORDS:
            continue
        instance = Instance(found.group("type"), found.group("name"))
        body = found.group("body")
        position = 0
        for connection in CONNECTION.finditer(body):
            if connection.start() != position:
                break
            instance.pins[connection.group("pin")] = connection.group("net")
            position = connection.end()
        if body[position:].strip():
            raise CounterError(f"{path}: instance {instance.name} has a connection that is "
                               f"not by name: {body[position:].strip()!r}")
        instances.append(instance)
    assigns = [(found.group("left"), found.group("right")) for found in ASSIGN.finditer(text)]
    if not instances:
        raise CounterError(f"{path}: no instance")
    return Netlist(modules[0], instances, assigns)


def unmapped(netlist, cells):
    """Instances whose type is not a library cell, and logic left in assigns."""
    found = [f"{instance.name} ({instance.type})" for instance in netlist.instances
             if instance.type not in cells]
    found += [f"assign {left} = {right}" for left, right in netlist.assigns
              if OPERATOR.search(right)]
    return found


def cell_counts(netlist):
    return Counter(instance.type for instance in netlist.instances)


def sequential_inputs(netlist, cells):
    """(instance, pin, net) of every data and enable input of a sequential instance."""
    for instance in netlist.instances:
        view = cells.get(instance.type)
        if view is None or not view.sequential:
            continue
        for pin, net in sorted(instance.pins.items()):
            if pin in view.inputs and pin not in view.clocks:
                yield instance, pin, net


def missing_checks(netlist, cells):
    """Data and enable inputs of sequential instances without a setup or hold group."""
    found = []
    for instance, pin, _ in sequential_inputs(netlist, cells):
        kinds = cells[instance.type].checks.get(pin, set())
        for check in ("setup", "hold"):
            if not any(kind.startswith(check + "_") for kind in kinds):
                found.append(f"{instance.name}/{pin} ({instance.type}) has no {check} "
                             f"in the library")
    return found


def timed_pins(netlist, cells):
    """Data and enable pins of sequential instances that a signal drives."""
    return [f"{instance.name}/{pin}" for instance, pin, net in sequential_inputs(netlist, cells)
            if not CONSTANT.match(net)]


# Mapping

def corner_script(design, library, out):
    """The committed Yosys script of a design, with its library and output folder swapped."""
    text = (ROOT / SYNTH / f"{design}.ys").read_text()
    for old, count in ((SCRIPT_LIBRARY, 3), (SCRIPT_OUT, 3)):
        if text.count(old) != count:
            raise CounterError(f"{SYNTH / design}.ys names {old} {text.count(old)} times, "
                               f"expected {count}")
    return text.replace(SCRIPT_LIBRARY, str(library)).replace(SCRIPT_OUT, f"{out}/")


def map_design(design, library=LIBRARY, out=OUT):
    """Run Yosys on one design and hold the netlist to the library's cells."""
    library, out = Path(library), Path(out)
    if not (ROOT / library).is_file():
        raise CounterError(f"{library} is missing; make it with make sample or make merge")
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    generic, mapped = out / "generic.v", out / f"{design}.v"
    for stale in (generic, mapped):
        (ROOT / stale).unlink(missing_ok=True)
    cells = library_cells(ROOT / library)
    script = out / f"{design}.ys"
    (ROOT / script).write_text(corner_script(design, library, out))

    # Synthesise, keeping the generic netlist ahead of the mapping
    status, text = run(["yosys", "-q", "-l", str(out / "yosys.log"), "-s", str(script)],
                       "yosys")
    if status != 0:
        errors = [line.strip() for line in text.splitlines()
                  if "ERROR" in line or "cannot be used" in line]
        left = []
        if (ROOT / generic).is_file():
            left = unmapped(read_netlist(ROOT / generic), cells)
        raise CounterError(f"yosys exited with {status} ({'; '.join(errors) or 'no message'}), "
                           f"and {len(left)} cells of {generic} are not in the library: "
                           f"{', '.join(left)}")
    netlist = read_netlist(ROOT / mapped)
    left = unmapped(netlist, cells)
    if left:
        raise CounterError(f"{len(left)} cells of {mapped} are not in the library: "
                           f"{', '.join(left)}")

    # Require the clock gate and the scan flops of the counter
    counts = cell_counts(netlist)
    for kind, wanted in (INSTANTIATED.items() if design == "counter" else ()):
        if counts[kind] != wanted:
            raise CounterError(f"{mapped} holds {counts[kind]} {kind}, expected {wanted}")
    lines = [f"{kind} {count}" for kind, count in sorted(counts.items())]
    (ROOT / out / "cells.txt").write_text("\n".join(lines) + "\n")
    return netlist, counts


def missing_cells(library):
    """Cells that the counter instantiates and the library lacks."""
    cells = library_cells(ROOT / library)
    return sorted(name for name in INSTANTIATED if name not in cells)


# Function

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CounterError("PDK_ROOT is not set, so the kit's Verilog models are not found")
    folder = Path(root, KIT_VERILOG)
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise CounterError(f"kit Verilog model {model} is missing")
    return models


def simulate(netlist, out=OUT, name="sim", design="counter"):
    """Run a design's testbench on one netlist with the kit's cell models; return the checks
    made."""
    out = Path(out)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    program = out / f"{name}.vvp"
    (ROOT / program).unlink(missing_ok=True)
    bench = f"{design}_tb"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program),
               "-s", bench, str(SYNTH / f"{bench}.v"), str(netlist), *map(str, kit_models())]
    status, text = run(command, f"iverilog on {netlist}", out / f"{name}_iverilog.log")
    if status != 0:
        raise CounterError(f"iverilog on {netlist} exited with {status}: "
                           f"{text.strip().splitlines()[-1] if text.strip() else 'no output'}")
    status, text = run(["vvp", "-n", str(program)], f"vvp on {netlist}", out / f"{name}.log")
    failures = [line for line in text.splitlines() if "FAIL" in line]
    passed = re.findall(rf"^{bench}: PASS (\d+) checks$", text, re.M)
    if status != 0 or failures or len(passed) != 1:
        shown = failures[-1] if failures else f"exit {status}, {len(passed)} PASS lines"
        raise CounterError(f"testbench on {netlist}: {len(failures)} failing lines, "
                           f"last: {shown}")
    return int(passed[0])


# OpenSTA report

MARKER = re.compile(r"^counter: (.+)$")
SECTIONS = ("check_setup", "endpoints", "critical path", "path to D", "hold path",
            "worst slack", "end")
ENDPOINT = re.compile(r"^(?P<pin>\S+) \((?P<cell>\S+)\)\s+(?P<required>-?\d+\.\d+)\s+"
                      r"(?P<actual>-?\d+\.\d+)\s+(?P<slack>-?\d+\.\d+) "
                      r"\((?P<verdict>MET|VIOLATED)\)$")
GROUP = re.compile(r"^(?P<kind>min_delay/hold|max_delay/setup) group (\S+)$")
ENDPOINT_HEADER = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)\s*$")
WORST = re.compile(r"^worst slack (?P<kind>max|min) (?P<value>-?\d+\.\d+)$")


def sections(text):
    """Lines of the report between its markers; a missing, repeated or unknown marker fails."""
    found, current = {}, None
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            current = marker.group(1)
            if current not in SECTIONS or current in found:
                raise CounterError(f"OpenSTA report: unexpected marker {line!r}")
            found[current] = []
        elif current is None:
            if line.strip():
                raise CounterError(f"OpenSTA report: output before the first marker: {line!r}")
        else:
            found[current].append(line)
    for name in SECTIONS:
        if name not in found:
            raise CounterError(f"OpenSTA report: section {name!r} is missing")
    if any(line.strip() for line in found["end"]):
        raise CounterError("OpenSTA report: output after the end marker")
    return found


def endpoints(lines):
    """{'setup': {pin: slack}, 'hold': {pin: slack}} from report_checks -format end."""
    found = {"setup": {}, "hold": {}}
    kind = None
    for line in lines:
        if not line.strip() or RULE.match(line) or ENDPOINT_HEADER.match(line):
            continue
        group = GROUP.match(line)
        if group:
            kind = "hold" if group.group("kind").startswith("min") else "setup"
            continue
        row = ENDPOINT.match(line)
        if row is None or kind is None:
            raise CounterError(f"OpenSTA endpoints: unparsed line {line!r}")
        if row.group("pin") in found[kind]:
            raise CounterError(f"OpenSTA endpoints: {row.group('pin')} listed twice for {kind}")
        found[kind][row.group("pin")] = (float(row.group("slack")), row.group("verdict"))
    return found


def worst_slacks(lines):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        row = WORST.match(line)
        if row is None or row.group("kind") in found:
            raise CounterError(f"OpenSTA worst slack: unparsed line {line!r}")
        found[row.group("kind")] = float(row.group("value"))
    if set(found) != {"max", "min"}:
        raise CounterError("OpenSTA worst slack: needs one max and one min line")
    return found


# Path report with slew and load

COLUMNS = ("Cap", "Slew", "Delay", "Time")
NUMBER = re.compile(r"-?\d+\.\d+")
ROW_TEXT = re.compile(r"^\s*(?:(?P<edge>[v^]) )?(?P<text>\S.*?)\s*$")
PIN_TEXT = re.compile(r"^(?P<pin>\S+) \((?P<cell>\S+)\)$")
STEPS = {"clock source latency", "clock network delay (ideal)",
         "clock network delay (propagated)", "clock reconvergence pessimism",
         "input external delay", "output external delay", "library setup time",
         "library hold time", "data arrival time", "data required time",
         "clock uncertainty"}


@dataclass
class Row:
    cap: float
    slew: float
    delay: float
    time: float
    edge: str
    text: str


def column_values(line, ends, at):
    """Leading numbers of one report row, each placed by the column it ends under, and the
    rest of the line; a number outside the columns fails."""
    values, last = {}, 0
    for value in NUMBER.finditer(line):
        if line[last:value.start()].strip():
            break
        column = ends.get(value.end())
        if column is None or column in values:
            raise CounterError(f"{at}: a number outside the columns in {line!r}")
        values[column] = float(value.group())
        last = value.end()
    return values, line[last:]


def path_rows(lines, where, steps=STEPS):
    """Rows of one full_clock_expanded path, with each number placed by its column; a row
    must be a pin, a clock edge, a slack or one of the given steps."""
    ends, rows, headers = None, [], {}
    for number, line in enumerate(lines, 1):
        at = f"{where} line {number}"
        if not line.strip() or RULE.match(line):
            continue
        found = HEADER.match(line)
        if found:
            headers[found.group(1)] = found.group(2)
            continue
        if line.split() == [*COLUMNS, "Description"]:
            ends = {line.index(name) + len(name): name for name in COLUMNS}
            continue
        if ends is None:
            raise CounterError(f"{at}: unparsed line {line!r}")
        values, tail = column_values(line, ends, at)
        rest = ROW_TEXT.match(tail)
        if rest is None or "Time" not in values:
            raise CounterError(f"{at}: unparsed line {line!r}")
        text = rest.group("text")
        if not (PIN_TEXT.match(text) and rest.group("edge") or text in steps
                or CLOCK_EDGE.match(text) or SLACK.match(text)):
            raise CounterError(f"{at}: unparsed line {line!r}")
        rows.append(Row(values.get("Cap"), values.get("Slew"), values.get("Delay"),
                        values["Time"], rest.group("edge"), text))
    for name in ("Startpoint", "Endpoint"):
        if name not in headers:
            raise CounterError(f"{where}: no {name} line")
    return headers, rows


# Own sum from the written tables

def find_timing(arcs, cell, pin, related, kinds, where):
    found = [arc for arc in arcs.get(cell, []) if arc["pin"] == pin
             and arc["related_pin"] == related and arc["timing_type"] in kinds]
    if len(found) != 1:
        raise CounterError(f"{where}: {len(found)} timing groups of {cell} from {related} to "
                           f"{pin}, expected one")
    return found[0]


def lookup(arc, table, x, y, where):
    if table not in arc["tables"]:
        raise CounterError(f"{where}: the library has no {table}")
    try:
        return tables.bilinear(arc["index_1"], arc["index_2"], arc["tables"][table], x, y)
    except tables.TableError as error:
        raise CounterError(f"{where}: {table} {error}; OpenSTA extrapolates there and the "
                           f"own sum does not") from None


DELAY_KINDS = {"combinational", "rising_edge", "falling_edge", "combinational_rise",
               "combinational_fall"}
CHECK_ROWS = {"library setup time": "setup", "library hold time": "hold"}


@dataclass
class Stage:
    pin: str
    cell: str
    edge: str
    slew_in: float
    load: float
    sta_delay: float
    own_delay: float
    sta_slew: float
    own_slew: float


@dataclass
class PathSum:
    startpoint: str
    endpoint: str
    sta_arrival: float
    own_arrival: float
    sta_required: float = None
    own_required: float = None
    check: tuple = None
    stages: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def _walk(rows, arcs, cells, where, result):
    """Sum one clock or data section; return (own time, last pin row)."""
    own, last_input, last = None, None, None
    for row in rows:
        edge = CLOCK_EDGE.match(row.text)
        if edge:
            own = row.time
            continue
        if own is None:
            raise CounterError(f"{where}: {row.text!r} comes before the clock edge")
        if row.text in ("clock source latency", "input external delay",
                        "output external delay", "clock reconvergence pessimism",
                        "clock uncertainty"):
            own += row.delay
            continue
        if row.text.startswith("clock network delay"):
            # Take no summed clock network, which the own sum could not check
            if row.delay:
                raise CounterError(f"{where}: {row.text} of {row.delay} ns is not expanded "
                                   f"into its stages")
            continue
        pin_text = PIN_TEXT.match(row.text)
        if pin_text is None:
            raise CounterError(f"{where}: unexpected {row.text!r} in a path")
        name, cell = pin_text.group("pin"), pin_text.group("cell")
        last = row
        if cell in ("in", "out") or "/" not in name:
            # Ports and wires add nothing without parasitics
            if row.delay:
                raise CounterError(f"{where}: port {name} shows a delay of {row.delay}")
            last_input = row if cell == "in" else last_input
            continue
        instance, pin = name.rsplit("/", 1)
        view = cells.get(cell)
        if view is None:
            raise CounterError(f"{where}: {cell} is not in the library")
        if pin in view.inputs:
            if row.delay:
                raise CounterError(f"{where}: wire to {name} shows a delay of {row.delay}")
            last_input = row
            continue
        if last_input is None or not PIN_TEXT.match(last_input.text) \
                or not last_input.text.startswith(instance + "/"):
            raise CounterError(f"{where}: output {name} without an input of {instance} "
                               f"before it")
        related = PIN_TEXT.match(last_input.text).group("pin").rsplit("/", 1)[1]
        arc = find_timing(arcs, cell, pin, related, DELAY_KINDS, f"{where}: {name}")
        rise = row.edge == "^"
        delay = lookup(arc, "cell_rise" if rise else "cell_fall", last_input.slew, row.cap,
                       f"{where}: {name}")
        slew = lookup(arc, "rise_transition" if rise else "fall_transition", last_input.slew,
                      row.cap, f"{where}: {name}")
        result.stages.append(Stage(name, cell, row.edge, last_input.slew, row.cap, row.delay,
                                   delay, row.slew, slew))
        if abs(row.delay - delay) > SUM_TOLERANCE_NS:
            result.problems.append(f"{name} delay: OpenSTA {row.delay:.5f} ns, own lookup "
                                   f"{delay:.5f} ns")

        # OpenSTA shows the worst slew of every arc into the pin, so this arc's may be less
        if slew > row.slew + SUM_TOLERANCE_NS:
            result.problems.append(f"{name} slew: OpenSTA {row.slew:.5f} ns, less than the "
                                   f"own lookup {slew:.5f} ns of the path's arc")
        own += delay
    return own, last


def path_sum(lines, arcs, cells, where="OpenSTA path"):
    """Sum the path's arrival, and its required time at a flop, from the written tables."""
    headers, rows = path_rows(lines, where)
    marks = [index for index, row in enumerate(rows) if row.text == "data arrival time"]
    required = [index for index, row in enumerate(rows) if row.text == "data required time"]
    if len(marks) != 2 or len(required) != 2 or not marks[0] < required[0]:
        raise CounterError(f"{where}: expected two arrival and two required lines")
    arrival_rows = rows[:marks[0]]
    capture_rows = rows[marks[0] + 1:required[0]]
    sta_arrival, sta_required = rows[marks[0]].time, rows[required[0]].time
    result = PathSum(headers["Startpoint"].split()[0], headers["Endpoint"].split()[0],
                     sta_arrival, None)
    result.own_arrival, end = _walk(arrival_rows, arcs, cells, where, result)
    if abs(result.own_arrival - sta_arrival) > SUM_TOLERANCE_NS:
        result.problems.append(f"arrival: OpenSTA {sta_arrival:.5f} ns, own sum "
                               f"{result.own_arrival:.5f} ns")

    # Sum the capture clock and the flop's own setup or hold
    checks = [row for row in capture_rows if row.text in CHECK_ROWS]
    body = [row for row in capture_rows if row.text not in CHECK_ROWS]
    own, clock_pin = _walk(body, arcs, cells, where, result)
    if len(checks) == 1:
        kind = CHECK_ROWS[checks[0].text]
        end_text = PIN_TEXT.match(end.text)
        clock_text = PIN_TEXT.match(clock_pin.text) if clock_pin else None
        if clock_text is None or end_text is None:
            raise CounterError(f"{where}: {kind} without a capture clock pin")
        endpoint, cell = end_text.group("pin"), end_text.group("cell")
        arc = find_timing(arcs, cell, endpoint.rsplit("/", 1)[1],
                          clock_text.group("pin").rsplit("/", 1)[1],
                          {f"{kind}_rising", f"{kind}_falling"}, f"{where}: {endpoint}")
        table = "rise_constraint" if end.edge == "^" else "fall_constraint"
        value = lookup(arc, table, clock_pin.slew, end.slew, f"{where}: {endpoint} {kind}")

        # Setup comes off the required time, and hold is added to it
        shown = -checks[0].delay if kind == "setup" else checks[0].delay
        if abs(value - shown) > SUM_TOLERANCE_NS:
            result.problems.append(f"{endpoint} {kind}: OpenSTA {shown:.5f} ns, own lookup "
                                   f"{value:.5f} ns")
        own += -value if kind == "setup" else value
        result.check = (kind, shown, value)
    elif checks or not [row for row in body if row.text == "output external delay"]:
        raise CounterError(f"{where}: the required time needs one library check or an "
                           f"output delay")
    result.sta_required, result.own_required = sta_required, own
    if abs(own - sta_required) > SUM_TOLERANCE_NS:
        result.problems.append(f"required: OpenSTA {sta_required:.5f} ns, own sum {own:.5f} ns")
    return result


# Timing

def sta_script(library, netlist):
    values = {"liberty": Path(library), "netlist": Path(netlist), "sdc": STA / "counter.sdc"}
    lines = [f"set {name} {value}" for name, value in values.items()]
    return "\n".join(lines + [f"source {STA / 'counter.tcl'}", ""])


def time_counter(library=LIBRARY, out=OUT / "tt"):
    """Run OpenSTA on the mapped counter and hold its report to the library."""
    library, out = Path(library), Path(out)
    netlist_path = out / "counter.v"
    if not (ROOT / library).is_file():
        raise CounterError(f"{library} is missing; make it with make sample or make merge")
    netlist = read_netlist(ROOT / netlist_path)
    cells = library_cells(ROOT / library)
    check_units(ROOT / library)
    problems = missing_checks(netlist, cells)

    script = out / "counter_sta.tcl"
    (ROOT / script).write_text(sta_script(library, netlist_path))
    status, text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], "OpenSTA",
                       out / "sta.log")
    if status != 0:
        raise CounterError(f"OpenSTA exited with {status}")
    for line in text.splitlines():
        if re.search(r"\b(Warning|Error)\b", line):
            problems.append(f"OpenSTA: {line.strip()}")
    found = sections(text)
    if any(line.strip() for line in found["check_setup"]):
        problems += [f"check_setup: {line.strip()}" for line in found["check_setup"]
                     if line.strip()]

    # Require setup and hold on every timed pin, and no violation
    checked = endpoints(found["endpoints"])
    for pin in timed_pins(netlist, cells):
        for kind in ("setup", "hold"):
            if pin not in checked[kind]:
                problems.append(f"{pin}: OpenSTA reports no {kind} check")
    for kind, pins in checked.items():
        for pin, (slack, verdict) in sorted(pins.items()):
            if verdict != "MET":
                problems.append(f"{pin}: {kind} slack {slack} ns ({verdict})")
    slacks = worst_slacks(found["worst slack"])

    arcs = liberty.read_arcs(ROOT / library)
    sums = [path_sum(found[name], arcs, cells, f"OpenSTA {name}")
            for name in ("critical path", "path to D", "hold path")]
    for result in sums:
        problems += [f"{result.endpoint}: {text}" for text in result.problems]
    return found, checked, slacks, sums, problems


# Commands

def merged_library(corner_name, netlist="plain"):
    return Path("build", "lib", f"{liberty.library_name(corner_name, netlist=netlist)}.lib")


def miss_key(corner_name, netlist="plain"):
    place = "" if netlist == "plain" else f"{netlist}/"
    return f"miss:counter/{place}{corner_name}"


def label(corner_name, netlist="plain"):
    return corner_name if netlist == "plain" else f"{netlist} {corner_name}"


def row_problems(corner_name, lacking, rows, netlist="plain"):
    """A corner without the counter's cells needs its miss row, and one with them must not
    keep it."""
    key = miss_key(corner_name, netlist)
    corner_name = label(corner_name, netlist)
    if lacking and key not in rows:
        return [f"the counter does not map at {corner_name} ({', '.join(lacking)} not in its "
                f"library), and {PENDING} has no {key} row"]
    if key in rows and not lacking:
        return [f"the counter maps at {corner_name}, so the row {key} must leave {PENDING}"]
    if lacking and not all(name in rows[key] for name in lacking):
        return [f"the row {key} must name every missing cell ({', '.join(lacking)})"]
    return []


def map_corner(corner_name, rows, out=OUT, netlist="plain"):
    """Map and simulate the counter with a corner's merged library of one netlist kind, or
    the incrementer where the library lacks the counter's sequential cells; returns the
    problems found."""
    library = merged_library(corner_name, netlist)
    folder = Path(out, *kit.corner(corner_name, netlist).folder())
    if not (ROOT / library).is_file():
        raise CounterError(f"{library} is missing; make it with make sample or make merge")
    lacking = missing_cells(library)
    problems = row_problems(corner_name, lacking, rows, netlist)
    corner_name = label(corner_name, netlist)

    # Fall back to the incrementer where the counter cannot map
    design = "incrementer" if lacking else "counter"
    netlist, counts = map_design(design, library, folder)
    for kind, count in sorted(counts.items()):
        print(f"{design} at {corner_name}: {count:3d} {kind}")
    rtl = simulate(SYNTH / f"{design}.v", folder, "rtl", design)
    print(f"{design} at {corner_name}: RTL with the kit's models, {rtl} checks passed")
    checked = simulate(folder / f"{design}.v", folder, "mapped", design)
    print(f"{design} at {corner_name}: mapped netlist with the kit's models, {checked} checks "
          f"passed")
    return problems


def counter_main(out=OUT, extracted=()):
    """Map the counter with the plain library of every corner and the extracted library of
    each corner in extracted."""
    problems = []
    try:
        rows = dict(pending.read(ROOT / PENDING))
    except pending.PendingError as error:
        rows, problems = {}, [str(error)]
    runs = [(name, "plain") for name in kit.CORNERS] + \
        [(name, "extracted") for name in extracted]
    for corner_name, netlist in runs:
        try:
            problems += map_corner(corner_name, rows, out, netlist)
        except (CounterError, liberty.LibertyError) as error:
            problems.append(f"{label(corner_name, netlist)}: {error}")
    for text in problems:
        print(f"FAIL {text}")
    print("counter: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


def sta_main(library=LIBRARY, out=OUT / "tt", extracted=()):
    """Time the counter mapped with the plain tt library, and the one mapped with the
    extracted library of each corner in extracted."""
    runs = [("tt", library, out)] + [
        (label(name, "extracted"), merged_library(name, "extracted"),
         Path(OUT, *kit.corner(name, "extracted").folder())) for name in extracted]
    failed = False
    for name, run_library, run_out in runs:
        print(f"sta-counter: {name}, {run_library}")
        failed |= sta_run(run_library, run_out) != 0
    return 1 if failed else 0


def sta_run(library, out):
    try:
        found, checked, slacks, sums, problems = time_counter(library, out)
    except (CounterError, liberty.LibertyError) as error:
        print(f"FAIL {error}")
        print("sta-counter: FAIL")
        return 1
    print("\n".join(found["critical path"]).strip("\n"))
    print()
    for result in sums:
        print(f"{result.startpoint} to {result.endpoint}")
        print(f"  {'pin':24s} {'edge':4s} {'slew in':>8s} {'load':>8s} {'OpenSTA':>8s} "
              f"{'own':>8s}")
        for stage in result.stages:
            print(f"  {stage.pin:24s} {stage.edge:4s} {stage.slew_in:8.5f} {stage.load:8.5f} "
                  f"{stage.sta_delay:8.5f} {stage.own_delay:8.5f}")
        print(f"  arrival  OpenSTA {result.sta_arrival:.5f} ns, own sum "
              f"{result.own_arrival:.5f} ns")
        if result.check:
            kind, shown, value = result.check
            print(f"  {kind:8s} OpenSTA {shown:.5f} ns, own lookup {value:.5f} ns")
        print(f"  required OpenSTA {result.sta_required:.5f} ns, own sum "
              f"{result.own_required:.5f} ns")
    print(f"sta-counter: {len(checked['setup'])} setup and {len(checked['hold'])} hold "
          f"endpoints, worst setup slack {slacks['max']:.5f} ns, worst hold slack "
          f"{slacks['min']:.5f} ns")
    for text in problems:
        print(f"FAIL {text}")
    print("sta-counter: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


# Offset scan of single constraint boundaries

import csv
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, compare, constraints, cornermethods, kit, liberty, methods, methodsreport
from . import points, reference, spice
from .progress import duration, say
from .studies import run_name, run_rows

CASES = points.FOLDER / "scan_points.csv"
COLUMNS = ("corner", "cell", "related_pin", "pin", "timing_type", "direction", "x", "y",
           "reported_gap_ps")

# Offset step and half span of the scan around the reference boundary (ns)
STEP_NS = 0.00025
HALF_SPAN_NS = 0.010

# Other margins of the pass rule, and the offset step of a coarser placement, that the scan's
# own figures are read with to show how far each definition moves the boundary
MARGINS = (0.05, 0.2)
COARSE_STEPS = 8

# Rows of the scan printed in the report on each side of the boundary
SHOWN = 6


class ScanError(Exception):
    pass


# Cases

@dataclass(frozen=True)
class Case:
    corner: str
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    direction: str
    x: float
    y: float
    reported_gap_ps: float = 0.0

    @property
    def reported_gap_ns(self):
        return self.reported_gap_ps / 1000

    @property
    def name(self):
        short = cells.cell(self.cell).short
        return (f"{short}_{self.pin}_{self.timing_type}_{self.direction}_{self.corner}_"
                f"{self.x:.5f}_{self.y:.5f}")

    @property
    def label(self):
        short = cells.cell(self.cell).short
        edge = "rising" if self.direction == "rise" else "falling"
        return (f"{short} {self.pin} {self.timing_type} to {self.related_pin}, {self.pin} "
                f"{edge}, at {self.corner} ({self.x:g}, {self.y:g})")

    def arc(self):
        for arc in cells.cell(self.cell).arcs:
            if (arc.related_pin, arc.pin, arc.timing_type) == (self.related_pin, self.pin,
                                                               self.timing_type):
                if arc.kind != "constraint":
                    raise ScanError(f"{self.label}: not a constraint arc")
                return arc
        raise ScanError(f"{self.cell} has no arc {self.related_pin} to {self.pin} "
                        f"{self.timing_type}")


def read_cases(path):
    """Scan cases of a CSV file with leading comment lines; every field must parse."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ScanError(f"{path}: cannot read ({error.strerror})") from None
    return read_cases_text(text, path)


def read_cases_text(text, path="cases"):
    lines = text.splitlines()
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(next(csv.reader([body[0]]))) != COLUMNS:
        raise ScanError(f"{path}: header must be exactly {','.join(COLUMNS)}")
    found = []
    for number, row in enumerate(csv.reader(body[1:]), 2):
        where = f"{path} row {number}"
        if len(row) != len(COLUMNS):
            raise ScanError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}")
        values = dict(zip(COLUMNS, row))
        try:
            x, y = float(values["x"]), float(values["y"])
        except ValueError:
            raise ScanError(f"{where}: slews {values['x']!r}, {values['y']!r} are not "
                            f"numbers") from None
        if not (math.isfinite(x) and math.isfinite(y) and x > 0 and y > 0):
            raise ScanError(f"{where}: slews must be positive and finite")
        try:
            gap = float(values["reported_gap_ps"])
        except ValueError:
            raise ScanError(f"{where}: reported gap {values['reported_gap_ps']!r} is not a "
                            f"number") from None
        if not (math.isfinite(gap) and gap > 0):
            raise ScanError(f"{where}: reported gap must be positive and finite")
        if values["direction"] not in ("rise", "fall"):
            raise ScanError(f"{where}: direction must be rise or fall")
        try:
            kit.corner(values["corner"])
            cells.cell(values["cell"])
        except (kit.KitError, cells.UnknownCell) as error:
            raise ScanError(f"{where}: {error}") from None
        case = Case(values["corner"], cells.cell(values["cell"]).name, values["related_pin"],
                    values["pin"], values["timing_type"], values["direction"], x, y, gap)
        case.arc()
        found.append(case)
    if not found:
        raise ScanError(f"{path}: no case")
    return found


# Placement on the scan

def passes(figure):
    return constraints.verdict(figure)


def straddle(scan):
    """Last failing and first passing (offset, figure) of a scan whose verdict turns exactly
    once, from failing at the low end to passing at the high end."""
    if len(scan) < 2:
        raise ScanError("a scan needs two offsets at least")
    if any(later[0] <= earlier[0] for earlier, later in zip(scan, scan[1:])):
        raise ScanError("scan offsets do not increase")
    verdicts = [passes(figure) for _, figure in scan]
    turns = sum(1 for first, second in zip(verdicts, verdicts[1:]) if first != second)
    if verdicts[0] or not verdicts[-1] or turns != 1:
        raise ScanError(f"verdict turns {turns} times over the scan, from "
                        f"{'pass' if verdicts[0] else 'fail'} to "
                        f"{'pass' if verdicts[-1] else 'fail'}; expected once, fail to pass")
    index = verdicts.index(True)
    return scan[index - 1], scan[index]


def boundary(scan):
    """Boundary of a scan: the zero of the pass figure between the straddling offsets, or
    the passing offset where the failing one has no figure."""
    failing, passing = straddle(scan)
    if failing[1] is None:
        return passing[0]
    return reference.place(failing, passing)


def shifted(scan, shift):
    """The scan with every defined figure moved by shift."""
    return [(offset, None if figure is None else figure + shift) for offset, figure in scan]


def coarse_range(scan, steps=COARSE_STEPS):
    """Least and greatest boundary placed on every steps-th offset of the scan, over each
    starting phase that still straddles."""
    found = []
    for phase in range(steps):
        try:
            found.append(boundary(scan[phase::steps]))
        except ScanError:
            continue
    if not found:
        raise ScanError(f"no phase of every {steps}th offset straddles the boundary")
    return min(found), max(found)


def margin_shift(rule, margin, relaxed_ns):
    """Shift of the pass figure that moves the rule's margin to another one: the rail margin
    of hold-still, or the allowed push-out share of pushout."""
    if rule == "hold_still":
        return methods.RAIL_MARGIN - margin
    if rule == "pushout":
        if relaxed_ns is None or not relaxed_ns > 0:
            raise ScanError("pushout margin needs a positive relaxed delay")
        return (constraints.DEGRADE - margin) * relaxed_ns
    raise ScanError(f"no margin shift for pass rule {rule!r}")


# Runs

@dataclass
class Result:
    case: Case
    rule: str
    reference_ns: float
    halved_ns: float
    relaxed_ns: float | None
    scan: list
    load_pf: float
    loads: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    transients: int = 0

    @property
    def scan_ns(self):
        return boundary(self.scan)

    def holds_reference(self):
        """True when the reference boundary lies between the scan's straddling offsets."""
        failing, passing = straddle(self.scan)
        return failing[0] - 1e-9 <= self.reference_ns <= passing[0] + 1e-9


def committed_arcs(case, root=spice.ROOT):
    path = liberty.committed_file(Path(root, "lib"), case.corner, case.cell)
    found = liberty.read_arcs(path)
    if case.cell not in found:
        raise ScanError(f"{path} does not hold {case.cell}")
    return found


def one_search(session, case, load, method):
    cell = cells.cell(case.cell)
    point = constraints.Point(case.arc(), case.direction, case.x, case.y)
    found = constraints.cases(cell, point)
    if len(found) != 1:
        raise ScanError(f"{case.label}: {len(found)} side assignments; the scan takes a "
                        f"point with one")
    return reference.ReferenceSearch(session, cell, kit.corner(case.corner), point, load,
                                     method, found[0])


def run_case(case, folder, root=spice.ROOT):
    """Reference and halved-step sweeps of one boundary, and the scan around it."""
    cell = cells.cell(case.cell)
    corner = kit.corner(case.corner)
    arcs = committed_arcs(case, root)
    arc_class = compare.ArcClass(cell, case.arc())
    guess = compare.lookup(compare.table_arc(arcs, arc_class), f"{case.direction}_constraint",
                           case.x, case.y)
    load = compare.constraint_load(arcs, cell)
    cpu_s, transients = 0.0, 0
    sweeps, loads = {}, {}

    # Place the boundary at the reference step, then at half of it
    found = {}
    for method in (reference.REFERENCE, reference.HALVED):
        session = methods.open_session(cell, corner, Path(folder, method.name), method)
        try:
            search = one_search(session, case, load, method)
            found[method.name] = search.find(guess)
            sweeps[method.name] = {"failing": list(search.straddle.failing),
                                   "passing": list(search.straddle.passing),
                                   "runs": search.straddle.runs,
                                   "placed": search.straddle.placed}
            if method is not reference.REFERENCE:
                continue

            # Scan across the reference boundary at the reference step
            middle = found[method.name]
            count = round(HALF_SPAN_NS / STEP_NS)
            scan = []
            for k in range(-count, count + 1):
                offset = middle + k * STEP_NS
                figure = search.figure(offset)
                scan.append((offset, figure))
                shown = "none" if figure is None else f"{figure:+.6f}"
                say(f"  {case.name}: offset {offset * 1000:9.3f} ps "
                    f"({k * STEP_NS * 1000:+6.2f} ps), figure {shown}, "
                    f"{'pass' if passes(figure) else 'fail'}")
            rule, relaxed = search.rule, search.relaxed

            # Place it again with no output load and with the grid's largest
            for other in other_loads(arcs, cell):
                moved = one_search(session, case, other, method)
                loads[other] = moved.find(guess)
        finally:
            cpu_s += session.cpu_seconds()
            transients += session.transients
            session.close()
    return Result(case, rule, found[reference.REFERENCE.name], found[reference.HALVED.name],
                  relaxed, scan, load, loads, sweeps, cpu_s, transients)


def other_loads(arcs, cell):
    """No load, and the largest load of the cell's written delay grids (pF)."""
    return (0.0, max(compare.delay_loads(arcs, cell)))


# Report

def ps(value):
    return f"{value * 1000:.3f}"


@dataclass(frozen=True)
class Shift:
    """How far one other definition moves a boundary (ns), as a least and a greatest
    value, against the placement named; None where it places no boundary."""
    label: str
    low: float | None
    high: float | None
    against: str
    reason: str = ""

    def text(self):
        if self.low is None:
            return f"not placed within the scan ({self.reason})"
        if self.low == self.high:
            return f"{self.low * 1000:+.3f}"
        return f"{self.low * 1000:+.3f} to {self.high * 1000:+.3f}"

    def reaches(self, gap_ns):
        """True when the definition moves the boundary by at least the gap, either way."""
        if self.low is None:
            return False
        return max(abs(self.low), abs(self.high)) >= gap_ns


def shifts(result):
    """How far other definitions move the boundary: the time step against the reference,
    the placement and the margin read on the same scan against the scan's own boundary, and
    the load, from reference sweeps of its own, against the reference."""
    scan_ns = result.scan_ns
    step = result.halved_ns - result.reference_ns
    found = [Shift("maximum step halved, reference sweep", step, step, "reference")]
    low, high = coarse_range(result.scan)
    found.append(Shift("figure interpolated between offsets 2 ps apart (each phase of the "
                       "scan)", low - scan_ns, high - scan_ns, "scan"))
    kind = "rail margin" if result.rule == "hold_still" else "allowed push-out"
    current = methods.RAIL_MARGIN if result.rule == "hold_still" else constraints.DEGRADE
    for margin in MARGINS:
        label = f"{kind} {margin:.0%} in place of {current:.0%}"
        try:
            moved = boundary(shifted(result.scan, margin_shift(result.rule, margin,
                                                               result.relaxed_ns))) - scan_ns
            found.append(Shift(label, moved, moved, "scan"))
        except ScanError as error:
            found.append(Shift(label, None, None, "scan", str(error)))
    for load, value in sorted(result.loads.items()):
        moved = value - result.reference_ns
        found.append(Shift(f"output load {load:g} pF in place of {result.load_pf:g} pF, "
                           f"reference sweep", moved, moved, "reference"))
    return found


def explanation(result, found):
    """Which definitions read here move the boundary by the gap that the case reports."""
    gap = result.case.reported_gap_ns
    reaching = [shift.label for shift in found if shift.reaches(gap)]
    if reaching:
        return (f"The reported gap of {gap * 1000:g} ps is reached by: "
                + "; ".join(reaching) + ".")
    largest = max((max(abs(shift.low), abs(shift.high)) for shift in found
                   if shift.low is not None), default=0.0)
    return (f"No definition read here moves the boundary by the reported "
            f"{gap * 1000:g} ps; the largest moves it by {largest * 1000:.3f} ps.")


def section(name, results, problems, wall_s):
    cpu_s = sum(result.cpu_s for result in results)
    transients = sum(result.transients for result in results)
    lines = [
        methodsreport.begin(methodsreport.SCAN),
        "## Boundary scan",
        "",
        "This study places single constraint boundaries a third way, to settle points where "
        "another way of placing them disagreed with the reference. At each case the reference "
        "boundary is placed by its own sweep (1 ps offset steps, interpolated on the pass "
        f"figure) at its step ({reference.REFERENCE.name}) and at half of it "
        f"({reference.HALVED.name}). The same session then runs one transient at every "
        f"{STEP_NS * 1000:g} ps of offset across ±{HALF_SPAN_NS * 1000:g} ps of the reference "
        "boundary with the same stimulus, load and pass rule, and the scan's boundary is the "
        "zero of the pass figure between its last failing and first passing offset. The "
        "scan must hold the reference boundary between those two offsets. The cases are in "
        f"`{CASES}`, each with the gap that the other way of placing it reported. Each "
        "case then lists how far other definitions move its boundary, read on the same "
        "scan or from sweeps of their own, and which of them reach that gap.",
        "",
        *run_rows(name),
        f"| Transients | {transients} |",
        f"| ngspice CPU | {cpu_s:.0f} s ({duration(cpu_s)}) |",
        f"| Wall time | {duration(wall_s)} |",
        "",
        "| Case | Pass rule | Load (pF) | Reference (ps) | Halved step (ps) | Scan (ps) | "
        "Scan less reference (ps) | Reported gap (ps) | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        try:
            scan_text = ps(result.scan_ns)
            gap = f"{(result.scan_ns - result.reference_ns) * 1000:+.3f}"
            verdict = "pass" if result.holds_reference() else "FAIL"
        except ScanError as error:
            scan_text, gap, verdict = "not placed", "none", f"FAIL ({error})"
        lines.append(f"| {result.case.label} | {result.rule} | {result.load_pf:g} | "
                     f"{ps(result.reference_ns)} | {ps(result.halved_ns)} | {scan_text} | "
                     f"{gap} | {result.case.reported_gap_ps:g} | {verdict} |")
    lines.append("")

    # Show how other definitions move each boundary, then the scan near it
    for result in results:
        lines += [f"### {result.case.label}", ""]
        try:
            found = shifts(result)
            failing, passing = straddle(result.scan)
        except ScanError as error:
            lines += [f"The scan could not be read: {error}.", ""]
            continue
        lines += ["| Other definition | Moves the boundary by (ps) | Against |",
                  "|---|---|---|"]
        lines += [f"| {shift.label} | {shift.text()} | {shift.against} |" for shift in found]
        lines += ["", explanation(result, found)]
        index = [offset for offset, _ in result.scan].index(passing[0])
        shown = result.scan[max(0, index - SHOWN):index + SHOWN]
        figure_name = ("peak excursion from the held rail less the rail margin, share of VDD"
                       if result.rule == "hold_still"
                       else "delay less the allowed push-out (ns)")
        lines += ["", f"Pass figure ({figure_name}) near the boundary:", "",
                  "| Offset (ps) | From the reference (ps) | Figure | Verdict |",
                  "|---|---|---|---|"]
        for offset, figure in shown:
            lines.append(f"| {ps(offset)} | {(offset - result.reference_ns) * 1000:+.2f} | "
                         f"{'none' if figure is None else f'{figure:+.5f}'} | "
                         f"{'pass' if passes(figure) else 'fail'} |")
        lines.append("")
    if problems:
        lines += [f"- FAIL {text}." for text in problems] + [""]
    lines.append(methodsreport.end(methodsreport.SCAN))
    return "\n".join(lines)


# Whole study

def main(cases_path=None, report_path=None, command="make scan", workers=None,
         out="build/scan", root=spice.ROOT):
    started = time.monotonic()
    workers = workers or spice.jobs()
    try:
        name = run_name(command, report_path)
        name["commit"] = cornermethods.commit_name(report_path)
        case_list = read_cases(cases_path or Path(root, CASES))
    except (ScanError, cornermethods.CornerError) as error:
        print(f"FAIL {error}")
        print("scan: FAIL")
        return 1
    folder = spice.run_folder("scan")
    say(f"boundary scan: {len(case_list)} cases on {workers} workers")

    def task(case):
        try:
            return run_case(case, Path(folder, case.name), root)
        except (*compare.POINT_ERRORS, ScanError, liberty.LibertyError,
                compare.ChoiceError, OSError) as error:
            return f"{case.label}: {error}"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(task, case_list))
    results = [item for item in outcomes if isinstance(item, Result)]
    problems = [item for item in outcomes if isinstance(item, str)]
    for result in results:
        try:
            if not result.holds_reference():
                failing, passing = straddle(result.scan)
                problems.append(f"{result.case.label}: reference {ps(result.reference_ns)} ps "
                                f"lies outside the scan's straddle {ps(failing[0])} to "
                                f"{ps(passing[0])} ps")
        except ScanError as error:
            problems.append(f"{result.case.label}: {error}")
    text = section(name, results, problems, time.monotonic() - started)

    # Keep every run's figure under build
    out = Path(root, out)
    out.mkdir(parents=True, exist_ok=True)
    for result in results:
        with open(out / f"{result.case.name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["offset_ns", "figure", "verdict"])
            for offset, figure in result.scan:
                writer.writerow([f"{offset:.9f}", "" if figure is None else f"{figure:.9g}",
                                 "pass" if passes(figure) else "fail"])
    (out / "results.json").write_text(json.dumps(
        [{"case": result.case.label, "reference": result.reference_ns,
          "halved": result.halved_ns, "relaxed": result.relaxed_ns, "rule": result.rule,
          "loads": {f"{load:g}": value for load, value in result.loads.items()},
          "sweeps": result.sweeps} for result in results], indent=1) + "\n")
    problems += methodsreport.keep(out, text, report_path, methodsreport.SCAN)

    # Print each case and the verdict
    for result in results:
        try:
            print(f"{result.case.label}: reference {ps(result.reference_ns)} ps, halved "
                  f"{ps(result.halved_ns)} ps, scan {ps(result.scan_ns)} ps")
        except ScanError as error:
            print(f"{result.case.label}: reference {ps(result.reference_ns)} ps, halved "
                  f"{ps(result.halved_ns)} ps, scan not placed ({error})")
    for text_line in problems:
        print(f"FAIL {text_line}")
    print("scan: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0

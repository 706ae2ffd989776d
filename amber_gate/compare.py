# Method comparison

import json
import statistics
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cells, constraints, crossing, kit, liberty, measdeck, methods, points, reference
from . import measure, methodsreport, spice, tables
from .studies import run_name, run_rows
from .methods import MeasureFailure

# Points run in one session before a new one is loaded, for every session method alike
SESSION_POINTS = 6

# Share of the bound within which a chosen method's worst error must lie
CHOICE_SHARE = 0.25

# CPU times per point within this share of each other count as equal
CPU_TIE = 0.05

# Half width of the histogram axis, as a share of the bound
HISTOGRAM_SPAN = 1.5

RULE = (
    "A method can write the library when it measures every arc class, ran every point "
    "without a failure, and its worst method error in every class is at most a quarter of "
    "the bound (5 % or 2 ps, whichever is larger, for delay and slew, and 5 ps for setup "
    "and hold). Of those, the one with the least CPU time per point, summed over the "
    "classes, is chosen. CPU times within 5 % of each other count as equal, and the "
    "smaller worst share of the bound then decides."
)

# Errors other than a measurement failure that fail one point of one method
POINT_ERRORS = (MeasureFailure, constraints.BracketError, crossing.CrossingError,
                reference.SweepError, spice.SpiceError)


class ChoiceError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Arc classes

@dataclass(frozen=True)
class ArcClass:
    cell: cells.Cell
    arc: cells.Arc

    @property
    def key(self):
        arc = self.arc
        if arc.kind == "delay":
            return f"{self.cell.short} {arc.related_pin} to {arc.pin} {arc.timing_type}"
        return f"{self.cell.short} {arc.pin} {arc.timing_type} to {arc.related_pin}"

    @property
    def kind(self):
        return self.arc.kind

    @property
    def figures(self):
        return tables_of(self.kind)


def tables_of(kind):
    return measure.DELAY_TABLES if kind == "delay" else measure.CONSTRAINT_TABLES


def arc_classes():
    return [ArcClass(cell, arc) for cell in cells.CELLS.values() for arc in cell.arcs]


def numbered(point_list):
    """Points with their number inside their class (from 1, in file order)."""
    counts, found = {}, []
    for point in point_list:
        counts[point.key] = counts.get(point.key, 0) + 1
        found.append(replace(point, number=counts[point.key]))
    return found


def classes_of(point_list):
    """Arc class of every class that the points name, by key, in file order."""
    return {class_of(point).key: class_of(point) for point in point_list}


def check_points(point_list, arcs):
    """Hold the points to the rules of the comparison points on the grids they are judged on."""
    grids = {(name, arc["related_pin"], arc["pin"], arc["timing_type"]):
             (arc["index_1"], arc["index_2"]) for name, found in arcs.items() for arc in found}
    try:
        points.check(point_list, grids)
    except points.PointError as error:
        raise ChoiceError(f"comparison points break a rule on the judged grids: {error}") \
            from None


def class_of(point):
    cell = cells.cell(point.cell)
    for arc in cell.arcs:
        if (arc.pin, arc.related_pin, arc.timing_type) == (point.pin, point.related_pin,
                                                           point.timing_type):
            return ArcClass(cell, arc)
    raise ChoiceError(f"point names {point.related_pin} to {point.pin} {point.timing_type} "
                      f"of {point.cell}, which is not in the cell table")


def bound(kind, value):
    """Allowed error (ns) of one figure against the reference."""
    if kind == "delay":
        return tables.arc_tolerance(value)
    return tables.constraint_tolerance(value)


# Written tables

def table_arc(arcs, arc_class):
    found = [arc for arc in arcs.get(arc_class.cell.name, [])
             if (arc["pin"], arc["related_pin"], arc["timing_type"])
             == (arc_class.arc.pin, arc_class.arc.related_pin, arc_class.arc.timing_type)]
    if len(found) != 1:
        raise ChoiceError(f"written library holds {len(found)} timing groups for "
                          f"{arc_class.key}, expected 1")
    return found[0]


def lookup(arc, name, x, y):
    if name not in arc["tables"]:
        raise ChoiceError(f"written arc lacks its {name} table")
    return tables.bilinear(arc["index_1"], arc["index_2"], arc["tables"][name], x, y)


def delay_loads(arcs, cell):
    """Every load of the cell's written delay grids (pF)."""
    loads = [load for arc in arcs.get(cell.name, [])
             if arc["timing_type"] in ("combinational", "rising_edge", "falling_edge")
             for load in arc["index_2"]]
    if not loads:
        raise ChoiceError(f"written library has no delay table of {cell.name} to take the "
                          f"constraint load from")
    return loads


def constraint_load(arcs, cell):
    """Lightest load of the cell's written delay grids (pF), as the constraint runs use."""
    return min(delay_loads(arcs, cell))


# Runs of one point

def delay_figures(plot, stimulus, corner, arc, direction, slew, method):
    header = kit.kit_header()
    start = stimulus.timed.at - methods.ramp(slew, header) / 2
    middle, low, high = methods.output_edge(plot, arc.pin, direction, start, corner.vdd,
                                            header, method)
    return middle - stimulus.timed.at, abs(high - low) / header.slew_derate


def session_delays(session, arc_class, corner, point, rows):
    """One transient per direction and side state, read by each row's crossing; the slowest
    state of each table is kept. Returns {row: {table: ns}}."""
    cell, arc = arc_class.cell, arc_class.arc
    found = {row.name: {} for row in rows}
    for direction in ("rise", "fall"):
        by_row = {row.name: [] for row in rows}
        for state in methods.delay_states(cell, arc, direction):
            stimulus, plot, _ = methods.delay_run(session, cell, corner, arc, direction,
                                                  point.x, point.y, rows[0], state)
            for row in rows:
                delay, slew = delay_figures(plot, stimulus, corner, arc, direction, point.x, row)
                by_row[row.name].append({f"cell_{direction}": delay,
                                         f"{direction}_transition": slew})
        for row in rows:
            found[row.name].update(methods.slowest(by_row[row.name]))
    return found


def reference_delays(session, arc_class, corner, point, method):
    found = {}
    for direction in ("rise", "fall"):
        figures = []
        for state in methods.delay_states(arc_class.cell, arc_class.arc, direction):
            delay, slew = reference.delay(session, arc_class.cell, corner, arc_class.arc,
                                          direction, point.x, point.y, method, state)
            figures.append({f"cell_{direction}": delay, f"{direction}_transition": slew})
        found.update(methods.slowest(figures))
    return found


def deck_delays(arc_class, corner, point, folder, method):
    """Meas-deck figures of one point, one deck per direction and side state; returns the
    slowest of each table, the CPU time and the number of decks."""
    found, cpu_s, decks = {}, 0.0, 0
    for direction in ("rise", "fall"):
        figures = []
        states = methods.delay_states(arc_class.cell, arc_class.arc, direction)
        for number, state in enumerate(states):
            result = measdeck.measure_delay(arc_class.cell, corner, arc_class.arc, direction,
                                            point.x, point.y, folder / f"{direction}-{number}",
                                            state, method)
            figures.append({f"cell_{direction}": result.delay,
                            f"{direction}_transition": result.transition})
            cpu_s += result.cpu_s
            decks += 1
        found.update(methods.slowest(figures))
    return found, cpu_s, decks


def constraint_search(session, arc_class, corner, point, load, method):
    found = {}
    for direction in ("rise", "fall"):
        target = constraints.Point(arc_class.arc, direction, point.x, point.y)
        found[f"{direction}_constraint"] = constraints.find(session, arc_class.cell, corner,
                                                            target, load, method)
    return found


def reference_constraints(session, arc_class, corner, point, load, guesses, method):
    found, sweeps = {}, {}
    for direction in ("rise", "fall"):
        name = f"{direction}_constraint"
        value, searches = reference.constraint(session, arc_class.cell, corner, arc_class.arc,
                                               direction, point.x, point.y, load,
                                               guesses[name], method)
        found[name] = value
        sweeps[name] = [{"stored": search.case.stored if search.case else None,
                         "failing": list(search.straddle.failing),
                         "passing": list(search.straddle.passing),
                         "runs": search.straddle.runs,
                         "placed": search.straddle.placed} for search in searches]
    return found, sweeps


# Jobs

@dataclass
class Job:
    """Points of one class run by rows that share one simulation (or one deck each)."""
    arc_class: ArcClass
    rows: tuple
    points: list
    results: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    transients: int = 0


def plan(point_list, rows, reference_method=reference.REFERENCE):
    """Split the comparison into jobs. Rows that share a step and options share a session for
    delays (the crossings read the same raw data); a bisection depends on its crossing, so
    each constraint row has its own sessions."""
    by_class = {}
    for point in point_list:
        by_class.setdefault(class_of(point).key, (class_of(point), []))[1].append(point)
    jobs = []
    for key, (arc_class, class_points) in by_class.items():
        groups = []
        usable = [row for row in rows if arc_class.kind in row.kinds]
        if arc_class.kind == "delay":
            shared = {}
            for row in usable:
                if row.mode == "session":
                    shared.setdefault((row.max_step_ns, row.step_ns, row.options), []).append(row)
                else:
                    groups.append((row,))
            groups += [tuple(group) for group in shared.values()]
        else:
            groups += [(row,) for row in usable if row.mode == "session"]
        groups.append((reference_method,))
        for group in groups:
            size = 1 if group[0].mode == "deck" else SESSION_POINTS
            for start in range(0, len(class_points), size):
                jobs.append(Job(arc_class, group, class_points[start:start + size]))
    return jobs


def run_job(job, corner, folder, guesses, loads):
    arc_class, rows = job.arc_class, job.rows
    folder.mkdir(parents=True, exist_ok=True)

    # Run each point of a deck row as its own batch decks
    if rows[0].mode == "deck":
        for point in job.points:
            try:
                figures, cpu_s, decks = deck_delays(arc_class, corner, point,
                                                    folder / f"point-{point.number}", rows[0])
                job.cpu_s += cpu_s
                job.transients += decks
                job.results.setdefault(rows[0].name, {})[point.number] = figures
            except POINT_ERRORS as error:
                job.failures.setdefault(rows[0].name, {})[point.number] = str(error)
        return job

    # Run session rows in one loaded session
    session = methods.open_session(arc_class.cell, corner, folder, rows[0])
    try:
        for point in job.points:
            try:
                if arc_class.kind == "delay":
                    if rows[0].mode == "reference":
                        found = {rows[0].name: reference_delays(session, arc_class, corner,
                                                                point, rows[0])}
                    else:
                        found = session_delays(session, arc_class, corner, point, rows)
                elif rows[0].mode == "reference":
                    figures, sweeps = reference_constraints(
                        session, arc_class, corner, point, loads[arc_class.cell.name],
                        guesses[(arc_class.key, point.number)], rows[0])
                    found = {rows[0].name: figures}
                    job.extra.setdefault("sweeps", {})[point.number] = sweeps
                else:
                    found = {rows[0].name: constraint_search(session, arc_class, corner, point,
                                                             loads[arc_class.cell.name],
                                                             rows[0])}
                for name, figures in found.items():
                    job.results.setdefault(name, {})[point.number] = figures
            except POINT_ERRORS as error:
                for row in rows:
                    job.failures.setdefault(row.name, {})[point.number] = str(error)
        job.cpu_s = session.cpu_seconds()
        job.transients = session.transients
    finally:
        session.close()
    return job


def run_jobs(jobs, corner, root, guesses, loads, workers=None):
    workers = workers or spice.jobs()
    lock = threading.Lock()
    done = [0]

    def task(entry):
        number, job = entry
        names = "+".join(row.name for row in job.rows)
        folder = Path(root, f"job-{number:03d}")
        run_job(job, corner, folder, guesses, loads)
        with lock:
            done[0] += 1
            progress(f"  [{done[0]}/{len(jobs)}] {job.arc_class.key}, {names}: "
                     f"{len(job.points)} points, {job.cpu_s:.1f} s CPU"
                     + (f", {sum(len(f) for f in job.failures.values())} failed"
                        if job.failures else ""))
        return job

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(task, enumerate(jobs)))


# Figures

@dataclass
class Stat:
    """Errors of one method in one class against the reference."""
    points: int
    failed: int
    errors_ns: list
    shares: list
    cpu_per_point_s: float
    transients_per_figure: float = 0.0

    @property
    def worst_share(self):
        if not self.shares:
            raise ChoiceError("no errors to take the worst of")
        return max(self.shares)

    @property
    def worst_ns(self):
        return max(abs(error) for error in self.errors_ns)

    @property
    def median_ns(self):
        return statistics.median(abs(error) for error in self.errors_ns)

    @property
    def median_share(self):
        return statistics.median(self.shares)


def errors(kind, found, truth):
    """Signed errors (ns) and shares of the bound of one point's figures against the reference."""
    if sorted(found) != sorted(truth):
        raise ChoiceError(f"figures {sorted(found)} do not match the reference's {sorted(truth)}")
    signed, shares = [], []
    for name in sorted(truth):
        error = found[name] - truth[name]
        signed.append(error)
        shares.append(abs(error) / bound(kind, truth[name]))
    return signed, shares


def collect(jobs):
    """Merge job results into {class: {row: {point: figures}}}, failures, CPU, points and
    transients."""
    results, failures, cpu, counts, transients = {}, {}, {}, {}, {}
    for job in jobs:
        key = job.arc_class.key
        for row in job.rows:
            for number, figures in job.results.get(row.name, {}).items():
                results.setdefault(key, {}).setdefault(row.name, {})[number] = figures
            for number, text in job.failures.get(row.name, {}).items():
                failures.setdefault(key, {}).setdefault(row.name, {})[number] = text
            cpu[(key, row.name)] = cpu.get((key, row.name), 0.0) + job.cpu_s
            counts[(key, row.name)] = counts.get((key, row.name), 0) + len(job.points)
            transients[(key, row.name)] = transients.get((key, row.name), 0) + job.transients
    return results, failures, cpu, counts, transients


def statistics_of(kind, rows_results, row_failures, truth, cpu_s, count, transients=0):
    signed, shares = [], []
    for number, figures in rows_results.items():
        if number not in truth:
            continue
        point_signed, point_shares = errors(kind, figures, truth[number])
        signed += point_signed
        shares += point_shares
    figures = count * len(tables_of(kind))
    return Stat(count, len(row_failures), signed, shares, cpu_s / count if count else 0.0,
                transients / figures if figures else 0.0)


def choose(stats, classes):
    """Apply the rule to {row: {class: Stat}}; returns the chosen row name and a reason per row."""
    reasons, eligible = {}, []
    for name, by_class in stats.items():
        missing = [key for key in classes if key not in by_class]
        if missing:
            reasons[name] = f"does not measure {', '.join(missing)}"
            continue
        failed = [key for key in classes if by_class[key].failed]
        if failed:
            reasons[name] = f"has failed points in {', '.join(failed)}"
            continue
        over = [key for key in classes if by_class[key].worst_share > CHOICE_SHARE]
        if over:
            reasons[name] = f"worst error above {CHOICE_SHARE:g} of the bound in " \
                            f"{', '.join(over)}"
            continue
        cost = sum(by_class[key].cpu_per_point_s for key in classes)
        worst = max(by_class[key].worst_share for key in classes)
        eligible.append((name, cost, worst))
        reasons[name] = f"eligible, {cost:.2f} s CPU per point summed over the classes, " \
                        f"worst {worst:.3f} of the bound"
    if not eligible:
        raise ChoiceError("no method meets the rule: " +
                          "; ".join(f"{name} {text}" for name, text in reasons.items()))
    cheapest = min(cost for _, cost, _ in eligible)
    tied = [entry for entry in eligible if entry[1] <= cheapest * (1 + CPU_TIE)]
    chosen = min(tied, key=lambda entry: (entry[2], entry[1]))
    return chosen[0], reasons


# Histograms

def histograms(stats, table_stats, out_folder):
    """One PNG per arc class with a panel per method: signed error as a share of the bound."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    written = {}
    classes = sorted({key for by_class in stats.values() for key in by_class})
    for key in classes:
        panels = [(name, by_class[key]) for name, by_class in stats.items() if key in by_class]
        if key in table_stats:
            panels.append(("written table", table_stats[key]))
        figure, axes = pyplot.subplots(len(panels), 1, figsize=(5.0, 1.1 * len(panels) + 0.6),
                                       sharex=True, squeeze=False)
        for axis, (name, stat) in zip(axes[:, 0], panels):
            # Draw errors past the axis in its outermost bins
            signed = [min(max(share if error >= 0 else -share, -HISTOGRAM_SPAN),
                          HISTOGRAM_SPAN) for error, share in zip(stat.errors_ns, stat.shares)]
            axis.hist(signed, bins=[x / 40 for x in range(-60, 61)], color="0.3")
            for edge in (-CHOICE_SHARE, CHOICE_SHARE):
                axis.axvline(edge, color="0.6", linewidth=0.8, linestyle="--")
            for edge in (-1.0, 1.0):
                axis.axvline(edge, color="0.2", linewidth=0.8)
            axis.set_xlim(-HISTOGRAM_SPAN, HISTOGRAM_SPAN)
            axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=7)
            axis.tick_params(labelsize=7)
        axes[-1, 0].set_xlabel("error against the reference, as a share of the bound",
                               fontsize=7)
        figure.suptitle(key, fontsize=8)
        figure.tight_layout()
        path = out_folder / (key.replace(" ", "_") + ".png")
        figure.savefig(path, dpi=72)
        pyplot.close(figure)
        written[key] = path
    return written


# Report

def ps(value_ns):
    return f"{value_ns * 1000:.3f}"


def report(name, rows, classes, stats, table_stats, chosen, reasons, convergence, failures,
           images, points_total, doc_folder, absent=()):
    lines = [
        "# Measurement methods",
        "",
        "amber-gate can take delay, slew, setup and hold out of ngspice in several ways. "
        "This report runs each of them at fixed off-grid points of every built arc class, "
        "compares it with a fine-step reference at the same points, and applies the rule "
        "below to choose the method that writes the library. You rewrite it with "
        "`make methods`, which also writes the histograms beside it "
        "(generated by `amber_gate/compare.py`).",
        "",
        *run_rows(name),
        f"| Workers | {name['workers']} |",
        f"| Points | {points_total} (`tests/cases/methods/points.csv`) |",
        "",
        "## Methods",
        "",
        "Every method runs the same testbench (`decks/cell_tb.spice`) with the same stimulus, "
        "so only the measurement differs. Thresholds come from the kit's tt Liberty header.",
        "",
        "| Method | Runs | Crossing | Maximum step | Options | Measures |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        step = "ngspice's own, min(tstep, span/50) with tstep 10 ps" if row.max_step_ns is None \
            else f"{row.max_step_ns * 1000:g} ps (tstep {row.step_ns * 1000:g} ps)"
        runs = {"deck": "one batch deck per point, `meas tran` in `.control`",
                "session": "one session per class and six points, `alter` and a raw file "
                           "per transient",
                "reference": "one session per class and six points, raw file per transient"
                }[row.mode]
        searches = {"bisection": "setup and hold (bisection)",
                    "root": "setup and hold (false position)"}
        what = ", ".join("delay and slew" if kind == "delay" else searches[row.search]
                         if row.mode == "session" else "setup and hold (1 ps sweep)"
                         for kind in row.kinds)
        lines.append(f"| {row.name} | {runs} | {row.crossing} | {step} | "
                     f"{row.options or 'ngspice defaults'} | {what} |")
    lines += [
        "",
        "A constraint search starts from the full bracket, whose two ends are run first, and "
        "stops when its bracket is 0.1 ps wide, reporting the passing end. Bisection halves the "
        "bracket. False position places each run where a straight line through the two ends' "
        "pass figures crosses zero, at least 0.045 ps inside the bracket, and halves the "
        "figure kept at an end that two steps in a row left in place (Illinois). It halves "
        "the bracket instead where the failing end has no figure (a push-out run without an "
        "output edge), where a hold-still or pulse figure there is 0.4 or more (the output "
        "swung across the middle of the rail, so the figure has jumped), and where two steps "
        "did not halve the bracket. A point's later side case is searched only where it "
        "fails at the boundary found for the first, which takes one run where it passes. "
        "The reference places a setup or hold by sweeping the offset in 1 ps steps from the written "
        "table's value to the two offsets whose pass figures straddle zero, runs one more "
        "offset on each side to show the figure is monotonic there, and interpolates the "
        "figure between the pair. The pass figure is the push-out beyond 10 % of the relaxed "
        "delay (pushout rule), the excursion beyond 10 % of the rail (hold-still rule), or, "
        "where a clock gate must pass a whole, on-time GCLK pulse, the largest of the pulse's "
        "push-out beyond 10 % as a share of the relaxed delay, its fall from the high rail "
        "beyond 10 % while the clock is high, and its level beyond 10 % at the end of the run "
        "(pulse rule). "
        "Where the written value is not within 10 ps of the boundary, which happens for the "
        "side cases that are not the largest, the sweep starts from a bisection at the "
        "reference step stopped at 2 ps.",
        "",
        "A flop's CLK to Q figure is the slowest, table by table, over every side state in "
        "which the clock edge moves Q. A flop setup or hold is the largest over its side "
        "cases: a select pin's (SCE, DE) two stored levels, and on a scan flop's D, SCD and "
        "SCE the deselected scan-mux input at both levels, static and moved while deselected. "
        "Every method and the reference take the same slowest state and largest case, so the "
        "errors compare like with like.",
        "",
        "## Choice",
        "",
        "The rule below was written into `amber_gate/compare.py` before the comparison was run, "
        "and the code applies it.",
        "",
        f"> {RULE}",
        "",
        f"The rule chooses **{chosen}**. The committed library is written with "
        f"**{methods.CHOSEN.name}**.",
        "",
        "| Method | Outcome |",
        "|---|---|",
    ]
    lines += [f"| {row_name} | {text} |" for row_name, text in reasons.items()]
    lines += [
        "",
        "## Errors per arc class",
        "",
        "The method error is a method's own measurement against the reference at the same "
        "point. The table error is the committed library's table, interpolated bilinearly, "
        "against the reference. Only the library's method has whole tables, so only it has a "
        "table error. Errors are absolute, in ps and as a share of the bound (5 % or 2 ps for "
        "delay and slew, 5 ps for setup and hold). CPU time is that of the ngspice processes, "
        "including the model load, divided by the points run, and a figure is one table value "
        "(a constraint point has two, a delay point four). The session methods at one step "
        "read the same delay transients with their own crossings, so they share one CPU "
        "figure for delay classes, and the two searches with cubic crossings give the same "
        "delays. Each histogram shows the signed error of every figure as a "
        "share of its bound, with the quarter of the bound dashed and the bound solid. Errors "
        "beyond 1.5 of the bound are drawn in the outermost bins.",
        "",
    ]
    for key in classes:
        lines += [f"### {key}", "",
                  "| Method | Points | Failed | Median (ps) | Worst (ps) | Median share | "
                  "Worst share | Transients per figure | CPU per point (s) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row_name, by_class in stats.items():
            if key not in by_class:
                continue
            stat = by_class[key]
            if stat.errors_ns:
                lines.append(f"| {row_name} | {stat.points} | {stat.failed} | "
                             f"{ps(stat.median_ns)} | {ps(stat.worst_ns)} | "
                             f"{stat.median_share:.3f} | {stat.worst_share:.3f} | "
                             f"{stat.transients_per_figure:.1f} | "
                             f"{stat.cpu_per_point_s:.2f} |")
            else:
                lines.append(f"| {row_name} | {stat.points} | {stat.failed} | no figure | "
                             f"no figure | | | {stat.transients_per_figure:.1f} | "
                             f"{stat.cpu_per_point_s:.2f} |")
        if key in table_stats:
            stat = table_stats[key]
            lines.append(f"| written table | {stat.points} | {stat.failed} | "
                         f"{ps(stat.median_ns)} | {ps(stat.worst_ns)} | "
                         f"{stat.median_share:.3f} | {stat.worst_share:.3f} | | |")
        if key in images:
            relative = Path(images[key]).relative_to(doc_folder)
            lines += ["", f"![{key}]({relative.as_posix()})"]
        for row_name, by_point in failures.get(key, {}).items():
            for number, text in sorted(by_point.items()):
                lines.append(f"\n{row_name} failed at point {number}: {text}")
        lines.append("")
    lines += [
        "## Reference convergence",
        "",
        "The reference is run once more at one point per class with its maximum step halved "
        "(0.25 ps, tstep 0.05 ps). It is converged when that moves a delay or slew by at most "
        "0.1 % or 0.05 ps, whichever is larger, and a setup or hold by at most 0.1 ps.",
        "",
        "| Class | Point (ns, pF or ns) | Figure | Reference (ps) | Halved step (ps) | "
        "Difference (ps) | Bound (ps) | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in convergence:
        lines.append(f"| {entry['class']} | {entry['point']} | {entry['figure']} | "
                     f"{ps(entry['reference'])} | {ps(entry['halved'])} | "
                     f"{ps(entry['halved'] - entry['reference'])} | {ps(entry['bound'])} | "
                     f"{'pass' if entry['ok'] else 'FAIL'} |")
    lines += [
        "",
        "## What was run and what was not",
        "",
        "Every method above was run at every committed point of every class listed, in one "
        "run. Every class has twelve points, four of them CI points. "
        "The meas-deck methods measure delay and slew only, because a constraint search needs "
        "a loaded session. The hold-still rule reads no crossing, so a hold bisection gives "
        "the same figure with linear and with cubic crossings. Only the tt corner was compared. "
        "Where a hold-still or pulse figure jumps from a full-rail failure to a pass within "
        "one 1 ps step, the interpolated reference can lie anywhere in that step, so such a "
        "figure's reference is good to about 1 ps there. The convergence run halves the time step, not "
        "the offset step. The CI gate (`make gate`) reruns the reference at the CI subset of "
        "the points against the library rebuilt in CI, and is not part of this report.",
        "",
    ]
    if absent:
        lines += ["These classes were not compared, because the written library leaves them "
                  "out and each stands on the pending list with its measured error: "
                  + ", ".join(absent) + ".", ""]
    return "\n".join(lines)


# Whole comparison

def committed_library(arc_classes_used, root=spice.ROOT, corner_name="tt"):
    arcs = {}
    for cell in {arc_class.cell.name: arc_class.cell for arc_class in arc_classes_used}.values():
        path = liberty.committed_file(Path(root, "lib"), corner_name, cell.name)
        found = liberty.read_arcs(path)
        if cell.name not in found:
            raise ChoiceError(f"{path} does not hold {cell.name}")
        arcs[cell.name] = found[cell.name]
    return arcs


def table_guesses(point_list, arcs):
    """Written table values at each point, which place the reference sweep's first offset."""
    guesses = {}
    for point in point_list:
        arc_class = class_of(point)
        arc = table_arc(arcs, arc_class)
        guesses[(arc_class.key, point.number)] = {
            name: lookup(arc, name, point.x, point.y) for name in arc_class.figures}
    return guesses


def table_statistics(point_list, arcs, truth):
    found = {}
    for point in point_list:
        arc_class = class_of(point)
        if point.number not in truth.get(arc_class.key, {}):
            continue
        arc = table_arc(arcs, arc_class)
        values = {name: lookup(arc, name, point.x, point.y) for name in arc_class.figures}
        signed, shares = errors(arc_class.kind, values, truth[arc_class.key][point.number])
        stat = found.setdefault(arc_class.key, Stat(0, 0, [], [], 0.0))
        stat.points += 1
        stat.errors_ns += signed
        stat.shares += shares
    return found


def convergence_rows(halved_results, truth, point_list):
    where = {(class_of(point).key, point.number): point for point in point_list}
    rows = []
    for key, by_point in halved_results.items():
        for number, figures in by_point.items():
            point = where[(key, number)]
            kind = class_of(point).kind
            for name, value in figures.items():
                fine = truth[key][number][name]
                if kind == "delay":
                    ok, allowed = reference.delay_converged(fine, value)
                else:
                    allowed = reference.CONSTRAINT_NS
                    ok = abs(fine - value) <= allowed
                rows.append({"class": key, "point": f"{point.x:.4g}, {point.y:.4g}",
                             "figure": name, "reference": fine, "halved": value,
                             "bound": allowed, "ok": bool(ok)})
    return rows


def main(points_path, out, report_path=None, command="make methods", workers=None):
    """Run every method and the reference at the committed points, write the report, and
    return the problems that must fail the run."""

    # Name the run by the checkout it starts from
    out = Path(out)
    workers = workers or spice.jobs()
    name = run_name(command, report_path)
    name["workers"] = workers
    point_list = numbered(points.read(points_path))
    used = classes_of(point_list)

    # Leave out the classes that the written library leaves out, and name them
    every = arc_classes()
    written = committed_library(every)
    absent = [c.key for c in every if not any(
        (arc["pin"], arc["related_pin"], arc["timing_type"])
        == (c.arc.pin, c.arc.related_pin, c.arc.timing_type)
        for arc in written.get(c.cell.name, []))]
    missing = [c.key for c in every if c.key not in used and c.key not in absent]
    if missing:
        raise ChoiceError(f"no committed points for {', '.join(missing)}")
    for key in absent:
        progress(f"not compared: {key} is not in the written library")
    keys = list(used)
    classes_used = list(used.values())
    arcs = {name: found for name, found in written.items()
            if name in {c.cell.name for c in classes_used}}
    check_points(point_list, arcs)
    guesses = table_guesses(point_list, arcs)
    loads = {c.cell.name: constraint_load(arcs, c.cell) for c in classes_used}
    corner = kit.corner("tt")

    # Plan every method and one halved-step reference point per class
    rows = [row for row in methods.METHODS.values() if row.mode != "reference"]
    jobs = plan(point_list, rows)
    for arc_class in classes_used:
        first = next(p for p in point_list if class_of(p).key == arc_class.key)
        jobs.append(Job(arc_class, (reference.HALVED,), [first]))
    progress(f"method comparison: {len(point_list)} points in {len(keys)} classes, "
             f"{len(jobs)} jobs on {workers} workers")
    runs = spice.run_folder("methods")
    jobs = run_jobs(jobs, corner, runs, guesses, loads, workers)
    results, failures, cpu, counts, transients = collect(jobs)

    # Hold the reference to every point
    problems = []
    truth = {key: results.get(key, {}).get(reference.REFERENCE.name, {}) for key in keys}
    for key in keys:
        for row_name in (reference.REFERENCE.name, reference.HALVED.name):
            for number, text in failures.get(key, {}).get(row_name, {}).items():
                problems.append(f"{row_name} failed at {key} point {number}: {text}")

    # Take each method's errors and apply the rule
    stats = {}
    for row in rows:
        for key in keys:
            if (key, row.name) not in counts:
                continue
            stats.setdefault(row.name, {})[key] = statistics_of(
                used[key].kind,
                results.get(key, {}).get(row.name, {}),
                failures.get(key, {}).get(row.name, {}), truth[key], cpu[(key, row.name)],
                counts[(key, row.name)], transients[(key, row.name)])
    table_stats = table_statistics(point_list, arcs, truth)
    chosen, reasons = choose(stats, keys)
    if chosen != methods.CHOSEN.name:
        problems.append(f"the rule chooses {chosen}, but the library is written with "
                        f"{methods.CHOSEN.name}; rewrite it with {chosen}")
    for key, stat in table_stats.items():
        if stat.worst_share > 1.0:
            problems.append(f"written table of {key} misses the reference by "
                            f"{stat.worst_share:.2f} of the bound")
    halved = {key: results.get(key, {}).get(reference.HALVED.name, {}) for key in keys}
    convergence = convergence_rows(halved, truth, point_list)
    problems += [f"reference not converged at {row['class']} {row['figure']}: "
                 f"{ps(row['halved'] - row['reference'])} ps" for row in convergence
                 if not row["ok"]]

    # Write figures, histograms and report
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps({
        "results": results, "failures": failures,
        "cpu_s": {f"{key} | {name}": value for (key, name), value in cpu.items()},
        "points": {f"{key} | {name}": value for (key, name), value in counts.items()},
        "transients": {f"{key} | {name}": value for (key, name), value in transients.items()},
        "sweeps": {job.arc_class.key + " | " + job.rows[0].name: job.extra["sweeps"]
                   for job in jobs if "sweeps" in job.extra},
        "chosen": chosen}, indent=1, default=str) + "\n")
    doc_folder = Path(report_path).parent if report_path else out
    image_folder = doc_folder / "methods" if report_path else out / "histograms"
    images = histograms(stats, table_stats, image_folder)
    text = report(name, list(methods.METHODS.values()) + [reference.HALVED], keys, stats,
                  table_stats, chosen, reasons, convergence, failures, images, len(point_list),
                  doc_folder, absent)
    (out / "methods.md").write_text(text)
    if report_path:
        # Keep the corner comparison's section, which this run does not make
        try:
            Path(report_path).write_text(methodsreport.carried(report_path, text))
        except methodsreport.SectionError as error:
            raise ChoiceError(str(error)) from None
    for key in keys:
        for row_name, by_class in stats.items():
            if key in by_class and by_class[key].errors_ns:
                stat = by_class[key]
                print(f"{key}: {row_name} worst {ps(stat.worst_ns)} ps "
                      f"({stat.worst_share:.3f} of the bound), "
                      f"{stat.cpu_per_point_s:.2f} s CPU per point")
        if key in table_stats:
            print(f"{key}: written table worst {ps(table_stats[key].worst_ns)} ps "
                  f"({table_stats[key].worst_share:.3f} of the bound)")
    print(f"chosen: {chosen}")
    return problems

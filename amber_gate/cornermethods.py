# Corner comparison against the reference

import json
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, checkout, compare, gate, kit, liberty, methods, points, reference, spice
from . import methodsreport
from .progress import duration, say
from .studies import run_name

CORNERS = [name for name in kit.CORNERS if name != "tt"]

# Share of the bound past which the chosen method's own error is reported as a finding; the
# same quarter that the method choice allows
FINDING_SHARE = compare.CHOICE_SHARE


class CornerError(Exception):
    pass


# Plan of one corner

@dataclass
class CornerPlan:
    corner: str
    point_list: list
    arcs: dict
    placement: dict
    guesses: dict
    loads: dict
    jobs: list
    absent: list = field(default_factory=list)
    netlist: str = "plain"

    @property
    def label(self):
        """The corner as the report names it: ss, or extracted tt."""
        return self.corner if self.netlist == "plain" else f"{self.netlist} {self.corner}"


def absent_classes(corner_name, arcs):
    """Cells without a committed file at a corner, and arcs that a committed file leaves
    out."""
    found = []
    for cell in cells.CELLS.values():
        if cell.name not in arcs:
            found.append(f"{cell.short} ({len(cell.arcs)} classes, no {corner_name} file)")
            continue
        for arc_class in (entry for entry in compare.arc_classes() if entry.cell is cell):
            try:
                compare.table_arc(arcs, arc_class)
            except compare.ChoiceError:
                found.append(f"{arc_class.key} (left out of the {corner_name} file)")
    return found


def prepare(corner_name, root=spice.ROOT, netlist="plain"):
    """Points, committed tables and jobs of one corner and netlist kind; every class with a
    committed table must have its points."""
    kit.corner(corner_name, netlist)
    point_list = compare.numbered(points.read(points.points_file(corner_name, root, netlist)))
    grids = points.committed_grids(root, corner_name, netlist)
    points.check(point_list, grids)

    # Read each cell's committed table, released or left out
    arcs, placement = {}, {}
    for cell_name in dict.fromkeys(key[0] for key in grids):
        path = liberty.written_file(root, corner_name, cell_name, netlist)
        found = liberty.read_arcs(path)
        if cell_name not in found:
            raise CornerError(f"{path} does not hold {cell_name}")
        arcs[cell_name] = found[cell_name]
        placement[cell_name] = "left out" if liberty.in_unreleased(path) else "released"

    guesses = compare.table_guesses(point_list, arcs)
    loads = {name: compare.constraint_load(arcs, cells.cell(name)) for name in arcs}
    jobs = compare.plan(point_list, (methods.CHOSEN,))
    return CornerPlan(corner_name, point_list, arcs, placement, guesses, loads, jobs,
                      absent_classes(corner_name, arcs), netlist)


# Runs

def run_plans(plans, folder, workers):
    """Run the jobs of every corner in one pool. A job whose session cannot run fails each of
    its points instead of stopping the other jobs."""
    tasks = [(plan, number, job) for plan in plans for number, job in enumerate(plan.jobs)]

    # Start the constraint sweeps of the reference first, since they take longest
    tasks.sort(key=lambda task: (task[2].arc_class.kind == "delay",
                                 task[2].rows[0].mode != "reference"))
    lock = threading.Lock()
    done = [0]

    def task(entry):
        plan, number, job = entry
        corner = kit.corner(plan.corner, plan.netlist)
        where = Path(folder, *corner.folder(), f"job-{number:03d}")
        try:
            compare.run_job(job, corner, where, plan.guesses, plan.loads)
        except (*compare.POINT_ERRORS, OSError) as error:
            for row in job.rows:
                for point in job.points:
                    job.failures.setdefault(row.name, {})[point.number] = f"job failed: {error}"
        with lock:
            done[0] += 1
            failed = sum(len(found) for found in job.failures.values())
            say(f"  [{done[0]}/{len(tasks)}] {plan.label} {job.arc_class.key}, "
                f"{job.rows[0].name}: {len(job.points)} points, {job.transients} transients, "
                f"{job.cpu_s:.1f} s CPU" + (f", {failed} failed" if failed else ""))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(task, tasks))


# Figures

@dataclass
class ClassResult:
    corner: str
    arc_class: compare.ArcClass
    placement: str
    points: int
    reference_failed: dict
    method_failed: dict
    table: list
    method: list

    @property
    def key(self):
        return self.arc_class.key

    @property
    def failed(self):
        return len(self.reference_failed) + len(self.method_failed)

    def table_worst(self):
        return worst(self.table)

    def method_worst(self):
        return worst(self.method)


def worst(figures):
    """Figure with the largest share of its bound, or None when there is none."""
    return max(figures, key=lambda figure: figure.share) if figures else None


def class_results(plan):
    """Written-table and chosen-method figures of every class at one corner."""
    results, failures, _, _, _ = compare.collect(plan.jobs)
    found = []
    for key, arc_class in compare.classes_of(plan.point_list).items():
        mine = [point for point in plan.point_list if compare.class_of(point).key == key]
        truth = results.get(key, {}).get(reference.REFERENCE.name, {})
        measured = results.get(key, {}).get(methods.CHOSEN.name, {})
        arc = compare.table_arc(plan.arcs, arc_class)
        table, method = [], []
        for point in mine:
            if point.number not in truth:
                continue
            table += gate.figures_of(arc_class, point, arc, truth[point.number], plan.label)
            if point.number in measured:
                method += method_figures(arc_class, point, measured[point.number],
                                         truth[point.number], plan.label)
        by_row = failures.get(key, {})
        found.append(ClassResult(plan.label, arc_class, plan.placement[arc_class.cell.name],
                                 len(mine), by_row.get(reference.REFERENCE.name, {}),
                                 by_row.get(methods.CHOSEN.name, {}), table, method))
    return found


def method_figures(arc_class, point, measured, truth, corner_name):
    found = []
    for name in arc_class.figures:
        if name not in truth or name not in measured:
            raise CornerError(f"{arc_class.key} point {point.number} at {corner_name} lacks "
                              f"{name} in the reference or the chosen method")
        found.append(gate.Figure(arc_class.key, point.number, point.x, point.y, name,
                                 measured[name], truth[name],
                                 compare.bound(arc_class.kind, truth[name]), corner_name))
    return found


def costs(plan):
    """Transients and CPU seconds of each row at one corner."""
    found = {}
    for job in plan.jobs:
        transients, cpu_s, count = found.get(job.rows[0].name, (0, 0.0, 0))
        found[job.rows[0].name] = (transients + job.transients, cpu_s + job.cpu_s,
                                   count + len(job.points))
    return found


def halved(plan):
    """Reference boundaries placed by halving a step whose failing end left the output
    still, as (class key, point number, table, how it was placed)."""
    found = []
    for job in plan.jobs:
        for number, by_table in sorted(job.extra.get("sweeps", {}).items()):
            for table, searches in sorted(by_table.items()):
                for search in searches:
                    if search.get("placed", "interpolated") != "interpolated":
                        found.append((job.arc_class.key, number, table, search["placed"]))
    return found


def sweeps(plan):
    """The reference's sweep records of one corner, by class and point, gathered over the
    jobs that share a class."""
    found = {}
    for job in plan.jobs:
        if "sweeps" in job.extra:
            found.setdefault(job.arc_class.key, {}).update(job.extra["sweeps"])
    return found


# Verdicts

def problems_of(class_list):
    """Lines that fail the command: a failed point, a class without figures, and a written
    table past its full bound."""
    found = []
    for entry in class_list:
        name = f"{entry.key} at {entry.corner}"
        for row, failed in ((reference.REFERENCE.name, entry.reference_failed),
                            (methods.CHOSEN.name, entry.method_failed)):
            for number, text in sorted(failed.items()):
                found.append(f"{row} failed at {name} point {number}: {text}")
        if not entry.table or not entry.method:
            found.append(f"{name}: no figure to judge")
            continue
        misses = [figure for figure in entry.table if figure.share > 1.0]
        if misses:
            figure = entry.table_worst()
            found.append(f"written table of {name}: {figure.table} at point {figure.number} "
                         f"({figure.x:.6g}, {figure.y:.6g}) misses the reference by "
                         f"{error_ps(figure):+.3f} ps, {figure.share:.3f} of the "
                         f"{figure.allowed * 1000:.3f} ps bound ({len(misses)} of "
                         f"{len(entry.table)} figures past it)")
    return found


def findings_of(class_list):
    """Classes where the chosen method's own error is past a quarter of the bound."""
    found = []
    for entry in class_list:
        figure = entry.method_worst()
        if figure is not None and figure.share > FINDING_SHARE:
            found.append(f"{methods.CHOSEN.name} misses the reference in {entry.key} at "
                         f"{entry.corner} by {error_ps(figure):+.3f} ps on {figure.table} at "
                         f"point {figure.number}, {figure.share:.3f} of the bound, which is "
                         f"past the quarter that the method choice allows")
    return found


def error_ps(figure):
    return (figure.written - figure.reference) * 1000


# Report section

def commit_name(report_path=None):
    """Short commit of the code's checkout, as the working tree of it when files have
    changed."""
    try:
        short, changed = checkout.commit(report_path)
    except checkout.CheckoutError as error:
        raise CornerError(str(error)) from None
    return f"working tree of {short}" if changed else short


def share_cells(figure):
    if figure is None:
        return "no figure | no figure"
    return f"{error_ps(figure):+.3f} ({figure.table}) | {figure.share:.3f}"


def section_name(netlist="plain"):
    return methodsreport.CORNER if netlist == "plain" else methodsreport.EXTRACTED


def opening(plans, netlist="plain"):
    """Heading and first paragraph of the section of one netlist kind."""
    corners = " and ".join(plan.corner for plan in plans)
    if netlist == "plain":
        return ["## Corner comparison", "",
                f"This section holds every committed table at {corners}, released or left out, "
                f"and the chosen method ({methods.CHOSEN.name}), to the reference at each "
                "comparison point of its corner. The points follow the rules of the tt points "
                "on each corner's own committed grids, and every run uses the corner's model "
                "section, supply and temperature. The command below replaces this section "
                "only, and leaves the tt comparison above as it was run."]
    return [f"## Extracted comparison at {corners}", "",
            f"This section holds every committed {netlist} table at {corners}, released or "
            f"left out, and the chosen method ({methods.CHOSEN.name}), to the reference at "
            "each comparison point, with every run on the cell's extracted netlist. The points "
            "follow the rules of the plain points on the extracted written grids, which start "
            "from the plain grids and add their own points, so they are drawn and committed in "
            "a file of their own. The command below replaces this section only."]


def section(name, plans, class_list, cost_list, problems, findings, wall_s,
            netlist="plain"):
    """The corner comparison of one netlist kind as a Markdown section between its two
    marker lines."""
    files = ", ".join(
        f"`{points.points_file(plan.corner, netlist=netlist).relative_to(points.ROOT)}`"
        for plan in plans)
    transients = sum(entry[2] for entry in cost_list)
    cpu_s = sum(entry[3] for entry in cost_list)
    lines = [
        methodsreport.begin(section_name(netlist)),
        *opening(plans, netlist),
        "",
        "| Run | |",
        "|---|---|",
        f"| Date | {name['date']} |",
        f"| Commit | {name['commit']} |",
        f"| Command | `{name['command']}` |",
        f"| Simulator | {name['ngspice']} |",
        f"| Workers | {name['workers']} |",
        f"| Points | {sum(len(plan.point_list) for plan in plans)} ({files}) |",
        f"| Transients | {transients} |",
        f"| ngspice CPU | {cpu_s:.0f} s ({duration(cpu_s)}) |",
        f"| Wall time | {duration(wall_s)} |",
        "",
        "The written table error is the committed table, interpolated bilinearly, against "
        "the reference. The method error is the chosen method's own measurement at the same "
        "point. Errors are signed in ps (written or measured less the reference) at the worst "
        "figure of the class, and the share is that of its bound (5 % or 2 ps, whichever is "
        "larger, for delay and slew, and 5 ps for setup and hold). A written table past its "
        "full bound fails the command. A method error past a quarter of the bound is a "
        "finding below and does not fail it.",
        "",
    ]
    for plan in plans:
        mine = [entry for entry in class_list if entry.corner == plan.label]
        corner = kit.corner(plan.corner)
        lines += [
            f"### {plan.label} ({corner.vdd:.2f} V, {corner.temp:g} C)",
            "",
            "| Class | Library | Points | Failed points | Written table worst (ps) | Share | "
            "Method worst (ps) | Share |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for entry in mine:
            lines.append(f"| {entry.key} | {entry.placement} | {entry.points} | "
                         f"{entry.failed} | {share_cells(entry.table_worst())} | "
                         f"{share_cells(entry.method_worst())} |")
        lines.append("")
        if plan.absent:
            lines += [f"Not compared at {plan.label}, for want of a committed table: "
                      f"{', '.join(plan.absent)}.", ""]

    lines += [
        "### Cost",
        "",
        "CPU time is that of the ngspice processes, including the model load of each "
        "session of six points.",
        "",
        "| Corner | Runs | Points | Transients | CPU (s) |",
        "|---|---|---|---|---|",
    ]
    for corner_name, row, row_transients, row_cpu_s, count in cost_list:
        lines.append(f"| {corner_name} | {row} | {count} | {row_transients} | "
                     f"{row_cpu_s:.0f} |")
    lines += [
        "",
        "### Points placed by halving",
        "",
        "Where the offset one reference step below the passing one leaves the output still, "
        "the reference halves that step until both ends have a pass figure, and then "
        "interpolates, or until the ends are closer than "
        f"{reference.CLIFF_NS * 1000:g} ps, and then takes the middle.",
        "",
    ]
    placed = [(plan.label, *entry) for plan in plans for entry in halved(plan)]
    if placed:
        lines += ["| Corner | Class | Point | Table | Placed |", "|---|---|---|---|---|"]
        lines += [f"| {corner_name} | {key} | {number} | {table} | {how} |"
                  for corner_name, key, number, table, how in placed]
    else:
        lines.append("No boundary needed a halving.")
    lines += ["", "### Findings and failures", ""]
    summary = []
    if not findings:
        summary.append("The chosen method stays within a quarter of the bound in every class.")
    if not problems:
        summary.append("No written table is past its bound, and no point failed.")
    if summary:
        lines += [" ".join(summary), ""]
    listed = [f"- Finding: {text}." for text in findings] + \
        [f"- FAIL {text}." for text in problems]
    if listed:
        lines += [*listed, ""]
    if netlist == "plain":
        lines.append("The reference's convergence at these corners is shown under Reference "
                     "convergence at ss and ff.")
    else:
        lines.append("The reference's convergence was not run again on the extracted "
                     "netlists; the halved-step runs of Reference convergence at ss and ff "
                     "are on the plain ones.")
    lines.append(methodsreport.end(section_name(netlist)))
    return "\n".join(lines)


# Whole comparison

def main(corner_names, report_path=None, command="make corner-methods", workers=None,
         out="build/corner-methods", root=spice.ROOT, netlist="plain"):
    started = time.monotonic()
    workers = workers or spice.jobs()
    try:
        name = run_name(command, report_path)
        name["commit"] = commit_name(report_path)
        name["workers"] = workers
        plans = [prepare(corner_name, root, netlist) for corner_name in corner_names]
    except (CornerError, compare.ChoiceError, points.PointError, liberty.LibertyError,
            kit.KitError) as error:
        print(f"FAIL {error}")
        print("corner-methods: FAIL")
        return 1

    # Run the reference and the chosen method at every point of every corner
    for plan in plans:
        say(f"corner comparison: {plan.label}, {len(plan.point_list)} points in "
            f"{len(compare.classes_of(plan.point_list))} classes, {len(plan.jobs)} jobs")
        for text in plan.absent:
            say(f"  not compared at {plan.label}: {text}")
    run_plans(plans, spice.run_folder("corner-methods"), workers)
    wall_s = time.monotonic() - started

    # Judge the figures
    try:
        class_list = [entry for plan in plans for entry in class_results(plan)]
    except (CornerError, compare.ChoiceError, gate.GateError) as error:
        print(f"FAIL {error}")
        print("corner-methods: FAIL")
        return 1
    problems = problems_of(class_list)
    findings = findings_of(class_list)
    cost_list = [(plan.label, row, *numbers) for plan in plans
                 for row, numbers in costs(plan).items()]
    text = section(name, plans, class_list, cost_list, problems, findings, wall_s, netlist)

    # Keep the figures and the section under build
    out = Path(root, out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps({
        plan.label: [*compare.collect(plan.jobs)[:2], sweeps(plan)] for plan in plans},
        indent=1, default=str) + "\n")
    problems += methodsreport.keep(out, text, report_path, section_name(netlist))

    # Print each class and the verdict
    for entry in class_list:
        table, method = entry.table_worst(), entry.method_worst()
        print(f"{entry.corner} {entry.key}: {entry.points} points, {entry.failed} failed, "
              f"written table worst {share_text(table)}, method worst {share_text(method)}")
    for corner_name, row, transients, cpu_s, count in cost_list:
        print(f"{corner_name} {row}: {count} points, {transients} transients, "
              f"{cpu_s:.0f} s CPU")
    for text_line in findings:
        print(f"finding: {text_line}")
    for text_line in problems:
        print(f"FAIL {text_line}")
    print("corner-methods: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


def share_text(figure):
    if figure is None:
        return "none"
    return f"{error_ps(figure):+.3f} ps ({figure.share:.3f} of the bound, {figure.table})"

# Reference convergence at ss and ff

import json
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells, compare, cornermethods, kit, methodsreport, pending, points, reference
from . import spice, tables
from .progress import duration, say
from .studies import run_name, run_rows

CORNERS = cornermethods.CORNERS

# Comparison points of each class that are run again, by number inside the class: the
# lowest, a middle and the highest related slew
PICKS = (1, 6, 12)

# Points added to a corner's picks, where another way of placing a boundary disagreed with
# the reference; they are numbered after the class's comparison points
EXTRA_NAME = "convergence_extra_{corner}.csv"

PENDING = Path("signoff") / "pending"
ROW_PREFIX = "miss:convergence/"


class ConvergenceError(Exception):
    pass


# Points

def extra_file(corner_name, root=spice.ROOT):
    return Path(root, points.FOLDER, EXTRA_NAME.format(corner=corner_name))


def picked(point_list, extra_list):
    """The picked comparison points of every class, then the extra points numbered after the
    class's own."""
    found = [point for point in point_list if point.number in PICKS]
    counts = {}
    for point in point_list:
        counts[point.key] = max(counts.get(point.key, 0), point.number)
    for point in extra_list:
        if point.key not in counts:
            raise ConvergenceError(f"extra point {points.label(point.key)} ({point.x:.6g}, "
                                   f"{point.y:.6g}) names a class without comparison points")
        counts[point.key] += 1
        found.append(replace(point, number=counts[point.key], ci=False))
    for key in counts:
        numbers = {point.number for point in found if point.key == key}
        if not set(PICKS) <= numbers:
            raise ConvergenceError(f"{points.label(key)} lacks comparison point(s) "
                                   f"{sorted(set(PICKS) - numbers)} to run again")
    return found


def prepare(corner_name, root=spice.ROOT):
    """Picked points, committed tables and jobs of one corner: one job a point for the
    reference and one for the halved step."""
    base = cornermethods.prepare(corner_name, root)
    extra = points.read(extra_file(corner_name, root))
    point_list = picked(base.point_list, extra)
    tabled = {arc_class.key for arc_class in compare.classes_of(point_list).values()
              if arc_class.cell.name in base.arcs and not any(
                  text.startswith(f"{arc_class.key} (") for text in base.absent)}
    point_list = [point for point in point_list if compare.class_of(point).key in tabled]
    try:
        guesses = compare.table_guesses(point_list, base.arcs)
    except tables.TableError as error:
        raise ConvergenceError(f"a point at {corner_name} cannot be looked up in its "
                               f"committed table: {error}") from None
    jobs = [compare.Job(compare.class_of(point), (row,), [point])
            for point in point_list for row in (reference.REFERENCE, reference.HALVED)]
    return cornermethods.CornerPlan(corner_name, point_list, base.arcs, base.placement,
                                    guesses, base.loads, jobs, base.absent)


# Verdicts

@dataclass
class ClassVerdict:
    corner: str
    arc_class: compare.ArcClass
    rows: list
    failed: dict

    @property
    def key(self):
        return self.arc_class.key

    @property
    def row_key(self):
        arc = self.arc_class.arc
        return (f"{ROW_PREFIX}{self.arc_class.cell.name}/{self.corner}/"
                f"{arc.related_pin}_{arc.pin}_{arc.timing_type}")

    @property
    def converged(self):
        return bool(self.rows) and not self.failed and all(row["ok"] for row in self.rows)

    def worst(self):
        """Row with the largest share of its bound, or None."""
        if not self.rows:
            return None
        return max(self.rows, key=lambda row: abs(row["halved"] - row["reference"])
                   / row["bound"])


def verdicts(plan):
    """Convergence rows of every class at one corner, with the points that failed."""
    results, failures, _, _, _ = compare.collect(plan.jobs)
    found = []
    for key, arc_class in compare.classes_of(plan.point_list).items():
        mine = [point for point in plan.point_list if compare.class_of(point).key == key]
        by_row = results.get(key, {})
        truth = by_row.get(reference.REFERENCE.name, {})
        halved = by_row.get(reference.HALVED.name, {})
        failed = {}
        for name, texts in failures.get(key, {}).items():
            for number, text in texts.items():
                failed[(name, number)] = text
        rows = []
        for point in mine:
            if point.number not in truth or point.number not in halved:
                if not any(entry[1] == point.number for entry in failed):
                    failed[("both", point.number)] = "no figure of the reference or the halved step"
                continue
            for row in compare.convergence_rows({key: {point.number: halved[point.number]}},
                                                {key: truth}, [point]):
                rows.append({**row, "number": point.number})
        found.append(ClassVerdict(plan.corner, arc_class, rows, failed))
    return found


def listed(rows, verdict_list):
    """Lines that fail the command against the pending rows: a class that did not converge
    and has no row, and a row whose class converged or was not run."""
    keys = {key for key, _ in rows if key.startswith(ROW_PREFIX)}
    run = {verdict.row_key: verdict for verdict in verdict_list}
    corners = {verdict.corner for verdict in verdict_list}
    problems = []
    for verdict in verdict_list:
        if not verdict.converged and verdict.row_key not in keys:
            problems.append(f"{verdict.key} at {verdict.corner} did not converge and has no "
                            f"pending row {verdict.row_key}")
    for key in sorted(keys):
        corner = key.removeprefix(ROW_PREFIX).split("/")[1:2]
        if key in run and run[key].converged:
            problems.append(f"pending row {key} stands, but its class converged")
        elif key not in run and corner and corner[0] in corners:
            problems.append(f"pending row {key} names no class that was run")
    return problems


def problem_lines(verdict_list):
    """Failed points and figures past their bound, as (class verdict, line)."""
    found = []
    for verdict in verdict_list:
        for (name, number), text in sorted(verdict.failed.items(), key=str):
            found.append((verdict, f"{name} failed at {verdict.key} at {verdict.corner} "
                                   f"point {number}: {text}"))
        for row in verdict.rows:
            if not row["ok"]:
                found.append((verdict, f"reference not converged at {verdict.key} at "
                                       f"{verdict.corner} point {row['number']} "
                                       f"{row['figure']}: "
                                       f"{(row['halved'] - row['reference']) * 1000:+.3f} ps "
                                       f"against {row['bound'] * 1000:.3f} ps"))
    return found


# Report section

def ps(value):
    return f"{value * 1000:.3f}"


def section(name, plans, verdict_list, listed_keys, wall_s, cpu_s, transients):
    files = ", ".join(f"`{extra_file(plan.corner).relative_to(spice.ROOT)}`" for plan in plans)
    name_line = methodsreport.CONVERGENCE
    lines = [
        methodsreport.begin(name_line),
        "## Reference convergence at ss and ff",
        "",
        "The reference is run again at ss and ff with its maximum step halved "
        f"({reference.HALVED.name}, 0.25 ps, tstep 0.05 ps), at comparison points "
        f"{', '.join(str(number) for number in PICKS)} of every class with a committed table "
        f"(the lowest, a middle and the highest related slew) and at the extra points of "
        f"{files}. Both runs use the corner's model section, supply and temperature and the "
        "same sweep. A class has converged when the halved step moves every delay and slew by "
        "at most 0.1 % or 0.05 ps, whichever is larger, and every setup and hold by at most "
        "0.1 ps, as at tt.",
        "",
        *run_rows(name),
        f"| Workers | {name['workers']} |",
        f"| Points | {sum(len(plan.point_list) for plan in plans)} |",
        f"| Transients | {transients} |",
        f"| ngspice CPU | {cpu_s:.0f} s ({duration(cpu_s)}) |",
        f"| Wall time | {duration(wall_s)} |",
        "",
        "The difference is the halved step's figure less the reference's, at the figure of the "
        "class with the largest share of its bound.",
        "",
    ]
    for plan in plans:
        corner = kit.corner(plan.corner)
        mine = [verdict for verdict in verdict_list if verdict.corner == plan.corner]
        lines += [
            f"### {plan.corner} ({corner.vdd:.2f} V, {corner.temp:g} C)",
            "",
            "| Class | Points | Figures | Worst difference (ps) | Bound (ps) | Share | Result |",
            "|---|---|---|---|---|---|---|",
        ]
        for verdict in mine:
            worst = verdict.worst()
            count = len({row["number"] for row in verdict.rows})
            if worst is None:
                cells_text = "none | none | none"
            else:
                difference = worst["halved"] - worst["reference"]
                cells_text = (f"{difference * 1000:+.3f} ({worst['figure']}, point "
                              f"{worst['number']}) | {ps(worst['bound'])} | "
                              f"{abs(difference) / worst['bound']:.3f}")
            if verdict.converged:
                result = "converged"
            elif verdict.row_key in listed_keys:
                result = "not converged, listed"
            else:
                result = "FAIL"
            lines.append(f"| {verdict.key} | {count} | {len(verdict.rows)} | {cells_text} | "
                         f"{result} |")
        lines.append("")
        if plan.absent:
            lines += [f"Not run at {plan.corner}, for want of a committed table: "
                      f"{', '.join(plan.absent)}.", ""]

    # Give every figure of the extra points
    extra_rows = [(verdict, row) for verdict in verdict_list for row in verdict.rows
                  if row["number"] > max(PICKS)]
    if extra_rows:
        lines += [
            "### Extra points",
            "",
            "| Corner | Class | Point (ns, pF or ns) | Figure | Reference (ps) | "
            "Halved step (ps) | Difference (ps) | Bound (ps) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for verdict, row in extra_rows:
            lines.append(f"| {verdict.corner} | {verdict.key} | {row['point']} | "
                         f"{row['figure']} | {ps(row['reference'])} | {ps(row['halved'])} | "
                         f"{(row['halved'] - row['reference']) * 1000:+.3f} | "
                         f"{ps(row['bound'])} |")
        lines.append("")
    not_converged = [verdict for verdict in verdict_list if not verdict.converged]
    if not_converged:
        lines.append("These classes did not converge, so their written tables are not claimed "
                     "to lie within the bound at that corner: "
                     + ", ".join(f"{verdict.key} at {verdict.corner}"
                                 for verdict in not_converged) + ".")
    else:
        lines.append(f"Every class run has converged at "
                     f"{' and '.join(plan.corner for plan in plans)}.")
    lines.append(methodsreport.end(name_line))
    return "\n".join(lines)


# Whole run

def main(corner_names, report_path=None, command="make convergence", workers=None,
         out="build/convergence", root=spice.ROOT, pending_path=None):
    started = time.monotonic()
    workers = workers or spice.jobs()
    try:
        name = run_name(command, report_path)
        name["commit"] = cornermethods.commit_name(report_path)
        name["workers"] = workers
        plans = [prepare(corner_name, root) for corner_name in corner_names]
        rows = pending.read(pending_path or Path(root, PENDING))
    except (ConvergenceError, cornermethods.CornerError, compare.ChoiceError,
            points.PointError, pending.PendingError, kit.KitError, cells.UnknownCell) as error:
        print(f"FAIL {error}")
        print("convergence: FAIL")
        return 1

    # Run the reference and the halved step at every picked point
    for plan in plans:
        say(f"reference convergence: {plan.corner}, {len(plan.point_list)} points in "
            f"{len(compare.classes_of(plan.point_list))} classes, {len(plan.jobs)} jobs")
    cornermethods.run_plans(plans, spice.run_folder("convergence"), workers)
    wall_s = time.monotonic() - started

    # Judge each class
    verdict_list = [verdict for plan in plans for verdict in verdicts(plan)]
    problems = problem_lines(verdict_list)
    listed_problems = listed(rows, verdict_list)
    listed_keys = {key for key, _ in rows}
    cpu_s = sum(job.cpu_s for plan in plans for job in plan.jobs)
    transients = sum(job.transients for plan in plans for job in plan.jobs)
    text = section(name, plans, verdict_list, listed_keys, wall_s, cpu_s, transients)

    # Keep the figures and the section under build
    out = Path(root, out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps({
        plan.corner: [*compare.collect(plan.jobs)[:2], cornermethods.sweeps(plan)]
        for plan in plans}, indent=1, default=str) + "\n")
    listed_problems += methodsreport.keep(out, text, report_path, methodsreport.CONVERGENCE)

    # Print every figure and the verdict
    for verdict in verdict_list:
        for row in verdict.rows:
            print(f"{verdict.corner} {verdict.key} point {row['number']} ({row['point']}) "
                  f"{row['figure']}: reference {ps(row['reference'])} ps, halved "
                  f"{ps(row['halved'])} ps, difference "
                  f"{(row['halved'] - row['reference']) * 1000:+.3f} ps, bound "
                  f"{ps(row['bound'])} ps, {'pass' if row['ok'] else 'FAIL'}")
    for verdict, text_line in problems:
        print(f"{'listed' if verdict.row_key in listed_keys else 'FAIL'} {text_line}")
    for text_line in listed_problems:
        print(f"FAIL {text_line}")
    failed = listed_problems + [text_line for verdict, text_line in problems
                                if verdict.row_key not in listed_keys]
    print("convergence: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0

# Accuracy gate: written tables against the reference

import sys
from dataclasses import dataclass
from pathlib import Path

from . import compare, kit, liberty, points, reference, sample, spice

# Least CI points of each class of a sampled cell
LEAST_POINTS = 4


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    key: str
    number: int
    x: float
    y: float
    table: str
    written: float
    reference: float
    allowed: float

    @property
    def share(self):
        return abs(self.written - self.reference) / self.allowed

    def text(self):
        return (f"{self.key} point {self.number} ({self.x:.6g}, {self.y:.6g}) {self.table}: "
                f"table {self.written * 1000:.3f} ps, reference {self.reference * 1000:.3f} ps, "
                f"error {(self.written - self.reference) * 1000:+.3f} ps, bound "
                f"{self.allowed * 1000:.3f} ps ({self.share:.3f} of it)")


def figures_of(arc_class, point, arc, truth):
    found = []
    for name in arc_class.figures:
        if name not in truth:
            raise GateError(f"reference at {arc_class.key} point {point.number} lacks {name}")
        written = compare.lookup(arc, name, point.x, point.y)
        found.append(Figure(arc_class.key, point.number, point.x, point.y, name, written,
                            truth[name], compare.bound(arc_class.kind, truth[name])))
    return found


def judge(figures):
    """Misses past the full bound and the worst figure; an empty list cannot pass."""
    if not figures:
        raise GateError("no figure to judge")
    worst = max(figures, key=lambda figure: figure.share)
    return [figure for figure in figures if figure.share > 1.0], worst


def selected(point_list, entries, arcs):
    """CI points of every sampled cell at tt; every class of such a cell needs LEAST_POINTS."""
    chosen = []
    sampled = {name for corner, name in entries if corner == "tt"}
    if not sampled:
        raise GateError("the CI sample holds no cell at tt, where the points lie")
    for arc_class in compare.arc_classes():
        if arc_class.cell.name not in sampled:
            continue
        compare.table_arc(arcs, arc_class)
        mine = [point for point in point_list
                if point.ci and compare.class_of(point).key == arc_class.key]
        if len(mine) < LEAST_POINTS:
            raise GateError(f"{arc_class.key} has {len(mine)} CI points, needs "
                            f"{LEAST_POINTS}")
        chosen += mine
    return chosen


def run(points_path, sample_path, library_root, workers=None):
    entries = sample.read(sample_path)
    arcs = {}
    for corner_name, name in entries:
        if corner_name != "tt":
            print(f"gate: {corner_name} {name} is not judged, because the comparison points "
                  f"lie at tt")
            continue
        path = Path(library_root, corner_name, f"{name}.lib")
        found = liberty.read_arcs(path)
        if name not in found:
            raise GateError(f"{path} does not hold {name}")
        arcs[name] = found[name]
    # Hold every point of the judged cells to the point rules on the grids just written
    every = [point for point in compare.numbered(points.read(points_path))
             if point.cell in arcs]
    compare.check_points(every, arcs)
    point_list = selected(every, entries, arcs)
    guesses = compare.table_guesses(point_list, arcs)
    loads = {arc_class.cell.name: compare.constraint_load(arcs, arc_class.cell)
             for arc_class in compare.classes_of(point_list).values()}

    # Run the reference at every selected point
    jobs = compare.plan(point_list, ())
    runs = spice.run_folder("gate")
    print(f"gate: reference at {len(point_list)} points in {len(jobs)} jobs", file=sys.stderr,
          flush=True)
    jobs = compare.run_jobs(jobs, kit.corner("tt"), runs, guesses, loads, workers)
    results, failures, _, _, _ = compare.collect(jobs)
    for key, by_row in failures.items():
        for number, text in by_row.get(reference.REFERENCE.name, {}).items():
            raise GateError(f"reference failed at {key} point {number}: {text}")

    figures = []
    for point in point_list:
        arc_class = compare.class_of(point)
        truth = results.get(arc_class.key, {}).get(reference.REFERENCE.name, {})
        if point.number not in truth:
            raise GateError(f"reference gave no figure at {arc_class.key} point {point.number}")
        figures += figures_of(arc_class, point, compare.table_arc(arcs, arc_class),
                              truth[point.number])
    return figures


def main(points_path, sample_path, library_root, workers=None):
    try:
        figures = run(points_path, sample_path, library_root, workers)
        misses, worst = judge(figures)
    except (GateError, compare.ChoiceError, points.PointError, sample.SampleError,
            liberty.LibertyError) as error:
        print(f"gate: FAIL {error}")
        return 1
    # Print each class's worst figure and every miss
    for key in dict.fromkeys(figure.key for figure in figures):
        mine = [figure for figure in figures if figure.key == key]
        _, class_worst = judge(mine)
        print(f"{key}: {len(mine)} figures, worst {class_worst.share:.3f} of the bound "
              f"({class_worst.table} at point {class_worst.number})")
    for figure in misses:
        print("FAIL " + figure.text())
    if misses:
        print(f"gate: FAIL {len(misses)} of {len(figures)} figures miss their bound; worst "
              f"{worst.key} {worst.table}")
        return 1
    print(f"gate: PASS {len(figures)} figures, worst {worst.share:.3f} of the bound "
          f"({worst.key} {worst.table})")
    return 0

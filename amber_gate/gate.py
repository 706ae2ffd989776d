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
    corner: str = "tt"

    @property
    def share(self):
        return abs(self.written - self.reference) / self.allowed

    def text(self):
        return (f"{self.key} point {self.number} at {self.corner} ({self.x:.6g}, {self.y:.6g}) "
                f"{self.table}: table {self.written * 1000:.3f} ps, reference "
                f"{self.reference * 1000:.3f} ps, "
                f"error {(self.written - self.reference) * 1000:+.3f} ps, bound "
                f"{self.allowed * 1000:.3f} ps ({self.share:.3f} of it)")


def figures_of(arc_class, point, arc, truth, corner_name="tt"):
    found = []
    for name in arc_class.figures:
        if name not in truth:
            raise GateError(f"reference at {arc_class.key} point {point.number} at "
                            f"{corner_name} lacks {name}")
        written = compare.lookup(arc, name, point.x, point.y)
        found.append(Figure(arc_class.key, point.number, point.x, point.y, name, written,
                            truth[name], compare.bound(arc_class.kind, truth[name]),
                            corner_name))
    return found


def judge(figures):
    """Misses past the full bound and the worst figure; an empty list cannot pass."""
    if not figures:
        raise GateError("no figure to judge")
    worst = max(figures, key=lambda figure: figure.share)
    return [figure for figure in figures if figure.share > 1.0], worst


def selected(point_list, entries, arcs, corner_name="tt"):
    """CI points of every sampled cell at one corner; every class of such a cell needs
    LEAST_POINTS."""
    chosen = []
    sampled = {name for corner, name in entries if corner == corner_name}
    if not sampled:
        raise GateError(f"the CI sample holds no cell at {corner_name}")
    for arc_class in compare.arc_classes():
        if arc_class.cell.name not in sampled:
            continue
        compare.table_arc(arcs, arc_class)
        mine = [point for point in point_list
                if point.ci and compare.class_of(point).key == arc_class.key]
        if len(mine) < LEAST_POINTS:
            raise GateError(f"{arc_class.key} at {corner_name} has {len(mine)} CI points, "
                            f"needs {LEAST_POINTS}")
        chosen += mine
    return chosen


def written_file(library_root, corner_name, name):
    """The file just written of a sampled cell, released or left out of the library."""
    try:
        return liberty.committed_file(library_root, corner_name, name)
    except liberty.LibertyError as error:
        raise GateError(f"written Liberty is missing or doubled: {error}") from None


@dataclass
class CornerPoints:
    corner: str
    point_list: list
    arcs: dict
    guesses: dict
    loads: dict
    netlist: str = "plain"

    @property
    def label(self):
        """The corner as the figures name it: tt, or extracted tt."""
        return self.corner if self.netlist == "plain" else f"{self.netlist} {self.corner}"


def prepare(corner_name, points_folder, entries, library_root, netlist="plain"):
    """Written tables and CI points of the cells of one kind sampled at one corner."""
    arcs = {}
    folder = liberty.kind_folder(library_root, netlist)
    for name in [name for corner, name in entries if corner == corner_name]:
        path = written_file(folder, corner_name, name)
        found = liberty.read_arcs(path)
        if name not in found:
            raise GateError(f"{path} does not hold {name}")
        arcs[name] = found[name]
        verdict = "left out of the library" if liberty.in_unreleased(path) else "released"
        print(f"gate: {corner_name} {netlist} {name} from {path}, {verdict}", file=sys.stderr,
              flush=True)

    # Hold every point of the judged cells to the point rules on the grids just written
    path = Path(points_folder) / points.file_name(corner_name, netlist)
    every = [point for point in compare.numbered(points.read(path)) if point.cell in arcs]
    compare.check_points(every, arcs)
    point_list = selected(every, entries, arcs, corner_name)
    guesses = compare.table_guesses(point_list, arcs)
    loads = {arc_class.cell.name: compare.constraint_load(arcs, arc_class.cell)
             for arc_class in compare.classes_of(point_list).values()}
    return CornerPoints(corner_name, point_list, arcs, guesses, loads, netlist)


def run_corner(prepared, workers=None):
    """Figures of every CI point at one corner, against the reference run at the corner's
    supply and temperature on the kind's netlist."""
    corner_name, point_list = prepared.corner, prepared.point_list
    corner = kit.corner(corner_name, prepared.netlist)
    jobs = compare.plan(point_list, ())
    runs = spice.run_folder("gate", *corner.folder())
    print(f"gate: reference at {prepared.label}, {len(point_list)} points in {len(jobs)} "
          "jobs", file=sys.stderr, flush=True)
    jobs = compare.run_jobs(jobs, corner, runs, prepared.guesses, prepared.loads, workers)
    results, failures, _, _, _ = compare.collect(jobs)
    for key, by_row in failures.items():
        for number, text in by_row.get(reference.REFERENCE.name, {}).items():
            raise GateError(f"reference failed at {key} point {number} at {prepared.label}: "
                            f"{text}")

    figures = []
    for point in point_list:
        arc_class = compare.class_of(point)
        truth = results.get(arc_class.key, {}).get(reference.REFERENCE.name, {})
        if point.number not in truth:
            raise GateError(f"reference gave no figure at {arc_class.key} point "
                            f"{point.number} at {prepared.label}")
        figures += figures_of(arc_class, point, compare.table_arc(prepared.arcs, arc_class),
                              truth[point.number], prepared.label)
    return figures


def run(points_folder, sample_path, library_root, workers=None):
    """Figures of every sampled cell, characterised or restated, each judged at its own
    corner against that corner's points. Every corner's tables and points are read before
    the first simulation."""
    prepared = []
    for netlist in sample.kinds(sample_path):
        entries = sample.read(sample_path, netlist) + sample.gated(sample_path, netlist)
        prepared += [prepare(corner_name, points_folder, entries, library_root, netlist)
                     for corner_name in dict.fromkeys(corner for corner, _ in entries)]
    figures = []
    for corner_points in prepared:
        figures += run_corner(corner_points, workers)
    return figures


def main(points_folder, sample_path, library_root, workers=None):
    try:
        figures = run(points_folder, sample_path, library_root, workers)
        misses, worst = judge(figures)
    except (GateError, compare.ChoiceError, points.PointError, sample.SampleError,
            liberty.LibertyError, kit.KitError) as error:
        print(f"gate: FAIL {error}")
        return 1

    # Print each class's worst figure and every miss
    for corner_name, key in dict.fromkeys((figure.corner, figure.key) for figure in figures):
        mine = [figure for figure in figures
                if (figure.corner, figure.key) == (corner_name, key)]
        _, class_worst = judge(mine)
        print(f"{key} at {corner_name}: {len(mine)} figures, worst {class_worst.share:.3f} of "
              f"the bound ({class_worst.table} at point {class_worst.number})")
    for figure in misses:
        print("FAIL " + figure.text())
    if misses:
        print(f"gate: FAIL {len(misses)} of {len(figures)} figures miss their bound; worst "
              f"{worst.key} at {worst.corner} {worst.table}")
        return 1
    print(f"gate: PASS {len(figures)} figures, worst {worst.share:.3f} of the bound "
          f"({worst.key} at {worst.corner} {worst.table})")
    return 0

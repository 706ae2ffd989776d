# Off-grid comparison points

import csv
import math
import zlib
from bisect import bisect_right
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, kit, liberty

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
FOLDER = Path("tests") / "cases" / "methods"
POINTS = FOLDER / "points.csv"
COMMAND = "python -m amber_gate points --draw"
SEED = 20261219

# Points per arc class, and how many of them the CI gate compares
COUNT = 12
CI_COUNT = 4

# Allowed shares of an interval on each axis. The grid refinement already runs the middles
# and rectangle centres, so the points keep clear of them as well as of the grid lines.
BANDS = ((0.1, 0.4), (0.6, 0.9))

COLUMNS = ("cell", "related_pin", "pin", "timing_type", "x", "y", "ci")
AXES = ("index_1", "index_2")


class PointError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    x: float
    y: float
    ci: bool = False
    number: int = 0

    @property
    def key(self):
        return (self.cell, self.related_pin, self.pin, self.timing_type)


def label(key):
    cell, related_pin, pin, timing_type = key
    return f"{cell} {related_pin} -> {pin} {timing_type}"


def known_classes():
    return [(cell.name, arc.related_pin, arc.pin, arc.timing_type)
            for cell in cells.CELLS.values() for arc in cell.arcs]


def count_for(key):
    """Points that one class needs."""
    cell_name, related_pin, pin, timing_type = key
    for arc in cells.cell(cell_name).arcs:
        if (arc.related_pin, arc.pin, arc.timing_type) == (related_pin, pin, timing_type):
            return COUNT
    raise PointError(f"{label(key)} is not an arc of the cell table")


# Position on one axis

def place(axis, value, name):
    """Interval that holds value, or None and the reason the value is not allowed."""
    if not math.isfinite(value):
        return None, f"{name} {value!r} is not a finite number"
    if not axis[0] <= value <= axis[-1]:
        return None, f"{name} {value!r} lies outside the table ({axis[0]!r} to {axis[-1]!r})"
    if value in axis:
        return None, f"{name} {value!r} lies on a grid line"
    interval = bisect_right(axis, value) - 1
    share = (value - axis[interval]) / (axis[interval + 1] - axis[interval])
    (low, inner), (outer, high) = BANDS
    if share < low or share > high:
        return None, (f"{name} {value!r} lies near a grid line "
                      f"(share {share:.3f} of its interval)")
    if inner < share < outer:
        return None, (f"{name} {value!r} lies near the middle of its interval "
                      f"(share {share:.3f})")
    return interval, None


def _inside(axis, interval, rng):
    (low, inner), (outer, high) = BANDS
    while True:
        share = rng.uniform(low, low + (inner - low) + (high - outer))
        if share > inner:
            share += outer - inner
        value = float(axis[interval] + share * (axis[interval + 1] - axis[interval]))

        # Draw again if rounding has moved the value out of its band
        if place(axis, value, "")[0] == interval:
            return value


# Files of each corner

def file_name(corner_name, netlist="plain"):
    """Name of a corner's point file; plain tt keeps the name it had before the other
    corners, and an extracted file is named by its kind, because an added extracted grid
    point can move a plain point into the middle of its new interval."""
    kit.corner(corner_name, netlist)
    if netlist != "plain":
        return f"points_{netlist}_{corner_name}.csv"
    return POINTS.name if corner_name == CORNER else f"points_{corner_name}.csv"


def points_file(corner_name, root=ROOT, netlist="plain"):
    return Path(root) / FOLDER / file_name(corner_name, netlist)


def command(corner_name, netlist="plain"):
    text = COMMAND if corner_name == CORNER else f"{COMMAND} --corner {corner_name}"
    return text if netlist == "plain" else f"{COMMAND} --corner {corner_name} --netlist {netlist}"


def library_of(root, netlist="plain"):
    """Folder of the committed files of a netlist kind, as shown in a point file."""
    return liberty.library_folder(root, netlist)


# Drawing

def draw(arcs, count=None, seed=SEED):
    """Points for every class in arcs, which maps (cell, related_pin, pin, timing_type)
    to the class's (index_1, index_2); count None takes each class's own count."""
    points = []
    fixed = count
    for key, (index_1, index_2) in arcs.items():
        name = label(key)
        count = fixed if fixed is not None else count_for(key)
        rows, columns = len(index_1) - 1, len(index_2) - 1
        if rows < 1 or columns < 1 or rows * columns < count:
            raise PointError(f"{name}: grid of {max(rows, 0)} by {max(columns, 0)} rectangles "
                             f"cannot hold {count} points")
        if count < CI_COUNT:
            raise PointError(f"{name}: {count} points cannot include {CI_COUNT} for CI")

        # Seed each class from its own name, so a new cell leaves the other classes' points
        # where they are.
        rng = np.random.default_rng([seed, zlib.crc32(name.encode())])

        # Pick rectangles, one in each last interval first
        required = list(dict.fromkeys([(rows - 1, int(rng.integers(columns))),
                                       (int(rng.integers(rows)), columns - 1)]))
        rest = [(i, j) for i in range(rows) for j in range(columns) if (i, j) not in required]
        rest = [rest[k] for k in rng.permutation(len(rest))[:count - len(required)]]
        flagged = set(required + rest[:CI_COUNT - len(required)])

        # Place one point in each
        drawn = [Point(*key, _inside(index_1, i, rng), _inside(index_2, j, rng),
                       (i, j) in flagged)
                 for i, j in required + rest]
        points += sorted(drawn, key=lambda point: (point.x, point.y))
    return points


# Rules

def check(points, grids):
    """Refuse a point set that breaks a rule. Returns {class: (points, CI points)}."""
    problems = []
    known = set(known_classes())
    totals = Counter(point.key for point in points)

    # Place each point on its grid
    placed = {}
    for point in points:
        where = f"{label(point.key)} point ({point.x!r}, {point.y!r})"
        if point.key not in known:
            problems.append(f"{where}: class is not an arc of the cell table")
            continue
        if point.key not in grids:
            problems.append(f"{where}: class has no committed grid")
            continue
        spots = [place(axis, value, name)
                 for axis, value, name in zip(grids[point.key], (point.x, point.y), AXES)]
        reasons = [reason for _, reason in spots if reason]
        problems += [f"{where}: {reason}" for reason in reasons]
        if not reasons:
            placed.setdefault(point.key, []).append((point, spots[0][0], spots[1][0]))

    # Refuse duplicates and shared rectangles
    for key, entries in placed.items():
        taken = {}
        for point, row, column in entries:
            where = f"{label(key)} point ({point.x!r}, {point.y!r})"
            if (row, column) not in taken:
                taken[row, column] = point
                continue
            other = taken[row, column]
            if (other.x, other.y) == (point.x, point.y):
                problems.append(f"{where}: duplicate point")
            else:
                problems.append(f"{where}: shares rectangle ({row}, {column}) with "
                                f"({other.x!r}, {other.y!r})")

    # Count each class
    counts = {}
    for key, (index_1, index_2) in grids.items():
        name = label(key)
        last = (len(index_1) - 2, len(index_2) - 2)
        entries = placed.get(key, [])
        flagged = [entry for entry in entries if entry[0].ci]
        ci_total = sum(point.ci for point in points if point.key == key)
        needed = count_for(key) if key in known else COUNT
        if totals[key] < needed:
            problems.append(f"{name}: {totals[key]} points, at least {needed} needed")
        if ci_total < CI_COUNT:
            problems.append(f"{name}: {ci_total} CI points, at least {CI_COUNT} needed")
        for axis, name_of_axis in enumerate(AXES):
            if not any(entry[1 + axis] == last[axis] for entry in entries):
                problems.append(f"{name}: no point in the last interval of {name_of_axis}")
            elif not any(entry[1 + axis] == last[axis] for entry in flagged):
                problems.append(f"{name}: no CI point in the last interval of {name_of_axis}")
        counts[key] = (totals[key], ci_total)

    if problems:
        raise PointError("\n".join(problems))
    return counts


# Committed grids

def committed_grids(root=ROOT, corner_name=CORNER, netlist="plain"):
    """Grids of every arc class of the cell table that has a table in lib/CORNER/*.lib or
    lib/unreleased/CORNER/*.lib, or under lib/extracted for the extracted kind."""
    kit.corner(corner_name, netlist)
    folder = library_of(root, netlist) / corner_name
    paths = liberty.committed_files(library_of(root, netlist), corner_name)
    if not paths:
        raise PointError(f"{folder}: no committed Liberty file")
    found = {}
    for path in paths:
        try:
            library = liberty.read_arcs(path)
        except liberty.LibertyError as error:
            raise PointError(str(error)) from None
        for cell_name, arcs in library.items():
            for arc in arcs:
                key = (cell_name, arc["related_pin"], arc["pin"], arc["timing_type"])
                found[key] = (arc["index_1"], arc["index_2"])
    return {key: found[key] for key in known_classes() if key in found}


# Point file

def write(path, points, seed, corner_name=CORNER, netlist="plain"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = library_of("", netlist).as_posix()
    kind = "" if netlist == "plain" else f" on the {netlist} netlists"
    lines = [
        f"# Off-grid comparison points of the method comparison, per arc class at "
        f"{corner_name}{kind}.",
        f'# Generated by "{command(corner_name, netlist)}" from the grids of '
        f'{library}/{corner_name}/*.lib and {library}/unreleased/{corner_name}/*.lib',
        f"# with numpy default_rng seed {seed}. Do not edit by hand, redraw with that command.",
        ",".join(COLUMNS),
    ]
    for point in points:
        lines.append(",".join([point.cell, point.related_pin, point.pin, point.timing_type,
                               repr(float(point.x)), repr(float(point.y)),
                               "1" if point.ci else "0"]))
    path.write_text("\n".join(lines) + "\n")
    return path


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise PointError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PointError(f"{where}: {name} {text!r} is not a finite number")
    return value


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PointError(f"{path}: cannot read ({error.strerror})") from None

    # Skip the leading comments
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        raise PointError(f"{path}: no header line")

    # Match the header
    header = next(csv.reader([lines[start]]), [])
    where = f"{path} line {start + 1}"
    missing = [name for name in COLUMNS if name not in header]
    extra = [name for name in header if name not in COLUMNS]
    if missing:
        raise PointError(f"{where}: header lacks column {', '.join(missing)}")
    if extra:
        raise PointError(f"{where}: header has unknown column {', '.join(extra)}")
    if tuple(header) != COLUMNS:
        raise PointError(f"{where}: header must be exactly {','.join(COLUMNS)}")

    # Parse the rows
    points = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        where = f"{path} line {number}"
        row = next(csv.reader([line]), [])
        if len(row) != len(COLUMNS):
            raise PointError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, row))
        for name in COLUMNS[:4]:
            if not fields[name]:
                raise PointError(f"{where}: {name} is empty")
        if fields["ci"] not in ("0", "1"):
            raise PointError(f"{where}: ci is {fields['ci']!r}, not 0 or 1")
        points.append(Point(fields["cell"], fields["related_pin"], fields["pin"],
                            fields["timing_type"], _number(fields["x"], "x", where),
                            _number(fields["y"], "y", where), fields["ci"] == "1"))
    return points

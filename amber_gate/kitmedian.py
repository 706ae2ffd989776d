# Kit median per cell and corner

import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, liberty, measure, tables

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "amber_gate.limits.toml"
LIBRARY = REPOSITORY / "lib"

# Limits file and median bound of each netlist kind
LIMITS_OF = {"plain": (LIMITS, "reference_plain_pct"),
             "extracted": (REPOSITORY / "signoff" / "amber_gate_extracted.limits.toml",
                           "reference_extracted_pct")}


class MedianError(Exception):
    pass


def limit_pct(path=LIMITS, key="reference_plain_pct"):
    """The specification's median bound for a netlist kind, from its limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MedianError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MedianError(f"limits file {path} does not read ({error})") from None
    value = data.get("limits", {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise MedianError(f"limits file {path} has no positive [limits] {key}")
    return float(value)


def limit_of(netlist):
    """Median bound of a netlist kind."""
    if netlist not in LIMITS_OF:
        raise MedianError(f"unknown netlist kind {netlist!r}")
    return limit_pct(*LIMITS_OF[netlist])


@dataclass
class Median:
    cell: str
    corner: str
    entries: int
    median_pct: float
    signed_pct: float
    negative: int = 0

    def over(self, limit):
        return self.median_pct > limit


def errors(arc, kit_tables, where):
    """Signed relative errors of every entry of a written delay arc against the kit's table
    interpolated at the written point, and how many of those kit values are negative. A
    point outside the kit's table, or a kit value of zero, fails."""
    found, negative = [], 0
    for name in measure.DELAY_TABLES:
        if name not in arc["tables"]:
            raise MedianError(f"{where}: written arc has no {name}")
        if name not in kit_tables:
            raise MedianError(f"{where}: kit has no {name}")
        index_1, index_2, rows = kit_tables[name]
        for i, x in enumerate(arc["index_1"]):
            for j, y in enumerate(arc["index_2"]):
                try:
                    reference = tables.bilinear(index_1, index_2, rows, x, y)
                except tables.TableError as error:
                    raise MedianError(f"{where} {name}: {error} of the kit") from None
                # Take a negative delay (a slow input crossing after the output) like any
                # other entry, so the error is relative to its magnitude
                if reference == 0:
                    raise MedianError(f"{where} {name}: kit value at ({x:.6g}, {y:.6g}) is "
                                      f"zero, so no relative error exists")
                negative += reference < 0
                found.append((arc["tables"][name][i][j] - reference) / abs(reference))
    return found, negative


def cell_median(cell, corner_name, arcs, kit_tables=kit.kit_arc_tables):
    """Median over the delays and slews of one cell's written arcs."""
    found, negative = [], 0
    for arc in arcs:
        if arc["timing_type"] not in measure.DELAY_TYPES:
            continue
        where = f"{cell} {arc['related_pin']} -> {arc['pin']} at {corner_name}"
        try:
            reference = kit_tables(cell, arc["pin"], arc["related_pin"], arc["timing_type"],
                                   corner_name)
        except kit.KitError as error:
            raise MedianError(f"{where}: {error}") from None
        arc_errors, arc_negative = errors(arc, reference, where)
        found += arc_errors
        negative += arc_negative
    if not found:
        raise MedianError(f"{cell} at {corner_name}: no delay or slew entry to compare")
    return Median(cell, corner_name, len(found),
                  100 * statistics.median(abs(value) for value in found),
                  100 * statistics.median(found), negative)


def file_medians(path, corner_name, kit_tables=kit.kit_arc_tables):
    """Median of every cell in a Liberty file, in file order."""
    try:
        library = liberty.read_arcs(path)
    except liberty.LibertyError as error:
        raise MedianError(str(error)) from None
    return [cell_median(cell, corner_name, arcs, kit_tables) for cell, arcs in library.items()]


def place(path, corner_name, library=LIBRARY, limit=None, kit_tables=kit.kit_arc_tables,
          netlist="plain"):
    """Keep a just-written per-cell file in the library when its median is within the
    limit of its netlist kind, or move it to the library's unreleased folder; returns the
    median and the final path."""
    limit = limit_of(netlist) if limit is None else limit
    path = Path(path)
    (figure,) = file_medians(path, corner_name, kit_tables)
    aside = liberty.unreleased_folder(library, corner_name) / f"{figure.cell}.lib"
    if figure.over(limit):
        try:
            return figure, liberty.set_aside(path, aside, corner_name, netlist)
        except liberty.LibertyError as error:
            raise MedianError(str(error)) from None
    aside.unlink(missing_ok=True)
    return figure, path


def row(figure, verdict, netlist="plain"):
    return (f"| {figure.cell} | {netlist} | {figure.corner} | {figure.entries} | "
            f"{figure.median_pct:.2f} % | {figure.signed_pct:+.2f} % | {verdict} |")


def main(lib_root="build/lib", library=LIBRARY, kit_tables=kit.kit_arc_tables,
         netlists=kit.NETLISTS):
    """Hold every cell of each merged library of each netlist kind to that kind's limit, and
    show the cells left out. Every kind needs a merged library at one corner at least.
    Returns the exit status."""
    problems = []
    lines = ["| Cell | Netlist | Corner | Entries | Median | Signed median | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for netlist in netlists:
        try:
            problems += kind_medians(lines, netlist, lib_root, library, kit_tables)
        except MedianError as error:
            problems.append(str(error))
    print("\n".join(lines))
    for text in problems:
        print(f"FAIL {text}")
    print("median: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


def kind_medians(lines, netlist, lib_root, library, kit_tables):
    """Rows and problems of one netlist kind's merged and unreleased files."""
    problems = []
    limit = limit_of(netlist)
    merged = [(name, Path(lib_root, f"{liberty.library_name(name, netlist=netlist)}.lib"))
              for name in kit.CORNERS]
    merged = [(name, path) for name, path in merged if path.is_file()]
    if not merged:
        raise MedianError(f"{lib_root}: no merged library "
                          f"{liberty.library_name('CORNER', netlist=netlist)}.lib of the "
                          f"{netlist} netlists")

    # Hold the released cells
    for corner_name, path in merged:
        print(f"median: reading {path}, bound {limit:g} %", file=sys.stderr)
        for figure in file_medians(path, corner_name, kit_tables):
            if figure.over(limit):
                problems.append(f"{figure.cell} {netlist} at {corner_name}: median "
                                f"{figure.median_pct:.2f} % is over {limit:g} %")
                lines.append(row(figure, "over, yet in the library", netlist))
            else:
                lines.append(row(figure, "in the library", netlist))

    # Show the cells kept aside
    folder = liberty.kind_folder(library, netlist)
    for corner_name in kit.CORNERS:
        for path in sorted(liberty.unreleased_folder(folder, corner_name).glob("*.lib")):
            for figure in file_medians(path, corner_name, kit_tables):
                if not figure.over(limit):
                    problems.append(f"{figure.cell} {netlist} at {corner_name}: median "
                                    f"{figure.median_pct:.2f} % is within {limit:g} %, "
                                    f"yet the cell is left out; run make lib")
                lines.append(row(figure, "left out", netlist))
    return problems

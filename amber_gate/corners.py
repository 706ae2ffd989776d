# Corner ratios against the kit

import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import (cells, checkout, crossing, extract, kit, kitmedian, liberty, log, measure,
               methods, power, raw, spice, tables)
from .progress import say

LIBRARY = kitmedian.LIBRARY
CORNERS = [name for name in kit.CORNERS if name != "tt"]

# Largest median ratio difference (%) at which a cell still scales as the kit does
RATIO_BOUND_PCT = 5.0

# Older-model study: the kit's models before the combined set, one delay arc, two tables
OLDER_MODELS = ("libs.tech", "ngspice", "sky130.lib.spice")
STUDY_CELL = "sky130_fd_sc_hd__inv_1"
STUDY_ARC = ("Y", "A", "combinational")
STUDY_TABLES = ("cell_rise", "cell_fall")
STUDY_MODELS = ("older", "combined")


class CornerError(Exception):
    pass


# Ratios at the written points

def lookup(table, x, y, where, what):
    """Bilinear value of a table at (x, y), which must lie inside it and not be zero."""
    index_1, index_2, rows = table
    try:
        value = tables.bilinear(index_1, index_2, rows, x, y)
    except tables.TableError as error:
        raise CornerError(f"{where}, {what}: {error}") from None
    if value == 0:
        raise CornerError(f"{where}, {what}: value at ({x:.6g}, {y:.6g}) is zero, so no "
                          f"ratio exists")
    return value


@dataclass
class TableRatios:
    arc: str
    table: str
    own: list = field(default_factory=list)
    kit: list = field(default_factory=list)
    negative: int = 0

    def differences(self):
        """Own ratio over kit ratio less one, in percent, at every point."""
        return [100 * (own / kit - 1) for own, kit in zip(self.own, self.kit)]

    def own_median(self):
        return statistics.median(self.own)

    def kit_median(self):
        return statistics.median(self.kit)

    def difference_pct(self):
        return statistics.median(self.differences())


def arc_label(arc):
    return f"{arc['related_pin']} to {arc['pin']} {arc['timing_type']}"


def table_ratios(cell, corner_name, arc, tt_arc, kit_corner, kit_tt):
    """Own and kit ratios of every delay and slew table of one arc at every point of the
    corner's written table."""
    found = []
    for name in measure.DELAY_TABLES:
        where = f"{cell} {arc_label(arc)} {name} at {corner_name}"
        if name not in arc["tables"]:
            raise CornerError(f"{where}: the {corner_name} file has no such table")
        if name not in tt_arc["tables"]:
            raise CornerError(f"{where}: the tt file has no such table")
        for what, source in ((f"kit {corner_name}", kit_corner), ("kit tt", kit_tt)):
            if name not in source:
                raise CornerError(f"{where}: the {what} Liberty has no such table")
        own_tt = (tt_arc["index_1"], tt_arc["index_2"], tt_arc["tables"][name])
        result = TableRatios(arc_label(arc), name)
        for i, x in enumerate(arc["index_1"]):
            for j, y in enumerate(arc["index_2"]):
                own = arc["tables"][name][i][j]
                values = (own, lookup(own_tt, x, y, where, "own tt table"),
                          lookup(kit_corner[name], x, y, where, f"kit {corner_name} table"),
                          lookup(kit_tt[name], x, y, where, "kit tt table"))

                # Divide a negative delay as it stands, since its sign is part of the figure
                result.negative += any(value < 0 for value in values)
                result.own.append(values[0] / values[1])
                result.kit.append(values[2] / values[3])
        found.append(result)
    return found


def cell_ratios(cell, corner_name, arcs, tt_arcs, kit_tables=kit.kit_arc_tables):
    """Table ratios of every delay arc of one cell at a corner."""
    found = []
    for arc in arcs:
        if arc["timing_type"] not in measure.DELAY_TYPES:
            continue
        key = (arc["pin"], arc["related_pin"], arc["timing_type"])
        matches = [other for other in tt_arcs
                   if (other["pin"], other["related_pin"], other["timing_type"]) == key]
        if len(matches) != 1:
            raise CornerError(f"{cell} {arc_label(arc)}: the tt file holds {len(matches)} "
                              f"such arcs, expected one")
        try:
            kit_corner = kit_tables(cell, *key, corner_name)
            kit_tt = kit_tables(cell, *key, "tt")
        except kit.KitError as error:
            raise CornerError(f"{cell} {arc_label(arc)}: {error}") from None
        found += table_ratios(cell, corner_name, arc, matches[0], kit_corner, kit_tt)
    if not found:
        raise CornerError(f"{cell} at {corner_name}: no delay arc to compare")
    return found


# Verdict

def verdict(median, difference_pct, limit, bound=RATIO_BOUND_PCT):
    if not median.over(limit):
        return "within the bound"
    if abs(difference_pct) <= bound:
        return "off by its netlist"
    return "off by its models"


@dataclass
class CellCorner:
    cell: str
    corner: str
    path: Path
    released: bool
    median: kitmedian.Median
    tables: list
    limit: float

    def difference_pct(self):
        return statistics.median(value for table in self.tables
                                 for value in table.differences())

    def negative(self):
        return sum(table.negative for table in self.tables)

    def verdict(self):
        return verdict(self.median, self.difference_pct(), self.limit)


# Cells of each corner

def corner_files(library, corner_name):
    """Per-cell files of a corner, {cell: path}; a cell filed both released and left out
    fails."""
    found = {}
    for path in liberty.committed_files(library, corner_name):
        try:
            found[path.stem] = liberty.committed_file(library, corner_name, path.stem)
        except liberty.LibertyError as error:
            raise CornerError(str(error)) from None
    return found


def single_cell(path, cell):
    try:
        library = liberty.read_arcs(path)
    except liberty.LibertyError as error:
        raise CornerError(str(error)) from None
    if list(library) != [cell]:
        raise CornerError(f"{path}: holds {', '.join(library)}, expected {cell} alone")
    return library[cell]


def cell_corner(cell, corner_name, path, library, limit, kit_tables=kit.kit_arc_tables):
    try:
        tt_path = liberty.committed_file(library, "tt", cell)
        figures = kitmedian.file_medians(path, corner_name, kit_tables)
    except (liberty.LibertyError, kitmedian.MedianError) as error:
        raise CornerError(str(error)) from None
    if [figure.cell for figure in figures] != [cell]:
        raise CornerError(f"{path}: holds {len(figures)} cells, expected {cell} alone")
    ratios = cell_ratios(cell, corner_name, single_cell(path, cell), single_cell(tt_path, cell),
                         kit_tables)
    released = path.parent != liberty.unreleased_folder(library, corner_name)
    return CellCorner(cell, corner_name, path, released, figures[0], ratios, limit)


def survey(library=LIBRARY, limit=None, kit_tables=kit.kit_arc_tables):
    """Results of every cell at every corner other than tt, the corners with no file, and
    the failures."""
    limit = kitmedian.limit_pct() if limit is None else limit
    results, unbuilt, problems = [], [], []
    for corner_name in CORNERS:
        try:
            files = corner_files(library, corner_name)
        except CornerError as error:
            problems.append(str(error))
            continue
        if not files:
            say(f"corners: {corner_name} is not built")
            unbuilt.append(corner_name)
            continue
        for cell, path in sorted(files.items()):
            say(f"corners: reading {path}")
            try:
                results.append(cell_corner(cell, corner_name, path, library, limit, kit_tables))
            except CornerError as error:
                problems.append(str(error))
    return results, unbuilt, problems


# Plain and extracted at tt

@dataclass
class KindFigure:
    cell: str
    netlist: str
    figure: kitmedian.Median | None
    released: bool = False
    limit: float = 0.0


def tt_kinds(root=spice.ROOT, kit_tables=kit.kit_arc_tables):
    """Kit median of every cell at tt in each netlist kind, None where a kind has no file,
    and the failures."""
    found, problems = [], []
    for cell in cells.CELLS.values():
        for netlist in kit.NETLISTS:
            try:
                limit = kitmedian.limit_of(netlist)
                path = liberty.written_file(root, "tt", cell.name, netlist)
            except kitmedian.MedianError as error:
                problems.append(str(error))
                continue
            except liberty.LibertyError:
                found.append(KindFigure(cell.name, netlist, None))
                continue
            try:
                (figure,) = kitmedian.file_medians(path, "tt", kit_tables)
            except (kitmedian.MedianError, ValueError) as error:
                problems.append(f"{path}: {error}")
                continue
            found.append(KindFigure(cell.name, netlist, figure,
                                    not liberty.in_unreleased(path), limit))
    return found, problems


def kind_rows(figures):
    """One row per cell with the plain and extracted kit medians side by side."""
    lines = ["| Cell | Plain kit median | Plain signed median | Plain library | "
             "Extracted kit median | Extracted signed median | Extracted library |",
             "|---|---|---|---|---|---|---|"]
    for name in dict.fromkeys(entry.cell for entry in figures):
        cells_of = []
        for netlist in kit.NETLISTS:
            entry = next((item for item in figures
                          if item.cell == name and item.netlist == netlist), None)
            if entry is None or entry.figure is None:
                cells_of += ["not built", "", ""]
                continue
            placed = "released" if entry.released else f"left out (over {entry.limit:g} %)"
            cells_of += [f"{entry.figure.median_pct:.2f} %", signed(entry.figure), placed]
        lines.append(f"| {name} | " + " | ".join(cells_of) + " |")
    return lines


def extracted_capacitance(cell_names=None):
    """Capacitance (F) on each output and internal net of every extracted netlist, as
    (cell, net, role, farad), and the failures."""
    rows, problems = [], []
    for cell in cells.CELLS.values():
        if cell_names is not None and cell.name not in cell_names:
            continue
        try:
            netlist = extract.checked(cell.name)
        except (extract.ExtractError, kit.KitError) as error:
            problems.append(str(error))
            continue
        totals = extract.net_capacitance(netlist)
        ports = set(netlist.ports)
        for net in cell.outputs:
            rows.append((cell.name, net, "output", totals.get(net, 0.0)))
        for net in sorted(extract.nets(netlist) - ports):
            rows.append((cell.name, net, "internal", totals.get(net, 0.0)))
    return rows, problems


def capacitance_rows(rows):
    lines = ["| Cell | Net | Role | Capacitance (fF) |", "|---|---|---|---|"]
    lines += [f"| {cell} | {net} | {role} | {farad * 1e15:.3f} |"
              for cell, net, role, farad in rows]
    return lines


# Settling margin

# 50 % to 90 % time of an exponential edge over its 20 % to 80 % time, ln 5 over ln 4
NINETY_PER_SLEW = 1.161


def settling_share(arc, corner, header):
    """Largest share of the run's tail that the output needs, after the end of the input
    ramp, to come within 10 % of its rail, over every point of a delay arc; with its point."""
    worst = (float("-inf"), None)
    for delay, transition in (("cell_rise", "rise_transition"),
                              ("cell_fall", "fall_transition")):
        for i, slew in enumerate(arc["index_1"]):
            for j, load in enumerate(arc["index_2"]):
                need = (arc["tables"][delay][i][j] - methods.ramp(slew, header) / 2
                        + NINETY_PER_SLEW * arc["tables"][transition][i][j])
                share = need / methods.tail(corner, load)
                if share > worst[0]:
                    worst = (share, (arc_label(arc), delay, slew, load))
    return worst


def settling(library=LIBRARY):
    """Worst settling share of each corner over every committed delay arc, released or not."""
    header = kit.kit_header()
    found = {}
    for corner_name in kit.CORNERS:
        corner = kit.corner(corner_name)
        for path in liberty.committed_files(library, corner_name):
            for cell, arcs in liberty.read_arcs(path).items():
                for arc in arcs:
                    if arc["timing_type"] not in measure.DELAY_TYPES:
                        continue
                    share, where = settling_share(arc, corner, header)
                    if corner_name not in found or share > found[corner_name][0]:
                        found[corner_name] = (share, (cell, *where))
    return found


# Older-model study

def older_models():
    path = kit.pdk_root().joinpath(*OLDER_MODELS)
    if not path.is_file():
        raise kit.KitError(f"kit file {path} is missing")
    return path


def older_testbench(cell, corner, models):
    """The library's testbench with the combined model path swapped for the older one."""
    text = methods.testbench(cell, corner, methods.CHOSEN)
    combined = str(kit.model_lib())
    count = text.count(combined)
    if count != 1:
        raise CornerError(f"the testbench names {combined} {count} times, expected once")
    return text.replace(combined, str(models))


def older_session(cell, corner, folder, models):
    """A session loaded as methods.open_session loads it, on the older models."""
    session = spice.Session(folder)
    try:
        circuit = folder / "circuit.spice"
        circuit.write_text(older_testbench(cell, corner, models))
        session.load(circuit)
        session.checked("save " + " ".join(methods.vectors(cell)))
    except BaseException:
        session.close()
        raise
    return session


def study_points(index_1, index_2):
    """The four corners and the centre of an index."""
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]), (index_1[-1], index_2[0]),
            (index_1[-1], index_2[-1]), (index_1[len(index_1) // 2], index_2[len(index_2) // 2])]


@dataclass
class Study:
    points: list = field(default_factory=list)
    delays: dict = field(default_factory=dict)
    kit: dict = field(default_factory=dict)
    transients: int = 0
    cpu_s: float = 0.0
    failure: str | None = None


def run_models(study, cell, arc, corner, models, older):
    """Delays of the study's tables at every point, in one session on one model set."""
    folder = spice.run_folder("corners", models, corner.name)
    if models == "older":
        session = older_session(cell, corner, folder, older)
    else:
        session = methods.open_session(cell, corner, folder)
    try:
        for slew, load in study.points:
            for direction in ("rise", "fall"):
                delays = []
                for state in methods.delay_states(cell, arc, direction):
                    # Pass no leakage, because the study keeps the delay and drops the energy
                    with spice.counting(session, "corner study"):
                        delay, _, _ = power.delay_point(session, cell, corner, arc, direction,
                                                        slew, load, 0.0, methods.CHOSEN, state)
                    delays.append(delay)
                key = (models, corner.name, f"cell_{direction}", (slew, load))
                study.delays[key] = max(delays)
        study.transients += session.transients
        study.cpu_s += session.cpu_seconds()
    finally:
        session.close()
    say(f"corners: {cell.name} on the {models} models at {corner.name}, "
        f"{study.transients} transients and {study.cpu_s:.0f} s CPU so far")


def run_study(kit_tables=kit.kit_arc_tables):
    """inv_1 on the older and the combined models at every corner, one session at a time."""
    study = Study()
    try:
        cell = cells.cell(STUDY_CELL)
        (arc,) = [arc for arc in cell.delay_arcs()
                  if (arc.pin, arc.related_pin, arc.timing_type) == STUDY_ARC]
        older = older_models()

        # Take the points from the kit's tt index, and the kit's values there
        for corner_name in ("tt", *CORNERS):
            found = kit_tables(cell.name, *STUDY_ARC, corner_name)
            if corner_name == "tt":
                index_1, index_2, _ = found["cell_rise"]
                study.points = study_points(index_1, index_2)
            for name in STUDY_TABLES:
                for x, y in study.points:
                    where = f"{cell.name} {name} at {corner_name}"
                    study.kit[(corner_name, name, (x, y))] = lookup(
                        found[name], x, y, where, f"kit {corner_name} table")

        # Run each model set at each corner
        for corner_name in ("tt", *CORNERS):
            for models in STUDY_MODELS:
                run_models(study, cell, arc, kit.corner(corner_name), models, older)
    except (CornerError, kit.KitError, cells.UnknownCell, methods.MeasureFailure,
            spice.SpiceError, raw.RawError, log.LogError, crossing.CrossingError,
            KeyError, ValueError, OSError) as error:
        study.failure = f"the older-model study did not run: {error}"
    return study


@dataclass
class StudyRow:
    corner: str
    table: str
    point: tuple
    ratios: dict
    kit: float
    negative: bool

    def against_kit(self, models):
        return 100 * (self.ratios[models] / self.kit - 1)


def study_rows(study):
    """Corner over tt ratios of each model set and of the kit at every study point."""
    rows = []
    for corner_name in CORNERS:
        for name in STUDY_TABLES:
            for point in study.points:
                where = f"{STUDY_CELL} {name} at ({point[0]:.6g}, {point[1]:.6g})"
                values = [study.kit[(corner_name, name, point)], study.kit[("tt", name, point)]]
                ratios = {}
                for models in STUDY_MODELS:
                    base = study.delays[(models, "tt", name, point)]
                    if base == 0:
                        raise CornerError(f"{where}: the {models} models give zero at tt")
                    ratios[models] = study.delays[(models, corner_name, name, point)] / base
                    values += [study.delays[(models, corner_name, name, point)], base]
                rows.append(StudyRow(corner_name, name, point, ratios, values[0] / values[1],
                                     any(value < 0 for value in values)))
    return rows


# Report

def run_name(report_path=None):
    """Short commit, and whether the working tree holds changes other than the report."""
    try:
        short, changed = checkout.commit(report_path)
    except checkout.CheckoutError as error:
        raise CornerError(str(error)) from None
    return f"the working tree of commit {short}" if changed else f"commit {short}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(spice.ROOT)) if path.is_relative_to(spice.ROOT) else str(path)


def ratio_text(value):
    return f"{value:.4f}"


def percent(value):
    return f"{value:+.2f} %"


def signed(figure):
    side = "fast" if figure.signed_pct < 0 else "slow"
    return f"{abs(figure.signed_pct):.2f} % {side}"


def summary_rows(results):
    lines = ["| Cell | Corner | Library | Entries | Negative kit entries | Kit median | "
             "Signed median | Median ratio difference | Negative points | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        figure = result.median
        lines.append(f"| {result.cell} | {result.corner} | "
                     f"{'released' if result.released else 'left out'} | {figure.entries} | "
                     f"{figure.negative} | {figure.median_pct:.2f} % | {signed(figure)} | "
                     f"{percent(result.difference_pct())} | {result.negative()} | "
                     f"{result.verdict()} |")
    return lines


def cell_section(result):
    lines = [f"### {result.cell} at {result.corner}", "",
             f"The {result.corner} file is `{shown(result.path)}`.", "",
             "| Arc | Table | Points | Negative points | Own ratio | Kit ratio | "
             "Ratio difference |",
             "|---|---|---|---|---|---|---|"]
    for table in result.tables:
        lines.append(f"| {table.arc} | {table.table} | {len(table.own)} | {table.negative} | "
                     f"{ratio_text(table.own_median())} | {ratio_text(table.kit_median())} | "
                     f"{percent(table.difference_pct())} |")
    return lines + [""]


def study_section(study):
    lines = ["## Study: inv_1 on the older models", ""]
    if study.failure:
        return lines + [f"FAIL {study.failure}.", ""]
    rows = study_rows(study)
    lines += [
        f"This study writes no Liberty and holds no figure of the library. It runs "
        f"{STUDY_CELL} from A to Y on the kit's older models, "
        f"`{'/'.join(OLDER_MODELS)}`, and on the combined models that the library is "
        f"written with. Both use the library's testbench, session and delay measurement, "
        f"with the same model sections, supplies and temperatures, and only the model path "
        f"differs. The points are the four corners and the centre of the kit's tt index. "
        f"The runs took {study.transients} transients and {study.cpu_s:.0f} s of ngspice "
        f"CPU with the model loads, in `build/runs/corners/`.",
        "",
        "| Table | Slew (ns) | Load (pF) | Older models at tt (ns) | Combined models at tt "
        "(ns) | Kit at tt (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for name in STUDY_TABLES:
        for point in study.points:
            lines.append(f"| {name} | {point[0]:.6g} | {point[1]:.6g} | "
                         f"{study.delays[('older', 'tt', name, point)]:.5f} | "
                         f"{study.delays[('combined', 'tt', name, point)]:.5f} | "
                         f"{study.kit[('tt', name, point)]:.5f} |")
    lines += ["", "Each ratio below is the corner's delay over the tt delay at the same point. "
              "The last two columns give each model set's ratio over the kit's, less one. "
              "A negative delay is divided as it stands.", "",
              "| Corner | Table | Slew (ns) | Load (pF) | Negative delay | Older models | "
              "Combined models | Kit | Older against the kit | Combined against the kit |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.table} | {row.point[0]:.6g} | "
                     f"{row.point[1]:.6g} | {'yes' if row.negative else 'no'} | "
                     f"{ratio_text(row.ratios['older'])} | "
                     f"{ratio_text(row.ratios['combined'])} | {ratio_text(row.kit)} | "
                     f"{percent(row.against_kit('older'))} | "
                     f"{percent(row.against_kit('combined'))} |")
    lines += ["", "| Corner | Points | Points with a negative delay | Median older against "
              "the kit | Median combined against the kit |", "|---|---|---|---|---|"]
    for corner_name in CORNERS:
        chosen = [row for row in rows if row.corner == corner_name]
        medians = [statistics.median(row.against_kit(models) for row in chosen)
                   for models in STUDY_MODELS]
        lines.append(f"| {corner_name} | {len(chosen)} | "
                     f"{sum(row.negative for row in chosen)} | {percent(medians[0])} | "
                     f"{percent(medians[1])} |")
    return lines + [""]


def report(name, command, results, unbuilt, study, limit, problems, settled=None,
           kinds=None, capacitance=None):
    bound = "the limits file" if limit is None else f"{limit:g} %"
    lines = [
        "# Corner ratios against the kit",
        "",
        f"This report was written by `{command}` on {name}. Run `make corners-report` to "
        f"write it again once more corner files exist.",
        "",
        "It shows, for each cell built at ss or ff, how far its delays and slews move from "
        "tt compared with the kit's. At every written point of a corner's delay or slew "
        "table, the own ratio is the corner's value over the cell's own tt table looked up "
        "bilinearly at that point. The kit ratio is the kit's corner table over the kit's tt "
        "table, both looked up at the same point. The ratio difference is the own ratio over "
        "the kit ratio, less one. A point outside a table is never extrapolated and fails "
        "the report, as does a tt or kit value of zero. A negative value is divided as it "
        "stands, and each table names how many of its points had one.",
        "",
        f"The verdict follows one rule. A cell whose kit median is within the bound of "
        f"{bound} gets no verdict beyond that. A cell over the bound whose median ratio "
        f"difference is within {RATIO_BOUND_PCT:g} % is off by its netlist, because it "
        f"moves from tt as the kit does, so its miss is the one the plain netlist already "
        f"gives at tt. A cell over the bound whose ratio differs by more is off by its "
        f"models, because it moves from tt by another factor than the kit's tables do.",
        "",
    ]
    if unbuilt:
        lines += [f"No cell has a file at {' or '.join(unbuilt)} yet, so "
                  f"{'that corner is' if len(unbuilt) == 1 else 'those corners are'} "
                  f"not built.", ""]
    if results:
        lines += ["## Kit median and verdict", "", *summary_rows(results), "",
                  "## Tables", ""]
        for result in results:
            lines += cell_section(result)
    if kinds:
        lines += ["## Plain and extracted at tt", "",
                  "Each cell's kit median at tt is given for the plain netlist, against the "
                  "bound for plain netlists, and for the project's extracted netlist, against "
                  "the bound for netlists with parasitics, with each file's place in its "
                  "library.", "", *kind_rows(kinds), ""]
    if capacitance:
        lines += ["## Extracted capacitance", "",
                  "The capacitance on a net is the sum of every capacitor of the extracted "
                  "netlist that has one end on it, to the substrate, the supplies or another "
                  "net, as `make extract` wrote it (`build/extract/CELL.spice`).", "",
                  *capacitance_rows(capacitance), ""]
    if settled:
        lines += ["## Settling", "",
                  "Each run goes on for a tail after its timed edge (see `amber_gate/methods.py`, "
                  "`tail`). The share below is the time from the end of the input ramp until "
                  "the output lies within 10 % of its rail, taken as the delay less half the "
                  f"ramp plus {NINETY_PER_SLEW} times the output slew, over the tail at that "
                  "point, at the worst point of every written delay table of the corner.", "",
                  "| Corner | Worst share of the tail | Cell | Arc | Table | Slew (ns) | "
                  "Load (pF) |", "|---|---|---|---|---|---|---|"]
        for corner_name, (share, (cell, arc, table, slew, load)) in settled.items():
            lines.append(f"| {corner_name} | {share:.3f} | {cell} | {arc} | {table} | "
                         f"{slew:.6g} | {load:.6g} |")
        lines.append("")
    lines += study_section(study)
    if problems:
        lines += ["## Failures", "", "The report is incomplete, because these checks failed.",
                  "", *[f"- {text}" for text in problems], ""]
    return "\n".join(lines)


def main(report_path=None, command="python -m amber_gate corners", library=LIBRARY,
         kit_tables=kit.kit_arc_tables, study=run_study, capacitance=extracted_capacitance):
    """Print the corner report, and write it to report_path as well; returns the exit
    status."""
    problems = []
    results, unbuilt, limit = [], [], None
    try:
        name = run_name(report_path)
    except CornerError as error:
        name = "an unnamed commit"
        problems.append(str(error))
    try:
        limit = kitmedian.limit_pct()
    except kitmedian.MedianError as error:
        problems.append(str(error))
    if limit is not None:
        results, unbuilt, found = survey(library, limit, kit_tables)
        problems += found

    # Run the study, and fail on a figure it cannot give
    found = study()
    if found.failure:
        problems.append(found.failure)
    else:
        try:
            study_rows(found)
        except (CornerError, KeyError) as error:
            found.failure = f"the older-model study has no ratio: {error}"
            problems.append(found.failure)

    settled = {}
    try:
        settled = settling(library)
    except (liberty.LibertyError, kit.KitError, KeyError) as error:
        problems.append(f"settling: {error}")
    kinds, failures = tt_kinds(library.parent, kit_tables)
    problems += failures
    net_rows, failures = capacitance()
    problems += failures
    text = report(name, command, results, unbuilt, found, limit, problems, settled, kinds,
                  net_rows)
    print(text)
    if report_path is not None:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(text)
        say(f"corners: wrote {report_path}")
    for problem in problems:
        print(f"FAIL {problem}")
    print("corners: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0

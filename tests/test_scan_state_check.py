# Scan flop constraints in other states of the deselected data pin

from dataclasses import dataclass
from pathlib import Path

import pytest

from amber_gate import cells, compare, constraints, extract, kit, liberty, methods, pending
from amber_gate.reference import REFERENCE, ReferenceSearch

ROOT = Path(__file__).resolve().parent.parent
MISS_KEY = "miss:states/scan_flops/deselected_pin"


@dataclass(frozen=True)
class Condition:
    """One written constraint table point in one state of the other pins; moved names a pin
    that starts at the other level and moves to its side level while deselected."""
    label: str
    cell: object
    netlist: str
    corner: str
    pin: str
    timing_type: str
    direction: str
    related_slew: float
    data_slew: float
    side: tuple
    moved: str | None = None


CONDITIONS = (
    Condition("plain ff sdfxtp_1 SCD setup fall, D high", cells.SDFXTP_1, "plain", "ff",
              "SCD", "setup_rising", "fall", 0.01, 0.01, (("D", 1), ("SCE", 1))),
    Condition("plain tt sedfxtp_1 SCE setup rise, SCD rose while SCE low", cells.SEDFXTP_1,
              "plain", "tt", "SCE", "setup_rising", "rise", 1.375, 1.25,
              (("D", 0), ("DE", 1), ("SCD", 1)), moved="SCD"),
    Condition("extracted tt sdfxtp_1 SCD hold rise, D high", cells.SDFXTP_1, "extracted", "tt",
              "SCD", "hold_rising", "rise", 0.3775, 0.625, (("D", 1), ("SCE", 1))),
    Condition("extracted tt sdfxtp_1 SCD hold rise, D fell while SCE high", cells.SDFXTP_1,
              "extracted", "tt", "SCD", "hold_rising", "rise", 1.5, 1.5,
              (("D", 0), ("SCE", 1)), moved="D"),
    Condition("extracted tt sdfxtp_1 SCD hold rise, D rose while SCE high", cells.SDFXTP_1,
              "extracted", "tt", "SCD", "hold_rising", "rise", 1.5, 1.5,
              (("D", 1), ("SCE", 1)), moved="D"),
)


class MovedSearch(ReferenceSearch):
    """Reference search whose deselected pin holds the other level through the store pulse
    and moves to its side level with the other side pins."""

    def __init__(self, *args, moved=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.moved = moved

    def stimulus(self, offset, point=None):
        stimulus = super().stimulus(offset, point)
        if self.moved is None:
            return stimulus
        level = self.case.side_levels()[self.moved]
        if stimulus.initial[self.moved] != level or \
                any(edge.pin == self.moved for edge in stimulus.edges):
            raise AssertionError(f"{self.moved} is not held at {level} from the start")
        stimulus.initial[self.moved] = 1 - level
        settle = methods.SETTLE_NS[self.corner.name]
        stimulus.edges.append(methods.Edge(self.moved, level,
                                           constraints.MOVE_SETTLES * settle,
                                           methods.SETUP_SLEW_NS))
        return stimulus


def arc_key(condition):
    """Pending key of the condition's table where it is left out of the library."""
    arc = {"pin": condition.pin, "related_pin": "CLK", "timing_type": condition.timing_type}
    return pending.arc_key(condition.cell.name, condition.corner, arc, condition.netlist)


def written_arc(condition):
    """The written table's arc and every arc of its file; None where the table is left out
    and stands on the pending list as an arc row."""
    library = ROOT / "lib" / ("extracted" if condition.netlist == "extracted" else "")
    path = liberty.committed_file(library, condition.corner, condition.cell.name)
    arcs = liberty.read_arcs(path)
    for arc in arcs[condition.cell.name]:
        if (arc["pin"], arc["related_pin"], arc["timing_type"]) == \
                (condition.pin, "CLK", condition.timing_type):
            return arc, arcs
    keys = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    if arc_key(condition) not in keys:
        raise AssertionError(f"{path} has no CLK to {condition.pin} {condition.timing_type}, "
                             f"and no {arc_key(condition)} row stands")
    return None, arcs


def table_arc(condition):
    for arc in condition.cell.arcs:
        if (arc.pin, arc.timing_type) == (condition.pin, condition.timing_type):
            return arc
    raise AssertionError(f"{condition.cell.short} has no {condition.pin} "
                         f"{condition.timing_type}")


def miss_of(condition, folder):
    """Error text where the written table's lookup lies below the reference in this state by
    more than the bound. A table with no when is the worst over the states, so it may lie
    above one state's reference."""
    cell = condition.cell
    corner = kit.corner(condition.corner, condition.netlist)
    arc = table_arc(condition)
    point = constraints.Point(arc, condition.direction, condition.related_slew,
                              condition.data_slew)
    case = constraints.flop_case(cell, arc, condition.direction, dict(condition.side))
    written, arcs = written_arc(condition)
    if written is None:
        print(f"{condition.label}: the table is left out, as {arc_key(condition)}")
        return None
    name = f"{condition.direction}_constraint"
    lookup = compare.lookup(written, name, condition.related_slew, condition.data_slew)
    load = compare.constraint_load(arcs, cell)
    with methods.open_session(cell, corner, folder, REFERENCE) as session:
        search = MovedSearch(session, cell, corner, point, load, case=case,
                             moved=condition.moved)
        reference = search.find(lookup)
    error = lookup - reference
    bound = compare.bound("constraint", reference)
    print(f"{condition.label} at ({condition.related_slew}, {condition.data_slew}): reference "
          f"{reference * 1000:.2f} ps, written {lookup * 1000:.2f} ps, error "
          f"{error * 1000:+.2f} ps")
    if -error > bound:
        return (f"{condition.label}: written {lookup * 1000:.2f} ps against {reference * 1000:.2f} "
                f"ps, {abs(error) * 1000:.2f} ps past a {bound * 1000:.1f} ps bound")
    return None


def test_a_left_out_table_needs_its_arc_row(monkeypatch):
    condition = CONDITIONS[0]
    assert arc_key(condition) == \
        "arc:sky130_fd_sc_hd__sdfxtp_1/ff/CLK_SCD_setup_rising"
    assert arc_key(CONDITIONS[2]) == \
        "arc:extracted/sky130_fd_sc_hd__sdfxtp_1/tt/CLK_SCD_hold_rising"
    monkeypatch.setattr(liberty, "read_arcs", lambda path: {condition.cell.name: []})
    monkeypatch.setattr(pending, "read", lambda path: [(arc_key(condition), "left out")])
    assert written_arc(condition)[0] is None
    monkeypatch.setattr(pending, "read", lambda path: [])
    with pytest.raises(AssertionError, match="no arc:sky130_fd_sc_hd__sdfxtp_1/ff"):
        written_arc(condition)


def test_moved_search_starts_the_pin_at_the_other_level_and_moves_it():
    condition = CONDITIONS[1]
    arc = table_arc(condition)
    corner = kit.corner("tt")
    point = constraints.Point(arc, "rise", 1.375, 1.25)
    case = constraints.flop_case(condition.cell, arc, "rise", dict(condition.side))
    search = MovedSearch(None, condition.cell, corner, point, 0.0005, case=case, moved="SCD")
    stimulus = search.stimulus(0.19)
    moves = [edge for edge in stimulus.edges if edge.pin == "SCD"]
    assert stimulus.initial["SCD"] == 0 and [edge.level for edge in moves] == [1]
    assert moves[0].at == pytest.approx(1.25)
    constrained = [edge for edge in stimulus.edges if edge.pin == "SCE"]
    assert stimulus.initial["SCE"] == 0 and moves[0].at < constrained[0].at


def test_scan_flop_tables_hold_with_the_deselected_pin_high_or_moved(tmp_path, monkeypatch):
    # Extract the flop into this test's own folder
    extract.extract(cells.SDFXTP_1.name, tmp_path / "extract")
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", tmp_path / "extract")
    problems = []
    for number, condition in enumerate(CONDITIONS):
        problem = miss_of(condition, tmp_path / f"spice{number}")
        if problem:
            problems.append(problem)
    keys = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    if MISS_KEY in keys:
        if problems:
            pytest.xfail(f"listed as {MISS_KEY}: " + "; ".join(problems))
        pytest.fail(f"every state holds its bound, so drop the {MISS_KEY} row")
    assert not problems

# Flop constraint boundaries with the settling time doubled

import math
from pathlib import Path

import pytest

from amber_gate import cells, compare, constraints, extract, kit, liberty, methods, pending
from amber_gate.reference import REFERENCE, ReferenceSearch

ROOT = Path(__file__).resolve().parent.parent
MISS_KEY = "miss:settle/extracted/sky130_fd_sc_hd__sedfxtp_1/tt/CLK_D_hold_rising"

# Largest move of a boundary when the settling time doubles (ns)
AGREE_NS = 0.0001

# Point of the check: extracted sedfxtp_1 at tt, D hold_rising rise_constraint
CELL = cells.SEDFXTP_1
PIN, TIMING_TYPE, DIRECTION = "D", "hold_rising", "rise"
RELATED_SLEW, DATA_SLEW = 0.01, 0.01
SIDE = {"DE": 1, "SCD": 0, "SCE": 0}
STORED = 1


def moved_by(settled, doubled, agree=AGREE_NS):
    """Error text where the boundary with the settling time doubled lies more than agree
    from the one at the characterised settling time; a missing or non-finite boundary fails."""
    for name, value in (("characterised", settled), ("doubled", doubled)):
        if not isinstance(value, float) or not math.isfinite(value):
            raise AssertionError(f"boundary at the {name} settling time is {value!r}")
    moved = doubled - settled
    if abs(moved) > agree:
        return (f"boundary {settled * 1000:.3f} ps at the characterised settling time, "
                f"{doubled * 1000:.3f} ps with it doubled, {moved * 1000:+.3f} ps apart, past "
                f"{agree * 1000:.1f} ps")
    return None


def test_moved_by_holds_just_inside_and_fails_just_past():
    assert moved_by(-0.15, -0.15 - 0.99 * AGREE_NS) is None
    assert moved_by(-0.15 - 0.99 * AGREE_NS, -0.15) is None
    assert "past 0.1 ps" in moved_by(-0.15, -0.15 - 1.01 * AGREE_NS)
    assert "+0.101 ps apart" in moved_by(-0.15 - 1.01 * AGREE_NS, -0.15)


@pytest.mark.parametrize("settled, doubled", [(None, -0.15), (-0.15, float("nan")),
                                              ("-0.15", -0.15)])
def test_moved_by_fails_on_a_missing_or_garbled_boundary(settled, doubled):
    with pytest.raises(AssertionError, match="boundary at the"):
        moved_by(settled, doubled)


def table_arc():
    for arc in CELL.arcs:
        if (arc.pin, arc.timing_type) == (PIN, TIMING_TYPE):
            return arc
    raise AssertionError(f"{CELL.short} has no {PIN} {TIMING_TYPE}")


def test_the_checked_case_is_one_the_stimulus_runs():
    point = constraints.Point(table_arc(), DIRECTION, RELATED_SLEW, DATA_SLEW)
    case = constraints.flop_case(CELL, table_arc(), DIRECTION, SIDE)
    assert case in constraints.cases(CELL, point)
    assert case.stored == STORED and case.moved is None


def boundary(cell, corner, point, case, load, folder, guess):
    with methods.open_session(cell, corner, folder, REFERENCE) as session:
        return ReferenceSearch(session, cell, corner, point, load, case=case).find(guess)


def written_guess(netlist, cell, pin, timing_type, direction, related_slew, data_slew):
    """Written table's lookup at the point, and the constraint load of its file."""
    library = ROOT / "lib" / ("extracted" if netlist == "extracted" else "")
    path = liberty.committed_file(library, "tt", cell.name)
    arcs = liberty.read_arcs(path)
    written = [found for found in arcs[cell.name]
               if (found["pin"], found["related_pin"], found["timing_type"]) ==
               (pin, "CLK", timing_type)]
    if not written:
        raise AssertionError(f"{path} has no CLK to {pin} {timing_type}")
    guess = compare.lookup(written[0], f"{direction}_constraint", related_slew, data_slew)
    return guess, compare.constraint_load(arcs, cell)


def check_doubled(netlist, cell, point, case, key, tmp_path, monkeypatch):
    """Run the reference at the characterised settling time and with it doubled, and hold the
    two boundaries to AGREE_NS, or xfail where the key stands on the pending list."""
    if netlist == "extracted":
        extract.extract(cell.name, tmp_path / "extract")
        monkeypatch.setattr(kit, "EXTRACT_FOLDER", tmp_path / "extract")
    corner = kit.corner("tt", netlist)
    arc = point.arc
    guess, load = written_guess(netlist, cell, arc.pin, arc.timing_type, point.direction,
                                point.related_slew, point.data_slew)
    settled = boundary(cell, corner, point, case, load, tmp_path / "settled", guess)
    monkeypatch.setitem(methods.SETTLE_NS, "tt", 2 * methods.SETTLE_NS["tt"])
    doubled = boundary(cell, corner, point, case, load, tmp_path / "doubled", settled)
    problem = moved_by(settled, doubled)
    print(f"{netlist} tt {cell.short} {arc.pin} {arc.timing_type} {point.direction} at "
          f"({point.related_slew}, {point.data_slew}), {dict(case.side)} stored {case.stored}: "
          f"{settled * 1000:.3f} ps, doubled {doubled * 1000:.3f} ps")
    keys = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    if key in keys:
        if problem:
            pytest.xfail(f"listed as {key}: {problem}")
        pytest.fail(f"the boundary holds, so drop the {key} row")
    assert problem is None, problem


def test_hold_boundary_stays_when_the_settling_time_doubles(tmp_path, monkeypatch):
    point = constraints.Point(table_arc(), DIRECTION, RELATED_SLEW, DATA_SLEW)
    case = constraints.flop_case(CELL, table_arc(), DIRECTION, SIDE)
    check_doubled("extracted", CELL, point, case, MISS_KEY, tmp_path, monkeypatch)


# One point per flop constraint class and netlist kind at tt: the grid's first point, rising,
# in the first case; the point of the check above stands for its own class
CLASS_POINTS = [(netlist, cell, arc) for netlist in ("plain", "extracted")
                for cell in (cells.SDFXTP_1, cells.SEDFXTP_1) for arc in cell.arcs
                if arc.recipe in ("flop_setup", "flop_hold")
                and (netlist, cell, arc.pin, arc.timing_type) !=
                ("extracted", CELL, PIN, TIMING_TYPE)]


def class_key(netlist, cell, arc):
    place = "" if netlist == "plain" else f"{netlist}/"
    return f"miss:settle/{place}{cell.name}/tt/CLK_{arc.pin}_{arc.timing_type}"


def test_class_points_cover_every_flop_constraint_class_of_both_kinds():
    keys = {class_key(netlist, cell, arc) for netlist, cell, arc in CLASS_POINTS} | {MISS_KEY}
    assert len(keys) == len(CLASS_POINTS) + 1 == 2 * (6 + 8)
    assert class_key("extracted", CELL, table_arc()) == MISS_KEY


@pytest.mark.parametrize("netlist, cell, arc", CLASS_POINTS,
                         ids=[class_key(*entry).removeprefix("miss:settle/")
                              for entry in CLASS_POINTS])
def test_class_boundary_stays_when_the_settling_time_doubles(netlist, cell, arc, tmp_path,
                                                             monkeypatch):
    point = constraints.Point(arc, "rise", RELATED_SLEW, DATA_SLEW)
    check_doubled(netlist, cell, point, constraints.cases(cell, point)[0],
                  class_key(netlist, cell, arc), tmp_path, monkeypatch)

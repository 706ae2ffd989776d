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
        return (f"boundary {settled * 1000:.2f} ps at the characterised settling time, "
                f"{doubled * 1000:.2f} ps with it doubled, {moved * 1000:+.2f} ps apart, past "
                f"{agree * 1000:.1f} ps")
    return None


def test_moved_by_holds_just_inside_and_fails_just_past():
    assert moved_by(-0.15, -0.15 - 0.99 * AGREE_NS) is None
    assert moved_by(-0.15 - 0.99 * AGREE_NS, -0.15) is None
    assert "past 0.1 ps" in moved_by(-0.15, -0.15 - 1.01 * AGREE_NS)
    assert "+0.10 ps apart" in moved_by(-0.15 - 1.01 * AGREE_NS, -0.15)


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


def test_hold_boundary_stays_when_the_settling_time_doubles(tmp_path, monkeypatch):
    # Extract the flop into this test's own folder
    extract.extract(CELL.name, tmp_path / "extract")
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", tmp_path / "extract")
    corner = kit.corner("tt", "extracted")
    arc = table_arc()
    point = constraints.Point(arc, DIRECTION, RELATED_SLEW, DATA_SLEW)
    case = constraints.flop_case(CELL, arc, DIRECTION, SIDE)
    path = liberty.committed_file(ROOT / "lib" / "extracted", "tt", CELL.name)
    arcs = liberty.read_arcs(path)
    load = compare.constraint_load(arcs, CELL)
    written = [found for found in arcs[CELL.name]
               if (found["pin"], found["related_pin"], found["timing_type"]) ==
               (PIN, "CLK", TIMING_TYPE)]
    if not written:
        raise AssertionError(f"{path} has no CLK to {PIN} {TIMING_TYPE}")
    guess = compare.lookup(written[0], f"{DIRECTION}_constraint", RELATED_SLEW, DATA_SLEW)

    # Run the reference at the characterised settling time, then with it doubled
    settled = boundary(CELL, corner, point, case, load, tmp_path / "settled", guess)
    monkeypatch.setitem(methods.SETTLE_NS, "tt", 2 * methods.SETTLE_NS["tt"])
    doubled = boundary(CELL, corner, point, case, load, tmp_path / "doubled", settled)
    problem = moved_by(settled, doubled)
    print(f"extracted tt {CELL.short} {PIN} {TIMING_TYPE} {DIRECTION} at ({RELATED_SLEW}, "
          f"{DATA_SLEW}): {settled * 1000:.2f} ps, doubled {doubled * 1000:.2f} ps")
    keys = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    if MISS_KEY in keys:
        if problem:
            pytest.xfail(f"listed as {MISS_KEY}: {problem}")
        pytest.fail(f"the boundary holds, so drop the {MISS_KEY} row")
    assert problem is None, problem

# Hand checks of the comparison's figure kinds

import resource
import shutil
from pathlib import Path

import numpy as np
import pytest

from amber_gate import cells, compare, constraints, kit, liberty, methods, points, raw, reference

TT = kit.corner("tt")
HEADER = kit.kit_header()
VDD = TT.vdd


def hand_crossing(path, node, share, rising, after_s):
    """First crossing of share * VDD after a time, by straight-line interpolation."""
    (plot,) = raw.read_raw(path)
    time, value = plot.scale, plot.vector(f"v({node})")
    level = share * VDD
    for i in range(len(time) - 1):
        if time[i + 1] <= after_s:
            continue
        below, above = value[i] < level, value[i + 1] >= level
        if (below and above) if rising else (value[i] > level and value[i + 1] <= level):
            return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
    raise AssertionError(f"no crossing of {level} V in {path}")


@pytest.fixture(scope="module")
def inverter_runs(tmp_path_factory):
    """One rising output edge of inv_1 by alter-linear-5p and by the reference, raw files kept."""
    cell = cells.cell("inv_1")
    arc = cell.delay_arcs()[0]
    folder = tmp_path_factory.mktemp("hand")
    slew, load = 0.2, 0.01
    stimulus = methods.delay_stimulus(cell, TT, arc, "rise", slew, load)
    found = {}
    for method in (methods.METHODS["alter-linear-5p"], reference.REFERENCE):
        session = methods.open_session(cell, TT, folder / method.name, method)
        try:
            plot = methods.simulate(session, cell, TT, stimulus, {arc.pin: load}, method)
            shutil.copy(session.raw_path, folder / f"{method.name}.raw")
            if method.mode == "reference":
                figures = reference.delay(session, cell, TT, arc, "rise", slew, load, method)
            else:
                figures = compare.delay_figures(plot, stimulus, TT, arc, "rise", slew, method)
        finally:
            session.close()
        found[method.name] = figures
    return folder, stimulus, found


def test_delay_and_slew_method_error_by_hand(inverter_runs):
    folder, stimulus, found = inverter_runs
    start = (stimulus.timed.at - methods.ramp(stimulus.timed.slew, HEADER) / 2) * 1e-9
    hand = {}
    for name in ("alter-linear-5p", "reference"):
        path = folder / f"{name}.raw"
        middle = hand_crossing(path, "y", 0.5, True, start)
        lower = hand_crossing(path, "y", 0.2, True, start)
        upper = hand_crossing(path, "y", 0.8, True, start)
        hand[name] = (middle * 1e9 - stimulus.timed.at, (upper - lower) * 1e9)
    method, truth = found["alter-linear-5p"], found["reference"]
    delay_error = hand["alter-linear-5p"][0] - hand["reference"][0]
    slew_error = hand["alter-linear-5p"][1] - hand["reference"][1]
    print(f"delay {truth[0] * 1000:.3f} ps, method error {(method[0] - truth[0]) * 1000:.4f} ps, "
          f"by hand {delay_error * 1000:.4f} ps")
    print(f"slew {truth[1] * 1000:.3f} ps, method error {(method[1] - truth[1]) * 1000:.4f} ps, "
          f"by hand {slew_error * 1000:.4f} ps")
    assert method[0] - truth[0] == pytest.approx(delay_error, abs=1e-7)
    assert method[1] - truth[1] == pytest.approx(slew_error, abs=1e-7)

    # Check the figures themselves against the hand crossings
    assert truth[0] == pytest.approx(hand["reference"][0], abs=1e-7)
    assert truth[1] == pytest.approx(hand["reference"][1], abs=1e-7)


def test_table_error_by_hand():
    arc_class = compare.arc_classes()[0]
    arcs = liberty.read_arcs(liberty.REPOSITORY / "lib" / "tt" / f"{arc_class.cell.name}.lib")
    arc = compare.table_arc(arcs, arc_class)
    index_1, index_2 = arc["index_1"], arc["index_2"]
    values = arc["tables"]["cell_fall"]

    # Take a point 30 % into the last slew interval and 70 % into the last load interval
    x = index_1[-2] + 0.3 * (index_1[-1] - index_1[-2])
    y = index_2[-2] + 0.7 * (index_2[-1] - index_2[-2])
    corners = values[-2][-2], values[-1][-2], values[-2][-1], values[-1][-1]
    hand = 0.7 * 0.3 * corners[0] + 0.3 * 0.3 * corners[1] + 0.7 * 0.7 * corners[2] \
        + 0.3 * 0.7 * corners[3]
    truth = hand * 1.03
    site = points.Point(arc_class.cell.name, "A", "Y", "combinational", x, y, True, 1)
    signed, shares = compare.errors("delay", {"cell_fall": compare.lookup(arc, "cell_fall",
                                                                            x, y)},
                                    {"cell_fall": truth})
    print(f"table {hand * 1000:.3f} ps by hand, error {signed[0] * 1000:.3f} ps, "
          f"share {shares[0]:.3f}")
    assert signed[0] == pytest.approx(hand - truth, rel=1e-9)
    assert shares[0] == pytest.approx(abs(hand - truth) / max(0.05 * truth, 0.002), rel=1e-9)
    assert site.x == x


def test_setup_boundary_by_hand_from_two_raw_files(tmp_path):
    cell = cells.cell("dlxtp_1")
    arc = [a for a in cell.constraint_arcs() if a.timing_type == "setup_falling"][0]
    point = constraints.Point(arc, "rise", 0.1, 0.1)
    arcs = liberty.read_arcs(liberty.REPOSITORY / "lib" / "tt" / f"{cell.name}.lib")
    load = compare.constraint_load(arcs, cell)
    written = compare.lookup(compare.table_arc(arcs, compare.ArcClass(cell, arc)),
                             "rise_constraint", 0.1, 0.1)
    session = methods.open_session(cell, TT, tmp_path / "session", reference.REFERENCE)
    try:
        search = reference.ReferenceSearch(session, cell, TT, point, load)
        low, high = constraints.bracket(TT, point)

        # Relaxed delay and one run each side of the straddle, raw files kept
        _, plot = search.run(high)
        shutil.copy(session.raw_path, tmp_path / "relaxed.raw")
        stimulus = constraints.latch_stimulus(cell, TT, point, high, load)
        relaxed_delay, _ = search.data_delay(stimulus, plot)
        search.relaxed = relaxed_delay
        straddle = reference.sweep(search.figure, written)
        kept = {}
        for name, (offset, _) in (("failing", straddle.failing), ("passing", straddle.passing)):
            search.run(offset)
            shutil.copy(session.raw_path, tmp_path / f"{name}.raw")
            kept[name] = offset
    finally:
        session.close()

    # Recompute each pass figure from its raw file by hand
    def figure(name, offset):
        stimulus = constraints.latch_stimulus(cell, TT, point, offset, load)
        data = stimulus.edges[0]
        start = (data.at - methods.ramp(data.slew, HEADER) / 2) * 1e-9
        arrival = hand_crossing(tmp_path / f"{name}.raw", "q", 0.5, True, start)
        return arrival * 1e9 - data.at

    relaxed_by_hand = figure("relaxed", high)
    limit = relaxed_by_hand * 1.1
    failing = figure("failing", kept["failing"]) - limit
    passing = figure("passing", kept["passing"]) - limit
    boundary = kept["failing"] + (kept["passing"] - kept["failing"]) * failing / (failing - passing)
    print(f"relaxed D to Q {relaxed_by_hand * 1000:.3f} ps; figures {failing * 1000:.3f} and "
          f"{passing * 1000:.3f} ps; setup {straddle.boundary * 1000:.4f} ps, by hand "
          f"{boundary * 1000:.4f} ps")
    assert relaxed_by_hand == pytest.approx(relaxed_delay, abs=1e-7)
    assert straddle.boundary == pytest.approx(boundary, abs=1e-7)
    assert kept["failing"] < straddle.boundary <= kept["passing"]


def test_session_cpu_against_the_process_accounting(tmp_path):
    cell = cells.cell("inv_1")
    arc = cell.delay_arcs()[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    session = methods.open_session(cell, TT, tmp_path, methods.CHOSEN)
    for direction in ("rise", "fall"):
        methods.measure_delay(session, cell, TT, arc, direction, 0.1, 0.01)
    seconds = session.cpu_seconds()
    session.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    accounted = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"session CPU {seconds:.2f} s, process accounting {accounted:.2f} s")
    assert seconds > 1.0
    assert seconds <= accounted + 0.05
    assert accounted - seconds < 0.5 + 0.1 * seconds


def test_extracted_output_capacitance_by_hand():
    # Sum by hand the five capacitors on Y in Magic's inv_1: to VGND, VNB, VPB, VPWR and A
    from amber_gate import extract
    path = Path(__file__).parent / "cases" / "extract" / "inv_1.spice"
    netlist = extract.parse(path.read_text(), "sky130_fd_sc_hd__inv_1", path)
    by_hand = (0.09986 + 0.0961 + 0.01774 + 0.12759 + 0.0476) * 1e-15
    assert extract.net_capacitance(netlist)["Y"] == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert by_hand == pytest.approx(0.38889e-15, rel=1e-9, abs=0)

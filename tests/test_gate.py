# Accuracy gate tests

import pytest

from amber_gate import compare, gate, liberty, points, sample

KEY = "inv_1 A to Y combinational"


def figure(written, truth, kind="delay", table="cell_rise"):
    return gate.Figure(KEY, 1, 0.1, 0.01, table, written, truth, compare.bound(kind, truth))


def test_delay_just_past_five_percent_fails():
    # 5 % of 100 ps is 5 ps
    misses, _ = gate.judge([figure(0.10499, 0.100)])
    assert not misses
    misses, _ = gate.judge([figure(0.10501, 0.100)])
    assert len(misses) == 1
    misses, _ = gate.judge([figure(0.09499, 0.100)])
    assert len(misses) == 1


def test_delay_just_past_the_two_picosecond_floor_fails():
    misses, _ = gate.judge([figure(0.01199, 0.010)])
    assert not misses
    misses, _ = gate.judge([figure(0.01201, 0.010)])
    assert len(misses) == 1


def test_constraint_just_past_five_picoseconds_fails():
    misses, _ = gate.judge([figure(0.04499, 0.040, "constraint", "rise_constraint")])
    assert not misses
    misses, _ = gate.judge([figure(0.03499, 0.040, "constraint", "rise_constraint")])
    assert len(misses) == 1


def test_worst_figure_in_both_orders():
    small, large = figure(0.101, 0.100), figure(0.104, 0.100, table="cell_fall")
    assert gate.judge([small, large])[1] is large
    assert gate.judge([large, small])[1] is large


def test_no_figure_fails():
    with pytest.raises(gate.GateError, match="no figure"):
        gate.judge([])


def test_reference_without_a_table_figure_fails():
    arc_class = compare.arc_classes()[0]
    site = points.Point(arc_class.cell.name, arc_class.arc.related_pin, arc_class.arc.pin,
                        arc_class.arc.timing_type, 0.1, 0.01, True, 1)
    arcs = liberty.read_arcs(liberty.REPOSITORY / "lib" / "tt" / f"{arc_class.cell.name}.lib")
    arc = compare.table_arc(arcs, arc_class)
    with pytest.raises(gate.GateError, match="lacks"):
        gate.figures_of(arc_class, site, arc, {"cell_rise": 0.1})


def test_class_with_too_few_points_fails():
    entries = [("tt", "sky130_fd_sc_hd__inv_1")]
    arcs = liberty.read_arcs(liberty.REPOSITORY / "lib" / "tt" / "sky130_fd_sc_hd__inv_1.lib")
    sites = [points.Point("sky130_fd_sc_hd__inv_1", "A", "Y", "combinational", 0.1, 0.01,
                          True, n) for n in range(1, 4)]
    with pytest.raises(gate.GateError, match="3 CI points"):
        gate.selected(sites, entries, arcs)
    assert len(gate.selected(sites + [sites[0]], entries, arcs)) == 4


def test_missing_library_fails(tmp_path):
    listing = tmp_path / "sample"
    listing.write_text("tt sky130_fd_sc_hd__inv_1\n")
    with pytest.raises(liberty.LibertyError, match="missing"):
        gate.run(liberty.REPOSITORY / "tests" / "cases" / "methods" / "points.csv", listing,
                 tmp_path / "lib")
    listing.write_text("tt sky130_fd_sc_hd__inv_1 extra\n")
    with pytest.raises(sample.SampleError):
        gate.run(liberty.REPOSITORY / "tests" / "cases" / "methods" / "points.csv", listing,
                 tmp_path / "lib")


def test_garbled_points_fail_the_gate(tmp_path, capsys):
    points_path = tmp_path / "points.csv"
    points_path.write_text("cell,related_pin,pin,timing_type,x,y,ci\n"
                           "sky130_fd_sc_hd__inv_1,A,Y,combinational,0.1x,0.01,1\n")
    status = gate.main(points_path, liberty.REPOSITORY / "signoff" / "ci_sample",
                       liberty.REPOSITORY / "lib")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "gate: FAIL" in printed


def test_only_a_miss_prints_its_table_line(monkeypatch, capsys):
    good = [figure(0.1001, 0.100, table="rise_transition"), figure(0.0501, 0.050)]
    monkeypatch.setattr(gate, "run", lambda *args: good)
    assert gate.main("points", "sample", "lib") == 0
    printed = capsys.readouterr().out
    assert "rise_transition: table" not in printed and "gate: PASS 2 figures" in printed
    monkeypatch.setattr(gate, "run", lambda *args: good + [figure(0.13, 0.100,
                                                                  table="rise_transition")])
    assert gate.main("points", "sample", "lib") == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL inv_1 A to Y combinational point 1" in printed
    assert printed.count("rise_transition: table") == 1 and "gate: FAIL 1 of 3" in printed


def test_gate_takes_the_reference_from_its_jobs(monkeypatch):
    # Stand in for the reference with the written lookup, so every figure must agree
    def run_jobs(jobs, corner, runs, guesses, loads, workers=None):
        for job in jobs:
            for point in job.points:
                job.results.setdefault(job.rows[0].name, {})[point.number] = \
                    guesses[(job.arc_class.key, point.number)]
        return jobs
    monkeypatch.setattr(compare, "run_jobs", run_jobs)
    figures = gate.run(liberty.REPOSITORY / "tests" / "cases" / "methods" / "points.csv",
                       liberty.REPOSITORY / "signoff" / "ci_sample", liberty.REPOSITORY / "lib")
    print(f"{len(figures)} figures")
    assert figures and all(item.written == pytest.approx(item.reference) for item in figures)

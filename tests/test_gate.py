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
    with pytest.raises(gate.GateError, match="missing"):
        gate.run(liberty.REPOSITORY / "tests" / "cases" / "methods", listing,
                 tmp_path / "lib")
    listing.write_text("tt sky130_fd_sc_hd__inv_1 extra\n")
    with pytest.raises(sample.SampleError):
        gate.run(liberty.REPOSITORY / "tests" / "cases" / "methods", listing,
                 tmp_path / "lib")


def test_garbled_points_fail_the_gate(tmp_path, capsys):
    points_path = tmp_path / "points.csv"
    points_path.write_text("cell,related_pin,pin,timing_type,x,y,ci\n"
                           "sky130_fd_sc_hd__inv_1,A,Y,combinational,0.1x,0.01,1\n")
    status = gate.main(tmp_path, liberty.REPOSITORY / "signoff" / "ci_sample",
                       liberty.REPOSITORY / "lib")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "gate: FAIL" in printed and "x '0.1x'" in printed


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
    figures = gate.run(liberty.REPOSITORY / "tests" / "cases" / "methods",
                       liberty.REPOSITORY / "signoff" / "ci_sample", liberty.REPOSITORY / "lib")
    print(f"{len(figures)} figures")
    assert figures and all(item.written == pytest.approx(item.reference) for item in figures)

    # dlxtp_1 at ss and ff is held from its restated tables, though not characterised
    held = {(item.corner, item.key.split()[0]) for item in figures}
    assert {("ss", "dlxtp_1"), ("ff", "dlxtp_1"), ("ss", "inv_1"), ("tt", "dlxtp_1")} <= held


# The gate at ss

POINTS_FOLDER = liberty.REPOSITORY / "tests" / "cases" / "methods"
INVERTER = "sky130_fd_sc_hd__inv_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"


def reference_at(kind, written, share):
    """Reference value from which a written value lies share of its bound above."""
    if kind == "constraint":
        return written - share * 0.005
    truth = written / (1 + 0.05 * share)
    return truth if 0.05 * truth >= 0.002 else written - share * 0.002


def written_ss(tmp_path, name=INVERTER, left_out=False, change=None):
    """A built library holding one committed ss file, released or left out."""
    source = liberty.committed_file(liberty.REPOSITORY / "lib", "ss", name)
    folder = liberty.unreleased_folder(tmp_path / "lib", "ss") if left_out else \
        tmp_path / "lib" / "ss"
    folder.mkdir(parents=True, exist_ok=True)
    text = source.read_text()
    (folder / source.name).write_text(change(text) if change else text)
    listing = tmp_path / "sample"
    listing.write_text(f"ss {name}\n")
    return listing


@pytest.fixture
def reference_from_tables(monkeypatch):
    """Stand in for the reference: each figure lies the asked share of its bound from the
    written table, and the corner of every run is recorded."""
    asked = {"share": 0.0, "corners": []}

    def run_jobs(jobs, corner, runs, guesses, loads, workers=None):
        asked["corners"].append(corner)
        for job in jobs:
            for point in job.points:
                job.results.setdefault(job.rows[0].name, {})[point.number] = {
                    name: reference_at(job.arc_class.kind, value, asked["share"])
                    for name, value in guesses[(job.arc_class.key, point.number)].items()}
        return jobs
    monkeypatch.setattr(compare, "run_jobs", run_jobs)
    return asked


@pytest.mark.parametrize("share, status", [(0.999, 0), (1.001, 1)])
def test_ss_table_just_inside_and_just_past_the_bound(tmp_path, reference_from_tables,
                                                      capsys, share, status):
    reference_from_tables["share"] = share
    listing = written_ss(tmp_path)
    assert gate.main(POINTS_FOLDER, listing, tmp_path / "lib") == status
    printed = capsys.readouterr().out
    print(printed)
    assert [corner.name for corner in reference_from_tables["corners"]] == ["ss"]
    assert (reference_from_tables["corners"][0].vdd,
            reference_from_tables["corners"][0].temp) == (1.60, 100.0)
    assert "inv_1 A to Y combinational at ss: 16 figures" in printed
    if status:
        assert "FAIL inv_1 A to Y combinational point" in printed and " at ss (" in printed
        assert "gate: FAIL 16 of 16 figures" in printed
    else:
        assert "gate: PASS 16 figures, worst 0.999" in printed


def test_left_out_ss_latch_is_judged(tmp_path, reference_from_tables, capsys):
    reference_from_tables["share"] = 0.5
    listing = written_ss(tmp_path, LATCH, left_out=True)
    assert gate.main(POINTS_FOLDER, listing, tmp_path / "lib") == 0
    captured = capsys.readouterr()
    print(captured.out)
    assert "left out of the library" in captured.err
    assert "dlxtp_1 D setup_falling to GATE at ss" in captured.out


def test_ss_file_both_released_and_left_out_fails(tmp_path, reference_from_tables, capsys):
    listing = written_ss(tmp_path, LATCH, left_out=True)
    written_ss(tmp_path, LATCH)
    assert gate.main(POINTS_FOLDER, listing, tmp_path / "lib") == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "both released and left out" in printed
    assert reference_from_tables["corners"] == []


def drop_table(text, name="cell_rise"):
    """Liberty text without the first group of that name."""
    start = text.index(f"{name} (")
    depth, end = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
        if depth == 0:
            return text[:start] + text[end:]


def test_missing_ss_file_or_table_fails(tmp_path, reference_from_tables, capsys):
    listing = tmp_path / "sample"
    listing.write_text(f"ss {INVERTER}\n")
    assert gate.main(POINTS_FOLDER, listing, tmp_path / "lib") == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "gate: FAIL" in printed and "missing" in printed

    listing = written_ss(tmp_path, change=drop_table)
    assert gate.main(POINTS_FOLDER, listing, tmp_path / "lib") == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "gate: FAIL written arc lacks its cell_rise table" in printed


def test_missing_ss_points_fail(tmp_path, reference_from_tables, capsys):
    listing = written_ss(tmp_path)
    assert gate.main(tmp_path, listing, tmp_path / "lib") == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "gate: FAIL" in printed and "points_ss.csv: cannot read" in printed
    assert reference_from_tables["corners"] == []


def test_ss_class_with_too_few_points_fails(tmp_path):
    arcs = liberty.read_arcs(liberty.committed_file(liberty.REPOSITORY / "lib", "ss",
                                                    INVERTER))
    sites = [points.Point(INVERTER, "A", "Y", "combinational", 0.1, 0.01, True, n)
             for n in range(1, 4)]
    with pytest.raises(gate.GateError, match="at ss has 3 CI points"):
        gate.selected(sites, [("ss", INVERTER)], arcs, "ss")
    with pytest.raises(gate.GateError, match="no cell at ff"):
        gate.selected(sites, [("ss", INVERTER)], arcs, "ff")


def test_worst_figure_across_corners_in_both_orders():
    at_tt = figure(0.101, 0.100)
    at_ss = gate.Figure(KEY, 1, 0.1, 0.01, "cell_fall", 0.104, 0.100,
                        compare.bound("delay", 0.100), "ss")
    assert gate.judge([at_tt, at_ss])[1] is at_ss
    assert gate.judge([at_ss, at_tt])[1] is at_ss
    assert " at ss (" in at_ss.text()

# Corner comparison tests

import shutil
from pathlib import Path

import pytest

from amber_gate import (compare, cornermethods, gate, liberty, methods, methodsreport, points,
                        reference)

ROOT = Path(__file__).resolve().parent.parent
INVERTER = compare.class_of(points.Point("sky130_fd_sc_hd__inv_1", "A", "Y", "combinational",
                                         0.1, 0.01))
SETUP = next(arc_class for arc_class in compare.arc_classes()
             if arc_class.key == "dlxtp_1 D setup_falling to GATE")

BEFORE = "# Measurement methods\n\nThe tt comparison, far too costly to rerun.\n"
AFTER = "\n## What was run and what was not\n\nOnly tt.\n"


def section(word):
    return "\n".join([methodsreport.BEGIN, "## Corner comparison", "", word,
                      methodsreport.END])


# Report section

def test_second_write_replaces_the_section_and_keeps_the_rest(tmp_path):
    report = tmp_path / "methods.md"
    report.write_text(BEFORE + AFTER)
    methodsreport.write_section(report, section("first"))
    first = report.read_text()
    assert first.startswith(BEFORE + AFTER) and "first" in first

    methodsreport.write_section(report, section("second"))
    text = report.read_text()
    print(text)
    assert text.count(methodsreport.BEGIN) == 1 and text.count(methodsreport.END) == 1
    assert "first" not in text and "second" in text
    assert text == first.replace("first", "second")


def test_section_in_the_middle_keeps_both_sides(tmp_path):
    report = tmp_path / "methods.md"
    report.write_text(BEFORE + section("old") + "\n" + AFTER)
    methodsreport.write_section(report, section("new"))
    assert report.read_text() == BEFORE + section("new") + "\n" + AFTER


@pytest.mark.parametrize("text", [
    BEFORE + methodsreport.BEGIN + "\n" + AFTER,
    BEFORE + methodsreport.END + "\n" + AFTER,
    BEFORE + methodsreport.END + "\n" + methodsreport.BEGIN + "\n" + AFTER,
    BEFORE + section("one") + "\n" + section("two") + AFTER,
])
def test_garbled_markers_fail(tmp_path, text):
    report = tmp_path / "methods.md"
    report.write_text(text)
    with pytest.raises(methodsreport.SectionError, match="markers") as error:
        methodsreport.write_section(report, section("new"))
    print(error.value)
    assert report.read_text() == text


def test_missing_report_fails(tmp_path):
    with pytest.raises(methodsreport.SectionError, match="cannot be read"):
        methodsreport.write_section(tmp_path / "methods.md", section("new"))
    assert not (tmp_path / "methods.md").exists()


def test_tt_rewrite_carries_the_section(tmp_path):
    report = tmp_path / "methods.md"
    report.write_text(BEFORE + section("kept") + "\n")
    text = methodsreport.carried(report, "# Measurement methods\n\nNew tt run.\n")
    assert text == "# Measurement methods\n\nNew tt run.\n\n" + section("kept") + "\n"
    assert methodsreport.carried(tmp_path / "none.md", "new\n") == "new\n"


# Verdicts

def figure(arc_class, written, truth, table, number=1, corner="ss"):
    return gate.Figure(arc_class.key, number, 0.1, 0.01, table, written, truth,
                       compare.bound(arc_class.kind, truth), corner)


def result(table, method, arc_class=INVERTER, reference_failed=None, method_failed=None):
    return cornermethods.ClassResult("ss", arc_class, "released", 12, reference_failed or {},
                                     method_failed or {}, table, method)


def test_written_table_just_past_its_bound_fails():
    # 5 % of 100 ps is 5 ps
    inside = result([figure(INVERTER, 0.10499, 0.100, "cell_rise")],
                    [figure(INVERTER, 0.1001, 0.100, "cell_rise")])
    assert cornermethods.problems_of([inside]) == []
    past = result([figure(INVERTER, 0.10501, 0.100, "cell_rise")],
                  [figure(INVERTER, 0.1001, 0.100, "cell_rise")])
    (line,) = cornermethods.problems_of([past])
    print(line)
    assert line.startswith("written table of inv_1 A to Y combinational at ss")
    assert "+5.010 ps, 1.002 of the 5.000 ps bound" in line


def test_constraint_just_past_five_picoseconds_fails():
    inside = result([figure(SETUP, 0.04499, 0.040, "rise_constraint")],
                    [figure(SETUP, 0.040, 0.040, "rise_constraint")], SETUP)
    past = result([figure(SETUP, 0.03499, 0.040, "rise_constraint")],
                  [figure(SETUP, 0.040, 0.040, "rise_constraint")], SETUP)
    assert cornermethods.problems_of([inside]) == []
    (line,) = cornermethods.problems_of([past])
    print(line)
    assert "dlxtp_1 D setup_falling to GATE at ss" in line and "-5.010 ps, 1.002 of the" in line


def test_worst_written_figure_is_named_in_both_orders():
    small = figure(INVERTER, 0.1051, 0.100, "cell_rise", 1)
    large = figure(INVERTER, 0.1090, 0.100, "cell_fall", 2)
    method = [figure(INVERTER, 0.100, 0.100, "cell_rise")]
    for order in ([small, large], [large, small]):
        (line,) = cornermethods.problems_of([result(order, method)])
        assert "cell_fall at point 2" in line and "(2 of 2 figures past it)" in line


def test_method_past_a_quarter_is_a_finding_in_both_orders():
    table = [figure(INVERTER, 0.100, 0.100, "cell_rise")]
    quarter = figure(INVERTER, 0.101249, 0.100, "cell_rise", 1)
    past = figure(INVERTER, 0.101251, 0.100, "cell_fall", 2)
    assert cornermethods.findings_of([result(table, [quarter])]) == []
    for order in ([quarter, past], [past, quarter]):
        entry = result(table, order)
        (line,) = cornermethods.findings_of([entry])
        print(line)
        assert "inv_1 A to Y combinational at ss" in line and "cell_fall at point 2" in line
        assert cornermethods.problems_of([entry]) == []


def test_failed_point_or_missing_figures_fail():
    table = [figure(INVERTER, 0.100, 0.100, "cell_rise")]
    failed = result(table, table, reference_failed={3: "no straddle"})
    (line,) = cornermethods.problems_of([failed])
    assert line.startswith(f"{reference.REFERENCE.name} failed at {INVERTER.key} at ss "
                           "point 3: no straddle")
    failed = result(table, table, method_failed={4: "bracket"})
    assert f"{methods.CHOSEN.name} failed" in cornermethods.problems_of([failed])[0]
    (line,) = cornermethods.problems_of([result([], table)])
    assert "no figure to judge" in line


# Plan of one corner

def corner_root(tmp_path, corner_name="ss"):
    """A checkout holding the committed files and points of one corner."""
    for path in liberty.committed_files(ROOT / "lib", corner_name):
        target = tmp_path / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    target = points.points_file(corner_name, tmp_path)
    target.parent.mkdir(parents=True)
    shutil.copy(points.points_file(corner_name), target)
    return tmp_path


def test_plan_covers_every_committed_class(tmp_path):
    root = corner_root(tmp_path)

    # Take one cell's file and points away
    name = "sky130_fd_sc_hd__sedfxtp_1"
    liberty.committed_file(root / "lib", "ss", name).unlink()
    path = points.points_file("ss", root)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(name + ",")))

    plan = cornermethods.prepare("ss", root)
    classes = compare.classes_of(plan.point_list)
    grids = points.committed_grids(tmp_path, "ss")
    print(f"{len(plan.point_list)} points, {len(plan.jobs)} jobs, absent {plan.absent}")
    assert len(classes) == len(grids) and len(plan.point_list) == 12 * len(grids)
    assert {row.name for job in plan.jobs for row in job.rows} == \
        {methods.CHOSEN.name, reference.REFERENCE.name}
    assert plan.placement["sky130_fd_sc_hd__dlxtp_1"] == "left out"
    assert plan.absent == ["sedfxtp_1 (9 classes, no ss file)"]


def test_plan_names_the_tables_that_a_committed_file_leaves_out(tmp_path):
    plan = cornermethods.prepare("ff", corner_root(tmp_path, "ff"))
    print(plan.absent)
    assert plan.placement["sky130_fd_sc_hd__sdfxtp_1"] == "released"
    assert plan.absent == ["sdfxtp_1 D setup_rising to CLK (left out of the ff file)",
                           "sdfxtp_1 SCD setup_rising to CLK (left out of the ff file)",
                           "sdfxtp_1 SCE setup_rising to CLK (left out of the ff file)"]


def test_plan_fails_on_missing_or_garbled_points(tmp_path):
    root = corner_root(tmp_path)
    path = points.points_file("ss", root)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(points.PointError, match="11 points, at least 12 needed"):
        cornermethods.prepare("ss", root)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace(",0.", ",0.x", 1)]) + "\n")
    with pytest.raises(points.PointError, match="is not a number"):
        cornermethods.prepare("ss", root)
    path.unlink()
    with pytest.raises(points.PointError, match="cannot read"):
        cornermethods.prepare("ss", root)


def test_whole_run_writes_and_replaces_its_section(tmp_path, monkeypatch, capsys):
    root = corner_root(tmp_path)
    report = tmp_path / "methods.md"
    report.write_text(BEFORE + AFTER)

    # Stand in for ngspice: the reference equals the written table, the method is 1 % off
    def run_plans(plans, folder, workers):
        for plan in plans:
            for job in plan.jobs:
                offset = 1.0 if job.rows[0] is reference.REFERENCE else 1.01
                for point in job.points:
                    guesses = plan.guesses[(job.arc_class.key, point.number)]
                    job.results.setdefault(job.rows[0].name, {})[point.number] = {
                        name: value * offset for name, value in guesses.items()}
                job.transients, job.cpu_s = 2 * len(job.points), 0.5 * len(job.points)
                if job.rows[0] is reference.REFERENCE and job.arc_class.kind != "delay":
                    first = job.points[0].number
                    job.extra["sweeps"] = {first: {"rise_constraint": [
                        {"stored": None, "placed": "interpolated"},
                        {"stored": 1, "placed": "cliff, halved 5 times to 0.0313 ps"}]}}
    monkeypatch.setattr(cornermethods, "run_plans", run_plans)

    for run in ("first", "second"):
        status = cornermethods.main(["ss"], report, f"make corner-methods ({run})", 2,
                                    "build/corner-methods", root)
        printed = capsys.readouterr().out
        print(printed)
        assert status == 0 and printed.endswith("corner-methods: PASS\n")
    text = report.read_text()
    assert text.startswith(BEFORE + AFTER)
    assert text.count(methodsreport.BEGIN) == 1 and "(second)" in text and "(first)" not in text
    assert "| inv_1 A to Y combinational | released | 12 | 0 | +0.000 (" in text
    assert "| dlxtp_1 D setup_falling to GATE | left out | 12 | 0 |" in text
    assert "| ss | dlxtp_1 D setup_falling to GATE | 1 | rise_constraint | cliff, halved 5 " \
        "times to 0.0313 ps |" in text


def test_halved_lists_only_points_placed_by_halving():
    job = compare.Job(compare.arc_classes()[0], (reference.REFERENCE,), [])
    job.extra["sweeps"] = {
        7: {"rise_constraint": [{"placed": "interpolated"}],
            "fall_constraint": [{"placed": "halved once, then interpolated"}]},
        2: {"rise_constraint": [{"placed": "cliff, halved 5 times to 0.0313 ps"},
                                {"runs": 4}]}}
    plan = cornermethods.CornerPlan("ff", [], {}, {}, {}, {}, [job])
    key = job.arc_class.key
    assert cornermethods.halved(plan) == [
        (key, 2, "rise_constraint", "cliff, halved 5 times to 0.0313 ps"),
        (key, 7, "fall_constraint", "halved once, then interpolated")]
    assert cornermethods.sweeps(plan) == {key: job.extra["sweeps"]}


def test_sweeps_of_two_jobs_of_one_class_are_both_kept():
    # A class's twelve points run as two jobs of six; neither may hide the other
    arc_class = compare.arc_classes()[0]
    first = compare.Job(arc_class, (reference.REFERENCE,), [])
    second = compare.Job(arc_class, (reference.REFERENCE,), [])
    first.extra["sweeps"] = {6: {"fall_constraint": [{"placed": "interpolated"}]}}
    second.extra["sweeps"] = {9: {"rise_constraint": [{"placed": "interpolated"}]}}
    for jobs in ([first, second], [second, first]):
        plan = cornermethods.CornerPlan("ff", [], {}, {}, {}, {}, jobs)
        assert sorted(cornermethods.sweeps(plan)[arc_class.key]) == [6, 9]

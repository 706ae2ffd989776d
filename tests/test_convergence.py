# Reference convergence tests at ss and ff

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from amber_gate import compare, convergence, liberty, methodsreport, points, reference

ROOT = Path(__file__).resolve().parent.parent
INVERTER = next(arc_class for arc_class in compare.arc_classes()
                if arc_class.key == "inv_1 A to Y combinational")
HOLD = next(arc_class for arc_class in compare.arc_classes()
            if arc_class.key == "dlxtp_1 D hold_falling to GATE")
HOLD_ROW = "miss:convergence/sky130_fd_sc_hd__dlxtp_1/ss/GATE_D_hold_falling"


def corner_root(tmp_path, corner_name="ss"):
    """A checkout holding the committed files, points and extra points of one corner."""
    for path in liberty.committed_files(ROOT / "lib", corner_name):
        target = tmp_path / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    for source in (points.points_file(corner_name), convergence.extra_file(corner_name)):
        target = tmp_path / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return tmp_path


# Points

def test_picks_three_points_a_class_and_numbers_the_extra_ones_after():
    point_list = compare.numbered(points.read(points.points_file("ss")))
    extra = points.read(convergence.extra_file("ss"))
    found = convergence.picked(point_list, extra)
    by_class = {}
    for point in found:
        by_class.setdefault(compare.class_of(point).key, []).append(point.number)
    assert all(numbers[:3] == list(convergence.PICKS) for numbers in by_class.values())
    assert by_class["dlxtp_1 D hold_falling to GATE"] == [1, 6, 12, 13]
    assert by_class["dlxtp_1 D setup_falling to GATE"] == [1, 6, 12, 13]
    assert sum(len(numbers) for numbers in by_class.values()) == 3 * len(by_class) + 2
    (hold,) = [point for point in found if point.number == 13 and point.timing_type ==
               "hold_falling"]
    assert (hold.x, hold.y) == (0.42958, 0.64633)


def test_class_short_of_a_pick_fails():
    point_list = compare.numbered(points.read(points.points_file("ff")))
    short = [point for point in point_list if not (point.number == 12 and
                                                   point.timing_type == "hold_falling")]
    with pytest.raises(convergence.ConvergenceError, match=r"lacks comparison point\(s\) \[12\]"):
        convergence.picked(short, [])


def test_extra_point_of_an_unknown_class_fails():
    point_list = [point for point in compare.numbered(points.read(points.points_file("ss")))
                  if point.cell != "sky130_fd_sc_hd__dlxtp_1"]
    extra = points.read(convergence.extra_file("ss"))
    with pytest.raises(convergence.ConvergenceError, match="without comparison points"):
        convergence.picked(point_list, extra)


def test_plan_runs_both_steps_at_every_point_and_leaves_out_absent_tables(tmp_path):
    plan = convergence.prepare("ff", corner_root(tmp_path, "ff"))
    keys = {compare.class_of(point).key for point in plan.point_list}
    assert "sdfxtp_1 D setup_rising to CLK" not in keys
    assert len(plan.jobs) == 2 * len(plan.point_list) == 2 * 3 * len(keys)
    assert {job.rows[0].name for job in plan.jobs} == {reference.REFERENCE.name,
                                                      reference.HALVED.name}


def test_plan_fails_without_its_extra_points_file(tmp_path):
    root = corner_root(tmp_path)
    convergence.extra_file("ss", root).unlink()
    with pytest.raises(points.PointError, match="cannot read"):
        convergence.prepare("ss", root)


def test_plan_fails_on_a_garbled_extra_point(tmp_path):
    root = corner_root(tmp_path)
    path = convergence.extra_file("ss", root)
    path.write_text(path.read_text().replace("0.42958", "0.4x958"))
    with pytest.raises(points.PointError, match="is not a number"):
        convergence.prepare("ss", root)
    path.write_text(path.read_text().replace("0.4x958", "9.5"))
    with pytest.raises(convergence.ConvergenceError, match=r"\(9.5, 0.64633\) lies outside"):
        convergence.prepare("ss", root)


# Verdicts

def verdict(arc_class, pairs, failed=None, corner="ss"):
    """A class verdict from (reference, halved) pairs (ns) of one figure each."""
    rows = []
    for number, (fine, halved) in enumerate(pairs, 1):
        if arc_class.kind == "delay":
            ok, bound = reference.delay_converged(fine, halved)
        else:
            bound = reference.CONSTRAINT_NS
            ok = abs(fine - halved) <= bound
        rows.append({"class": arc_class.key, "point": f"{number}", "figure": "cell_rise",
                     "reference": fine, "halved": halved, "bound": bound, "ok": bool(ok),
                     "number": number})
    return convergence.ClassVerdict(corner, arc_class, rows, failed or {})


def test_constraint_just_past_a_tenth_of_a_picosecond_does_not_converge():
    assert verdict(HOLD, [(-0.250, -0.250 + 0.000099)]).converged
    late = verdict(HOLD, [(-0.250, -0.250 + 0.000101)])
    assert not late.converged
    (line,) = [text for _, text in convergence.problem_lines([late])]
    print(line)
    assert line.startswith("reference not converged at dlxtp_1 D hold_falling to GATE at ss")
    assert "+0.101 ps against 0.100 ps" in line


def test_delay_just_past_its_share_does_not_converge():
    # 0.1 % of 500 ps is 0.5 ps
    assert verdict(INVERTER, [(0.5, 0.50049)]).converged
    assert not verdict(INVERTER, [(0.5, 0.50051)]).converged
    # 0.05 ps floor below 50 ps
    assert verdict(INVERTER, [(0.02, 0.020049)]).converged
    assert not verdict(INVERTER, [(0.02, 0.020051)]).converged


def test_worst_row_is_the_largest_share_in_both_orders():
    small, large = (-0.25, -0.24996), (-0.11, -0.11008)
    for pairs, number in (([small, large], 2), ([large, small], 1)):
        worst = verdict(HOLD, pairs).worst()
        assert worst["number"] == number and worst["reference"] == -0.11


def test_failed_point_or_no_rows_does_not_converge():
    assert not verdict(HOLD, [(-0.25, -0.25)], {("reference", 3): "no straddle"}).converged
    assert not verdict(HOLD, []).converged
    assert verdict(HOLD, []).worst() is None


def test_unlisted_miss_fails_and_a_listed_one_does_not():
    missed = verdict(HOLD, [(-0.25, -0.2495)])
    assert missed.row_key == HOLD_ROW
    (line,) = convergence.listed([], [missed])
    assert "did not converge and has no pending row" in line
    assert convergence.listed([(HOLD_ROW, "not converged")], [missed]) == []


def test_row_of_a_converged_class_or_of_no_class_fails():
    good = verdict(HOLD, [(-0.25, -0.25)])
    (line,) = convergence.listed([(HOLD_ROW, "not converged")], [good])
    assert "its class converged" in line
    other = "miss:convergence/sky130_fd_sc_hd__dlxtp_1/ss/GATE_D_hold_nokit"
    (line,) = convergence.listed([(other, "a row")], [good])
    assert "names no class that was run" in line

    # A row of a corner that was not run is left alone
    ff_row = HOLD_ROW.replace("/ss/", "/ff/")
    assert convergence.listed([(ff_row, "a row")], [good]) == []


# Whole run with a stand-in for ngspice

def stand_in(shift_ns):
    def run_plans(plans, folder, workers):
        for plan in plans:
            for job in plan.jobs:
                moved = shift_ns if job.rows[0] is reference.HALVED else 0.0
                for point in job.points:
                    guesses = plan.guesses[(job.arc_class.key, point.number)]
                    job.results.setdefault(job.rows[0].name, {})[point.number] = {
                        name: value + (moved if job.arc_class.kind != "delay" else 0.0)
                        for name, value in guesses.items()}
                job.transients, job.cpu_s = 2, 1.0
    return run_plans


@pytest.mark.parametrize("shift_ns, status, rows", [(0.00005, 0, ""), (0.0002, 1, ""),
                                                     (0.0002, 0, "listed")])
def test_whole_run_writes_its_section(tmp_path, monkeypatch, capsys, shift_ns, status, rows):
    root = corner_root(tmp_path)
    report = tmp_path / "methods.md"
    report.write_text("# Measurement methods\n\n" + methodsreport.BEGIN + "\nkept\n"
                      + methodsreport.END + "\n")
    pending_path = tmp_path / "pending"
    constraint_rows = sorted({convergence.ClassVerdict("ss", arc_class, [], {}).row_key
                              for arc_class in compare.arc_classes()
                              if arc_class.kind == "constraint"
                              and arc_class.cell.name in {p.name.removesuffix(".lib") for p in
                                                          liberty.committed_files(root / "lib",
                                                                                  "ss")}})
    pending_path.write_text("".join(f"{key}  not converged\n" for key in constraint_rows)
                            if rows else "miss:*  a test case\n")
    monkeypatch.setattr(convergence.cornermethods, "run_plans", stand_in(shift_ns))
    found = convergence.main(["ss"], report, "make convergence", 2, "build/convergence", root,
                             pending_path)
    printed = capsys.readouterr().out
    print(printed[-2000:])
    assert found == status
    text = report.read_text()
    assert "kept" in text and text.count(methodsreport.begin(methodsreport.CONVERGENCE)) == 1
    assert "| ss | dlxtp_1 D hold_falling to GATE | 0.4296, 0.6463 | rise_constraint |" in text
    if shift_ns < reference.CONSTRAINT_NS:
        assert "| inv_1 A to Y combinational | 3 | 12 | +0.000" in text
        assert "Every class run has converged at ss." in text
    elif rows:
        assert "not converged, listed" in text and printed.endswith("convergence: PASS\n")
    else:
        assert "| FAIL |" in text and printed.endswith("convergence: FAIL\n")


# Report sections

def named(name, word):
    return "\n".join([methodsreport.begin(name), word, methodsreport.end(name)])


def test_tt_rewrite_carries_every_named_section_and_replaces_one(tmp_path):
    report = tmp_path / "methods.md"
    report.write_text("# Old\n\n" + named(methodsreport.CORNER, "corner") + "\n\n"
                      + named(methodsreport.SCAN, "scan") + "\n")
    methodsreport.write_section(report, named(methodsreport.CONVERGENCE, "halved"),
                                methodsreport.CONVERGENCE)
    methodsreport.write_section(report, named(methodsreport.SCAN, "scan again"),
                                methodsreport.SCAN)
    text = methodsreport.carried(report, "# New\n")
    print(text)
    assert text.startswith("# New\n")
    for word in ("corner", "halved", "scan again"):
        assert f"\n{word}\n" in text
    assert "\nscan\n" not in text and "# Old" not in text


def test_garbled_markers_of_one_section_fail(tmp_path):
    report = tmp_path / "methods.md"
    report.write_text("# Old\n" + methodsreport.begin(methodsreport.SCAN) + "\n")
    with pytest.raises(methodsreport.SectionError, match="boundary scan section"):
        methodsreport.write_section(report, named(methodsreport.SCAN, "x"), methodsreport.SCAN)
    with pytest.raises(methodsreport.SectionError, match="boundary scan section"):
        methodsreport.carried(report, "# New\n")

# Latch borrowing comparison tests

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from amber_gate import borrow
from amber_gate.methods import MeasureFailure

CASES = Path(__file__).parent / "cases" / "borrow"
DLXTP = borrow.latch_row("dlxtp_1")
DLXTN = borrow.latch_row("dlxtn_2")


def made_up(name):
    return (CASES / name).read_text()


def parsed(name, latch=DLXTP):
    return borrow.parse_report(made_up(name), latch, name)


def captured(arrival):
    return borrow.Simulated(arrival, "captured", 1.0)


def without(text, section, line):
    """Report text with one line of one section taken out."""
    head, rest = text.split(f"borrow: {section}\n")
    body, tail = rest.split("\nborrow: ", 1)
    lines = body.splitlines()
    assert line in lines
    lines.remove(line)
    return f"{head}borrow: {section}\n" + "\n".join(lines) + "\nborrow: " + tail


# Report parsing

def test_inside_report_gives_the_borrowed_q_arrival():
    sta = parsed("inside.log")
    print(f"Q {sta.arrival} ns, borrowed {sta.borrow} ns through {sta.through}")
    assert sta.arrival == pytest.approx(1.1)
    assert sta.borrow == pytest.approx(0.8)
    assert sta.d_arrival == pytest.approx(0.8)
    assert sta.setup == pytest.approx(0.12)
    assert sta.max_borrow == pytest.approx(1.88)
    assert sta.through == "D"
    assert not sta.violated


def test_before_report_launches_q_from_the_enable():
    sta = parsed("before.log")
    assert (sta.arrival, sta.borrow, sta.through) == (pytest.approx(0.22), 0.0, "enable")


def test_negative_latch_takes_the_arrival_line_not_the_time_column():
    sta = parsed("inside_negative.log", DLXTN)
    print(f"Q {sta.arrival} ns, borrowed {sta.borrow} ns")
    assert sta.arrival == pytest.approx(0.85)
    assert sta.borrow == pytest.approx(0.5)


def test_report_from_the_other_opening_edge_fails():
    with pytest.raises(borrow.BorrowError, match="not enable fall"):
        parsed("inside.log", DLXTN)
    with pytest.raises(borrow.BorrowError, match="not enable rise"):
        parsed("inside_negative.log", DLXTP)


def test_missing_q_arrival_line_fails():
    text = without(made_up("inside.log"), "Q path", "              1.10000   data arrival time")
    with pytest.raises(borrow.BorrowError, match="1 'data arrival time' lines"):
        borrow.parse_report(text, DLXTP)


def test_missing_borrow_lines_fail():
    text = without(made_up("inside.log"), "Q path",
                   "   0.80000    0.80000   time given to startpoint")
    with pytest.raises(borrow.BorrowError, match="neither at the enable nor at D"):
        borrow.parse_report(text, DLXTP)
    text = without(made_up("inside.log"), "D check",
                   "actual time borrow                      0.80000")
    with pytest.raises(borrow.BorrowError, match="no 'actual time borrow' line"):
        borrow.parse_report(text, DLXTP)
    text = without(made_up("inside.log"), "D check",
                   "   0.80000    0.80000   time borrowed from endpoint")
    with pytest.raises(borrow.BorrowError, match="time borrowed from endpoint"):
        borrow.parse_report(text, DLXTP)


def test_garbled_number_fails():
    text = made_up("inside.log").replace("1.10000 ^ latch/Q", "1.1O000 ^ latch/Q")
    with pytest.raises(borrow.BorrowError, match="unparsed line"):
        borrow.parse_report(text, DLXTP)


def test_unknown_line_fails():
    text = made_up("inside.log").replace("Time Borrowing Information\n",
                                         "Time Borrowing Information\n"
                                         "user max time borrow                    1.00000\n")
    with pytest.raises(borrow.BorrowError, match="unparsed line"):
        borrow.parse_report(text, DLXTP)
    text = "Warning: no clocks found.\n" + made_up("inside.log")
    with pytest.raises(borrow.BorrowError, match="outside the reports"):
        borrow.parse_report(text, DLXTP)


def test_truncated_report_fails():
    text = made_up("inside.log").split("borrow: Q path")[0]
    with pytest.raises(borrow.BorrowError, match="'borrow: Q path' lines"):
        borrow.parse_report(text, DLXTP)
    with pytest.raises(borrow.BorrowError):
        borrow.parse_report("", DLXTP)


def test_summary_that_disagrees_with_the_path_fails():
    text = made_up("inside.log").replace("             -1.10000   data arrival time",
                                         "             -1.20000   data arrival time")
    with pytest.raises(borrow.BorrowError, match="does not repeat"):
        borrow.parse_report(text, DLXTP)


# Comparison at one point

INSIDE = borrow.Point("rise", 0.8, "inside")


@pytest.mark.parametrize("share", [1.11, 0.89])
def test_sta_arrival_11_percent_off_fails(share):
    sta = parsed("inside.log")
    result = borrow.compare(INSIDE, captured(sta.arrival / share), sta, 0.12)
    print(f"error {100 * result.error:+.2f} %: {result.problems}")
    assert result.verdict == "FAIL"
    assert abs(result.error) > borrow.BOUND
    assert len(result.problems) == 1 and "% off" in result.problems[0]


@pytest.mark.parametrize("share", [1.09, 0.91])
def test_sta_arrival_9_percent_off_passes(share):
    sta = parsed("inside.log")
    result = borrow.compare(INSIDE, captured(sta.arrival / share), sta, 0.12)
    print(f"error {100 * result.error:+.2f} %")
    assert result.verdict == "pass", result.problems


def test_error_is_a_share_of_the_simulated_arrival():
    assert borrow.relative_error(1.1, 1.0) == pytest.approx(0.1)
    assert borrow.relative_error(0.9, 1.0) == pytest.approx(-0.1)
    for simulated in (None, 0.0, -0.2):
        with pytest.raises(borrow.BorrowError, match="not a positive time"):
            borrow.relative_error(1.0, simulated)


def test_inside_point_the_latch_did_not_capture_fails():
    sta = parsed("inside.log")
    result = borrow.compare(INSIDE, borrow.Simulated(None, "lost", 0.0), sta, 0.12)
    assert any("did not capture" in problem for problem in result.problems)


def test_past_the_limit_needs_a_violation():
    past = borrow.Point("rise", 1.95, "past")
    result = borrow.compare(past, borrow.Simulated(None, "lost", 0.0), parsed("past.log"), 0.12)
    assert result.verdict == "pass", result.problems

    # The same arrival reported without a violation
    sta = parsed("past.log")
    sta.violated, sta.slack = False, 0.0
    result = borrow.compare(past, borrow.Simulated(None, "lost", 0.0), sta, 0.12)
    print(result.problems)
    assert result.problems == ["STA reports no violation past the setup limit (slack 0.0 ns)"]


def test_violation_inside_the_phase_fails():
    sta = parsed("past.log")
    point = borrow.Point("rise", 1.95, "inside")
    result = borrow.compare(point, captured(2.2), sta, 0.12)
    assert any("reports a violation" in problem for problem in result.problems)


def test_borrow_other_than_the_arrival_fails():
    sta = parsed("inside.log")
    sta.borrow = 0.7
    result = borrow.compare(INSIDE, captured(1.1), sta, 0.12)
    assert result.problems == ["STA borrows 0.7 ns, not 0.8 ns"]


def test_setup_other_than_the_written_one_fails():
    sta = parsed("inside.log")
    result = borrow.compare(INSIDE, captured(1.1), sta, 0.1201)
    print(result.problems)
    assert len(result.problems) == 2
    assert borrow.compare(INSIDE, captured(1.1), sta, 0.12002).verdict == "pass"


def test_d_placed_elsewhere_fails():
    result = borrow.compare(borrow.Point("rise", 0.9, "inside"), captured(1.1),
                            parsed("inside.log"), 0.12)
    assert any("places D at" in problem for problem in result.problems)


# Worst error

def result_with(error, phase="inside"):
    return borrow.Result(borrow.Point("rise", 0.5, phase), captured(1.0), None, error, [])


def test_worst_error_in_both_orders():
    small, large = result_with(0.02), result_with(-0.05)
    assert borrow.worst([small, large]) is large
    assert borrow.worst([large, small]) is large


def test_worst_error_leaves_out_points_past_the_limit():
    inside, past = result_with(0.03), result_with(0.5, "past")
    assert borrow.worst([inside, past]) is inside
    assert borrow.worst([past, inside]) is inside
    with pytest.raises(borrow.BorrowError):
        borrow.worst([past])


# Points and stimulus

def test_plan_places_points_in_every_phase():
    setups = {"rise": 0.13, "fall": 0.035}
    points = borrow.plan(setups)
    for direction, setup in setups.items():
        limit = borrow.PHASE_NS - setup
        mine = [point for point in points if point.direction == direction]
        phases = [point.phase for point in mine]
        print(direction, [point.arrival for point in mine])
        assert len(mine) >= 7
        assert phases.count("before") >= 2 and phases.count("inside") >= 3
        assert phases.count("past") >= 2
        for point in mine:
            if point.phase == "before":
                assert point.arrival < 0
            elif point.phase == "inside":
                assert 0 < point.arrival < limit
            else:
                assert limit < point.arrival <= borrow.PHASE_NS


def test_plan_without_room_past_the_limit_fails():
    with pytest.raises(borrow.BorrowError, match="no point lies past"):
        borrow.plan({"rise": 0.1, "fall": -0.01})
    with pytest.raises(borrow.BorrowError, match="no room"):
        borrow.plan({"rise": 0.1, "fall": 0.9})


def latch_cell(enable, level):
    return SimpleNamespace(inputs=("D", enable), outputs=("Q",),
                           latch={"data_in": "D", "enable": enable if level else f"!{enable}"})


def test_stimulus_of_a_latch_open_while_its_enable_is_low():
    point = borrow.Point("fall", 0.75, "inside")
    run = borrow.stimulus(latch_cell("GATE_N", 0), DLXTN, point)
    start = borrow.opening_at()
    enable = [(edge.level, edge.at) for edge in run.edges if edge.pin == "GATE_N"]
    print(run.initial, enable)
    assert run.initial == {"D": 1, "GATE_N": 0}
    assert [level for level, _ in enable] == [1, 0, 1]
    assert enable[1][1] == start and enable[2][1] == start + borrow.PHASE_NS
    assert run.timed.pin == "D" and run.timed.at == start + 0.75 and run.timed.level == 0


def test_stimulus_of_a_latch_open_while_its_enable_is_high():
    run = borrow.stimulus(latch_cell("GATE", 1), DLXTP, borrow.Point("rise", -0.5, "before"))
    enable = [edge.level for edge in run.edges if edge.pin == "GATE"]
    assert run.initial == {"D": 0, "GATE": 1} and enable == [0, 1, 0]
    assert run.timed.at == borrow.opening_at() - 0.5 > 2 * 0.5


# Simulated outcome

TIME = np.linspace(0, 4e-9, 801)


def edge_at(when, start=0.0, end=1.8):
    return start + (end - start) / (1 + np.exp(-(TIME - when) / 20e-12))


def test_clean_edge_is_captured():
    arrival, outcome, _ = borrow.judge_waveform(TIME, edge_at(2e-9), 0.9, 1.8, 0, 1e-9)
    assert outcome == "captured" and arrival == pytest.approx(2e-9, abs=1e-13)


def test_glitch_and_a_still_output_are_lost():
    glitch = edge_at(2e-9) - edge_at(2.3e-9)
    assert borrow.judge_waveform(TIME, glitch, 0.9, 1.8, 0, 1e-9)[1] == "glitch"
    still = np.zeros_like(TIME)
    assert borrow.judge_waveform(TIME, still, 0.9, 1.8, 0, 1e-9)[:2] == (None, "lost")


def test_output_stuck_between_the_rails_fails():
    with pytest.raises(MeasureFailure, match="Q ends at 0.50"):
        borrow.judge_waveform(TIME, edge_at(2e-9, end=0.9), 0.45, 1.8, 0, 1e-9)


# Inputs and tools

def test_missing_or_unreleased_liberty_fails(tmp_path):
    with pytest.raises(borrow.BorrowError, match="is missing"):
        borrow.liberty_path(DLXTN, tmp_path)
    unreleased = tmp_path / "unreleased" / "tt" / f"{DLXTN.cell}.lib"
    unreleased.parent.mkdir(parents=True)
    unreleased.write_text("library (x) { }\n")
    with pytest.raises(borrow.BorrowError, match="left out"):
        borrow.liberty_path(DLXTN, tmp_path)


def test_load_outside_the_written_tables_fails(monkeypatch):
    path = borrow.liberty_path(DLXTP)
    setups = borrow.setup_limits(DLXTP, path)
    print(f"written setup {setups}")
    assert set(setups) == {"rise", "fall"}
    monkeypatch.setattr(borrow, "LOAD_PF", 1.0)
    with pytest.raises(borrow.BorrowError, match="outside"):
        borrow.setup_limits(DLXTP, path)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(borrow.shutil, "which", lambda name: None)
    with pytest.raises(borrow.BorrowError, match="not on PATH"):
        borrow.run_sta("puts hello\n", tmp_path)


def test_sta_exit_status_fails(tmp_path):
    with pytest.raises(borrow.BorrowError, match="exited with 1"):
        borrow.run_sta("report_checks -no_such_flag\n", tmp_path)


def test_cell_missing_from_the_table_fails(monkeypatch):
    monkeypatch.setattr(borrow.cells, "CELLS", {})
    with pytest.raises(borrow.BorrowError, match="not in the cell table"):
        borrow.cell_of(DLXTP)


def test_unknown_latch_fails():
    with pytest.raises(borrow.BorrowError, match="not in the borrowing table"):
        borrow.latch_row("dlxtp_4")


# Report

RUN = {"command": "python -m amber_gate borrow", "commit": "abc1234", "date": "today",
       "cpu": "a CPU", "ngspice": "ngspice-45", "sta": "OpenSTA 3.1.0"}


def test_report_names_a_latch_that_was_not_run():
    missing = borrow.CellStudy(DLXTN, failure="lib/tt/sky130_fd_sc_hd__dlxtn_2.lib is missing")
    text = borrow.report(RUN, [missing])
    print(text.splitlines()[2])
    assert "generated by `python -m amber_gate borrow`" in text.splitlines()[2]
    assert "Result: FAIL" in text
    assert "Not run, so the study fails for this cell: lib/tt/" in text
    assert missing.problems == ["dlxtn_2: lib/tt/sky130_fd_sc_hd__dlxtn_2.lib is missing"]


def test_latch_with_no_points_is_a_miss():
    assert borrow.CellStudy(DLXTP).problems == ["dlxtp_1: no point was run"]

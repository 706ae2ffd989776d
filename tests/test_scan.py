# Boundary scan tests

import pytest

from amber_gate import methods, scan
from amber_gate.constraints import DEGRADE

ROOT = scan.spice.ROOT
HEADER = ",".join(scan.COLUMNS)
ROW = "ss,sky130_fd_sc_hd__dlxtp_1,GATE,D,hold_falling,rise,0.42958,0.64633,4.9"


def steps(figures, start=-0.001, step=0.00025):
    return [(start + number * step, figure) for number, figure in enumerate(figures)]


# Placement

def test_straddle_takes_the_last_failing_and_first_passing_offset():
    found = steps([0.9, 0.9, 0.03, -0.05, -0.06])
    failing, passing = scan.straddle(found)
    assert failing == found[2] and passing == found[3]
    assert scan.boundary(found) == pytest.approx(found[2][0] + 0.00025 * 0.03 / 0.08)


def test_failing_end_without_figure_places_at_the_passing_offset():
    found = steps([None, None, -0.01, -0.02])
    assert scan.boundary(found) == found[2][0]


@pytest.mark.parametrize("figures, message", [
    ([0.1, -0.1, 0.1, -0.1], "turns 3 times"),
    ([-0.1, 0.1, -0.1], "from pass to pass"),
    ([0.1, 0.2, 0.3], "from fail to fail"),
    ([-0.2, -0.1, 0.1], "from pass to fail"),
    ([0.1], "two offsets at least"),
])
def test_scan_that_does_not_turn_once_fails(figures, message):
    with pytest.raises(scan.ScanError, match=message):
        scan.straddle(steps(figures))


def test_offsets_out_of_order_fail():
    found = steps([0.1, -0.1, -0.2])
    with pytest.raises(scan.ScanError, match="do not increase"):
        scan.straddle([found[1], found[0], found[2]])


def test_coarse_range_gives_least_and_greatest_in_either_order():
    # A kinked figure places each phase of every second offset at another offset
    figures = [0.4, 0.3, 0.2, 0.05, -0.3, -0.35, -0.4, -0.45]
    found = steps(figures)
    low, high = scan.coarse_range(found, 2)
    even = scan.boundary(found[0::2])
    odd = scan.boundary(found[1::2])
    assert low == min(even, odd) and high == max(even, odd) and low < high
    flipped = steps([0.4, 0.3, 0.2, -0.25, -0.3, -0.35, -0.4, -0.45])
    low, high = scan.coarse_range(flipped, 2)
    assert low == min(scan.boundary(flipped[0::2]), scan.boundary(flipped[1::2]))
    assert high == max(scan.boundary(flipped[0::2]), scan.boundary(flipped[1::2]))


def test_coarse_range_without_any_straddling_phase_fails():
    with pytest.raises(scan.ScanError, match="no phase"):
        scan.coarse_range(steps([0.1, 0.1, 0.1, -0.1]), 8)


def test_margin_shift_of_each_rule():
    assert scan.margin_shift("hold_still", 0.2, None) == pytest.approx(methods.RAIL_MARGIN - 0.2)
    assert scan.margin_shift("pushout", 0.05, 0.3) == pytest.approx((DEGRADE - 0.05) * 0.3)
    with pytest.raises(scan.ScanError, match="relaxed"):
        scan.margin_shift("pushout", 0.05, None)
    with pytest.raises(scan.ScanError, match="no margin shift"):
        scan.margin_shift("pulse", 0.05, 0.3)


def test_wider_rail_margin_moves_a_hold_boundary_earlier():
    found = steps([0.3, 0.2, 0.05, -0.05, -0.08])
    moved = scan.boundary(scan.shifted(found, scan.margin_shift("hold_still", 0.2, None)))
    assert moved < scan.boundary(found)


def result_with(reference_ns, figures=(0.1, -0.1), start=-0.00025):
    case = scan.read_cases_text(f"{HEADER}\n{ROW}\n")[0]
    return scan.Result(case, "hold_still", reference_ns, reference_ns, None,
                       steps(list(figures), start), 0.0005)


def test_reference_just_inside_and_just_past_the_straddle():
    inside = result_with(-0.00025)
    assert inside.holds_reference()
    assert result_with(0.0).holds_reference()
    assert not result_with(-0.00025 - 1e-6).holds_reference()
    assert not result_with(1e-6).holds_reference()


# Case file

def write(tmp_path, text):
    path = tmp_path / "cases.csv"
    path.write_text(text)
    return path


def test_committed_cases_read():
    found = scan.read_cases(ROOT / scan.CASES)
    assert [case.timing_type for case in found] == ["hold_falling", "setup_falling"]
    assert {case.corner for case in found} == {"ss"}


@pytest.mark.parametrize("text, message", [
    ("# comment only\n", "header must be exactly"),
    ("corner,cell\nss,x\n", "header must be exactly"),
    (f"{HEADER}\n", "no case"),
    (f"{HEADER}\n{ROW},9\n", "10 fields"),
    (f"{HEADER}\n{ROW.replace(',4.9', ',far')}\n", "reported gap 'far' is not a number"),
    (f"{HEADER}\n{ROW.replace(',4.9', ',0')}\n", "reported gap must be positive"),
    (f"{HEADER}\n{ROW.replace('0.42958', 'wide')}\n", "are not numbers"),
    (f"{HEADER}\n{ROW.replace('0.42958', '-0.4')}\n", "positive and finite"),
    (f"{HEADER}\n{ROW.replace('0.42958', 'nan')}\n", "positive and finite"),
    (f"{HEADER}\n{ROW.replace(',rise,', ',up,')}\n", "rise or fall"),
    (f"{HEADER}\n{ROW.replace('ss,', 'zz,', 1)}\n", "unknown corner 'zz'"),
    (f"{HEADER}\n{ROW.replace('dlxtp_1', 'nokit_1')}\n", "not in the cell table"),
    (f"{HEADER}\n{ROW.replace('hold_falling', 'hold_rising')}\n", "has no arc"),
    (f"{HEADER}\n{ROW.replace('GATE,D,hold_falling', 'D,Q,combinational')}\n",
     "not a constraint arc"),
])
def test_garbled_case_files_fail(tmp_path, text, message):
    with pytest.raises(scan.ScanError, match=message):
        scan.read_cases(write(tmp_path, text))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(scan.ScanError, match="cannot read"):
        scan.read_cases(tmp_path / "none.csv")


def test_command_fails_on_a_missing_case_file(tmp_path, capsys):
    assert scan.main(tmp_path / "none.csv", out=str(tmp_path / "out")) == 1
    out = capsys.readouterr().out
    assert "cannot read" in out and out.strip().endswith("scan: FAIL")


# Other definitions

def test_shift_just_past_the_reported_gap_reaches_it_either_way():
    assert scan.Shift("a", -0.0049, -0.0049, "scan").reaches(0.0049)
    assert not scan.Shift("a", -0.004899, 0.001, "scan").reaches(0.0049)
    assert scan.Shift("a", 0.001, 0.0049, "scan").reaches(0.0049)
    assert not scan.Shift("a", None, None, "scan", "no straddle").reaches(0.0)


def test_shifts_read_the_step_the_margins_and_the_loads():
    result = result_with(-0.00025, figures=(0.9, 0.9, 0.3, 0.05, -0.05, -0.07, -0.08, -0.09,
                                            -0.1), start=-0.00125)
    result.halved_ns = result.reference_ns + 0.00001
    result.loads = {0.0: result.reference_ns - 0.002, 0.16: result.reference_ns + 0.003}
    found = {shift.label: shift for shift in scan.shifts(result)}
    print(found)
    assert found["maximum step halved, reference sweep"].low == pytest.approx(0.00001)
    assert found["output load 0 pF in place of 0.0005 pF, reference sweep"].low == \
        pytest.approx(-0.002)
    wider = found["rail margin 20% in place of 10%"]
    narrower = found["rail margin 5% in place of 10%"]
    assert wider.low < 0 < narrower.low
    text = scan.explanation(result, list(found.values()))
    assert text.startswith("No definition read here moves the boundary by the reported 4.9 ps")
    result.loads[0.16] = result.reference_ns + 0.005
    text = scan.explanation(result, scan.shifts(result))
    assert text == ("The reported gap of 4.9 ps is reached by: output load 0.16 pF in place "
                    "of 0.0005 pF, reference sweep.")

# Clock-gate cell table and pass-rule tests

import itertools

import numpy as np
import pytest

from amber_gate import cells, constraints, crossing, logic, methods
from amber_gate.constraints import Point

# Clock rises at 1 ns (ramp from 0.95 ns), falls from 2.5 ns; relaxed GCLK delay 120 ps
EDGE_AT, START_AT, FALL_AT, RELAXED = 1.0, 0.95, 2.5, 0.12
RAIL = methods.RAIL_MARGIN
MIDDLE = 0.5
TIME = np.linspace(0.0, 4.0, 4001)


def find(time, shares, level, start):
    return crossing.linear(time, shares, level, "rise", start)


def pulse(delay, peak=1.0, lowest=None, end=0.0, drop_at=None):
    """GCLK share of VDD: a 100 ps ramp whose middle is delay after the clock edge, up to
    peak, down to lowest at 2 ns, and back to end after the clock falls (or at drop_at)."""
    middle = EDGE_AT + delay
    shares = np.interp(TIME, [0.0, middle - 0.05, middle + 0.05, 4.0], [0.0, 0.0, 1.0, 1.0])
    shares = np.minimum(shares, peak)
    if lowest is not None:
        shares = np.where(np.abs(TIME - 2.0) < 0.05, np.minimum(shares, lowest), shares)
    falls = FALL_AT + 0.05 if drop_at is None else drop_at
    return np.where(TIME > falls + 0.1, end, np.where(TIME > falls, shares * 0.5, shares))


WAVEFORMS = {
    "whole": pulse(0.11),
    "runt": pulse(0.11, peak=0.6, drop_at=1.3),
    "absent": np.full(TIME.size, 0.02),
    "late": pulse(0.20),
}

# Passing waveform of each table, as the clock-gate rule asks for it
TABLES = {
    ("GATE", "setup_rising", "rise"): "whole",
    ("GATE", "hold_rising", "fall"): "whole",
    ("GATE", "setup_rising", "fall"): "absent",
    ("GATE", "hold_rising", "rise"): "absent",
}


def judge(rule, shares):
    if rule == "pulse":
        return constraints.verdict(constraints.pulse_figure(
            TIME, shares, EDGE_AT, START_AT, FALL_AT, RELAXED, find, MIDDLE))
    if rule == "hold_still":
        return constraints.verdict(constraints.hold_still_figure(shares[TIME >= 0.5], 0))
    raise AssertionError(f"unexpected rule {rule}")


def gate_arc(cell, pin, timing_type):
    return next(arc for arc in cell.constraint_arcs()
                if arc.pin == pin and arc.timing_type == timing_type)


@pytest.mark.parametrize("cell_name", ["dlclkp_1", "sdlclkp_4"])
@pytest.mark.parametrize("table", list(TABLES))
def test_each_table_passes_only_its_expected_waveform(cell_name, table):
    cell = cells.cell(cell_name)
    pins = ("GATE", "SCE") if cell.short == "sdlclkp_4" else ("GATE",)
    for pin in pins:
        pin_name, timing_type, direction = table
        case = constraints.gate_case(cell, gate_arc(cell, pin, timing_type), direction)
        for name, shares in WAVEFORMS.items():
            verdict = judge(case.rule, shares)
            print(f"{cell.short} {pin} {timing_type} {direction} ({case.rule}): {name} "
                  f"{'passes' if verdict else 'fails'}")
            assert verdict == (name == TABLES[table]), (pin, name)


def test_pulse_rule_limits():
    # Push-out just inside and just past 10 % of the relaxed delay
    assert judge("pulse", pulse(0.131))
    assert not judge("pulse", pulse(0.133))

    # Droop while the clock is high, and the level left after the clock falls
    assert judge("pulse", pulse(0.11, lowest=0.901))
    assert not judge("pulse", pulse(0.11, lowest=0.899))
    assert judge("pulse", pulse(0.11, end=0.099))
    assert not judge("pulse", pulse(0.11, end=0.101))


def test_pulse_figure_takes_the_worst_of_its_parts():
    late = constraints.pulse_figure(TIME, pulse(0.15), EDGE_AT, START_AT, FALL_AT, RELAXED,
                                    find, MIDDLE)
    drooped = constraints.pulse_figure(TIME, pulse(0.11, lowest=0.7), EDGE_AT, START_AT,
                                       FALL_AT, RELAXED, find, MIDDLE)
    both = constraints.pulse_figure(TIME, pulse(0.15, lowest=0.7), EDGE_AT, START_AT, FALL_AT,
                                    RELAXED, find, MIDDLE)
    assert late == pytest.approx(0.15 / 0.12 - 1.1, abs=2e-3)
    assert drooped == pytest.approx(0.2, abs=1e-9)
    assert both == pytest.approx(max(late, drooped), abs=2e-3)

    # Keep the larger part in either order
    later = constraints.pulse_figure(TIME, pulse(0.20, lowest=0.85), EDGE_AT, START_AT,
                                     FALL_AT, RELAXED, find, MIDDLE)
    assert later == pytest.approx(0.20 / 0.12 - 1.1, abs=2e-3)


def test_pulse_rule_has_no_figure_without_a_rising_edge():
    assert constraints.pulse_figure(TIME, WAVEFORMS["absent"], EDGE_AT, START_AT, FALL_AT,
                                    RELAXED, find, MIDDLE) is None
    # An edge that comes only after the clock falls is no pulse either
    assert constraints.pulse_figure(TIME, pulse(1.8), EDGE_AT, START_AT, FALL_AT, RELAXED,
                                    find, MIDDLE) is None


def test_pulse_rule_rejects_garbled_input():
    broken = WAVEFORMS["whole"].copy()
    broken[100] = np.nan
    with pytest.raises(methods.MeasureFailure, match="non-finite"):
        constraints.pulse_figure(TIME, broken, EDGE_AT, START_AT, FALL_AT, RELAXED, find, MIDDLE)
    with pytest.raises(methods.MeasureFailure, match="uneven"):
        constraints.pulse_figure(TIME[:-1], WAVEFORMS["whole"], EDGE_AT, START_AT, FALL_AT,
                                 RELAXED, find, MIDDLE)
    with pytest.raises(methods.MeasureFailure, match="relaxed"):
        constraints.pulse_figure(TIME, WAVEFORMS["whole"], EDGE_AT, START_AT, FALL_AT, 0.0,
                                 find, MIDDLE)
    with pytest.raises(methods.MeasureFailure, match="does not lie between"):
        constraints.pulse_figure(TIME, WAVEFORMS["whole"], FALL_AT, START_AT, EDGE_AT, RELAXED,
                                 find, MIDDLE)


def test_gate_cases_follow_the_enable():
    cell = cells.cell("sdlclkp_4")
    found = {(arc.pin, arc.timing_type, direction): constraints.gate_case(cell, arc, direction)
             for arc in cell.constraint_arcs() for direction in ("rise", "fall")}
    for (pin, timing_type, direction), case in found.items():
        expected = "whole" if (timing_type, direction) in (("setup_rising", "rise"),
                                                          ("hold_rising", "fall")) else "absent"
        assert case.rule == ("pulse" if expected == "whole" else "hold_still")
        assert case.expected == (1 if expected == "whole" else 0)
        # The other enable input is held off, so the pin alone decides
        assert dict(case.side) == {("SCE" if pin == "GATE" else "GATE"): 0}


def test_gate_case_refuses_a_pin_that_cannot_change_the_enable():
    cell = cells.cell("sdlclkp_4")
    arc = cells.Arc("GATE", "CLK", "setup_rising", "gate_setup", side=(("SCE", 1),))
    with pytest.raises(methods.MeasureFailure, match="does not change"):
        constraints.gate_case(cell, arc, "rise")


@pytest.mark.parametrize("cell_name", ["dlclkp_1", "sdlclkp_4"])
def test_statetable_matches_the_enable_function(cell_name):
    cell = cells.cell(cell_name)
    inputs, rows = cell.clock_gate["statetable"]
    names = inputs.split()
    assert names[0] == cell.clock_gate["clock"]
    table = {}
    for row in rows:
        levels, current, following = (part.split() for part in row.split(":"))
        assert current == ["-"]
        table[tuple(levels)] = following[0]

    # Transparent while the clock is low, holding while it is high
    for levels in itertools.product((0, 1), repeat=len(names) - 1):
        state = dict(zip(names[1:], levels))
        low = tuple(["L"] + ["H" if level else "L" for level in levels])
        assert table[low] == ("H" if cell.gate_enabled(state) else "L"), low
    assert table[tuple(["H"] + ["-"] * (len(names) - 1))] == "N"
    assert len(table) == 2 ** (len(names) - 1) + 1
    assert logic.parse(cell.clock_gate["state_function"])


def test_gate_clock_runs_every_enabling_state():
    cell = cells.cell("sdlclkp_4")
    arc = cell.delay_arcs()[0]
    states = methods.delay_states(cell, arc, "rise")
    assert states == [{"GATE": 0, "SCE": 1}, {"GATE": 1, "SCE": 0}, {"GATE": 1, "SCE": 1}]
    assert methods.delay_states(cells.cell("dlclkp_1"), arc, "fall") == [{"GATE": 1}]


def test_low_latch_opens_with_its_enable_low():
    cell = cells.cell("dlxtn_2")
    assert cell.latch_enable() == ("GATE_N", 0)
    assert cells.cell("dlxtp_1").latch_enable() == ("GATE", 1)
    arc = next(arc for arc in cell.arcs if arc.recipe == "latch_enable")
    corner = methods.kit.corner("tt")
    stimulus = methods.delay_stimulus(cell, corner, arc, "rise", 0.1, 0.001)
    assert stimulus.initial["GATE_N"] == 0
    assert [(edge.pin, edge.level) for edge in stimulus.edges] == \
        [("GATE_N", 1), ("D", 1), ("GATE_N", 0)]
    point = Point(next(arc for arc in cell.arcs if arc.recipe == "latch_setup"), "rise", 0.1,
                  0.1)
    stimulus = constraints.latch_stimulus(cell, corner, point, 0.2, 0.001)
    assert stimulus.initial["GATE_N"] == 0
    assert [(edge.pin, edge.level) for edge in stimulus.edges] == [("D", 1), ("GATE_N", 1)]


def test_gate_stimulus_times_the_rising_clock_and_ends_low():
    cell = cells.cell("dlclkp_1")
    corner = methods.kit.corner("tt")
    arc = gate_arc(cell, "GATE", "hold_rising")
    point = Point(arc, "fall", 0.1, 0.1)
    case = constraints.gate_case(cell, arc, "fall")
    stimulus = constraints.gate_stimulus(cell, corner, point, case, 0.05, 0.001)
    data, timed, fall = stimulus.edges
    assert (data.pin, data.level, timed.pin, timed.level, fall.level) == \
        ("GATE", 0, "CLK", 1, 0)
    assert data.at - timed.at == pytest.approx(0.05)
    assert stimulus.timed is timed and stimulus.notes["from"] is timed
    assert timed.at < stimulus.notes["fall"] < fall.at < stimulus.stop
    assert (stimulus.initial["GATE"], stimulus.initial["CLK"], stimulus.before) == (1, 0, 0)


def test_whole_pulse_figure_is_its_margin_not_zero():
    # The rising edge passes the high margin on its way up; that must not pin the figure
    # at zero, or the reference sweep cannot place a push-out boundary
    early = constraints.pulse_figure(TIME, pulse(0.09), EDGE_AT, START_AT, FALL_AT, RELAXED,
                                     find, MIDDLE)
    figure = constraints.pulse_figure(TIME, pulse(0.13), EDGE_AT, START_AT, FALL_AT, RELAXED,
                                      find, MIDDLE)
    print(f"figures of whole pulses 90 and 130 ps after the clock: {early:.4f}, {figure:.4f}")
    assert early == pytest.approx(-RAIL, abs=1e-9)
    assert figure == pytest.approx(0.13 / 0.12 - 1.1, abs=2e-3)

    # Overshoot and settle back to the rail: still whole, with the push-out deciding
    overshoot = np.where((TIME > 1.25) & (TIME < 1.3), 1.05, pulse(0.13))
    assert constraints.pulse_figure(TIME, overshoot, EDGE_AT, START_AT, FALL_AT, RELAXED,
                                    find, MIDDLE) == pytest.approx(figure, abs=1e-9)

    # A dip after the first peak counts from the peak
    dipped = pulse(0.13, lowest=0.8)
    assert constraints.pulse_figure(TIME, dipped, EDGE_AT, START_AT, FALL_AT, RELAXED,
                                    find, MIDDLE) == pytest.approx(0.1, abs=1e-9)


def test_pulse_rule_takes_its_threshold_from_the_caller():
    # A 30 % threshold is crossed earlier on the same edge, so the push-out shrinks
    at_half = constraints.pulse_figure(TIME, pulse(0.13), EDGE_AT, START_AT, FALL_AT, RELAXED,
                                       find, MIDDLE)
    at_third = constraints.pulse_figure(TIME, pulse(0.13), EDGE_AT, START_AT, FALL_AT,
                                        RELAXED, find, 0.3)
    assert at_third < at_half
    for share in (0.0, 1.0, float("nan")):
        with pytest.raises(methods.MeasureFailure, match="share of the swing"):
            constraints.pulse_figure(TIME, pulse(0.13), EDGE_AT, START_AT, FALL_AT, RELAXED,
                                     find, share)


def test_reference_reads_its_pulse_threshold_with_its_own_code():
    from amber_gate import reference
    assert reference.ReferenceSearch.rise_share is not constraints.ConstraintSearch.rise_share
    search = reference.ReferenceSearch.__new__(reference.ReferenceSearch)
    assert search.rise_share() == pytest.approx(methods.kit.kit_header().delay_rise / 100)

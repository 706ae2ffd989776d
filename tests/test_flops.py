# Scan flop state, stimulus and constraint rule tests

import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from amber_gate import cells, characterise, constraints, kit, methods
from amber_gate.methods import NS, MeasureFailure

TT = kit.corner("tt")
HEADER = kit.kit_header()
FLOPS = (cells.SDFXTP_1, cells.SEDFXTP_1)
RELATED_SLEW = 0.1
DATA_SLEW = 0.12
LOAD = 0.0005


def arc_of(cell, pin, timing_type):
    (arc,) = [arc for arc in cell.arcs if (arc.pin, arc.timing_type) == (pin, timing_type)]
    return arc


def assignments(pins):
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def levels_before(stimulus, when, pins):
    """Input levels just before a time (ns), from the initial levels and earlier edges."""
    levels = dict(stimulus.initial)
    for edge in sorted(stimulus.edges, key=lambda edge: edge.at):
        if edge.at < when:
            levels[edge.pin] = edge.level
    return {pin: levels[pin] for pin in pins}


# Cell next state

@pytest.mark.parametrize("cell, rule", [
    (cells.SDFXTP_1, lambda levels, stored: levels["SCD"] if levels["SCE"] else levels["D"]),
    (cells.SEDFXTP_1, lambda levels, stored: levels["SCD"] if levels["SCE"]
     else (levels["D"] if levels["DE"] else stored)),
])
def test_next_state_follows_the_scan_mux(cell, rule):
    found = [cell.next_state(levels, stored)
             for levels in assignments(methods.data_inputs(cell)) for stored in (0, 1)]
    print(cell.short, "".join(str(value) for value in found))
    assert found == [rule(levels, stored)
                     for levels in assignments(methods.data_inputs(cell)) for stored in (0, 1)]


def test_next_state_needs_an_ff_group():
    with pytest.raises(KeyError, match="no ff group"):
        cells.INV_1.next_state({"A": 0}, 0)


def test_data_inputs_and_captures():
    assert methods.data_inputs(cells.SDFXTP_1) == ["D", "SCD", "SCE"]
    assert methods.data_inputs(cells.SEDFXTP_1) == ["D", "DE", "SCD", "SCE"]
    sedfxtp = cells.SEDFXTP_1
    assert methods.captures(sedfxtp, {"D": 1, "DE": 1, "SCD": 0, "SCE": 0}) == 1
    assert methods.captures(sedfxtp, {"D": 1, "DE": 0, "SCD": 0, "SCE": 0}) is None
    assert methods.captures(sedfxtp, {"D": 1, "DE": 0, "SCD": 0, "SCE": 1}) == 0


# Write state

def changed(before, after):
    return sorted(pin for pin in before if before[pin] != after[pin])


@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
def test_write_state_stores_the_bit_with_fewest_changes(cell):
    pins = methods.data_inputs(cell)
    counts = {}
    for levels in assignments(pins):
        for bit in (0, 1):
            written = methods.write_state(cell, levels, bit)
            assert [cell.next_state(written, stored) for stored in (0, 1)] == [bit, bit], \
                (levels, bit, written)

            # Compare with the fewest changes
            fewest = min(len(changed(levels, other)) for other in assignments(pins)
                         if methods.captures(cell, other) == bit)
            assert len(changed(levels, written)) == fewest, (levels, bit, written)
            counts[fewest] = counts.get(fewest, 0) + 1
    print(cell.short, "assignments by pins changed:", dict(sorted(counts.items())))
    assert counts.get(1, 0) > 0


def test_write_state_examples():
    sdfxtp, sedfxtp = cells.SDFXTP_1, cells.SEDFXTP_1
    hold = {"D": 0, "DE": 0, "SCD": 0, "SCE": 0}
    cases = [
        (sdfxtp, {"D": 0, "SCD": 0, "SCE": 0}, 0, []),
        (sdfxtp, {"D": 0, "SCD": 0, "SCE": 0}, 1, ["D"]),
        (sdfxtp, {"D": 0, "SCD": 0, "SCE": 1}, 1, ["SCD"]),
        (sedfxtp, hold, 0, ["DE"]),
        (sedfxtp, hold, 1, ["D", "DE"]),
    ]
    for cell, levels, bit, pins in cases:
        written = methods.write_state(cell, levels, bit)
        print(cell.short, levels, bit, "->", written)
        assert changed(levels, written) == pins


def test_write_state_and_delay_states_fail_on_a_flop_that_never_stores():
    stuck = cells.Cell(name="sky130_fd_sc_hd__stuck", inputs=("CLK", "D"), outputs=("Q",),
                       functions={"Q": "IQ"}, clocks=("CLK",),
                       ff={"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "IQ"},
                       arcs=(cells.Arc("Q", "CLK", "rising_edge", "flop_clock",
                                       timing_sense="non_unate"),))
    with pytest.raises(MeasureFailure, match="no input levels of stuck store 1"):
        methods.write_state(stuck, {"D": 0}, 1)
    with pytest.raises(MeasureFailure, match="no input levels of stuck move Q to 1"):
        methods.delay_states(stuck, stuck.arcs[0], "rise")


# Delay side states

@pytest.mark.parametrize("cell, count", [(cells.SDFXTP_1, 4), (cells.SEDFXTP_1, 6)],
                         ids=["sdfxtp_1", "sedfxtp_1"])
def test_delay_states_move_the_output(cell, count):
    arc = arc_of(cell, "Q", "rising_edge")
    pins = methods.data_inputs(cell)
    for direction, new in (("rise", 1), ("fall", 0)):
        states = methods.delay_states(cell, arc, direction)
        print(cell.short, direction, len(states), states)
        assert len(states) == count
        assert len({tuple(sorted(state.items())) for state in states}) == count
        assert all(sorted(state) == pins for state in states)
        assert all(cell.next_state(state, 1 - new) == new for state in states)

        # Check the other assignments
        for state in assignments(pins):
            if state not in states:
                assert cell.next_state(state, 1 - new) == 1 - new, state


def test_delay_states_of_other_arcs_are_their_side_levels():
    inverter = cells.INV_1.delay_arcs()[0]
    assert methods.delay_states(cells.INV_1, inverter, "rise") == [{}]
    data = arc_of(cells.DLXTP_1, "Q", "combinational")
    assert methods.delay_states(cells.DLXTP_1, data, "fall") == [{"GATE": 1}]


@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
def test_flop_clock_stimulus_writes_the_old_bit_then_clocks_the_new(cell):
    arc = arc_of(cell, "Q", "rising_edge")
    pins = methods.data_inputs(cell)
    settle = methods.SETTLE_NS["tt"]
    load = 0.01
    for direction, new in (("rise", 1), ("fall", 0)):
        for state in methods.delay_states(cell, arc, direction):
            stimulus = methods.delay_stimulus(cell, TT, arc, direction, 0.1, load, state)
            timed = stimulus.timed
            start = timed.at - methods.ramp(0.1, HEADER) / 2
            assert (timed.pin, timed.level) == ("CLK", 1)
            assert (stimulus.before, stimulus.after) == (1 - new, new)
            assert stimulus.initial["CLK"] == 0
            assert methods.captures(cell, {pin: stimulus.initial[pin] for pin in pins}) \
                == 1 - new
            assert levels_before(stimulus, timed.at, pins) == state
            assert start >= max(4 * settle, 2 * settle + methods.tail(TT, load)) - 1e-12

            # Check the write pulse
            clock = sorted((edge for edge in stimulus.edges if edge.pin == "CLK"
                            and edge is not timed), key=lambda edge: edge.at)
            assert [edge.level for edge in clock] == [1, 0]
            moves = [edge for edge in stimulus.edges if edge.pin != "CLK"]
            assert all(clock[-1].at < edge.at < start for edge in moves)
            for pin in cell.inputs:
                methods.pwl(pin, stimulus, TT.vdd, HEADER)
        print(cell.short, direction, "timed clock at", f"{timed.at:.4g} ns")

    with pytest.raises(MeasureFailure, match="needs a side state"):
        methods.delay_stimulus(cell, TT, arc, "rise", 0.1, load)


# Slowest side state

def test_slowest_takes_each_table_on_its_own():
    first = {"cell_rise": 0.3127, "rise_transition": 0.1184}
    second = {"cell_rise": 0.2981, "rise_transition": 0.1342}
    for figures in ([first, second], [second, first]):
        found = methods.slowest(figures)
        print(found)
        assert found == {"cell_rise": 0.3127, "rise_transition": 0.1342}
    assert methods.slowest(iter([first])) == first


@pytest.mark.parametrize("figures, message", [
    ([], "no side state"),
    ([{"cell_rise": 0.31, "rise_transition": 0.12}, {"cell_rise": 0.29}], "tables"),
    ([{"cell_rise": 0.31}, {"cell_rise": 0.29, "rise_transition": 0.12}], "tables"),
    ([{"cell_rise": 0.31}, {"cell_rise": math.nan}], "not a finite number"),
    ([{"cell_rise": math.inf}, {"cell_rise": 0.29}], "not a finite number"),
    ([{"cell_rise": None}], "not a finite number"),
])
def test_slowest_fails_on_missing_or_bad_figures(figures, message):
    with pytest.raises(MeasureFailure, match=message):
        methods.slowest(figures)


# Constraint cases

def constraint_points(cell):
    for arc in cell.constraint_arcs():
        for direction in ("rise", "fall"):
            yield constraints.Point(arc, direction, RELATED_SLEW, DATA_SLEW)


@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
def test_flop_cases_follow_the_captured_bit(cell):
    still = set()
    for point in constraint_points(cell):
        arc, new = point.arc, 1 if point.direction == "rise" else 0
        found = constraints.cases(cell, point)
        sides = arc.variant_levels()
        moved = [case.moved for case in found[len(sides):]]
        assert len(found) == len(sides) + len(moved)
        for side, case in zip(sides + sides, found):
            assert case == constraints.flop_case(cell, arc, point.direction, side, case.moved)
            assert case.side_levels() == side

            # Take the captured levels
            captured = {**side, arc.pin: new if arc.recipe == "flop_setup" else 1 - new}
            missed = {**side, arc.pin: 1 - captured[arc.pin]}
            assert cell.next_state(captured, case.stored) == case.expected
            assert cell.next_state(missed, case.stored) != case.expected
            if case.rule == "pushout":
                assert case.stored != case.expected
            else:
                assert (case.rule, case.stored) == ("hold_still", case.expected)
                still.add((arc.pin, arc.timing_type, point.direction))
            print(cell.short, arc.pin, arc.timing_type, point.direction, side,
                  f"stored {case.stored} expected {case.expected} {case.rule}")
    wanted = {"sky130_fd_sc_hd__sdfxtp_1": set(),
              "sky130_fd_sc_hd__sedfxtp_1": {("DE", "setup_rising", "fall"),
                                             ("DE", "hold_rising", "rise")}}
    assert still == wanted[cell.name]


def test_hold_still_cases_store_each_level():
    cell = cells.SEDFXTP_1
    for pin, timing_type, direction in (("DE", "setup_rising", "fall"),
                                        ("DE", "hold_rising", "rise")):
        point = constraints.Point(arc_of(cell, pin, timing_type), direction, 0.1, 0.1)
        found = constraints.cases(cell, point)
        assert sorted(case.stored for case in found) == [0, 1]
        assert {case.rule for case in found} == {"hold_still"}


def test_hold_case_captures_the_value_before_the_clock():
    arc = arc_of(cells.SDFXTP_1, "D", "hold_rising")
    case = constraints.flop_case(cells.SDFXTP_1, arc, "rise", arc.variant_levels()[0])
    print(case)
    assert (case.stored, case.expected, case.rule) == (1, 0, "pushout")
    assert case.side_levels() == {"SCD": 0, "SCE": 0}


# Deselected scan-mux input

@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
@pytest.mark.parametrize("pin, select, deselected", [
    ("D", 0, "SCD"), ("D", 1, None), ("SCD", 1, "D"), ("SCD", 0, None),
    ("SCE", 0, "SCD"), ("SCE", 1, "D")])
def test_deselected_names_the_input_the_select_turns_away_from(cell, pin, select, deselected):
    assert cell.deselected(pin, {"SCE": select, "D": 1, "SCD": 0}) == deselected


def test_deselected_is_none_off_the_scan_mux():
    assert cells.SEDFXTP_1.deselected("DE", {"SCE": 0}) is None
    assert cells.DLXTP_1.deselected("D", {"GATE": 1}) is None


@pytest.mark.parametrize("levels", [{}, {"SCE": None}, {"SCE": 2}])
def test_deselected_fails_without_a_select_level(levels):
    with pytest.raises(KeyError, match="no level of SCE"):
        cells.SDFXTP_1.deselected("D", levels)


@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
def test_scan_mux_points_take_both_levels_static_and_moved(cell):
    for point in constraint_points(cell):
        arc, new = point.arc, 1 if point.direction == "rise" else 0
        found = constraints.cases(cell, point)
        if arc.pin == "DE":
            assert len(found) == 2 and {case.moved for case in found} == {None}
            continue

        # Take static cases first, then the same sides moved
        assert len(found) == 4
        assert [case.moved is None for case in found] == [True, True, False, False]
        assert [case.side for case in found[:2]] == [case.side for case in found[2:]]
        other = [cell.deselected(arc.pin, {**case.side_levels(), arc.pin: 1 - new})
                 for case in found]
        assert len(set(other)) == 1 and other[0] in ("D", "SCD")
        assert {case.side_levels()[other[0]] for case in found[:2]} == {0, 1}
        assert [case.moved for case in found[2:]] == other[2:]


@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
def test_moved_pin_starts_at_the_other_level_and_moves_while_deselected(cell):
    for point in constraint_points(cell):
        arc = point.arc
        for case in constraints.cases(cell, point):
            if case.moved is None:
                continue
            stimulus = constraints.flop_stimulus(cell, TT, point, case, 0.05, LOAD)
            level = case.side_levels()[case.moved]
            (move,) = [edge for edge in stimulus.edges if edge.pin == case.moved]
            assert stimulus.initial[case.moved] == 1 - level and move.level == level
            assert move.at == pytest.approx(constraints.MOVE_SETTLES * methods.SETTLE_NS["tt"])

            # Hold the select through the store pulse and the move
            select = cell.scan_mux["select"]
            if arc.pin != select:
                assert not [edge for edge in stimulus.edges if edge.pin == select]
            before = levels_before(stimulus, move.at - 1e-9, cell.inputs)
            after = levels_before(stimulus, move.at + 1e-9, cell.inputs)
            assert before[select] == after[select]
            assert cell.deselected(arc.pin, before) == case.moved


def test_moved_stimulus_fails_where_the_store_pulse_selects_the_pin():
    cell = cells.SDFXTP_1
    point = constraints.Point(arc_of(cell, "D", "setup_rising"), "rise", 0.1, 0.1)
    for moved in ("SCE", "D"):
        case = constraints.Case((("SCD", 0), ("SCE", 0)), 0, "pushout", 1, moved)
        with pytest.raises(MeasureFailure, match="still or selected"):
            constraints.flop_stimulus(cell, TT, point, case, 0.05, LOAD)


def test_moved_stimulus_fails_without_a_side_level_of_the_pin():
    cell = cells.SDFXTP_1
    point = constraints.Point(arc_of(cell, "D", "setup_rising"), "rise", 0.1, 0.1)
    case = constraints.Case((("SCE", 0),), 0, "pushout", 1, "SCD")
    with pytest.raises(MeasureFailure, match="no side level"):
        constraints.flop_stimulus(cell, TT, point, case, 0.05, LOAD)


def test_flop_case_fails_where_the_pin_does_not_matter():
    arc = arc_of(cells.SDFXTP_1, "D", "setup_rising")
    with pytest.raises(MeasureFailure, match="does not change what the clock captures"):
        constraints.flop_case(cells.SDFXTP_1, arc, "rise", {"SCD": 0, "SCE": 1})


def test_latch_points_have_no_case():
    arc = arc_of(cells.DLXTP_1, "D", "setup_falling")
    assert constraints.cases(cells.DLXTP_1, constraints.Point(arc, "rise", 0.1, 0.1)) == [None]


# Constraint stimulus

@pytest.mark.parametrize("cell", FLOPS, ids=lambda cell: cell.short)
def test_flop_stimulus_places_the_edges(cell):
    pins = methods.data_inputs(cell)
    settle = methods.SETTLE_NS["tt"]
    for point in constraint_points(cell):
        arc, new = point.arc, 1 if point.direction == "rise" else 0
        for case in constraints.cases(cell, point):
            for offset in (0.05, -0.03, 0.4):
                stimulus = constraints.flop_stimulus(cell, TT, point, case, offset, LOAD)
                start = stimulus.notes["start"]
                timed = stimulus.timed
                (constrained,) = [edge for edge in stimulus.edges
                                  if edge.pin == arc.pin and edge.at > start]

                # Sign the offset by recipe
                gap = timed.at - constrained.at if arc.recipe == "flop_setup" \
                    else constrained.at - timed.at
                assert gap == pytest.approx(offset, abs=1e-12)
                assert (timed.pin, timed.level) == ("CLK", 1)
                assert stimulus.notes["from"] is timed
                assert constrained.level == new
                assert (stimulus.before, stimulus.after) == (case.stored, case.expected)

                # Check the setup sequence
                clock = sorted((edge for edge in stimulus.edges if edge.pin == "CLK"
                                and edge is not timed), key=lambda edge: edge.at)
                assert [edge.level for edge in clock] == [1, 0]
                for edge in stimulus.edges:
                    width = methods.ramp(edge.slew, HEADER)
                    if edge in (timed, constrained):
                        assert edge.at - width / 2 >= start
                    else:
                        assert edge.at + width / 2 < start

                # Wait for every earlier move to settle before the constrained pair
                first = min(edge.at - methods.ramp(edge.slew, HEADER) / 2
                            for edge in (timed, constrained))
                for edge in stimulus.edges:
                    if edge not in (timed, constrained):
                        assert edge.at + constraints.WAIT_SETTLES * settle <= first + 1e-12

                # Check stored bit and levels
                assert stimulus.initial["CLK"] == 0
                assert methods.captures(cell, {pin: stimulus.initial[pin] for pin in pins}) \
                    == case.stored
                assert levels_before(stimulus, constrained.at, pins) == \
                    {**case.side_levels(), arc.pin: 1 - new}
                for pin in cell.inputs:
                    methods.pwl(pin, stimulus, TT.vdd, HEADER)
        print(cell.short, arc.pin, arc.timing_type, point.direction,
              f"{len(constraints.cases(cell, point))} cases, start {start:.4g} ns")


# Fake runs with the real stimulus

def ramp_between(time, centre, width, start, end):
    """Straight move from start to end (V) over width (s) around centre (s)."""
    share = np.clip((time - (centre - width / 2)) / width, 0.0, 1.0)
    return start + (end - start) * share


class Plot:
    def __init__(self, time, value):
        self.scale, self.value, self.names = time, value, []

    def vector(self, name):
        self.names.append(name)
        return self.value


class ScriptedSearch(constraints.ConstraintSearch):
    """Flop search whose runs take the real stimulus and a made-up Q waveform."""

    def __init__(self, cell, point, case, shape):
        super().__init__(None, cell, TT, point, LOAD, case=case)
        self.shape, self.offsets, self.plots = shape, [], []

    def run(self, offset, point=None):
        stimulus = constraints.flop_stimulus(self.cell, self.corner, point or self.point,
                                             self.case, offset, self.load)
        self.runs += 1
        self.offsets.append(offset)
        time = np.arange(0.0, stimulus.stop * NS, 1e-12)
        plot = Plot(time, self.shape(stimulus, time))
        self.plots.append(plot)
        return stimulus, plot


def test_hold_pushout_on_a_flop():
    cell = cells.SDFXTP_1
    arc = arc_of(cell, "D", "hold_rising")
    point = constraints.Point(arc, "rise", RELATED_SLEW, DATA_SLEW)
    case = constraints.flop_case(cell, arc, "rise", arc.variant_levels()[0])
    assert (case.stored, case.expected, case.rule) == (1, 0, "pushout")
    vdd, relaxed, offset = TT.vdd, 0.25, 0.2

    def stays_high(stimulus, time):
        return np.full_like(time, vdd)

    def falls(after, final=0.0):
        def shape(stimulus, time):
            centre = (stimulus.notes["from"].at + after) * NS
            value = ramp_between(time, centre, 0.04 * NS, vdd, 0.0)
            return np.where(time > centre + 0.5 * NS, final * vdd, value)
        return shape

    # Check a missed capture
    search = ScriptedSearch(cell, point, case, stays_high)
    with pytest.raises(MeasureFailure, match="relaxed arrival first"):
        search.passes(offset)
    search.relaxed = relaxed
    assert not search.passes(offset)

    for after, final, wanted in ((1.05 * relaxed, 0.0, True), (0.99 * relaxed, 0.05, True),
                                 (1.12 * relaxed, 0.0, False), (1.05 * relaxed, 0.3, False)):
        search = ScriptedSearch(cell, point, case, falls(after, final))
        search.relaxed = relaxed
        found = search.passes(offset)
        stimulus, delay, share = search.arrival(offset)
        print(f"Q falls {after:.4f} ns after the clock, ends at {final} of VDD: delay "
              f"{delay:.4f} ns against {relaxed * (1 + constraints.DEGRADE):.4f} ns, "
              f"passes {found}")
        assert delay == pytest.approx(after, abs=1e-6)
        assert found is wanted
        (data,) = [edge for edge in stimulus.edges if edge.pin == "D"
                   and edge.at > stimulus.notes["start"]]
        assert search.offsets[0] == offset
        assert data.at - stimulus.notes["from"].at == pytest.approx(offset)
        assert search.plots[0].names == ["v(q)"]


@pytest.mark.parametrize("timing_type, direction", [("setup_rising", "fall"),
                                                    ("hold_rising", "rise")])
def test_hold_still_on_data_enable(timing_type, direction):
    cell = cells.SEDFXTP_1
    arc = arc_of(cell, "DE", timing_type)
    point = constraints.Point(arc, direction, RELATED_SLEW, DATA_SLEW)
    vdd = TT.vdd
    for case in constraints.cases(cell, point):
        assert case.rule == "hold_still"
        held = case.stored

        def glitch(size):
            def shape(stimulus, time):
                # Start on the other rail until the write pulse; the rule ignores that stretch.
                settle = methods.SETTLE_NS["tt"]
                value = np.where(time < 1.2 * settle * NS, 1 - held, held) * vdd
                centre = (stimulus.timed.at + 0.1) * NS
                bump = np.clip(1 - np.abs(time - centre) / (0.05 * NS), 0.0, 1.0)
                away = -1 if held else 1
                return value + away * size * vdd * bump
            return shape

        for size, wanted in ((0.101, False), (0.099, True), (0.0, True), (0.4, False)):
            search = ScriptedSearch(cell, point, case, glitch(size))
            found = search.passes(0.05)
            print(f"DE {timing_type} {direction} side {case.side_levels()} stored {held}: "
                  f"glitch {size} of VDD passes {found}")
            assert found is wanted
            assert search.runs == 1


# Select-pin rule

@pytest.mark.parametrize("worst", range(4))
def test_find_writes_the_worst_of_the_deselected_pin_states(monkeypatch, worst):
    cell = cells.SDFXTP_1
    point = constraints.Point(arc_of(cell, "SCD", "setup_rising"), "fall", 0.01, 0.01)
    found_cases = constraints.cases(cell, point)
    boundaries = [0.1125, 0.1125, 0.1125, 0.1125]
    boundaries[worst] = 0.1234
    boundaries[(worst + 1) % 4] = 0.1232
    seen = []

    def measure_figure(search, offset):
        number = found_cases.index(search.case)
        seen.append(number)
        return -0.01 if offset >= boundaries[number] else 0.02
    monkeypatch.setattr(constraints.ConstraintSearch, "measure_figure", measure_figure)
    monkeypatch.setattr(constraints.ConstraintSearch, "prepare", lambda search: None)
    found = constraints.find(None, cell, kit.corner("ff"), point, LOAD)
    print("worst case", worst, "written", found, "runs per case",
          [seen.count(number) for number in range(4)])
    assert sorted(set(seen)) == [0, 1, 2, 3]
    assert 0.1234 <= found <= 0.1234 + constraints.RESOLUTION_NS


def test_larger_takes_the_larger_stored_level():
    for values in ([0.0742, 0.1705], [0.1705, 0.0742]):
        print(values, "->", constraints.larger(values))
        assert constraints.larger(values) == 0.1705
    assert constraints.larger(iter([-0.0318])) == -0.0318


@pytest.mark.parametrize("values, message", [
    ([], "no constraint value"),
    ([0.0742, math.nan], "not all finite"),
    ([math.inf], "not all finite"),
    ([0.0742, None], "not all finite"),
])
def test_larger_fails_without_finite_values(values, message):
    with pytest.raises(MeasureFailure, match=message):
        constraints.larger(values)


@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell, pin", [(cells.SDFXTP_1, "SCE"), (cells.SEDFXTP_1, "DE")])
@pytest.mark.parametrize("by_stored", [{0: 0.0742, 1: 0.1705}, {0: 0.1705, 1: 0.0742}])
def test_find_writes_the_larger_over_the_select_variants(monkeypatch, by_stored, cell, pin,
                                                         corner_name):
    point = constraints.Point(arc_of(cell, pin, "setup_rising"), "rise", 0.1, 0.1)
    seen = []

    def measure_figure(search, offset):
        assert search.corner.name == corner_name
        seen.append(search.case.stored)
        return -0.01 if offset >= by_stored[search.case.stored] else 0.02
    monkeypatch.setattr(constraints.ConstraintSearch, "measure_figure", measure_figure)
    monkeypatch.setattr(constraints.ConstraintSearch, "prepare", lambda search: None)
    found = constraints.find(None, cell, kit.corner(corner_name), point, LOAD)
    print(cell.short, pin, corner_name, by_stored, "written", found, "runs per stored level",
          {stored: seen.count(stored) for stored in (0, 1)})
    assert sorted(set(seen)) == [0, 1]
    assert 0.1705 <= found <= 0.1705 + constraints.RESOLUTION_NS

# Constraint search and pass-rule tests

from types import SimpleNamespace

import numpy as np
import pytest

from amber_gate import constraints, methods


def test_search_finds_the_boundary():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 0.1234
    found = constraints.search(passes, -1.0, 2.0)
    assert 0.1234 <= found <= 0.1234 + constraints.RESOLUTION_NS
    assert len(calls) == constraints.steps_for(-1.0, 2.0) + 2


def test_search_rejects_a_bracket_that_does_not_hold():
    with pytest.raises(constraints.BracketError, match="should pass"):
        constraints.search(lambda offset: offset > 5.0, -1.0, 2.0)
    with pytest.raises(constraints.BracketError, match="should fail"):
        constraints.search(lambda offset: offset > -5.0, -1.0, 2.0)
    with pytest.raises(constraints.BracketError, match="empty"):
        constraints.search(lambda offset: True, 2.0, -1.0)


def test_pushout_rule_limit():
    relaxed = 0.300
    assert constraints.verdict(constraints.pushout_figure(0.329, relaxed, 1.0, 1))
    assert not constraints.verdict(constraints.pushout_figure(0.331, relaxed, 1.0, 1))
    assert not constraints.verdict(constraints.pushout_figure(None, relaxed, 1.0, 1))


def test_pushout_rule_needs_the_new_level():
    assert constraints.verdict(constraints.pushout_figure(0.3, 0.3, 0.91, 1))
    assert not constraints.verdict(constraints.pushout_figure(0.3, 0.3, 0.89, 1))
    assert not constraints.verdict(constraints.pushout_figure(0.3, 0.3, 0.11, 0))


def test_pushout_rule_rejects_a_bad_relaxed_delay():
    with pytest.raises(methods.MeasureFailure, match="relaxed"):
        constraints.verdict(constraints.pushout_figure(0.1, 0.0, 1.0, 1))


def test_hold_still_rule_limit():
    quiet = np.array([0.0, 0.02, 0.099, 0.01])
    assert constraints.verdict(constraints.hold_still_figure(quiet, 0))
    assert not constraints.verdict(constraints.hold_still_figure(np.append(quiet, 0.101), 0))
    assert constraints.verdict(constraints.hold_still_figure(1 - quiet, 1))
    assert not constraints.verdict(constraints.hold_still_figure(np.append(1 - quiet, 0.899), 1))


def test_hold_still_rule_fails_on_a_moved_output():
    # Q leaves its rail and comes back: still a failure
    glitch = np.array([0.0, 0.05, 0.4, 0.05, 0.0])
    assert not constraints.verdict(constraints.hold_still_figure(glitch, 0))
    with pytest.raises(methods.MeasureFailure, match="empty"):
        constraints.verdict(constraints.hold_still_figure([], 0))


def plot_of(time, value):
    return SimpleNamespace(scale=np.asarray(time), vector=lambda name: np.asarray(value))


def test_wrong_starting_level_fails():
    time = np.linspace(0, 10e-9, 101)
    high = np.full_like(time, 1.8)
    with pytest.raises(methods.MeasureFailure, match="expected 0"):
        methods.expect_level(plot_of(time, high), "Q", 1.0, 0, 1.8, "before the first edge")
    methods.expect_level(plot_of(time, high), "Q", 1.0, 1, 1.8, "before the first edge")
    near = np.full_like(time, 1.8 * 0.11)
    with pytest.raises(methods.MeasureFailure):
        methods.expect_level(plot_of(time, near), "Q", 1.0, 0, 1.8, "before the first edge")


class FakeSearch(constraints.ConstraintSearch):
    """Latch search whose runs follow a known boundary instead of ngspice."""

    def __init__(self, boundary, rule="hold_still", captures=True):
        arc = SimpleNamespace(rule=rule, timing_type="hold_falling", recipe="latch_hold")
        point = constraints.Point(arc, "rise", 0.1, 0.1)
        corner = SimpleNamespace(name="tt")
        super().__init__(None, None, corner, point, 0.0005)
        self.boundary, self.captures, self.calls = boundary, captures, []

    def measure_figure(self, offset):
        self.calls.append(offset)
        return -0.05 if offset >= self.boundary else 0.8

    def arrival(self, offset, point=None):
        self.calls.append(offset)
        return SimpleNamespace(after=1), (0.3 if self.captures else None), 1.0


def test_search_steps_out_from_a_known_end():
    near = FakeSearch(0.0421)
    assert near.locate(pass_at=0.045) == pytest.approx(0.0421, abs=constraints.RESOLUTION_NS)
    far = FakeSearch(0.0421)
    assert far.locate() == pytest.approx(0.0421, abs=constraints.RESOLUTION_NS)
    print(f"{len(near.calls)} runs from a known end, {len(far.calls)} from the full bracket")
    assert len(near.calls) < len(far.calls)


def test_search_steps_out_past_a_known_end_on_either_side():
    # boundary above a failing end and below a passing one
    high = FakeSearch(0.2)
    assert high.locate(fail_at=0.0) == pytest.approx(0.2, abs=constraints.RESOLUTION_NS)
    low = FakeSearch(-0.2)
    assert low.locate(pass_at=0.0) == pytest.approx(-0.2, abs=constraints.RESOLUTION_NS)


def test_search_fails_where_the_full_bracket_does_not_hold():
    low, high = constraints.bracket(SimpleNamespace(name="tt"), FakeSearch(0.0).point)
    with pytest.raises(constraints.BracketError, match="should pass"):
        FakeSearch(high + 0.1).locate(fail_at=0.0)
    with pytest.raises(constraints.BracketError, match="should fail"):
        FakeSearch(low - 0.1).locate(pass_at=0.0)
    with pytest.raises(constraints.BracketError, match="does not lie below"):
        FakeSearch(0.0).locate(fail_at=0.1, pass_at=0.05)


def test_search_needs_a_capturing_relaxed_run():
    search = FakeSearch(0.05, rule="pushout", captures=False)
    with pytest.raises(constraints.BracketError, match="does not capture"):
        search.locate()


def test_pushout_search_times_the_relaxed_run_first():
    search = FakeSearch(0.05, rule="pushout")
    search.locate()
    assert search.relaxed == pytest.approx(0.3)
    low, high = constraints.bracket(search.corner, search.point)
    assert search.calls[0] == pytest.approx(high)


def test_latch_stimulus_signs_the_offset_by_recipe():
    from amber_gate import cells, kit
    cell = cells.cell("dlxtp_1")
    corner = kit.corner("tt")
    setup, hold = cell.constraint_arcs()
    for arc, sign in ((setup, 1), (hold, -1)):
        point = constraints.Point(arc, "rise", 0.1, 0.1)
        stimulus = constraints.latch_stimulus(cell, corner, point, 0.05, 0.0005)
        data, clock = stimulus.edges
        assert (data.pin, clock.pin) == ("D", "GATE")
        assert clock.at - data.at == pytest.approx(sign * 0.05)
    odd = SimpleNamespace(recipe="comb", timing_type="setup_falling")
    with pytest.raises(methods.MeasureFailure, match="recipe"):
        constraints.latch_stimulus(cell, corner, constraints.Point(odd, "rise", 0.1, 0.1),
                                   0.05, 0.0005)

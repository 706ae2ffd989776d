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


# Block rule: time in ns, GCLK share of VDD

BLOCK_TIME = np.linspace(0.0, 2.0, 201)


def falling_at(crossed, low=0.0):
    """GCLK falling from the rail through the 10 % margin at crossed (ns), 0.1 ns ramp, to
    low."""
    return np.clip(0.1 - (BLOCK_TIME - crossed) * 8.0, low, 1.0)


def test_block_rule_deadline_limit():
    # Take the margin crossing 1 ps either side of the deadline at 1.0 ns
    early = constraints.block_figure(BLOCK_TIME, falling_at(0.999), 0.2, 1.0)
    late = constraints.block_figure(BLOCK_TIME, falling_at(1.001), 0.2, 1.0)
    # Take the sample after the crossing (0.092 of VDD) as the largest excursion, and the
    # share at the deadline (0.108) as the lowest before it
    assert constraints.verdict(early) and early == pytest.approx(-0.008)
    assert not constraints.verdict(late) and late == pytest.approx(0.008)


def test_block_rule_margin_limit():
    still = np.where(BLOCK_TIME < 0.5, 1.0, 0.0999)
    assert constraints.verdict(constraints.block_figure(BLOCK_TIME, still, 0.2, 1.0))
    still = np.where(BLOCK_TIME < 0.5, 1.0, 0.1001)
    figure = constraints.block_figure(BLOCK_TIME, still, 0.2, 1.0)
    assert not constraints.verdict(figure) and figure == pytest.approx(0.0001)


def test_block_rule_fails_a_gclk_that_never_falls():
    assert constraints.block_figure(BLOCK_TIME, np.ones_like(BLOCK_TIME), 0.2, 1.0) == \
        pytest.approx(0.9)


def test_block_rule_fails_a_rise_after_the_fall():
    shares = falling_at(0.5)
    for peak, passes in ((0.0999, True), (0.1001, False), (0.98, False)):
        again = np.where(BLOCK_TIME >= 1.5, peak, shares)
        assert constraints.verdict(constraints.block_figure(BLOCK_TIME, again, 0.2,
                                                            1.0)) is passes


def test_block_rule_takes_the_lowest_share_before_the_deadline_in_either_order():
    for levels in ((0.5, 0.3), (0.3, 0.5)):
        shares = np.where(BLOCK_TIME < 0.5, levels[0], levels[1])
        assert constraints.block_figure(BLOCK_TIME, shares, 0.2, 1.0) == pytest.approx(0.2)


def test_block_rule_ignores_a_low_share_before_its_start():
    shares = np.where(BLOCK_TIME < 0.1, 0.0, 1.0)
    assert constraints.block_figure(BLOCK_TIME, shares, 0.2, 1.0) == pytest.approx(0.9)


@pytest.mark.parametrize("time, shares, start, deadline, words", [
    (BLOCK_TIME, np.ones(10), 0.2, 1.0, "uneven"),
    (BLOCK_TIME, np.append(np.ones(200), np.nan), 0.2, 1.0, "non-finite"),
    (BLOCK_TIME[:1], np.ones(1), 0.0, 1.0, "empty"),
    (BLOCK_TIME, np.ones_like(BLOCK_TIME), 1.0, 1.0, "does not lie within"),
    (BLOCK_TIME, np.ones_like(BLOCK_TIME), 0.2, 2.5, "does not lie within"),
])
def test_block_rule_refuses_garbled_input(time, shares, start, deadline, words):
    with pytest.raises(methods.MeasureFailure, match=words):
        constraints.block_figure(time, shares, start, deadline)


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

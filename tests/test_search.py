# Constraint search, two-run check and root finder tests

from types import SimpleNamespace

import numpy as np
import pytest

from amber_gate import constraints, spice, tables
from amber_gate.methods import METHODS

RESOLUTION = constraints.RESOLUTION_NS
BOUND = 0.005
SHARE = tables.REFINE_SHARE
ALLOWANCE = SHARE * BOUND
LOOKUP = 0.1234
TT = SimpleNamespace(name="tt")
ROOT = METHODS["alter-cubic-5p-root"]
BISECTION = METHODS["alter-cubic-5p"]


class Session:
    """Counts runs by kind, as the ngspice session does."""

    def __init__(self):
        self.kind = None
        self.tally = {}

    def count(self):
        kind = self.kind or "other"
        self.tally[kind] = self.tally.get(kind, 0) + 1


class FakeSearch(constraints.ConstraintSearch):
    """Search whose pass figure is a made-up function of the offset."""

    def __init__(self, figure, rule="pushout", method=BISECTION, session=None, number=0,
                 store=None, point=None, recipe="flop_setup"):
        arc = SimpleNamespace(rule=rule, timing_type="setup_rising", recipe=recipe)
        point = point or constraints.Point(arc, "rise", 0.1, 0.1)
        super().__init__(session, None, TT, point, 0.0005, method, None, store, number)
        self.made_up, self.calls, self.relaxed_runs = figure, [], []

    def measure_figure(self, offset):
        self.calls.append(offset)
        if self.session is not None:
            with spice.counting(self.session, "later side case" if self.number else None):
                self.session.count()
        return self.made_up(offset)

    def arrival(self, offset, point=None):
        self.relaxed_runs.append((offset, point))
        if self.session is not None:
            self.session.count()
        return SimpleNamespace(after=1), 0.3, 1.0


def step_at(boundary):
    return lambda offset: -0.01 if offset >= boundary else 0.02


def line_at(boundary, slope=1.0):
    return lambda offset: slope * (boundary - offset)


# Stop rule

@pytest.mark.parametrize("method", [BISECTION, ROOT])
def test_a_bracket_just_over_the_resolution_takes_one_more_step(method):
    for width, wanted in ((1.1 * RESOLUTION, 1), (0.9 * RESOLUTION, 0)):
        boundary = 0.05 + 0.5 * width
        search = FakeSearch(step_at(boundary), method=method)
        search.relaxed = 0.3
        search.figures.update({round(0.05, 9): 0.02, round(0.05 + width, 9): -0.01})
        found = search.locate(0.05, 0.05 + width)
        print(f"{method.search}: bracket {width * 1000:.3f} ps, {len(search.calls)} runs")
        assert len(search.calls) == wanted
        assert found == pytest.approx(0.05 + width if wanted == 0 else found)
        assert boundary <= found <= boundary + RESOLUTION


def test_steps_for_counts_halvings_to_the_resolution():
    assert constraints.steps_for(0.0, 1.1 * RESOLUTION) == 1
    assert constraints.steps_for(0.0, 0.9 * RESOLUTION) == 0
    assert constraints.steps_for(0.0, 2 * RESOLUTION) == 1
    assert constraints.steps_for(0.0, 2.2 * RESOLUTION) == 2


# Root finder on made-up figures

def counted(figure):
    calls = []

    def wrapped(offset):
        calls.append(offset)
        return figure(offset)
    return wrapped, calls


@pytest.mark.parametrize("boundary", [0.01234, 0.3, -0.2087])
def test_root_on_a_straight_line_takes_at_most_four_runs(boundary):
    figure, calls = counted(line_at(boundary, 2.5))
    low, high = boundary - 0.37, boundary + 1.1
    found = constraints.root(figure, (low, figure(low)), (high, figure(high)))
    print(f"boundary {boundary}: {len(calls) - 2} runs after the bracket, found {found}")
    assert len(calls) - 2 <= 4
    assert boundary <= found <= boundary + RESOLUTION


@pytest.mark.parametrize("boundary", [0.0471, 0.2, -0.13])
def test_root_lands_within_the_resolution_on_a_jump(boundary):
    def jump(offset):
        if offset < boundary:
            return 0.8
        return -0.1 + 0.02 * (boundary - offset)
    figure, calls = counted(jump)
    low, high = -0.5, 0.7
    found = constraints.root(figure, (low, figure(low)), (high, figure(high)),
                             jump=constraints.JUMP_FIGURE)
    bisection = constraints.steps_for(low, high)
    print(f"boundary {boundary}: {len(calls) - 2} runs, bisection takes {bisection}")
    assert boundary <= found <= boundary + RESOLUTION
    assert len(calls) - 2 <= bisection + 1


def test_root_takes_a_run_without_a_figure_as_a_fail():
    boundary = 0.0817

    def pushout(offset):
        # No output edge well before the boundary, a push-out that falls near it
        if offset < boundary - 0.05:
            return None
        return 0.004 / (offset - boundary + 0.06) - 0.004 / 0.06
    figure, calls = counted(pushout)
    low, high = -0.4, 0.9
    found = constraints.root(figure, (low, figure(low)), (high, figure(high)))
    print(f"{len(calls) - 2} runs, found {found}")
    assert boundary <= found <= boundary + RESOLUTION
    assert any(pushout(offset) is None for offset in calls[2:])


@pytest.mark.parametrize("ends", [((-0.1, -0.01), (0.2, -0.02)), ((-0.1, 0.03), (0.2, 0.01)),
                                  ((-0.1, None), (0.2, None)), ((0.2, 0.03), (-0.1, -0.01))])
def test_root_refuses_a_bracket_that_does_not_straddle(ends):
    with pytest.raises(constraints.BracketError):
        constraints.root(lambda offset: 0.0, *ends)


def test_root_refuses_a_non_finite_figure():
    with pytest.raises(constraints.BracketError, match="not finite"):
        constraints.root(lambda offset: float("nan"), (-0.1, 0.03), (0.2, -0.01))


def test_root_converges_on_a_hold_still_bracket_without_a_crossing_at_its_passing_end():
    boundary = -0.0263
    time = np.linspace(0.0, 1.0, 201)

    def glitch(offset):
        # Q stays flat well clear of the boundary and swings to the other rail before it
        size = float(np.clip(0.5 + (boundary - offset) / 0.004, 0.0, 1.0))
        return size * np.exp(-((time - 0.5) / 0.05) ** 2)

    def figure(offset):
        return constraints.hold_still_figure(glitch(offset), 0)

    search = FakeSearch(figure, rule="hold_still", method=ROOT)
    low, high = constraints.bracket(TT, search.point)
    assert np.max(glitch(high)) == 0.0
    found = search.locate()
    print(f"found {found} in {len(search.calls)} runs")
    assert boundary - 0.002 <= found <= boundary + 0.002
    assert search.passes(found) and not search.passes(found - RESOLUTION)


@pytest.mark.parametrize("method", [BISECTION, ROOT])
def test_both_searches_agree_within_the_resolution(method):
    boundary = 0.04321
    search = FakeSearch(line_at(boundary), method=method)
    found = search.locate()
    print(f"{method.search}: {found} in {len(search.calls)} runs")
    assert boundary <= found <= boundary + RESOLUTION


# Two-run check

def check(*figures, session=None):
    searches = [FakeSearch(figure, session=session, number=number)
                for number, figure in enumerate(figures)]
    return constraints.check_point(searches, LOOKUP, ALLOWANCE, SHARE), searches


@pytest.mark.parametrize("side", [1, -1])
def test_check_just_inside_the_share_passes_with_two_runs(side):
    boundary = LOOKUP + side * 0.99 * ALLOWANCE
    found, (search,) = check(step_at(boundary))
    print(f"boundary {side * 0.99:+.2f} of the allowance: {found}")
    assert isinstance(found, tables.Within) and found.share == SHARE
    assert search.calls == [LOOKUP + ALLOWANCE, LOOKUP - ALLOWANCE]
    assert found.detail == ((LOOKUP - ALLOWANCE, LOOKUP + ALLOWANCE),)


@pytest.mark.parametrize("side", [1, -1])
def test_check_just_outside_the_share_is_searched_from_its_runs(side):
    boundary = LOOKUP + side * 1.01 * ALLOWANCE
    found, (search,) = check(step_at(boundary))
    print(f"boundary {side * 1.01:+.2f} of the allowance: {found} after {search.calls}")
    assert not isinstance(found, tables.Within)
    assert boundary <= found <= boundary + RESOLUTION
    trials = search.calls[1:] if side > 0 else search.calls[2:]
    if side > 0:
        assert all(offset > LOOKUP + ALLOWANCE for offset in trials)
    else:
        assert all(offset < LOOKUP - ALLOWANCE for offset in trials)


@pytest.mark.parametrize("order", [1, -1])
def test_check_judges_a_select_pin_on_both_stored_levels(order):
    below, above = LOOKUP - 1.5 * ALLOWANCE, LOOKUP + 0.5 * ALLOWANCE
    first, second = (below, above)[::order]
    found, searches = check(step_at(first), step_at(second))
    print(f"levels at {first:.5f} and {second:.5f}: {found}")

    # Take the larger level, which lies inside the share, though the other lies outside
    assert isinstance(found, tables.Within)
    assert all(LOOKUP + ALLOWANCE in search.calls for search in searches)

    # Search the larger level where it lies past the share
    far = LOOKUP + 1.5 * ALLOWANCE
    first, second = (LOOKUP - 0.5 * ALLOWANCE, far)[::order]
    found, searches = check(step_at(first), step_at(second))
    print(f"levels at {first:.5f} and {second:.5f}: {found}")
    assert far <= found <= far + RESOLUTION


def test_check_counts_its_runs_by_kind():
    session = Session()
    boundary_0 = LOOKUP + 1.3 * ALLOWANCE
    searches = [FakeSearch(step_at(boundary_0), session=session),
                FakeSearch(step_at(LOOKUP), session=session, number=1)]
    with spice.counting(session, "two-run check"):
        found = constraints.check_point(searches, LOOKUP, ALLOWANCE, SHARE)
    print(session.tally)
    assert boundary_0 <= found <= boundary_0 + RESOLUTION
    assert session.tally["two-run check"] == 1
    assert session.tally["searched check"] > 5
    assert session.tally["later side case"] == 1
    assert session.kind is None


def test_grid_point_searches_inside_its_checked_runs():
    boundary = LOOKUP + 0.3 * ALLOWANCE
    found, (search,) = check(step_at(boundary))
    again = FakeSearch(step_at(boundary), store=search.store)
    value = constraints.larger_boundary([again], list(found.detail))
    print(f"{len(again.calls)} runs inside the checked bracket")
    assert boundary <= value <= boundary + RESOLUTION
    assert len(again.calls) == constraints.steps_for(0.0, 2 * ALLOWANCE)
    assert all(LOOKUP - ALLOWANCE < offset < LOOKUP + ALLOWANCE for offset in again.calls)


def test_larger_boundary_checks_a_later_level_with_one_run():
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        searches = [FakeSearch(step_at(first)), FakeSearch(step_at(second), number=1)]
        found = constraints.larger_boundary(searches, [(None, None), (None, None)])
        print(f"levels at {first} and {second}: {found}, second level ran "
              f"{len(searches[1].calls)} times")
        assert max(first, second) <= found <= max(first, second) + RESOLUTION
        if second < first:
            assert len(searches[1].calls) == 1


def test_larger_boundary_refuses_a_wrong_count():
    with pytest.raises(constraints.MeasureFailure, match="2 known brackets for 1 cases"):
        constraints.larger_boundary([FakeSearch(step_at(0.0))], [(None, None)] * 2)


# Relaxed run

def test_relaxed_run_is_taken_once_per_key():
    store = constraints.Store()
    arc = SimpleNamespace(rule="pushout", timing_type="setup_rising", recipe="flop_setup")
    searches = [FakeSearch(step_at(0.05), store=store,
                           point=constraints.Point(arc, "rise", 0.1, data_slew))
                for data_slew in (0.01, 1.5)]
    for search in searches:
        search.locate()
    runs = [len(search.relaxed_runs) for search in searches]
    print(f"relaxed runs per data slew: {runs}")
    assert sum(runs) == 1
    assert searches[0].relaxed == searches[1].relaxed == 0.3
    (offset, point), = searches[0].relaxed_runs
    assert (point.related_slew, point.data_slew) == (0.1, 0.1)
    assert offset == constraints.bracket(TT, point)[1]

    # Run it again for another related slew and for the other edge
    other = [FakeSearch(step_at(0.05), store=store,
                        point=constraints.Point(arc, direction, related, 0.01))
             for direction, related in (("rise", 0.5), ("fall", 0.1))]
    for search in other:
        search.locate()
    assert [len(search.relaxed_runs) for search in other] == [1, 1]


def test_latch_relaxed_run_is_keyed_by_its_data_slew():
    store = constraints.Store()
    arc = SimpleNamespace(rule="pushout", timing_type="setup_falling", recipe="latch_setup")
    searches = [FakeSearch(step_at(0.05), store=store, recipe="latch_setup",
                           point=constraints.Point(arc, "rise", related, data))
                for related, data in ((0.01, 0.1), (1.5, 0.1), (0.01, 0.5))]
    for search in searches:
        search.locate()
    assert [len(search.relaxed_runs) for search in searches] == [1, 0, 1]

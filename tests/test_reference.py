# Reference sweep and pass-figure tests

import numpy as np
import pytest

from amber_gate import constraints, kit, reference

HEADER = kit.kit_header()


def test_straddle_is_placed_between_the_two_offsets():
    # Figure falls linearly and reaches zero at 12.3 ps
    def figure(offset):
        return 0.0123 - offset
    found = reference.sweep(figure, 0.0)
    print(f"boundary {found.boundary * 1000:.4f} ps from {found.runs} runs")
    assert found.boundary == pytest.approx(0.0123, abs=1e-12)
    assert found.failing[0] == pytest.approx(0.012) and found.passing[0] == pytest.approx(0.013)


def test_straddle_is_found_walking_down_too():
    def figure(offset):
        return -0.5 * (offset + 0.0047)
    found = reference.sweep(figure, 0.0)
    assert found.boundary == pytest.approx(-0.0047, abs=1e-12)
    assert found.failing[0] < found.boundary <= found.passing[0]


def test_place_interpolates_unequal_figures_in_both_orders():
    assert reference.place((0.0, 3.0), (0.001, -1.0)) == pytest.approx(0.00075)
    assert reference.place((0.0, 1.0), (0.001, -3.0)) == pytest.approx(0.00025)


def test_place_refuses_a_pair_that_does_not_straddle():
    with pytest.raises(reference.SweepError, match="do not straddle"):
        reference.place((0.0, 1.0), (0.001, 0.5))
    with pytest.raises(reference.SweepError, match="undefined"):
        reference.place((0.0, None), (0.001, -0.5))


def test_sweep_without_straddle_fails():
    with pytest.raises(reference.SweepError, match="no straddle"):
        reference.sweep(lambda offset: 1.0, 0.0)
    with pytest.raises(reference.SweepError, match="no straddle"):
        reference.sweep(lambda offset: -1.0, 0.0)


def test_sweep_refuses_a_figure_that_turns_back():
    # Passes only between 2 and 3 ps, so the offset above the pair fails again
    def figure(offset):
        return -1.0 if 0.0015 < offset < 0.0025 else 1.0
    with pytest.raises(reference.SweepError, match="not monotonic"):
        reference.sweep(figure, 0.0)


def test_sweep_refuses_a_non_finite_figure():
    with pytest.raises(reference.SweepError, match="not finite"):
        reference.sweep(lambda offset: float("nan"), 0.0)


def cliff(at, below=-0.2):
    """Pass figure that passes from at upwards and has no figure below it."""
    def figure(offset):
        return below - (offset - at) if offset >= at else None
    return figure


@pytest.mark.parametrize("inside", [0.00001, 0.00099])
def test_sweep_halves_a_step_whose_failing_end_has_no_figure(inside):
    # Cliff just inside the failing end, then just inside the passing end, of the 1 ps step
    # from 12 to 13 ps
    at = 0.012 + inside
    found = reference.sweep(cliff(at), 0.0)
    print(f"cliff {at * 1000:.3f} ps: boundary {found.boundary * 1000:.4f} ps, {found.placed}")
    assert abs(found.boundary - at) < reference.CLIFF_NS
    assert found.failing[1] is None and found.passing[1] <= 0
    assert found.passing[0] - found.failing[0] < reference.CLIFF_NS
    assert found.failing[0] < at <= found.passing[0]
    assert found.placed.startswith("cliff, halved")


def test_sweep_interpolates_where_a_halving_meets_a_figure():
    # No figure below 12.2 ps, a failing figure from 12.2 to 12.6 ps, passing above
    def figure(offset):
        if offset < 0.0122:
            return None
        return 0.0126 - offset
    found = reference.sweep(figure, 0.0)
    print(f"boundary {found.boundary * 1000:.4f} ps, {found.placed}")
    assert found.boundary == pytest.approx(0.0126, abs=1e-12)
    assert found.placed == "halved once, then interpolated"


def test_halve_needs_a_figure_at_the_passing_end():
    with pytest.raises(reference.SweepError, match="no passing figure"):
        reference.halve(cliff(0.0125), (0.012, None), (0.013, None))
    with pytest.raises(reference.SweepError, match="undefined at the passing offset"):
        reference.place((0.012, 1.0), (0.013, None))


def test_halve_stops_with_an_error_at_its_count():
    # Two halvings leave a 0.25 ps interval, wider than the 0.05 ps it needs
    with pytest.raises(reference.SweepError, match="after 2 halvings"):
        reference.halve(cliff(0.0121), (0.012, None), (0.013, -0.2), halvings=2)
    found = reference.halve(cliff(0.0121), (0.012, None), (0.013, -0.2), halvings=5)
    assert found[3] == 5 and found[4] == "cliff, halved 5 times to 0.0313 ps"


def test_halve_refuses_a_non_finite_figure():
    def figure(offset):
        return float("nan")
    with pytest.raises(reference.SweepError, match="not finite"):
        reference.halve(figure, (0.012, None), (0.013, -0.2))
    with pytest.raises(reference.SweepError, match="no passing figure"):
        reference.halve(figure, (0.012, None), (0.013, float("inf")))


def test_pushout_figure_is_the_push_out_beyond_the_limit():
    relaxed = 0.300
    for delay in (0.329, 0.3299, 0.331, 0.35):
        figure = reference.pushout_figure(delay, relaxed, 1.0, 1)
        print(f"delay {delay} ns: figure {figure:.5f} ns")
        assert figure == pytest.approx(delay - 0.330, abs=1e-12)
        assert constraints.verdict(figure) is (delay <= 0.330)
    assert reference.pushout_figure(None, relaxed, 1.0, 1) is None
    assert reference.pushout_figure(0.3, relaxed, 0.89, 1) is None


def test_hold_still_figure_is_the_excursion_beyond_the_margin():
    quiet = np.array([0.0, 0.02, 0.099])
    for extra in (0.05, 0.0999, 0.1001, 0.4):
        shares = np.append(quiet, extra)
        figure = reference.hold_still_figure(shares, 0)
        assert figure == pytest.approx(max(extra, 0.099) - 0.1, abs=1e-12)
        assert constraints.verdict(figure) is (extra <= 0.1)
        assert reference.hold_still_figure(1 - shares, 1) == pytest.approx(figure, abs=1e-12)
    with pytest.raises(Exception, match="empty"):
        reference.hold_still_figure([], 0)


def test_thresholds_come_from_the_header():
    assert reference.thresholds(HEADER, "rise") == (HEADER.delay_rise / 100,
                                                    HEADER.slew_lower_rise / 100,
                                                    HEADER.slew_upper_rise / 100)
    with pytest.raises(Exception, match="rise or fall"):
        reference.thresholds(HEADER, "up")


def test_edge_times_on_a_hand_ramp():
    # Output ramps 0 to 1.8 V from 1 ns to 2 ns: 50 % at 1.5 ns, 20 % at 1.2 ns, 80 % at 1.8 ns
    time = np.linspace(0.0, 3e-9, 3001)
    value = np.clip((time - 1e-9) / 1e-9, 0.0, 1.0) * 1.8
    middle, lower, upper = reference.edge_times(time, value, "rise", 0.5e-9, 1.8, HEADER)
    assert middle == pytest.approx(1.5e-9, abs=1e-15)
    assert lower == pytest.approx(1.2e-9, abs=1e-15)
    assert upper == pytest.approx(1.8e-9, abs=1e-15)


def test_edge_times_refuse_a_second_pass():
    time = np.linspace(0.0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 2e-9), 1.8, 0.0)
    with pytest.raises(Exception, match="times after"):
        reference.edge_times(time, value, "rise", 0.5e-9, 1.8, HEADER)


def test_delay_convergence_limit():
    assert reference.delay_converged(0.10009, 0.1)[0]
    assert not reference.delay_converged(0.100101, 0.1)[0]
    assert reference.delay_converged(0.010049, 0.01)[0]
    assert not reference.delay_converged(0.010051, 0.01)[0]


# Start of the sweep away from the written value

def test_coarse_search_stops_at_its_width_on_the_passing_side():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 0.1234
    found = constraints.search(passes, -3.0, 4.0, resolution=reference.COARSE_NS)
    print(f"coarse start {found * 1000:.3f} ps after {len(calls)} runs")
    assert 0.1234 <= found <= 0.1234 + reference.COARSE_NS
    assert len(calls) == constraints.steps_for(-3.0, 4.0, reference.COARSE_NS) + 2


class FakeReference(reference.ReferenceSearch):
    """Hold-still reference search whose figure falls through zero at a set offset."""

    def __init__(self, boundary):
        arc = type("Arc", (), {"rule": "hold_still", "recipe": "latch_hold"})()
        point = constraints.Point(arc, "rise", 0.1, 0.1)
        super().__init__(None, None, kit.corner("tt"), point, 0.0005)
        self.boundary, self.offsets = boundary, []

    def figure(self, offset):
        self.offsets.append(offset)
        return 2.0 * (self.boundary - offset)


@pytest.mark.parametrize("distance", [0.004, -0.004, 0.15, -0.15])
def test_sweep_starts_at_the_guess_only_when_the_boundary_is_near(distance):
    guess = 0.05
    search = FakeReference(guess + distance)
    found = search.find(guess)
    near = abs(distance) < constraints.GUESS_HALF_WIDTH_NS
    print(f"boundary {distance * 1000:+.0f} ps from the guess: {len(search.offsets)} runs, "
          f"found {found * 1000:.4f} ps")
    assert found == pytest.approx(guess + distance, abs=1e-12)
    assert len(set(search.offsets)) == len(search.offsets)
    # Check the far case started within the coarse width, so its sweep stays short
    if near:
        assert len(search.offsets) < 12
    else:
        assert search.straddle.runs <= 6

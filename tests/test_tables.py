# Table lookup and added-point tests

import pytest

from amber_gate import tables

INDEX_1 = [0.01, 0.05, 0.2, 1.5]
INDEX_2 = [0.001, 0.004, 0.02]


def surface(x, y):
    return 0.1 + 0.3 * x + 7.0 * y + 11.0 * x * y


def table_of(function):
    return [[function(x, y) for y in INDEX_2] for x in INDEX_1]


def test_bilinear_hand_calculation():
    # corners 1, 2, 3, 5 on a unit square; the centre is their mean
    assert tables.bilinear([0, 1], [0, 1], [[1, 2], [3, 5]], 0.5, 0.5) == pytest.approx(2.75)
    assert tables.bilinear([0, 1], [0, 1], [[1, 2], [3, 5]], 0.25, 0.0) == pytest.approx(1.5)
    assert tables.bilinear([0, 1], [0, 1], [[1, 2], [3, 5]], 0.0, 0.25) == pytest.approx(1.25)


def test_bilinear_off_grid_in_both_axes_and_last_interval():
    values = table_of(surface)
    assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4
    for x, y in [(0.03, 0.002), (0.7, 0.012), (1.2, 0.015), (1.5, 0.02), (0.01, 0.001),
                 (0.9, 0.0035)]:
        assert tables.bilinear(INDEX_1, INDEX_2, values, x, y) == pytest.approx(surface(x, y))


def test_bilinear_is_not_exact_on_a_curve():
    def curve(x, y):
        return x * x + y
    values = table_of(curve)
    # chord of x*x between 0.2 and 1.5 at 1.2
    chord = 0.04 + (1.2 - 0.2) / 1.3 * (2.25 - 0.04)
    assert tables.bilinear(INDEX_1, INDEX_2, values, 1.2, 0.02) == pytest.approx(chord + 0.02)


def test_bilinear_rejects_bad_input():
    values = table_of(surface)
    with pytest.raises(tables.TableError, match="outside"):
        tables.bilinear(INDEX_1, INDEX_2, values, 1.6, 0.01)
    with pytest.raises(tables.TableError, match="outside"):
        tables.bilinear(INDEX_1, INDEX_2, values, 0.1, 0.0005)
    with pytest.raises(tables.TableError, match="shape"):
        tables.bilinear(INDEX_1, INDEX_2, values[:-1], 0.1, 0.01)


def test_tolerances():
    assert tables.arc_tolerance(0.1) == pytest.approx(0.005)
    assert tables.arc_tolerance(0.01) == pytest.approx(0.002)
    assert tables.arc_tolerance(-0.1) == pytest.approx(0.005)
    assert tables.constraint_tolerance(0.3) == pytest.approx(0.005)


def measure_with(function, counter=None):
    def measure(points, guesses):
        if counter is not None:
            counter.extend(points)
        return {point: {"value": function(*point)} for point in points}
    return measure


def test_refine_keeps_a_bilinear_surface():
    result = tables.refine(INDEX_1, INDEX_2, measure_with(surface), tables.arc_tolerance)
    assert result.index_1 == INDEX_1 and result.index_2 == INDEX_2
    assert result.rounds == 0
    assert result.worst().ratio < 1e-9


def test_refine_catches_a_miss_only_at_the_centre():
    # 14 (x^2 + y^2) ps on a unit square: 3.5 ps at each edge middle, 7 ps at the centre
    def bowl(x, y):
        return 0.014 * (x * x + y * y)
    first = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(bowl), tables.constraint_tolerance,
                          rounds=0)
    edge = [c for c in first.checks if c.kind != "centre"]
    centre = [c for c in first.checks if c.kind == "centre"]
    assert max(c.ratio for c in edge) == pytest.approx(0.7)
    assert centre[0].ratio == pytest.approx(1.4)
    refined = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(bowl),
                            tables.constraint_tolerance)
    assert len(refined.index_1) + len(refined.index_2) > 4
    assert refined.worst().ratio <= tables.REFINE_SHARE


def test_refine_halves_the_axis_that_misses_more():
    def along_1(x, y):
        return 0.02 * x * x + 0.001 * y * y
    def along_2(x, y):
        return 0.001 * x * x + 0.02 * y * y
    first = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(along_1),
                          tables.constraint_tolerance, rounds=1)
    assert first.index_1 == [0.0, 0.5, 1.0] and first.index_2 == [0.0, 1.0]
    second = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(along_2),
                           tables.constraint_tolerance, rounds=1)
    assert second.index_1 == [0.0, 1.0] and second.index_2 == [0.0, 0.5, 1.0]


def test_refine_just_past_the_share_adds_a_point():
    allowed = 0.005 * tables.REFINE_SHARE
    def just_over(x, y):
        return 4 * allowed * 1.01 * x * x
    def just_under(x, y):
        return 4 * allowed * 0.99 * x * x
    over = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(just_over),
                         tables.constraint_tolerance, rounds=1)
    under = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(just_under),
                          tables.constraint_tolerance, rounds=1)
    assert over.index_1 == [0.0, 0.5, 1.0]
    assert under.index_1 == [0.0, 1.0]


def test_refine_reports_a_miss_it_cannot_mend():
    def step(x, y):
        return 0.0 if x < 0.3 else 1.0
    result = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(step),
                           tables.constraint_tolerance, rounds=2)
    assert result.rounds == 2
    assert result.misses()
    assert result.worst().ratio > 1


def test_refine_reuses_measured_points():
    seen = []
    def bowl(x, y):
        return 0.014 * (x * x + y * y)
    tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(bowl, seen), tables.constraint_tolerance)
    assert len(seen) == len(set(seen))


def test_refine_passes_lookup_guesses_between_points():
    given = {}

    def measure(points, guesses):
        given.update(guesses)
        return {point: {"value": surface(*point)} for point in points}
    tables.refine(INDEX_1, INDEX_2, measure, tables.arc_tolerance)
    centre = (tables.midpoint(INDEX_1, 2), tables.midpoint(INDEX_2, 1))
    assert given[centre]["value"] == pytest.approx(surface(*centre))
    assert (INDEX_1[0], INDEX_2[0]) not in given


def test_refine_fails_on_a_missing_measurement():
    def partial(points, guesses):
        return {point: {"value": 1.0} for point in points[1:]}
    with pytest.raises(tables.TableError, match="no measurement"):
        tables.refine([0.0, 1.0], [0.0, 1.0], partial, tables.constraint_tolerance)


# Two-run checks between points

def two_run(function, log):
    """Check that passes where the direct value lies within the allowance of the lookup and
    gives the value where it does not, as the constraint check does."""
    def check(points, lookups, allowances):
        found = {}
        for point in points:
            for name, lookup in lookups[point].items():
                direct = function(*point)
                log.append((point, name, lookup))
                if abs(direct - lookup) <= allowances[point][name]:
                    found.setdefault(point, {})[name] = tables.Within(
                        allowances[point][name] / 0.005, ("bracket", point))
                else:
                    found.setdefault(point, {})[name] = direct
        return found
    return check


def test_refine_with_checks_measures_no_point_twice_and_hints_a_joining_point():
    # 14 (x^2 + y^2) ps: 3.5 ps at each edge middle passes, 7 ps at the centre misses
    def bowl(x, y):
        return 0.014 * (x * x + y * y)
    measured, hints, log, shape = [], {}, [], [bowl]

    def measure(points, given):
        measured.extend(points)
        hints.update(given)
        return {point: {"value": shape[0](*point)} for point in points}

    refined = tables.refine([0.0, 1.0], [0.0, 1.0], measure, tables.constraint_tolerance,
                            check=two_run(bowl, log))
    print(refined.index_1, refined.index_2, len(measured), len(log))
    assert len(measured) == len(set(measured))
    assert refined.worst().ratio <= tables.REFINE_SHARE

    # Search a passed middle that joins the grid from its hint
    joined = [point for point in measured if point in hints]
    assert joined and all(isinstance(hints[point]["value"], tables.Within) for point in joined)
    within = [check for check in refined.checks if check.direct is None]
    assert within and all(check.ratio == pytest.approx(tables.REFINE_SHARE) for check in within)

    # Take a missed middle's value without a search: 7.5 ps off at x = 0.5
    def trough(x, y):
        return 0.03 * x * x
    measured.clear()
    shape[0] = trough
    refined = tables.refine([0.0, 1.0], [0.0, 1.0], measure, tables.constraint_tolerance,
                            check=two_run(trough, []))
    print(refined.index_1, refined.index_2, measured)
    assert refined.index_1 == [0.0, 0.5, 1.0]
    assert sorted(measured) == [(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0)]
    assert refined.tables["value"][1] == [pytest.approx(0.0075)] * 2


def test_refine_checks_again_where_the_lookup_moved():
    def bowl(x, y):
        return 0.014 * (x * x + y * y)
    log = []
    tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(bowl), tables.constraint_tolerance,
                  check=two_run(bowl, log))
    by_point = {}
    for point, name, lookup in log:
        by_point.setdefault(point, []).append(lookup)
    print(by_point)
    assert all(len(set(lookups)) == len(lookups) for lookups in by_point.values())


def test_refine_runs_committed_checks_at_the_full_bound():
    allowed = []

    def check(points, lookups, allowances):
        allowed.extend(value for point in points for value in allowances[point].values())
        return {point: {name: tables.Within(1.0) for name in lookups[point]} for point in points}
    kept = tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(lambda x, y: 0.1),
                         tables.constraint_tolerance, rounds=0, check=check, check_share=1.0)
    assert allowed and all(value == pytest.approx(0.005) for value in allowed)
    assert kept.worst().ratio == 1.0
    assert not kept.misses(1.0)


def test_refine_fails_on_a_missing_check():
    def partial(points, lookups, allowances):
        return {point: {name: tables.Within(0.8) for name in lookups[point]}
                for point in points[1:]}
    with pytest.raises(tables.TableError, match="no check"):
        tables.refine([0.0, 1.0], [0.0, 1.0], measure_with(lambda x, y: 0.1),
                      tables.constraint_tolerance, check=partial)

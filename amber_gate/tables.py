# Table grids, lookup and added points

from dataclasses import dataclass, field

import numpy as np

# Share of an arc bound at which a point is added
REFINE_SHARE = 0.8

# Rounds of added points per table (each round halves the intervals that miss)
MAX_ROUNDS = 3


class TableError(Exception):
    pass


def bilinear(index_1, index_2, values, x, y):
    """Liberty-style bilinear lookup inside the table's range."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table shape {values.shape} does not match its index "
                         f"({len(index_1)} by {len(index_2)})")
    if len(index_1) < 2 or len(index_2) < 2:
        raise TableError("lookup needs at least two points on each axis")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise TableError(f"point ({x:.6g}, {y:.6g}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def arc_tolerance(value, percent=5.0, floor=0.002):
    """Allowed error (ns) of a delay or slew: the larger of percent and floor."""
    return max(abs(value) * percent / 100.0, floor)


def constraint_tolerance(value, floor=0.005):
    return floor


@dataclass(frozen=True)
class Within:
    """Verdict of a two-run check: the direct value lies within share of the bound of the
    lookup, and detail holds what the runs showed, for a later search at the point."""
    share: float
    detail: object = None


@dataclass
class Check:
    kind: str
    where: tuple
    point: tuple
    table: str
    direct: float | None
    lookup: float
    allowed: float
    within: float | None = None

    @property
    def ratio(self):
        """Share of the bound by which lookup misses the direct value; for a two-run check
        that passed, the share it was run at, which bounds it."""
        if self.direct is None:
            return self.within
        return abs(self.lookup - self.direct) / self.allowed


@dataclass
class Refined:
    index_1: list
    index_2: list
    tables: dict
    checks: list = field(default_factory=list)
    rounds: int = 0

    def misses(self, share=1.0):
        return [check for check in self.checks if check.ratio > share]

    def worst(self):
        if not self.checks:
            raise TableError("no between-point checks were run")
        return max(self.checks, key=lambda check: check.ratio)


def midpoint(axis, i):
    return 0.5 * (axis[i] + axis[i + 1])


def check_points(index_1, index_2):
    """Middle of every interval along each axis, and the centre of every rectangle."""
    points = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2)):
            points.append(("axis_1", (i, j), (midpoint(index_1, i), index_2[j])))
    for i in range(len(index_1)):
        for j in range(len(index_2) - 1):
            points.append(("axis_2", (i, j), (index_1[i], midpoint(index_2, j))))
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            points.append(("centre", (i, j), (midpoint(index_1, i), midpoint(index_2, j))))
    return points


def splits(checks, share):
    """Intervals to halve on each axis; a missed centre halves the axis that misses more."""
    axis_1, axis_2 = set(), set()
    worst = {}
    for check in checks:
        key = (check.kind, check.where)
        worst[key] = max(worst.get(key, 0.0), check.ratio)
    for (kind, (i, j)), ratio in worst.items():
        if ratio <= share:
            continue
        if kind == "axis_1":
            axis_1.add(i)
        elif kind == "axis_2":
            axis_2.add(j)
        else:
            along_1 = max(worst.get(("axis_1", (i, j)), 0.0), worst.get(("axis_1", (i, j + 1)), 0.0))
            along_2 = max(worst.get(("axis_2", (i, j)), 0.0), worst.get(("axis_2", (i + 1, j)), 0.0))
            if along_1 >= along_2:
                axis_1.add(i)
            else:
                axis_2.add(j)
    return axis_1, axis_2


def refine(index_1, index_2, measure, tolerance, share=REFINE_SHARE, rounds=MAX_ROUNDS,
           check=None, check_share=None, on_round=None):
    """Measure a grid and add points until bilinear lookup between points is within share of
    the tolerance. measure(points, hints) returns {point: {table: value}}; tolerance(value)
    gives the allowed error.

    Without check, every point between the grid is measured too, with the current lookup
    there as its hint. With check, check(points, lookups, allowances) decides each one by
    two runs at check_share of the bound (share when not given) and returns {point: {table:
    Within or value}}, a value where the check missed. A point between the grid that joins
    it later is measured with its Within verdicts as hints. on_round(number) is called as
    each round starts."""
    check_share = share if check_share is None else check_share
    cache, verdicts = {}, {}

    def fetch(points, hints=None):
        missing = [p for p in dict.fromkeys(points) if p not in cache]
        if missing:
            found = measure(missing, hints or {})
            for point in missing:
                if point not in found:
                    raise TableError(f"no measurement returned for point {point}")
            cache.update(found)

    def checked(planned, names, tables, index_1, index_2):
        """Verdict or value of every table at every point between the grid."""
        lookups, allowances = {}, {}
        for _, _, point in planned:
            for name in names:
                if point in cache:
                    continue
                lookup = bilinear(index_1, index_2, tables[name], *point)
                allowed = check_share * tolerance(lookup)
                kept = verdicts.get((point, name))
                if kept is not None and kept[:2] == (lookup, allowed):
                    continue
                lookups.setdefault(point, {})[name] = lookup
                allowances.setdefault(point, {})[name] = allowed
        if lookups:
            found = check(list(lookups), lookups, allowances)
            for point, by_name in lookups.items():
                for name in by_name:
                    result = found.get(point, {}).get(name)
                    if result is None:
                        raise TableError(f"no check returned for {name} at point {point}")
                    verdicts[(point, name)] = (lookups[point][name], allowances[point][name],
                                               result)

    index_1, index_2 = list(index_1), list(index_2)
    names = []
    for round_number in range(rounds + 1):
        if on_round is not None:
            on_round(round_number)
        grid = [(x, y) for x in index_1 for y in index_2]

        # Hand a point that joins the grid what its checks found, and take it as measured
        # where every check missed and so gave its value
        hints = {}
        for (point, name), (_, _, result) in verdicts.items():
            if point not in cache and point in grid:
                hints.setdefault(point, {})[name] = result
        for point, found in list(hints.items()):
            if sorted(found) == names and not any(isinstance(value, Within)
                                                  for value in found.values()):
                cache[point] = found
                del hints[point]
        fetch(grid, hints)
        names = sorted(cache[grid[0]])
        tables = {name: [[cache[(x, y)][name] for y in index_2] for x in index_1]
                  for name in names}

        planned = check_points(index_1, index_2)
        if check is None:
            guesses = {point: {name: bilinear(index_1, index_2, tables[name], *point)
                               for name in names} for _, _, point in planned}
            fetch([point for _, _, point in planned], guesses)
        else:
            checked(planned, names, tables, index_1, index_2)
        checks = []
        for kind, where, point in planned:
            for name in names:
                lookup = bilinear(index_1, index_2, tables[name], *point)
                if point in cache:
                    direct = cache[point][name]
                    checks.append(Check(kind, where, point, name, direct, lookup,
                                        tolerance(direct)))
                    continue
                result = verdicts[(point, name)][2]
                if isinstance(result, Within):
                    checks.append(Check(kind, where, point, name, None, lookup,
                                        tolerance(lookup), result.share))
                else:
                    checks.append(Check(kind, where, point, name, result, lookup,
                                        tolerance(result)))

        result = Refined(index_1, index_2, tables, checks, round_number)
        axis_1, axis_2 = splits(checks, share)
        if not axis_1 and not axis_2 or round_number == rounds:
            return result
        index_1 = sorted(index_1 + [midpoint(index_1, i) for i in axis_1])
        index_2 = sorted(index_2 + [midpoint(index_2, j) for j in axis_2])
    raise TableError("refinement ended without a result")

# Cell characterisation with the chosen method

import json
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import (cells, constraints, digest, extract, kit, liberty, measure, methods, power, pulse,
               spice, tables)
from .constraints import Point
from .progress import Tracker, say


# Stated in every measurement file beside the checks
CHECK_NOTE = (
    "A between-point check of a constraint table passes on two runs, at 0.8 of the 5 ps bound "
    "(at the full bound on a committed grid) above and below the lookup, and is recorded as "
    "within that share, with no direct value. Only a check that misses is searched to 0.1 ps. "
    "The exact between-point error of a constraint table comes from the method comparison and "
    "the accuracy gate, not from the refinement.")


class CharacteriseError(Exception):
    pass


class Pool:
    """Worker threads, each with its own run folder and ngspice session for one cell."""

    def __init__(self, cell, corner, workers=None, method=methods.CHOSEN):
        self.cell, self.corner, self.method = cell, corner, method
        self.workers = workers or spice.jobs()
        self.local = threading.local()
        self.sessions = []
        self.lock = threading.Lock()
        self.executor = ThreadPoolExecutor(max_workers=self.workers)
        self.tracker = Tracker(cell.short, " ".join(reversed(corner.folder())), self.workers)
        self.round = 0

    def session(self):
        if getattr(self.local, "session", None) is None:
            with self.lock:
                number = len(self.sessions)
                folder = spice.run_folder(*self.corner.folder(), self.cell.short,
                                          f"worker-{number}")
                self.sessions.append(None)
            session = methods.open_session(self.cell, self.corner, folder, self.method)
            with self.lock:
                self.sessions[number] = session
            self.local.session = session
        return self.local.session

    def map(self, task, items, arc=None, kind=None):
        """Run task on every item; with arc and kind, count the items as done points."""
        results = list(self.executor.map(lambda item: task(self.session(), item), items))
        if arc is not None:
            cpu_s = sum(cpu for session in self.sessions if session
                        for _, cpu in session.tally.values())
            self.tracker.finished(arc, kind, len(items), self.round, self.transients(), cpu_s)
        return results

    def run(self, task, items):
        """Run a task that needs no session on every item, in the pool's threads."""
        return list(self.executor.map(task, items))

    def start_round(self, number):
        self.round = number

    def transients(self):
        return sum(session.transients for session in self.sessions if session)

    def kinds(self):
        """Transients and ngspice CPU by kind of run, with each session's model load and
        commands outside its transients as their own kind."""
        found = {}
        for session in self.sessions:
            if not session:
                continue
            counted = 0.0
            for kind, (transients, cpu_s) in session.tally.items():
                entry = found.setdefault(kind, [0, 0.0])
                entry[0] += transients
                entry[1] += cpu_s
                counted += cpu_s
            entry = found.setdefault("session load", [0, 0.0])
            entry[1] += session.cpu_seconds() - counted
        return {kind: {"transients": transients, "cpu_s": round(cpu_s, 1)}
                for kind, (transients, cpu_s) in sorted(found.items())}

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)
        for session in self.sessions:
            if session:
                session.close()


def delay_arc(pool, arc, index_1, index_2, rounds=tables.MAX_ROUNDS, leakage_w=0.0):
    """Refined delay and slew tables of one arc, and the internal energy of its output edges
    beyond the cell's leakage (W) on the final grid, the largest over the side states."""
    cell, corner = pool.cell, pool.corner
    states = {direction: methods.delay_states(cell, arc, direction)
              for direction in ("rise", "fall")}
    energies = {}

    def task(session, item):
        (slew, load), direction, number = item
        with spice.counting(session, "delay point"):
            return power.delay_point(session, cell, corner, arc, direction, slew, load,
                                     leakage_w, pool.method, states[direction][number])

    def run(points, guesses):
        # Run every side state and keep the slowest of each table
        items = [(point, direction, number) for point in points
                 for direction in ("rise", "fall") for number in range(len(states[direction]))]
        results = dict(zip(items, pool.map(task, items, arc.name, "delay point")))
        found = {}
        for point in points:
            figures = {}
            for direction in ("rise", "fall"):
                figures.update(methods.slowest(
                    {f"cell_{direction}": results[(point, direction, number)][0],
                     f"{direction}_transition": results[(point, direction, number)][1]}
                    for number in range(len(states[direction]))))
                energies.setdefault(point, {})[f"{direction}_power"] = power.largest(
                    results[(point, direction, number)][2]
                    for number in range(len(states[direction])))
            found[point] = figures
        return found

    refined = tables.refine(index_1, index_2, run, tables.arc_tolerance, rounds=rounds,
                            on_round=pool.start_round)
    refined.power = {name: [[energies[(x, y)][name] for y in refined.index_2]
                            for x in refined.index_1] for name in power.POWER_TABLES}
    return refined


def constraint_arc(pool, arc, index_1, index_2, load, rounds=tables.MAX_ROUNDS,
                   check_share=tables.REFINE_SHARE):
    """Constraint tables of one arc: grid points searched to the resolution, points between
    them checked by two runs at check_share of the bound."""
    cell, corner = pool.cell, pool.corner
    store = constraints.Store()
    names = {direction: f"{direction}_constraint" for direction in ("rise", "fall")}

    def grid_task(session, item):
        (related, data), direction, hint = item
        if isinstance(hint, float):
            return hint
        point = Point(arc, direction, related, data)
        return constraints.measure_point(session, cell, corner, point, load, pool.method, store,
                                         hint)

    def measure(points, hints):
        items = [(point, direction, hints.get(point, {}).get(names[direction]))
                 for point in points for direction in ("rise", "fall")]
        results = {item[:2]: value for item, value in
                   zip(items, pool.map(grid_task, items, arc.name, "grid point"))}
        return {point: {names[direction]: results[(point, direction)]
                        for direction in ("rise", "fall")} for point in points}

    def check_task(session, item):
        (related, data), direction, lookup, allowance = item
        point = Point(arc, direction, related, data)
        return constraints.check_at(session, cell, corner, point, load, lookup, allowance,
                                    check_share, pool.method, store)

    def check(points, lookups, allowances):
        items = [(point, direction, lookups[point][names[direction]],
                  allowances[point][names[direction]])
                 for point in points for direction in ("rise", "fall")
                 if names[direction] in lookups[point]]
        found = {}
        for item, result in zip(items, pool.map(check_task, items, arc.name, "check")):
            found.setdefault(item[0], {})[names[item[1]]] = result
        missed = sum(not isinstance(result, tables.Within) for result in
                     (value for by_name in found.values() for value in by_name.values()))
        if missed:
            say(f"  {arc.name}: {missed} of {len(items)} two-run checks missed")
        return found

    return tables.refine(index_1, index_2, measure, tables.constraint_tolerance, rounds=rounds,
                         check=check, check_share=check_share, on_round=pool.start_round)


def capacitances(pool):
    cell, corner = pool.cell, pool.corner
    items = []
    for pin in cell.inputs:
        for side in cell.capacitance_side.get(pin, ({},)):
            for direction in ("rise", "fall"):
                items.append((pin, tuple(sorted(side.items())), direction))

    def task(session, item):
        pin, side, direction = item
        with spice.counting(session, "capacitance"):
            return power.measure_capacitance(session, cell, corner, pin, dict(side), direction)

    values = dict(zip(items, pool.map(task, items, "pins", "capacitance run")))
    pins = {}
    for pin in cell.inputs:
        entry = {"direction": "input"}
        for direction in ("rise", "fall"):
            # Keep the largest charge over the side states
            entry[f"{direction}_capacitance"] = max(
                value for (name, _, edge), value in values.items()
                if name == pin and edge == direction)
        pins[pin] = entry
    return pins


def input_energies(pool, leakage_w):
    """Rise and fall energy of each input over its slew index, in every state where the input
    moves no output, one entry with its when per state. An input that moves an output in
    every state (an inverter's) gets none."""
    cell, corner = pool.cell, pool.corner
    items = []
    for pin in cell.inputs:
        for side, stored, when in power.input_cases(cell, pin):
            for slew in power.kit_input_grid(cell, pin):
                items.append((pin, when, tuple(sorted(side.items())), stored, slew))

    def task(session, item):
        pin, _, side, stored, slew = item
        with spice.counting(session, "input energy"):
            return power.measure_input_energy(session, cell, corner, pin, dict(side), stored,
                                              slew, leakage_w)

    values = dict(zip(items, pool.map(task, items, "pins", "input energy run")))
    found = {}
    for pin in cell.inputs:
        for _, _, when in power.input_cases(cell, pin):
            entry = {"when": when, "index_1": power.kit_input_grid(cell, pin)}
            for direction in ("rise", "fall"):
                entry[f"{direction}_power"] = [
                    value[direction] for key, value in values.items()
                    if key[0] == pin and key[1] == when]
            found.setdefault(pin, []).append(entry)
    return found


def pulse_widths(pool, load):
    """min_pulse_width tables of every clock and enable pin: the shortest passing pulse of
    each level over the pin's slew index, the largest over the level's jobs."""
    cell, corner = pool.cell, pool.corner
    items = []
    for pin in pulse.pulse_pins(cell):
        for level in (1, 0):
            for case in pulse.cases(cell, pin, level):
                for slew in pulse.pulse_grid(cell, pin):
                    items.append((case, slew))

    def task(session, item):
        case, slew = item
        with spice.counting(session, "pulse width"):
            return pulse.PulseSearch(session, cell, corner, case, slew, load,
                                     pool.method).locate()

    values = dict(zip(items, pool.map(task, items, "pulses", "pulse search")))
    found = []
    for pin in pulse.pulse_pins(cell):
        slews = pulse.pulse_grid(cell, pin)
        # Keep each job's widths beside the written largest
        jobs = [{"level": level, "job": case.job, "direction": case.direction,
                 "rule": case.rule, "widths": [values[(case, slew)] for slew in slews]}
                for level in (1, 0) for case in pulse.cases(cell, pin, level)]
        found.append({"pin": pin, "related_output": cell.outputs[0], "index_1": slews,
                      "tables": {pulse.TABLES[level]: [
                          pulse.widest(value for (case, at), value in values.items()
                                       if case.pin == pin and case.level == level and
                                       at == slew) for slew in slews]
                          for level in (1, 0)},
                      "jobs": jobs})
    return found


def rules(cell, arc):
    """Pass rule of each edge and side assignment, as recorded in the measurement file."""
    found = {}
    for direction in ("rise", "fall"):
        entries = []
        for case in constraints.cases(cell, Point(arc, direction, 0.0, 0.0)):
            if case is None:
                entries.append({"rule": arc.rule})
            else:
                entry = {"side": dict(case.side), "stored": case.stored, "rule": case.rule}
                if case.moved:
                    entry["moved"] = case.moved
                entries.append(entry)
        found[direction] = entries
    return found


def miss_text(refined):
    """Worst between-point miss of a refined arc, in words."""
    worst = refined.worst()
    error = abs(worst.lookup - worst.direct)
    return (f"{worst.table} lookup misses a direct run by {error * 1000:.2f} ps "
            f"({100 * error / max(abs(worst.direct), 1e-12):.1f} %) at "
            f"({worst.point[0]:.6g}, {worst.point[1]:.6g}), {worst.ratio:.2f} times its bound")


def record(arcs, withheld, arc, refined, extra):
    """File a refined arc, or withhold it when lookup between points misses its bound."""
    entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type}
    if refined.worst().ratio > 1.0:
        withheld.append({**entry, "error": miss_text(refined)})
        say(f"  withheld {arc.name}: {miss_text(refined)}")
        return
    arcs.append({**entry, **extra, "index_1": refined.index_1, "index_2": refined.index_2,
                 "tables": refined.tables})


def record_committed(arcs, failures, arc, refined, extra):
    """File an arc run on its committed grid; a miss past the bound goes to failures."""
    misses = refined.misses(1.0)
    if misses:
        failures.append(f"{arc.name}: {miss_text(refined)} "
                        f"({len(misses)} of {len(refined.checks)} checks past the bound)")
        say(f"  failed {arc.name}: {miss_text(refined)}")
    arcs.append({"pin": arc.pin, "related_pin": arc.related_pin,
                 "timing_type": arc.timing_type, **extra, "index_1": refined.index_1,
                 "index_2": refined.index_2, "tables": refined.tables})


def committed_grids(path, cell):
    """Index pair of every arc of the cell in a committed Liberty file, keyed by arc name.
    The file must hold this cell alone, with exactly the arcs and tables of the cell table."""
    found = liberty.read_arcs(path)
    others = sorted(set(found) - {cell.name})
    if others:
        raise CharacteriseError(f"{path}: holds {', '.join(others)}, expected {cell.name} alone")
    if cell.name not in found:
        raise CharacteriseError(f"{path}: holds no cell {cell.name}")

    # Match the file's arcs to the cell table
    listed = {arc.name: arc for arc in cell.arcs}
    grids = {}
    for entry in found[cell.name]:
        name = f"{entry['related_pin']}_{entry['pin']}_{entry['timing_type']}"
        if name not in listed:
            raise CharacteriseError(f"{path}: arc {name} is not an arc of {cell.name} in the "
                                    "cell table")
        if name in grids:
            raise CharacteriseError(f"{path}: arc {name} appears twice")
        names = measure.DELAY_TABLES if listed[name].kind == "delay" \
            else measure.CONSTRAINT_TABLES
        if sorted(entry["tables"]) != sorted(names):
            raise CharacteriseError(f"{path}: arc {name} holds {', '.join(entry['tables'])}, "
                                    f"expected {', '.join(names)}")
        grids[name] = (entry["index_1"], entry["index_2"])
    missing = [name for name in listed if name not in grids]
    if missing:
        raise CharacteriseError(f"{path}: arc {', '.join(missing)} of the cell table is "
                                "missing")
    return grids


def summary(refined):
    """Checks of a refined arc. A two-run check that passed has no direct value, and its
    ratio is the share it was run at, which bounds the error."""
    worst = refined.worst()
    within = [check for check in refined.checks if check.direct is None]
    return {"rounds": refined.rounds, "checks": len(refined.checks),
            "two_run_passes": len(within),
            "worst_ratio": round(worst.ratio, 4), "worst_table": worst.table,
            "worst_point": list(worst.point), "worst_direct": worst.direct,
            "worst_lookup": worst.lookup, "worst_within": worst.direct is None}


def cost_lines(kinds):
    """Table of transients and CPU by kind of run, for the end of a run."""
    lines = [f"  {'kind of run':<22} {'transients':>10} {'CPU (s)':>10}"]
    for kind, entry in kinds.items():
        lines.append(f"  {kind:<22} {entry['transients']:>10} {entry['cpu_s']:>10.1f}")
    return lines


def expected_points(cell, arc, index_1, index_2):
    """Points of the first round of an arc, as (kind, count) pairs."""
    between = len(tables.check_points(index_1, index_2))
    grid = len(index_1) * len(index_2)
    if arc.kind == "delay":
        states = sum(len(methods.delay_states(cell, arc, direction))
                     for direction in ("rise", "fall"))
        return [("delay point", (grid + between) * states)]
    return [("grid point", 2 * grid), ("check", 2 * between)]


def arc_rounds(cell, rounds):
    """Rounds of added points of every arc, from the rerun rows ({arc: rounds})."""
    try:
        return digest.rounds_entry(cell, rounds or {})
    except digest.DigestError as error:
        raise CharacteriseError(str(error)) from None


def characterise(cell_name, corner_name, workers=None, method=methods.CHOSEN,
                 grids_from=None, rounds=None, netlist="plain"):
    """Measure every arc of a cell and write its measurement file whole. rounds gives the
    rounds of added points of arcs that need more than the default. An extracted netlist
    starts from the grid of the cell's plain written file and adds points by the same rule."""
    cell = cells.cell(cell_name)
    corner = kit.corner(corner_name, netlist)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = None

    # Refuse an extracted netlist that does not match the kit's subcircuit
    if netlist != "plain":
        try:
            extract.checked(cell.name)
        except extract.ExtractError as error:
            raise CharacteriseError(str(error)) from None

    # Choose kit grids with added points, the plain written grid with added points, or a
    # committed grid as it stands
    if grids_from is None and netlist == "plain":
        committed, by_arc = None, arc_rounds(cell, rounds)
        made_from = digest.record(cell, corner, rounds or {})
        say(f"characterising {cell.name} at {corner.name} with {method.name}")
    elif grids_from is None:
        plain_file = liberty.written_file(spice.ROOT, corner.name, cell.name)
        start, by_arc = committed_grids(plain_file, cell), arc_rounds(cell, rounds)
        committed = None
        made_from = digest.record(cell, corner, rounds or {}, start=start)
        say(f"characterising {cell.name} {netlist} at {corner.name} with {method.name}, "
            f"from the grid of {plain_file.relative_to(spice.ROOT)}")
    else:
        if rounds:
            raise CharacteriseError("a committed grid is run as it stands, with no rounds")
        committed = committed_grids(grids_from, cell)
        by_arc = {arc.name: 0 for arc in cell.arcs}
        made_from = digest.record(cell, corner, json.dumps(committed, sort_keys=True))
        say(f"characterising {cell.name} at {corner.name} with {method.name} "
            f"on the grid of {grids_from}")

    def grid(arc):
        if committed is not None:
            return committed[arc.name]
        if start is not None:
            return start[arc.name]
        if arc.kind == "delay":
            return kit.kit_delay_grid(cell.name, arc.pin, arc.related_pin)
        return kit.kit_constraint_grid(cell.name, arc.pin, arc.related_pin, arc.timing_type)

    def file_arc(arc, refined, extra):
        if committed is None:
            record(arcs, withheld, arc, refined, extra)
        else:
            record_committed(arcs, failures, arc, refined, extra)
        checks.append({"arc": arc.name, **summary(refined)})

    pool = Pool(cell, corner, workers, method)
    arcs, withheld, failures, checks, loads = [], [], [], [], {}
    try:
        # Plan the first round of every arc
        grids = {arc.name: grid(arc) for arc in cell.arcs}
        for arc in cell.arcs:
            for kind, count in expected_points(cell, arc, *grids[arc.name]):
                pool.tracker.expect(arc.name, kind, count)

        pins = capacitances(pool)
        leakage = power.leakage(cell, corner, spice.run_folder(*corner.folder(), cell.short,
                                                               "leakage"), runner=pool.run)
        leakage_w = leakage["cell"] * kit.kit_header().leakage_watts()
        for pin, entry in input_energies(pool, leakage_w).items():
            pins[pin]["power"] = entry
        for arc in cell.delay_arcs():
            index_1, index_2 = grids[arc.name]
            loads[arc.pin] = index_2
            refined = delay_arc(pool, arc, index_1, index_2, by_arc[arc.name], leakage_w)
            file_arc(arc, refined, {"timing_sense": arc.timing_sense, "power": refined.power})
        pulses = pulse_widths(pool, min(min(values) for values in loads.values())) \
            if pulse.pulse_pins(cell) else []

        # Run constraints at the lightest load of the delay grids
        for arc in cell.constraint_arcs():
            index_1, index_2 = grids[arc.name]
            load = min(min(values) for values in loads.values())
            refined = constraint_arc(pool, arc, index_1, index_2, load, by_arc[arc.name],
                                     1.0 if committed is not None else tables.REFINE_SHARE)
            file_arc(arc, refined, {"rules": rules(cell, arc), "load": load})
        transients = pool.transients()
        kinds = pool.kinds()
    finally:
        pool.close()

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Stop before writing when a committed grid misses its bound
    if failures:
        say(f"stopped {cell.name}: {transients} transients, {cpu:.0f} s CPU, "
            f"{time.time() - started:.0f} s wall")
        raise CharacteriseError(f"{cell.name} at {corner.name} misses its between-point bound "
                                f"on the grid of {grids_from}:\n  " + "\n  ".join(failures))

    for pin in cell.outputs:
        pins[pin] = {"direction": "output", "max_capacitance": max(loads[pin])}
    data = {
        "format": measure.FORMAT, "cell": cell.name, "corner": corner.name,
        "netlist": corner.netlist, "vdd": corner.vdd, "temp": corner.temp,
        "method": method.name,
        "units": {"time": "ns", "capacitance": "pF"}, "digest": made_from,
        "rounds": {name: count for name, count in by_arc.items()
                   if count != tables.MAX_ROUNDS} if committed is None else {},
        "pins": pins, "arcs": arcs, "withheld": withheld, "checks": checks,
        "leakage": leakage, "pulses": pulses,
        "check_note": CHECK_NOTE,
        "runs": {"transients": transients, "cpu_s": round(cpu, 1),
                 "wall_s": round(time.time() - started, 1), "by_kind": kinds},
    }
    path = measure.path_for(spice.ROOT, corner.name, cell.name, corner.netlist)
    measure.save(path, data)
    say(f"wrote {path.relative_to(spice.ROOT)}: {transients} transients, "
        f"{cpu:.0f} s CPU, {time.time() - started:.0f} s wall")
    for line in cost_lines(kinds):
        say(line)
    return data

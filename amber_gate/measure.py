# Measurement files

import json
import math
import os
from pathlib import Path

from .kit import NETLISTS

FORMAT = "amber-gate measurements 2"

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
POWER_TABLES = ("rise_power", "fall_power")
PULSE_TABLES = ("rise_constraint", "fall_constraint")


class MeasureError(Exception):
    pass


def path_for(root, corner, cell, netlist="plain"):
    """build/measure/CORNER/CELL.json, or build/measure/extracted/CORNER/CELL.json."""
    if netlist not in NETLISTS:
        raise MeasureError(f"unknown netlist kind {netlist!r}")
    folder = Path(root) / "build" / "measure"
    if netlist != "plain":
        folder = folder / netlist
    return folder / corner / f"{cell}.json"


def _check_axis(where, values):
    if not isinstance(values, list) or len(values) < 2:
        raise MeasureError(f"{where}: index needs at least two values")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError(f"{where}: index holds a non-numeric value")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"{where}: index is not strictly increasing")


def _check_table(where, table, rows, columns):
    if not isinstance(table, list) or len(table) != rows:
        raise MeasureError(f"{where}: expected {rows} rows")
    for row in table:
        if not isinstance(row, list) or len(row) != columns:
            raise MeasureError(f"{where}: expected {columns} columns in every row")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in row):
            raise MeasureError(f"{where}: table holds a missing or non-numeric value")


def _check_row(where, values, length):
    if not isinstance(values, list) or len(values) != length:
        raise MeasureError(f"{where}: expected {length} values")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
               for v in values):
        raise MeasureError(f"{where}: holds a missing or non-numeric value")


def _check_leakage(entry):
    if not isinstance(entry, dict):
        raise MeasureError("leakage entry is missing")
    states = entry.get("states")
    if not isinstance(states, list) or not states:
        raise MeasureError("leakage entry holds no state")
    for state in states:
        if not isinstance(state, dict) or not isinstance(state.get("when"), str) or \
                not state["when"]:
            raise MeasureError("leakage state lacks its when")
        for key in ("value", "check"):
            value = state.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or \
                    not math.isfinite(value) or not value > 0:
                raise MeasureError(f"leakage state {state['when']}: {key} {value!r} is not a "
                                   "positive number")
    whens = [state["when"] for state in states]
    if len(set(whens)) != len(whens):
        raise MeasureError("leakage entry lists a state twice")
    value = entry.get("cell")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise MeasureError(f"cell leakage {value!r} is not a positive number")


def _check_pulses(entries, pins):
    if not isinstance(entries, list):
        raise MeasureError("pulse entry is missing")
    for entry in entries:
        where = f"min_pulse_width of {entry.get('pin')}"
        if entry.get("pin") not in pins or entry.get("related_output") not in pins:
            raise MeasureError(f"{where}: pin not declared")
        _check_axis(where + " index_1", entry.get("index_1"))
        tables = entry.get("tables", {})
        if sorted(tables) != sorted(PULSE_TABLES):
            raise MeasureError(f"{where}: tables must be exactly {', '.join(PULSE_TABLES)}")
        for name in PULSE_TABLES:
            _check_row(f"{where} {name}", tables[name], len(entry["index_1"]))
            if not all(value > 0 for value in tables[name]):
                raise MeasureError(f"{where} {name}: a width is not positive")
        _check_pulse_jobs(where, entry.get("jobs"), tables, len(entry["index_1"]))


def _check_pulse_jobs(where, jobs, tables, count):
    """Widths of each pulse job, which a file restated from Liberty does not have; each
    table must be the largest of its level's jobs."""
    if jobs is None:
        return
    if not isinstance(jobs, list) or not jobs:
        raise MeasureError(f"{where}: jobs must be a list of pulse jobs")
    for job in jobs:
        if not isinstance(job, dict) or job.get("level") not in (0, 1) or \
                not isinstance(job.get("job"), str):
            raise MeasureError(f"{where}: pulse job {job!r} has no level and job")
        _check_row(f"{where} {job['job']}", job.get("widths"), count)
    for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
        rows = [job["widths"] for job in jobs if job["level"] == level]
        if not rows or [max(column) for column in zip(*rows)] != list(tables[name]):
            raise MeasureError(f"{where} {name}: not the largest of its jobs")


def validate(data):
    """Raise MeasureError unless data is a complete measurement record."""
    if data.get("format") != FORMAT:
        raise MeasureError(f"not a measurement file (format {data.get('format')!r})")
    for key in ("cell", "corner", "vdd", "temp", "method", "pins", "arcs"):
        if key not in data:
            raise MeasureError(f"measurement file lacks {key!r}")
    if data.get("netlist", "plain") not in NETLISTS:
        raise MeasureError(f"netlist kind {data['netlist']!r} is not one of "
                           f"{', '.join(NETLISTS)}")
    for name, pin in data["pins"].items():
        direction = pin.get("direction")
        if direction == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                value = pin.get(key)
                if not isinstance(value, (int, float)) or not value > 0:
                    raise MeasureError(f"pin {name}: {key} missing or not positive")
            if "power" in pin:
                entries = pin["power"]
                if not isinstance(entries, list) or not entries:
                    raise MeasureError(f"pin {name}: power holds no state")
                for entry in entries:
                    when = entry.get("when") if isinstance(entry, dict) else None
                    if not isinstance(when, str) or not when:
                        raise MeasureError(f"pin {name}: a power entry lacks its when")
                    where = f"pin {name} when {when}"
                    _check_axis(f"{where} index_1", entry.get("index_1"))
                    for key in POWER_TABLES:
                        _check_row(f"{where} {key}", entry.get(key), len(entry["index_1"]))
                whens = [entry["when"] for entry in entries]
                if len(set(whens)) != len(whens):
                    raise MeasureError(f"pin {name}: power lists a state twice")
        elif direction == "output":
            if not pin.get("max_capacitance", 0) > 0:
                raise MeasureError(f"pin {name}: max_capacitance missing")
        else:
            raise MeasureError(f"pin {name}: unknown direction {direction!r}")
    for arc in data["arcs"]:
        where = f"arc {arc.get('related_pin')} -> {arc.get('pin')} {arc.get('timing_type')}"
        if arc.get("pin") not in data["pins"] or arc.get("related_pin") not in data["pins"]:
            raise MeasureError(f"{where}: pin not declared")
        timing_type = arc.get("timing_type")
        if timing_type in DELAY_TYPES:
            names = DELAY_TABLES
        elif timing_type in CONSTRAINT_TYPES:
            names = CONSTRAINT_TABLES
        else:
            raise MeasureError(f"{where}: unknown timing_type")
        _check_axis(where + " index_1", arc.get("index_1"))
        _check_axis(where + " index_2", arc.get("index_2"))
        tables = arc.get("tables", {})
        if sorted(tables) != sorted(names):
            raise MeasureError(f"{where}: tables must be exactly {', '.join(names)}")
        for name in names:
            _check_table(f"{where} {name}", tables[name], len(arc["index_1"]), len(arc["index_2"]))
        if timing_type in DELAY_TYPES:
            energies = arc.get("power")
            if not isinstance(energies, dict) or sorted(energies) != sorted(POWER_TABLES):
                raise MeasureError(f"{where}: power must hold exactly "
                                   f"{', '.join(POWER_TABLES)}")
            for name in POWER_TABLES:
                _check_table(f"{where} {name}", energies[name], len(arc["index_1"]),
                             len(arc["index_2"]))
    _check_leakage(data.get("leakage"))
    _check_pulses(data.get("pulses"), data["pins"])
    made_from = data.get("digest")
    if made_from is not None and not (isinstance(made_from, dict) and
                                      isinstance(made_from.get("value"), str) and
                                      isinstance(made_from.get("parts"), dict)):
        raise MeasureError("digest entry needs a value and its parts")
    for arc in data.get("withheld", []):
        for key in ("pin", "related_pin", "timing_type", "error"):
            if not isinstance(arc.get(key), str) or not arc[key]:
                raise MeasureError(f"withheld arc lacks {key!r}")
    return data


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: measurement file is missing") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not valid JSON ({error})") from None
    try:
        return validate(data)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def save(path, data):
    """Write a measurement file whole or not at all, so a stopped run leaves no partial one."""
    validate(data)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)

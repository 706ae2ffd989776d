# Measurement files

import json
import math
import os
from pathlib import Path

FORMAT = "amber-gate measurements 1"

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


class MeasureError(Exception):
    pass


def path_for(root, corner, cell):
    return Path(root) / "build" / "measure" / corner / f"{cell}.json"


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


def validate(data):
    """Raise MeasureError unless data is a complete measurement record."""
    if data.get("format") != FORMAT:
        raise MeasureError(f"not a measurement file (format {data.get('format')!r})")
    for key in ("cell", "corner", "vdd", "temp", "method", "pins", "arcs"):
        if key not in data:
            raise MeasureError(f"measurement file lacks {key!r}")
    for name, pin in data["pins"].items():
        direction = pin.get("direction")
        if direction == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                value = pin.get(key)
                if not isinstance(value, (int, float)) or not value > 0:
                    raise MeasureError(f"pin {name}: {key} missing or not positive")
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

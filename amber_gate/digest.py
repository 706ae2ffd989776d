# Measurement digests

import ast
import hashlib
import json
import re
from dataclasses import asdict
from pathlib import Path

from . import kit, tables

ROOT = Path(__file__).resolve().parent.parent

# Modules whose code a measurement runs. liberty.py, kitmedian.py and this module only write
# and judge what was measured, so a change there leaves every measurement current.
CODE = ("cells", "characterise", "constraints", "crossing", "kit", "log", "logic", "methods",
        "power", "pulse", "raw", "spice", "sweep", "tables")
DECKS = ("cell_tb.spice", "leakage_tb.spice")
EXTRACT_SCRIPT = Path("extract", "cell.tcl")

# Module-level tables that enter the digest as their own entries, so that adding a cell or a
# corner leaves the others current
OWN_ENTRIES = {"cells": ("CELLS",), "kit": ("CORNERS",)}

LENGTH = 16


class DigestError(Exception):
    pass


def _hash(text):
    data = text.encode() if isinstance(text, str) else text
    return hashlib.sha256(data).hexdigest()[:LENGTH]


# Code and decks

def _drop_docstring(node):
    body = getattr(node, "body", None)
    if isinstance(body, list) and body and isinstance(body[0], ast.Expr) and \
            isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
        node.body = body[1:] or [ast.Pass()]


def _is_own_entry(node, module):
    """A cell or corner entry, or the table that gathers them."""
    if not isinstance(node, ast.Assign):
        return False
    names = [target.id for target in node.targets if isinstance(target, ast.Name)]
    if any(name in OWN_ENTRIES.get(module, ()) for name in names):
        return True
    value = node.value
    return module == "cells" and isinstance(value, ast.Call) and \
        isinstance(value.func, ast.Name) and value.func.id == "Cell"


def code_text(path):
    """A module as its syntax tree, without comments, docstrings, layout or own entries."""
    path = Path(path)
    try:
        tree = ast.parse(path.read_text(), str(path))
    except FileNotFoundError:
        raise DigestError(f"{path}: source file is missing") from None
    except SyntaxError as error:
        raise DigestError(f"{path}: does not parse ({error.msg}, line {error.lineno})") from None
    tree.body = [node for node in tree.body if not _is_own_entry(node, path.stem)]
    for node in ast.walk(tree):
        _drop_docstring(node)
    return ast.dump(tree, include_attributes=False)


def deck_text(path):
    """A deck template without its comment lines and blank lines."""
    path = Path(path)
    if not path.is_file():
        raise DigestError(f"{path}: deck template is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    return "\n".join(line for line in lines if line and not line.startswith("*"))


# Cell, corner and kit entries

def cell_entry(cell):
    """What a measurement reads of a cell entry; function, statetable, test_cell and the
    clock-gate pin roles are written into Liberty only."""
    return {
        "name": cell.name, "inputs": list(cell.inputs), "outputs": list(cell.outputs),
        "clocks": list(cell.clocks), "arcs": [asdict(arc) for arc in cell.arcs],
        "capacitance_side": {pin: [sorted(side.items()) for side in sides]
                             for pin, sides in sorted(cell.capacitance_side.items())},
        "latch": cell.latch and {key: cell.latch[key] for key in ("data_in", "enable")},
        "ff": cell.ff and {key: cell.ff[key] for key in ("variables", "clocked_on",
                                                          "next_state")},
        "clock_gate": cell.clock_gate and {key: cell.clock_gate[key]
                                           for key in ("clock", "enable")},
        "scan_mux": cell.scan_mux and {"select": cell.scan_mux["select"],
                                       "inputs": list(cell.scan_mux["inputs"])},
    }


def _models_hash():
    folder = kit.model_lib().parent
    digest = hashlib.sha256()
    for path in sorted(item for item in folder.rglob("*") if item.is_file()):
        digest.update(str(path.relative_to(folder)).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()[:LENGTH]


def _subckt_text(cell_name):
    text = kit.cell_netlist().read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s.*?^\.ends\b", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise DigestError(f"subcircuit {cell_name} not found in {kit.cell_netlist()}")
    return match.group(0)


# Rounds of added points

def rounds_entry(cell, rounds):
    """Rounds of every arc of the cell, the default where the rerun rows give none."""
    names = {arc.name for arc in cell.arcs}
    unknown = sorted(set(rounds) - names)
    if unknown:
        raise DigestError(f"{cell.short} has no arc {', '.join(unknown)} "
                          f"(known: {', '.join(sorted(names))})")
    return {name: rounds.get(name, tables.MAX_ROUNDS) for name in sorted(names)}


# Digest of one cell at one corner

def corner_entry(corner):
    """What a measurement reads of a corner entry; the netlist kind enters only when it is
    not the plain one, so plain digests stay as they were before the kinds."""
    entry = asdict(corner)
    if entry.get("netlist") == "plain":
        del entry["netlist"]
    return entry


def extracted_parts(cell, root=ROOT):
    """Hashes of what an extracted netlist is made from: its text, the script and the kit's
    layout of the cell."""
    return {"extracted netlist": _hash(kit.extracted_netlist(cell.name).read_text()),
            "extraction script": _hash(_script_text(Path(root, EXTRACT_SCRIPT))),
            "kit layout": _hash(kit.layout_file(cell.name).read_bytes())}


def _script_text(path):
    if not path.is_file():
        raise DigestError(f"{path}: extraction script is missing")
    return path.read_text()


def parts(cell, corner, grid, root=ROOT, start=None):
    """Hash of each thing a measurement is made from, by name. grid is the rounds of each arc
    ({arc: rounds}), or the text of a committed grid that a sample run takes as it stands.
    start is the plain written grid ({arc: (index_1, index_2)}) that an extracted grid
    starts from."""
    found = {}
    for module in CODE:
        found[f"amber_gate/{module}.py"] = _hash(code_text(Path(root, "amber_gate",
                                                               f"{module}.py")))
    for name in DECKS:
        found[f"decks/{name}"] = _hash(deck_text(Path(root, "decks", name)))
    found["cell entry"] = _hash(json.dumps(cell_entry(cell), sort_keys=True))
    found["corner entry"] = _hash(json.dumps(corner_entry(corner), sort_keys=True))
    found["kit models"] = _models_hash()
    found["kit netlist"] = _hash(_subckt_text(cell.name))
    found["kit liberty"] = _hash("\n".join(kit.kit_cell_text("tt", cell.name)))
    if isinstance(grid, dict):
        found["rounds"] = _hash(json.dumps(rounds_entry(cell, grid), sort_keys=True))
    else:
        found["committed grid"] = _hash(grid)
    if corner.netlist != "plain":
        found.update(extracted_parts(cell, root))
    if start is not None:
        found["plain grid"] = _hash(json.dumps(start, sort_keys=True))
    return found


def combine(found):
    return _hash(json.dumps(found, sort_keys=True))


def record(cell, corner, grid, root=ROOT, start=None):
    """Digest entry of a measurement file."""
    found = parts(cell, corner, grid, root, start)
    return {"value": combine(found), "parts": found}


def changed(recorded, current):
    """Names of the parts that differ between two digest entries, or that only one has."""
    if not isinstance(recorded, dict) or not isinstance(recorded.get("parts"), dict):
        raise DigestError("digest entry has no parts")
    old, new = recorded["parts"], current["parts"]
    return sorted(name for name in set(old) | set(new) if old.get(name) != new.get(name))


# Digest lines of a written Liberty file

LINE = re.compile(r"^\s*digest (?P<name>.+?) (?P<value>[0-9a-f]{%d})\s*$" % LENGTH)
VALUE = "measurement"


def comment_lines(entry):
    """Lines that carry a digest entry in a Liberty file's first comment."""
    lines = [f"digest {VALUE} {entry['value']}"]
    lines += [f"digest {name} {value}" for name, value in sorted(entry["parts"].items())]
    return lines


def read_liberty(path):
    """Digest entry from the first comment of a written Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DigestError(f"{path}: Liberty file is missing") from None
    if not text.startswith("/*") or "*/" not in text:
        raise DigestError(f"{path}: has no leading comment with a digest")
    comment = text[2:text.index("*/")]
    value, found = None, {}
    for line in comment.splitlines():
        if not line.strip().startswith("digest "):
            continue
        match = LINE.match(line)
        if not match:
            raise DigestError(f"{path}: digest line does not parse: {line.strip()!r}")
        name = match.group("name")
        if name == VALUE:
            value = match.group("value")
        elif name in found:
            raise DigestError(f"{path}: digest part {name} is given twice")
        else:
            found[name] = match.group("value")
    if value is None or not found:
        raise DigestError(f"{path}: has no digest lines")
    if combine(found) != value:
        raise DigestError(f"{path}: digest {value} does not match its parts")
    return {"value": value, "parts": found}

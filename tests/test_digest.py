# Measurement digest tests

import dataclasses
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from amber_gate import cells, digest, kit

ROOT = Path(__file__).resolve().parent.parent
DLXTP = cells.cell("dlxtp_1")
TT = kit.corner("tt")


@pytest.fixture
def tree(tmp_path):
    """Copy of the code and decks that a digest reads."""
    shutil.copytree(ROOT / "amber_gate", tmp_path / "amber_gate",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "decks", tmp_path / "decks")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path}"
    path.write_text(text.replace(old, new))


def record(root, cell=DLXTP, rounds=None):
    return digest.record(cell, TT, rounds or {}, root)


# What marks a measurement stale

def test_settling_constant_changes_the_methods_part_alone(tree):
    before = record(tree)
    edit(tree / "amber_gate" / "methods.py", 'SETTLE_NS = {"tt": 0.5,', 'SETTLE_NS = {"tt": 0.45,')
    after = record(tree)
    print(digest.changed(before, after))
    assert digest.changed(before, after) == ["amber_gate/methods.py"]
    assert before["value"] != after["value"]


def test_comments_docstrings_and_layout_leave_the_digest(tree):
    before = record(tree)
    edit(tree / "amber_gate" / "constraints.py", "# Setup and hold search", "# Setup and hold")
    edit(tree / "amber_gate" / "tables.py",
         '"""Liberty-style bilinear lookup inside the table\'s range."""',
         '"""Bilinear lookup, as Liberty does it."""')
    edit(tree / "amber_gate" / "methods.py", "NS = 1e-9\n", "NS = (\n    1e-9)\n\n")
    edit(tree / "decks" / "cell_tb.spice", "* supplies", "* supply sources")
    assert record(tree) == before


def test_deck_line_changes_the_deck_part(tree):
    before = record(tree)
    edit(tree / "decks" / "cell_tb.spice", ".temp ${temp}", ".temp ${temp}\n.option gmin=1e-15")
    assert digest.changed(before, record(tree)) == ["decks/cell_tb.spice"]


def test_code_outside_the_measurement_leaves_the_digest(tree):
    before = record(tree)
    edit(tree / "amber_gate" / "liberty.py", 'LIBRARY = "amber_gate"', 'LIBRARY = "amber"')
    assert record(tree) == before


def test_liberty_only_fields_of_a_cell_leave_the_digest(tree):
    gate = cells.cell("dlclkp_1")
    before = record(tree, gate)
    table = ("CLK GATE", ("L L : - : H", "L H : - : L", "H - : - : N"))
    edited = dataclasses.replace(gate, functions={"GCLK": "CLK"}, clock_gate={
        **gate.clock_gate, "statetable": table, "type": "latch_negedge"})
    assert record(tree, edited) == before
    scan = cells.cell("sdfxtp_1")
    assert record(tree, dataclasses.replace(scan, test_cell={"next_state": "SCD",
                                                             "signal_types": {}})) == \
        record(tree, scan)


def test_latch_enable_changes_the_cell_entry(tree):
    before = record(tree)
    inverted = dataclasses.replace(DLXTP, latch={**DLXTP.latch, "enable": "!GATE"})
    assert digest.changed(before, record(tree, inverted)) == ["cell entry"]


def test_scan_mux_changes_the_cell_entry(tree):
    scan = cells.cell("sdfxtp_1")
    before = record(tree, scan)
    swapped = dataclasses.replace(scan, scan_mux={"select": "SCE", "inputs": ("SCD", "D")})
    assert digest.changed(before, record(tree, swapped)) == ["cell entry"]


def test_another_cell_or_corner_leaves_this_one_current(tree):
    before = record(tree)
    edit(tree / "amber_gate" / "cells.py", "CELLS = {cell.name: cell for cell in (INV_1,",
         "INV_2 = Cell(name=PREFIX + 'inv_2', inputs=('A',), outputs=('Y',), "
         "functions={'Y': '!A'}, arcs=())\n"
         "CELLS = {cell.name: cell for cell in (INV_1, INV_2,")
    edit(tree / "amber_gate" / "kit.py", '"ss": Corner("ss", "ss", 1.60,',
         '"ss": Corner("ss", "ss", 1.62,')
    assert record(tree) == before


def test_rounds_are_filled_with_the_default(tree):
    from amber_gate import tables
    default = record(tree)
    assert record(tree, rounds={"GATE_D_setup_falling": tables.MAX_ROUNDS}) == default
    more = record(tree, rounds={"GATE_D_setup_falling": tables.MAX_ROUNDS + 1})
    assert digest.changed(default, more) == ["rounds"]


def test_unknown_arc_in_the_rounds_fails(tree):
    with pytest.raises(digest.DigestError, match="no arc GATE_Q_hold.*known: "):
        record(tree, rounds={"GATE_Q_hold": 4})


def test_missing_or_garbled_module_fails(tree):
    (tree / "amber_gate" / "crossing.py").write_text("def cubic(:\n")
    with pytest.raises(digest.DigestError, match="crossing.py: does not parse"):
        record(tree)
    (tree / "amber_gate" / "crossing.py").unlink()
    with pytest.raises(digest.DigestError, match="crossing.py: source file is missing"):
        record(tree)
    (tree / "decks" / "cell_tb.spice").unlink()
    with pytest.raises(digest.DigestError):
        record(tree)


# Digest lines of a Liberty file

def liberty_file(path, lines, body="library (x) {\n}\n"):
    path.write_text("/* Generated for a test;\n" + "".join(f"   {line}\n" for line in lines) +
                    "*/\n" + body)
    return path


def test_liberty_lines_read_back(tmp_path):
    entry = record(ROOT)
    path = liberty_file(tmp_path / "a.lib", digest.comment_lines(entry))
    assert digest.read_liberty(path) == entry


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "has no digest lines"),
    (lambda lines: lines[1:], "has no digest lines"),
    (lambda lines: lines + [lines[1]], "is given twice"),
    (lambda lines: lines[:1] + [lines[1][:-1] + "x"] + lines[2:], "does not parse"),
    (lambda lines: lines[:1] + [lines[1][:-1] + ("0" if lines[1][-1] != "0" else "1")] +
     lines[2:], "does not match its parts"),
    (lambda lines: lines[:-1], "does not match its parts"),
])
def test_garbled_liberty_digest_fails(tmp_path, change, message):
    lines = change(digest.comment_lines(record(ROOT)))
    with pytest.raises(digest.DigestError, match=message):
        digest.read_liberty(liberty_file(tmp_path / "a.lib", lines))


def test_liberty_without_a_comment_or_file_fails(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text("library (x) {\n}\n")
    with pytest.raises(digest.DigestError, match="no leading comment"):
        digest.read_liberty(path)
    with pytest.raises(digest.DigestError, match="is missing"):
        digest.read_liberty(tmp_path / "none.lib")


def test_changed_lists_parts_that_only_one_side_has():
    old = {"value": "x", "parts": {"a": "1", "b": "2", "c": "3"}}
    new = {"value": "y", "parts": {"a": "1", "b": "9", "d": "4"}}
    assert digest.changed(old, new) == ["b", "c", "d"]
    assert digest.changed(new, old) == ["b", "c", "d"]
    with pytest.raises(digest.DigestError, match="no parts"):
        digest.changed({"value": "x"}, new)


# Digest of each netlist kind

EXTRACTED = kit.corner("tt", "extracted")
EXTRACTED_PARTS = {"extracted netlist", "extraction script", "kit layout", "plain grid"}
GRID = {"D_Q_combinational": [[0.01, 0.5, 1.5], [0.0005, 0.01, 0.2]]}


@pytest.fixture
def extracted_netlist(tmp_path, monkeypatch):
    """A made-up extracted netlist of the latch, in a folder of the test's own."""
    folder = tmp_path / "extract"
    folder.mkdir()
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", folder)
    path = folder / f"{DLXTP.name}.spice"
    path.write_text(f".subckt {DLXTP.name} D GATE Q\n.ends\n")
    return path


def test_plain_corner_entry_is_as_before_the_kinds():
    entry = digest.corner_entry(TT)
    assert sorted(entry) == ["kit_lib", "name", "section", "temp", "vdd"]
    before = {"name": "tt", "section": "tt", "vdd": 1.8, "temp": 25.0,
              "kit_lib": "tt_025C_1v80"}
    text = json.dumps(before, sort_keys=True).encode()
    assert record(ROOT)["parts"]["corner entry"] == \
        hashlib.sha256(text).hexdigest()[:digest.LENGTH]
    assert digest.corner_entry(EXTRACTED)["netlist"] == "extracted"


def test_plain_digest_has_no_extracted_part():
    assert not EXTRACTED_PARTS & set(record(ROOT)["parts"])


def test_extracted_digest_changes_with_its_starting_grid(extracted_netlist):
    first = digest.record(DLXTP, EXTRACTED, {}, ROOT, start=GRID)
    assert EXTRACTED_PARTS <= set(first["parts"])
    moved = {"D_Q_combinational": [[0.01, 0.6, 1.5], [0.0005, 0.01, 0.2]]}
    second = digest.record(DLXTP, EXTRACTED, {}, ROOT, start=moved)
    assert digest.changed(first, second) == ["plain grid"]
    assert digest.record(DLXTP, EXTRACTED, {}, ROOT, start=GRID) == first


def test_extracted_digest_changes_with_its_netlist(extracted_netlist):
    before = digest.record(DLXTP, EXTRACTED, {}, ROOT, start=GRID)
    extracted_netlist.write_text(extracted_netlist.read_text().replace(
        ".ends", "C0 D Q 0.1f\n.ends"))
    after = digest.record(DLXTP, EXTRACTED, {}, ROOT, start=GRID)
    assert digest.changed(before, after) == ["extracted netlist"]
    assert digest.changed(digest.record(DLXTP, TT, {}, ROOT), after) == \
        sorted(["corner entry", *EXTRACTED_PARTS])


def test_extracted_digest_fails_without_its_netlist(extracted_netlist):
    extracted_netlist.unlink()
    with pytest.raises(kit.KitError, match="make extract"):
        digest.record(DLXTP, EXTRACTED, {}, ROOT, start=GRID)

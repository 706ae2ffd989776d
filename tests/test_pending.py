# Pending list tests

import json
from pathlib import Path

import pytest

from amber_gate import measure, pending

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_names_no_accuracy_gate():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows) == []


@pytest.mark.parametrize("key", [
    "amber_gate:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise",
    "amber_gate:arcs:*/setup/*",
    "amber_gate:reference:tt/plain",
    "amber_gate:reference",
    "accuracy:offgrid",
    "offgrid:dlxtp_1",
    "paths:ring",
])
def test_accuracy_rows_are_caught(tmp_path, key):
    rows = pending.read(write(tmp_path, f"ring:bench  not built\n{key}  some reason\n"))
    assert pending.accuracy_rows(rows) == [key]


def test_other_rows_pass(tmp_path):
    text = ("amber_gate:liberty:ss/present  not written\n"
            "arc:sky130_fd_sc_hd__dlxtp_1/tt/D_Q_combinational  misses by 6 %\n"
            "amber_gate:arcsfoo:x  not a sign-off check name\n")
    assert pending.accuracy_rows(pending.read(write(tmp_path, text))) == []


def test_garbled_lists_fail(tmp_path):
    with pytest.raises(pending.PendingError, match="key and a reason"):
        pending.read(write(tmp_path, "ring:bench\n"))
    with pytest.raises(pending.PendingError, match="twice"):
        pending.read(write(tmp_path, "ring:bench  a\nring:bench  b\n"))
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "nothing")


def record(withheld):
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "tt", "withheld": withheld}


def test_withheld_arc_needs_a_row(tmp_path):
    arc = {"pin": "Q", "related_pin": "D", "timing_type": "combinational",
           "error": "cell_rise misses by 3 ps"}
    key = "arc:sky130_fd_sc_hd__dlxtp_1/tt/D_Q_combinational"
    listed = pending.read(write(tmp_path, f"{key}  misses by 3 ps\n"))
    assert pending.unlisted_withheld(listed, [record([arc])]) == []
    bare = pending.read(write(tmp_path, "ring:bench  not built\n"))
    assert pending.unlisted_withheld(bare, [record([arc])]) == \
        [f"{key}  cell_rise misses by 3 ps"]
    assert pending.unlisted_withheld(bare, [record([])]) == []


def test_cell_left_out_needs_a_presence_row(tmp_path):
    aside = tmp_path / "lib" / "unreleased" / "tt"
    aside.mkdir(parents=True)
    (aside / "sky130_fd_sc_hd__sdfxtp_1.lib").write_text("library (x) { }\n")
    key = "amber_gate:liberty:sky130_fd_sc_hd__sdfxtp_1/tt/present"
    listed = pending.read(write(tmp_path, f"{key}  kit median 25.3 %\n"))
    assert pending.unlisted_unreleased(listed, tmp_path / "lib") == []
    bare = pending.read(write(tmp_path, "ring:bench  not built\n"))
    assert pending.unlisted_unreleased(bare, tmp_path / "lib") == [key]


def test_committed_left_out_cells_are_listed():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert pending.unlisted_unreleased(rows, ROOT / "lib") == []


def test_median_row_is_an_accuracy_row(tmp_path):
    rows = pending.read(write(tmp_path, "median:sky130_fd_sc_hd__sdfxtp_1/tt  25.3 %\n"))
    assert pending.accuracy_rows(rows) == ["median:sky130_fd_sc_hd__sdfxtp_1/tt"]

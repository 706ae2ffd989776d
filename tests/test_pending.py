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


NAMES = ["amber_gate", "amber_gate_extracted"]


def test_committed_list_names_no_accuracy_gate():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.accuracy_rows(rows, pending.library_names(ROOT / "signoff")) == []


def test_library_names_come_from_every_configuration(tmp_path):
    assert "amber_gate" in pending.library_names(ROOT / "signoff")
    (tmp_path / "amber_gate.toml").write_text("")
    (tmp_path / "amber_gate_extracted.limits.toml").write_text("")
    (tmp_path / "nokit_cells.toml").write_text("")
    assert pending.library_names(tmp_path) == ["amber_gate", "amber_gate_extracted",
                                               "nokit_cells"]


def test_library_names_fail_without_a_configuration(tmp_path):
    with pytest.raises(pending.PendingError, match="no sign-off configuration"):
        pending.library_names(tmp_path)


@pytest.mark.parametrize("key", [
    "amber_gate:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise",
    "amber_gate:arcs:*/setup/*",
    "amber_gate:reference:tt/plain",
    "amber_gate:reference",
    "amber_gate_extracted:arcs:sky130_fd_sc_hd__inv_1/tt",
    "amber_gate_extracted:reference",
    "accuracy:offgrid",
    "offgrid:dlxtp_1",
    "paths:ring",
    "median:sky130_fd_sc_hd__sdfxtp_1/tt",
    "miss:methods/dlxtp_1/D_Q_combinational",
    "miss:corner-methods/ff/sky130_fd_sc_hd__dlxtp_1/D_setup_falling/6",
    "miss:gate/tt/sky130_fd_sc_hd__inv_1",
    "miss:ring/tt",
])
def test_accuracy_rows_are_caught(tmp_path, key):
    rows = pending.read(write(tmp_path, f"ring:bench  not built\n{key}  some reason\n"))
    assert pending.accuracy_rows(rows, NAMES) == [key]


def test_accuracy_rows_are_judged_by_key_not_reason(tmp_path):
    # A reason that talks of accuracy does not make a row one, nor a bland reason hide one
    text = ("miss:stale/tt/sky130_fd_sc_hd__inv_1  the kit median and the reference differ\n"
            "miss:corner-methods/ff/x  a note\n")
    assert pending.accuracy_rows(pending.read(write(tmp_path, text)), NAMES) == \
        ["miss:corner-methods/ff/x"]


def test_a_new_configuration_is_covered(tmp_path):
    rows = pending.read(write(tmp_path, "nokit_cells:arcs:x  some reason\n"))
    assert pending.accuracy_rows(rows, NAMES) == []
    assert pending.accuracy_rows(rows, [*NAMES, "nokit_cells"]) == ["nokit_cells:arcs:x"]


def test_other_rows_pass(tmp_path):
    text = ("amber_gate:liberty:ss/present  not written\n"
            "amber_gate_extracted:liberty:ss/present  not written\n"
            "arc:sky130_fd_sc_hd__dlxtp_1/tt/D_Q_combinational  misses by 6 %\n"
            "amber_gate:arcsfoo:x  not a sign-off check name\n"
            "miss:counter/ss  does not map\n"
            "miss:methodsx/a  not an accuracy prefix\n")
    assert pending.accuracy_rows(pending.read(write(tmp_path, text)), NAMES) == []


def test_check_fails_on_an_accuracy_row_of_a_second_configuration(tmp_path, capsys):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "amber_gate.toml").write_text("")
    (folder / "amber_gate_extracted.limits.toml").write_text("")
    path = write(tmp_path, "amber_gate_extracted:arcs:x  some reason\n")
    assert not pending.check(path, tmp_path / "measure", tmp_path / "lib", folder)
    assert "names an accuracy gate" in capsys.readouterr().err
    assert pending.check(write(tmp_path, "ring:bench  not built\n"), tmp_path / "measure",
                         tmp_path / "lib", folder)


def test_check_fails_without_configurations(tmp_path, capsys):
    path = write(tmp_path, "ring:bench  not built\n")
    assert not pending.check(path, tmp_path / "measure", tmp_path / "lib", tmp_path / "none")
    assert "no sign-off configuration" in capsys.readouterr().err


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
    assert pending.accuracy_rows(rows, NAMES) == ["median:sky130_fd_sc_hd__sdfxtp_1/tt"]


# Rows of the extracted kind

def signoff_folder(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "amber_gate.toml").write_text("")
    (folder / "amber_gate_extracted.limits.toml").write_text("")
    return folder


@pytest.mark.parametrize("key", [
    "amber_gate_extracted:reference",
    "amber_gate_extracted:arcs:sky130_fd_sc_hd__dlxtp_1/tt/delay/D-Q/rise",
])
def test_extracted_accuracy_rows_are_caught_by_the_folders_names(tmp_path, key):
    names = pending.library_names(signoff_folder(tmp_path))
    assert names == NAMES
    rows = pending.read(write(tmp_path, f"ring:bench  not built\n{key}  some reason\n"))
    assert pending.accuracy_rows(rows, names) == [key]


ARC = {"pin": "Q", "related_pin": "D", "timing_type": "combinational",
       "error": "cell_rise misses by 3 ps"}
PLAIN_ARC = "arc:sky130_fd_sc_hd__dlxtp_1/tt/D_Q_combinational"
EXTRACTED_ARC = "arc:extracted/sky130_fd_sc_hd__dlxtp_1/tt/D_Q_combinational"


def test_extracted_withheld_arc_needs_its_own_row(tmp_path):
    extracted = {**record([ARC]), "netlist": "extracted"}
    assert pending.arc_key(extracted["cell"], "tt", ARC, "extracted") == EXTRACTED_ARC
    plain_row = pending.read(write(tmp_path, f"{PLAIN_ARC}  misses by 3 ps\n"))
    assert pending.unlisted_withheld(plain_row, [extracted]) == \
        [f"{EXTRACTED_ARC}  cell_rise misses by 3 ps"]
    assert pending.unlisted_withheld(plain_row, [record([ARC])]) == []

    # Let the extracted row excuse the extracted arc and not the plain one
    extracted_row = pending.read(write(tmp_path, f"{EXTRACTED_ARC}  misses by 3 ps\n"))
    assert pending.unlisted_withheld(extracted_row, [extracted]) == []
    assert pending.unlisted_withheld(extracted_row, [record([ARC])]) == \
        [f"{PLAIN_ARC}  cell_rise misses by 3 ps"]


def left_out(library, *place):
    aside = Path(library, *place, "unreleased", "tt")
    aside.mkdir(parents=True)
    (aside / "sky130_fd_sc_hd__sdfxtp_1.lib").write_text("library (x) { }\n")


PLAIN_PRESENT = "amber_gate:liberty:sky130_fd_sc_hd__sdfxtp_1/tt/present"
EXTRACTED_PRESENT = "amber_gate_extracted:liberty:sky130_fd_sc_hd__sdfxtp_1/tt/present"


def test_extracted_cell_left_out_needs_the_extracted_presence_row(tmp_path):
    library = tmp_path / "lib"
    left_out(library, "extracted")
    plain_row = pending.read(write(tmp_path, f"{PLAIN_PRESENT}  median 12 %\n"))
    assert pending.unlisted_unreleased(plain_row, library) == [EXTRACTED_PRESENT]
    extracted_row = pending.read(write(tmp_path, f"{EXTRACTED_PRESENT}  median 12 %\n"))
    assert pending.unlisted_unreleased(extracted_row, library) == []


def test_plain_cell_left_out_is_not_excused_by_the_extracted_row(tmp_path):
    library = tmp_path / "lib"
    left_out(library)
    extracted_row = pending.read(write(tmp_path, f"{EXTRACTED_PRESENT}  median 12 %\n"))
    assert pending.unlisted_unreleased(extracted_row, library) == [PLAIN_PRESENT]
    plain_row = pending.read(write(tmp_path, f"{PLAIN_PRESENT}  median 12 %\n"))
    assert pending.unlisted_unreleased(plain_row, library) == []


def test_check_reads_the_extracted_measurements(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    data = json.loads((ROOT / "tests" / "cases" / "liberty" / "inv_1_tt.json").read_text())
    arc = {"pin": "Y", "related_pin": "A", "timing_type": "combinational",
           "error": "cell_fall misses by 2 ps"}
    data["withheld"] = [arc]
    measure_root = tmp_path / "measure"
    measure.save(measure_root / "tt" / f"{data['cell']}.json", data)
    measure.save(measure_root / "extracted" / "tt" / f"{data['cell']}.json",
                 {**data, "netlist": "extracted"})
    plain_key = f"arc:{data['cell']}/tt/A_Y_combinational"
    extracted_key = f"arc:extracted/{data['cell']}/tt/A_Y_combinational"

    path = write(tmp_path, f"{plain_key}  misses by 2 ps\n")
    assert not pending.check(path, measure_root, tmp_path / "lib", folder)
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert "2 measurement files read" in printed.out
    assert f"withheld arc has no pending row: {extracted_key}" in printed.err
    assert f"no pending row: {plain_key}" not in printed.err

    path = write(tmp_path, f"{plain_key}  misses by 2 ps\n{extracted_key}  misses by 2 ps\n")
    assert pending.check(path, measure_root, tmp_path / "lib", folder)

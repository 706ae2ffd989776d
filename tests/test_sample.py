# CI sample list tests

from pathlib import Path

import pytest

from amber_gate import sample
from amber_gate.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path, text):
    path = tmp_path / "ci_sample"
    path.write_text(text)
    return path


def test_committed_sample_reads():
    entries = sample.read(ROOT / "signoff" / "ci_sample")
    assert ("tt", "sky130_fd_sc_hd__inv_1") in entries
    assert ("tt", "sky130_fd_sc_hd__dlxtp_1") in entries


def test_committed_sample_holds_dlxtp_1_at_ss_and_ff_by_the_gate_alone():
    path = ROOT / "signoff" / "ci_sample"
    for corner in ("ss", "ff"):
        assert (corner, "sky130_fd_sc_hd__dlxtp_1") not in sample.read(path)
        assert (corner, "sky130_fd_sc_hd__dlxtp_1") in sample.gated(path)
        assert (corner, "sky130_fd_sc_hd__inv_1") in sample.read(path)


def test_gated_cells_are_read_apart(tmp_path):
    path = write(tmp_path, "ss inv_1\nss dlxtp_1 gate\ntt inv_1\n")
    assert sample.read(path) == [("ss", "sky130_fd_sc_hd__inv_1"),
                                 ("tt", "sky130_fd_sc_hd__inv_1")]
    assert sample.gated(path) == [("ss", "sky130_fd_sc_hd__dlxtp_1")]
    assert sample.gated(write(tmp_path, "tt inv_1\n")) == []


@pytest.mark.parametrize("text, message", [
    ("tt inv_1\nss dlxtp_1 gate\n", "no cell is characterised at ss"),
    ("ss inv_1\nss inv_1 gate\n", "twice"),
    ("ss inv_1\nss dlxtp_1 gated\n", "CORNER CELL gate"),
    ("ss dlxtp_1 gate\n", "holds no plain cell to characterise"),
])
def test_garbled_gated_lines_fail(tmp_path, text, message):
    with pytest.raises(sample.SampleError, match=message):
        sample.gated(write(tmp_path, text))


def test_short_names_and_comments(tmp_path):
    path = write(tmp_path, "# sample\ntt inv_1  # the inverter\n\n")
    assert sample.read(path) == [("tt", "sky130_fd_sc_hd__inv_1")]


@pytest.mark.parametrize("text, message", [
    ("tt\n", "CORNER CELL"),
    ("tt inv_1 extra\n", "CORNER CELL"),
    ("nokit inv_1\n", "unknown corner"),
    ("tt nand3_1\n", "not in the cell table"),
    ("tt inv_1\ntt sky130_fd_sc_hd__inv_1\n", "twice"),
    ("# nothing\n", "empty"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(sample.SampleError, match=message):
        sample.read(write(tmp_path, text))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(sample.SampleError, match="missing"):
        sample.read(tmp_path / "ci_sample")


def make_libs(tmp_path, committed, built):
    for name in committed:
        path = tmp_path / "lib" / "tt" / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("committed")
    for name in built:
        path = tmp_path / "build" / "tt" / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("built")


def test_files_take_rebuilt_cells_and_committed_rest(tmp_path):
    make_libs(tmp_path, ["cell_a", "cell_b"], ["cell_a"])
    chosen = sample.files("tt", [("tt", "cell_a")], tmp_path / "build", tmp_path / "lib")
    assert [path.read_text() for path in chosen] == ["built", "committed"]


def test_files_fail_without_a_rebuilt_or_committed_file(tmp_path):
    make_libs(tmp_path, ["cell_a"], [])
    with pytest.raises(sample.SampleError, match="rebuilt Liberty"):
        sample.files("tt", [("tt", "cell_a")], tmp_path / "build", tmp_path / "lib")
    with pytest.raises(sample.SampleError, match="no committed Liberty"):
        sample.files("tt", [("tt", "cell_c")], tmp_path / "build", tmp_path / "lib")


def copy_committed(tmp_path, name):
    path = tmp_path / "lib" / "tt" / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((ROOT / "lib" / "tt" / path.name).read_text())
    return path


@pytest.fixture
def started(monkeypatch):
    from amber_gate import characterise
    calls = []
    monkeypatch.setattr(characterise, "characterise", lambda *args, **keywords:
                        calls.append(args))
    return calls


def test_build_fails_without_a_committed_file_before_simulating(tmp_path, started):
    copy_committed(tmp_path, "sky130_fd_sc_hd__inv_1")
    path = write(tmp_path, "tt inv_1\ntt dlxtp_1\n")
    with pytest.raises(sample.SampleError, match="dlxtp_1 at tt has no committed Liberty"):
        sample.build(path, root=tmp_path)
    assert started == []


def test_build_fails_on_an_unreadable_committed_file_before_simulating(tmp_path, started):
    make_libs(tmp_path, ["sky130_fd_sc_hd__inv_1"], [])
    with pytest.raises(LibertyError, match="not readable"):
        sample.build(write(tmp_path, "tt inv_1\n"), root=tmp_path)
    assert started == []


def test_build_measures_on_the_committed_grid(tmp_path, monkeypatch):
    from amber_gate import characterise
    taken = []

    def stop(name, corner_name, jobs, grids_from=None, netlist="plain"):
        taken.append((name, grids_from))
        raise RuntimeError("stop after the first cell")

    monkeypatch.setattr(characterise, "characterise", stop)
    committed = copy_committed(tmp_path, "sky130_fd_sc_hd__dlxtp_1")
    with pytest.raises(RuntimeError, match="stop"):
        sample.build(write(tmp_path, "tt dlxtp_1\n"), root=tmp_path)
    assert taken == [("sky130_fd_sc_hd__dlxtp_1", committed)]


def test_restated_files_all_come_from_the_built_folder(tmp_path):
    make_libs(tmp_path, ["cell_a", "cell_b", "cell_c"], ["cell_a", "cell_b", "cell_c"])
    chosen = sample.files("tt", [("tt", "cell_a")], tmp_path / "build", tmp_path / "lib",
                          restated=True)
    print([str(path.relative_to(tmp_path)) for path in chosen])
    assert chosen == [tmp_path / "build" / "tt" / f"cell_{name}.lib" for name in "abc"]
    assert [path.read_text() for path in chosen] == ["built"] * 3


def test_restated_files_fail_when_one_is_missing(tmp_path):
    make_libs(tmp_path, ["cell_a", "cell_b"], ["cell_a"])
    with pytest.raises(sample.SampleError, match="rebuilt Liberty .*cell_b.lib is missing"):
        sample.files("tt", [("tt", "cell_a")], tmp_path / "build", tmp_path / "lib",
                     restated=True)
    assert len(sample.files("tt", [("tt", "cell_a")], tmp_path / "build",
                            tmp_path / "lib")) == 2


def sample_root(tmp_path):
    """Folder with both committed files and a measurement of the inverter alone."""
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlxtp_1"):
        copy_committed(tmp_path, name)
    measured = tmp_path / "build" / "measure" / "tt" / "sky130_fd_sc_hd__inv_1.json"
    measured.parent.mkdir(parents=True)
    measured.write_text((ROOT / "tests" / "cases" / "liberty" / "inv_1_tt.json").read_text())
    return tmp_path


def test_build_restates_the_cells_outside_the_sample(tmp_path, monkeypatch, started):
    root = sample_root(tmp_path)
    monkeypatch.chdir(root)
    sample.build(write(root, "tt inv_1\n"), simulate=False, root=root)
    built = root / "build" / "lib" / "tt"
    print(sorted(path.name for path in built.iterdir()))
    assert started == []
    assert sorted(path.name for path in built.iterdir()) == \
        ["sky130_fd_sc_hd__dlxtp_1.lib", "sky130_fd_sc_hd__inv_1.lib"]
    restated = (built / "sky130_fd_sc_hd__dlxtp_1.lib").read_text().splitlines()
    assert "from the tables of" in restated[0]
    assert "build/measure/tt/sky130_fd_sc_hd__inv_1.json" in \
        (built / "sky130_fd_sc_hd__inv_1.lib").read_text().splitlines()[0]
    merged = (root / "build" / "lib" / "amber_gate__tt.lib").read_text()
    assert merged.count('cell ("') == 2


def test_build_reads_measurements_under_its_root(tmp_path, monkeypatch, started):
    # Run from another folder. The measurement lies under root, not the working folder.
    root = sample_root(tmp_path / "root")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    sample.build(write(root, "tt inv_1\n"), simulate=False, root=root)
    assert (root / "build" / "lib" / "amber_gate__tt.lib").is_file()


# A sampled cell left out of the library

def left_out_root(tmp_path):
    """Committed ss files with dlxtp_1 and dlxtn_2 left out, and a measurement of dlxtp_1
    restated from its committed file."""
    import json
    from amber_gate import liberty
    library = ROOT / "lib"
    for name in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlxtp_1",
                 "sky130_fd_sc_hd__dlxtn_2"):
        source = liberty.committed_file(library, "ss", name)
        target = tmp_path / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(source.read_text())
    aside = liberty.unreleased_folder(tmp_path / "lib", "ss")
    assert sorted(path.stem for path in aside.glob("*.lib")) == \
        ["sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlxtp_1"]
    measured = tmp_path / "build" / "measure" / "ss" / "sky130_fd_sc_hd__dlxtp_1.json"
    measured.parent.mkdir(parents=True)
    data = liberty.measurement_of(aside / "sky130_fd_sc_hd__dlxtp_1.lib", "ss")
    measured.write_text(json.dumps(data))
    return tmp_path


def test_left_out_cell_is_written_aside_and_kept_out_of_the_merge(tmp_path, monkeypatch,
                                                                 started, capsys):
    root = left_out_root(tmp_path)
    monkeypatch.chdir(root)

    # Leave a released copy from an earlier build, which the sample must remove
    stale = root / "build" / "lib" / "ss" / "sky130_fd_sc_hd__dlxtp_1.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("earlier build")
    sample.build(write(root, "ss dlxtp_1\n"), simulate=False, root=root)
    printed = capsys.readouterr().err
    print(printed)

    aside = root / "build" / "lib" / "unreleased" / "ss"
    rebuilt = (aside / "sky130_fd_sc_hd__dlxtp_1.lib").read_text()
    assert "build/measure/ss/sky130_fd_sc_hd__dlxtp_1.json" in rebuilt.splitlines()[0]
    assert "\nlibrary (amber_gate_unreleased__ss) {\n" in rebuilt
    assert "from the tables of" in (aside / "sky130_fd_sc_hd__dlxtn_2.lib").read_text()
    assert not stale.exists()
    assert sorted(path.name for path in (root / "build" / "lib" / "ss").iterdir()) == \
        ["sky130_fd_sc_hd__inv_1.lib"]
    merged = (root / "build" / "lib" / "amber_gate__ss.lib").read_text()
    assert merged.count('cell ("') == 1 and "dlxtp_1" not in merged
    assert "unreleased/ss/sky130_fd_sc_hd__dlxtp_1.lib, left out of the merge" in printed
    assert started == []


def test_left_out_cell_is_measured_on_its_committed_grid(tmp_path, monkeypatch):
    from amber_gate import characterise
    taken = []

    def stop(name, corner_name, jobs, grids_from=None, netlist="plain"):
        taken.append((name, corner_name, grids_from))
        raise RuntimeError("stop after the first cell")

    monkeypatch.setattr(characterise, "characterise", stop)
    root = left_out_root(tmp_path)
    with pytest.raises(RuntimeError, match="stop"):
        sample.build(write(root, "ss dlxtp_1\n"), root=root)
    assert taken == [("sky130_fd_sc_hd__dlxtp_1", "ss", root / "lib" / "unreleased" / "ss" /
                      "sky130_fd_sc_hd__dlxtp_1.lib")]


def test_files_leave_a_sampled_left_out_cell_out_of_the_merge(tmp_path):
    make_libs(tmp_path, ["cell_a"], ["cell_a"])
    aside = tmp_path / "lib" / "unreleased" / "tt" / "cell_b.lib"
    aside.parent.mkdir(parents=True)
    aside.write_text("left out")
    entries = [("tt", "cell_a"), ("tt", "cell_b")]
    chosen = sample.files("tt", entries, tmp_path / "build", tmp_path / "lib")
    assert chosen == [tmp_path / "build" / "tt" / "cell_a.lib"]
    with pytest.raises(sample.SampleError, match="cell_c at tt has no committed Liberty"):
        sample.files("tt", entries + [("tt", "cell_c")], tmp_path / "build", tmp_path / "lib")


def test_cell_committed_both_released_and_left_out_fails_before_simulating(tmp_path,
                                                                           started):
    root = left_out_root(tmp_path)
    released = root / "lib" / "ss" / "sky130_fd_sc_hd__dlxtp_1.lib"
    released.write_text((root / "lib" / "unreleased" / "ss" / released.name).read_text())
    with pytest.raises(sample.SampleError, match="both released and left out"):
        sample.build(write(root, "ss dlxtp_1\n"), root=root)
    assert started == []


# Extracted lines

def test_extracted_lines_are_read_apart(tmp_path):
    path = write(tmp_path, "tt inv_1 extracted\nss inv_1\nss dlxtp_1 extracted gate\n"
                           "ss inv_1 extracted\ntt inv_1\n")
    assert sample.lines(path)[0] == ("tt", "sky130_fd_sc_hd__inv_1", False, "extracted")
    assert sample.lines(path)[2] == ("ss", "sky130_fd_sc_hd__dlxtp_1", True, "extracted")
    assert sample.read(path, "extracted") == [("tt", "sky130_fd_sc_hd__inv_1"),
                                              ("ss", "sky130_fd_sc_hd__inv_1")]
    assert sample.read(path) == [("ss", "sky130_fd_sc_hd__inv_1"),
                                 ("tt", "sky130_fd_sc_hd__inv_1")]
    assert sample.gated(path, "extracted") == [("ss", "sky130_fd_sc_hd__dlxtp_1")]
    assert sample.gated(path) == []


def test_kinds_come_plain_first(tmp_path):
    assert sample.kinds(write(tmp_path, "tt inv_1 extracted\ntt inv_1\n")) == \
        ["plain", "extracted"]
    assert sample.kinds(write(tmp_path, "tt inv_1\ntt dlxtp_1\n")) == ["plain"]
    assert sample.kinds(write(tmp_path, "tt inv_1 extracted\n")) == ["extracted"]


def test_same_cell_in_both_kinds_is_allowed(tmp_path):
    path = write(tmp_path, "tt inv_1\ntt inv_1 extracted\n")
    assert sample.read(path) == sample.read(path, "extracted") == \
        [("tt", "sky130_fd_sc_hd__inv_1")]


@pytest.mark.parametrize("text, message", [
    ("tt inv_1\ntt dlxtp_1 gate extracted\n", "CORNER CELL extracted gate"),
    ("tt inv_1\ntt dlxtp_1 extracted extracted\n", "CORNER CELL extracted gate"),
    ("tt inv_1\ntt dlxtp_1 extracted gated\n", "CORNER CELL extracted gate"),
    ("tt inv_1\ntt dlxtp_1 extracted gate gate\n", "CORNER CELL extracted gate"),
    ("tt inv_1 extracted\ntt sky130_fd_sc_hd__inv_1 extracted\n",
     "tt sky130_fd_sc_hd__inv_1 extracted is listed twice"),
    ("tt inv_1 extracted\ntt inv_1 extracted gate\n", "listed twice"),
    ("tt inv_1\nss dlxtp_1 extracted gate\n", "holds no extracted cell"),
    ("tt inv_1\ntt inv_1 extracted\nss dlxtp_1 extracted gate\n",
     "no cell is characterised at ss"),
])
def test_garbled_extracted_lines_fail(tmp_path, text, message):
    with pytest.raises(sample.SampleError, match=message):
        sample.gated(write(tmp_path, text), "extracted")


def test_a_plain_gated_cell_needs_a_plain_cell_at_its_corner(tmp_path):
    # An extracted cell at ss does not restate the plain ss files
    path = write(tmp_path, "tt inv_1\nss inv_1 extracted\nss dlxtp_1 gate\n")
    with pytest.raises(sample.SampleError, match="no cell is characterised at ss"):
        sample.gated(path)


def test_built_folder_of_each_kind(tmp_path):
    assert sample.built_folder(tmp_path) == tmp_path / "build" / "lib"
    assert sample.built_folder(tmp_path, "extracted") == \
        tmp_path / "build" / "lib" / "extracted"
    assert sample.rebuilt_files(tmp_path, "tt", "cell_a", "extracted") == \
        (tmp_path / "build" / "lib" / "extracted" / "tt" / "cell_a.lib",
         tmp_path / "build" / "lib" / "extracted" / "unreleased" / "tt" / "cell_a.lib")

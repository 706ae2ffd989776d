# CI sample list tests

from pathlib import Path

import pytest

from amber_gate import sample

ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path, text):
    path = tmp_path / "ci_sample"
    path.write_text(text)
    return path


def test_committed_sample_reads():
    entries = sample.read(ROOT / "signoff" / "ci_sample")
    assert ("tt", "sky130_fd_sc_hd__inv_1") in entries
    assert ("tt", "sky130_fd_sc_hd__dlxtp_1") in entries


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

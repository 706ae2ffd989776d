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

    def stop(name, corner_name, jobs, grids_from=None):
        taken.append((name, grids_from))
        raise RuntimeError("stop after the first cell")

    monkeypatch.setattr(characterise, "characterise", stop)
    committed = copy_committed(tmp_path, "sky130_fd_sc_hd__dlxtp_1")
    with pytest.raises(RuntimeError, match="stop"):
        sample.build(write(tmp_path, "tt dlxtp_1\n"), root=tmp_path)
    assert taken == [("sky130_fd_sc_hd__dlxtp_1", committed)]

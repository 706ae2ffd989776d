# Command-line tests

import subprocess
import sys
from pathlib import Path

import pytest

from amber_gate.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rawlog"


def test_raw_lists_plots_and_vectors(capsys):
    assert main(["raw", str(CASES / "rc_two.raw")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "plot 1: Transient Analysis (real, " in out
    assert "plot 2: AC Analysis (complex, 21 points)" in out
    assert out.count("    v(out)  voltage") == 2


def test_raw_fails_on_a_truncated_file(tmp_path, capsys):
    path = tmp_path / "rc_tran.raw"
    path.write_bytes((CASES / "rc_tran.raw").read_bytes()[:-3])
    assert main(["raw", str(path)]) == 1
    assert "is truncated" in capsys.readouterr().err


def test_raw_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["raw", str(tmp_path / "none.raw")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_log_passes_a_clean_log(capsys):
    assert main(["log", str(CASES / "nfet_idvg.out"), "--status", "0"]) == 0
    assert capsys.readouterr().out == "ok: clean log\n"


def test_log_fails_a_failed_meas_with_exit_status_zero(capsys):
    assert main(["log", str(CASES / "meas_fail.out"), "--status", "0"]) == 1
    out = capsys.readouterr().out
    assert out.startswith("failed: failed measurement: Error: measure  tdel")


def test_log_prints_the_whole_deciding_line(capsys):
    assert main(["log", str(CASES / "width_unit.out")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("failed: error line: Error on line ")
    assert out.endswith("or its substitute:\n")


def test_log_fails_a_non_zero_exit_status(capsys):
    assert main(["log", str(CASES / "nfet_idvg.out"), "--status", "1"]) == 1
    assert capsys.readouterr().out == "failed: exit status 1\n"


def test_log_checks_the_rows(capsys):
    log = str(CASES / "nfet_idvg.out")
    raw = str(CASES / "nfet_idvg.raw")
    assert main(["log", log, "--raw", raw, "--command", "dc Vg 0 1.8 0.05"]) == 0
    assert main(["log", log, "--raw", raw, "--command", "dc Vg 0 1.85 0.05"]) == 1
    assert "has 37 points, expected 38" in capsys.readouterr().out
    assert main(["log", log, "--raw", raw, "--command", "dc Vg 0 1.8 zero"]) == 1
    assert "not a SPICE number" in capsys.readouterr().out


def test_log_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["log", str(tmp_path / "none.out")]) == 1
    assert "none.out" in capsys.readouterr().err


def test_exit_status_of_the_module():
    for arguments, status in ((["raw", str(CASES / "rc_tran.raw")], 0),
                              (["log", str(CASES / "subckt_nodes.out")], 1)):
        result = subprocess.run([sys.executable, "-m", "amber_gate", *arguments], cwd=ROOT,
                                capture_output=True, text=True)
        print(arguments[0], result.returncode, result.stdout.strip())
        assert result.returncode == status


# Errors on the command line: one line, status 2

def one_line(capsys):
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "Traceback" not in err
    return err


@pytest.mark.parametrize("arguments, message", [
    (["characterise", "sky130_fd_sc_hd__nokit_1"],
     "cell 'sky130_fd_sc_hd__nokit_1' is not in the cell table (known: inv_1, nand2_1, buf_1"),
    (["characterise", "--corner", "zz", "inv_1"], "unknown corner 'zz' (known: tt, ss, ff)"),
    (["liberty", "--corner", "zz", "inv_1"], "unknown corner 'zz' (known: tt, ss, ff)"),
    (["characterise", "dlxtp_1", "--rerun", "dlxtp_1:GATE_Q_hold:4"],
     "dlxtp_1 has no arc GATE_Q_hold (known: D_Q_combinational, GATE_D_hold_falling"),
    (["characterise", "dlxtp_1", "--rerun", "dlxtp_1:GATE_D_hold_falling"],
     "is not CELL:ARC:ROUNDS"),
    (["characterise", "inv_1", "--rerun", "dlxtp_1:GATE_D_hold_falling:4"],
     "rerun row for sky130_fd_sc_hd__dlxtp_1, which is not characterised here"),
    (["plan", "--cells", "tt", "nokit_1"], "cell 'nokit_1' is not in the cell table"),
    (["stale", "--rerun", "sf", ""], "unknown corner 'sf'"),
])
def test_unknown_names_fail_in_one_line(capsys, arguments, message):
    assert main(arguments) == 2
    assert message in one_line(capsys)


def test_liberty_without_its_measurement_fails_in_one_line(capsys, monkeypatch, tmp_path):
    from amber_gate import spice
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert main(["liberty", "--corner", "ss", "--out", str(tmp_path / "lib"), "inv_1"]) == 2
    assert ("build/measure/ss/sky130_fd_sc_hd__inv_1.json is missing; make it with make "
            "measure CELLS_ss=sky130_fd_sc_hd__inv_1") in one_line(capsys)
    assert not (tmp_path / "lib").exists()


def test_empty_or_wrong_kit_fails_in_one_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "")
    assert main(["characterise", "inv_1"]) == 2
    assert "PDK_ROOT is not set or empty" in one_line(capsys)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    assert main(["characterise", "inv_1"]) == 2
    assert "kit 'nokit' is not supported (only sky130A)" in one_line(capsys)

    # Point at a kit folder without its files
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK", "sky130A")
    assert main(["characterise", "inv_1"]) == 2
    assert "sky130.lib.spice is missing" in one_line(capsys)


def test_module_exits_2_without_a_traceback():
    result = subprocess.run([sys.executable, "-m", "amber_gate", "characterise", "nokit_1"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr


def test_ring_with_no_stages_stops_in_one_line(capsys):
    assert main(["ring", "--corner", "tt", "--stages", "0"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error == ["amber_gate ring: the ring needs a whole number of latch stages of at "
                     "least 1, not 0"]


def test_make_ring_passes_its_corners_and_stages():
    done = subprocess.run(["make", "-n", "--no-print-directory", "ring", "CORNERS=ff",
                           "STAGES=31"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "amber_gate ring --corner ff  --stages 31" in done.stdout


# Damaged files: one line that names the file, status 2, nothing written

def test_liberty_with_a_cut_measurement_file_fails_in_one_line(capsys, monkeypatch, tmp_path):
    from amber_gate import spice
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    source = tmp_path / "build" / "measure" / "tt" / "sky130_fd_sc_hd__inv_1.json"
    source.parent.mkdir(parents=True)
    source.write_bytes((ROOT / "tests" / "cases" / "liberty" / "inv_1_tt.json").read_bytes()
                       [:2000])
    out = tmp_path / "lib"
    assert main(["liberty", "--corner", "tt", "--out", str(out), "inv_1"]) == 2
    error = one_line(capsys)
    assert error.startswith("amber_gate liberty: ")
    assert "build/measure/tt/sky130_fd_sc_hd__inv_1.json: not valid JSON" in error
    assert not list(out.rglob("*.lib"))


def test_merge_with_a_cut_liberty_file_fails_in_one_line(capsys, tmp_path):
    cut = tmp_path / "sky130_fd_sc_hd__inv_1.lib"
    cut.write_bytes((ROOT / "lib" / "tt" / "sky130_fd_sc_hd__inv_1.lib").read_bytes()[:3000])
    target = tmp_path / "merged.lib"
    assert main(["merge", "--out", str(target), str(cut),
                 str(ROOT / "lib" / "tt" / "sky130_fd_sc_hd__buf_1.lib")]) == 2
    error = one_line(capsys)
    assert error.startswith(f"amber_gate merge: {cut}: not readable as Liberty")
    assert not target.exists()


def test_module_names_a_cut_liberty_file_without_a_traceback(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_bytes((ROOT / "lib" / "tt" / "sky130_fd_sc_hd__inv_1.lib").read_bytes()[:3000])
    result = subprocess.run([sys.executable, "-m", "amber_gate", "merge", "--out",
                             str(tmp_path / "merged.lib"), str(cut)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr
    assert str(cut) in result.stderr

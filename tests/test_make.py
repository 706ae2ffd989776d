# Make tests: file targets, restarts and dry runs

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "make" / "characterise_stub.py"
INV = "sky130_fd_sc_hd__inv_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
SEDF = "sky130_fd_sc_hd__sedfxtp_1"
LIBRARY = "sky130_fd_sc_hd"


@pytest.fixture
def project(tmp_path):
    """Copy of the project that make runs in, with the stand-in characteriser."""
    for name in ("amber_gate", "decks", "extract", "lib", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


def make(project, *targets, stop="", cells=f"{INV} {DLXTP}", stub=True, corners="tt",
         variables=()):
    """Run make in the copy; returns (exit status, output, cells the stand-in ran)."""
    log = project / "stub.log"
    before = log.read_text().splitlines() if log.is_file() else []
    env = dict(os.environ, STUB_LOG=str(log), STUB_STOP=stop)
    command = ["make", "--no-print-directory", *targets, f"PYTHON={sys.executable}"]
    if corners is not None:
        command += [f"CORNERS={corners}", f"CELLS_{corners}={cells}"]
    command += variables
    if not any(item.startswith("NETLISTS=") for item in variables):
        command.append("NETLISTS=plain")
    if stub:
        command.append(f"CHARACTERISE={sys.executable} {STUB}")
    print("running", " ".join(command[:2] + list(targets)), flush=True)
    done = subprocess.run(command, cwd=project, env=env, capture_output=True, text=True,
                          timeout=600)
    output = done.stdout + done.stderr
    print(output)
    after = log.read_text().splitlines() if log.is_file() else []
    return done.returncode, output, [line.split()[1] for line in after[len(before):]]


def test_restart_runs_only_the_stopped_cell_and_a_second_make_runs_nothing(project):
    status, output, ran = make(project, stop=DLXTP)
    assert status != 0 and ran == [INV, DLXTP]
    assert f"plan: {INV} plain at tt runs: measurement file is missing" in output
    assert not (project / "build" / "measure" / "tt" / f"{DLXTP}.json").exists()

    # Restart after the stop
    status, output, ran = make(project)
    assert status == 0 and ran == [DLXTP]
    assert f"plan: {INV} plain at tt is current" in output
    assert f"plan: {DLXTP} plain at tt runs: measurement file is missing" in output
    assert (project / "build" / "lib" / "amber_gate__tt.lib").is_file()

    # Run nothing the second time
    status, output, ran = make(project)
    assert status == 0 and ran == []
    assert "plan: 0 of 2 cells to run" in output
    assert "amber_gate liberty" not in output and "amber_gate merge" not in output


@pytest.mark.parametrize("corner_name", ["tt", "ff"])
def test_merge_copies_the_unreleased_files_beside_the_library(project, corner_name):
    aside = project / "build" / "lib" / "unreleased" / corner_name
    aside.mkdir(parents=True)
    (aside / "left_over.lib").write_text("library (left_over) {\n}\n")
    status, output, _ = make(project, corners=corner_name)
    assert status == 0, output
    committed = project / "lib" / "unreleased" / corner_name
    expected = sorted(path.name for path in committed.glob("*.lib"))
    assert sorted(path.name for path in aside.glob("*.lib")) == expected
    assert bool(expected) is (corner_name == "tt")
    for name in expected:
        assert (aside / name).read_text() == (committed / name).read_text()


def test_settling_constant_reruns_every_cell_and_a_comment_none(project):
    assert make(project, "measure")[0] == 0
    methods = project / "amber_gate" / "methods.py"
    text = methods.read_text()

    # Change a comment elsewhere
    constraints = project / "amber_gate" / "constraints.py"
    constraints.write_text(constraints.read_text().replace("# Setup and hold search",
                                                           "# Setup and hold"))
    status, output, ran = make(project, "measure")
    assert status == 0 and ran == []

    # Change a settling constant
    methods.write_text(text.replace('SETTLE_NS = {"tt": 0.5,', 'SETTLE_NS = {"tt": 0.45,'))
    status, output, ran = make(project, "measure")
    assert status == 0 and ran == [INV, DLXTP]
    assert f"plan: {INV} plain at tt runs: made from another digest (changed: " \
           "amber_gate/methods.py)" in output


def test_dry_run_with_one_cell_names_no_other(project):
    status, output, ran = make(project, "-n", cells=INV, stub=False)
    assert status == 0 and ran == []
    assert f"characterise --corner tt {INV}" in output
    others = [name for name in ("dlxtp_1", "dlxtn_2", "dlclkp_1", "sdlclkp_4", "sdfxtp_1",
                                "sedfxtp_1") if name in output]
    assert others == []


def planned(output):
    """Cell-corners that a plan says it will run, and its summary line."""
    runs = [line for line in output.splitlines()
            if line.startswith("plan: ") and " runs: " in line]
    summary = [line for line in output.splitlines() if " cells to run" in line]
    return runs, summary


def test_documented_one_cell_command_plans_one_cell_on_a_fresh_checkout(project):
    assert not (project / "build").exists()
    status, output, ran = make(project, "-n", stub=False, corners=None,
                               variables=[f"CELLS_tt={INV}"])
    runs, summary = planned(output)
    assert status == 0 and ran == []
    assert runs == [f"plan: {INV} plain at tt runs: measurement file is missing"]
    assert summary == ["plan: 1 of 1 cells to run"]
    commands = [line for line in output.splitlines() if "characterise --corner" in line]
    assert len(commands) == 1 and f"characterise --corner tt {INV}" in commands[0]


def test_cells_of_two_corners_plan_those_corners_only(project):
    status, output, _ = make(project, "-n", stub=False, corners=None,
                             variables=[f"CELLS_ss={INV}", f"CELLS_ff={DLXTP}"])
    runs, summary = planned(output)
    assert status == 0
    assert runs == [f"plan: {INV} plain at ss runs: measurement file is missing",
                    f"plan: {DLXTP} plain at ff runs: measurement file is missing"]
    assert summary == ["plan: 2 of 2 cells to run"]


def test_corners_given_beside_one_corner_cells_still_plan_every_corner_named(project):
    status, output, _ = make(project, "-n", stub=False, corners=None,
                             variables=[f"CELLS_tt={INV}", "CORNERS=tt ss"])
    runs, summary = planned(output)
    assert status == 0
    assert sum(" at ss runs: " in line for line in runs) == 9
    assert summary == ["plan: 10 of 10 cells to run"]


def test_rerun_rows_go_with_their_cell(project):
    status, output, ran = make(project, "-n", cells=SEDF, stub=False)
    assert status == 0
    commands = [line for line in output.splitlines() if "characterise --corner" in line]
    assert len(commands) == 1
    assert commands[0].count("--rerun ") == 4
    assert f"--rerun {SEDF}:CLK_SCE_hold_rising:5" in commands[0]

    # Build the cell with its reruns in one run
    status, output, ran = make(project, "measure", cells=SEDF)
    assert status == 0 and ran == [SEDF]
    log = (project / "stub.log").read_text()
    assert log.count("CLK_DE_setup_rising:4") == 1


@pytest.mark.parametrize("corner_name", ["ss", "ff"])
def test_made_up_arc_in_a_corner_rerun_row_stops_make_in_one_line(project, corner_name):
    row = f"{SEDF}:CLK_NOKIT_setup_rising:4"
    for target in ("plan", "stale"):
        status, output, ran = make(project, target, corners=corner_name, cells=SEDF,
                                   variables=[f"RERUN_{corner_name}={row}"])
        assert status != 0 and ran == []
        message = (f"rerun row at {corner_name}: sedfxtp_1 has no arc CLK_NOKIT_setup_rising "
                   "(known: CLK_DE_hold_rising")
        assert [message in line for line in output.splitlines()].count(True) == 1
        assert "Traceback" not in output


def test_unknown_cell_stops_make_in_one_line(project):
    status, output, ran = make(project, "measure", cells="sky130_fd_sc_hd__nokit_1")
    assert status != 0 and ran == []
    assert "amber_gate plan: cell 'sky130_fd_sc_hd__nokit_1' is not in the cell table" in output
    assert "Traceback" not in output


# Both netlist kinds

NAND = "sky130_fd_sc_hd__nand2_1"
BOTH = ["NETLISTS=plain extracted"]


def test_dry_run_plans_both_kinds(project):
    status, output, ran = make(project, "-n", stub=False, variables=BOTH)
    runs, summary = planned(output)
    assert status == 0 and ran == []
    assert runs == [f"plan: {name} {kind} at tt runs: measurement file is missing"
                    for kind in ("plain", "extracted") for name in (INV, DLXTP)]
    assert summary == ["plan: 4 of 4 cells to run"]
    commands = [line for line in output.splitlines() if " characterise " in line]
    print("\n".join(commands))
    assert len(commands) == 4
    assert sum(f"characterise --corner tt {INV}" in line for line in commands) == 1
    assert sum(f"characterise --netlist extracted --corner tt {INV}" in line
               for line in commands) == 1
    assert f"liberty --netlist extracted --corner tt {DLXTP}" in output
    assert "merge --out build/lib/amber_gate_extracted__tt.lib lib/extracted/tt/*.lib" in output
    assert not (project / "build" / "measure").exists()


def test_second_make_with_both_kinds_runs_nothing(project):
    # Take the committed extracted tables, whose medians are within the extracted bound
    status, output, ran = make(project, cells=f"{INV} {NAND}", variables=BOTH)
    assert status == 0
    log = (project / "stub.log").read_text().splitlines()
    assert sorted(line.split()[0] + " " + line.split()[1] for line in log) == \
        sorted(f"{place} {name}" for place in ("tt", "extracted/tt") for name in (INV, NAND))
    for name in (INV, NAND):
        assert (project / "lib" / "extracted" / "tt" / f"{name}.lib").is_file()
    assert (project / "build" / "lib" / "amber_gate_extracted__tt.lib").is_file()

    # Run nothing the second time
    status, output, ran = make(project, cells=f"{INV} {NAND}", variables=BOTH)
    assert status == 0 and ran == []
    assert f"plan: {INV} extracted at tt is current" in output
    assert "plan: 0 of 4 cells to run" in output
    assert "amber_gate liberty" not in output and "amber_gate merge" not in output


def listing(folder):
    """(name, size, mtime_ns) of every file in a folder."""
    return sorted((path.name, path.stat().st_size, path.stat().st_mtime_ns)
                  for path in folder.iterdir())


def test_make_extract_writes_the_build_folder_and_leaves_the_kit_alone(project):
    layouts = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "mag")
    before = listing(layouts)
    status, output, ran = make(project, "extract", stub=False)
    assert status == 0 and ran == []
    assert listing(layouts) == before
    assert not list(layouts.glob("*.ext"))
    written = project / "build" / "extract"
    netlists = sorted(path.stem for path in written.glob("*.spice"))
    print(netlists)
    assert {INV, DLXTP, SEDF, NAND} <= set(netlists)
    assert sorted(path.stem for path in written.glob(f"{LIBRARY}*.ext")
                  if path.stem in netlists) == netlists
    assert not list(project.glob("*.ext"))

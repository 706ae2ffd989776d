# Build plan and stale check tests

import json
from pathlib import Path

import pytest

from amber_gate import cells, digest, kit, measure, plan

ROOT = Path(__file__).resolve().parent.parent
INV = cells.cell("inv_1")
DLXTP = cells.cell("dlxtp_1")
TT = kit.corner("tt")
BODY = (ROOT / "lib" / "tt" / f"{INV.name}.lib").read_text().split("*/", 1)[1]


def current(cell=INV, rounds=None):
    return digest.record(cell, TT, rounds or {}, ROOT)


def older(entry, part="amber_gate/methods.py"):
    """The same entry with one part as older code would have given it."""
    parts = {**entry["parts"], part: "0" * digest.LENGTH}
    return {"value": digest.combine(parts), "parts": parts}


def committed(library, cell, entry, corner="tt", unreleased=False):
    folder = library / "unreleased" / corner if unreleased else library / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.lib"
    lines = "".join(f"\n   {line}" for line in digest.comment_lines(entry)) if entry else ""
    path.write_text(f"/* Generated for a test.{lines} */{BODY}")
    return path


def check(library, rows=(), reruns=None):
    return plan.stale(library, reruns or {}, list(rows), ROOT)


# Measurement verdicts

def measurement(tmp_path, entry):
    path = tmp_path / "m.json"
    data = {"format": measure.FORMAT, "cell": INV.name, "corner": "tt", "vdd": 1.8,
            "temp": 25, "method": "test", "pins": {}, "arcs": [], "pulses": [],
            "leakage": {"cell": 0.001, "states": [{"when": "!A", "value": 0.001,
                                                   "check": 0.001}]}}
    if entry:
        data["digest"] = entry
    path.write_text(json.dumps(data))
    return path


def test_verdicts(tmp_path):
    made_now = current()
    assert plan.verdict(tmp_path / "none.json", made_now) == "measurement file is missing"
    (tmp_path / "bad.json").write_text("{")
    assert plan.verdict(tmp_path / "bad.json", made_now).startswith(
        "measurement file does not read")
    assert plan.verdict(measurement(tmp_path, None), made_now) == \
        "measurement file records no digest"
    assert plan.verdict(measurement(tmp_path, older(made_now)), made_now) == \
        "made from another digest (changed: amber_gate/methods.py)"
    assert plan.verdict(measurement(tmp_path, made_now), made_now) is None


def test_stamps_date_a_run_now_and_a_current_file_1970(tmp_path):
    path = tmp_path / "tt" / "a.stamp"
    plan.stamp(path, "abc", run=True)
    assert path.read_text() == "abc\n" and path.stat().st_mtime > 1e9
    plan.stamp(path, "abc", run=False)
    assert path.stat().st_mtime == 0


def test_plan_prints_every_cell_before_the_runs(tmp_path, capsys, monkeypatch):
    measure.save(measure.path_for(tmp_path, "tt", INV.name),
                 json.loads(measurement(tmp_path, current()).read_text()))
    record = digest.record
    monkeypatch.setattr(plan.digest, "record",
                        lambda cell, corner, rounds, root, start=None:
                        record(cell, corner, rounds, ROOT))
    count = plan.plan([("tt", [INV.name, DLXTP.short])], {"tt": []}, tmp_path,
                      tmp_path / "stamp")
    out = capsys.readouterr().out
    print(out)
    assert count == 1
    assert f"plan: {INV.name} plain at tt is current" in out
    assert f"plan: {DLXTP.name} plain at tt runs: measurement file is missing" in out
    assert (tmp_path / "stamp" / "tt" / f"{INV.name}.stamp").stat().st_mtime == 0


@pytest.mark.parametrize("rows, message", [
    (["dlxtp_1:GATE_D_hold_falling"], "is not CELL:ARC:ROUNDS"),
    (["dlxtp_1:GATE_D_hold_falling:x"], "is not CELL:ARC:ROUNDS"),
    (["dlxtp_1:GATE_D_hold_falling:4", "dlxtp_1:GATE_D_hold_falling:5"], "names its arc twice"),
    (["dlxtp_1:GATE_Q_hold:4"], "has no arc GATE_Q_hold"),
])
def test_garbled_rerun_rows_fail(rows, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.reruns(rows, "tt")


def test_rerun_rows_by_cell():
    rows = plan.reruns(["dlxtp_1:GATE_D_hold_falling:4", "inv_1:A_Y_combinational:2"], "tt")
    assert rows == {DLXTP.name: {"GATE_D_hold_falling": 4}, INV.name: {"A_Y_combinational": 2}}


# Committed files

def test_current_files_pass(tmp_path):
    committed(tmp_path, INV, current())
    committed(tmp_path, DLXTP, current(DLXTP), unreleased=True)
    lines, problems = check(tmp_path)
    print(lines, problems)
    assert problems == [] and len(lines) == 2


def test_stale_file_fails_and_passes_once_its_row_names_the_change(tmp_path):
    committed(tmp_path, INV, current())
    committed(tmp_path, DLXTP, older(current(DLXTP)), unreleased=True)
    lines, problems = check(tmp_path)
    print(problems)
    assert len(problems) == 1
    assert "is stale, made from another digest (changed: amber_gate/methods.py)" in problems[0]

    key = f"miss:stale/{DLXTP.name}/tt"
    lines, problems = check(tmp_path, [(key, "amber_gate/methods.py moved a settling time")])
    assert problems == []
    assert any(line.startswith("stale, listed:") for line in lines)

    # Refuse a row that does not name the change
    lines, problems = check(tmp_path, [(key, "older code")])
    assert problems == [f"{key} does not name the changed amber_gate/methods.py"]


def test_stale_row_with_nothing_stale_under_it_fails(tmp_path):
    committed(tmp_path, INV, current())
    key = f"miss:stale/{INV.name}/tt"
    lines, problems = check(tmp_path, [(key, "amber_gate/methods.py")])
    assert problems == [f"{key} stands, but no committed file under it is stale"]
    lines, problems = check(tmp_path, [(f"miss:stale/{DLXTP.name}/ss", "amber_gate/kit.py")])
    assert len(problems) == 1


def test_rerun_rows_enter_the_digest_of_their_cell(tmp_path):
    rows = {"tt": [f"{DLXTP.short}:GATE_D_hold_falling:4"]}
    committed(tmp_path, DLXTP, current(DLXTP, {"GATE_D_hold_falling": 4}))
    assert check(tmp_path, reruns=rows)[1] == []
    lines, problems = check(tmp_path)
    assert len(problems) == 1 and "(changed: rounds)" in problems[0]


def test_file_without_a_digest_or_of_an_unknown_cell_fails(tmp_path):
    committed(tmp_path, INV, None)
    path = committed(tmp_path, DLXTP, current(DLXTP))
    path.rename(path.with_name("sky130_fd_sc_hd__nokit_1.lib"))
    lines, problems = check(tmp_path)
    print(problems)
    assert len(problems) == 2
    assert any("has no digest lines" in problem for problem in problems)
    assert any("cell 'sky130_fd_sc_hd__nokit_1' is not in the cell table" in problem
               for problem in problems)


def test_file_cut_below_its_digest_lines_fails(tmp_path):
    path = committed(tmp_path, INV, current())
    assert check(tmp_path)[1] == []
    path.write_bytes(path.read_bytes()[:3000])
    lines, problems = check(tmp_path)
    print(problems)
    assert lines == [] and len(problems) == 1
    assert problems[0].startswith(f"{path}: not readable as Liberty")


def test_empty_library_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="no committed Liberty file"):
        check(tmp_path)


def test_stale_main_fails_on_a_garbled_pending_list(tmp_path, capsys):
    committed(tmp_path / "lib", INV, current())
    (tmp_path / "pending").write_text("miss:stale/x\n")
    assert plan.stale_main(tmp_path / "lib", {}, tmp_path / "pending", ROOT) == 1
    assert "a row needs a key and a reason" in capsys.readouterr().out
    (tmp_path / "pending").write_text("")
    assert plan.stale_main(tmp_path / "lib", {}, tmp_path / "pending", ROOT) == 0
    assert capsys.readouterr().out.endswith("stale: PASS\n")
    assert plan.stale_main(tmp_path / "lib", {}, tmp_path / "none", ROOT) == 1
    assert "is missing" in capsys.readouterr().out


def test_writer_carries_the_measurement_digest(tmp_path):
    from amber_gate import liberty
    data = json.loads((ROOT / "tests" / "cases" / "liberty" / "inv_1_tt.json").read_text())
    data["digest"] = current()
    source = tmp_path / "inv_1.json"
    source.write_text(json.dumps(data))
    out = liberty.write_cell_file(source, tmp_path / "tt" / f"{INV.name}.lib")
    assert digest.read_liberty(out) == data["digest"]
    assert check(tmp_path) == ([f"current: {out} (digest {data['digest']['value']})"], [])


# Extracted files

EXTRACTED = kit.corner("tt", "extracted")


@pytest.fixture
def extracted_netlists(tmp_path, monkeypatch):
    """A made-up extracted netlist of each cell, in a folder of the test's own."""
    folder = tmp_path / "extract"
    folder.mkdir()
    for cell in (INV, DLXTP):
        (folder / f"{cell.name}.spice").write_text(f".subckt {cell.name} A Y\n.ends\n")
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", folder)
    return folder


def current_extracted(cell=INV):
    return plan.made_now(cell, EXTRACTED, {}, ROOT)


def test_stale_key_names_the_kind():
    assert plan.stale_key(INV.name, TT) == f"miss:stale/{INV.name}/tt"
    assert plan.stale_key(INV.name, EXTRACTED) == f"miss:stale/extracted/{INV.name}/tt"


def test_stale_extracted_file_is_excused_by_the_extracted_row_alone(tmp_path,
                                                                    extracted_netlists):
    library = tmp_path / "lib"
    committed(library, INV, current())
    path = committed(library / "extracted", INV, older(current_extracted()))
    lines, problems = check(library)
    print(problems)
    assert len(problems) == 1
    assert problems[0].startswith(f"{path} is stale, made from another digest (changed: "
                                  "amber_gate/methods.py)")
    assert f"miss:stale/extracted/{INV.name}/tt" in problems[0]

    # Refuse the plain row, which stands for a current plain file
    plain_key = f"miss:stale/{INV.name}/tt"
    lines, problems = check(library, [(plain_key, "amber_gate/methods.py moved")])
    print(problems)
    assert len(problems) == 2
    assert f"{path} is stale" in problems[0]
    assert problems[1] == f"{plain_key} stands, but no committed file under it is stale"

    # Take the extracted row that names the change, and no other
    extracted_key = f"miss:stale/extracted/{INV.name}/tt"
    lines, problems = check(library, [(extracted_key, "amber_gate/methods.py moved")])
    assert problems == []
    assert lines == [f"current: {library / 'tt' / f'{INV.name}.lib'} "
                     f"(digest {current()['value']})",
                     f"stale, listed: {path} (changed: amber_gate/methods.py)"]
    lines, problems = check(library, [(extracted_key, "older code")])
    assert problems == [f"{extracted_key} does not name the changed amber_gate/methods.py"]


def test_stale_plain_file_is_not_excused_by_the_extracted_row(tmp_path, extracted_netlists):
    library = tmp_path / "lib"
    path = committed(library, INV, older(current()))
    committed(library / "extracted", INV, current_extracted())
    extracted_key = f"miss:stale/extracted/{INV.name}/tt"
    lines, problems = check(library, [(extracted_key, "amber_gate/methods.py moved")])
    print(problems)
    assert len(problems) == 2
    assert problems[0].startswith(f"{path} is stale")
    assert problems[1] == f"{extracted_key} stands, but no committed file under it is stale"
    lines, problems = check(library, [(f"miss:stale/{INV.name}/tt", "amber_gate/methods.py")])
    assert problems == []


def test_plan_runs_an_extracted_cell_under_its_own_stamp(tmp_path, capsys, monkeypatch,
                                                         extracted_netlists):
    for cell in (INV, DLXTP):
        source = ROOT / "lib" / "tt" / f"{cell.name}.lib"
        (tmp_path / "lib" / "tt").mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / "tt" / source.name).write_text(source.read_text())
    record = digest.record
    monkeypatch.setattr(plan.digest, "record",
                        lambda cell, corner, rounds, root, start=None:
                        record(cell, corner, rounds, ROOT, start))
    data = json.loads(measurement(tmp_path, None).read_text())
    data.update(netlist="extracted", digest=plan.made_now(INV, EXTRACTED, {}, tmp_path))
    measure.save(measure.path_for(tmp_path, "tt", INV.name, "extracted"), data)

    count = plan.plan([], {}, tmp_path, tmp_path / "stamp",
                      extracted=[("tt", [INV.name, DLXTP.name])])
    out = capsys.readouterr().out
    print(out)
    assert count == 1
    assert f"plan: {INV.name} extracted at tt is current" in out
    assert f"plan: {DLXTP.name} extracted at tt runs: measurement file is missing" in out
    stamps = tmp_path / "stamp" / "extracted" / "tt"
    assert (stamps / f"{INV.name}.stamp").stat().st_mtime == 0
    assert (stamps / f"{DLXTP.name}.stamp").stat().st_mtime > 1e9
    assert not (tmp_path / "stamp" / "tt").exists()


def test_extracted_plan_fails_without_the_plain_written_file(tmp_path, extracted_netlists):
    with pytest.raises(plan.PlanError, match="starts from the plain written grid"):
        plan.plan([], {}, tmp_path, tmp_path / "stamp", extracted=[("tt", [INV.name])])

# Cost table tests

import json
import math

import pytest

from amber_gate import cost

INV = "sky130_fd_sc_hd__inv_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"


def runs(delay=(1150, 12.8), load=15.4, total_cpu=41.7, transients=None, wall=64.4):
    by_kind = {"session load": {"transients": 0, "cpu_s": load},
               "delay point": {"transients": delay[0], "cpu_s": delay[1]}}
    return {"transients": delay[0] if transients is None else transients,
            "cpu_s": total_cpu, "wall_s": wall, "by_kind": by_kind}


def write(root, corner, cell, record):
    path = root / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"cell": cell, "corner": corner}
    if record is not None:
        data["runs"] = record
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def plain_load(monkeypatch):
    # Read the made-up files without the measurement format's other fields
    monkeypatch.setattr(cost.measure, "load", lambda path: json.loads(path.read_text()))


def test_totals_by_cell_corner_and_kind(tmp_path, plain_load):
    write(tmp_path, "tt", INV, runs())
    write(tmp_path, "ss", INV, runs(delay=(884, 20.0), load=30.0, total_cpu=65.0))
    write(tmp_path, "tt", DLXTP, runs(delay=(3362, 400.0), load=22.0, total_cpu=450.0))
    write(tmp_path, "ss", DLXTP, runs(delay=(3890, 700.0), load=40.0, total_cpu=760.0))
    found = cost.collect(tmp_path, ["tt", "ss"], [INV, DLXTP])
    table = cost.cell_table(found, ["tt", "ss"], [INV, DLXTP])
    print("\n".join(table))
    assert table[2] == "| inv_1 | 1,150, 42 s | 884, 65 s | 2,034, 107 s |"
    assert table[3] == "| dlxtp_1 | 3,362, 450 s | 3,890, 760 s | 7,252, 1,210 s |"
    assert table[4] == "| all cells | 4,512, 492 s | 4,774, 825 s | 9,286, 1,317 s |"
    assert cost.totals(found) == (9286, pytest.approx(1316.7))

    # Leakage decks take the CPU left over from the sessions
    by_kind = found[("tt", INV)][3]
    assert by_kind[cost.LEAKAGE] == (0, pytest.approx(41.7 - 12.8 - 15.4))
    kinds = cost.kind_table(found, ["tt", "ss"], [INV, DLXTP])
    print("\n".join(kinds))
    assert kinds[0] == "| Cell | Corner | session load | delay point | leakage decks | Total |"
    assert kinds[2] == "| inv_1 | tt | 15 s | 1,150, 13 s | 14 s | 1,150, 42 s |"


def test_kind_outside_the_known_list_goes_last_but_one(tmp_path, plain_load):
    record = runs()
    record["by_kind"]["corner study"] = {"transients": 2, "cpu_s": 1.0}
    record["transients"] += 2
    write(tmp_path, "tt", INV, record)
    found = cost.collect(tmp_path, ["tt"], [INV])
    assert cost.kinds_in(found) == ["session load", "delay point", "corner study",
                                    cost.LEAKAGE]


def test_kinds_may_pass_the_total_by_their_rounding_only(tmp_path, plain_load):
    # Two kinds, each rounded to 0.1 s: up to 0.15 s over the total is rounding
    write(tmp_path, "tt", INV, runs(delay=(10, 1.0), load=1.0, total_cpu=1.86))
    found = cost.collect(tmp_path, ["tt"], [INV])
    assert found[("tt", INV)][3][cost.LEAKAGE][1] == 0.0
    write(tmp_path, "tt", INV, runs(delay=(10, 1.0), load=1.0, total_cpu=1.84))
    with pytest.raises(cost.CostError, match="more than the total"):
        cost.collect(tmp_path, ["tt"], [INV])


@pytest.mark.parametrize("record, message", [
    (None, "no runs record"),
    ({"transients": 1, "cpu_s": 1.0, "wall_s": 1.0}, "has no by_kind"),
    (runs(transients=1151), "the kinds hold 1150 transients, the total 1151"),
    (runs(transients=-1), "transients -1 is not a count"),
    (runs(transients="1150"), "transients '1150' is not a count"),
    (runs(total_cpu=math.nan), "CPU nan is not a number of seconds"),
    (runs(total_cpu=None), "CPU None is not a number of seconds"),
    (runs(wall=-3.0), "wall time -3.0 is not a number of seconds"),
    (runs(delay=(1150, math.inf)), "delay point CPU inf is not a number of seconds"),
    ({**runs(), "by_kind": {}}, "has no kinds of run"),
    ({**runs(), "by_kind": {"delay point": [1150, 12.8]}}, "is not a record"),
])
def test_garbled_run_records_fail(tmp_path, plain_load, record, message):
    write(tmp_path, "tt", INV, record)
    with pytest.raises(cost.CostError, match=message.replace("(", r"\(")):
        cost.collect(tmp_path, ["tt"], [INV])


def test_missing_or_mislabelled_file_fails(tmp_path, plain_load):
    with pytest.raises(cost.CostError, match="is missing"):
        cost.collect(tmp_path, ["tt"], [INV])
    path = write(tmp_path, "tt", INV, runs())
    path.write_text(json.dumps({"cell": DLXTP, "corner": "tt", "runs": runs()}))
    with pytest.raises(cost.CostError, match="holds sky130_fd_sc_hd__dlxtp_1 at tt"):
        cost.collect(tmp_path, ["tt"], [INV])


def test_unreadable_file_fails_through_the_measurement_reader(tmp_path):
    path = tmp_path / "tt" / f"{INV}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": ')
    with pytest.raises(cost.CostError, match="not valid JSON"):
        cost.collect(tmp_path, ["tt"], [INV])


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert cost.main(tmp_path, ["tt"], [INV]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "FAIL cost:" in err and "is missing" in err


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(cost.kit.KitError, match="nokit"):
        cost.collect(tmp_path, ["nokit"], [INV])

# Committed-grid characterisation tests

import copy
import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute

from amber_gate import characterise, liberty, methods, spice, tables
from amber_gate.progress import Tracker

ROOT = Path(__file__).resolve().parent.parent
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
COMMITTED = ROOT / "lib" / "tt" / f"{DLXTP}.lib"

# Centre of the first rectangle of the committed setup_falling grid
BUMP_ARC = "GATE_D_setup_falling"


def first_centre(arc_name):
    """Centre of the first rectangle of one committed constraint grid."""
    for arc in liberty.read_arcs(COMMITTED)[DLXTP]:
        if f"{arc['related_pin']}_{arc['pin']}_{arc['timing_type']}" == arc_name:
            return (tables.midpoint(arc["index_1"], 0), tables.midpoint(arc["index_2"], 0))
    raise AssertionError(f"no {arc_name} in {COMMITTED}")


BUMP_POINT = first_centre(BUMP_ARC)
BOUND_NS = 0.005


class FakePool:
    """Runs each task in the calling thread, with no ngspice session."""

    def __init__(self, cell, corner, workers=None, method=None):
        self.cell, self.corner, self.method = cell, corner, method
        self.tracker = Tracker(cell.short, corner.name, 1)
        self.round = 0

    def map(self, task, items, arc=None, kind=None):
        results = [task(None, item) for item in items]
        if arc is not None:
            self.tracker.finished(arc, kind, len(items), self.round, 0, 0.0)
        return results

    def run(self, task, items):
        return [task(item) for item in items]

    def start_round(self, number):
        self.round = number

    def transients(self):
        return 0

    def kinds(self):
        return {}

    def close(self):
        pass


def fake_search(share):
    def value_at(point):
        where = (point.related_slew, point.data_slew)
        if (point.arc.name, point.direction, where) == (BUMP_ARC, "rise", BUMP_POINT):
            return 0.1 + share * BOUND_NS
        return 0.1

    def measure_point(session, cell, corner, point, load, method=None, store=None, hint=None):
        return value_at(point)

    def check_at(session, cell, corner, point, load, lookup, allowance, check_share,
                 method=None, store=None):
        value = value_at(point)
        if abs(value - lookup) <= allowance:
            return tables.Within(check_share)
        return value
    return measure_point, check_at


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """Replace every simulation with flat tables; returns a setter for the bump's share."""
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "Pool", FakePool)
    monkeypatch.setattr(characterise.power, "measure_capacitance", lambda *args: 0.0017)
    monkeypatch.setattr(characterise.power, "delay_point", lambda *args: (0.1, 0.05, 0.004))
    monkeypatch.setattr(characterise.power, "measure_input_energy",
                        lambda *args: {"rise": 0.002, "fall": 0.003})
    monkeypatch.setattr(characterise.power, "leakage_chunk", lambda cell, corner, folder, states,
                        gmin: [{"when": when, "value": 0.01, "check": 0.01}
                               for _, _, when in states])
    monkeypatch.setattr(characterise.pulse.PulseSearch, "locate", lambda self: 0.12)

    def bump(share):
        measure_point, check_at = fake_search(share)
        monkeypatch.setattr(characterise.constraints, "measure_point", measure_point)
        monkeypatch.setattr(characterise.constraints, "check_at", check_at)
    return bump


@pytest.fixture
def no_runs(monkeypatch):
    def refuse(*args, **keywords):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr(characterise, "Pool", refuse)


def rewrite(tmp_path, change):
    """Copy of the committed dlxtp_1 file with the D pin's timing groups changed."""
    library = parse_liberty(COMMITTED.read_text())
    pin = library.get_groups("cell")[0].get_group("pin", "D")
    pin.groups = change(pin.groups)
    path = tmp_path / f"{DLXTP}.lib"
    path.write_text(str(library) + "\n")
    return path


def timing_type(group):
    return str(group["timing_type"]).strip('"')


# Bound on the committed grid

def test_miss_past_the_bound_fails(fake_runs, tmp_path):
    fake_runs(1.01)
    with pytest.raises(characterise.CharacteriseError) as caught:
        characterise.characterise(DLXTP, "tt", grids_from=COMMITTED)
    message = str(caught.value)
    assert BUMP_ARC in message
    assert "rise_constraint" in message
    assert f"({BUMP_POINT[0]:.6g}, {BUMP_POINT[1]:.6g})" in message
    assert "5.05 ps" in message
    assert "1.01 times its bound" in message
    assert not (tmp_path / "build" / "measure").exists()


def test_miss_inside_the_bound_passes_on_the_committed_grid(fake_runs):
    fake_runs(0.99)
    data = characterise.characterise(DLXTP, "tt", grids_from=COMMITTED)
    assert data["withheld"] == []

    # Compare every written grid with the committed one
    committed = {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc
                 for arc in liberty.read_arcs(COMMITTED)[DLXTP]}
    assert len(data["arcs"]) == len(committed) == 4
    for arc in data["arcs"]:
        source = committed[(arc["pin"], arc["related_pin"], arc["timing_type"])]
        assert (arc["index_1"], arc["index_2"]) == (source["index_1"], source["index_2"])

    checks = {check["arc"]: check for check in data["checks"]}
    assert all(check["rounds"] == 0 for check in checks.values())

    # Check the committed grid by two runs at the full bound, which bound the error by it
    assert checks[BUMP_ARC]["worst_ratio"] == 1.0
    assert checks[BUMP_ARC]["worst_within"] is True
    assert checks[BUMP_ARC]["two_run_passes"] == checks[BUMP_ARC]["checks"]


def test_constraints_run_at_the_lightest_committed_load(fake_runs):
    fake_runs(0.0)
    data = characterise.characterise(DLXTP, "tt", grids_from=COMMITTED)
    loads = {arc["load"] for arc in data["arcs"] if "load" in arc}
    assert loads == {0.0005}


def test_refine_without_rounds_adds_no_point():
    index_1, index_2 = [0.01, 0.5, 1.5], [0.01, 0.5, 1.5]
    bumped = (tables.midpoint(index_1, 0), tables.midpoint(index_2, 0))

    def run(points, guesses):
        return {point: {"rise_constraint": 0.1 + (0.99 * BOUND_NS if point == bumped else 0.0)}
                for point in points}

    kept = tables.refine(index_1, index_2, run, tables.constraint_tolerance, rounds=0)
    assert (kept.index_1, kept.index_2, kept.rounds) == (index_1, index_2, 0)
    assert kept.worst().ratio == pytest.approx(0.99)

    # Check that the default refinement would add a point here
    added = tables.refine(index_1, index_2, run, tables.constraint_tolerance)
    assert len(added.index_1) + len(added.index_2) > 6


# Committed file against the cell table

def test_committed_file_missing_an_arc_fails(tmp_path, no_runs):
    path = rewrite(tmp_path, lambda groups: [group for group in groups
                                             if timing_type(group) != "hold_falling"])
    with pytest.raises(characterise.CharacteriseError, match="GATE_D_hold_falling .*missing"):
        characterise.characterise(DLXTP, "tt", grids_from=path)


def test_committed_file_with_an_extra_arc_fails(tmp_path, no_runs):
    def add(groups):
        extra = copy.deepcopy(next(group for group in groups
                                   if timing_type(group) == "hold_falling"))
        extra.attributes = [Attribute("timing_type", "hold_rising")
                            if item.name == "timing_type" else item
                            for item in extra.attributes]
        return groups + [extra]

    path = rewrite(tmp_path, add)
    with pytest.raises(characterise.CharacteriseError,
                       match="GATE_D_hold_rising is not an arc"):
        characterise.characterise(DLXTP, "tt", grids_from=path)


def test_committed_file_with_an_arc_twice_fails(tmp_path, no_runs):
    path = rewrite(tmp_path, lambda groups: groups + [copy.deepcopy(groups[-1])])
    with pytest.raises(characterise.CharacteriseError, match="appears twice"):
        characterise.characterise(DLXTP, "tt", grids_from=path)


def test_committed_file_of_another_cell_fails(no_runs):
    other = ROOT / "lib" / "tt" / "sky130_fd_sc_hd__inv_1.lib"
    with pytest.raises(characterise.CharacteriseError, match="expected .*dlxtp_1 alone"):
        characterise.characterise(DLXTP, "tt", grids_from=other)


def test_missing_committed_file_fails(tmp_path, no_runs):
    with pytest.raises(liberty.LibertyError, match="missing"):
        characterise.characterise(DLXTP, "tt", grids_from=tmp_path / f"{DLXTP}.lib")


# Rounds of added points per arc

def test_rerun_rounds_apply_to_their_arc_alone(fake_runs, monkeypatch):
    # Bump the centre of the first rectangle of the kit's 3 by 3 setup grid
    monkeypatch.setitem(globals(), "BUMP_POINT", (tables.midpoint([0.01, 0.5], 0),) * 2)
    fake_runs(1.5)
    data = characterise.characterise(DLXTP, "tt", rounds={BUMP_ARC: 0})
    print(data["withheld"], data["rounds"])
    assert [entry["timing_type"] for entry in data["withheld"]] == ["setup_falling"]
    assert "1.50 times its bound" in data["withheld"][0]["error"]
    assert data["rounds"] == {BUMP_ARC: 0}
    checks = {check["arc"]: check for check in data["checks"]}
    assert checks[BUMP_ARC]["rounds"] == 0

    # Add points with the default rounds, which bring the same bump within the bound
    again = characterise.characterise(DLXTP, "tt")
    assert again["withheld"] == [] and again["rounds"] == {}
    assert {check["arc"]: check for check in again["checks"]}[BUMP_ARC]["rounds"] > 0
    assert data["digest"]["parts"]["rounds"] != again["digest"]["parts"]["rounds"]
    assert data["digest"]["value"] != again["digest"]["value"]


def test_measurement_records_the_digest_of_what_made_it(fake_runs):
    from amber_gate import cells, digest, kit
    fake_runs(0.0)
    data = characterise.characterise(DLXTP, "tt", rounds={BUMP_ARC: 2})
    made_now = digest.record(cells.cell(DLXTP), kit.corner("tt"), {BUMP_ARC: 2})
    assert data["digest"] == made_now
    assert json.loads((spice.ROOT / "build" / "measure" / "tt" / f"{DLXTP}.json")
                      .read_text())["digest"] == made_now


def test_unknown_arc_in_the_rounds_fails_before_a_run(no_runs):
    with pytest.raises(characterise.CharacteriseError, match="no arc GATE_Q_hold"):
        characterise.characterise(DLXTP, "tt", rounds={"GATE_Q_hold": 4})


def test_committed_grid_takes_no_rounds(no_runs):
    with pytest.raises(characterise.CharacteriseError, match="no rounds"):
        characterise.characterise(DLXTP, "tt", grids_from=COMMITTED, rounds={BUMP_ARC: 4})


# A stopped run

def test_run_that_stops_mid_cell_leaves_the_earlier_file_whole(fake_runs, monkeypatch):
    fake_runs(0.0)
    first = characterise.characterise(DLXTP, "tt")
    path = spice.ROOT / "build" / "measure" / "tt" / f"{DLXTP}.json"
    before = path.read_text()

    # Stop in the last constraint arc
    def stop(*args, **keywords):
        raise KeyboardInterrupt
    monkeypatch.setattr(characterise.constraints, "check_at", stop)
    with pytest.raises(KeyboardInterrupt):
        characterise.characterise(DLXTP, "tt", rounds={BUMP_ARC: 1})
    assert path.read_text() == before
    assert json.loads(before)["digest"] == first["digest"]
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name]


def test_run_that_stops_leaves_no_file(fake_runs, monkeypatch):
    fake_runs(0.0)

    def stop(*args, **keywords):
        raise KeyboardInterrupt
    monkeypatch.setattr(characterise.constraints, "check_at", stop)
    with pytest.raises(KeyboardInterrupt):
        characterise.characterise(DLXTP, "tt")
    assert not (spice.ROOT / "build" / "measure" / "tt").exists() or \
        not any((spice.ROOT / "build" / "measure" / "tt").iterdir())


# Progress

def test_progress_names_arc_round_points_and_time_left(fake_runs, capsys):
    fake_runs(0.0)
    characterise.characterise(DLXTP, "tt")
    lines = [line for line in capsys.readouterr().err.splitlines() if " round " in line]
    print("\n".join(lines))
    assert any(line.startswith(f"  dlxtp_1 tt {BUMP_ARC} round 0: ") for line in lines)
    assert all(" points done, " in line and " transients, " in line and " CPU so far" in line
               for line in lines)


@pytest.mark.parametrize("name", ["inv_1", "buf_1"])
def test_cell_whose_input_moves_its_output_in_every_state_runs_without_input_energy(
        fake_runs, name):
    fake_runs(0.0)
    committed = ROOT / "lib" / "tt" / f"sky130_fd_sc_hd__{name}.lib"
    data = characterise.characterise(name, "tt", grids_from=committed)
    assert "power" not in data["pins"]["A"]
    assert [state["when"] for state in data["leakage"]["states"]] == ["!A", "A"]
    assert sorted(data["arcs"][0]["power"]) == ["fall_power", "rise_power"]

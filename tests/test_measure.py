# Measurement file tests

import copy
import json

import pytest

from amber_gate import measure


def record():
    return {
        "format": measure.FORMAT, "cell": "sky130_fd_sc_hd__inv_1", "corner": "tt",
        "vdd": 1.8, "temp": 25.0, "method": "alter-cubic",
        "pins": {"A": {"direction": "input", "rise_capacitance": 0.002,
                       "fall_capacitance": 0.0021},
                 "Y": {"direction": "output", "max_capacitance": 0.18}},
        "arcs": [{"pin": "Y", "related_pin": "A", "timing_type": "combinational",
                  "index_1": [0.01, 0.1], "index_2": [0.001, 0.01, 0.1],
                  "tables": {name: [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]
                             for name in measure.DELAY_TABLES}}],
    }


def test_round_trip(tmp_path):
    path = tmp_path / "m.json"
    measure.save(path, record())
    assert measure.load(path)["arcs"][0]["tables"]["cell_rise"][1][2] == 0.6


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("arcs"), "lacks 'arcs'"),
    (lambda d: d.update(format="other"), "not a measurement file"),
    (lambda d: d["pins"]["A"].pop("rise_capacitance"), "rise_capacitance"),
    (lambda d: d["pins"]["A"].update(fall_capacitance=0.0), "fall_capacitance"),
    (lambda d: d["pins"]["Y"].update(direction="inout"), "unknown direction"),
    (lambda d: d["arcs"][0].update(timing_type="recovery_rising"), "unknown timing_type"),
    (lambda d: d["arcs"][0].update(index_1=[0.1, 0.01]), "increasing"),
    (lambda d: d["arcs"][0]["tables"]["cell_rise"][0].pop(), "columns"),
    (lambda d: d["arcs"][0]["tables"]["cell_fall"].pop(), "rows"),
    (lambda d: d["arcs"][0]["tables"].pop("fall_transition"), "exactly"),
    (lambda d: d["arcs"][0]["tables"]["rise_transition"][0].__setitem__(0, None), "non-numeric"),
    (lambda d: d["arcs"][0].update(related_pin="B"), "not declared"),
    (lambda d: d.update(withheld=[{"pin": "Y", "related_pin": "A"}]), "withheld"),
])
def test_garbled_records_fail(change, message):
    data = copy.deepcopy(record())
    change(data)
    with pytest.raises(measure.MeasureError, match=message):
        measure.validate(data)


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.load(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(record())[:-5])
    with pytest.raises(measure.MeasureError, match="not valid JSON"):
        measure.load(path)

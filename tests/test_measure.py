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
                             for name in measure.DELAY_TABLES},
                  "power": {name: [[0.001, 0.002, 0.003], [0.004, 0.005, 0.006]]
                            for name in measure.POWER_TABLES}}],
        "leakage": {"gmin": 1e-18, "check_gmin": 1e-16, "cell": 0.0015,
                    "states": [{"when": "!A", "value": 0.0002, "check": 0.0002},
                               {"when": "A", "value": 0.0028, "check": 0.0028}]},
        "pulses": [],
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
    (lambda d: d.pop("leakage"), "leakage entry is missing"),
    (lambda d: d["leakage"]["states"][0].update(value=float("nan")), "not a positive"),
    (lambda d: d["leakage"]["states"][1].update(check=0.0), "not a positive"),
    (lambda d: d["leakage"]["states"][1].update(when="!A"), "lists a state twice"),
    (lambda d: d["leakage"].update(cell=-1.0), "cell leakage"),
    (lambda d: d.pop("pulses"), "pulse entry is missing"),
    (lambda d: d["arcs"][0]["power"]["rise_power"][1].__setitem__(2, float("nan")),
     "rise_power: table holds a missing"),
    (lambda d: d["pins"]["A"].update(power=[{"when": "!B", "index_1": [0.01, 0.1],
                                             "rise_power": [0.001],
                                             "fall_power": [0.001, 0.002]}]),
     "pin A when !B rise_power: expected 2 values"),
    (lambda d: d["pins"]["A"].update(power=[{"index_1": [0.01, 0.1], "rise_power": [0.1, 0.2],
                                             "fall_power": [0.001, 0.002]}]),
     "lacks its when"),
    (lambda d: d["pins"]["A"].update(power=[]), "holds no state"),
    (lambda d: d.update(pulses=[{"pin": "A", "related_output": "Y", "index_1": [0.01, 0.5],
                                 "tables": {"rise_constraint": [0.1, 0.0],
                                            "fall_constraint": [0.1, 0.2]}}]),
     "width is not positive"),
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


# Netlist kinds

def test_path_of_each_kind(tmp_path):
    name = "sky130_fd_sc_hd__inv_1"
    assert measure.path_for(tmp_path, "tt", name) == \
        tmp_path / "build" / "measure" / "tt" / f"{name}.json"
    assert measure.path_for(tmp_path, "tt", name, "extracted") == \
        tmp_path / "build" / "measure" / "extracted" / "tt" / f"{name}.json"
    with pytest.raises(measure.MeasureError, match="unknown netlist kind 'nokit'"):
        measure.path_for(tmp_path, "tt", name, "nokit")


def test_record_of_an_unknown_kind_fails():
    assert measure.validate({**record(), "netlist": "extracted"})["netlist"] == "extracted"
    assert measure.validate({**record(), "netlist": "plain"})
    with pytest.raises(measure.MeasureError, match="netlist kind 'nokit' is not one of"):
        measure.validate({**record(), "netlist": "nokit"})


# Pulse jobs beside the written widths

def pulse_record(jobs):
    data = record()
    data["pulses"] = [{"pin": "A", "related_output": "Y", "index_1": [0.01, 0.5],
                       "tables": {"rise_constraint": [0.1, 0.8], "fall_constraint": [0.3, 0.8]},
                       "jobs": jobs}]
    return data


def job(level, name, widths):
    return {"level": level, "job": name, "direction": "rise", "rule": "pulse",
            "widths": widths}


@pytest.mark.parametrize("low_jobs", [
    [job(0, "gate_pass", [0.2, 0.8]), job(0, "gate_block", [0.3, 0.7])],
    [job(0, "gate_block", [0.3, 0.7]), job(0, "gate_pass", [0.2, 0.8])],
])
def test_pulse_tables_are_the_largest_of_their_jobs_in_either_order(low_jobs):
    data = pulse_record([job(1, "gate_high", [0.1, 0.8])] + low_jobs)
    assert measure.validate(data)["pulses"][0]["jobs"][1]["widths"] == low_jobs[0]["widths"]


def test_pulse_entry_without_jobs_is_taken():
    data = pulse_record(None)
    del data["pulses"][0]["jobs"]
    measure.validate(data)


@pytest.mark.parametrize("jobs, message", [
    ([job(1, "gate_high", [0.1, 0.8]), job(0, "gate_pass", [0.2, 0.8]),
      job(0, "gate_block", [0.2999, 0.7])], "fall_constraint: not the largest"),
    ([job(1, "gate_high", [0.1, 0.8]), job(0, "gate_pass", [0.2, 0.8]),
      job(0, "gate_block", [0.3001, 0.7])], "fall_constraint: not the largest"),
    ([job(0, "gate_pass", [0.3, 0.8])], "rise_constraint: not the largest"),
    ([job(1, "gate_high", [0.1]), job(0, "gate_pass", [0.3, 0.8])],
     "gate_high: expected 2 values"),
    ([job(2, "gate_high", [0.1, 0.8])], "has no level"),
    ([], "must be a list"),
    ("gate_high", "must be a list"),
])
def test_garbled_pulse_jobs_fail(jobs, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.validate(pulse_record(jobs))

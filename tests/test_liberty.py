# Liberty writer and merge tests

import copy
import importlib.util
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from amber_gate import cells, kit, liberty, measure

CASES = Path(__file__).parent / "cases" / "liberty"
TOLERANCE = 1e-4


def _generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = _generator()


def _data(name):
    return measure.load(CASES / f"{name}_tt.json")


def _write_json(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def _parse(path):
    return parse_liberty(Path(path).read_text())


def _numbers(attribute):
    text = ",".join(item.value for item in attribute)
    return [float(item) for item in text.replace(",", " ").split()]


def _close(value, expected):
    return abs(value - expected) <= TOLERANCE * abs(expected)


def _cell(library, name):
    groups = library.get_groups("cell", name)
    assert len(groups) == 1, f"{name}: {len(groups)} cell groups"
    return groups[0]


def _pin(cell_group, name):
    groups = cell_group.get_groups("pin", name)
    assert len(groups) == 1, f"pin {name}: {len(groups)} groups"
    return groups[0]


def _timing(pin_group, related_pin, timing_type):
    groups = [group for group in pin_group.get_groups("timing")
              if group["related_pin"] == related_pin and group["timing_type"] == timing_type]
    assert len(groups) == 1, f"{related_pin} {timing_type}: {len(groups)} timing groups"
    return groups[0]


def _check_tables(library, data):
    """Check every measured entry against its place in the Liberty file."""
    cell = cells.cell(data["cell"])
    cell_group = _cell(library, cell.name)
    for name in data["pins"]:
        arcs = [arc for arc in data["arcs"] if arc["pin"] == name]
        timings = [group for group in _pin(cell_group, name).get_groups("timing")
                   if group["timing_type"] != "min_pulse_width"]
        assert len(timings) == len(arcs)
    _check_power(cell_group, data)

    for arc in data["arcs"]:
        where = f"{arc['related_pin']} -> {arc['pin']} {arc['timing_type']}"
        timing = _timing(_pin(cell_group, arc["pin"]), arc["related_pin"], arc["timing_type"])
        listed = next(item for item in cell.arcs if (item.pin, item.related_pin,
                      item.timing_type) == (arc["pin"], arc["related_pin"], arc["timing_type"]))
        assert timing["timing_sense"] == listed.timing_sense, where
        assert sorted(group.group_name for group in timing.groups) == sorted(arc["tables"])

        kind = "delay" if arc["timing_type"] in measure.DELAY_TYPES else "constraint"
        rows, columns = len(arc["index_1"]), len(arc["index_2"])
        for name, values in arc["tables"].items():
            table = timing.get_group(name)
            assert table.args == [f"{kind}_{rows}x{columns}"], f"{where} {name}"
            index_1 = _numbers(table["index_1"])
            index_2 = _numbers(table["index_2"])
            assert len(index_1) == rows and len(index_2) == columns, f"{where} {name}"
            assert all(_close(a, b) for a, b in zip(index_1, arc["index_1"])), f"{where} {name}"
            assert all(_close(a, b) for a, b in zip(index_2, arc["index_2"])), f"{where} {name}"
            written = [_numbers([row]) for row in table["values"]]
            assert len(written) == rows, f"{where} {name}"
            for i in range(rows):
                assert len(written[i]) == columns, f"{where} {name} row {i}"
                for j in range(columns):
                    assert _close(written[i][j], values[i][j]), \
                        f"{where} {name} [{i}][{j}]: {written[i][j]} against {values[i][j]}"


def _check_power(cell_group, data):
    """Check leakage, energies and pulse widths against their places in the cell group."""
    leakage = cell_group.get_groups("leakage_power")
    assert [(group["when"], float(group["value"])) for group in leakage] == \
        [(state["when"], float(liberty.number(state["value"])))
         for state in data["leakage"]["states"]]
    assert _close(float(cell_group["cell_leakage_power"]), data["leakage"]["cell"])

    for name, pin in data["pins"].items():
        groups = _pin(cell_group, name).get_groups("internal_power")
        if pin["direction"] == "input":
            entries = pin.get("power", [])
            assert len(groups) == len(entries), name
            for group, entry in zip(groups, entries):
                assert group.get_attributes("related_pin") == []
                assert group["when"] == entry["when"]
                for key in measure.POWER_TABLES:
                    table = group.get_group(key)
                    assert table.args == [f"power_{len(entry['index_1'])}"]
                    assert _numbers(table["index_1"]) == entry["index_1"]
                    assert all(_close(a, b) for a, b in
                               zip(_numbers(table["values"]), entry[key])), key
            continue
        arcs = [arc for arc in data["arcs"] if arc["pin"] == name and
                arc["timing_type"] in measure.DELAY_TYPES]
        assert [group["related_pin"] for group in groups] == \
            [arc["related_pin"] for arc in arcs]
        for group, arc in zip(groups, arcs):
            for key in measure.POWER_TABLES:
                table = group.get_group(key)
                assert table.args == [f"power_{len(arc['index_1'])}x{len(arc['index_2'])}"]
                written = [_numbers([row]) for row in table["values"]]
                for i, row in enumerate(arc["power"][key]):
                    assert all(_close(a, b) for a, b in zip(written[i], row)), (key, i)

    for entry in data["pulses"]:
        (timing,) = [group for group in _pin(cell_group, entry["pin"]).get_groups("timing")
                     if group["timing_type"] == "min_pulse_width"]
        assert timing["related_pin"] == entry["pin"]
        assert timing["related_output_pin"] == entry["related_output"]
        for key in measure.PULSE_TABLES:
            table = timing.get_group(key)
            assert table.args == [f"pulse_{len(entry['index_1'])}"]
            assert _numbers(table["index_1"]) == entry["index_1"]
            assert all(_close(a, b) for a, b in zip(_numbers(table["values"]),
                                                    entry["tables"][key])), key


@pytest.fixture
def written(tmp_path):
    paths = {}
    for name in ("dlxtp_1", "inv_1", "sdfxtp_1", "sdlclkp_4", "dlxtn_2"):
        paths[name] = liberty.write_cell_file(CASES / f"{name}_tt.json", tmp_path / f"{name}.lib")
    return paths


# Case files

def test_case_files_match_generator():
    for name, make in GENERATOR.CASES.items():
        assert json.loads((CASES / name).read_text()) == make(), name


def test_case_entries_are_all_different():
    for name in ("dlxtp_1", "inv_1", "sdfxtp_1", "sdlclkp_4", "dlxtn_2"):
        values = [value for arc in _data(name)["arcs"] for table in arc["tables"].values()
                  for row in table for value in row]
        assert len(set(values)) == len(values), name
    for name in ("dlxtp_1", "sdfxtp_1", "sdlclkp_4", "dlxtn_2"):
        data = _data(name)
        grids = [(tuple(arc["index_1"]), tuple(arc["index_2"])) for arc in data["arcs"]]
        assert len(set(grids)) == len(grids), name
    data = _data("dlxtp_1")
    assert any(value < 0 for arc in data["arcs"] if arc["timing_type"] == "setup_falling"
               for row in arc["tables"]["rise_constraint"] for value in row)


def test_flop_case_holds_negative_holds():
    data = _data("sdfxtp_1")
    holds = [value for arc in data["arcs"] if arc["timing_type"] == "hold_rising"
             for table in arc["tables"].values() for row in table for value in row]
    setups = [value for arc in data["arcs"] if arc["timing_type"] == "setup_rising"
              for table in arc["tables"].values() for row in table for value in row]
    print(f"holds {min(holds):.4f} to {max(holds):.4f} ns, "
          f"setups {min(setups):.4f} to {max(setups):.4f} ns")
    assert len(holds) == len(setups) == 3 * 2 * 9
    assert max(holds) < 0
    assert min(setups) < 0 < max(setups)


# Number format

@pytest.mark.parametrize("value", [0.00123456789, 123456.789, -0.0000123456789, 1.00000049,
                                   -0.999999501, 5e-7, 0.0])
def test_number_keeps_precision(value):
    text = liberty.number(value)
    assert abs(float(text) - value) <= TOLERANCE * abs(value)


def test_number_drops_negative_zero():
    assert liberty.number(-0.0) == "0"


# Per-cell files

@pytest.mark.parametrize("name", ["dlxtp_1", "inv_1", "sdfxtp_1", "sdlclkp_4", "dlxtn_2"])
def test_tables_land_in_place(written, name):
    _check_tables(_parse(written[name]), _data(name))


@pytest.mark.parametrize("name", ["dlxtp_1", "inv_1", "sdfxtp_1", "sdlclkp_4", "dlxtn_2"])
def test_pins_and_area(written, name):
    data = _data(name)
    cell = cells.cell(data["cell"])
    cell_group = _cell(_parse(written[name]), cell.name)
    assert float(cell_group["area"]) == kit.cell_area(cell.name)
    largest = max(value for arc in data["arcs"] for value in arc["index_1"]
                  + (arc["index_2"] if arc["timing_type"] in measure.CONSTRAINT_TYPES else []))

    for pin_name in cell.inputs:
        pin = _pin(cell_group, pin_name)
        rise = data["pins"][pin_name]["rise_capacitance"]
        fall = data["pins"][pin_name]["fall_capacitance"]
        assert pin["direction"] == "input"
        assert _close(float(pin["rise_capacitance"]), rise)
        assert _close(float(pin["fall_capacitance"]), fall)
        assert _close(float(pin["capacitance"]), (rise + fall) / 2)
        assert (pin["clock"] == "true") == (pin_name in cell.clocks)
        assert _close(float(pin["max_transition"]), largest)
        assert (pin["related_power_pin"], pin["related_ground_pin"]) == ("VPWR", "VGND")

    for pin_name in cell.outputs:
        pin = _pin(cell_group, pin_name)
        assert pin["direction"] == "output"
        if cell.clock_gate:
            assert (pin["function"], pin["state_function"]) == (None, "CLK & M0")
        else:
            assert (pin["function"], pin["state_function"]) == (cell.functions[pin_name], None)
        assert _close(float(pin["max_capacitance"]), data["pins"][pin_name]["max_capacitance"])
        assert _close(float(pin["max_transition"]), largest)
        assert (pin["related_power_pin"], pin["related_ground_pin"]) == ("VPWR", "VGND")


def test_supply_pins_and_latch(written):
    cell_group = _cell(_parse(written["dlxtp_1"]), "sky130_fd_sc_hd__dlxtp_1")
    pg = {group.args[0].value: group for group in cell_group.get_groups("pg_pin")}
    assert sorted(pg) == ["VGND", "VNB", "VPB", "VPWR"]
    assert [pg[name]["pg_type"] for name in ("VGND", "VNB", "VPB", "VPWR")] == \
        ["primary_ground", "pwell", "nwell", "primary_power"]
    assert pg["VGND"]["related_bias_pin"] == "VNB"
    assert pg["VPWR"]["related_bias_pin"] == "VPB"
    assert all(pg[name]["voltage_name"] == name for name in pg)

    latch = cell_group.get_group("latch")
    assert [arg.value for arg in latch.args] == ["IQ", "IQ_N"]
    assert (latch["data_in"], latch["enable"]) == ("D", "GATE")
    inverter = _cell(_parse(written["inv_1"]), "sky130_fd_sc_hd__inv_1")
    assert inverter.get_groups("latch") == []


def test_low_latch_enable(written):
    cell_group = _cell(_parse(written["dlxtn_2"]), "sky130_fd_sc_hd__dlxtn_2")
    latch = cell_group.get_group("latch")
    assert (latch["data_in"], latch["enable"]) == ("D", "!GATE_N")
    assert _pin(cell_group, "GATE_N")["clock"] == "true"
    assert _timing(_pin(cell_group, "Q"), "GATE_N", "falling_edge")["timing_sense"] == \
        "non_unate"
    assert sorted(timing["timing_type"] for timing in _pin(cell_group, "D").get_groups("timing")) \
        == ["hold_rising", "setup_rising"]


def test_clock_gate_groups(written):
    cell_group = _cell(_parse(written["sdlclkp_4"]), "sky130_fd_sc_hd__sdlclkp_4")
    assert cell_group["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    assert cell_group.get_groups("latch") == [] and cell_group.get_groups("ff") == []
    (table,) = cell_group.get_groups("statetable")
    print("statetable", [arg.value for arg in table.args], table["table"])
    assert [arg.value for arg in table.args] == ["CLK GATE SCE", "M0"]
    assert table["table"] == ("L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, "
                              "H - - : - : N")
    state = _pin(cell_group, "M0")
    assert (state["direction"], state["internal_node"]) == ("internal", "M0")
    assert state.get_groups("timing") == []

    # Check the clock-gate pin roles
    roles = {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
             "SCE": "clock_gate_test_pin", "GCLK": "clock_gate_out_pin"}
    for name, role in roles.items():
        pin = _pin(cell_group, name)
        assert pin[role] == "true", name
        assert [other for other in roles.values() if other != role and pin[other]] == [], name
    gclk = _timing(_pin(cell_group, "GCLK"), "CLK", "combinational")
    assert gclk["timing_sense"] == "positive_unate"
    for name in ("GATE", "SCE"):
        timings = _pin(cell_group, name).get_groups("timing")
        assert sorted(timing["timing_type"] for timing in timings) == \
            ["hold_rising", "setup_rising"], name
    plain = _cell(_parse(written["dlxtp_1"]), "sky130_fd_sc_hd__dlxtp_1")
    assert plain["clock_gating_integrated_cell"] is None
    assert plain.get_groups("statetable") == []


def test_clock_gate_restates_without_its_state_pin(written, tmp_path):
    data = liberty.measurement_of(written["sdlclkp_4"], "tt")
    assert sorted(data["pins"]) == ["CLK", "GATE", "GCLK", "SCE"]
    out = liberty.restate(written["sdlclkp_4"], "tt", tmp_path / "restated.lib")
    assert str(_cell(_parse(out), "sky130_fd_sc_hd__sdlclkp_4")) == \
        str(_cell(_parse(written["sdlclkp_4"]), "sky130_fd_sc_hd__sdlclkp_4"))

    # Refuse an internal pin that is not the clock gate's state
    text = written["sdlclkp_4"].read_text().replace('pin ("M0")', 'pin ("M1")')
    edited = tmp_path / "edited.lib"
    edited.write_text(text)
    with pytest.raises(liberty.LibertyError, match="internal state of a clock gate"):
        liberty.measurement_of(edited, "tt")


def test_flop_groups(written):
    cell_group = _cell(_parse(written["sdfxtp_1"]), "sky130_fd_sc_hd__sdfxtp_1")
    assert cell_group.get_groups("latch") == []
    (ff,) = cell_group.get_groups("ff")
    print("ff", [arg.value for arg in ff.args], ff["clocked_on"], ff["next_state"])
    assert [arg.value for arg in ff.args] == ["IQ", "IQ_N"]
    assert (ff["clocked_on"], ff["next_state"]) == ("CLK", "(D&!SCE) | (SCD&SCE)")
    assert _pin(cell_group, "CLK")["clock"] == "true"
    assert [name for name in ("D", "SCD", "SCE") if _pin(cell_group, name)["clock"]] == []
    assert _pin(cell_group, "Q")["function"] == "IQ"

    # Check the non-scan view
    (test_cell,) = cell_group.get_groups("test_cell")
    (test_ff,) = test_cell.get_groups("ff")
    assert [arg.value for arg in test_ff.args] == ["IQ", "IQ_N"]
    assert (test_ff["clocked_on"], test_ff["next_state"]) == ("CLK", "D")
    pins = {group.args[0].value: group for group in test_cell.get_groups("pin")}
    assert sorted(pins) == ["CLK", "D", "Q", "SCD", "SCE"]
    signal_types = {name: pin["signal_type"] for name, pin in pins.items()}
    print("test_cell signal types", signal_types)
    assert signal_types == {"CLK": None, "D": None, "SCD": "test_scan_in",
                            "SCE": "test_scan_enable", "Q": "test_scan_out"}
    assert [pins[name]["direction"] for name in ("CLK", "D", "SCD", "SCE", "Q")] == \
        ["input"] * 4 + ["output"]
    assert pins["Q"]["function"] == "IQ"
    assert all(pin.get_groups("timing") == [] for pin in pins.values())

    # Check the constraint groups
    for name in ("D", "SCD", "SCE"):
        timings = _pin(cell_group, name).get_groups("timing")
        assert sorted(timing["timing_type"] for timing in timings) == \
            ["hold_rising", "setup_rising"], name
        assert {timing["related_pin"] for timing in timings} == {"CLK"}, name
    assert _timing(_pin(cell_group, "Q"), "CLK", "rising_edge")["timing_sense"] == "non_unate"
    inverter = _cell(_parse(written["inv_1"]), "sky130_fd_sc_hd__inv_1")
    assert inverter.get_groups("ff") == [] and inverter.get_groups("test_cell") == []


def test_header(written):
    text = written["dlxtp_1"].read_text()
    assert text.splitlines()[0] == ("/* Generated by amber_gate.liberty from "
                                    "tests/cases/liberty/dlxtp_1_tt.json; "
                                    'remake with "make lib". */')
    library = _parse(written["dlxtp_1"])
    header = kit.kit_header("tt")
    assert library.args == ["amber_gate__tt"]
    assert library["delay_model"] == "table_lookup"
    assert library.get_attributes("technology") == [["cmos"]]
    assert [library[key] for key in ("time_unit", "voltage_unit", "current_unit",
                                     "leakage_power_unit", "pulling_resistance_unit")] == \
        ["1ns", "1V", "1mA", "1nW", "1kohm"]
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    expected = {
        "input_threshold_pct_rise": header.input_rise,
        "input_threshold_pct_fall": header.input_fall,
        "output_threshold_pct_rise": header.delay_rise,
        "output_threshold_pct_fall": header.delay_fall,
        "slew_lower_threshold_pct_rise": header.slew_lower_rise,
        "slew_lower_threshold_pct_fall": header.slew_lower_fall,
        "slew_upper_threshold_pct_rise": header.slew_upper_rise,
        "slew_upper_threshold_pct_fall": header.slew_upper_fall,
        "slew_derate_from_library": header.slew_derate,
        "nom_process": 1,
        "nom_voltage": 1.8,
        "nom_temperature": 25,
    }
    assert {key: float(library[key]) for key in expected} == expected

    conditions = library.get_group("operating_conditions")
    assert conditions.args == ["tt_025C_1v80"]
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    assert (conditions["process"], conditions["voltage"], conditions["temperature"]) == \
        (1, 1.8, 25)
    assert library.get_attributes("voltage_map") == \
        [["VPWR", 1.8], ["VGND", 0], ["VPB", 1.8], ["VNB", 0]]
    assert len(library.get_groups("cell")) == 1


def test_templates(written):
    library = _parse(written["dlxtp_1"])
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_3x3", "delay_7x7", "pulse_3"]
    assert templates["pulse_3"]["variable_1"] == "related_pin_transition"
    assert templates["pulse_3"].get_attributes("variable_2") == []
    energies = {group.args[0]: group for group in library.get_groups("power_lut_template")}
    assert sorted(energies) == ["power_7", "power_7x7"]
    assert energies["power_7"]["variable_1"] == "input_transition_time"
    assert energies["power_7"].get_attributes("index_2") == []
    assert (energies["power_7x7"]["variable_1"], energies["power_7x7"]["variable_2"]) == \
        ("input_transition_time", "total_output_net_capacitance")
    assert (templates["delay_7x7"]["variable_1"], templates["delay_7x7"]["variable_2"]) == \
        ("input_net_transition", "total_output_net_capacitance")
    assert (templates["constraint_3x3"]["variable_1"],
            templates["constraint_3x3"]["variable_2"]) == \
        ("related_pin_transition", "constrained_pin_transition")
    for name, rows, columns in (("delay_7x7", 7, 7), ("constraint_3x3", 3, 3)):
        assert len(_numbers(templates[name]["index_1"])) == rows
        assert len(_numbers(templates[name]["index_2"])) == columns
    inverter = _parse(written["inv_1"])
    assert [group.args[0] for group in inverter.get_groups("lu_table_template")] == ["delay_7x7"]
    assert [group.args[0] for group in inverter.get_groups("power_lut_template")] == \
        ["power_7x7"]


def test_default_max_transition_takes_constrained_slew(written):
    # The largest slew of the dlxtp case is a constrained pin transition (index_2).
    assert float(_parse(written["dlxtp_1"])["default_max_transition"]) == 1.5274
    assert float(_parse(written["inv_1"])["default_max_transition"]) == 1.4953


@pytest.mark.parametrize("arc_number", [0, 1, 2, 3])
def test_default_max_transition_from_any_arc(arc_number):
    data = copy.deepcopy(_data("dlxtp_1"))
    data["arcs"][arc_number]["index_1"][-1] = 1.9876
    library = liberty.build_cell_library(data, cells.DLXTP_1, kit.corner("tt"))
    assert float(parse_liberty(str(library))["default_max_transition"]) == 1.9876


def test_default_max_transition_ignores_load():
    data = copy.deepcopy(_data("inv_1"))
    data["arcs"][0]["index_2"][-1] = 2.5
    library = liberty.build_cell_library(data, cells.INV_1, kit.corner("tt"))
    assert float(parse_liberty(str(library))["default_max_transition"]) == 1.4953


# Measurement checks

def _expect_error(tmp_path, data, message, error=liberty.LibertyError):
    path = _write_json(tmp_path / "case.json", data)
    with pytest.raises(error, match=message):
        liberty.write_cell_file(path, tmp_path / "case.lib")
    assert not (tmp_path / "case.lib").exists()


def test_missing_measurement(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        liberty.write_cell_file(tmp_path / "absent.json", tmp_path / "absent.lib")


def test_garbled_measurement(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "dlxtp_1_tt.json").read_text()[:500])
    with pytest.raises(measure.MeasureError, match="not valid JSON"):
        liberty.write_cell_file(path, tmp_path / "garbled.lib")


def test_arc_on_undeclared_pin(tmp_path):
    data = _data("dlxtp_1")
    data["arcs"][0]["pin"] = "X"
    _expect_error(tmp_path, data, "pin not declared", measure.MeasureError)


def test_arc_on_pin_not_in_cell_table(tmp_path):
    data = _data("dlxtp_1")
    data["pins"]["X"] = {"direction": "output", "max_capacitance": 0.1}
    data["arcs"][0]["pin"] = "X"
    _expect_error(tmp_path, data, "measured pin X is not in the cell table")


def test_missing_pin(tmp_path):
    data = _data("dlxtp_1")
    del data["pins"]["GATE"]
    data["arcs"] = [arc for arc in data["arcs"] if "GATE" not in (arc["pin"], arc["related_pin"])]
    data["pulses"] = []
    _expect_error(tmp_path, data, "pin GATE of the cell table was not measured")


def test_pin_direction_differs(tmp_path):
    data = _data("inv_1")
    data["pins"]["A"] = {"direction": "output", "max_capacitance": 0.1}
    _expect_error(tmp_path, data, "pin A measured as output")


def test_arc_not_in_cell_table(tmp_path):
    data = _data("dlxtp_1")
    data["arcs"][2]["timing_type"] = "setup_rising"
    _expect_error(tmp_path, data, "GATE -> D setup_rising is not an arc of the cell table")


def test_related_pin_not_in_cell_table_arc(tmp_path):
    data = _data("inv_1")
    data["arcs"][0]["related_pin"] = "Y"
    _expect_error(tmp_path, data, "Y -> Y combinational is not an arc")


def test_cell_table_arc_missing(tmp_path):
    data = _data("dlxtp_1")
    data["arcs"] = [arc for arc in data["arcs"] if arc["timing_type"] != "hold_falling"]
    _expect_error(tmp_path, data, "GATE -> D hold_falling of the cell table is missing")


def test_arc_twice(tmp_path):
    data = _data("dlxtp_1")
    data["arcs"].append(copy.deepcopy(data["arcs"][1]))
    _expect_error(tmp_path, data, "appears twice")


def test_timing_sense_differs(tmp_path):
    data = _data("inv_1")
    data["arcs"][0]["timing_sense"] = "positive_unate"
    _expect_error(tmp_path, data, "timing_sense positive_unate differs")


def test_unknown_cell(tmp_path):
    data = _data("inv_1")
    data["cell"] = "sky130_fd_sc_hd__o21ai_1"
    _expect_error(tmp_path, data, "not in the cell table")


def test_unknown_corner(tmp_path):
    data = _data("inv_1")
    data["corner"] = "nokit"
    _expect_error(tmp_path, data, "unknown corner 'nokit'")


def test_cell_passed_does_not_match():
    with pytest.raises(liberty.LibertyError, match="not sky130_fd_sc_hd__dlxtp_1"):
        liberty.build_cell_library(_data("inv_1"), cells.DLXTP_1, kit.corner("tt"))


def test_corner_passed_does_not_match():
    with pytest.raises(liberty.LibertyError, match="corner tt, not ss"):
        liberty.build_cell_library(_data("inv_1"), cells.INV_1, kit.corner("ss"))


@pytest.mark.parametrize("key, value", [("vdd", 1.8 + 2e-6), ("vdd", 1.8 - 2e-6),
                                        ("temp", 25.0 + 2e-6), ("temp", 25.0 - 2e-6)])
def test_supply_or_temperature_just_past(tmp_path, key, value):
    data = _data("inv_1")
    data[key] = value
    _expect_error(tmp_path, data, f"measurement {key} .* differs from corner tt")


@pytest.mark.parametrize("key, value", [("vdd", 1.8 + 0.5e-6), ("temp", 25.0 - 0.5e-6)])
def test_supply_or_temperature_within(tmp_path, key, value):
    data = _data("inv_1")
    data[key] = value
    path = _write_json(tmp_path / "case.json", data)
    assert liberty.write_cell_file(path, tmp_path / "case.lib").exists()


@pytest.mark.parametrize("key", ["vdd", "temp"])
def test_supply_or_temperature_not_a_number(tmp_path, key):
    data = _data("inv_1")
    data[key] = "1.8"
    _expect_error(tmp_path, data, f"measurement {key} '1.8' is not a number")


def test_corner_with_other_supply(tmp_path):
    data = _data("inv_1")
    data["corner"] = "ss"
    _expect_error(tmp_path, data, "vdd 1.8 V differs from corner ss vdd 1.6 V")


# Merge

def test_merge(written, tmp_path):
    out = liberty.merge([written["dlxtp_1"], written["inv_1"]], tmp_path / "tt.lib")
    text = out.read_text()
    assert text.splitlines()[0] == \
        '/* Generated by amber_gate.liberty from 2 cell files; remake with "make merge". */'
    assert text.count("library (") == 1
    library = _parse(out)
    assert [group.args[0].value for group in library.get_groups("cell")] == \
        ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__inv_1"]
    for key in ("time_unit", "input_threshold_pct_rise", "nom_voltage", "delay_model",
                "default_max_transition", "default_operating_conditions"):
        assert len(library.get_attributes(key)) == 1, key
    assert len(library.get_attributes("voltage_map")) == 4
    assert len(library.get_groups("operating_conditions")) == 1
    assert sorted(group.args[0] for group in library.get_groups("lu_table_template")) == \
        ["constraint_3x3", "delay_7x7", "pulse_3"]
    assert float(library["default_max_transition"]) == 1.5274

    # Check the cells came through unchanged
    for name in ("dlxtp_1", "inv_1"):
        _check_tables(library, _data(name))
        single = _parse(written[name])
        cell_name = f"sky130_fd_sc_hd__{name}"
        assert str(_cell(library, cell_name)) == str(_cell(single, cell_name))


def test_merge_order(written, tmp_path):
    forward = _parse(liberty.merge([written["dlxtp_1"], written["inv_1"]], tmp_path / "a.lib"))
    backward = _parse(liberty.merge([written["inv_1"], written["dlxtp_1"]], tmp_path / "b.lib"))
    assert float(forward["default_max_transition"]) == 1.5274
    assert float(backward["default_max_transition"]) == 1.5274
    assert sorted(group.args[0] for group in backward.get_groups("lu_table_template")) == \
        ["constraint_3x3", "delay_7x7", "pulse_3"]


def test_merge_threshold_differs(written, tmp_path):
    edited = tmp_path / "edited.lib"
    text = written["inv_1"].read_text()
    assert "slew_upper_threshold_pct_fall : 80;" in text
    edited.write_text(text.replace("slew_upper_threshold_pct_fall : 80;",
                                   "slew_upper_threshold_pct_fall : 79.5;"))
    with pytest.raises(liberty.LibertyError, match="dlxtp_1.lib and .*edited.lib differ: "
                       "'slew_upper_threshold_pct_fall : 80' against "
                       "'slew_upper_threshold_pct_fall : 79.5'"):
        liberty.merge([written["dlxtp_1"], edited], tmp_path / "tt.lib")
    assert not (tmp_path / "tt.lib").exists()


def test_merge_operating_conditions_differ(written, tmp_path):
    edited = tmp_path / "edited.lib"
    text = written["inv_1"].read_text()
    assert text.count("\n    temperature : 25;") == 1
    edited.write_text(text.replace("\n    temperature : 25;", "\n    temperature : 26;"))
    with pytest.raises(liberty.LibertyError, match="'temperature : 25;' against"):
        liberty.merge([written["dlxtp_1"], edited], tmp_path / "tt.lib")


def test_merge_other_corner(written, tmp_path):
    data = _data("inv_1")
    data.update(corner="ss", vdd=1.6, temp=100.0)
    path = _write_json(tmp_path / "inv_1_ss.json", data)
    ss = liberty.write_cell_file(path, tmp_path / "inv_1_ss.lib")
    with pytest.raises(liberty.LibertyError, match="differ: 'library \\(amber_gate__tt\\)'"):
        liberty.merge([written["dlxtp_1"], ss], tmp_path / "tt.lib")


def test_merge_duplicate_cell(written, tmp_path):
    with pytest.raises(liberty.LibertyError,
                       match="sky130_fd_sc_hd__inv_1 appears in both .*inv_1.lib and"):
        liberty.merge([written["inv_1"], written["inv_1"]], tmp_path / "tt.lib")


def test_merge_edited_max_transition(written, tmp_path):
    edited = tmp_path / "edited.lib"
    edited.write_text(written["inv_1"].read_text().replace(
        "default_max_transition : 1.4953;", "default_max_transition : 1.5;"))
    with pytest.raises(liberty.LibertyError, match="edited.lib: default_max_transition"):
        liberty.merge([written["dlxtp_1"], edited], tmp_path / "tt.lib")


def test_merge_missing_file(written, tmp_path):
    with pytest.raises(liberty.LibertyError, match="absent.lib: Liberty file is missing"):
        liberty.merge([written["inv_1"], tmp_path / "absent.lib"], tmp_path / "tt.lib")


def test_merge_garbled_file(written, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(written["inv_1"].read_text()[:400])
    with pytest.raises(liberty.LibertyError, match="garbled.lib: not readable as Liberty"):
        liberty.merge([written["dlxtp_1"], garbled], tmp_path / "tt.lib")


def test_merge_nothing(tmp_path):
    with pytest.raises(liberty.LibertyError, match="at least one"):
        liberty.merge([], tmp_path / "tt.lib")


def test_merge_edited_template(written, tmp_path):
    edited = tmp_path / "edited.lib"
    text = written["inv_1"].read_text()
    assert text.count("lu_table_template (delay_7x7)") == 1
    edited.write_text(text.replace("lu_table_template (delay_7x7)", "lu_table_template (delay)"))
    with pytest.raises(liberty.LibertyError, match="edited.lib: table template groups"):
        liberty.merge([written["dlxtp_1"], edited], tmp_path / "tt.lib")


def test_merge_file_without_cells(written, tmp_path):
    text = written["inv_1"].read_text()
    empty = tmp_path / "empty.lib"
    empty.write_text(text[:text.index('  cell ("')] + "}\n")
    with pytest.raises(liberty.LibertyError, match="empty.lib: file holds no cell"):
        liberty.merge([written["inv_1"], empty], tmp_path / "tt.lib")


# Table reader

def test_read_arcs_of_committed_inverter():
    arcs = liberty.read_arcs(Path(liberty.REPOSITORY, "lib", "tt", "sky130_fd_sc_hd__inv_1.lib"))
    (arc,) = arcs["sky130_fd_sc_hd__inv_1"]
    assert (arc["related_pin"], arc["pin"], arc["timing_type"]) == ("A", "Y", "combinational")
    assert sorted(arc["tables"]) == sorted(measure.DELAY_TABLES)
    assert len(arc["tables"]["cell_rise"]) == len(arc["index_1"])
    assert all(len(row) == len(arc["index_2"]) for row in arc["tables"]["cell_rise"])


def test_read_arcs_refuses_garbled_value(tmp_path):
    text = Path(liberty.REPOSITORY, "lib", "tt", "sky130_fd_sc_hd__inv_1.lib").read_text()
    first = text.index("values (", text.index("cell_rise ("))
    garbled = text[:first] + text[first:].replace("0.0", "0.x0", 1)
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.read_arcs(path)


def test_read_arcs_refuses_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read_arcs(tmp_path / "none.lib")


# Restating committed files

COMMITTED = Path(liberty.REPOSITORY, "lib", "tt")


def _committed(name):
    return COMMITTED / f"sky130_fd_sc_hd__{name}.lib"


def _edited(tmp_path, name, old, new):
    text = _committed(name).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / f"edited_{name}.lib"
    path.write_text(text.replace(old, new))
    return path


def after_comment(path):
    """Lines of a written file after its leading comment, which holds its digest."""
    return Path(path).read_text().split("*/", 1)[1].splitlines()


def test_restate_keeps_committed_inverter_lines(tmp_path):
    out = liberty.restate(_committed("inv_1"), "tt", tmp_path / "inv_1.lib")
    committed = after_comment(_committed("inv_1"))
    restated = out.read_text().splitlines()
    print(restated[0])
    print(f"{len(restated)} lines restated against {len(committed)} committed")
    assert restated[0] == ("/* Generated by amber_gate.liberty from the tables of "
                           "lib/tt/sky130_fd_sc_hd__inv_1.lib; "
                           'remake with "make sample-liberty". */')
    assert after_comment(out) == committed


def test_restate_keeps_committed_latch_lines(tmp_path):
    # The writer derives capacitance from rise and fall capacitance, which the committed file
    # holds to six digits only, so an average taken again can differ in its last digit.
    out = liberty.restate(_committed("dlxtp_1"), "tt", tmp_path / "dlxtp_1.lib")
    committed = after_comment(_committed("dlxtp_1"))
    restated = after_comment(out)
    moved = [(ours, theirs) for ours, theirs in zip(committed, restated) if ours != theirs]
    print(f"{len(moved)} lines differ", moved)
    assert len(restated) == len(committed)
    assert moved == []


def test_measurement_of_committed_inverter():
    data = liberty.measurement_of(_committed("inv_1"), "tt")
    library = _parse(_committed("inv_1"))
    pin = _pin(_cell(library, "sky130_fd_sc_hd__inv_1"), "A")
    print(data["method"], data["pins"])
    assert (data["cell"], data["corner"], data["vdd"], data["temp"]) == \
        ("sky130_fd_sc_hd__inv_1", "tt", 1.8, 25.0)
    assert data["method"] == "restated from lib/tt/sky130_fd_sc_hd__inv_1.lib"
    assert data["pins"]["A"]["rise_capacitance"] == float(pin["rise_capacitance"])
    assert data["pins"]["A"]["fall_capacitance"] == float(pin["fall_capacitance"])
    assert data["pins"]["Y"]["direction"] == "output"
    (arc,) = data["arcs"]
    assert (arc["related_pin"], arc["pin"], arc["timing_sense"]) == ("A", "Y", "negative_unate")
    assert data["withheld"] == []


def test_measurement_of_two_cells_fails(written, tmp_path):
    merged = liberty.merge([written["dlxtp_1"], written["inv_1"]], tmp_path / "tt.lib")
    with pytest.raises(liberty.LibertyError, match="holds 2 cells, expected one"):
        liberty.measurement_of(merged, "tt")
    with pytest.raises(liberty.LibertyError, match="holds 2 cells"):
        liberty.restate(merged, "tt", tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_measurement_of_unknown_cell_fails(tmp_path):
    path = _edited(tmp_path, "inv_1", 'cell ("sky130_fd_sc_hd__inv_1")',
                   'cell ("sky130_fd_sc_hd__o21ai_1")')
    with pytest.raises(liberty.LibertyError, match="o21ai_1' is not in the cell table"):
        liberty.measurement_of(path, "tt")


def test_measurement_of_pin_without_rise_capacitance_fails(tmp_path):
    text = _committed("inv_1").read_text()
    line = re.search(r"\n\s*rise_capacitance : [^;]*;", text).group(0)
    path = _edited(tmp_path, "inv_1", line, "")
    with pytest.raises(liberty.LibertyError, match="pin A: needs one rise_capacitance, found 0"):
        liberty.measurement_of(path, "tt")


def test_measurement_of_missing_file_or_unknown_corner_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.measurement_of(tmp_path / "none.lib", "tt")
    with pytest.raises(liberty.LibertyError, match="unknown corner 'nokit'"):
        liberty.measurement_of(_committed("inv_1"), "nokit")


def test_restate_refuses_an_arc_not_in_the_cell_table(tmp_path):
    path = _edited(tmp_path, "dlxtp_1", "timing_type : hold_falling;",
                   "timing_type : hold_rising;")
    with pytest.raises(liberty.LibertyError, match="GATE -> D hold_rising is not an arc"):
        liberty.restate(path, "tt", tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_restate_withholds_an_arc_the_file_leaves_out(tmp_path):
    library = _parse(_committed("dlxtp_1"))
    data_pin = _pin(_cell(library, "sky130_fd_sc_hd__dlxtp_1"), "D")
    data_pin.groups = [group for group in data_pin.groups if not (
        group.group_name == "timing" and group["timing_type"] == "hold_falling")]
    path = tmp_path / "sky130_fd_sc_hd__dlxtp_1.lib"
    path.write_text(f"/* without the hold arc */\n{library}\n")

    data = liberty.measurement_of(path, "tt")
    print("withheld", data["withheld"])
    assert [(arc["related_pin"], arc["pin"], arc["timing_type"]) for arc in data["withheld"]] \
        == [("GATE", "D", "hold_falling")]
    assert data["withheld"][0]["error"].startswith("not in ")
    assert len(data["arcs"]) == 3

    # Check the restated arcs
    out = liberty.restate(path, "tt", tmp_path / "restated.lib")
    cell_group = _cell(_parse(out), "sky130_fd_sc_hd__dlxtp_1")
    assert [timing["timing_type"] for timing in _pin(cell_group, "D").get_groups("timing")] \
        == ["setup_falling"]
    assert len(_pin(cell_group, "Q").get_groups("timing")) == 2
    arcs = liberty.read_arcs(out)["sky130_fd_sc_hd__dlxtp_1"]
    assert sorted(arc["timing_type"] for arc in arcs) == \
        ["combinational", "rising_edge", "setup_falling"]
    original = {arc["timing_type"]: arc["tables"] for arc in liberty.read_arcs(
        _committed("dlxtp_1"))["sky130_fd_sc_hd__dlxtp_1"]}
    assert all(arc["tables"] == original[arc["timing_type"]] for arc in arcs)


# Leakage, energy and pulse width entries

def test_missing_leakage_state_fails(tmp_path):
    data = _data("dlxtp_1")
    del data["leakage"]["states"][2]
    _expect_error(tmp_path, data, "missing !D&GATE&!Q")


@pytest.mark.parametrize("value", [float("nan"), 0.0, -0.001])
def test_leakage_that_is_not_a_positive_number_fails(tmp_path, value):
    data = _data("dlxtp_1")
    data["leakage"]["states"][1]["value"] = value
    _expect_error(tmp_path, data, "is not a positive number", measure.MeasureError)


def test_input_without_its_energy_fails(tmp_path):
    data = _data("dlxtp_1")
    del data["pins"]["D"]["power"]
    _expect_error(tmp_path, data, "input D has energies when nothing, expected")


def test_input_missing_one_state_of_its_energy_fails(tmp_path):
    data = _data("dlxtp_1")
    del data["pins"]["GATE"]["power"][1]
    _expect_error(tmp_path, data, "missing D&Q")


def test_energy_on_an_input_with_no_still_state_fails(tmp_path):
    data = _data("inv_1")
    data["pins"]["A"]["power"] = copy.deepcopy(_data("dlxtp_1")["pins"]["D"]["power"])
    _expect_error(tmp_path, data, "input A has an energy, yet moves an output")


def test_energy_that_is_not_a_number_fails(tmp_path):
    data = _data("inv_1")
    data["arcs"][0]["power"]["fall_power"][3][4] = float("nan")
    _expect_error(tmp_path, data, "fall_power: table holds a missing", measure.MeasureError)


def test_arc_without_its_energy_fails(tmp_path):
    data = _data("inv_1")
    del data["arcs"][0]["power"]
    _expect_error(tmp_path, data, "power must hold exactly", measure.MeasureError)


def test_missing_pulse_width_fails(tmp_path):
    data = _data("dlxtp_1")
    data["pulses"] = []
    _expect_error(tmp_path, data, "pulse widths on no pin, expected")


def test_pulse_width_that_is_not_a_number_fails(tmp_path):
    data = _data("sdfxtp_1")
    data["pulses"][0]["tables"]["fall_constraint"][1] = None
    _expect_error(tmp_path, data, "fall_constraint: holds a missing", measure.MeasureError)


def test_leakage_unit_is_the_kit_header_unit(written):
    library = _parse(written["inv_1"])
    assert library["leakage_power_unit"] == kit.kit_header().leakage_power_unit == "1nW"


# Names and folders of each netlist kind

def test_library_names_of_each_kind():
    assert liberty.library_name("tt") == "amber_gate__tt"
    assert liberty.library_name("tt", True) == "amber_gate_unreleased__tt"
    assert liberty.library_name("tt", netlist="extracted") == "amber_gate_extracted__tt"
    assert liberty.library_name("tt", True, "extracted") == \
        "amber_gate_extracted_unreleased__tt"


def test_library_folder_of_each_kind(tmp_path):
    assert liberty.library_folder(tmp_path) == tmp_path / "lib"
    assert liberty.library_folder(tmp_path, "extracted") == tmp_path / "lib" / "extracted"
    with pytest.raises(kit.KitError, match="unknown netlist kind 'nokit'"):
        liberty.library_folder(tmp_path, "nokit")


def test_written_file_of_each_kind(tmp_path):
    plain = tmp_path / "lib" / "tt" / "sky130_fd_sc_hd__inv_1.lib"
    extracted = tmp_path / "lib" / "extracted" / "unreleased" / "tt" / plain.name
    for path in (plain, extracted):
        path.parent.mkdir(parents=True)
        path.write_text("library (x) {\n}\n")
    assert liberty.written_file(tmp_path, "tt", "sky130_fd_sc_hd__inv_1") == plain
    assert liberty.written_file(tmp_path, "tt", "sky130_fd_sc_hd__inv_1", "extracted") == \
        extracted
    with pytest.raises(liberty.LibertyError, match="no committed Liberty"):
        liberty.written_file(tmp_path, "tt", "sky130_fd_sc_hd__dlxtp_1", "extracted")


def test_extracted_record_is_written_under_the_extracted_name(tmp_path):
    data = {**_data("inv_1"), "netlist": "extracted"}
    source = _write_json(tmp_path / "inv_1.json", data)
    released = liberty.write_cell_file(source, tmp_path / "tt" / "inv_1.lib")
    assert "\nlibrary (amber_gate_extracted__tt) {\n" in released.read_text()
    aside = liberty.write_cell_file(source, tmp_path / "unreleased" / "tt" / "inv_1.lib")
    assert "\nlibrary (amber_gate_extracted_unreleased__tt) {\n" in aside.read_text()
    plain = liberty.write_cell_file(CASES / "inv_1_tt.json", tmp_path / "plain.lib")
    assert "\nlibrary (amber_gate__tt) {\n" in plain.read_text()


def test_set_aside_renames_the_extracted_library(tmp_path):
    path = _edited(tmp_path, "inv_1", "library (amber_gate__tt) {",
                   "library (amber_gate_extracted__tt) {")
    aside = liberty.set_aside(path, tmp_path / "unreleased" / "tt" / "inv_1.lib", "tt",
                              "extracted")
    assert not path.exists()
    text = aside.read_text()
    assert "\nlibrary (amber_gate_extracted_unreleased__tt) {\n" in text
    assert "amber_gate_extracted__tt" not in text


def test_set_aside_of_a_plain_file_as_extracted_fails(tmp_path):
    path = tmp_path / "inv_1.lib"
    path.write_text(_committed("inv_1").read_text())
    aside = tmp_path / "unreleased" / "tt" / "inv_1.lib"
    with pytest.raises(liberty.LibertyError, match="amber_gate_extracted__tt"):
        liberty.set_aside(path, aside, "tt", "extracted")
    assert path.is_file() and not aside.exists()


def test_extracted_file_restates_under_the_extracted_name(tmp_path):
    path = _edited(tmp_path, "inv_1", "library (amber_gate__tt) {",
                   "library (amber_gate_extracted__tt) {")
    assert liberty.measurement_of(path, "tt", "extracted")["netlist"] == "extracted"
    out = liberty.restate(path, "tt", tmp_path / "tt" / "inv_1.lib", "extracted")
    assert "\nlibrary (amber_gate_extracted__tt) {\n" in out.read_text()

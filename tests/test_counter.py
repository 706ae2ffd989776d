# Counter mapping, simulation and timing tests

import re
from pathlib import Path

import pytest

from amber_gate import counter

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "counter"
RELEASED = sorted((ROOT / "lib" / "tt").glob("*.lib"))
SEDFXTP = ROOT / "lib" / "tt" / "sky130_fd_sc_hd__sedfxtp_1.lib"
INV = "sky130_fd_sc_hd__inv_1"


def committed_cells():
    cells = {}
    for path in RELEASED:
        cells.update(counter.library_cells(path))
    return cells


def without_group(text, pin, timing_type):
    """Liberty text with one timing group of one pin taken out."""
    start = text.rindex(f'pin ("{pin}")')
    kind = text.index(f"timing_type : {timing_type};", start)
    opening = text.rindex("timing () {", start, kind)
    depth, position = 0, opening
    while True:
        character = text[position]
        depth += character == "{"
        depth -= character == "}"
        position += 1
        if character == "}" and depth == 0:
            return text[:opening] + text[position:]


# Unmapped cells

def test_library_netlist_passes():
    netlist = counter.read_netlist(CASES / "mapped.v")
    assert counter.unmapped(netlist, committed_cells()) == []
    counts = counter.cell_counts(netlist)
    assert counts["sky130_fd_sc_hd__sdlclkp_4"] == 1
    assert counts["sky130_fd_sc_hd__sedfxtp_1"] == 4


def test_one_and_left_fails(tmp_path):
    text = (CASES / "mapped.v").read_text()
    assert "  sky130_fd_sc_hd__nand2_1 _17_ (" in text
    (tmp_path / "one_and.v").write_text(text.replace("  sky130_fd_sc_hd__nand2_1 _17_ (",
                                                     "  \\$_AND_  _17_ ("))
    netlist = counter.read_netlist(tmp_path / "one_and.v")
    assert counter.unmapped(netlist, committed_cells()) == ["_17_ (\\$_AND_)"]


def test_logic_in_an_assign_fails(tmp_path):
    text = (CASES / "mapped.v").read_text().replace("assign COUNT[3] = SO;",
                                                    "assign COUNT[3] = SO & SE;")
    (tmp_path / "assign.v").write_text(text)
    netlist = counter.read_netlist(tmp_path / "assign.v")
    assert counter.unmapped(netlist, committed_cells()) == ["assign COUNT[3] = SO & SE"]


def test_positional_connection_fails(tmp_path):
    text = (CASES / "mapped.v").read_text().replace(
        "    .A(COUNT[1]),\n    .Y(_00_)\n", "    COUNT[1], _00_\n")
    (tmp_path / "positional.v").write_text(text)
    with pytest.raises(counter.CounterError, match="not by name"):
        counter.read_netlist(tmp_path / "positional.v")


def test_second_module_fails(tmp_path):
    text = (CASES / "mapped.v").read_text() + "\nmodule extra(A);\n  input A;\nendmodule\n"
    (tmp_path / "two.v").write_text(text)
    with pytest.raises(counter.CounterError, match="2 modules"):
        counter.read_netlist(tmp_path / "two.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(counter.CounterError, match="missing"):
        counter.read_netlist(tmp_path / "none.v")


# Setup and hold in the library

def test_committed_library_has_every_check():
    netlist = counter.read_netlist(CASES / "mapped.v")
    assert counter.missing_checks(netlist, committed_cells()) == []


def test_library_without_one_setup_fails(tmp_path):
    changed = tmp_path / "sedfxtp_1.lib"
    changed.write_text(without_group(SEDFXTP.read_text(), "SCE", "setup_rising"))
    cells = committed_cells()
    cells.update(counter.library_cells(changed))
    found = counter.missing_checks(counter.read_netlist(CASES / "mapped.v"), cells)
    assert found == [f"bit{bit}/SCE (sky130_fd_sc_hd__sedfxtp_1) has no setup in the library"
                     for bit in range(4)]


def test_constant_pin_is_not_timed():
    netlist = counter.read_netlist(CASES / "mapped.v")
    pins = counter.timed_pins(netlist, committed_cells())
    assert "bit0/D" in pins and "clock_gate/GATE" in pins and "clock_gate/SCE" in pins
    assert not [pin for pin in pins if pin.endswith("/DE") or pin.endswith("/CLK")]
    assert len(pins) == 14


def test_wrong_load_unit_fails(tmp_path):
    text = SEDFXTP.read_text().replace("capacitive_load_unit (1, pf);",
                                       "capacitive_load_unit (1, ff);")
    (tmp_path / "ff.lib").write_text(text)
    with pytest.raises(counter.CounterError, match="capacitive_load_unit"):
        counter.check_units(tmp_path / "ff.lib")
    counter.check_units(SEDFXTP)


# Function

def test_mapped_netlist_counts_and_shifts(tmp_path):
    assert counter.simulate(CASES / "mapped.v", tmp_path, "mapped") == 38


def test_swapped_scan_flops_fail(tmp_path):
    text = (CASES / "mapped.v").read_text()
    chain = {"bit1": "COUNT[0]", "bit2": "COUNT[1]", "bit3": "COUNT[2]"}
    swapped = {"bit1": "COUNT[2]", "bit2": "COUNT[0]", "bit3": "COUNT[1]"}
    for name, net in chain.items():
        pattern = re.compile(rf"(sedfxtp_1 {name} \([^;]*?\.SCD\()" + re.escape(net) + r"\)")
        text, count = pattern.subn(lambda found: found.group(1) + swapped[name] + ")", text)
        assert count == 1
    (tmp_path / "swapped.v").write_text(text)
    with pytest.raises(counter.CounterError, match="failing lines"):
        counter.simulate(tmp_path / "swapped.v", tmp_path, "swapped")


# Made-up two-stage path

def inverter_arcs():
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    slews = [[0.01, 0.02, 0.1], [0.015, 0.025, 0.11], [0.05, 0.07, 0.2]]
    return {INV: [{
        "pin": "Y", "related_pin": "A", "timing_type": "combinational",
        "index_1": index_1, "index_2": index_2,
        "tables": {"cell_fall": [[0.02, 0.05, 0.30], [0.03, 0.07, 0.33], [0.09, 0.16, 0.50]],
                   "cell_rise": [[0.025, 0.06, 0.40], [0.035, 0.08, 0.44],
                                 [0.10, 0.18, 0.60]],
                   "fall_transition": slews, "rise_transition": slews}}]}


def inverter_cells():
    return {INV: counter.CellView(INV, False, {"A"}, {"Y"}, set(), {"A": set(), "Y": set()})}


def two_stage(replace=None):
    text = (CASES / "two_stage.rpt").read_text()
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new)
    return text.splitlines()


def test_two_stage_path_against_hand_sum():
    # Stage 1: cell_fall at slew 0.05 ns and 5 fF, u = v = 4/9: 3.22/81 ns
    # Stage 2: cell_rise at slew 0.4 ns and 50 fF (last interval of both axes),
    # u = 1/3, v = 4/9: 7.62/27 ns; the input delay is 0.2 ns
    result = counter.path_sum(two_stage(), inverter_arcs(), inverter_cells())
    assert [stage.own_delay for stage in result.stages] == pytest.approx(
        [3.22 / 81, 7.62 / 27], abs=1e-12)
    assert result.own_arrival == pytest.approx(0.2 + 3.22 / 81 + 7.62 / 27, abs=1e-12)
    assert result.own_required == pytest.approx(1.5)
    assert result.problems == []


def test_arrival_just_past_one_ps_fails():
    # The hand sum is 0.521975 ns
    inside = two_stage(("0.52198   data arrival time\n\n",
                        "0.52288   data arrival time\n\n"))
    result = counter.path_sum(inside, inverter_arcs(), inverter_cells())
    assert [text for text in result.problems if text.startswith("arrival")] == []
    past = two_stage(("0.52198   data arrival time\n\n",
                      "0.52308   data arrival time\n\n"))
    result = counter.path_sum(past, inverter_arcs(), inverter_cells())
    assert [text for text in result.problems if text.startswith("arrival")] == [
        "arrival: OpenSTA 0.52308 ns, own sum 0.52198 ns"]


def test_stage_delay_off_by_more_than_one_ps_fails():
    lines = two_stage(("0.28222    0.52198 ^ u2/Y", "0.28422    0.52198 ^ u2/Y"))
    result = counter.path_sum(lines, inverter_arcs(), inverter_cells())
    assert result.problems == ["u2/Y delay: OpenSTA 0.28422 ns, own lookup 0.28222 ns"]


def test_slew_below_the_arcs_own_fails():
    lines = two_stage(("   0.05000    0.09000", "   0.05000    0.08000"))
    result = counter.path_sum(lines, inverter_arcs(), inverter_cells())
    assert result.problems == ["u2/Y slew: OpenSTA 0.08000 ns, less than the own lookup "
                               "0.08444 ns of the path's arc"]


def test_stage_outside_its_table_fails():
    lines = two_stage(("   0.05000    0.09000", "   0.20000    0.09000"))
    with pytest.raises(counter.CounterError, match="outside the table"):
        counter.path_sum(lines, inverter_arcs(), inverter_cells())


def test_unparsed_report_line_fails():
    lines = two_stage(("v u1/Y (sky130_fd_sc_hd__inv_1)", "v u1/Y sky130_fd_sc_hd__inv_1"))
    with pytest.raises(counter.CounterError, match="unparsed line"):
        counter.path_sum(lines, inverter_arcs(), inverter_cells())


def test_number_off_its_column_fails():
    lines = two_stage(("   0.00300    0.05000", "  0.00300     0.05000"))
    with pytest.raises(counter.CounterError, match="outside the columns"):
        counter.path_sum(lines, inverter_arcs(), inverter_cells())


def test_summed_clock_network_fails():
    lines = two_stage(("                         0.00000    0.00000   clock network delay",
                       "                         0.10000    0.10000   clock network delay"))
    with pytest.raises(counter.CounterError, match="not expanded"):
        counter.path_sum(lines, inverter_arcs(), inverter_cells())


# Report sections

def report(**parts):
    sections = {"check_setup": "", "endpoints": "", "critical path": "", "path to D": "",
                "hold path": "", "worst slack": "worst slack max 1.0\nworst slack min 0.3",
                "end": ""}
    sections.update(parts)
    return "\n".join(f"counter: {name}\n{body}" for name, body in sections.items())


def test_sections_read_in_full():
    found = counter.sections(report())
    assert counter.worst_slacks(found["worst slack"]) == {"max": 1.0, "min": 0.3}


def test_missing_section_fails():
    text = report().replace("counter: hold path\n", "")
    with pytest.raises(counter.CounterError, match="'hold path' is missing"):
        counter.sections(text)


def test_output_before_the_first_marker_fails():
    with pytest.raises(counter.CounterError, match="before the first marker"):
        counter.sections("Warning: something\n" + report())


def test_endpoints_read_and_garbled_line_fails():
    lines = ["min_delay/hold group clk", "",
             "                                      Required    Actual",
             "Endpoint                                 Delay     Delay     Slack",
             "-" * 66,
             "bit2/SCD (sky130_fd_sc_hd__sedfxtp_1)    0.0176    0.3868    0.3691 (MET)",
             "max_delay/setup group clk",
             "bit3/D (sky130_fd_sc_hd__sedfxtp_1)     1.8659    0.7841    1.0818 (MET)"]
    found = counter.endpoints(lines)
    assert found == {"hold": {"bit2/SCD": (0.3691, "MET")},
                     "setup": {"bit3/D": (1.0818, "MET")}}
    with pytest.raises(counter.CounterError, match="unparsed line"):
        counter.endpoints(lines + ["bit3/D (sky130_fd_sc_hd__sedfxtp_1) 1.8659 0.7841"])


def test_worst_slack_needs_both_lines():
    with pytest.raises(counter.CounterError, match="one max and one min"):
        counter.worst_slacks(["worst slack max 1.0"])


# Every corner

def test_corner_without_the_counters_cells_needs_its_row():
    lacking = ["sky130_fd_sc_hd__sedfxtp_1"]
    row = {"miss:counter/ss": "sky130_fd_sc_hd__sedfxtp_1 is not built at ss"}
    assert counter.row_problems("ss", lacking, row) == []
    assert "has no miss:counter/ss row" in counter.row_problems("ss", lacking, {})[0]
    assert "must name every missing cell" in counter.row_problems(
        "ss", lacking + ["sky130_fd_sc_hd__sdlclkp_4"], row)[0]
    assert "must leave" in counter.row_problems("ss", [], row)[0]
    assert counter.row_problems("tt", [], {}) == []



def test_extracted_corner_asks_for_the_extracted_row():
    assert counter.miss_key("tt") == "miss:counter/tt"
    assert counter.miss_key("tt", "extracted") == "miss:counter/extracted/tt"
    assert counter.merged_library("tt") == Path("build/lib/amber_gate__tt.lib")
    assert counter.merged_library("tt", "extracted") == \
        Path("build/lib/amber_gate_extracted__tt.lib")
    lacking = ["sky130_fd_sc_hd__sedfxtp_1"]
    plain = {"miss:counter/tt": "sky130_fd_sc_hd__sedfxtp_1 is left out at tt"}
    extracted = {"miss:counter/extracted/tt": "sky130_fd_sc_hd__sedfxtp_1 is left out"}
    (problem,) = counter.row_problems("tt", lacking, plain, "extracted")
    assert problem.startswith("the counter does not map at extracted tt")
    assert problem.endswith("has no miss:counter/extracted/tt row")
    assert counter.row_problems("tt", lacking, extracted, "extracted") == []

    # Hold the plain kind to its own row in the same way
    assert "has no miss:counter/tt row" in counter.row_problems("tt", lacking, extracted)[0]
    assert "must leave" in counter.row_problems("tt", [], extracted, "extracted")[0]
    assert counter.row_problems("tt", [], plain, "extracted") == []

def test_corner_script_swaps_library_and_folder():
    text = counter.corner_script("incrementer", "build/lib/amber_gate__ss.lib",
                                 "build/counter/ss")
    assert "build/lib/amber_gate__tt.lib" not in text
    assert text.count("build/lib/amber_gate__ss.lib") == 3
    assert "write_verilog -noattr -noexpr build/counter/ss/incrementer.v" in text


def test_incrementer_with_two_outputs_swapped_fails(tmp_path):
    bench = Path(__file__).resolve().parent.parent / "synth" / "incrementer.v"
    text = bench.read_text().replace("assign {CARRY, Y} = A + 5'd1;",
                                     "assign {CARRY, Y[3], Y[1], Y[2], Y[0]} = A + 5'd1;")
    (tmp_path / "swapped.v").write_text(text)
    assert counter.simulate(bench, tmp_path, "right", "incrementer") == 16
    with pytest.raises(counter.CounterError, match="failing lines"):
        counter.simulate(tmp_path / "swapped.v", tmp_path, "swapped", "incrementer")

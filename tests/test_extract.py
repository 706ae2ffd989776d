# Extraction tests

from pathlib import Path

import pytest

from amber_gate import extract, kit

CASES = Path(__file__).parent / "cases" / "extract"
INV = "sky130_fd_sc_hd__inv_1"


def case(name, cell=INV):
    return extract.parse((CASES / name).read_text(), cell, name)


def problems_of(name):
    return extract.check(case(name), extract.kit_subckt(INV))


def listing(folder):
    """(name, size, mtime_ns) of every file in a folder."""
    return sorted((path.name, path.stat().st_size, path.stat().st_mtime_ns)
                  for path in folder.iterdir())


def exactly(value):
    """Equal to a relative 1e-9, with no absolute floor that would swallow femtofarads."""
    return pytest.approx(value, rel=1e-9, abs=0)


def assert_fails(problems):
    print("\n".join(problems))
    assert problems
    assert all(INV in line and "\n" not in line for line in problems)


# Real extraction

def test_inv_1_extraction_passes_and_leaves_the_kit_alone(tmp_path, monkeypatch):
    layouts = kit.layout_file(INV).parent
    before = listing(layouts)
    # Extract from another working folder
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    netlist = extract.extract(INV, tmp_path / "out")
    print(f"{len(netlist.devices)} transistors, {len(netlist.capacitors)} capacitors")
    assert netlist.ports == "A VGND VNB VPB VPWR Y".split()
    assert len(netlist.devices) == 2 and netlist.capacitors
    assert extract.check(netlist, extract.kit_subckt(INV)) == []
    # Compare the kit's layout folder and the working folder
    assert listing(layouts) == before
    assert not list(layouts.glob("*.ext"))
    assert not list(elsewhere.glob("*.ext"))


def test_reference_case_matches_the_kit():
    assert problems_of("inv_1.spice") == []


# Checks that fail

@pytest.mark.parametrize("name, words", [
    ("ports_order.spice", "ports"),
    ("missing_transistor.spice", "pfet_01v8_hvt"),
    ("extra_transistor.spice", "2 transistors"),
    ("other_width.spice", "W=0.64"),
    ("other_model.spice", "nfet_01v8_lvt"),
    ("zero_capacitor.spice", "not positive"),
    ("negative_capacitor.spice", "not positive"),
    ("self_capacitor.spice", "to itself"),
    ("missing_net.spice", "nets VGND"),
])
def test_bad_netlist_fails(name, words):
    problems = problems_of(name)
    assert_fails(problems)
    assert any(words in line for line in problems)


def test_unequal_count_fails_in_both_orders():
    more = extract.check(case("extra_transistor.spice"), extract.kit_subckt(INV))
    fewer = extract.check(case("inv_1.spice"), case("kit_two_nfets.spice"))
    assert_fails(more)
    assert_fails(fewer)
    assert any("2 transistors sky130_fd_pr__nfet_01v8" in line for line in more)
    assert any("1 transistors sky130_fd_pr__nfet_01v8" in line and "has 2" in line
               for line in fewer)


# Limits

def test_width_off_by_1e_5_um_fails():
    assert_fails(problems_of("width_past_limit.spice"))


def test_kit_and_magic_sizes_count_as_equal():
    kit_sizes = {(w, l) for _, w, l, *_ in case("kit_two_nfets.spice").devices}
    magic_sizes = {(w, l) for _, w, l, *_ in case("inv_1.spice").devices}
    assert kit_sizes == magic_sizes == {(0.65, 0.15), (1.0, 0.15)}
    assert (extract.device_counts(case("inv_1.spice"))
            == extract.device_counts(extract.kit_subckt(INV)))


def test_one_zeptofarad_is_positive():
    netlist = case("tiny_capacitor.spice")
    assert ("C1", "Y", "A", 1e-21) in netlist.capacitors
    assert extract.check(netlist, extract.kit_subckt(INV)) == []


# Garbled input

@pytest.mark.parametrize("name, words", [
    ("no_cell.spice", "no subcircuit"),
    ("unclosed.spice", "not closed"),
    ("capacitor_three_words.spice", "does not read"),
    ("capacitor_not_number.spice", "not a number"),
    ("transistor_no_width.spice", "has no w"),
    ("unknown_line.spice", "does not know"),
    ("continuation_first.spice", "continuation"),
])
def test_garbled_netlist_fails(name, words):
    with pytest.raises(extract.ExtractError, match=words):
        case(name)


def test_continuation_lines_are_joined():
    netlist = case("continuation.spice")
    assert [(w, l) for _, w, l, *_ in netlist.devices] == [(0.65, 0.15), (1.0, 0.15)]
    assert extract.check(netlist, extract.kit_subckt(INV)) == []


# Numbers

@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("2F", 2e-15), ("2p", 2e-12), ("2n", 2e-9), ("2u", 2e-6),
    ("2m", 2e-3), ("2M", 2e-3), ("2k", 2e3), ("2meg", 2e6), ("2MEG", 2e6), ("2Meg", 2e6),
    ("1e+06u", 1.0), ("650000u", 0.65), ("-.5", -0.5), ("7", 7.0),
])
def test_number_suffixes(text, value):
    assert extract.number(text, "test") == exactly(value)


@pytest.mark.parametrize("text", ["", "f", "1.2xf", "2 f", "2mega", "1e999", "nan"])
def test_number_garbage_fails(text):
    with pytest.raises(extract.ExtractError, match="test"):
        extract.number(text, "test")


# Magic runs

def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="magic"):
        extract.magic()
    with pytest.raises(extract.ExtractError, match="magic"):
        extract.run_magic(INV, tmp_path / "out")


def test_missing_script_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="script"):
        extract.run_magic(INV, tmp_path / "out", script=tmp_path / "none.tcl")


def test_script_that_writes_no_netlist_fails(tmp_path):
    script = tmp_path / "nothing.tcl"
    script.write_text("# does nothing\n")
    with pytest.raises(extract.ExtractError, match="wrote no"):
        extract.run_magic(INV, tmp_path / "out", script=script)


# Net capacitance

def test_net_capacitance_sums_per_net():
    netlist = extract.Netlist(INV, ["A", "Y", "VGND"], capacitors=[
        ("C0", "A", "Y", 1e-15), ("C1", "Y", "VGND", 2e-15)])
    assert extract.net_capacitance(netlist) == {
        "A": exactly(1e-15), "Y": exactly(3e-15), "VGND": exactly(2e-15)}


# Command line

def test_main_fails_on_a_bad_cell(tmp_path, capsys):
    assert extract.main(["nokit"], tmp_path) == 1
    assert "FAIL" in capsys.readouterr().err


def test_main_passes_on_inv_1(tmp_path, capsys):
    assert extract.main([INV], tmp_path) == 0
    printed = capsys.readouterr().err
    assert "FAIL" not in printed and f"extract: {INV}: 2 transistors" in printed


def test_capacitors_come_out_in_a_fixed_order():
    text = ("* title\n\n.subckt cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "C7 Y A 0.2f\nC2 A VNB 0.1f\nC5 Y A 0.1f\n.ends\n")
    shuffled = text.replace("C7 Y A 0.2f\nC2 A VNB 0.1f\n", "C2 A VNB 0.1f\nC7 Y A 0.2f\n")
    expected = ("* title\n\n.subckt cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 "
                "l=0.15\nC0 A VNB 0.1f\nC1 Y A 0.1f\nC2 Y A 0.2f\n.ends\n")
    assert extract.canonical(text) == expected
    assert extract.canonical(shuffled) == expected


def test_garbled_capacitor_fails_the_fixed_order():
    with pytest.raises(extract.ExtractError, match="does not read"):
        extract.canonical(".subckt cell A Y\nC1 A Y\n.ends\n")


def test_two_extractions_give_the_same_text(tmp_path):
    # Run Magic twice on a cell with many capacitors, whose order Magic varies
    for run in ("first", "second"):
        extract.run_magic("sky130_fd_sc_hd__dlxtp_1", tmp_path / run)
    first, second = (Path(tmp_path, run, "sky130_fd_sc_hd__dlxtp_1.spice").read_text()
                     for run in ("first", "second"))
    assert first == second

# Kit data tests

import pytest

from amber_gate import kit


def test_corner_table():
    assert kit.corner("tt").vdd == pytest.approx(1.8)
    assert kit.corner("ss").temp == pytest.approx(100)
    assert kit.corner("ff").kit_lib == "ff_n40C_1v95"
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("nokit")


def test_wrong_kit_name_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="not supported"):
        kit.model_lib()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.cell_netlist()


def test_header_thresholds_and_units():
    header = kit.kit_header()
    assert (header.delay_rise, header.slew_lower_rise, header.slew_upper_fall) == (50, 20, 80)
    assert header.time_unit == "1ns" and header.capacitance_unit == "1pf"
    assert header.slew_derate == pytest.approx(1.0)


def test_grids_and_ports():
    slews, loads = kit.kit_delay_grid("sky130_fd_sc_hd__dlxtp_1", "Q", "D")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[-1] == pytest.approx(kit.kit_max_capacitance("sky130_fd_sc_hd__dlxtp_1", "Q"))
    related, data = kit.kit_constraint_grid("sky130_fd_sc_hd__dlxtp_1", "D", "GATE",
                                            "hold_falling")
    assert len(related) == 3 and len(data) == 3
    assert kit.subckt_ports("sky130_fd_sc_hd__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.cell_area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)


def test_missing_cell_and_arc_fail():
    with pytest.raises(kit.KitError, match="not found"):
        kit.subckt_ports("sky130_fd_sc_hd__nokit_1")
    with pytest.raises(kit.KitError, match="not found"):
        kit.cell_area("sky130_fd_sc_hd__nokit_1")
    with pytest.raises(kit.KitError):
        kit.kit_delay_grid("sky130_fd_sc_hd__inv_1", "Y", "B")
    with pytest.raises(kit.KitError):
        kit.kit_constraint_grid("sky130_fd_sc_hd__dlxtp_1", "D", "GATE", "setup_rising")


def test_kit_arc_tables_need_exactly_one_timing_group(monkeypatch):
    found = kit.kit_arc_tables("sky130_fd_sc_hd__inv_1", "Y", "A", "combinational")
    assert sorted(found) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    index_1, index_2, rows = found["cell_fall"]
    assert (len(index_1), len(index_2), len(rows), len(rows[0])) == (7, 7, 7, 7)
    with pytest.raises(kit.KitError, match="has 0 rising_edge timing groups"):
        kit.kit_arc_tables("sky130_fd_sc_hd__inv_1", "Y", "A", "rising_edge")

    # Refuse two groups for one arc rather than pick one
    groups = kit._timing_groups("tt", "sky130_fd_sc_hd__inv_1", "Y", "A")
    monkeypatch.setattr(kit, "_timing_groups", lambda *args: groups * 2)
    with pytest.raises(kit.KitError, match="has 2 combinational timing groups"):
        kit.kit_arc_tables("sky130_fd_sc_hd__inv_1", "Y", "A", "combinational")


# Netlist kinds

def test_corner_of_each_kind():
    plain, extracted = kit.corner("tt"), kit.corner("tt", "extracted")
    assert plain.folder() == ("tt",) and plain.netlist == "plain"
    assert extracted.folder() == ("extracted", "tt")
    assert (extracted.name, extracted.vdd, extracted.kit_lib) == \
        (plain.name, plain.vdd, plain.kit_lib)
    with pytest.raises(kit.KitError, match="unknown netlist kind 'nokit'"):
        kit.corner("tt", "nokit")
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("nokit", "extracted")


def test_netlist_of_each_kind(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", tmp_path)
    name = "sky130_fd_sc_hd__inv_1"
    assert kit.netlist_for(kit.corner("tt"), name) == kit.cell_netlist()
    with pytest.raises(kit.KitError, match="run make extract"):
        kit.netlist_for(kit.corner("tt", "extracted"), name)
    (tmp_path / f"{name}.spice").write_text(f".subckt {name} A Y\n.ends\n")
    assert kit.netlist_for(kit.corner("tt", "extracted"), name) == tmp_path / f"{name}.spice"

# Corner ratio tests

import shutil
from pathlib import Path

import pytest

from amber_gate import corners, kit, kitmedian, measure

ROOT = Path(__file__).resolve().parent.parent

# Own and kit tables of a made-up arc, whose corners all differ; the kit's ss grid is its own
TT_1, TT_2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
SS_1, SS_2 = [0.01, 0.7], [0.001, 0.07]
KIT_SS_1, KIT_SS_2 = [0.01, 0.4, 1.0], [0.001, 0.04, 0.1]
OWN_TT = [[0.020, 0.030, 0.110],
          [0.040, 0.055, 0.150],
          [0.200, 0.230, 0.380]]
OWN_SS = [[0.030, 0.120],
          [0.310, 0.470]]
KIT_TT = [[0.025, 0.035, 0.120],
          [0.045, 0.060, 0.160],
          [0.210, 0.250, 0.400]]
KIT_SS = [[0.040, 0.090, 0.190],
          [0.220, 0.300, 0.420],
          [0.330, 0.400, 0.600]]


def arc(index_1, index_2, rows):
    return {"pin": "Y", "related_pin": "A", "timing_type": "combinational",
            "index_1": list(index_1), "index_2": list(index_2),
            "tables": {name: [list(row) for row in rows] for name in measure.DELAY_TABLES}}


def kit_of(tt=KIT_TT, ss=KIT_SS):
    grids = {"tt": (TT_1, TT_2, tt), "ss": (KIT_SS_1, KIT_SS_2, ss)}

    def kit_tables(cell, pin, related, timing_type, corner_name):
        if (cell, pin, related, timing_type) != ("cell_a", "Y", "A", "combinational") or \
                corner_name not in grids:
            raise kit.KitError(f"kit has no table for {cell} {related} -> {pin}")
        return {name: grids[corner_name] for name in measure.DELAY_TABLES}
    return kit_tables


def ratios(own_ss=OWN_SS, own_tt=OWN_TT, kit_tables=None, ss_1=SS_1):
    return corners.cell_ratios("cell_a", "ss", [arc(ss_1, SS_2, own_ss)],
                               [arc(TT_1, TT_2, own_tt)], kit_tables or kit_of())


def middle(values):
    """Median of four values."""
    return sum(sorted(values)[1:3]) / 2


def test_ratio_medians_by_hand():
    found = ratios()
    assert [table.table for table in found] == list(measure.DELAY_TABLES)

    # Look up (0.7, 0.07) in the last interval of both axes: two thirds of the way on the tt
    # grid, half way on the kit's ss grid
    third = 2 / 3
    own_tt = (0.055 + 2 * 0.230 + 2 * 0.150 + 4 * 0.380) / 9
    kit_tt = (0.060 + 2 * 0.250 + 2 * 0.160 + 4 * 0.400) / 9
    kit_ss = (0.300 + 0.400 + 0.420 + 0.600) / 4
    own = [0.030 / 0.020, 0.120 / (0.030 + third * 0.080), 0.310 / (0.040 + third * 0.160),
           0.470 / own_tt]
    kit_ratio = [0.040 / 0.025, (0.090 + 0.190) / 2 / (0.035 + third * 0.085),
                 (0.220 + 0.330) / 2 / (0.045 + third * 0.165), kit_ss / kit_tt]
    difference = [100 * (a / b - 1) for a, b in zip(own, kit_ratio)]
    print(f"own {own}\nkit {kit_ratio}\ndifference {difference}")
    for table in found:
        assert table.own == pytest.approx(own, rel=1e-12)
        assert table.kit == pytest.approx(kit_ratio, rel=1e-12)
        assert table.own_median() == pytest.approx(middle(own), rel=1e-12)
        assert table.kit_median() == pytest.approx(middle(kit_ratio), rel=1e-12)
        assert table.difference_pct() == pytest.approx(middle(difference), rel=1e-12)
        assert table.negative == 0
    assert middle(difference) == pytest.approx(5.19, abs=0.01)


def test_point_outside_the_tt_table_fails():
    with pytest.raises(corners.CornerError) as caught:
        ratios(ss_1=[0.01, 1.5])
    print(caught.value)
    assert str(caught.value) == ("cell_a A to Y combinational cell_rise at ss, own tt table: "
                                 "point (1.5, 0.001) lies outside the table")


def test_zero_tt_or_kit_value_fails():
    zero = [[0.0, 0.030, 0.110]] + OWN_TT[1:]
    with pytest.raises(corners.CornerError, match=r"own tt table: value at \(0.01, 0.001\) "
                                                  r"is zero"):
        ratios(own_tt=zero)
    with pytest.raises(corners.CornerError, match="kit tt table: value at"):
        ratios(kit_tables=kit_of(tt=zero))
    with pytest.raises(corners.CornerError, match="kit ss table: value at"):
        ratios(kit_tables=kit_of(ss=[[0.0, 0.090, 0.190]] + KIT_SS[1:]))


def test_negative_value_is_counted_and_divided_as_it_stands():
    own_ss = [[-0.030, 0.120], [0.310, 0.470]]
    own_tt = [[-0.020, 0.030, 0.110]] + OWN_TT[1:]
    kit_ss = [[-0.040, 0.090, 0.190]] + KIT_SS[1:]
    found = ratios(own_ss, own_tt, kit_of(ss=kit_ss))
    print(f"first point: own {found[0].own[0]}, kit {found[0].kit[0]}")
    for table in found:
        assert table.negative == 1
        assert table.own[0] == pytest.approx(1.5, rel=1e-12)
        assert table.kit[0] == pytest.approx(-1.6, rel=1e-12)


def test_verdict_either_side_of_five_percent():
    over = kitmedian.Median("cell_a", "ss", 16, 30.0, -30.0)
    within = kitmedian.Median("cell_a", "ss", 16, 24.0, -24.0)
    for difference, expected in ((4.99, "off by its netlist"), (-4.99, "off by its netlist"),
                                 (5.01, "off by its models"), (-5.01, "off by its models")):
        print(f"kit median 30 %, ratio difference {difference} %: {expected}")
        assert corners.verdict(over, difference, 25.0) == expected
    for difference in (0.0, 4.99, 5.01, 40.0):
        found = corners.verdict(within, difference, 25.0)
        assert found == "within the bound" and "off by" not in found


def liberty_text(index_1, index_2, rows):
    def numbers(values):
        return '"' + ", ".join(f"{value:g}" for value in values) + '"'
    tables = "".join(f"""
        {name} (made_up) {{
          index_1 ({numbers(index_1)});
          index_2 ({numbers(index_2)});
          values ({", ".join(numbers(row) for row in rows)});
        }}""" for name in measure.DELAY_TABLES)
    return f"""library (made_up) {{
  cell (cell_a) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        timing_type : combinational;{tables}
      }}
    }}
  }}
}}
"""


def library_of(root, tt=True, ss=True):
    for corner_name, wanted, index_1, rows in (("tt", tt, TT_1, OWN_TT), ("ss", ss, SS_1, OWN_SS)):
        if wanted:
            path = root / corner_name / "cell_a.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            index_2 = TT_2 if corner_name == "tt" else SS_2
            path.write_text(liberty_text(index_1, index_2, rows))
    return root


def test_survey_of_a_made_up_library(tmp_path):
    results, unbuilt, problems = corners.survey(library_of(tmp_path), 25.0, kit_of())
    print(problems)
    assert problems == [] and unbuilt == ["ff"]
    (result,) = results
    assert result.released and result.median.entries == 16
    assert result.difference_pct() == pytest.approx(5.19, abs=0.01)
    assert result.verdict() == "within the bound"


def test_garbled_or_missing_input_file_fails(tmp_path):
    library = library_of(tmp_path, tt=False)
    _, _, problems = corners.survey(library, 25.0, kit_of())
    print(problems)
    assert problems == ["cell_a at tt has no committed Liberty in " + str(library)]

    library_of(library)
    (library / "ss" / "cell_a.lib").write_text("library (made_up) {\n  cell (cell_a) {\n")
    _, _, problems = corners.survey(library, 25.0, kit_of())
    print(problems)
    assert len(problems) == 1 and "not readable as Liberty" in problems[0]

    # Fail on a cell filed both released and left out
    library_of(library)
    aside = library / "unreleased" / "ss" / "cell_a.lib"
    aside.parent.mkdir(parents=True)
    aside.write_text((library / "ss" / "cell_a.lib").read_text())
    _, _, problems = corners.survey(library, 25.0, kit_of())
    assert len(problems) == 1 and "both released and left out" in problems[0]


def made_up_study():
    """Two points, the second with a negative kit delay at ff, and the older models 2 % off
    the combined ones at each corner."""
    points = [(0.01, 0.001), (1.5, 0.001)]
    study = corners.Study(points=points, transients=24, cpu_s=3.0)
    for corner_name, scale in (("tt", 1.0), ("ss", 1.6), ("ff", 0.7)):
        for name in corners.STUDY_TABLES:
            for point in points:
                sign = -1 if point == points[1] and corner_name == "ff" else 1
                study.kit[(corner_name, name, point)] = 0.02 * scale * sign
                for models, drift in (("older", 1.02), ("combined", 1.0)):
                    value = 0.017 * (scale * drift if corner_name != "tt" else 1.0)
                    study.delays[(models, corner_name, name, point)] = value
    return study


def no_extraction():
    return [], []


def test_main_reports_and_fails_plainly(tmp_path, capsys):
    library = library_of(tmp_path / "lib")
    report = tmp_path / "corners.md"
    assert corners.main(report, "made-up command", library, kit_of(), made_up_study,
                        no_extraction) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.endswith("corners: PASS\n")
    text = report.read_text()
    assert "by `made-up command` on " in text and "commit " in text
    assert "No cell has a file at ff yet, so that corner is not built." in text
    assert "| cell_a | ss | released | 16 | 0 |" in text
    assert "| ss | cell_rise | 0.01 | 0.001 | no | 1.6320 | 1.6000 | 1.6000 | +2.00 % | " \
        "+0.00 % |" in text
    assert "| ff | cell_fall | 1.5 | 0.001 | yes | 0.7140 | 0.7000 | -0.7000 | -202.00 % | " \
        "-200.00 % |" in text
    assert "| ff | 4 | 2 | -100.00 % | -100.00 % |" in text

    # Fail on a study that did not run
    assert corners.main(None, "made-up command", library, kit_of(),
                        lambda: corners.Study(failure="the older-model study did not run: "
                                                      "nokit"), no_extraction) == 1
    printed = capsys.readouterr().out
    assert "FAIL the older-model study did not run: nokit" in printed
    assert printed.endswith("corners: FAIL\n")


def test_older_testbench_swaps_the_model_path_once(monkeypatch):
    cell, corner = corners.cells.cell(corners.STUDY_CELL), kit.corner("ss")
    text = corners.older_testbench(cell, corner, "/made/up/older.lib.spice")
    print(text.splitlines()[1])
    assert text.splitlines()[1] == '.lib "/made/up/older.lib.spice" ss'
    assert str(kit.model_lib()) not in text

    # Fail on a testbench that names the combined models twice
    twice = f'.lib "{kit.model_lib()}" ss\n.lib "{kit.model_lib()}" tt\n'
    monkeypatch.setattr(corners.methods, "testbench", lambda *args: twice)
    with pytest.raises(corners.CornerError, match="2 times, expected once"):
        corners.older_testbench(cell, corner, "/made/up/older.lib.spice")


def test_settling_share_by_hand():
    # ss tail at 0.07 pF: 1.0 + 50 * 0.07 = 4.5 ns; the 0.7 ns ramp is 0.7 / 0.6 ns long
    header = kit.kit_header()
    made_up = arc(SS_1, SS_2, OWN_SS)
    share, where = corners.settling_share(made_up, kit.corner("ss"), header)
    hand = (0.470 - 0.7 / 0.6 / 2 + 1.161 * 0.470) / 4.5
    print(f"settling share {share:.6f}, by hand {hand:.6f}, at {where}")
    assert share == pytest.approx(hand, rel=1e-9)
    assert where[2:] == (0.7, 0.07)

    # The same table at tt uses half the tail, so twice the share
    tt_share, _ = corners.settling_share(made_up, kit.corner("tt"), header)
    assert tt_share == pytest.approx((0.470 - 0.7 / 0.6 / 2 + 1.161 * 0.470) / 2.25,
                                     rel=1e-9)


def test_inverter_ratio_at_one_point_from_the_committed_tables():
    # Read both committed tables and take the ss point (0.122474 ns, 0.0174719 pF), which
    # is also a tt grid point, so no lookup is needed on the own side
    from pathlib import Path
    from amber_gate import liberty
    root = Path(__file__).resolve().parent.parent
    cell = "sky130_fd_sc_hd__inv_1"
    (ss,) = liberty.read_arcs(root / "lib" / "ss" / f"{cell}.lib")[cell]
    (tt,) = liberty.read_arcs(root / "lib" / "tt" / f"{cell}.lib")[cell]
    x, y = 0.122474, 0.0174719
    i, j = ss["index_1"].index(x), ss["index_2"].index(y)
    k, m = tt["index_1"].index(x), tt["index_2"].index(y)
    hand = ss["tables"]["cell_rise"][i][j] / tt["tables"]["cell_rise"][k][m]

    found = corners.cell_ratios(cell, "ss", [ss], [tt])
    (rise,) = [table for table in found if table.table == "cell_rise"]
    position = i * len(ss["index_2"]) + j
    print(f"inv_1 cell_rise ss over tt at ({x}, {y}): {hand:.6f} by hand, "
          f"{rise.own[position]:.6f} in the report")
    assert rise.own[position] == pytest.approx(hand, rel=1e-12)
    assert 1.2 < hand < 1.8


def test_extracted_capacitance_takes_outputs_and_internal_nets(monkeypatch):
    netlist = corners.extract.Netlist("sky130_fd_sc_hd__buf_1", ["A", "VGND", "VNB", "VPB",
                                                                 "VPWR", "X"])
    netlist.devices = [("sky130_fd_pr__nfet_01v8", 0.52, 0.15, 1, ("VGND", "A", "mid", "VNB")),
                       ("sky130_fd_pr__nfet_01v8", 0.52, 0.15, 1, ("X", "mid", "VGND", "VNB"))]
    netlist.capacitors = [("C0", "mid", "VGND", 2e-15), ("C1", "X", "mid", 1e-15),
                          ("C2", "X", "VNB", 0.5e-15)]
    monkeypatch.setattr(corners.extract, "checked", lambda cell: netlist)
    rows, problems = corners.extracted_capacitance(["sky130_fd_sc_hd__buf_1"])
    assert problems == []
    assert rows == [("sky130_fd_sc_hd__buf_1", "X", "output", pytest.approx(1.5e-15)),
                    ("sky130_fd_sc_hd__buf_1", "mid", "internal", pytest.approx(3e-15))]
    assert corners.capacitance_rows(rows)[2] == "| sky130_fd_sc_hd__buf_1 | X | output | 1.500 |"


def test_missing_extraction_is_a_failure(monkeypatch):
    def missing(cell):
        raise corners.extract.ExtractError(f"{cell}: extracted netlist is missing")
    monkeypatch.setattr(corners.extract, "checked", missing)
    rows, problems = corners.extracted_capacitance(["sky130_fd_sc_hd__inv_1"])
    assert rows == [] and problems == ["sky130_fd_sc_hd__inv_1: extracted netlist is missing"]


def test_kinds_table_puts_both_kinds_of_a_cell_on_one_row(tmp_path):
    for place in ("tt", "extracted/tt"):
        folder = tmp_path / "lib" / place
        folder.mkdir(parents=True)
        shutil.copy(ROOT / "lib" / "tt" / "sky130_fd_sc_hd__inv_1.lib", folder)
    found, problems = corners.tt_kinds(tmp_path)
    assert problems == []
    rows = corners.kind_rows(found)
    inv = [row for row in rows if row.startswith("| sky130_fd_sc_hd__inv_1 |")]
    assert inv == ["| sky130_fd_sc_hd__inv_1 | 11.22 % | 3.53 % fast | released | 11.22 % | "
                   "3.53 % fast | released |"]
    assert "| sky130_fd_sc_hd__buf_1 | not built |  |  | not built |  |  |" in rows

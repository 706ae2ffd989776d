# Kit median tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from amber_gate import kit, kitmedian, liberty, measure

ROOT = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_1"

# Kit grid of a made-up arc, with corners that all differ
KIT_1 = [0.01, 0.1, 1.0]
KIT_2 = [0.001, 0.01, 0.1]
KIT_ROWS = [[0.10, 0.20, 0.40],
            [0.15, 0.25, 0.50],
            [0.30, 0.45, 0.80]]


def kit_of(rows=KIT_ROWS, names=measure.DELAY_TABLES):
    tables = {name: (KIT_1, KIT_2, rows) for name in names}

    def kit_tables(cell, pin, related, timing_type, corner_name):
        if (cell, pin, related) != ("cell_a", "Y", "A"):
            raise kit.KitError(f"kit has no table for {cell} {related} -> {pin}")
        return tables
    return kit_tables


def written(scales, index_1=(0.01, 1.0), index_2=(0.001, 0.1)):
    """A written arc on a 2 by 2 grid whose entries are the kit's times a scale per entry."""
    rows = {(0.01, 0.001): 0.10, (0.01, 0.1): 0.40, (1.0, 0.001): 0.30, (1.0, 0.1): 0.80}
    scales = iter(scales)
    tables = {}
    for name in measure.DELAY_TABLES:
        tables[name] = [[rows.get((x, y), 0.2) * next(scales) for y in index_2]
                        for x in index_1]
    return {"pin": "Y", "related_pin": "A", "timing_type": "combinational",
            "index_1": list(index_1), "index_2": list(index_2), "tables": tables}


def test_median_just_over_and_just_under_the_limit():
    # Sixteen entries: eight at 24.9 % fast and eight at 25.1 % fast give 25.0 %, so move one
    # entry across to tip the median either way.
    under = [0.751] * 8 + [0.749] * 7 + [0.7495]
    over = [0.751] * 7 + [0.749] * 8 + [0.7505]
    low = kitmedian.cell_median("cell_a", "tt", [written(under)], kit_of())
    high = kitmedian.cell_median("cell_a", "tt", [written(over)], kit_of())
    print(f"under {low.median_pct:.4f} %, over {high.median_pct:.4f} %")
    assert low.entries == high.entries == 16
    assert low.median_pct == pytest.approx(24.975, abs=1e-9)
    assert high.median_pct == pytest.approx(25.025, abs=1e-9)
    assert not low.over(25.0) and high.over(25.0)
    assert low.signed_pct == pytest.approx(-24.975, abs=1e-9)


def test_median_takes_magnitudes_in_both_orders():
    slow = [1.3] * 8 + [1.0] * 8
    fast = [0.7] * 8 + [1.0] * 8
    for order in (slow + fast, fast + slow):
        figure = kitmedian.cell_median("cell_a", "tt", [written(order[:16]),
                                                        written(order[16:])], kit_of())
        assert figure.median_pct == pytest.approx(15.0)
        assert figure.signed_pct == pytest.approx(0.0)


def test_written_point_between_kit_points_uses_the_kit_lookup():
    # Off the kit's grid in both axes and in its last interval on each axis
    arc = written([1.0] * 16, index_1=(0.055, 0.7), index_2=(0.0055, 0.07))
    for name in measure.DELAY_TABLES:
        arc["tables"][name] = [[1.1 * 0.2] * 2] * 2
    x, y = 0.7, 0.07
    u, v = (x - 0.1) / 0.9, (y - 0.01) / 0.09
    hand = (1 - u) * (1 - v) * 0.25 + u * (1 - v) * 0.45 + (1 - u) * v * 0.50 + u * v * 0.80
    found, negative = kitmedian.errors(arc, kit_of()("cell_a", "Y", "A", "combinational",
                                                     "tt"), "here")
    assert negative == 0
    print(f"kit by hand {hand:.6f} ns at ({x}, {y}), error {found[3]:.6f}")
    assert found[3] == pytest.approx((0.22 - hand) / hand, rel=1e-12)


def test_negative_kit_entry_counts_by_its_magnitude():
    # Kit -0.10 ns at the first corner, own values on both sides of it
    rows = [[-0.10, 0.20, 0.40], [0.15, 0.25, 0.50], [0.30, 0.45, 0.80]]
    for own, error in ((-0.08, 0.2), (-0.12, -0.2), (0.02, 1.2)):
        arc = written([1.0] * 16)
        for name in measure.DELAY_TABLES:
            arc["tables"][name][0][0] = own
        found, negative = kitmedian.errors(arc, kit_of(rows)("cell_a", "Y", "A",
                                                             "combinational", "tt"), "here")
        assert negative == 4
        assert found[0] == pytest.approx(error, rel=1e-12)
    figure = kitmedian.cell_median("cell_a", "tt", [arc], kit_of(rows))
    assert figure.negative == 4 and figure.entries == 16


def test_zero_kit_entry_fails():
    rows = [[0.0, 0.20, 0.40], [0.15, 0.25, 0.50], [0.30, 0.45, 0.80]]
    with pytest.raises(kitmedian.MedianError, match="is zero"):
        kitmedian.cell_median("cell_a", "tt", [written([1.0] * 16)], kit_of(rows))


def test_written_point_outside_the_kit_table_fails():
    arc = written([1.0] * 16, index_1=(0.01, 1.5))
    with pytest.raises(kitmedian.MedianError, match="outside the table of the kit"):
        kitmedian.cell_median("cell_a", "tt", [arc], kit_of())


def test_missing_kit_table_or_arc_fails():
    with pytest.raises(kitmedian.MedianError, match="kit has no rise_transition"):
        kitmedian.cell_median("cell_a", "tt", [written([1.0] * 16)],
                              kit_of(names=("cell_rise", "cell_fall", "fall_transition")))
    arc = written([1.0] * 16)
    arc["pin"] = "X"
    with pytest.raises(kitmedian.MedianError, match="kit has no table"):
        kitmedian.cell_median("cell_a", "tt", [arc], kit_of())


def test_cell_with_no_delay_arc_fails():
    arc = written([1.0] * 16)
    arc["timing_type"] = "setup_rising"
    with pytest.raises(kitmedian.MedianError, match="no delay or slew entry"):
        kitmedian.cell_median("cell_a", "tt", [arc], kit_of())


def test_garbled_limits_file_fails(tmp_path):
    assert kitmedian.limit_pct() == 25.0
    with pytest.raises(kitmedian.MedianError, match="missing"):
        kitmedian.limit_pct(tmp_path / "none.toml")
    bad = tmp_path / "limits.toml"
    bad.write_text("[limits]\nreference_plain_pct = \"25\"\n")
    with pytest.raises(kitmedian.MedianError, match="reference_plain_pct"):
        kitmedian.limit_pct(bad)
    bad.write_text("[limits\n")
    with pytest.raises(kitmedian.MedianError, match="does not read"):
        kitmedian.limit_pct(bad)


def test_inverter_entry_by_hand():
    # Read one kit value with a plain text search, apart from the kit module's parser
    text = kit.kit_liberty("tt").read_text()
    timing = text.index("timing ()", text.index(f'cell ("{INV}")'))
    values = text.index('values("', text.index("cell_fall (", timing)) + len('values("')
    kit_value = float(text[values:text.index(",", values)])

    # Take the written value at the kit's first grid point, which the written grid keeps
    (arc,) = liberty.read_arcs(ROOT / "lib" / "tt" / f"{INV}.lib")[INV]
    assert (arc["index_1"][0], arc["index_2"][0]) == (0.01, 0.0005)
    own = arc["tables"]["cell_fall"][0][0]
    found, _ = kitmedian.errors(arc, kit.kit_arc_tables(INV, "Y", "A", "combinational",
                                                        "tt"), INV)
    position = len(arc["index_1"]) * len(arc["index_2"])
    print(f"cell_fall at (0.01, 0.0005): own {own} ns, kit {kit_value} ns")
    assert found[position] == pytest.approx((own - kit_value) / kit_value, rel=1e-9)


def test_place_moves_a_cell_over_the_limit_and_back(tmp_path):
    library = tmp_path / "lib"
    target = library / "tt" / f"{INV}.lib"
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", target)
    figure, placed = kitmedian.place(target, "tt", library, limit=11.0)
    print(f"inv_1 at tt: {figure.median_pct:.2f} %")
    assert placed == library / "unreleased" / "tt" / f"{INV}.lib"
    assert placed.is_file() and not target.exists()
    assert liberty.committed_file(library, "tt", INV) == placed
    assert "\nlibrary (amber_gate_unreleased__tt) {\n" in placed.read_text()

    # Write it again and keep it under a looser limit
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", target)
    figure, placed = kitmedian.place(target, "tt", library, limit=12.0)
    assert placed == target and not (library / "unreleased" / "tt" / f"{INV}.lib").exists()
    assert "\nlibrary (amber_gate__tt) {\n" in placed.read_text()


def test_opensta_reads_an_unreleased_file_beside_the_merged_library(tmp_path):
    merged = liberty.merge(sorted((ROOT / "lib" / "tt").glob("*.lib")), tmp_path / "tt.lib")
    (aside,) = sorted((ROOT / "lib" / "unreleased" / "tt").glob("*.lib"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {merged}\nread_liberty {aside}\n"
                      f"puts \"libraries: [llength [get_libs *]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    print(text)
    assert done.returncode == 0 and "libraries: 2" in text
    assert "Warning" not in text and "Error" not in text


def test_gate_fails_on_a_released_cell_over_the_limit(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", build / "amber_gate__tt.lib")
    library = tmp_path / "lib"
    assert kitmedian.main(build, library, netlists=("plain",)) == 0
    assert "median: PASS" in capsys.readouterr().out
    monkeypatch.setattr(kitmedian, "limit_of", lambda netlist: 11.0)
    assert kitmedian.main(build, library, netlists=("plain",)) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert f"FAIL {INV} plain at tt: median 11.22 % is over 11 %" in printed


def test_gate_fails_on_a_left_out_cell_within_the_limit(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", build / "amber_gate__tt.lib")
    aside = tmp_path / "lib" / "unreleased" / "tt"
    aside.mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", aside / f"{INV}.lib")
    assert kitmedian.main(build, tmp_path / "lib", netlists=("plain",)) == 1
    assert "yet the cell is left out" in capsys.readouterr().out


def test_gate_fails_without_a_merged_library(tmp_path, capsys):
    assert kitmedian.main(tmp_path, tmp_path / "lib", netlists=("plain",)) == 1
    assert "no merged library" in capsys.readouterr().out
    (tmp_path / "amber_gate__tt.lib").write_text("library (x) {\n")
    assert kitmedian.main(tmp_path, tmp_path / "lib", netlists=("plain",)) == 1
    assert "median: FAIL" in capsys.readouterr().out


# Bound of each netlist kind

EXTRACTED_LINE = "library (amber_gate_extracted__tt) {"


def extracted_copy(path):
    """The committed inverter under the extracted library name."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "lib" / "tt" / f"{INV}.lib").read_text()
    path.write_text(text.replace("library (amber_gate__tt) {", EXTRACTED_LINE))
    return path


def test_limit_of_each_kind():
    assert kitmedian.limit_of("plain") == 25.0
    assert kitmedian.limit_of("extracted") == 10.0
    with pytest.raises(kitmedian.MedianError, match="unknown netlist kind 'nokit'"):
        kitmedian.limit_of("nokit")


@pytest.mark.parametrize("medians", [(9.99, 10.01), (10.01, 9.99)])
def test_place_holds_an_extracted_file_to_the_extracted_limit(tmp_path, monkeypatch,
                                                              medians):
    library = tmp_path / "lib" / "extracted"
    target = library / "tt" / f"{INV}.lib"
    aside = library / "unreleased" / "tt" / f"{INV}.lib"
    for median in medians:
        monkeypatch.setattr(kitmedian, "file_medians", lambda path, corner_name, kit_tables:
                            [kitmedian.Median(INV, "tt", 16, median, -median)])
        extracted_copy(target)
        figure, placed = kitmedian.place(target, "tt", library, netlist="extracted")
        print(f"median {figure.median_pct} %: {placed.relative_to(tmp_path)}")
        if median > 10:
            assert placed == aside and not target.exists()
            assert "\nlibrary (amber_gate_extracted_unreleased__tt) {\n" in placed.read_text()
        else:
            assert placed == target and not aside.exists()
            assert f"\n{EXTRACTED_LINE}\n" in placed.read_text()


def test_gate_needs_the_merged_library_of_each_kind(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", build / "amber_gate__tt.lib")
    library = tmp_path / "lib"
    assert kitmedian.main(build, library, netlists=("plain", "extracted")) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL " in printed and "no merged library amber_gate_extracted__CORNER.lib of " \
        "the extracted netlists" in printed

    # The committed inverter's median of 11.22 % is within the plain bound alone
    extracted_copy(build / "amber_gate_extracted__tt.lib")
    assert kitmedian.main(build, library, netlists=("plain", "extracted")) == 1
    printed = capsys.readouterr().out
    assert f"FAIL {INV} extracted at tt: median 11.22 % is over 10 %" in printed
    assert f"| {INV} | plain | tt |" in printed and "plain at tt: median" not in printed

    monkeypatch.setattr(kitmedian, "limit_of", lambda netlist: 25.0)
    assert kitmedian.main(build, library, netlists=("plain", "extracted")) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert f"| {INV} | extracted | tt |" in printed and "median: PASS" in printed


def test_gate_reads_the_left_out_extracted_cells_of_their_own_folder(tmp_path, monkeypatch,
                                                                    capsys):
    build = tmp_path / "build"
    build.mkdir()
    extracted_copy(build / "amber_gate_extracted__tt.lib")
    library = tmp_path / "lib"
    monkeypatch.setattr(kitmedian, "limit_of", lambda netlist: 12.0)

    # A plain left-out file is no concern of the extracted kind
    (library / "unreleased" / "tt").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "tt" / f"{INV}.lib", library / "unreleased" / "tt")
    assert kitmedian.main(build, library, netlists=("extracted",)) == 0
    capsys.readouterr()

    extracted_copy(library / "extracted" / "unreleased" / "tt" / f"{INV}.lib")
    assert kitmedian.main(build, library, netlists=("extracted",)) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert f"FAIL {INV} extracted at tt: median 11.22 % is within 12 %, yet the cell is " \
        "left out" in printed
    assert f"| {INV} | extracted | tt | " in printed and "| left out |" in printed

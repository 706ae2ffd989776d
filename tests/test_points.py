# Comparison point tests

from dataclasses import replace

import pytest

from amber_gate import cells, pending, points, tables
from amber_gate.__main__ import main

INVERTER = (cells.INV_1.name, "A", "Y", "combinational")

# Made-up grid of 3 by 4 rectangles, exactly enough for 12 points
INDEX_1 = [0.01, 0.05, 0.2, 1.5]
INDEX_2 = [0.001, 0.004, 0.02, 0.05, 0.1]
GRIDS = {INVERTER: (INDEX_1, INDEX_2)}
TABLE = [
    [0.02, 0.035, 0.06, 0.11, 0.19],
    [0.04, 0.05, 0.09, 0.15, 0.24],
    [0.09, 0.11, 0.16, 0.23, 0.33],
    [0.41, 0.44, 0.52, 0.62, 0.77],
]

# Hand points at shares (0.25, 0.75) of the last rectangle and (0.75, 0.2) of the first
LAST = (0.525, 0.0875)
FIRST = (0.04, 0.0016)


def drawn():
    return points.draw(GRIDS, 12, points.SEED)


def rectangle(point):
    return (points.place(INDEX_1, point.x, "x")[0], points.place(INDEX_2, point.y, "y")[0])


def moved(point_set, index, **changes):
    return [replace(point, **changes) if number == index else point
            for number, point in enumerate(point_set)]


def refused(point_set, message, grids=GRIDS):
    with pytest.raises(points.PointError, match=message) as error:
        points.check(point_set, grids)
    print(error.value)


# Rules on the made-up grid

def test_drawn_set_passes():
    point_set = drawn()
    assert points.check(point_set, GRIDS) == {INVERTER: (12, 4)}
    assert len({rectangle(point) for point in point_set}) == 12


@pytest.mark.parametrize("axis, value, message", [
    ("x", 0.05, "index_1 0.05 lies on a grid line"),
    ("y", 0.02, "index_2 0.02 lies on a grid line"),
    ("x", 0.0505, "near a grid line"),
    ("x", 0.125, "index_1 0.125 lies near the middle"),
    ("y", 0.075, "index_2 0.075 lies near the middle"),
    ("x", 1.6, "index_1 1.6 lies outside the table"),
    ("y", 0.0005, "index_2 0.0005 lies outside the table"),
])
def test_point_off_its_bands_is_refused(axis, value, message):
    refused(moved(drawn(), 5, **{axis: value}), message)


@pytest.mark.parametrize("axis, name", [(0, "index_1"), (1, "index_2")])
def test_set_without_a_last_interval_is_refused(axis, name):
    last = (len(INDEX_1) - 2, len(INDEX_2) - 2)[axis]
    point_set = [point for point in drawn() if rectangle(point)[axis] != last]
    refused(point_set, f"no point in the last interval of {name}")


def test_too_few_points_are_refused():
    point_set = drawn()
    index = next(number for number, point in enumerate(point_set) if not point.ci)
    refused(point_set[:index] + point_set[index + 1:], "11 points, at least 12 needed")


def test_too_few_ci_points_are_refused():
    point_set = drawn()
    index = next(number for number, point in enumerate(point_set) if point.ci)
    refused(moved(point_set, index, ci=False), "3 CI points, at least 4 needed")


@pytest.mark.parametrize("axis, name", [(0, "index_1"), (1, "index_2")])
def test_ci_set_without_a_last_interval_is_refused(axis, name):
    last = (len(INDEX_1) - 2, len(INDEX_2) - 2)[axis]
    point_set = drawn()
    chosen = [number for number, point in enumerate(point_set)
              if rectangle(point)[axis] != last][:4]
    point_set = [replace(point, ci=number in chosen) for number, point in enumerate(point_set)]
    refused(point_set, f"no CI point in the last interval of {name}")


def test_unknown_class_missing_grid_and_duplicate_are_refused():
    point_set = drawn()
    refused(moved(point_set, 0, cell="nokit_inv_1"), "not an arc of the cell table")
    refused(moved(point_set, 0, timing_type="falling_edge"), "not an arc of the cell table")
    other = replace(point_set[0], cell=cells.DLXTP_1.name, pin="Q", related_pin="D")
    refused(point_set + [other], "has no committed grid")
    refused(point_set + [point_set[0]], "duplicate point")


# Lookup at off-grid points

def hand_set():
    # Swap the hand points into the drawn set in place of the points of their rectangles
    point_set = drawn()
    for x, y in (LAST, FIRST):
        spot = replace(point_set[0], x=x, y=y)
        point_set = [replace(point, x=x, y=y) if rectangle(point) == rectangle(spot) else point
                     for point in point_set]
    points.check(point_set, GRIDS)
    return point_set


def test_lookup_in_the_last_rectangle_matches_a_hand_calculation():
    assert (LAST[0], LAST[1]) in {(point.x, point.y) for point in hand_set()}

    # Corners 0.23, 0.33 along index_2 give 0.305, and 0.62, 0.77 give 0.7325
    expected = 0.305 + 0.25 * (0.7325 - 0.305)
    assert expected == pytest.approx(0.411875)
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, *LAST) == pytest.approx(expected)


def test_lookup_in_the_first_rectangle_matches_a_hand_calculation():
    assert (FIRST[0], FIRST[1]) in {(point.x, point.y) for point in hand_set()}

    # Corners 0.02, 0.035 along index_2 give 0.023, and 0.04, 0.05 give 0.042
    expected = 0.023 + 0.75 * (0.042 - 0.023)
    assert expected == pytest.approx(0.03725)
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, *FIRST) == pytest.approx(expected)


# Point file

def test_write_and_read_give_the_same_points(tmp_path):
    point_set = drawn()
    path = points.write(tmp_path / "points.csv", point_set, points.SEED)
    assert points.read(path) == point_set
    assert path.read_text().startswith("# ")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + [lines[5].replace(",0.", ",0.x", 1)] + lines[6:],
     "line 6: x '0.x"),
    (lambda lines: [line.rsplit(",", 1)[0] if not line.startswith("#") else line
                    for line in lines], "line 4: header lacks column ci"),
    (lambda lines: lines[:4] + [lines[4][:-1] + "2"] + lines[5:], "line 5: ci is '2'"),
    (lambda lines: lines[:3] + [lines[3] + ",note"] + [line + ",1" for line in lines[4:]],
     "line 4: header has unknown column note"),
])
def test_read_refuses_a_damaged_file(tmp_path, change, message):
    path = points.write(tmp_path / "points.csv", drawn(), points.SEED)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(points.PointError, match=message) as error:
        points.read(path)
    print(error.value)


# Committed points

def test_committed_points_pass_against_the_committed_grids():
    grids = points.committed_grids(points.ROOT)
    committed = points.read(points.ROOT / points.POINTS)
    counts = points.check(committed, grids)
    listed = {key for key, _ in pending.read(points.ROOT / "signoff" / "pending")}

    # Take an arc left out of the library only where the pending list names it
    for cell in cells.CELLS.values():
        for arc in cell.arcs:
            key = (cell.name, arc.related_pin, arc.pin, arc.timing_type)
            if key not in grids:
                print(points.label(key), "left out of the library")
                assert f"arc:{cell.name}/tt/{arc.name}" in listed
                continue
            print(points.label(key), counts[key])
            assert counts[key][0] >= points.count_for(key) and counts[key][1] >= 4


def test_points_command_passes(capsys):
    assert main(["points"]) == 0
    assert capsys.readouterr().out.endswith("points: PASS\n")


def test_draw_repeats_with_the_same_seed():
    grids = points.committed_grids(points.ROOT)
    assert points.draw(grids, 12, points.SEED) == points.draw(grids, 12, points.SEED)
    assert drawn() == drawn()
    assert points.draw(GRIDS, 12, points.SEED + 1) != drawn()


# Points of every corner

OTHER_CORNERS = [name for name in points.kit.CORNERS if name != "tt"]


def test_redraw_leaves_the_tt_file_unchanged(tmp_path):
    committed = points.points_file("tt")
    assert committed == points.ROOT / points.POINTS
    drawn_set = points.draw(points.committed_grids(points.ROOT, "tt"), None, points.SEED)
    path = points.write(tmp_path / "points.csv", drawn_set, points.SEED, "tt")
    print(f"redrawn tt file: {len(drawn_set)} points")
    assert path.read_bytes() == committed.read_bytes()


def test_each_corner_has_its_own_file():
    files = {name: points.points_file(name) for name in points.kit.CORNERS}
    print({name: path.name for name, path in files.items()})
    assert files["tt"].name == "points.csv"
    assert len(set(files.values())) == len(files)
    with pytest.raises(points.kit.KitError, match="nokit"):
        points.file_name("nokit")


def test_ss_points_lie_off_the_ss_grids():
    grids = points.committed_grids(points.ROOT, "ss")
    committed = points.read(points.points_file("ss"))
    assert points.check(committed, grids)
    print(f"{len(committed)} ss points in {len(grids)} classes")

    # Place each point on the ss grid of its class
    last = {}
    for point in committed:
        spots = [points.place(axis, value, name) for axis, value, name
                 in zip(grids[point.key], (point.x, point.y), points.AXES)]
        assert all(reason is None for _, reason in spots), spots
        for axis, (interval, _) in enumerate(spots):
            if interval == len(grids[point.key][axis]) - 2:
                last.setdefault(point.key, set()).add(axis)
    assert all(last.get(key) == {0, 1} for key in grids)

    # The tt grids would refuse these points, so they were drawn on the ss grids
    with pytest.raises(points.PointError):
        points.check(committed, points.committed_grids(points.ROOT, "tt"))


def test_ss_header_names_its_own_command():
    lines = points.points_file("ss").read_text().splitlines()
    print(lines[1])
    assert lines[0].endswith("per arc class at ss.")
    assert '"python -m amber_gate points --draw --corner ss"' in lines[1]
    assert "lib/ss/*.lib and lib/unreleased/ss/*.lib" in lines[1]


@pytest.mark.parametrize("corner_name", OTHER_CORNERS)
def test_committed_points_pass_at_every_corner(corner_name):
    grids = points.committed_grids(points.ROOT, corner_name)
    counts = points.check(points.read(points.points_file(corner_name)), grids)
    listed = {key for key, _ in pending.read(points.ROOT / "signoff" / "pending")}
    written = {path.stem for path in points.liberty.committed_files(points.ROOT / "lib",
                                                                   corner_name)}

    # Take a class without points only for a cell with no file, or an arc on the pending list
    for cell in cells.CELLS.values():
        for arc in cell.arcs:
            key = (cell.name, arc.related_pin, arc.pin, arc.timing_type)
            if key in grids:
                assert counts[key][0] >= points.count_for(key) and counts[key][1] >= 4
            elif cell.name in written:
                assert f"arc:{cell.name}/{corner_name}/{arc.name}" in listed
            else:
                print(f"{corner_name}: {cell.short} has no file")


def test_a_class_is_drawn_only_for_the_cells_that_have_it():
    name = cells.cell("sedfxtp_1").name
    grids = {key: grid for key, grid in points.committed_grids(points.ROOT, "ss").items()
             if key[0] != name}
    drawn_cells = {point.cell for point in points.draw(grids, None, points.SEED)}
    print(sorted(drawn_cells))
    assert drawn_cells == {key[0] for key in grids}
    assert name not in drawn_cells

    # Draw no point for a table that a committed file leaves out
    grids = points.committed_grids(points.ROOT, "ff")
    drawn = {point.key for point in points.draw(grids, None, points.SEED)}
    withheld = (cells.cell("sdfxtp_1").name, "CLK", "D", "setup_rising")
    assert withheld not in grids and withheld not in drawn
    assert drawn == set(grids)


def test_a_missing_corner_file_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(points, "points_file",
                        lambda corner_name, root=points.ROOT, netlist="plain":
                        tmp_path / points.file_name(corner_name))
    assert main(["points", "--corner", "ss"]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "FAIL ss:" in printed and "cannot read" in printed
    assert printed.endswith("points: FAIL\n")


def test_an_unknown_corner_is_refused():
    with pytest.raises(points.kit.KitError, match="nokit"):
        points.committed_grids(points.ROOT, "nokit")
    with pytest.raises(SystemExit):
        main(["points", "--corner", "nokit"])


# Points of the extracted netlists

def test_extracted_file_names_and_command(tmp_path):
    assert points.file_name("tt") == "points.csv"
    assert points.file_name("tt", "extracted") == "points_extracted_tt.csv"
    assert points.file_name("ss", "extracted") == "points_extracted_ss.csv"
    assert points.points_file("tt", tmp_path, "extracted") == \
        tmp_path / points.FOLDER / "points_extracted_tt.csv"
    assert points.command("tt") == "python -m amber_gate points --draw"
    assert points.command("tt", "extracted") == \
        "python -m amber_gate points --draw --corner tt --netlist extracted"
    with pytest.raises(points.kit.KitError, match="nokit"):
        points.file_name("tt", "nokit")


def test_extracted_grids_come_from_the_extracted_folders(tmp_path):
    with pytest.raises(points.PointError, match="no committed Liberty file"):
        points.committed_grids(tmp_path, "tt", "extracted")
    for name, folder in ((cells.INV_1.name, "tt"), (cells.DLXTP_1.name, "unreleased/tt")):
        target = tmp_path / "lib" / "extracted" / folder / f"{name}.lib"
        target.parent.mkdir(parents=True)
        target.write_text((points.ROOT / "lib" / "tt" / f"{name}.lib").read_text())

    # Leave the plain folder empty, so that a plain read fails
    (tmp_path / "lib" / "tt").mkdir()
    with pytest.raises(points.PointError, match="no committed Liberty file"):
        points.committed_grids(tmp_path, "tt")
    grids = points.committed_grids(tmp_path, "tt", "extracted")
    assert {key[0] for key in grids} == {cells.INV_1.name, cells.DLXTP_1.name}
    assert grids[INVERTER] == points.committed_grids(points.ROOT)[INVERTER]


def test_extracted_header_names_its_folders_and_command(tmp_path):
    path = points.write(tmp_path / "points_extracted_tt.csv", drawn(), points.SEED, "tt",
                        "extracted")
    lines = path.read_text().splitlines()
    print(lines[:2])
    assert lines[0].endswith("per arc class at tt on the extracted netlists.")
    assert '"python -m amber_gate points --draw --corner tt --netlist extracted"' in lines[1]
    assert "lib/extracted/tt/*.lib and lib/extracted/unreleased/tt/*.lib" in lines[1]
    assert points.read(path) == drawn()

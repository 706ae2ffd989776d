# CI sample: rebuild a fixed list of cells and merge with the committed rest

import sys
from pathlib import Path

from . import cells, kit, liberty, measure, spice


class SampleError(Exception):
    pass


# Word after CORNER CELL of a cell that CI restates from its committed tables and holds to the
# reference at its CI points, without characterising it
GATED = "gate"


def lines(path):
    """(corner, cell name, gated) of every line of the sample file; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"sample list {path} is missing")
    found, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) not in (2, 3) or (len(words) == 3 and words[2] != GATED):
            raise SampleError(f"{path}:{number}: expected 'CORNER CELL' or 'CORNER CELL "
                              f"{GATED}', got {line!r}")
        corner_name, cell_name = words[:2]
        try:
            kit.corner(corner_name)
            name = cells.cell(cell_name).name
        except (kit.KitError, KeyError) as error:
            raise SampleError(f"{path}:{number}: {error}") from None
        if (corner_name, name) in seen:
            raise SampleError(f"{path}:{number}: {corner_name} {name} is listed twice")
        seen.add((corner_name, name))
        found.append((corner_name, name, len(words) == 3))
    return found


def read(path):
    """List of (corner, cell name) that CI characterises from scratch."""
    entries = [(corner, name) for corner, name, gated in lines(path) if not gated]
    if not entries:
        raise SampleError(f"sample list {path} is empty")
    return entries


def gated(path):
    """List of (corner, cell name) that CI restates and holds to the reference at its CI
    points; each corner must have a characterised cell too, so that its files are restated."""
    rebuilt_corners = {corner for corner, _ in read(path)}
    entries = [(corner, name) for corner, name, held in lines(path) if held]
    for corner, name in entries:
        if corner not in rebuilt_corners:
            raise SampleError(f"{path}: {name} at {corner} is held by the gate, but no cell "
                              f"is characterised at {corner}, so its file is not restated")
    return entries


def files(corner_name, entries, built, committed, restated=False):
    """Per-cell Liberty files of the merge at one corner: rebuilt ones for sampled cells, and
    for the rest the committed ones, or their restated copies beside the rebuilt ones. A
    sampled cell that is left out of the library is left out of the merge too."""
    sampled = {name for corner, name in entries if corner == corner_name}
    chosen = []
    committed_files = sorted(Path(committed, corner_name).glob("*.lib"))
    committed_cells = {path.stem for path in committed_files}
    left_out = {path.stem for path in
                liberty.unreleased_folder(committed, corner_name).glob("*.lib")}
    for name in sorted(sampled - committed_cells - left_out):
        raise SampleError(f"sampled cell {name} at {corner_name} has no committed Liberty "
                          f"to compare with")
    for path in committed_files:
        if path.stem in sampled or restated:
            path = Path(built, corner_name, path.name)
            if not path.is_file():
                raise SampleError(f"rebuilt Liberty {path} is missing")
        chosen.append(path)
    return chosen


def committed_file(root, corner_name, name):
    """Committed file of a sampled cell, released or left out of the library."""
    try:
        return liberty.committed_file(Path(root, "lib"), corner_name, name)
    except liberty.LibertyError as error:
        raise SampleError(f"sampled cell: {error}") from None


def rebuilt_files(root, corner_name, name):
    """Released and left-out places of a rebuilt per-cell file under build/lib."""
    built = Path(root, "build", "lib")
    return (built / corner_name / f"{name}.lib",
            liberty.unreleased_folder(built, corner_name) / f"{name}.lib")


def build(sample_path, simulate=True, jobs=None, root=spice.ROOT):
    from . import characterise
    entries = read(sample_path)

    # Read every committed grid before the first simulation
    committed = {}
    for corner_name, name in entries:
        path = committed_file(root, corner_name, name)
        if simulate:
            characterise.committed_grids(path, cells.cell(name))
        committed[(corner_name, name)] = path

    # Rebuild each sampled cell on its committed grid
    for corner_name, name in entries:
        if simulate:
            characterise.characterise(name, corner_name, jobs,
                                      grids_from=committed[(corner_name, name)])
        in_library, set_aside = rebuilt_files(root, corner_name, name)
        left_out = liberty.in_unreleased(committed[(corner_name, name)])
        target, other = (set_aside, in_library) if left_out else (in_library, set_aside)

        # Remove a copy in the other folder, which an earlier build leaves when the kit median
        # has moved the cell since, because the gate must find one file
        other.unlink(missing_ok=True)

        target.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_cell_file(measure.path_for(root, corner_name, name), target)
        print(f"wrote {target.relative_to(root)}"
              + (", left out of the merge" if left_out else ""), file=sys.stderr)

    # Restate the other committed files through the writer and the cell table
    for corner_name in sorted({corner for corner, _ in entries}):
        sampled = {name for corner, name in entries if corner == corner_name}
        for path in sorted(Path(root, "lib", corner_name).glob("*.lib")):
            if path.stem not in sampled:
                target = Path(root, "build", "lib", corner_name, path.name)
                liberty.restate(path, corner_name, target)
                print(f"restated {target.relative_to(root)}", file=sys.stderr)
        aside = liberty.unreleased_folder(Path(root, "lib"), corner_name)
        for path in sorted(aside.glob("*.lib")):
            if path.stem in sampled:
                continue
            target = liberty.unreleased_folder(Path(root, "build", "lib"), corner_name) / path.name
            liberty.restate(path, corner_name, target)
            print(f"restated {target.relative_to(root)}, left out of the merge",
                  file=sys.stderr)
        chosen = files(corner_name, entries, Path(root, "build", "lib"), Path(root, "lib"),
                       restated=True)
        out = Path(root, "build", "lib", f"amber_gate__{corner_name}.lib")
        liberty.merge(chosen, out)
        print(f"merged {len(chosen)} cells into {out.relative_to(root)}", file=sys.stderr)

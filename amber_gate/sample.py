# CI sample: rebuild a fixed list of cells and merge with the committed rest

import sys
from pathlib import Path

from . import cells, kit, liberty, measure, spice


class SampleError(Exception):
    pass


# Word after CORNER CELL of a cell that CI restates from its committed tables and holds to the
# reference at its CI points, without characterising it, and the word of an extracted cell
GATED = "gate"
EXTRACTED = "extracted"


def lines(path):
    """(corner, cell name, gated, netlist kind) of every line of the sample file; every line
    must parse."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"sample list {path} is missing")
    found, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        extra = words[2:]
        if len(words) < 2 or extra not in ([], [GATED], [EXTRACTED], [EXTRACTED, GATED]):
            raise SampleError(f"{path}:{number}: expected 'CORNER CELL', 'CORNER CELL {GATED}', "
                              f"'CORNER CELL {EXTRACTED}' or 'CORNER CELL {EXTRACTED} "
                              f"{GATED}', got {line!r}")
        corner_name, cell_name = words[:2]
        netlist = EXTRACTED if EXTRACTED in extra else "plain"
        try:
            kit.corner(corner_name)
            name = cells.cell(cell_name).name
        except (kit.KitError, KeyError) as error:
            raise SampleError(f"{path}:{number}: {error}") from None
        if (corner_name, name, netlist) in seen:
            raise SampleError(f"{path}:{number}: {corner_name} {name} {netlist} is listed "
                              "twice")
        seen.add((corner_name, name, netlist))
        found.append((corner_name, name, GATED in extra, netlist))
    return found


def kinds(path):
    """Netlist kinds that the sample characterises, plain first."""
    found = {netlist for *_, netlist in lines(path)}
    return [netlist for netlist in kit.NETLISTS if netlist in found]


def read(path, netlist="plain"):
    """List of (corner, cell name) of one netlist kind that CI characterises from scratch."""
    found = lines(path)
    if not found:
        raise SampleError(f"sample list {path} is empty")
    entries = [(corner, name) for corner, name, gated, kind in found
               if not gated and kind == netlist]
    if not entries:
        raise SampleError(f"sample list {path} holds no {netlist} cell to characterise")
    return entries


def gated(path, netlist="plain"):
    """List of (corner, cell name) of one kind that CI restates and holds to the reference
    at its CI points; each corner must have a characterised cell of that kind too, so that
    its files are restated."""
    rebuilt_corners = {corner for corner, _ in read(path, netlist)}
    entries = [(corner, name) for corner, name, held, kind in lines(path)
               if held and kind == netlist]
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


def built_folder(root, netlist="plain"):
    """Folder of the rebuilt per-cell files of a kind: build/lib, or build/lib/extracted."""
    return liberty.kind_folder(Path(root, "build", "lib"), netlist)


def committed_file(root, corner_name, name, netlist="plain"):
    """Committed file of a sampled cell, released or left out of the library."""
    try:
        return liberty.written_file(root, corner_name, name, netlist)
    except liberty.LibertyError as error:
        raise SampleError(f"sampled cell: {error}") from None


def rebuilt_files(root, corner_name, name, netlist="plain"):
    """Released and left-out places of a rebuilt per-cell file under build/lib."""
    built = built_folder(root, netlist)
    return (built / corner_name / f"{name}.lib",
            liberty.unreleased_folder(built, corner_name) / f"{name}.lib")


def build(sample_path, simulate=True, jobs=None, root=spice.ROOT):
    """Rebuild the sample of every netlist kind that it lists, plain first."""
    for netlist in kinds(sample_path):
        build_kind(sample_path, netlist, simulate, jobs, root)


def build_kind(sample_path, netlist, simulate=True, jobs=None, root=spice.ROOT):
    from . import characterise
    entries = read(sample_path, netlist)
    library = liberty.library_folder(root, netlist)
    built = built_folder(root, netlist)

    # Read every committed grid before the first simulation
    committed = {}
    for corner_name, name in entries:
        path = committed_file(root, corner_name, name, netlist)
        if simulate:
            characterise.committed_grids(path, cells.cell(name))
        committed[(corner_name, name)] = path

    # Rebuild each sampled cell on its committed grid
    for corner_name, name in entries:
        if simulate:
            characterise.characterise(name, corner_name, jobs,
                                      grids_from=committed[(corner_name, name)],
                                      netlist=netlist)
        in_library, set_aside = rebuilt_files(root, corner_name, name, netlist)
        left_out = liberty.in_unreleased(committed[(corner_name, name)])
        target, other = (set_aside, in_library) if left_out else (in_library, set_aside)

        # Remove a copy in the other folder, which an earlier build leaves when the kit median
        # has moved the cell since, because the gate must find one file
        other.unlink(missing_ok=True)

        target.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_cell_file(measure.path_for(root, corner_name, name, netlist), target)
        print(f"wrote {target.relative_to(root)}"
              + (", left out of the merge" if left_out else ""), file=sys.stderr)

    # Restate the other committed files through the writer and the cell table
    for corner_name in sorted({corner for corner, _ in entries}):
        sampled = {name for corner, name in entries if corner == corner_name}
        for path in sorted(Path(library, corner_name).glob("*.lib")):
            if path.stem not in sampled:
                target = Path(built, corner_name, path.name)
                liberty.restate(path, corner_name, target, netlist)
                print(f"restated {target.relative_to(root)}", file=sys.stderr)
        aside = liberty.unreleased_folder(library, corner_name)
        for path in sorted(aside.glob("*.lib")):
            if path.stem in sampled:
                continue
            target = liberty.unreleased_folder(built, corner_name) / path.name
            liberty.restate(path, corner_name, target, netlist)
            print(f"restated {target.relative_to(root)}, left out of the merge",
                  file=sys.stderr)
        chosen = files(corner_name, entries, built, library, restated=True)
        out = Path(root, "build", "lib",
                   f"{liberty.library_name(corner_name, netlist=netlist)}.lib")
        liberty.merge(chosen, out)
        print(f"merged {len(chosen)} cells into {out.relative_to(root)}", file=sys.stderr)

# Build plan and stale committed files

import os
import sys
from pathlib import Path

from . import cells, digest, kit, liberty, measure, pending

STALE_KEY = "miss:stale/{place}{cell}/{corner}"


class PlanError(Exception):
    pass


def stale_key(cell_name, corner):
    """Pending key of a stale committed file; an extracted file's key names its kind."""
    place = "" if corner.netlist == "plain" else f"{corner.netlist}/"
    return STALE_KEY.format(place=place, cell=cell_name, corner=corner.name)


def start_grid(root, corner_name, cell):
    """Grid of the cell's plain written file, which an extracted measurement starts from."""
    from . import characterise
    try:
        path = liberty.written_file(root, corner_name, cell.name)
        return characterise.committed_grids(path, cell)
    except (liberty.LibertyError, characterise.CharacteriseError) as error:
        raise PlanError(f"extracted {cell.name} at {corner_name} starts from the plain "
                        f"written grid: {error}") from None


def made_now(cell, corner, rounds, root):
    """Digest that the current code gives a measurement of this cell, corner and kind."""
    start = None if corner.netlist == "plain" else start_grid(root, corner.name, cell)
    return digest.record(cell, corner, rounds, root, start=start)


def reruns(entries, corner_name):
    """Rerun rows of one corner, as CELL:ARC:ROUNDS words, into {cell: {arc: rounds}}."""
    kit.corner(corner_name)
    found = {}
    for entry in entries:
        words = entry.split(":")
        if len(words) != 3 or not words[2].isdigit():
            raise PlanError(f"rerun row {entry!r} at {corner_name} is not CELL:ARC:ROUNDS")
        cell = cells.cell(words[0])
        arcs = found.setdefault(cell.name, {})
        if words[1] in arcs:
            raise PlanError(f"rerun row {entry!r} at {corner_name} names its arc twice")
        arcs[words[1]] = int(words[2])
    for name, arcs in found.items():
        try:
            digest.rounds_entry(cells.cell(name), arcs)
        except digest.DigestError as error:
            raise PlanError(f"rerun row at {corner_name}: {error}") from None
    return found


def verdict(path, made_now):
    """Why a measurement file must be made, or None when it is current."""
    path = Path(path)
    if not path.is_file():
        return "measurement file is missing"
    try:
        data = measure.load(path)
    except measure.MeasureError as error:
        return f"measurement file does not read ({error})"
    recorded = data.get("digest")
    if recorded is None:
        return "measurement file records no digest"
    if recorded["value"] == made_now["value"]:
        return None
    names = digest.changed(recorded, made_now)
    return f"made from another digest (changed: {', '.join(names) or 'the digest value'})"


def stamp(path, value, run):
    """Write a stamp that is newer than the measurement when it must run, and older when not."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != value + "\n":
        path.write_text(value + "\n")
    if run:
        os.utime(path)
    else:
        os.utime(path, (0, 0))


def plan(selection, rerun_rows, root, stamps, extracted=(), extracted_reruns=None):
    """Print what make will run and why, and set the stamp of every measurement file.
    selection and extracted are [(corner, [cell names])] of each netlist kind; returns the
    number of cells to run."""
    jobs = []
    for netlist, chosen, rows_by_corner in (("plain", selection, rerun_rows),
                                            ("extracted", extracted, extracted_reruns or {})):
        for corner_name, names in chosen:
            corner = kit.corner(corner_name, netlist)
            rows = reruns(rows_by_corner.get(corner_name, []), corner_name)
            for name in names:
                cell = cells.cell(name)
                jobs.append((cell, corner, rows.get(cell.name, {})))

    to_run = 0
    for cell, corner, rounds in jobs:
        current = made_now(cell, corner, rounds, root)
        path = measure.path_for(root, corner.name, cell.name, corner.netlist)
        reason = verdict(path, current)
        stamp(Path(stamps, *corner.folder(), f"{cell.name}.stamp"), current["value"],
              reason is not None)
        where = f"{cell.name} {corner.netlist} at {corner.name}"
        if reason is None:
            print(f"plan: {where} is current (digest {current['value']})")
        else:
            to_run += 1
            print(f"plan: {where} runs: {reason}")
    print(f"plan: {to_run} of {len(jobs)} cells to run")
    return to_run


# Committed files

def committed(library, netlist="plain"):
    """(corner, path) of every committed per-cell file of a netlist kind, released or not."""
    found = []
    for corner_name in kit.CORNERS:
        for path in liberty.committed_files(liberty.kind_folder(library, netlist),
                                            corner_name):
            found.append((corner_name, path))
    return found


def _shown(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        return Path(path)


def stale(library, rerun_rows, rows, root, extracted_reruns=None):
    """Problems of the committed files of both kinds: a file made from another digest than
    the current code gives, unless a miss:stale row names its cell, corner, kind and every
    changed part, and a stale row that stands for a current or missing file."""
    problems, lines = [], []
    keys = dict(rows)
    used = set()
    by_kind = {"plain": rerun_rows, "extracted": extracted_reruns or {}}
    files = [(netlist, corner_name, path) for netlist in kit.NETLISTS
             for corner_name, path in committed(library, netlist)]
    if not any(netlist == "plain" for netlist, _, _ in files):
        raise PlanError(f"{library}: no committed Liberty file to check")
    for netlist, corner_name, path in files:
        rerun_by_corner = {corner: reruns(entries, corner)
                           for corner, entries in by_kind[netlist].items()}
        shown = _shown(path, root)
        try:
            cell = cells.cell(path.stem)
        except cells.UnknownCell as error:
            problems.append(f"{shown}: {error}")
            continue
        try:
            recorded = digest.read_liberty(path)
        except digest.DigestError as error:
            problems.append(str(error))
            continue

        # Refuse a file cut short below intact digest lines
        try:
            liberty.read_arcs(path)
        except liberty.LibertyError as error:
            problems.append(str(error))
            continue
        rounds = rerun_by_corner.get(corner_name, {}).get(cell.name, {})
        corner = kit.corner(corner_name, netlist)
        try:
            current = made_now(cell, corner, rounds, root)
        except (PlanError, kit.KitError) as error:
            problems.append(f"{shown}: {error}")
            continue
        if recorded["value"] == current["value"]:
            lines.append(f"current: {shown} (digest {recorded['value']})")
            continue
        names = digest.changed(recorded, current)
        key = stale_key(cell.name, corner)
        reason = keys.get(key)
        if reason is None:
            problems.append(f"{shown} is stale, made from another digest (changed: "
                            f"{', '.join(names)}); rebuild it, or list it as {key} with "
                            f"the change")
            continue
        used.add(key)
        unnamed = [name for name in names if name not in reason]
        if unnamed:
            problems.append(f"{key} does not name the changed {', '.join(unnamed)}")
            continue
        lines.append(f"stale, listed: {shown} (changed: {', '.join(names)})")

    # Refuse a stale row with nothing stale under it
    for key in keys:
        if key.startswith("miss:stale/") and key not in used:
            problems.append(f"{key} stands, but no committed file under it is stale")
    return lines, problems


def stale_main(library, rerun_rows, pending_path, root, extracted_reruns=None):
    """Print the stale check of the committed files; returns the exit status."""
    try:
        rows = pending.read(pending_path)
        lines, problems = stale(Path(library), rerun_rows, rows, root, extracted_reruns)
    except (PlanError, digest.DigestError, pending.PendingError) as error:
        lines, problems = [], [str(error)]
    for line in lines:
        print(f"stale: {line}")
    for problem in problems:
        print(f"FAIL {problem}")
    print("stale: " + ("FAIL" if problems else "PASS"), file=sys.stdout)
    return 1 if problems else 0

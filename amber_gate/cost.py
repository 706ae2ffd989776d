# Library cost by cell, corner and kind of run

import math
import sys
from datetime import date
from pathlib import Path

from . import checkout, kit, measure

# Kinds of session run, in the order of a cell's run; any other kind found goes after them
KINDS = ("session load", "capacitance", "input energy", "delay point", "pulse width",
         "constraint grid", "two-run check", "searched check", "relaxed",
         "later side case")

# Batch operating points outside the sessions, whose CPU is only in the cell's total
LEAKAGE = "leakage decks"


class CostError(Exception):
    pass


def _count(value, name, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise CostError(f"{where}: {name} {value!r} is not a count")
    return value


def _seconds(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0:
        raise CostError(f"{where}: {name} {value!r} is not a number of seconds")
    return float(value)


def runs_of(data, where):
    """Checked run record of one measurement file: (transients, CPU s, wall s, by kind)."""
    runs = data.get("runs")
    if not isinstance(runs, dict):
        raise CostError(f"{where}: no runs record")
    for key in ("transients", "cpu_s", "wall_s", "by_kind"):
        if key not in runs:
            raise CostError(f"{where}: runs record has no {key}")
    kinds = runs["by_kind"]
    if not isinstance(kinds, dict) or not kinds:
        raise CostError(f"{where}: runs record has no kinds of run")
    by_kind = {}
    for kind, entry in kinds.items():
        if not isinstance(entry, dict):
            raise CostError(f"{where}: kind {kind!r} is not a record")
        by_kind[kind] = (_count(entry.get("transients"), f"{kind} transients", where),
                         _seconds(entry.get("cpu_s"), f"{kind} CPU", where))
    transients = _count(runs["transients"], "transients", where)
    if sum(count for count, _ in by_kind.values()) != transients:
        raise CostError(f"{where}: the kinds hold {sum(c for c, _ in by_kind.values())} "
                        f"transients, the total {transients}")
    cpu_s = _seconds(runs["cpu_s"], "CPU", where)
    counted = sum(seconds for _, seconds in by_kind.values())

    # Round each kind to 0.1 s in the file, so allow their sum to pass the total by that much
    if counted > cpu_s + 0.05 * len(by_kind) + 0.05:
        raise CostError(f"{where}: the kinds hold {counted:.1f} s of CPU, more than the "
                        f"total {cpu_s:.1f} s")
    by_kind[LEAKAGE] = (0, max(cpu_s - counted, 0.0))
    return transients, cpu_s, _seconds(runs["wall_s"], "wall time", where), by_kind


def collect(measure_root, corners, cells):
    """Run records of every cell at every corner; each file must be there and read."""
    found = {}
    for corner_name in corners:
        kit.corner(corner_name)
        for cell_name in cells:
            path = Path(measure_root, corner_name, f"{cell_name}.json")
            if not path.is_file():
                raise CostError(f"{path} is missing")
            try:
                data = measure.load(path)
            except measure.MeasureError as error:
                raise CostError(str(error)) from None
            if (data.get("cell"), data.get("corner")) != (cell_name, corner_name):
                raise CostError(f"{path} holds {data.get('cell')} at {data.get('corner')}")
            found[(corner_name, cell_name)] = runs_of(data, path)
    return found


def short(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def kinds_in(found):
    seen = {kind for *_, by_kind in found.values() for kind in by_kind}
    order = [kind for kind in KINDS if kind in seen]
    order += sorted(seen - set(KINDS) - {LEAKAGE})
    return order + [LEAKAGE]


def cell_table(found, corners, cells):
    """Transients and CPU per cell and corner, with corner and library totals."""
    head = "| Cell | " + " | ".join(corners) + " | All corners |"
    lines = [head, "|---" * (len(corners) + 2) + "|"]
    for cell_name in cells:
        entries = [found[(corner_name, cell_name)] for corner_name in corners]
        cells_text = [f"{count:,}, {seconds:,.0f} s" for count, seconds, *_ in entries]
        total = (sum(entry[0] for entry in entries), sum(entry[1] for entry in entries))
        lines.append(f"| {short(cell_name)} | " + " | ".join(cells_text)
                     + f" | {total[0]:,}, {total[1]:,.0f} s |")
    sums = [(sum(found[(corner_name, name)][0] for name in cells),
             sum(found[(corner_name, name)][1] for name in cells)) for corner_name in corners]
    lines.append("| all cells | " + " | ".join(f"{count:,}, {seconds:,.0f} s"
                                                for count, seconds in sums)
                 + f" | {sum(s[0] for s in sums):,}, {sum(s[1] for s in sums):,.0f} s |")
    return lines


def kind_table(found, corners, cells):
    """Transients and CPU of every cell and corner by kind of run."""
    order = kinds_in(found)
    lines = ["| Cell | Corner | " + " | ".join(order) + " | Total |",
             "|---" * (len(order) + 3) + "|"]
    for corner_name in corners:
        for cell_name in cells:
            transients, cpu_s, _, by_kind = found[(corner_name, cell_name)]
            texts = []
            for kind in order:
                if kind not in by_kind:
                    texts.append("")
                    continue
                count, seconds = by_kind[kind]
                texts.append(f"{seconds:,.0f} s" if kind in (LEAKAGE, "session load")
                             else f"{count:,}, {seconds:,.0f} s")
            lines.append(f"| {short(cell_name)} | {corner_name} | " + " | ".join(texts)
                         + f" | {transients:,}, {cpu_s:,.0f} s |")
    return lines


def totals(found):
    transients = sum(entry[0] for entry in found.values())
    cpu_s = sum(entry[1] for entry in found.values())
    return transients, cpu_s


def commit_text():
    try:
        short_commit, changed = checkout.commit()
    except checkout.CheckoutError as error:
        raise CostError(str(error)) from None
    return f"working tree of {short_commit}" if changed else f"commit {short_commit}"


def report(found, corners, cells, command, wall_note):
    """The cost report as Markdown lines."""
    transients, cpu_s = totals(found)
    lines = [
        "# What the library costs",
        "",
        f"This file is written by `{command}` from the measurement files in `build/measure/`. "
        "Each cell's run records its transients and the CPU seconds of its ngspice processes "
        "by kind of run. Leakage decks are batch operating points outside the sessions, so "
        "their CPU is the cell's total less that of its sessions, and they have no "
        "transients.",
        "",
        "| Run | |",
        "|---|---|",
        f"| Date | {date.today().isoformat()} |",
        f"| Report written on | {commit_text()} |",
        f"| Cells | {len(cells)} at {len(corners)} corners |",
        f"| Transients | {transients:,} |",
        f"| ngspice CPU | {cpu_s:,.0f} s ({cpu_s / 3600:.1f} h) |",
    ]
    if wall_note:
        lines.append(f"| Wall time | {wall_note} |")
    lines += ["", "## By cell and corner", "",
              "Each entry gives transients and ngspice CPU.", ""]
    lines += cell_table(found, corners, cells)
    lines += ["", "## By kind of run", ""]
    lines += kind_table(found, corners, cells)
    return lines


def main(measure_root, corners, cells, out=None, command="python -m amber_gate cost",
         wall_note=None):
    try:
        found = collect(measure_root, corners, cells)
        lines = report(found, corners, cells, command, wall_note)
    except CostError as error:
        print(f"FAIL cost: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    if out:
        Path(out).write_text(text)
        print(f"wrote {out}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    transients, cpu_s = totals(found)
    print(f"cost: {len(found)} cell-corners, {transients:,} transients, {cpu_s:,.0f} s of "
          f"ngspice CPU", file=sys.stderr)
    return 0

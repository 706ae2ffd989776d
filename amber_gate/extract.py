# Cell extraction with Magic, and the checks an extracted netlist must pass

import math
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "extract" / "cell.tcl"

# SPICE number suffixes that Magic and the kit's netlist write
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$",
                    re.IGNORECASE)

# Digits to which W and L (um) are compared
SIZE_DIGITS = 6


class ExtractError(Exception):
    pass


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)     # (model, w_um, l_um, multiplier, nets)
    capacitors: list = field(default_factory=list)  # (name, net_a, net_b, farad)


def number(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ExtractError(f"{where}: {text!r} is not finite")
    return value


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text, cell, where):
    """The subcircuit of one cell in a netlist: ports, transistors and capacitors. A line of
    that subcircuit that the reader does not know fails."""
    found, current = None, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ExtractError(f"{where}: a subcircuit opens inside {current}")
            if len(words) < 2:
                raise ExtractError(f"{where}: a .subckt line has no name")
            current = words[1]
            if current == cell:
                if found is not None:
                    raise ExtractError(f"{where}: subcircuit {cell} is given twice")
                found = Netlist(cell, words[2:])
        elif head == ".ends":
            current = None
        elif current != cell:
            continue
        elif head.startswith("x"):
            found.devices.append(_device(words, f"{where}: {cell} {words[0]}"))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractError(f"{where}: {cell} capacitor line does not read: {line!r}")
            found.capacitors.append((words[0], words[1], words[2],
                                     number(words[3], f"{where}: {cell} {words[0]}")))
        else:
            raise ExtractError(f"{where}: {cell} holds a line the reader does not know: "
                               f"{line!r}")
    if current is not None:
        raise ExtractError(f"{where}: subcircuit {current} is not closed by .ends")
    if found is None:
        raise ExtractError(f"{where}: no subcircuit {cell}")
    return found


def _device(words, where):
    """(model, W um, L um, multiplier, nets) of a transistor instance line, with sizes read
    in um: the kit writes 640000u and Magic 0.64, both 0.64 um under the models' scale."""
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            raise ExtractError(f"{where}: a net follows the parameters")
        else:
            positional.append(word)
    if len(positional) != 5:
        raise ExtractError(f"{where}: expected four nets and a model, found "
                           f"{' '.join(positional)!r}")
    for key in ("w", "l"):
        if key not in parameters:
            raise ExtractError(f"{where}: has no {key}")
    w, l = number(parameters["w"], where), number(parameters["l"], where)
    multiplier = number(parameters.get("m", "1"), where)
    return (positional[4], round(w, SIZE_DIGITS), round(l, SIZE_DIGITS), multiplier,
            tuple(positional[:4]))


def device_counts(netlist):
    """Transistors counted per model, W and L, with their multipliers."""
    counts = Counter()
    for model, w, l, multiplier, _ in netlist.devices:
        counts[(model, w, l)] += multiplier
    return counts


def nets(netlist):
    return {net for *_, device_nets in netlist.devices for net in device_nets}


def check(extracted, plain):
    """Problems of an extracted netlist against the kit's plain subcircuit, one line each,
    each naming the cell."""
    cell = plain.name
    problems = []
    if extracted.name != plain.name:
        problems.append(f"{cell}: extracted subcircuit is named {extracted.name}")
    if extracted.ports != plain.ports:
        problems.append(f"{cell}: ports {' '.join(extracted.ports)} differ from the kit's "
                        f"{' '.join(plain.ports)}")
    ours, kits = device_counts(extracted), device_counts(plain)
    for key in sorted(set(ours) | set(kits)):
        if ours.get(key, 0) != kits.get(key, 0):
            model, w, l = key
            problems.append(f"{cell}: {ours.get(key, 0):g} transistors {model} W={w:g} "
                            f"L={l:g}, the kit's subcircuit has {kits.get(key, 0):g}")
    missing = sorted(nets(plain) - nets(extracted))
    if missing:
        problems.append(f"{cell}: nets {', '.join(missing)} of the kit's subcircuit are not "
                        "in the extraction")
    for name, net_a, net_b, farad in extracted.capacitors:
        if not farad > 0:
            problems.append(f"{cell}: capacitor {name} is {farad:g} F, not positive")
        if net_a == net_b:
            problems.append(f"{cell}: capacitor {name} joins {net_a} to itself")
    return problems


def net_capacitance(netlist):
    """Total capacitance on each net (F): every capacitor that touches it, to any net."""
    found = Counter()
    for _, net_a, net_b, farad in netlist.capacitors:
        found[net_a] += farad
        found[net_b] += farad
    return dict(found)


# Magic

def magic():
    path = shutil.which("magic")
    if path is None:
        raise ExtractError("magic is not on PATH")
    return path


def magicrc():
    path = kit.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExtractError(f"kit file {path} is missing")
    return path


def run_magic(cell, out, script=SCRIPT):
    """Extract one cell from the kit's layout into out/CELL.spice; returns Magic's log."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell}.spice"
    target.unlink(missing_ok=True)
    layout = kit.layout_file(cell)
    if not Path(script).is_file():
        raise ExtractError(f"extraction script {script} is missing")
    commands = (f"set cell {cell}\nset mag {layout.parent}\nset out {out}\n"
                f"source {Path(script).resolve()}\nquit -noprompt\n")
    process = subprocess.run([magic(), "-dnull", "-noconsole", "-rcfile", str(magicrc())],
                             input=commands, capture_output=True, text=True, cwd=out,
                             timeout=300)
    log = process.stdout + process.stderr
    (out / f"{cell}.magic.log").write_text(log)
    if process.returncode != 0:
        raise ExtractError(f"{cell}: magic exited with status {process.returncode}; see "
                           f"{out / (cell + '.magic.log')}")
    if not target.is_file():
        raise ExtractError(f"{cell}: magic wrote no {target.name}; see "
                           f"{out / (cell + '.magic.log')}")
    target.write_text(canonical(target.read_text()))
    return log


def canonical(text):
    """Magic's netlist with its capacitors in a fixed order. Magic writes the same
    capacitors in another order on each run, which would change the netlist's digest and
    the order of ngspice's matrix, so they are sorted by their nets and value and numbered
    again; the transistor lines keep Magic's order, which does not vary."""
    lines = text.splitlines()
    capacitors = [line.split() for line in lines if line.startswith(("C", "c"))]
    for words in capacitors:
        if len(words) != 4:
            raise ExtractError(f"capacitor line does not read: {' '.join(words)!r}")
    ordered = sorted(capacitors, key=lambda words: (words[1], words[2],
                                                    number(words[3], words[0]), words[3]))
    renamed = iter(f"C{index} {a} {b} {value}" for index, (_, a, b, value)
                   in enumerate(ordered))
    return "\n".join(next(renamed) if line.startswith(("C", "c")) else line
                     for line in lines) + "\n"


def kit_subckt(cell):
    return parse(kit.cell_netlist().read_text(), cell, kit.cell_netlist())


def extract(cell, out=kit.EXTRACT_FOLDER, script=SCRIPT):
    """Extract one cell, check it against the kit's subcircuit, and return the netlist."""
    run_magic(cell, out, script)
    path = Path(out) / f"{cell}.spice"
    extracted = parse(path.read_text(), cell, path)
    problems = check(extracted, kit_subckt(cell))
    if problems:
        raise ExtractError("\n".join(problems))
    return extracted


def checked(cell, path=None):
    """An extracted netlist read and checked before a run uses it."""
    path = Path(path) if path is not None else kit.extracted_netlist(cell)
    if not path.is_file():
        raise ExtractError(f"{cell}: extracted netlist {path} is missing; run make extract")
    extracted = parse(path.read_text(), cell, path)
    problems = check(extracted, kit_subckt(cell))
    if problems:
        raise ExtractError("\n".join(problems))
    return extracted


def main(cells, out=kit.EXTRACT_FOLDER):
    """Extract and check every listed cell; returns the exit status."""
    failed = False
    for cell in cells:
        try:
            netlist = extract(cell, out)
        except (ExtractError, kit.KitError, subprocess.TimeoutExpired) as error:
            print(f"FAIL {error}", file=sys.stderr)
            failed = True
            continue
        total = sum(farad for *_, farad in netlist.capacitors)
        print(f"extract: {cell}: {len(netlist.devices)} transistors, "
              f"{len(netlist.capacitors)} capacitors, {total * 1e15:.3f} fF in all",
              file=sys.stderr)
    return 1 if failed else 0

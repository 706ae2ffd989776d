# Kit paths, corners and kit Liberty data

import dataclasses
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    kit_lib: str
    netlist: str = "plain"

    def folder(self):
        """Folder parts of the corner's runs and files: tt, or extracted/tt."""
        return (self.name,) if self.netlist == "plain" else (self.netlist, self.name)


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "tt_025C_1v80"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "ss_100C_1v60"),
    "ff": Corner("ff", "ff", 1.95, -40.0, "ff_n40C_1v95"),
}

LIBRARY = "sky130_fd_sc_hd"

# Netlist kinds: the kit's SPICE as it is, or the project's own extraction of the kit's layout
NETLISTS = ("plain", "extracted")
EXTRACT_FOLDER = Path(__file__).resolve().parent.parent / "build" / "extract"


def corner(name, netlist="plain"):
    try:
        found = CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})") from None
    if netlist not in NETLISTS:
        raise KitError(f"unknown netlist kind {netlist!r} (known: {', '.join(NETLISTS)})")
    return found if netlist == "plain" else dataclasses.replace(found, netlist=netlist)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set or empty")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if path.name != "sky130A":
        raise KitError(f"kit {path.name!r} is not supported (only sky130A)")
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def model_lib():
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


def cell_netlist():
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def extracted_netlist(cell):
    """The project's extraction of one cell, which make extract writes and checks."""
    path = EXTRACT_FOLDER / f"{cell}.spice"
    if not path.is_file():
        raise KitError(f"extracted netlist {path} is missing; run make extract")
    return path


def netlist_for(corner, cell):
    """The netlist file that a deck of this cell includes at this corner's netlist kind."""
    return cell_netlist() if corner.netlist == "plain" else extracted_netlist(cell)


def layout_file(cell):
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "mag" / f"{cell}.mag")


def kit_liberty(corner_name):
    lib = corner(corner_name).kit_lib
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{lib}.lib")


def lef_file():
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


# Subcircuit ports

@lru_cache(maxsize=None)
def _netlist_text():
    return cell_netlist().read_text()


def subckt_ports(cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", _netlist_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise KitError(f"subcircuit {cell} not found in {cell_netlist()}")
    return match.group(1).split()


def subckt_nets(cell):
    """Every net of the subcircuit's device lines, ports included, in order of appearance."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends",
                      _netlist_text(), re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise KitError(f"subcircuit {cell} not found in {cell_netlist()}")
    nets = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or not words[0][0].upper() == "X":
            continue
        for net in words[1:5]:
            if net not in nets:
                nets.append(net)
    return nets


# LEF area

def cell_area(cell):
    text = lef_file().read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"macro {cell} not found in {lef_file()}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1))
    if not size:
        raise KitError(f"macro {cell} has no SIZE in {lef_file()}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# Kit Liberty: header and selected cells

def _group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise KitError("unbalanced braces in kit Liberty")


@lru_cache(maxsize=None)
def _liberty_text(path):
    return Path(path).read_text()


def _header_end(path, text):
    first = re.search(r'^\s*cell\s*\(', text, re.MULTILINE)
    if not first:
        raise KitError(f"no cell group in {path}")
    return first.start()


def _cell_group(path, text, cell):
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE)
    if not match:
        raise KitError(f"cell {cell} not found in {path}")
    return text[match.start():_group_end(text, match.start())]


def kit_cell_text(corner_name, cell):
    """Header text of the kit Liberty and the text of one cell group, as read."""
    path = kit_liberty(corner_name)
    text = _liberty_text(str(path))
    return text[:_header_end(path, text)], _cell_group(path, text, cell)


@lru_cache(maxsize=None)
def kit_library(corner_name, cells=()):
    """Parse the kit Liberty header with only the given cells, to keep parsing fast."""
    path = kit_liberty(corner_name)
    text = _liberty_text(str(path))
    pieces = [text[:_header_end(path, text)]]
    pieces += [_cell_group(path, text, cell) for cell in cells]
    pieces.append("}\n")
    return parse_liberty("\n".join(pieces))


def _number(group, key):
    value = group[key]
    if value is None:
        raise KitError(f"kit Liberty has no {key}")
    return float(value)


def _unit(group, key):
    value = group[key]
    if value is None:
        raise KitError(f"kit Liberty has no {key}")
    return str(value).strip('"')


@dataclass(frozen=True)
class Header:
    time_unit: str
    capacitance_unit: str
    voltage_unit: str
    delay_rise: float
    delay_fall: float
    input_rise: float
    input_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    leakage_power_unit: str = "1nW"

    def leakage_watts(self):
        """Watts in one leakage_power_unit."""
        match = re.fullmatch(r"(1|10|100)([munpf]?)W", self.leakage_power_unit)
        if not match:
            raise KitError(f"leakage_power_unit {self.leakage_power_unit!r} is not a power "
                           "unit such as 1nW")
        scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
        return float(match.group(1)) * scale[match.group(2)]


def kit_header(corner_name="tt"):
    lib = kit_library(corner_name)
    cap = lib.get_attributes("capacitive_load_unit")
    if len(cap) != 1:
        raise KitError("kit Liberty has no single capacitive_load_unit")
    value, unit = cap[0]
    header = Header(
        time_unit=_unit(lib, "time_unit"),
        capacitance_unit=f"{float(value):g}{str(unit).strip(chr(34))}",
        voltage_unit=_unit(lib, "voltage_unit"),
        delay_rise=_number(lib, "output_threshold_pct_rise"),
        delay_fall=_number(lib, "output_threshold_pct_fall"),
        input_rise=_number(lib, "input_threshold_pct_rise"),
        input_fall=_number(lib, "input_threshold_pct_fall"),
        slew_lower_rise=_number(lib, "slew_lower_threshold_pct_rise"),
        slew_lower_fall=_number(lib, "slew_lower_threshold_pct_fall"),
        slew_upper_rise=_number(lib, "slew_upper_threshold_pct_rise"),
        slew_upper_fall=_number(lib, "slew_upper_threshold_pct_fall"),
        slew_derate=_number(lib, "slew_derate_from_library"),
        leakage_power_unit=_unit(lib, "leakage_power_unit"),
    )
    if header.time_unit != "1ns" or header.capacitance_unit != "1pf":
        raise KitError(f"unexpected kit units {header.time_unit}, {header.capacitance_unit}")
    return header


def _floats(values):
    text = ",".join(str(v) for v in (values if isinstance(values, list) else [values]))
    return [float(x) for x in text.replace('"', "").replace(",", " ").split()]


def _timing_groups(corner_name, cell, pin, related):
    lib = kit_library(corner_name, (cell,))
    groups = []
    for timing in lib.get_group("cell", cell).get_group("pin", pin).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related:
            groups.append(timing)
    return groups


def kit_delay_grid(cell, pin, related, corner_name="tt"):
    """Slew and load index of the kit's delay table for one arc, in ns and pF."""
    for timing in _timing_groups(corner_name, cell, pin, related):
        for table in ("cell_rise", "cell_fall"):
            for group in timing.get_groups(table):
                return _floats(group.get_attributes("index_1")[0]), \
                    _floats(group.get_attributes("index_2")[0])
    raise KitError(f"kit has no delay table {cell} {related} -> {pin}")


def kit_constraint_grid(cell, pin, related, timing_type, corner_name="tt"):
    """Related and constrained slew index of the kit's constraint table, in ns."""
    for timing in _timing_groups(corner_name, cell, pin, related):
        if str(timing["timing_type"]).strip('"') != timing_type:
            continue
        for table in ("rise_constraint", "fall_constraint"):
            for group in timing.get_groups(table):
                return _floats(group.get_attributes("index_1")[0]), \
                    _floats(group.get_attributes("index_2")[0])
    raise KitError(f"kit has no {timing_type} table {cell} {related} -> {pin}")


def kit_power_grid(cell, pin, corner_name="tt"):
    """Slew index of the kit's internal_power table of an input pin, in ns."""
    lib = kit_library(corner_name, (cell,))
    for group in lib.get_group("cell", cell).get_group("pin", pin).get_groups("internal_power"):
        for table in ("rise_power", "fall_power"):
            for found in group.get_groups(table):
                return _floats(found.get_attributes("index_1")[0])
    raise KitError(f"kit has no internal_power table on {cell}/{pin}")


def kit_max_capacitance(cell, pin, corner_name="tt"):
    lib = kit_library(corner_name, (cell,))
    value = lib.get_group("cell", cell).get_group("pin", pin)["max_capacitance"]
    if value is None:
        raise KitError(f"kit has no max_capacitance on {cell}/{pin}")
    return float(value)


def kit_arc_tables(cell, pin, related, timing_type, corner_name="tt"):
    """Every table of the kit's one timing group for an arc at a corner, as
    {table: (index_1, index_2, rows)} in ns and pF."""
    found = []
    for timing in _timing_groups(corner_name, cell, pin, related):
        kind = timing["timing_type"]
        kind = "combinational" if kind is None else str(kind).strip('"')
        if kind == timing_type:
            found.append(timing)
    if len(found) != 1:
        raise KitError(f"kit {corner_name} has {len(found)} {timing_type} timing groups for "
                       f"{cell} {related} -> {pin}, expected one")
    tables = {}
    for group in found[0].groups:
        index_1 = group.get_attributes("index_1")
        index_2 = group.get_attributes("index_2")
        values = group.get_attributes("values")
        if len(index_1) != 1 or len(index_2) != 1 or len(values) != 1:
            continue
        rows = values[0] if isinstance(values[0], list) else [values[0]]
        tables[group.group_name] = (_floats(index_1[0]), _floats(index_2[0]),
                                    [_floats(row) for row in rows])
    return tables

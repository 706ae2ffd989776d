# Liberty writer and merge

from itertools import zip_longest
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import cells, digest, kit, measure, power, pulse

LIBRARY = "amber_gate"
REPOSITORY = Path(__file__).resolve().parents[1]
SUPPLY_TOLERANCE = 1e-6
TEMPERATURE_TOLERANCE = 1e-6

TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "pulse": ("related_pin_transition",),
    "power": ("input_transition_time", "total_output_net_capacitance"),
}
PULSE_TYPE = "min_pulse_width"

PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)


class LibertyError(Exception):
    pass


# Number formatting

def number(value):
    """Six significant digits, so rounding moves no value by more than 5e-6 of itself."""
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def row_text(values):
    return EscapedString(", ".join(number(value) for value in values))


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _floats(strings):
    if not isinstance(strings, list):
        raise LibertyError(f"index {strings!r} is not a quoted list of numbers")
    text = ",".join(_text(item) for item in strings)
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"index {text!r} holds a value that is not a number") from None


# Measurement against the cell table

def _arc_key(arc):
    return (arc["pin"], arc["related_pin"], arc["timing_type"]) if isinstance(arc, dict) \
        else (arc.pin, arc.related_pin, arc.timing_type)


def _check_measurement(data, cell, corner):
    for key in ("vdd", "temp"):
        if not isinstance(data[key], (int, float)):
            raise LibertyError(f"measurement {key} {data[key]!r} is not a number")
    if data["cell"] not in (cell.name, cell.short):
        raise LibertyError(f"measurement is for cell {data['cell']}, not {cell.name}")
    if data["corner"] != corner.name:
        raise LibertyError(f"measurement is for corner {data['corner']}, not {corner.name}")
    if abs(data["vdd"] - corner.vdd) > SUPPLY_TOLERANCE:
        raise LibertyError(f"measurement vdd {data['vdd']} V differs from corner "
                           f"{corner.name} vdd {corner.vdd} V")
    if abs(data["temp"] - corner.temp) > TEMPERATURE_TOLERANCE:
        raise LibertyError(f"measurement temp {data['temp']} C differs from corner "
                           f"{corner.name} temp {corner.temp} C")

    # Compare pins and directions
    expected = {pin: "input" for pin in cell.inputs} | {pin: "output" for pin in cell.outputs}
    found = {name: pin["direction"] for name, pin in data["pins"].items()}
    for name in sorted(set(found) - set(expected)):
        raise LibertyError(f"{cell.name}: measured pin {name} is not in the cell table")
    for name in sorted(set(expected) - set(found)):
        raise LibertyError(f"{cell.name}: pin {name} of the cell table was not measured")
    for name, direction in expected.items():
        if found[name] != direction:
            raise LibertyError(f"{cell.name}: pin {name} measured as {found[name]}, "
                               f"cell table has {direction}")

    # Compare arcs
    listed = {_arc_key(arc): arc for arc in cell.arcs}
    measured = {}
    for arc in data["arcs"]:
        key = _arc_key(arc)
        where = f"{cell.name}: arc {key[1]} -> {key[0]} {key[2]}"
        if key in measured:
            raise LibertyError(f"{where} appears twice in the measurement")
        if key not in listed:
            raise LibertyError(f"{where} is not an arc of the cell table")
        sense = arc.get("timing_sense")
        if sense is not None and sense != listed[key].timing_sense:
            raise LibertyError(f"{where}: timing_sense {sense} differs from the cell table's "
                               f"{listed[key].timing_sense}")
        measured[key] = arc
    withheld = {_arc_key(arc) for arc in data.get("withheld", [])}
    for key in sorted(withheld):
        if key in measured:
            raise LibertyError(f"{cell.name}: arc {key[1]} -> {key[0]} {key[2]} is both "
                               "measured and withheld")
        if key not in listed:
            raise LibertyError(f"{cell.name}: withheld arc {key[1]} -> {key[0]} {key[2]} is "
                               "not an arc of the cell table")
    for key in listed:
        if key not in measured and key not in withheld:
            raise LibertyError(f"{cell.name}: arc {key[1]} -> {key[0]} {key[2]} of the cell "
                               "table is missing from the measurement")
    _check_power(data, cell)
    return measured


def _check_power(data, cell):
    """Leakage of every state, energy of every input that has a still state, and the pulse
    widths of every clock and enable pin, as the cell table asks."""
    expected = [when for _, _, when in power.leakage_states(cell)]
    found = [state["when"] for state in data["leakage"]["states"]]
    if found != expected:
        missing = [when for when in expected if when not in found]
        raise LibertyError(f"{cell.name}: leakage states {', '.join(found)} differ from the "
                           f"cell's {', '.join(expected)}"
                           + (f"; missing {', '.join(missing)}" if missing else ""))
    for pin in cell.inputs:
        wanted = [when for _, _, when in power.input_cases(cell, pin)]
        found = [entry["when"] for entry in data["pins"][pin].get("power", [])]
        if found != wanted:
            if not wanted:
                raise LibertyError(f"{cell.name}: input {pin} has an energy, yet moves an "
                                   "output in every state")
            missing = [when for when in wanted if when not in found]
            raise LibertyError(f"{cell.name}: input {pin} has energies when "
                               f"{', '.join(found) or 'nothing'}, expected "
                               f"{', '.join(wanted)}"
                               + (f"; missing {', '.join(missing)}" if missing else ""))
    pins = [entry["pin"] for entry in data["pulses"]]
    if pins != pulse.pulse_pins(cell):
        raise LibertyError(f"{cell.name}: pulse widths on {pins or 'no pin'}, expected "
                           f"{pulse.pulse_pins(cell) or 'none'}")


# Cell group

def _kind(table_name):
    return "delay" if table_name in measure.DELAY_TABLES else "constraint"


def _template_name(kind, rows, columns=None):
    return f"{kind}_{rows}" if columns is None else f"{kind}_{rows}x{columns}"


def _lookup(name, kind, index_1, index_2, values):
    """A table group over one or two indices."""
    if index_2 is None:
        group = Group(name, [_template_name(kind, len(index_1))])
        group.attributes = [Attribute("index_1", [row_text(index_1)]),
                            Attribute("values", [row_text(values)])]
        return group
    group = Group(name, [_template_name(kind, len(index_1), len(index_2))])
    group.attributes = [
        Attribute("index_1", [row_text(index_1)]),
        Attribute("index_2", [row_text(index_2)]),
        Attribute("values", [row_text(row) for row in values]),
    ]
    return group


def _table(name, arc):
    return _lookup(name, _kind(name), arc["index_1"], arc["index_2"], arc["tables"][name])


def _pulse_timing(entry):
    group = Group("timing", [])
    group.attributes = [Attribute("related_pin", EscapedString(entry["pin"])),
                        Attribute("related_output_pin", EscapedString(entry["related_output"])),
                        Attribute("timing_type", PULSE_TYPE)]
    group.groups = [_lookup(name, "pulse", entry["index_1"], None, entry["tables"][name])
                    for name in measure.PULSE_TABLES]
    return group


def _input_power(entry):
    group = Group("internal_power", [])
    group.attributes = [Attribute("when", EscapedString(entry["when"]))]
    group.groups = [_lookup(name, "power", entry["index_1"], None, entry[name])
                    for name in measure.POWER_TABLES]
    return group


def _arc_power(arc):
    group = Group("internal_power", [])
    group.attributes = [Attribute("related_pin", EscapedString(arc["related_pin"]))]
    group.groups = [_lookup(name, "power", arc["index_1"], arc["index_2"], arc["power"][name])
                    for name in measure.POWER_TABLES]
    return group


def _leakage_groups(data):
    groups = []
    for state in data["leakage"]["states"]:
        group = Group("leakage_power", [])
        group.attributes = [Attribute("value", number(state["value"])),
                            Attribute("when", EscapedString(state["when"]))]
        groups.append(group)
    return groups


def _timing(listed, arc):
    group = Group("timing", [])
    group.attributes.append(Attribute("related_pin", EscapedString(listed.related_pin)))
    group.attributes.append(Attribute("timing_type", listed.timing_type))
    if listed.timing_sense:
        group.attributes.append(Attribute("timing_sense", listed.timing_sense))
    names = measure.DELAY_TABLES if listed.kind == "delay" else measure.CONSTRAINT_TABLES
    group.groups = [_table(name, arc) for name in names]
    return group


def _largest_slew(measured):
    slews = []
    for arc in measured.values():
        slews += arc["index_1"]
        if arc["timing_type"] in measure.CONSTRAINT_TYPES:
            slews += arc["index_2"]
    return max(slews)


def _pg_pin(name, pg_type, bias):
    group = Group("pg_pin", [EscapedString(name)])
    group.attributes.append(Attribute("pg_type", pg_type))
    if bias:
        group.attributes.append(Attribute("related_bias_pin", EscapedString(bias)))
    group.attributes.append(Attribute("voltage_name", EscapedString(name)))
    return group


def _input_pin(name, cell, data, timings, max_transition):
    pin = data["pins"][name]
    energies = [_input_power(entry) for entry in pin.get("power", [])]
    timings = timings + [_pulse_timing(entry) for entry in data["pulses"]
                         if entry["pin"] == name]
    return _pin_group(name, cell, pin, energies + timings, max_transition)


def _pin_group(name, cell, pin, groups, max_transition):
    # Average the written digits, so the file's own figures give its capacitance
    rise, fall = float(number(pin["rise_capacitance"])), float(number(pin["fall_capacitance"]))
    group = Group("pin", [EscapedString(name)])
    group.attributes = [
        Attribute("direction", "input"),
        Attribute("capacitance", number((rise + fall) / 2)),
        Attribute("rise_capacitance", number(rise)),
        Attribute("fall_capacitance", number(fall)),
    ]
    if name in cell.clocks:
        group.attributes.append(Attribute("clock", "true"))
    if cell.clock_gate and name in cell.clock_gate["pins"]:
        group.attributes.append(Attribute(cell.clock_gate["pins"][name], "true"))
    group.attributes += [
        Attribute("max_transition", number(max_transition)),
        Attribute("related_power_pin", EscapedString("VPWR")),
        Attribute("related_ground_pin", EscapedString("VGND")),
    ]
    group.groups = groups
    return group


def _output_pin(name, cell, data, timings, max_transition, energies=()):
    group = Group("pin", [EscapedString(name)])
    group.attributes = [Attribute("direction", "output")]
    if cell.clock_gate:
        group.attributes += [
            Attribute("state_function", EscapedString(cell.clock_gate["state_function"])),
            Attribute(cell.clock_gate["pins"][name], "true"),
        ]
    else:
        group.attributes.append(Attribute("function", EscapedString(cell.functions[name])))
    group.attributes += [
        Attribute("max_capacitance", number(data["pins"][name]["max_capacitance"])),
        Attribute("max_transition", number(max_transition)),
        Attribute("related_power_pin", EscapedString("VPWR")),
        Attribute("related_ground_pin", EscapedString("VGND")),
    ]
    group.groups = list(energies) + timings
    return group


def _ff_group(variables, clocked_on, next_state):
    group = Group("ff", [EscapedString(v) for v in variables])
    group.attributes = [
        Attribute("clocked_on", EscapedString(clocked_on)),
        Attribute("next_state", EscapedString(next_state)),
    ]
    return group


def _test_cell(cell):
    group = Group("test_cell", [])
    group.groups = [_ff_group(cell.ff["variables"], cell.ff["clocked_on"],
                              cell.test_cell["next_state"])]
    signal_types = cell.test_cell["signal_types"]
    for name in cell.inputs + cell.outputs:
        pin = Group("pin", [EscapedString(name)])
        pin.attributes.append(Attribute("direction",
                                        "input" if name in cell.inputs else "output"))
        if name in cell.outputs:
            pin.attributes.append(Attribute("function", EscapedString(cell.functions[name])))
        if name in signal_types:
            pin.attributes.append(Attribute("signal_type", signal_types[name]))
        group.groups.append(pin)
    return group


def _clock_gate_groups(cell):
    """Internal state pin and statetable of a clock gate."""
    state = cell.clock_gate["state"]
    pin = Group("pin", [EscapedString(state)])
    pin.attributes = [Attribute("direction", "internal"),
                      Attribute("internal_node", EscapedString(state))]
    inputs, rows = cell.clock_gate["statetable"]
    table = Group("statetable", [EscapedString(inputs), EscapedString(state)])
    table.attributes = [Attribute("table", EscapedString(", ".join(rows)))]
    return [table, pin]


def _cell_group(data, cell, measured):
    group = Group("cell", [EscapedString(cell.name)])
    group.attributes.append(Attribute("area", f"{kit.cell_area(cell.name):.10g}"))
    group.attributes.append(Attribute("cell_leakage_power", number(data["leakage"]["cell"])))
    if cell.clock_gate:
        group.attributes.append(Attribute("clock_gating_integrated_cell",
                                          EscapedString(cell.clock_gate["type"])))

    # Add leakage states, supply pins and latch state
    group.groups = _leakage_groups(data) + [_pg_pin(*pg) for pg in PG_PINS]
    if cell.latch:
        latch = Group("latch", [EscapedString(v) for v in cell.latch["variables"]])
        latch.attributes = [
            Attribute("data_in", EscapedString(cell.latch["data_in"])),
            Attribute("enable", EscapedString(cell.latch["enable"])),
        ]
        group.groups.append(latch)
    if cell.ff:
        group.groups.append(_ff_group(cell.ff["variables"], cell.ff["clocked_on"],
                                      cell.ff["next_state"]))

    if cell.clock_gate:
        group.groups += _clock_gate_groups(cell)

    # Add the non-scan view of a scan flop
    if cell.test_cell:
        group.groups.append(_test_cell(cell))

    # Add signal pins with their timing groups
    max_transition = _largest_slew(measured)
    for name in cell.inputs + cell.outputs:
        timings = [_timing(arc, measured[_arc_key(arc)]) for arc in cell.arcs
                   if arc.pin == name and _arc_key(arc) in measured]
        if name in cell.inputs:
            group.groups.append(_input_pin(name, cell, data, timings, max_transition))
        else:
            energies = [_arc_power(measured[_arc_key(arc)]) for arc in cell.arcs
                        if arc.pin == name and _arc_key(arc) in measured and arc.kind == "delay"]
            group.groups.append(_output_pin(name, cell, data, timings, max_transition, energies))
    return group


# Library header

def _tables(cell_groups, two_axes=True):
    """Yield (kind, name, index_1, index_2) of every timing and power table, in file order;
    index_2 is None for a table over one index. two_axes leaves out the others."""
    for cell_group in cell_groups:
        for pin in cell_group.get_groups("pin"):
            for group in pin.groups:
                if group.group_name not in ("timing", "internal_power"):
                    continue
                for table in group.groups:
                    name = table.group_name
                    if group.group_name == "internal_power":
                        kind = "power"
                    elif name in measure.DELAY_TABLES:
                        kind = "delay"
                    elif name in measure.CONSTRAINT_TABLES:
                        kind = "constraint"
                    else:
                        continue
                    index_2 = table.get_attribute("index_2")
                    if index_2 is None:
                        if two_axes:
                            continue
                        if kind == "constraint":
                            kind = "pulse"
                    yield kind, name, table.get_attribute("index_1"), index_2


def _templates(cell_groups):
    # Take each template's index from the first table of its shape; every table carries
    # its own index, which overrides the template's.
    templates = {}
    for kind, name, index_1, index_2 in _tables(cell_groups, two_axes=False):
        rows = len(_floats(index_1))
        columns = None if index_2 is None else len(_floats(index_2))
        key = _template_name(kind, rows, columns)
        if key in templates:
            continue
        variables = TEMPLATE_VARIABLES[kind][:1 if columns is None else 2]
        group = Group("power_lut_template" if kind == "power" else "lu_table_template", [key])
        group.attributes = [Attribute(f"variable_{number}", variable)
                            for number, variable in enumerate(variables, 1)]
        group.attributes.append(Attribute("index_1", [EscapedString(item.value)
                                                      for item in index_1]))
        if columns is not None:
            group.attributes.append(Attribute("index_2", [EscapedString(item.value)
                                                          for item in index_2]))
        templates[key] = group
    return list(templates.values())


def _default_max_transition(cell_groups):
    slews = []
    for kind, name, index_1, index_2 in _tables(cell_groups):
        if kind == "power":
            continue
        slews += _floats(index_1)
        if kind == "constraint":
            slews += _floats(index_2)
    if not slews:
        raise LibertyError("library has no timing table to take default_max_transition from")
    return number(max(slews))


def _library(corner, cell_groups):
    header = kit.kit_header(corner.name)
    library = Group("library", [library_name(corner.name, netlist=corner.netlist)])
    library.attributes = [
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString(header.time_unit)),
        Attribute("voltage_unit", EscapedString(header.voltage_unit)),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("leakage_power_unit", EscapedString(header.leakage_power_unit)),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("capacitive_load_unit", ["1", "pf"]),
        Attribute("input_threshold_pct_rise", number(header.input_rise)),
        Attribute("input_threshold_pct_fall", number(header.input_fall)),
        Attribute("output_threshold_pct_rise", number(header.delay_rise)),
        Attribute("output_threshold_pct_fall", number(header.delay_fall)),
        Attribute("slew_lower_threshold_pct_rise", number(header.slew_lower_rise)),
        Attribute("slew_lower_threshold_pct_fall", number(header.slew_lower_fall)),
        Attribute("slew_upper_threshold_pct_rise", number(header.slew_upper_rise)),
        Attribute("slew_upper_threshold_pct_fall", number(header.slew_upper_fall)),
        Attribute("slew_derate_from_library", number(header.slew_derate)),
        Attribute("nom_process", "1"),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("default_operating_conditions", EscapedString(corner.kit_lib)),
        Attribute("voltage_map", ["VPWR", number(corner.vdd)]),
        Attribute("voltage_map", ["VGND", "0"]),
        Attribute("voltage_map", ["VPB", number(corner.vdd)]),
        Attribute("voltage_map", ["VNB", "0"]),
        Attribute("default_max_transition", _default_max_transition(cell_groups)),
    ]
    conditions = Group("operating_conditions", [EscapedString(corner.kit_lib)])
    conditions.attributes = [
        Attribute("process", "1"),
        Attribute("voltage", number(corner.vdd)),
        Attribute("temperature", number(corner.temp)),
    ]
    library.groups = [conditions] + _templates(cell_groups) + list(cell_groups)
    return library


# Per-cell file

def build_cell_library(data, cell, corner):
    measured = _check_measurement(data, cell, corner)
    return _library(corner, [_cell_group(data, cell, measured)])


def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(REPOSITORY))
    except ValueError:
        return str(path)


def _write(out_path, comment, library):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(f"/* {comment} */\n{library}\n")
    return out_path


def write_cell_file(measure_path, out_path):
    """Write a measurement file as Liberty, with the digest of what it was made from in the
    first comment."""
    data = measure.load(measure_path)
    comment = (f"Generated by amber_gate.liberty from {_shown(measure_path)}; "
               'remake with "make lib".')
    if "digest" in data:
        comment += "".join(f"\n   {line}" for line in digest.comment_lines(data["digest"]))
    return _write_record(data, measure_path, out_path, comment)


def library_name(corner_name, unreleased=False, netlist="plain"):
    """Library group name of a corner and netlist kind; a left-out cell's file gets its own,
    so a tool can read it beside the corner's merged library, and an extracted library
    beside the plain one."""
    kind = "" if netlist == "plain" else f"_{netlist}"
    if unreleased:
        return f"{LIBRARY}{kind}_{UNRELEASED}__{corner_name}"
    return f"{LIBRARY}{kind}__{corner_name}"


def kind_folder(base, netlist="plain"):
    """Folder of a netlist kind's files under a plain folder: the folder itself, or its
    extracted subfolder."""
    kit.corner("tt", netlist)
    return Path(base) if netlist == "plain" else Path(base, netlist)


def library_folder(root, netlist="plain"):
    """Folder of the committed per-cell files of a netlist kind: lib, or lib/extracted."""
    return kind_folder(Path(root, "lib"), netlist)


def written_file(root, corner_name, cell_name, netlist="plain"):
    """The committed per-cell file of a cell and netlist kind, released or not."""
    return committed_file(library_folder(root, netlist), corner_name, cell_name)


def in_unreleased(path):
    return Path(path).parent.parent.name == UNRELEASED


def _write_record(data, source, out_path, comment):
    try:
        cell = cells.cell(data["cell"])
        corner = kit.corner(data["corner"], data.get("netlist", "plain"))
    except (KeyError, kit.KitError) as error:
        raise LibertyError(f"{source}: {error.args[0]}") from None
    try:
        library = build_cell_library(data, cell, corner)
    except LibertyError as error:
        raise LibertyError(f"{source}: {error}") from None
    library.args = [library_name(corner.name, in_unreleased(out_path), corner.netlist)]
    return _write(out_path, comment, library)


def set_aside(path, aside, corner_name, netlist="plain"):
    """Move a per-cell file into the unreleased folder under the unreleased library name."""
    path, aside = Path(path), Path(aside)
    text = path.read_text()
    released = f"library ({library_name(corner_name, netlist=netlist)}) {{"
    if text.count(released) != 1:
        raise LibertyError(f"{path}: expected one line {released!r}")
    aside.parent.mkdir(parents=True, exist_ok=True)
    aside.write_text(text.replace(
        released, f"library ({library_name(corner_name, True, netlist)}) {{"))
    path.unlink()
    return aside


# Merge

def _read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file is missing") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: not readable as Liberty ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def read_library(path):
    """Parsed library group of a Liberty file; a missing or unreadable file fails."""
    return _read(path)


def text_of(value):
    """Attribute value as plain text, without its quotes."""
    return _text(value)


def _is_derived(item):
    if isinstance(item, Attribute):
        return item.name == "default_max_transition"
    return item.group_name in ("cell", "lu_table_template", "power_lut_template")


def _header(library):
    """Header lines that every merged file must share, in file order."""
    lines = [f"library ({', '.join(str(arg) for arg in library.args)})"]
    lines += [str(define) for define in library.defines]
    lines += [str(item) for item in library.attributes if not _is_derived(item)]
    for group in library.groups:
        if not _is_derived(group):
            lines += str(group).splitlines()
    return lines


def _check_derived(library):
    # Check the per-cell entries of the header against the file's own cells, because merge
    # rebuilds them from all cells and would otherwise hide an edited file.
    cell_groups = library.get_groups("cell")
    if not cell_groups:
        raise LibertyError("file holds no cell")
    templates = [str(group) for group in library.groups
                 if group.group_name in ("lu_table_template", "power_lut_template")]
    if templates != [str(group) for group in _templates(cell_groups)]:
        raise LibertyError("table template groups do not match the file's tables")
    largest = library.get_attributes("default_max_transition")
    if [number(value) for value in largest] != [_default_max_transition(cell_groups)]:
        raise LibertyError(f"default_max_transition {largest} is not the largest "
                           "slew index of the file's tables")


def merge(paths, out_path):
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError("merge needs at least one Liberty file")
    libraries = [_read(path) for path in paths]

    # Compare headers with the first file
    first = _header(libraries[0])
    for path, library in zip(paths, libraries):
        try:
            _check_derived(library)
        except LibertyError as error:
            raise LibertyError(f"{path}: {error}") from None
        lines = _header(library)
        for ours, theirs in zip_longest(first, lines, fillvalue="nothing"):
            if ours != theirs:
                raise LibertyError(f"headers of {paths[0]} and {path} differ: "
                                   f"{ours.strip()!r} against {theirs.strip()!r}")

    # Collect cells, refusing duplicates
    owners = {}
    cell_groups = []
    for path, library in zip(paths, libraries):
        for group in library.get_groups("cell"):
            name = _text(group.args[0])
            if name in owners:
                raise LibertyError(f"cell {name} appears in both {owners[name]} and {path}")
            owners[name] = path
            cell_groups.append(group)

    # Rebuild the per-cell header entries for all cells
    base = libraries[0]
    merged = Group(base.group_name, list(base.args), defines=list(base.defines))
    for item in base.attributes:
        if item.name == "default_max_transition":
            item = Attribute(item.name, _default_max_transition(cell_groups))
        merged.attributes.append(item)
    merged.groups = [group for group in base.groups if not _is_derived(group)]
    merged.groups += _templates(cell_groups) + cell_groups

    comment = (f"Generated by amber_gate.liberty from {len(paths)} cell files; "
               'remake with "make merge".')
    return _write(out_path, comment, merged)


# Table reader

def _values(attribute, where):
    rows = []
    for item in attribute:
        text = _text(item)
        try:
            rows.append([float(value) for value in text.replace(",", " ").split()])
        except ValueError:
            raise LibertyError(f"{where}: values hold {text!r}, which is not a number") from None
    return rows


def _row(table, where):
    """Values of a table over one index."""
    rows = _values(table.get_attributes("values")[0], where)
    if len(rows) != 1:
        raise LibertyError(f"{where}: {table.group_name} holds {len(rows)} rows, expected one")
    return rows[0]


def read_arcs(path):
    """Timing tables of every cell in a Liberty file: {cell: [arc dict as in the
    measurement files]}, each with pin, related_pin, timing_type, index_1, index_2, tables."""
    library = _read(path)
    found = {}
    for cell_group in library.get_groups("cell"):
        name = _text(cell_group.args[0])
        arcs = found.setdefault(name, [])
        for pin_group in cell_group.get_groups("pin"):
            pin = _text(pin_group.args[0])
            for timing in pin_group.get_groups("timing"):
                related = timing.get_attributes("related_pin")
                timing_type = timing.get_attributes("timing_type")
                if len(related) != 1 or len(timing_type) != 1:
                    raise LibertyError(f"{path}: {name} pin {pin} has a timing group without "
                                       f"one related_pin and one timing_type")
                if _text(timing_type[0]) == PULSE_TYPE:
                    continue
                arc = {"pin": pin, "related_pin": _text(related[0]),
                       "timing_type": _text(timing_type[0]), "tables": {}}
                where = f"{path}: {name} {arc['related_pin']} -> {pin} {arc['timing_type']}"
                for table in timing.groups:
                    index_1 = table.get_attributes("index_1")
                    index_2 = table.get_attributes("index_2")
                    values = table.get_attributes("values")
                    if len(index_1) != 1 or len(index_2) != 1 or len(values) != 1:
                        raise LibertyError(f"{where}: {table.group_name} lacks its index or "
                                           f"values")
                    axes = (_floats(index_1[0]), _floats(index_2[0]))
                    if "index_1" in arc and (arc["index_1"], arc["index_2"]) != axes:
                        raise LibertyError(f"{where}: tables of one arc use different grids")
                    arc["index_1"], arc["index_2"] = axes
                    rows = _values(values[0], where)
                    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1])
                                                       for row in rows):
                        raise LibertyError(f"{where}: {table.group_name} does not match its "
                                           f"index")
                    arc["tables"][table.group_name] = rows
                if not arc["tables"]:
                    raise LibertyError(f"{where}: timing group holds no table")
                arcs.append(arc)
    if not found:
        raise LibertyError(f"{path}: file holds no cell")
    return found


# Committed files

UNRELEASED = "unreleased"


def unreleased_folder(library, corner_name):
    """Folder of the per-cell files of a corner that are left out of the library."""
    return Path(library, UNRELEASED, corner_name)


def committed_file(library, corner_name, cell_name):
    """The committed per-cell file of a cell, in the library or in its unreleased folder."""
    found = [path for path in (Path(library, corner_name, f"{cell_name}.lib"),
                               unreleased_folder(library, corner_name) / f"{cell_name}.lib")
             if path.is_file()]
    if not found:
        raise LibertyError(f"{cell_name} at {corner_name} has no committed Liberty in "
                           f"{library}")
    if len(found) > 1:
        raise LibertyError(f"{cell_name} at {corner_name} is committed both released and "
                           f"left out: {found[0]} and {found[1]}")
    return found[0]


def committed_files(library, corner_name):
    """Released and unreleased per-cell files of a corner."""
    return sorted(Path(library, corner_name).glob("*.lib")) + \
        sorted(unreleased_folder(library, corner_name).glob("*.lib"))


# Restate a committed file through the writer

def _pin_number(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where}: needs one {name}, found {len(values)}")
    try:
        return float(_text(values[0]))
    except ValueError:
        raise LibertyError(f"{where}: {name} {values[0]!r} is not a number") from None


def measurement_of(path, corner_name, netlist="plain"):
    """Measurement record of the one cell in a per-cell Liberty file, with the tables,
    capacitances and loads that the file holds; an arc of the cell table that the file
    leaves out is recorded as withheld."""
    library = _read(path)
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise LibertyError(f"{path}: holds {len(groups)} cells, expected one")
    name = _text(groups[0].args[0])
    try:
        cell = cells.cell(name)
        corner = kit.corner(corner_name, netlist)
    except (KeyError, kit.KitError) as error:
        raise LibertyError(f"{path}: {error.args[0]}") from None

    # Read pins
    pins = {}
    for group in groups[0].get_groups("pin"):
        pin = _text(group.args[0])
        where = f"{path}: {name} pin {pin}"
        directions = [_text(value) for value in group.get_attributes("direction")]
        if directions == ["input"]:
            pins[pin] = {"direction": "input",
                         "rise_capacitance": _pin_number(group, "rise_capacitance", where),
                         "fall_capacitance": _pin_number(group, "fall_capacitance", where)}
        elif directions == ["output"]:
            pins[pin] = {"direction": "output",
                         "max_capacitance": _pin_number(group, "max_capacitance", where)}
        elif directions == ["internal"] and cell.clock_gate and \
                pin == cell.clock_gate["state"]:
            continue
        else:
            raise LibertyError(f"{where}: direction {directions} is not input or output, "
                               "or the internal state of a clock gate")

    # Read energies and pulse widths
    energies, pulses = {}, []
    for group in groups[0].get_groups("pin"):
        pin = _text(group.args[0])
        where = f"{path}: {name} pin {pin}"
        for found in group.get_groups("internal_power"):
            related = found.get_attributes("related_pin")
            tables = {table.group_name: table for table in found.groups}
            if sorted(tables) != sorted(measure.POWER_TABLES):
                raise LibertyError(f"{where}: internal_power holds {', '.join(tables)}")
            if not related:
                index_1 = _floats(tables["rise_power"].get_attributes("index_1")[0])
                when = [_text(value) for value in found.get_attributes("when")]
                if len(when) != 1:
                    raise LibertyError(f"{where}: input internal_power needs one when")
                pins[pin].setdefault("power", []).append({"when": when[0], "index_1": index_1, **{
                    key: _row(tables[key], where) for key in measure.POWER_TABLES}})
                continue
            energies[(pin, _text(related[0]))] = {
                key: _values(tables[key].get_attributes("values")[0], where)
                for key in measure.POWER_TABLES}
        for timing in group.get_groups("timing"):
            if [_text(value) for value in timing.get_attributes("timing_type")] != [PULSE_TYPE]:
                continue
            tables = {table.group_name: table for table in timing.groups}
            if sorted(tables) != sorted(measure.PULSE_TABLES):
                raise LibertyError(f"{where}: min_pulse_width holds {', '.join(tables)}")
            pulses.append({
                "pin": pin, "related_output": _text(timing.get_attributes(
                    "related_output_pin")[0]),
                "index_1": _floats(tables["rise_constraint"].get_attributes("index_1")[0]),
                "tables": {key: _row(tables[key], where) for key in measure.PULSE_TABLES}})

    # Read leakage
    states = []
    for group in groups[0].get_groups("leakage_power"):
        value = _pin_number(group, "value", f"{path}: {name} leakage_power")
        states.append({"when": _text(group.get_attributes("when")[0]), "value": value,
                       "check": value})
    leakage = {"gmin": None, "check_gmin": None, "states": states,
               "cell": _pin_number(groups[0], "cell_leakage_power", f"{path}: {name}")}

    # Read arcs and list the left-out ones as withheld
    arcs = []
    for arc in read_arcs(path)[name]:
        listed = [entry for entry in cell.arcs if _arc_key(entry) == _arc_key(arc)]
        if listed and listed[0].timing_sense:
            arc["timing_sense"] = listed[0].timing_sense
        if arc["timing_type"] in measure.DELAY_TYPES:
            arc["power"] = energies.get((arc["pin"], arc["related_pin"]))
        arcs.append(arc)
    found = {_arc_key(arc) for arc in arcs}
    withheld = [{"pin": arc.pin, "related_pin": arc.related_pin,
                 "timing_type": arc.timing_type, "error": f"not in {_shown(path)}"}
                for arc in cell.arcs if _arc_key(arc) not in found]
    data = {"format": measure.FORMAT, "cell": cell.name, "corner": corner.name,
            "netlist": corner.netlist, "vdd": corner.vdd, "temp": corner.temp,
            "method": f"restated from {_shown(path)}",
            "pins": pins, "arcs": arcs, "withheld": withheld, "leakage": leakage,
            "pulses": pulses}
    try:
        return measure.validate(data)
    except measure.MeasureError as error:
        raise LibertyError(f"{path}: {error}") from None


def restate(path, corner_name, out_path, netlist="plain"):
    """Write a committed per-cell file again through the writer and the cell table, without
    ngspice, so that a change to either shows in the written file."""
    return _write_record(measurement_of(path, corner_name, netlist), path, out_path,
                         f"Generated by amber_gate.liberty from the tables of {_shown(path)}; "
                         'remake with "make sample-liberty".')

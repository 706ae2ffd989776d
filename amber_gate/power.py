# Pin capacitance, leakage and internal energy

import itertools
import math
import statistics
from pathlib import Path

import numpy as np

from . import kit, logic, raw, spice
from .cells import SUPPLIES
from .log import check_tran_end
from .methods import (NS, PF, RAIL_MARGIN, SETTLE_NS, SETUP_SLEW_NS, Edge, MeasureFailure,
                      Stimulus, data_inputs, expect_level, measure_delay_run, node, pwl_pairs,
                      pwl_text, ramp, simulate, tail, write_state, CHOSEN)

# Input slew (ns) and output load (pF) of the capacitance runs
CAPACITANCE_SLEW_NS = 0.1
CAPACITANCE_LOAD_PF = 0.0005

# Leakage runs: gmin of the written figure, and the tenfold-and-more gmin of its check; the
# two must agree within GMIN_AGREEMENT, which no state meets while gmin current is in it
LEAKAGE_GMIN = 1e-18

# States per pair of leakage decks, and the output step of the transient that writes them
# (ns); a deck of 64 scan-flop instances ran for minutes in 2.4 GB, one of 8 in seconds
LEAKAGE_CHUNK = 8
WRITE_STEP_NS = 0.01
CHECK_GMIN_FACTOR = 100
GMIN_AGREEMENT = 0.05

# Supplies whose current is counted, with their level as a share of VDD
SUPPLY_SHARES = {"vpwr": 1.0, "vpb": 1.0}

PJ = 1e-12

POWER_TABLES = ("rise_power", "fall_power")


class PowerError(Exception):
    pass


def capacitance_stimulus(cell, corner, pin, side, direction):
    header = kit.kit_header()
    settle = SETTLE_NS[corner.name]
    width = ramp(CAPACITANCE_SLEW_NS, header)
    initial = {name: 0 for name in cell.inputs}
    initial.update(side)
    final = 1 if direction == "rise" else 0
    initial[pin] = 1 - final
    edge = Edge(pin, final, settle + width / 2, CAPACITANCE_SLEW_NS)
    return Stimulus(initial, [edge], edge, None, None, None, edge.at + width / 2 + settle)


def charge(plot, pin, start_ns):
    """Charge (C) delivered by the pin's source from start to the end of the run."""
    time = plot.scale
    current = plot.vector(f"i(vin_{node(pin)})")
    window = time >= start_ns * NS
    if np.count_nonzero(window) < 2:
        raise MeasureFailure(f"capacitance run on {pin} has no samples after the edge")
    return float(np.trapezoid(current[window], time[window]))


def measure_capacitance(session, cell, corner, pin, side, direction):
    """Charge over swing (pF) of one input edge in one side state."""
    header = kit.kit_header()
    stimulus = capacitance_stimulus(cell, corner, pin, side, direction)
    loads = {out: CAPACITANCE_LOAD_PF for out in cell.outputs}
    plot = simulate(session, cell, corner, stimulus, loads)
    start = stimulus.timed.at - ramp(CAPACITANCE_SLEW_NS, header) / 2
    value = abs(charge(plot, pin, start)) / corner.vdd / PF
    if not value > 0:
        raise MeasureFailure(f"capacitance of {pin} came out {value:.4g} pF")
    return value


# Cell states

def stored_levels(cell, levels):
    """Levels the stored bit can take with the inputs at levels: None for a cell that stores
    nothing or whose inputs set it (an open latch, a clock gate with its clock low)."""
    if cell.ff:
        return (0, 1)
    if cell.latch:
        enable, transparent = cell.latch_enable()
        return (None,) if levels[enable] == transparent else (0, 1)
    if cell.clock_gate:
        return (None,) if levels[cell.clock_gate["clock"]] == 0 else (0, 1)
    return (None,)


def state_after(cell, levels, stored, before=None):
    """Stored bit after the inputs move from before to levels (a clock edge captures)."""
    if cell.ff:
        clock = cell.ff["clocked_on"]
        if before is not None and before[clock] == 0 and levels[clock] == 1:
            return cell.next_state(levels, stored)
        return stored
    if cell.latch:
        enable, transparent = cell.latch_enable()
        return levels[cell.latch["data_in"]] if levels[enable] == transparent else stored
    if cell.clock_gate:
        return cell.gate_enabled(levels) if levels[cell.clock_gate["clock"]] == 0 else stored
    return None


def outputs_of(cell, levels, stored):
    """Output levels with the inputs at levels and the given stored bit."""
    if cell.clock_gate:
        return {pin: levels[cell.clock_gate["clock"]] & stored for pin in cell.outputs}
    if cell.ff or cell.latch:
        return {pin: stored for pin in cell.outputs}
    return {pin: logic.evaluate(cell.functions[pin], levels) for pin in cell.outputs}


def leakage_states(cell):
    """Every input state, with each level of the stored bit where the inputs leave it free,
    as (levels, stored, when) in a fixed order."""
    found = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        for stored in stored_levels(cell, levels):
            settled = state_after(cell, levels, stored)
            terms = [name if levels[name] else f"!{name}" for name in cell.inputs]
            if settled is not None:
                terms += [name if level else f"!{name}" for name, level in
                          outputs_of(cell, levels, settled).items()]
            found.append((levels, settled, "&".join(terms)))
    return found


def enabling(cell, levels, stored):
    """Data levels that make a clock gate's latch hold the given bit, fewest pins changed."""
    pins = data_inputs(cell)
    for count in range(len(pins) + 1):
        for changed in itertools.combinations(pins, count):
            trial = {**levels, **{pin: 1 - levels[pin] for pin in changed}}
            if cell.gate_enabled(trial) == stored:
                return trial
    raise MeasureFailure(f"no input levels of {cell.short} enable to {stored}")


def prepare(cell, corner, levels, stored):
    """Initial levels and edges that bring the cell to the input levels with the stored bit,
    and the time (ns) from which it holds them."""
    settle = SETTLE_NS[corner.name]
    if stored is None or stored_levels(cell, levels) == (None,):
        return dict(levels), [], settle

    if cell.latch:
        # Write the bit through the open latch, close it and move D
        enable, transparent = cell.latch_enable()
        data = cell.latch["data_in"]
        initial = {**levels, enable: transparent, data: stored}
        edges = [Edge(enable, 1 - transparent, settle, SETUP_SLEW_NS)]
        if levels[data] != stored:
            edges.append(Edge(data, levels[data], 2 * settle, SETUP_SLEW_NS))
        return initial, edges, 3 * settle

    if cell.ff:
        # Clock the bit in, then move the data pins with the clock at its final level
        clock = cell.ff["clocked_on"]
        data = {pin: levels[pin] for pin in data_inputs(cell)}
        write = write_state(cell, data, stored)
        initial = {**write, clock: 0}
        edges = [Edge(clock, 1, settle, SETUP_SLEW_NS)]
        moved_at = 2 * settle
        if levels[clock] == 0:
            edges.append(Edge(clock, 0, 2 * settle, SETUP_SLEW_NS))
            moved_at = 2.5 * settle
        edges += [Edge(pin, level, moved_at, SETUP_SLEW_NS) for pin, level in data.items()
                  if write[pin] != level]
        return initial, edges, moved_at + settle

    if cell.clock_gate:
        # Latch the enable with the clock low, raise the clock, then move the enable pins
        clock = cell.clock_gate["clock"]
        write = enabling(cell, {**levels, clock: 0}, stored)
        initial = {**write, clock: 0}
        edges = [Edge(clock, 1, settle, SETUP_SLEW_NS)]
        edges += [Edge(pin, levels[pin], 2 * settle, SETUP_SLEW_NS) for pin in data_inputs(cell)
                  if write[pin] != levels[pin]]
        return initial, edges, 3 * settle
    raise MeasureFailure(f"{cell.short} stores nothing, yet a stored bit was asked for")


# Leakage

def internal_nets(cell):
    """Nets of the cell's subcircuit that are not its ports."""
    ports = set(kit.subckt_ports(cell.name))
    return [net for net in kit.subckt_nets(cell.name) if net not in ports]


def _instance(cell, corner, number, levels, initial=None, edges=(), header=None):
    """Supplies, input sources and the cell of one state's instance."""
    vdd = corner.vdd
    lines = [f"Vvpwr_{number} vpwr_{number} 0 {vdd:g}", f"Vvpb_{number} vpb_{number} 0 {vdd:g}",
             f"Vvgnd_{number} vgnd_{number} 0 0", f"Vvnb_{number} vnb_{number} 0 0"]
    for pin in cell.inputs:
        if initial is None:
            lines.append(f"Vin_{number}_{node(pin)} {node(pin)}_{number} 0 "
                         f"{levels[pin] * vdd:g}")
        else:
            stimulus = Stimulus(initial, list(edges), None, None, None, None, 0.0)
            pairs = pwl_pairs(pin, stimulus, vdd, header)
            lines.append(f"Vin_{number}_{node(pin)} {node(pin)}_{number} 0 "
                         f"pwl({pwl_text(pairs)})")
    ports = [f"{port.lower() if port in SUPPLIES else node(port)}_{number}"
             for port in cell.ports()]
    lines.append(f"Xs{number} {' '.join(ports)} {cell.name}")
    return lines


def leakage_decks(cell, corner, states, settled=None, gmin=LEAKAGE_GMIN):
    """The transient deck that writes every state into its own instance, or, with the
    settled node voltages of each instance, the operating-point deck."""
    header = kit.kit_header()
    lines, saved, stop = [], [], 0.0
    for number, (levels, stored, _) in enumerate(states):
        if settled is None:
            initial, edges, ready = prepare(cell, corner, levels, stored)
            stop = max(stop, ready + SETTLE_NS[corner.name])
            lines += _instance(cell, corner, number, levels, initial, edges, header)
            saved += [f"v(xs{number}.{net})" for net in internal_nets(cell)]
            saved += [f"v({node(pin)}_{number})" for pin in cell.outputs]
        else:
            lines += _instance(cell, corner, number, levels)
            lines += [f".nodeset {name}={value:.9g}" for name, value in settled[number].items()]
    options = "* default options"
    if settled is None:
        control = (f"save {' '.join(saved)}\n"
                   f"tran {WRITE_STEP_NS * NS:.6g} {stop * NS:.6g}\n"
                   f"write tran.raw {' '.join(saved)}")
    else:
        currents = [f"i(v{supply}_{number})" for number in range(len(states))
                    for supply in SUPPLY_SHARES]
        outputs = [f"v({node(pin)}_{number})" for number in range(len(states))
                   for pin in cell.outputs]
        control = "\n".join(
            f"option gmin={gmin:.6g}\nop\nwrite {name}.raw {' '.join(currents + outputs)}"
            for name, gmin in (("leakage", gmin), ("check", gmin * CHECK_GMIN_FACTOR)))
    return spice.render("leakage_tb.spice", cell=cell.name, corner=corner.name,
                        models=kit.model_lib(), section=corner.section,
                        netlist=kit.netlist_for(corner, cell.name), temp=f"{corner.temp:g}",
                        options=options, instances="\n".join(lines), control=control), stop


def read_single(path, what):
    try:
        plots = raw.read_raw(path)
    except raw.RawError as error:
        raise PowerError(f"{what}: {error}") from None
    if len(plots) != 1:
        raise PowerError(f"{what}: {path} holds {len(plots)} plots, expected 1")
    return plots[0]


def run_deck(deck, folder, what):
    verdict, text = spice.run_batch(deck, folder)
    if not verdict.ok:
        raise PowerError(f"{what} failed: {verdict.reason}: {verdict.line}")
    return text


def supply_power(plot, number, vdd):
    """Power (W) that the supplies of one instance deliver."""
    total = 0.0
    for supply, share in SUPPLY_SHARES.items():
        values = plot.vector(f"i(v{supply}_{number})")
        if len(values) != 1:
            raise PowerError(f"operating point holds {len(values)} values of {supply}")
        total -= share * vdd * float(values[0])
    return total


def gmin_check(written, check, agreement=GMIN_AGREEMENT):
    """True when two leakage figures agree within the share of the smaller one."""
    values = (written, check)
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0
               for value in values):
        return False
    return abs(written - check) <= agreement * min(values)


def leakage(cell, corner, folder, gmin=LEAKAGE_GMIN, runner=map):
    """Leakage (nW) of every state, each from an operating point that starts from the state a
    transient wrote, at gmin and again at CHECK_GMIN_FACTOR times gmin. runner maps a function
    over the chunks of states, in order."""
    states = leakage_states(cell)
    chunks = [(number, states[number:number + LEAKAGE_CHUNK])
              for number in range(0, len(states), LEAKAGE_CHUNK)]

    def run(item):
        number, chunk = item
        return leakage_chunk(cell, corner, Path(folder) / f"states-{number}", chunk, gmin)

    results = [entry for found in runner(run, chunks) for entry in found]
    return leakage_record(results, states, gmin)


def leakage_chunk(cell, corner, folder, states, gmin=LEAKAGE_GMIN):
    """Supply power (nW) of some states at gmin and at the check's gmin, in two decks."""
    folder.mkdir(parents=True, exist_ok=True)

    # Write every state and keep its node voltages
    deck, stop = leakage_decks(cell, corner, states)
    named = ", ".join(when for _, _, when in states)
    run_deck(deck, folder, f"{cell.short} leakage transient of {named}")
    plot = read_single(folder / "tran.raw", f"{cell.short} leakage transient")
    check_tran_end(plot, float(f"{stop * NS:.6g}"))
    settled = []
    for number, (levels, stored, when) in enumerate(states):
        voltages = {}
        for net in internal_nets(cell):
            voltages[f"v(xs{number}.{net})"] = float(plot.vector(f"v(xs{number}.{net})")[-1])
        for pin, level in outputs_of(cell, levels, stored).items():
            name = f"v({node(pin)}_{number})"
            voltages[name] = float(plot.vector(name)[-1])
            if abs(voltages[name] / corner.vdd - level) > RAIL_MARGIN:
                raise PowerError(f"{cell.short} state {when}: {pin} was written to "
                                 f"{voltages[name] / corner.vdd:.2f} of VDD, expected {level}")
        settled.append(voltages)

    # Take each state's supply power at both gmin values
    deck, _ = leakage_decks(cell, corner, states, settled, gmin)
    run_deck(deck, folder, f"{cell.short} leakage operating point of {named}")
    figures = {}
    for name in ("leakage", "check"):
        found = read_single(folder / f"{name}.raw", f"{cell.short} {name} operating point")
        figures[name] = found
    results = []
    for number, (levels, stored, when) in enumerate(states):
        for pin, level in outputs_of(cell, levels, stored).items():
            for name, found in figures.items():
                share = float(found.vector(f"v({node(pin)}_{number})")[0]) / corner.vdd
                if abs(share - level) > RAIL_MARGIN:
                    raise PowerError(f"{cell.short} state {when}: the {name} operating point "
                                     f"left {pin} at {share:.2f} of VDD, expected {level}")
        unit = kit.kit_header().leakage_watts()
        written = supply_power(figures["leakage"], number, corner.vdd) / unit
        checked = supply_power(figures["check"], number, corner.vdd) / unit
        results.append({"when": when, "value": written, "check": checked})
    return results


def leakage_record(results, states, gmin=LEAKAGE_GMIN):
    """Leakage entry of a measurement file; fails on a state that is missing, not a positive
    number, or moved by the gmin check."""
    expected = [when for _, _, when in states]
    found = [entry["when"] for entry in results]
    if found != expected:
        missing = sorted(set(expected) - set(found))
        raise PowerError(f"leakage states {found} differ from the cell's {expected}"
                         + (f" (missing {', '.join(missing)})" if missing else ""))
    failed = []
    for entry in results:
        if not gmin_check(entry["value"], entry["check"]):
            failed.append(f"{entry['when']}: {entry['value']!r} nW at gmin {gmin:g} S against "
                          f"{entry['check']!r} nW at {gmin * CHECK_GMIN_FACTOR:g} S")
    if failed:
        raise PowerError("leakage moves with gmin, or is not a positive number: "
                         + "; ".join(failed))
    return {"gmin": gmin, "check_gmin": gmin * CHECK_GMIN_FACTOR,
            "cell": statistics.fmean(entry["value"] for entry in results), "states": results}


# Internal energy

def window_energy(plot, vdd, start_ns, end_ns, leakage_w):
    """Energy (pJ) the supplies deliver from start to end, less the cell's leakage (W) over
    the window. The power at the start of the window is no measure of leakage, because the
    settling current of the stimulus's earlier edges is still a microampere there."""
    time = plot.scale
    if not (time[0] <= start_ns * NS < end_ns * NS <= time[-1] * (1 + 1e-12)):
        raise MeasureFailure(f"energy window {start_ns:.4g} to {end_ns:.4g} ns lies outside "
                             f"the run")
    power = np.zeros_like(time)
    for supply, share in SUPPLY_SHARES.items():
        power -= share * vdd * plot.vector(f"i(v{supply})")
    if not np.all(np.isfinite(power)):
        raise MeasureFailure("supply current holds a value that is not a number")
    start, end = start_ns * NS, min(end_ns * NS, time[-1])
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(end, time, power)]))
    return float(np.trapezoid(values, times) - leakage_w * (end - start)) / PJ


def arc_energy(plot, corner, pin, start_ns, stop_ns, load, direction, leakage_w):
    """Internal energy (pJ) of one output edge: the supplies' energy over the run from the
    timed ramp, less the charge they put on a rising output's load times VDD.

    The load's share is taken from the output's own swing over the window rather than as the
    full C V^2, because a heavily loaded output is still a percent short of its rail when the
    run ends, and C V^2 would then take more than the window delivered."""
    energy = window_energy(plot, corner.vdd, start_ns, stop_ns, leakage_w)
    if direction == "rise":
        time = plot.scale
        value = plot.vector(f"v({node(pin)})")
        swing = float(np.interp(min(stop_ns * NS, time[-1]), time, value)
                      - np.interp(start_ns * NS, time, value))
        energy -= load * PF * corner.vdd * swing / PJ
    return energy


def delay_point(session, cell, corner, arc, direction, slew, load, leakage_w, method=CHOSEN,
                state=None):
    """Delay and output slew (ns) of one arc point, and its internal energy (pJ) beyond the
    cell's leakage (W)."""
    delay, transition, (stimulus, plot, start) = measure_delay_run(
        session, cell, corner, arc, direction, slew, load, method, state)
    return delay, transition, arc_energy(plot, corner, arc.pin, start, stimulus.stop, load,
                                         direction, leakage_w)


def input_cases(cell, pin):
    """Every assignment of the other inputs, with each free level of the stored bit, in which
    both edges of an input leave every output still, as (side levels, stored bit, when)."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        base = {**side, pin: 0}
        for stored in stored_levels(cell, base):
            before = state_after(cell, base, stored)
            risen = {**base, pin: 1}
            after_rise = state_after(cell, risen, before, base)
            after_fall = state_after(cell, base, after_rise, risen)
            outputs = [outputs_of(cell, levels, bit) for levels, bit in
                       ((base, before), (risen, after_rise), (base, after_fall))]
            if outputs[0] == outputs[1] == outputs[2] and before == after_fall:
                terms = [name if side[name] else f"!{name}" for name in others]
                if before is not None:
                    terms += [name if level else f"!{name}"
                              for name, level in outputs[0].items()]
                found.append((side, stored, "&".join(terms)))
    return found


def input_stimulus(cell, corner, pin, side, stored, slew):
    """The cell set to the side levels and stored bit, then a rising and a falling edge on the
    pin, each followed by a settling tail; returns the stimulus and the two windows (ns)."""
    header = kit.kit_header()
    settle = SETTLE_NS[corner.name]
    width = ramp(slew, header)
    levels = {name: 0 for name in cell.inputs}
    levels.update(side)
    levels[pin] = 0
    initial, edges, ready = prepare(cell, corner, levels, stored)
    rise = Edge(pin, 1, ready + width / 2, slew)
    fall = Edge(pin, 0, rise.at + width + settle + tail(corner, 0.0), slew)
    stop = fall.at + width / 2 + settle + tail(corner, 0.0)
    windows = {"rise": (rise.at - width / 2, fall.at - width / 2),
               "fall": (fall.at - width / 2, stop)}
    levels_before = outputs_of(cell, levels, state_after(cell, levels, stored))
    return Stimulus(initial, edges + [rise, fall], rise, None, None, None, stop,
                    notes={"outputs": levels_before, "ready": ready}), windows


def measure_input_energy(session, cell, corner, pin, side, stored, slew, leakage_w):
    """Rise and fall energy (pJ) of an input edge that leaves the outputs still, beyond the
    cell's leakage (W)."""
    stimulus, windows = input_stimulus(cell, corner, pin, side, stored, slew)
    plot = simulate(session, cell, corner, stimulus,
                    {out: CAPACITANCE_LOAD_PF for out in cell.outputs})
    # Check the output's level after each edge; a fast edge may kick it past the margin
    # for a moment through the gate-drain overlap without moving it
    for out, level in stimulus.notes["outputs"].items():
        for name, (_, end) in windows.items():
            expect_level(plot, out, end, level, corner.vdd,
                         f"after {pin} {name}s with {side}, stored {stored}")
    return {direction: window_energy(plot, corner.vdd, *windows[direction], leakage_w)
            for direction in ("rise", "fall")}


def largest(values):
    """Written energy over side states or cases: the largest."""
    values = list(values)
    if not values or not all(isinstance(value, float) and math.isfinite(value)
                             for value in values):
        raise MeasureFailure(f"energies {values} are not all finite numbers")
    return max(values)


def kit_input_grid(cell, pin):
    """Slew index of an input's energy table: the kit's own for that pin."""
    return kit.kit_power_grid(cell.name, pin)

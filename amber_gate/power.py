# Pin capacitance

import numpy as np

from . import kit
from .methods import (NS, PF, SETTLE_NS, Edge, MeasureFailure, Stimulus, node, ramp,
                      simulate)

# Input slew (ns) and output load (pF) of the capacitance runs
CAPACITANCE_SLEW_NS = 0.1
CAPACITANCE_LOAD_PF = 0.0005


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

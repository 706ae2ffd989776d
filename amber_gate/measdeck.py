# Batch-deck delay method

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, methods, spice
from . import log as spicelog
from .methods import NS, PF, RAIL_MARGIN, MeasureFailure, node

# Default step control and tolerances, so the testbench gets no option card
METHOD = methods.METHODS["meas-deck"]

MARKER = "@@amber-gate-plot@@"
NAMES = ("delay", "slew_lower", "slew_upper", "level_before", "level_end")

# Read the end level this long before the stop time (ns), so that the last time
# point never has to be hit exactly
END_GUARD_NS = 0.001

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# Delay and transition in ns, CPU time in s
@dataclass(frozen=True)
class Result:
    delay: float
    transition: float
    cpu_s: float


# Deck text

def volts(value):
    return f"{value:.6g}"


def seconds(value_ns):
    return f"{value_ns * NS:.9e}"


def sources(cell, pairs):
    return "\n".join(f"Vin_{node(pin)} {node(pin)} 0 pwl({methods.pwl_text(pairs[pin])})"
                     for pin in cell.inputs)


def control(cell, corner, stimulus, loads, header, stop, method=METHOD):
    """Control block for one delay point: load, transient and meas lines."""
    timed = stimulus.timed
    start = timed.at - methods.ramp(timed.slew, header) / 2
    output_edge = "rise" if stimulus.after == 1 else "fall"
    input_edge = "rise" if timed.level == 1 else "fall"
    input_share = header.input_rise if input_edge == "rise" else header.input_fall
    if output_edge == "rise":
        shares = (header.delay_rise, header.slew_lower_rise, header.slew_upper_rise)
    else:
        shares = (header.delay_fall, header.slew_lower_fall, header.slew_upper_fall)
    delay_share, lower_share, upper_share = (share / 100 for share in shares)

    alters = "\n".join(f"alter cload_{node(pin)} = {loads.get(pin, 0.0) * PF:.6e}"
                       for pin in cell.outputs)
    limit = f" 0 {seconds(method.max_step_ns)}" if method.max_step_ns else ""
    return spice.render(
        "meas_delay.spice", alters=alters, step=seconds(method.step_ns), stop=f"{stop:.12g}",
        max_step=limit, marker=MARKER,
        input=node(timed.pin), input_volts=volts(input_share / 100 * corner.vdd),
        input_edge=input_edge, output=node(stimulus.output),
        output_volts=volts(delay_share * corner.vdd), output_edge=output_edge,
        lower_volts=volts(lower_share * corner.vdd), upper_volts=volts(upper_share * corner.vdd),
        start=seconds(start), before=seconds(start),
        end=seconds(stimulus.stop - END_GUARD_NS))


# Log checks

def read_log(text, exit_status=0, names=NAMES):
    """Check a meas-deck log and return each meas value by name (s or V)."""
    verdict = spicelog.classify(text, exit_status)
    if not verdict.ok:
        detail = f": {verdict.line}" if verdict.line else ""
        raise MeasureFailure(f"ngspice log: {verdict.reason}{detail}")

    # A meas on a plot of another analysis still returns a value, so the plot is checked
    plots = [line.split()[1:] for line in text.splitlines()
             if line.strip().startswith(MARKER)]
    if len(plots) != 1 or len(plots[0]) != 1:
        raise MeasureFailure(f"ngspice log holds {len(plots)} plot marker lines, expected "
                             f"exactly one naming a plot")
    plot = plots[0][0]
    if not re.fullmatch(r"tran\d*", plot):
        raise MeasureFailure(f"meas lines ran on plot {plot}, not on a tran plot")

    found = {name: [] for name in names}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in found:
            found[match.group(1).lower()].append(match.group(2))
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise MeasureFailure(f"meas {name} is printed {len(texts)} times, expected once")
        try:
            value = float(texts[0])
        except ValueError:
            raise MeasureFailure(f"meas {name} is {texts[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureFailure(f"meas {name} is {texts[0]!r}, not a finite number")
        values[name] = value
    return values


def expect_level(value, level, vdd, what):
    share = value / vdd
    if not abs(share - level) <= RAIL_MARGIN:
        raise MeasureFailure(f"output is at {share:.3f} of VDD {what}, expected {level}")


# Delay point

def measure_delay(cell, corner, arc, direction, slew, load, folder, state=None, method=METHOD):
    """Delay and output slew (ns) of one arc in one side state from one batch deck with meas
    lines."""
    header = kit.kit_header()
    stimulus = methods.delay_stimulus(cell, corner, arc, direction, slew, load, state)
    pairs, stop = methods.run_pairs(stimulus, cell, corner.vdd, header, method)
    deck = methods.testbench(
        cell, corner, method, sources=sources(cell, pairs),
        control=control(cell, corner, stimulus, {arc.pin: load}, header, stop, method))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        verdict, text, cpu = spice.run_batch_timed(deck, folder)
    except spice.SpiceError as error:
        raise MeasureFailure(str(error)) from None
    values = read_log(text, verdict.exit_status)

    expect_level(values["level_before"], stimulus.before, corner.vdd, "before the timed edge")
    expect_level(values["level_end"], stimulus.after, corner.vdd, "at the end")

    delay = values["delay"] / NS
    transition = abs(values["slew_upper"] - values["slew_lower"]) / header.slew_derate / NS
    return Result(delay, transition, cpu)

# Analysis sweeps and nested-sweep splitting

import math
import re
from dataclasses import dataclass

import numpy as np

# ngspice stops a dc sweep once the value passes the stop value by more than this
DC_END_SLACK = np.finfo(float).eps * 1e3
DEFAULT_RELTOL = 1e-3

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?",
                    re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Restart tolerance of the inner sweep variable, as a share of the inner step
RESTART_SHARE = 1e-6


class SweepError(Exception):
    pass


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (1.8, 10m, 1meg, 5p)."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise SweepError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


@dataclass(frozen=True)
class Sweep:
    source: str
    start: float
    stop: float
    step: float

    def values(self):
        """Sweep values as ngspice makes them, by adding the step to the last value."""
        values = []
        value = self.start
        while math.copysign(1.0, self.step) * (value - self.stop) <= DC_END_SLACK:
            values.append(value)
            value += self.step
        return np.array(values)


def dc_sweeps(command):
    """The sweeps of a dc command, inner first."""
    words = command.split()
    if not words or words[0].lower() != "dc":
        raise SweepError(f"not a dc command: {command!r}")
    if len(words) not in (5, 9):
        raise SweepError(f"dc command needs one or two groups of source, start, stop and "
                         f"step: {command!r}")
    sweeps = []
    for first in range(1, len(words), 4):
        source = words[first]
        start, stop, step = (spice_number(word) for word in words[first + 1:first + 4])
        if step == 0 or not all(math.isfinite(value) for value in (start, stop, step)):
            raise SweepError(f"dc sweep of {source} needs a finite, non-zero step: "
                             f"{command!r}")
        if math.copysign(1.0, step) * (stop - start) < 0:
            raise SweepError(f"dc sweep of {source} steps away from its stop value: "
                             f"{command!r}")
        sweeps.append(Sweep(source, start, stop, step))
    return sweeps


def ac_frequencies(command, reltol=DEFAULT_RELTOL):
    """Frequencies of an ac command, stepped and ended as ngspice steps and ends them."""
    words = command.split()
    if len(words) != 5 or words[0].lower() != "ac":
        raise SweepError(f"ac command needs a type, a count, a start and a stop: {command!r}")
    kind = words[1].lower()
    if not words[2].isdigit():
        raise SweepError(f"ac point count is not a whole number: {command!r}")
    count = max(int(words[2]), 1)
    start, stop = spice_number(words[3]), spice_number(words[4])
    if not (0 < start <= stop and math.isfinite(stop)):
        raise SweepError(f"ac sweep needs 0 < start <= stop: {command!r}")

    # step and tolerance of the frequency loop
    if kind == "dec":
        delta = math.exp(math.log(10.0) / count)
        tolerance = delta * stop * reltol
    elif kind == "oct":
        delta = math.exp(math.log(2.0) / count)
        tolerance = delta * stop * reltol
    elif kind == "lin":
        delta = (stop - start) / (count - 1) if count - 1 > 1 else 0.0
        tolerance = delta * reltol
    else:
        raise SweepError(f"ac sweep type must be dec, oct or lin: {command!r}")

    # step the frequency as the simulator does
    frequencies = []
    frequency = start
    while frequency <= stop + tolerance:
        frequencies.append(frequency)
        if kind == "lin":
            if delta == 0:
                break
            frequency += delta
        else:
            frequency *= delta
    return np.array(frequencies)


def tran_stop(command):
    """Stop time of a tran command."""
    words = command.split()
    if len(words) < 3 or words[0].lower() != "tran":
        raise SweepError(f"tran command needs a step and a stop time: {command!r}")
    stop = spice_number(words[2])
    if not stop > 0:
        raise SweepError(f"tran stop time must be positive: {command!r}")
    return stop


def implied_points(command, reltol=DEFAULT_RELTOL):
    """Exact row count of a dc or ac analysis; a nested dc gives the product."""
    kind = command.split()[0].lower() if command.split() else ""
    if kind == "dc":
        return math.prod(len(sweep.values()) for sweep in dc_sweeps(command))
    if kind == "ac":
        return len(ac_frequencies(command, reltol))
    raise SweepError(f"no exact row count for {command!r}")


@dataclass(frozen=True)
class Curve:
    outer: float
    data: dict


def split_nested(plot, command):
    """Cut a nested dc plot into one curve per outer value."""
    sweeps = dc_sweeps(command)
    if len(sweeps) != 2:
        raise SweepError(f"{plot.path}: '{command}' is not a nested dc sweep")
    inner, outer = (sweep.values() for sweep in sweeps)
    size = len(inner)
    if plot.points != size * len(outer):
        raise SweepError(f"{plot.path}: plot '{plot.name}' has {plot.points} points, and "
                         f"'{command}' implies {len(outer)} curves of {size}")

    # check the inner variable restarts at every cut
    scale = np.asarray(plot.scale)
    if np.iscomplexobj(scale):
        raise SweepError(f"{plot.path}: scale of plot '{plot.name}' is complex")
    limit = RESTART_SHARE * abs(sweeps[0].step)
    curves = []
    for index, outer_value in enumerate(outer):
        part = slice(index * size, (index + 1) * size)
        worst = np.max(np.abs(scale[part] - inner))
        if not worst <= limit:
            raise SweepError(f"{plot.path}: curve {index} (from point {index * size}) does not "
                             f"follow the inner sweep of {sweeps[0].source}; it is off by "
                             f"{worst:.3g}")
        curves.append(Curve(float(outer_value),
                            {name: values[part].copy() for name, values in plot.data.items()}))
    return curves

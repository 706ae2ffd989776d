# Threshold crossings

import numpy as np
from scipy.optimize import brentq


class CrossingError(Exception):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise CrossingError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise CrossingError("waveform has fewer than two samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise CrossingError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise CrossingError("time is not strictly increasing")
    return time, value


def intervals(time, value, level, direction, after=None):
    """Indices i where the waveform passes level between samples i and i+1."""
    time, value = _check(time, value)
    if direction == "rise":
        hits = (value[:-1] < level) & (value[1:] >= level)
    elif direction == "fall":
        hits = (value[:-1] > level) & (value[1:] <= level)
    else:
        raise CrossingError(f"direction must be rise or fall, not {direction!r}")
    found = np.nonzero(hits)[0]
    if after is not None:
        found = found[time[found + 1] > after]
    return found


def _first(time, value, level, direction, after):
    found = intervals(time, value, level, direction, after)
    if len(found) == 0:
        where = "" if after is None else f" after {after:.6g}"
        raise CrossingError(f"waveform never crosses {level:.6g} ({direction}){where}")
    return int(found[0])


def _linear_at(time, value, level, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def linear(time, value, level, direction, after=None):
    time, value = _check(time, value)
    index = _first(time, value, level, direction, after)
    return float(_linear_at(time, value, level, index))


def cubic(time, value, level, direction, after=None):
    """Crossing on the cubic through the four samples around the crossing interval."""
    time, value = _check(time, value)
    if len(time) < 4:
        raise CrossingError("cubic crossing needs at least four samples")
    index = _first(time, value, level, direction, after)

    # Take the window i-1..i+2, shifted inward at either end
    start = min(max(index - 1, 0), len(time) - 4)
    window_time = time[start:start + 4]
    window_value = value[start:start + 4]

    # Fit on a local scale to keep the system well conditioned
    origin, span = window_time[0], window_time[-1] - window_time[0]
    scaled = (window_time - origin) / span
    coefficients = np.polyfit(scaled, window_value, 3)

    def offset(x):
        return np.polyval(coefficients, x) - level

    if value[index + 1] == level:
        return float(time[index + 1])
    left = (time[index] - origin) / span
    right = (time[index + 1] - origin) / span
    if offset(left) * offset(right) > 0:
        raise CrossingError(f"cubic fit lost the crossing near {time[index]:.6g}")
    return float(origin + span * brentq(offset, left, right, xtol=1e-15))


METHODS = {"linear": linear, "cubic": cubic}

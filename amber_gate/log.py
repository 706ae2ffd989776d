# ngspice log classifier

import math
import numbers
import re
from dataclasses import dataclass

import numpy as np

from . import sweep

# Each pattern must match a whole stripped line, so that a real error that merely
# mentions osdi or a parameter is not excused.
HARMLESS = tuple(re.compile(pattern) for pattern in (
    r'Error opening osdi lib "([^"\s]+\.osdi)": No such file or directory!',
    r'Error opening osdi lib "([^"\s]+\.osdi)": \1: [^"]+',
    r"Error: Library [^\s\"]+\.osdi couldn't be loaded!",
    r"Warning: OSDI libs have not been loaded successfully[.!]?",
    r"unrecognized parameter \([^()\s]+\) - ignored",
    r"Warning: \S+: IKR too small - model effect disabled!",
    r"Warning: Eta0 = [-+0-9.eE]+ is negative\.",
    r"Note: No compatibility mode selected!",
))

# The first line that matches any of these fails the log; the error rule comes last
# so that a more specific reason is named first.
FAILURES = tuple((reason, re.compile(pattern)) for reason, pattern in (
    ("simulation interrupted", r"Simulation interrupted due to error!"),
    ("no simulations run", r"no simulations run"),
    ("timestep too small", r"(?i:timestep too small)"),
    ("simulation aborted", r"simulation\(s\) aborted|simulation aborted"),
    ("failed measurement", r"^\s*\.?meas(?:ure)?\b.*\bfailed!"),
    ("failed measurement", r"^\s*measure\s+'[^']*'\s+failed"),
    ("failed measurement", r"^\s*Error: measure\b"),
    ("failed measurement", r"No \.measure possible"),
    ("failed measurement", r"Incomplete measurement statement"),
    ("vector not available", r"is not available or has zero length"),
    ("ignored instance line", r"is not a valid \S+ instance line, ignored"),
    ("no model", r"could not find a valid modelname"),
    ("model check", r"^\s*Fatal\b"),

    # A progress line can run into an error without a line break (0.00000e+00Error:)
    ("error line", r"(?i:(?<![a-z])error\b)"),
))


class LogError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    ok: bool
    reason: str
    line: str | None
    exit_status: int | None


def is_harmless(line):
    text = line.strip()
    return any(pattern.fullmatch(text) for pattern in HARMLESS)


def classify(text, exit_status=None):
    if not text or not text.strip():
        return Verdict(False, "empty log", None, exit_status)

    # scan lines in order, the first failing line decides
    for line in text.splitlines():
        if is_harmless(line):
            continue
        for reason, pattern in FAILURES:
            if pattern.search(line):
                return Verdict(False, reason, line.strip(), exit_status)

    if exit_status is not None and exit_status != 0:
        return Verdict(False, f"exit status {exit_status}", None, exit_status)
    return Verdict(True, "clean log", None, exit_status)


def check_points(plot, expected, where=""):
    if plot.points != expected:
        prefix = f"{where}: " if where else ""
        raise LogError(f"{prefix}{plot.path}: plot '{plot.name}' has {plot.points} points, "
                       f"expected {expected}")


def check_tran_end(plot, stop, rel=1e-9):
    where = f"{plot.path}: plot '{plot.name}'"
    if not (isinstance(stop, numbers.Real) and math.isfinite(stop) and stop > 0):
        raise LogError(f"{where}: stop time must be a positive number, got {stop!r}")
    if not (isinstance(rel, numbers.Real) and math.isfinite(rel) and rel >= 0):
        raise LogError(f"{where}: relative tolerance must be a number >= 0, got {rel!r}")
    if plot.points < 2:
        raise LogError(f"{where}: transient has {plot.points} points, needs at least 2")
    name, kind = plot.variables[0]
    if kind != "time":
        raise LogError(f"{where}: scale '{name}' is of type '{kind}', not time")
    scale = plot.scale
    if np.iscomplexobj(scale):
        raise LogError(f"{where}: time scale holds complex values")
    end = float(scale[-1])
    if not (math.isfinite(end) and abs(end - stop) <= rel * stop):
        raise LogError(f"{where}: transient ends at {end:.9g} s, expected {stop:.9g} s "
                       f"(relative tolerance {rel:g})")


def check_rows(plot, command, reltol=1e-3):
    """Check a plot's rows against its analysis: dc and ac exactly, tran by its end time."""
    if not command or not command.split():
        raise LogError(f"{plot.path}: no analysis command to check the rows against")
    try:
        if command.split()[0].lower() == "tran":
            check_tran_end(plot, sweep.tran_stop(command))
        else:
            check_points(plot, sweep.implied_points(command, reltol), where=command)
    except sweep.SweepError as error:
        raise LogError(f"{plot.path}: {error}") from None

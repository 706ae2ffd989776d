# Raw-file reader

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KNOWN_FLAGS = frozenset({"real", "complex", "padded", "unpadded"})
DISPLAY_ATTRIBUTES = frozenset({"min", "max", "color", "grid", "plot"})
SINGLE_FIELDS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
COUNT = re.compile(r"\d+")
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)", re.IGNORECASE)


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: frozenset
    variables: list
    points: int
    data: dict
    path: str
    commands: list = field(default_factory=list)
    options: list = field(default_factory=list)

    def vector(self, name):
        wanted = name.lower()
        for key, values in self.data.items():
            if key.lower() == wanted:
                return values
        available = ", ".join(key for key, _ in self.variables)
        raise RawError(f"{self.path}: plot '{self.name}' has no vector '{name}'; "
                       f"available: {available}")

    @property
    def scale(self):
        return self.data[self.variables[0][0]]


class _Reader:

    def __init__(self, path, content):
        self.path = path
        self.content = content
        self.offset = 0

    def fail(self, message, offset=None):
        at = self.offset if offset is None else offset
        line = self.content.count(b"\n", 0, at) + 1
        raise RawError(f"{self.path}: line {line} (byte {at}): {message}")

    def next_line(self, what):
        end = self.content.find(b"\n", self.offset)
        if end < 0:
            if self.offset >= len(self.content):
                self.fail(f"file ends before {what}")
            self.fail(f"file ends inside {what} (last line has no newline)")
        raw = self.content[self.offset:end]
        start = self.offset
        self.offset = end + 1
        return raw.decode("utf-8", errors="replace").rstrip("\r"), start

    def read_all(self):
        if not self.content:
            raise RawError(f"{self.path}: empty file")
        plots = []
        while True:
            plots.append(self.read_plot(len(plots) + 1))
            if self.offset == len(self.content):
                return plots
            if not self.content.startswith(b"Title:", self.offset):
                extra = len(self.content) - self.offset
                raise RawError(f"{self.path}: {extra} trailing bytes after plot {len(plots)} "
                               f"('{plots[-1].name}'), which ends at byte {self.offset} "
                               f"by its 'No. Points'")

    def read_plot(self, number):
        where = f"plot {number}"
        fields = {}
        commands = []
        options = []
        variables = None

        # read header lines up to the variable list
        while variables is None:
            line, start = self.next_line(f"the header of {where}")
            if not fields and not line.startswith("Title:"):
                self.fail(f"{where} does not begin with 'Title:': {line[:60]!r}", start)
            key, colon, value = line.partition(":")
            value = value.strip()
            if not colon:
                self.fail(f"unparsed header line in {where}: {line[:60]!r}", start)
            if key in SINGLE_FIELDS:
                if key in fields:
                    self.fail(f"{where} repeats the field '{key}'", start)
                fields[key] = (value, start)
            elif key == "Command":
                commands.append(value)
            elif key == "Option":
                options.append(value)
            elif key == "Dimensions":
                self.fail(f"{where} has a 'Dimensions:' line; multi-dimensional plots "
                          f"are not supported", start)
            elif key == "Variables":
                if value:
                    self.fail(f"text after 'Variables:' in {where}: {value[:60]!r}", start)
                variables = []
            else:
                self.fail(f"unknown header field '{key}' in {where}", start)

        for key in SINGLE_FIELDS:
            if key not in fields:
                self.fail(f"{where} has no '{key}:' field")
        name = fields["Plotname"][0]
        where = f"plot {number} ('{name}')"

        # check counts and flags
        counts = {}
        for key in ("No. Variables", "No. Points"):
            value, start = fields[key]
            if not COUNT.fullmatch(value):
                self.fail(f"'{key}' of {where} is not a count: {value!r}", start)
            counts[key] = int(value)
        if counts["No. Variables"] < 1:
            self.fail(f"'No. Variables' of {where} is 0", fields["No. Variables"][1])
        flags_text, flags_start = fields["Flags"]
        flags = frozenset(flags_text.split())
        for flag in sorted(flags - KNOWN_FLAGS):
            self.fail(f"unknown flag '{flag}' in the 'Flags' field of {where}", flags_start)
        if "unpadded" in flags:
            self.fail(f"flag 'unpadded' in {where} is not supported", flags_start)
        if len(flags & {"real", "complex"}) != 1:
            self.fail(f"'Flags' of {where} must hold exactly one of real and complex: "
                      f"{flags_text!r}", flags_start)
        complex_data = "complex" in flags

        # read the variable list
        seen = set()
        while True:
            line, start = self.next_line(f"the variable list of {where}")
            if line in ("Binary:", "Values:"):
                block = line
                break
            words = line.split()
            position = len(variables)
            if len(words) < 3:
                self.fail(f"variable {position} of {where} needs index, name and type: "
                          f"{line[:60]!r}", start)
            if words[0] != str(position):
                self.fail(f"variable {position} of {where} has index {words[0]!r}", start)
            for attribute in words[3:]:
                key = attribute.partition("=")[0]
                if key == "dims":
                    self.fail(f"variable {words[1]!r} of {where} has its own dims; "
                              f"padded vectors are not supported", start)
                if key not in DISPLAY_ATTRIBUTES:
                    self.fail(f"variable {words[1]!r} of {where} has an unknown attribute "
                              f"{attribute!r}", start)
            if words[1].lower() in seen:
                self.fail(f"duplicate variable name {words[1]!r} in {where}", start)
            seen.add(words[1].lower())
            variables.append((words[1], words[2]))
        if len(variables) != counts["No. Variables"]:
            self.fail(f"{where} lists {len(variables)} variables but 'No. Variables' "
                      f"is {counts['No. Variables']}", start)

        # read the data block
        points = counts["No. Points"]
        if block == "Binary:":
            columns = self.read_binary(where, points, len(variables), complex_data)
        else:
            columns = self.read_ascii(where, points, len(variables), complex_data)
        data = {variable: columns[:, index].copy()
                for index, (variable, _) in enumerate(variables)}
        return Plot(title=fields["Title"][0], date=fields["Date"][0], name=name,
                    flags=flags, variables=variables, points=points, data=data,
                    path=str(self.path), commands=commands, options=options)

    def read_binary(self, where, points, count, complex_data):
        width = 16 if complex_data else 8
        size = points * count * width
        available = len(self.content) - self.offset
        if available < size:
            self.fail(f"binary block of {where} is truncated: {points} points x {count} "
                      f"variables need {size} bytes, the file holds {available} "
                      f"('No. Points' and 'No. Variables')")
        if size == 0:
            return np.zeros((points, count), dtype=complex if complex_data else float)
        values = np.frombuffer(self.content, dtype="<f8", count=size // 8, offset=self.offset)
        self.offset += size
        if not complex_data:
            return values.reshape(points, count)

        # fill real and imaginary parts apart, since multiplying by 1j turns inf into nan
        pairs = values.reshape(points, count, 2)
        columns = np.empty((points, count), dtype=complex)
        columns.real = pairs[:, :, 0]
        columns.imag = pairs[:, :, 1]
        return columns

    def read_ascii(self, where, points, count, complex_data):
        columns = np.zeros((points, count), dtype=complex if complex_data else float)
        for point in range(points):
            line, start = self.next_line(f"point {point} of {where} ({points} points)")
            while not line.strip():
                line, start = self.next_line(f"point {point} of {where} ({points} points)")
            words = line.split()
            if len(words) != 2 or words[0] != str(point):
                self.fail(f"expected point {point} of {where} as 'index value', "
                          f"found {line[:60]!r}", start)
            columns[point, 0] = self.ascii_value(words[1], complex_data, start)
            for index in range(1, count):
                line, start = self.next_line(f"point {point} of {where} ({points} points)")
                words = line.split()
                if len(words) != 1:
                    self.fail(f"expected one value for variable {index}, point {point} "
                              f"of {where}, found {line[:60]!r}", start)
                columns[point, index] = self.ascii_value(words[0], complex_data, start)

        # skip blank lines after the last point
        while self.offset < len(self.content) and self.content[self.offset] in b"\r\n":
            self.offset += 1
        return columns

    def ascii_value(self, text, complex_data, start):
        parts = text.split(",")
        if len(parts) != (2 if complex_data else 1) or not all(NUMBER.fullmatch(part)
                                                               for part in parts):
            kind = "complex 're,im'" if complex_data else "real"
            self.fail(f"not a {kind} value: {text!r}", start)
        if complex_data:
            return complex(float(parts[0]), float(parts[1]))
        return float(parts[0])


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read: {error.strerror}") from error
    return _Reader(path, content).read_all()

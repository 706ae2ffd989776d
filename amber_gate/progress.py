# Run progress and time left

import sys


def say(text):
    print(text, file=sys.stderr, flush=True)


def duration(seconds):
    if seconds < 90:
        return f"{seconds:.0f} s"
    if seconds < 5400:
        return f"{seconds / 60:.0f} min"
    return f"{seconds / 3600:.1f} h"


def counted(count, noun):
    """A count and its noun, plural where the count is not one."""
    if count == 1:
        return f"{count} {noun}"
    ending = "es" if noun.endswith(("s", "sh", "ch", "x", "z")) else "s"
    return f"{count} {noun}{ending}"


class Tracker:
    """Points done and still planned for one cell, by arc and kind of point. A point is one
    task handed to a worker: a delay point in one side state, a constraint grid point or a
    between-point check in one direction, or a capacitance run."""

    def __init__(self, cell, corner, workers):
        self.label = f"{cell} {corner}"
        self.workers = workers
        self.expected = {}
        self.done = {}
        self.cpu = {}
        self.transients = 0
        self.cpu_s = 0.0

    def expect(self, arc, kind, count):
        key = (arc, kind)
        self.expected[key] = self.expected.get(key, 0) + count

    def left(self):
        """Points still planned, by kind; rounds not reached yet add more."""
        found = {}
        for key, count in self.expected.items():
            found[key[1]] = found.get(key[1], 0) + max(count - self.done.get(key, 0), 0)
        return found

    def rate(self, kind):
        """CPU seconds per point of a kind, or over every kind where none ran yet."""
        points = sum(count for (_, name), count in self.done.items() if name == kind)
        if points and self.cpu.get(kind, 0.0) > 0:
            return self.cpu[kind] / points
        total = sum(self.done.values())
        return sum(self.cpu.values()) / total if total else None

    def finished(self, arc, kind, count, round_number, transients, cpu_s):
        """Count a batch of points and print a line; transients and cpu_s are the totals of
        the cell so far."""
        key = (arc, kind)
        self.done[key] = self.done.get(key, 0) + count
        self.cpu[kind] = self.cpu.get(kind, 0.0) + max(cpu_s - self.cpu_s, 0.0)
        self.transients, self.cpu_s = transients, cpu_s
        left = self.left()
        total_left = sum(left.values())
        done = sum(self.done.values())
        line = (f"  {self.label} {arc} round {round_number}: {counted(count, kind)}, "
                f"{done} of {done + total_left} points done, {transients} transients, "
                f"{duration(cpu_s)} CPU so far")
        rates = {name: self.rate(name) for name in left if left[name]}
        if total_left and all(rate is not None for rate in rates.values()):
            cpu_left = sum(left[name] * rate for name, rate in rates.items())
            line += (f", about {duration(cpu_left)} CPU ({duration(cpu_left / self.workers)} "
                     f"on {self.workers} workers) left for {total_left} planned points")
        say(line)
        return line

# ngspice batch runs and pipe-mode sessions

import os
import queue
import re
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path
from string import Template

from . import log as spicelog
from . import raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
MARKER = "@@amber-gate-step-done@@"
PROMPT = re.compile(r"^ngspice \d+ -> ")

# Guard against a hung ngspice; reaching it fails the run.
STEP_TIMEOUT_S = 600


class SpiceError(Exception):
    pass


def jobs():
    value = os.environ.get("AMBER_GATE_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise SpiceError(f"AMBER_GATE_JOBS must be a positive integer, not {value!r}")
    return int(value)


def environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def run_folder(*parts):
    folder = ROOT.joinpath("build", "runs", *parts)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def render(template_name, **values):
    text = (DECKS / template_name).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as error:
        raise SpiceError(f"deck template {template_name} needs {error}") from None


# Batch runs

def run_batch(deck, folder):
    """Run one deck in batch mode and classify its log; returns (verdict, log text)."""
    verdict, text, _ = run_batch_timed(deck, folder)
    return verdict, text


def run_batch_timed(deck, folder):
    """Like run_batch, and also returns the CPU seconds (user + system) of that ngspice."""
    folder = Path(folder)
    deck_path = folder / "deck.spice"
    deck_path.write_text(deck)
    process = subprocess.Popen([ngspice(), "-b", "-n", deck_path.name], cwd=folder,
                               env=environment(), stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # Drain both pipes on threads so a full pipe cannot stall ngspice
    streams = {}
    readers = [threading.Thread(target=_drain, args=(pipe, name, streams), daemon=True)
               for name, pipe in (("stdout", process.stdout), ("stderr", process.stderr))]
    for reader in readers:
        reader.start()

    # Reap with wait4 rather than Popen.wait, which drops the child's own rusage.
    # Polling with WNOHANG keeps the pid ours until it is reaped, so a kill on timeout
    # cannot reach a reused pid.
    deadline = time.monotonic() + STEP_TIMEOUT_S
    pause = 0.001
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise SpiceError(f"ngspice in {folder} did not finish in {STEP_TIMEOUT_S} s")
        time.sleep(pause)
        pause = min(2 * pause, 0.02)
    process.returncode = os.waitstatus_to_exitcode(status)
    for reader in readers:
        reader.join()

    text = streams["stdout"] + streams["stderr"]
    (folder / "ngspice.out").write_text(text)
    cpu = usage.ru_utime + usage.ru_stime
    return spicelog.classify(text, process.returncode), text, cpu


def _drain(pipe, name, streams):
    with pipe:
        streams[name] = pipe.read()


# Pipe-mode sessions

@contextmanager
def counting(session, kind):
    """Count a session's transients under one kind of run while inside; a kind of None
    leaves the kind as it is."""
    if session is None or kind is None:
        yield
        return
    saved = getattr(session, "kind", None)
    session.kind = kind
    try:
        yield
    finally:
        session.kind = saved


class Session:
    """One ngspice process that loads a circuit once and takes analysis steps."""

    def __init__(self, folder, raw_name="step.raw"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.raw_path = self.folder / raw_name
        self.transcript = open(self.folder / "session.out", "w")
        self.process = subprocess.Popen(
            [ngspice(), "-p", "-n"], cwd=self.folder, env=environment(),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.transients = 0
        self.kind = None
        self.tally = {}
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.command("set num_threads=1")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Send commands and return their output, without the prompt echoes."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice session in {self.folder} has ended")
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        output = []
        while True:
            try:
                line = self.lines.get(timeout=STEP_TIMEOUT_S)
            except queue.Empty:
                self.close()
                raise SpiceError(f"ngspice session in {self.folder} gave no answer to "
                                 f"{text.splitlines()[0]!r} in {STEP_TIMEOUT_S} s") from None
            if line is None:
                raise SpiceError(f"ngspice session in {self.folder} ended during "
                                 f"{text.splitlines()[0]!r}")
            self.transcript.write(line)
            if line.strip() == MARKER:
                break
            if not PROMPT.match(line):
                output.append(line)
        self.transcript.flush()
        return "".join(output)

    def checked(self, text):
        output = self.command(text)

        # A command that prints nothing (alter, save) has nothing to classify
        if not output.strip():
            return output
        verdict = spicelog.classify(output)
        if not verdict.ok:
            raise SpiceError(f"{text.splitlines()[0]!r} failed in {self.folder}: "
                             f"{verdict.reason}: {verdict.line}")
        return output

    def load(self, circuit_path):
        self.checked(f"source {Path(circuit_path).resolve()}")

    def cpu_seconds(self):
        """User + system CPU seconds used so far by the session's ngspice."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice session in {self.folder} has ended")
        path = Path(f"/proc/{self.process.pid}/stat")
        try:
            text = path.read_text()

            # Split after the command name, which may itself hold spaces or brackets
            fields = text.rsplit(")", 1)[1].split()
            user, system = int(fields[11]), int(fields[12])
        except (OSError, IndexError, ValueError) as error:
            raise SpiceError(f"cannot read the CPU time of ngspice from {path}: {error}") \
                from None
        return (user + system) / os.sysconf("SC_CLK_TCK")

    def current_plot(self):
        return self.command("echo $curplot").strip().splitlines()[-1].strip()

    def tran(self, step, stop, max_step, vectors):
        """Run one transient and return its plot, read back from the session's raw file."""
        self.command("destroy all")
        if self.current_plot() != "const":
            raise SpiceError(f"session in {self.folder} kept a plot after destroy all")
        if self.raw_path.exists():
            self.raw_path.unlink()
        stop_text = f"{stop:.12g}"
        before = self.cpu_seconds()
        self.checked(f"tran {step:.6g} {stop_text} 0 {max_step:.6g}")
        self.count(self.kind or "other", self.cpu_seconds() - before)

        # A failed analysis leaves no new plot, so a stale one is never read
        if not self.current_plot().startswith("tran"):
            raise SpiceError(f"tran in {self.folder} made no new plot")
        self.checked(f"write {self.raw_path.name} {' '.join(vectors)}")
        plots = raw.read_raw(self.raw_path)
        if len(plots) != 1:
            raise SpiceError(f"{self.raw_path} holds {len(plots)} plots, expected 1")
        spicelog.check_tran_end(plots[0], float(stop_text))
        self.command("destroy all")
        self.transients += 1
        return plots[0]

    def count(self, kind, cpu_s):
        transients, total = self.tally.get(kind, (0, 0.0))
        self.tally[kind] = (transients + 1, total + cpu_s)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

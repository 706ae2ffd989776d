# Raw-file studies: nested sweep and RC

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from . import checkout, crossing, kit, raw, spice, sweep
from . import log as spicelog

CARD = spice.ROOT / "tests" / "fixtures" / "ngspice-survival-card.txt"

# nested family
FAMILY_NESTED = "dc Vds 0 1.8 0.01 Vgs 0.6 1.8 0.3"
FAMILY_INNER = "dc Vds 0 1.8 0.01"
FAMILY_RELTOL = 1e-7
FAMILY_REL = 1e-9
FAMILY_ABS = 1e-15

# Report the default-reltol difference relative to currents above 1 nA, because below
# that the subthreshold currents near Vds = 0 make any relative figure meaningless.
FAMILY_REPORT_FLOOR = 1e-9

# RC
RC_TRAN = "tran 5p 40n"
RC_AC = "ac dec 200 10k 1G"
RC_CAP_AC = "ac lin 1 1meg 1meg"
RC_SWING = 1.8
RC_DELAY = 1e-9
RC_RISE = 10e-12
RC_BOUND = 1e-3
HALF_POWER_DB = -3.0103


class StudyError(Exception):
    pass


# Runs

def run(deck_name, folder, **values):
    """Run one study deck in batch mode in an emptied folder and fail on a bad log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = spice.render(deck_name, models=kit.model_lib(), **values)
    verdict, _ = spice.run_batch(deck, folder)
    if not verdict.ok:
        raise StudyError(f"{deck_name} in {folder}: {verdict.reason}: {verdict.line}")
    return folder


def plots(path, count, where):
    found = raw.read_raw(path)
    if len(found) != count:
        raise StudyError(f"{path} holds {len(found)} plots, {where} needs {count}")
    return found


# Nested sweep against the alter loop

@dataclass
class FamilyResult:
    reltol: float | None
    curves: int
    points: int
    worst_share: float
    worst_abs: float
    worst_rel: float
    id_last_first: float
    id_first_second: float


def family_curves(folder, nested, inner):
    """Split curves of the nested sweep and the loop's plots, row counts checked."""
    nested_plot = plots(Path(folder) / "nested.raw", 1, "the nested sweep")[0]
    spicelog.check_rows(nested_plot, nested)
    curves = sweep.split_nested(nested_plot, nested)
    loop = plots(Path(folder) / "loop.raw", len(curves), "the alter loop")
    for plot in loop:
        spicelog.check_rows(plot, inner)
    return nested_plot, curves, loop


def compare_family(curves, loop):
    """Largest nested-to-loop differences of the drain current."""
    worst_share = worst_abs = worst_rel = 0.0
    for curve, plot in zip(curves, loop):
        gate = plot.vector("v(g)")
        if not np.allclose(gate, curve.outer, rtol=0, atol=1e-9):
            raise StudyError(f"loop plot '{plot.name}' ran at {gate[0]:.6g} V, the nested "
                             f"curve at {curve.outer:.6g} V")
        if not np.allclose(curve.data["v(g)"], curve.outer, rtol=0, atol=1e-9):
            raise StudyError(f"nested curve at {curve.outer:.6g} V holds another gate voltage")
        split = curve.data["i(vds)"]
        alone = plot.vector("i(vds)")
        if not (np.all(np.isfinite(split)) and np.all(np.isfinite(alone))):
            raise StudyError(f"a drain current of the curve at {curve.outer:.6g} V is not "
                             f"a number")
        difference = np.abs(split - alone)
        worst_share = max(worst_share,
                          float(np.max(difference / (FAMILY_REL * np.abs(alone) + FAMILY_ABS))))
        worst_abs = max(worst_abs, float(np.max(difference)))
        above = np.abs(alone) > FAMILY_REPORT_FLOOR
        if above.any():
            worst_rel = max(worst_rel, float(np.max(difference[above] / np.abs(alone[above]))))
    return worst_share, worst_abs, worst_rel


def family(folder, reltol=FAMILY_RELTOL):
    gate_volts = " ".join(f"{value:.6g}" for value in sweep.dc_sweeps(FAMILY_NESTED)[1].values())
    options = f".option reltol={reltol:g}" if reltol is not None else "* default reltol"
    run("nfet_family.spice", folder, options=options, nested=FAMILY_NESTED,
        inner=FAMILY_INNER, gate_volts=gate_volts)
    nested_plot, curves, loop = family_curves(folder, FAMILY_NESTED, FAMILY_INNER)
    share, worst_abs, worst_rel = compare_family(curves, loop)
    current = -nested_plot.vector("i(vds)")
    size = len(curves[0].data["i(vds)"])
    return FamilyResult(reltol, len(curves), nested_plot.points, share, worst_abs, worst_rel,
                        float(current[size - 1]), float(current[size]))


# RC

@dataclass
class RcResult:
    resistance: float
    capacitance: float
    tau_parts: float
    tau_tran: float
    tau_ac: float
    crossing: float
    f3db: float
    tran_rows: int
    ac_rows: int

    def pairs(self):
        """Relative difference of each pair of time constants."""
        return {"tran to R*C": self.tau_tran / self.tau_parts - 1,
                "ac to R*C": self.tau_ac / self.tau_parts - 1,
                "tran to ac": self.tau_tran / self.tau_ac - 1}


def tran_tau(time, value, swing, delay, rise):
    """Time constant from the 1 - 1/e crossing of a ramp-driven RC."""
    level = swing * (1 - math.exp(-1))
    at = crossing.cubic(time, value, level, "rise")

    # A ramp input delays an RC response by half its rise time
    return at - delay - rise / 2, at


def half_power(frequency, gain):
    """Frequency at which the gain falls through -3.0103 dB, interpolated on log f."""
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise StudyError("ac frequencies hold an imaginary part")
        frequency = frequency.real
    if np.any(frequency <= 0):
        raise StudyError("ac frequencies must be positive")
    magnitude = np.abs(np.asarray(gain))
    if not np.all(magnitude > 0):
        raise StudyError(f"ac gain is zero or not a number at {np.sum(~(magnitude > 0))} "
                         f"points; the source needs an ac magnitude")
    decibels = 20 * np.log10(magnitude)
    where = crossing.linear(np.log10(frequency), decibels, HALF_POWER_DB, "fall")
    return 10 ** where


def rc(folder):
    run("rc_study.spice", folder, tran=RC_TRAN, ac=RC_AC, cap_ac=RC_CAP_AC,
        swing=f"{RC_SWING:g}", delay=f"{RC_DELAY:g}", rise=f"{RC_RISE:g}")
    folder = Path(folder)

    # tran
    tran = plots(folder / "rc_tran.raw", 1, "the tran run")[0]
    spicelog.check_rows(tran, RC_TRAN)
    tau_tran, at = tran_tau(tran.scale, tran.vector("v(out)"), RC_SWING, RC_DELAY, RC_RISE)

    # ac
    ac = plots(folder / "rc_ac.raw", 1, "the ac run")[0]
    spicelog.check_rows(ac, RC_AC)
    f3db = half_power(ac.scale, ac.vector("v(out)"))

    # parts
    operating = plots(folder / "rc_res.raw", 1, "the resistor run")[0]
    spicelog.check_points(operating, 1, where="op")
    resistance = -1.0 / float(operating.vector("i(vr)")[0])
    cap = plots(folder / "rc_cap.raw", 1, "the capacitor run")[0]
    spicelog.check_rows(cap, RC_CAP_AC)
    frequency = float(cap.scale[0].real)
    capacitance = -float(cap.vector("i(vc)")[0].imag) / (2 * math.pi * frequency)
    if not (resistance > 0 and capacitance > 0):
        raise StudyError(f"parts measured with the wrong sign: R {resistance:.6g} ohm, "
                         f"C {capacitance:.6g} F")

    return RcResult(resistance, capacitance, resistance * capacitance, tau_tran,
                    1 / (2 * math.pi * f3db), at, f3db, tran.points, ac.points)


# The ngspice survival card's own figures

CARD_FIGURES = {
    "family_rows": r"No\. of Data Rows : (\d+)\nid\[180\]",
    "family_id_180": r"id\[180\] = (\S+)",
    "family_id_181": r"id\[181\] = (\S+)",
    "tran_rows": r"No\. of Data Rows : (\d+)\ntau",
    "tran_tau_absolute": r"\ntau +=  (\S+)",
    "ac_rows": r"No\. of Data Rows : (\d+)\nf3db",
    "f3db": r"\nf3db +=  (\S+)",
    "resistance": r"\nr = (\S+)",
    "capacitance": r"\ncmim = (\S+)",
    "rc_ns": r"RC = [^\n]*= ([\d.]+)\\ \\text\{ns\}",
    "f3db_from_rc_mhz": r"\\frac\{1\}\{2\\pi RC\} = ([\d.]+)\\ \\text\{MHz\}",
}


def card_figures(path=CARD):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"the ngspice survival card is missing at {path}")
    text = path.read_text()
    figures = {}
    for name, pattern in CARD_FIGURES.items():
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise StudyError(f"{path}: the card's figure '{name}' matched {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise StudyError(f"{path}: the card's figure '{name}' is not a number: "
                             f"{found[0]!r}") from None
    return figures


# Bounds

def family_verdict(result):
    if result.worst_share <= 1.0:
        return None
    return (f"nested sweep at reltol {result.reltol:g}: split curves differ from the loop "
            f"by {result.worst_share:.3g} times the bound (1e-9 of the current plus 1e-15 A)")


def rc_verdicts(result):
    return [f"rc: {pair} differs by {100 * difference:+.4f} %, bound {100 * RC_BOUND:g} %"
            for pair, difference in result.pairs().items()
            if not abs(difference) <= RC_BOUND]


# Report

def run_name(command, report_path=None):
    """Date, commit and command of this run, for the report."""

    try:
        commit, dirty = checkout.commit(report_path)
    except checkout.CheckoutError:
        commit, dirty = "no git checkout", False
    if dirty:
        commit += " with uncommitted changes"
    version = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True,
                             timeout=60).stdout
    found = re.search(r"ngspice-\d+\S*", version)
    return {"date": date.today().isoformat(), "commit": commit, "command": command,
            "ngspice": found.group(0) if found else "unknown version"}


def run_rows(name):
    """Report table rows that name a run."""
    return ["| Run | |", "|---|---|", f"| Date | {name['date']} |",
            f"| Commit | {name['commit']} |", f"| Command | `{name['command']}` |",
            f"| Simulator | {name['ngspice']} |"]


def _pass(ok):
    return "pass" if ok else "FAIL"


def report(name, strict, default, rc_result, card):
    """The use case 1 report as Markdown."""
    tau_card = card["tran_tau_absolute"] - RC_DELAY
    card_offset = 100 * (tau_card / (card["rc_ns"] * 1e-9) - 1)
    lines = [
        "# Use case 1: raw files and logs",
        "",
        "amber-gate reads every ngspice raw file with its own reader and classifies every "
        "log before a number is used. The two studies below run in CI (`make studies`), "
        "which fails when a bound is missed and writes this report to "
        "`build/studies/use_case_1.md`. This copy was written by "
        "`python -m amber_gate study` in the run named here, and the figures of the "
        "ngspice survival card are read from its copy in `tests/fixtures/` when the "
        "report is written.",
        "",
        *run_rows(name),
        "| Models | `libs.tech/combined/sky130.lib.spice`, section tt, 27 C |",
        "",
        "## Nested sweep",
        "",
        f"One ngspice session runs the nested sweep `{FAMILY_NESTED}` on "
        "sky130_fd_pr__nfet_01v8 (W=5, L=1) and then a `foreach` loop that sets Vgs with "
        f"`alter` and runs `{FAMILY_INNER}` once per gate voltage. The splitter cuts the "
        "nested drain current into one curve per gate voltage by the point count that the "
        "command implies, and checks that Vds restarts at every cut. At reltol 1e-7 every "
        "split point must equal the loop within 1e-9 of the current plus 1e-15 A. At the "
        "default reltol each outer step of the nested sweep starts from the solution at "
        "the end of the previous curve, so the curves differ more, and that run is "
        "reported without a bound.",
        "",
        "| reltol | Curves | Rows | Largest difference (A) | Largest relative difference "
        "above 1 nA | Share of the bound | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for result, bounded in ((strict, True), (default, False)):
        reltol = f"{result.reltol:g}" if result.reltol is not None else "default (1e-3)"
        outcome = _pass(result.worst_share <= 1.0) if bounded else "no bound"
        lines.append(f"| {reltol} | {result.curves} | {result.points} | "
                     f"{result.worst_abs:.3g} | {result.worst_rel:.3g} | "
                     f"{result.worst_share:.3g} | {outcome} |")
    lines += [
        "",
        "The card prints the drain current at the last point of the first curve and the "
        "first point of the second (indices 180 and 181 of the 905-row vector).",
        "",
        "| Figure | This run (reltol 1e-7) | The ngspice survival card |",
        "|---|---|---|",
        f"| rows | {strict.points} | {card['family_rows']:.0f} |",
        f"| id[180] (A) | {strict.id_last_first:.6e} | {card['family_id_180']:.6e} |",
        f"| id[181] (A) | {strict.id_first_second:.6e} | {card['family_id_181']:.6e} |",
        "",
        "## RC",
        "",
        "The card's poly resistor (res_generic_po, W=1, L=200) and MIM capacitor "
        "(cap_mim_m3_1, W=10, L=10) form a low-pass. One deck runs it in tran "
        f"(`{RC_TRAN}`, a {RC_SWING:g} V pulse after {RC_DELAY * 1e9:g} ns with "
        f"{RC_RISE * 1e12:g} ps edges) and in ac (`{RC_AC}`), and measures R from an "
        f"operating point at 1 V and C from `{RC_CAP_AC}` on separate instances. The tran "
        "time constant is the cubic crossing of 1 - 1/e of the swing, less the pulse delay "
        "and half the rise time, because a ramp input delays an RC response by half its "
        "rise time. The ac time constant is 1/(2 pi f) at the -3.0103 dB frequency, "
        "interpolated on log f.",
        "",
        "| Figure | This run | The ngspice survival card |",
        "|---|---|---|",
        f"| R (ohm) | {rc_result.resistance:.7g} | {card['resistance']:.7g} |",
        f"| C (fF) | {rc_result.capacitance * 1e15:.7g} | {card['capacitance'] * 1e15:.7g} |",
        f"| R*C (ns) | {rc_result.tau_parts * 1e9:.6g} | {card['rc_ns']:.6g} |",
        f"| 1/(2 pi R C) (MHz) | {1e-6 / (2 * math.pi * rc_result.tau_parts):.6g} | "
        f"{card['f3db_from_rc_mhz']:.6g} |",
        f"| tran rows | {rc_result.tran_rows} | {card['tran_rows']:.0f} |",
        f"| tran crossing (ns) | {rc_result.crossing * 1e9:.6g} at 1 - 1/e | "
        f"{card['tran_tau_absolute'] * 1e9:.6g} at 0.632 |",
        f"| tran time constant (ns) | {rc_result.tau_tran * 1e9:.6g} | {tau_card * 1e9:.6g} "
        "(delay subtracted, half rise not) |",
        f"| ac rows | {rc_result.ac_rows} | {card['ac_rows']:.0f} |",
        f"| -3.0103 dB frequency (MHz) | {rc_result.f3db * 1e-6:.6g} | "
        f"{card['f3db'] * 1e-6:.6g} |",
        "",
        f"Each pair of time constants must agree within {100 * RC_BOUND:g} %.",
        "",
        "| Pair | Difference | Result |",
        "|---|---|---|",
    ]
    for pair, difference in rc_result.pairs().items():
        lines.append(f"| {pair} | {100 * difference:+.4f} % | "
                     f"{_pass(abs(difference) <= RC_BOUND)} |")
    lines += [
        "",
        "The card's figures come from ngspice 47 with the models of "
        "`libs.tech/ngspice/sky130.lib.spice`, and this run used ngspice 45 with "
        "`libs.tech/combined/sky130.lib.spice`, so R, C and the drain currents differ "
        "slightly from the card's. The card's tran figure is the absolute time at 0.632 "
        "of the swing, with only the delay taken off, which leaves it "
        f"{card_offset:+.2f} % from its R*C.",
        "",
    ]
    return "\n".join(lines)


# Whole study

def main(out, report_path=None, command="python -m amber_gate study"):
    """Run both studies, write the report, and return the missed bounds."""
    out = Path(out)
    card = card_figures()
    runs = spice.run_folder("studies")
    with ThreadPoolExecutor(max_workers=min(3, spice.jobs())) as pool:
        strict = pool.submit(family, runs / "family_strict", FAMILY_RELTOL)
        default = pool.submit(family, runs / "family_default", None)
        rc_run = pool.submit(rc, runs / "rc")
        strict, default, rc_result = strict.result(), default.result(), rc_run.result()

    # judge the bounded figures
    missed = [text for text in [family_verdict(strict)] if text] + rc_verdicts(rc_result)
    print(f"nested sweep, reltol {FAMILY_RELTOL:g}: {strict.curves} curves, largest "
          f"difference {strict.worst_abs:.3g} A, {strict.worst_share:.3g} of the bound")
    print(f"nested sweep, default reltol: largest difference {default.worst_abs:.3g} A, "
          f"{default.worst_rel:.3g} relative above 1 nA")
    print(f"rc: R {rc_result.resistance:.7g} ohm, C {rc_result.capacitance:.7g} F, "
          f"R*C {rc_result.tau_parts:.6g} s")
    for pair, difference in rc_result.pairs().items():
        print(f"rc: {pair} {100 * difference:+.4f} %")

    # write the report
    text = report(run_name(command, report_path), strict, default, rc_result, card)
    out.mkdir(parents=True, exist_ok=True)
    (out / "use_case_1.md").write_text(text)
    if report_path is not None:
        Path(report_path).write_text(text)
    return missed

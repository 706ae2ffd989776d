# Log classifier tests

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from amber_gate.log import (FAILURES, LogError, Verdict, check_points, check_tran_end, classify,
                            is_harmless)
from amber_gate.raw import Plot, read_raw

CASES = Path(__file__).parent / "cases" / "rawlog"

# The captured logs hold real forms of most of these lines. The invalid-ELF osdi line
# needs a broken library, and ngspice 45 never prints the "OSDI libs" warning.
HARMLESS_LINES = [
    'Error opening osdi lib "/usr/local/lib/ngspice/nokit.osdi": No such file or directory!',
    'Error opening osdi lib "/tmp/nokit.osdi": /tmp/nokit.osdi: invalid ELF header',
    "Error: Library /usr/local/lib/ngspice/nokit.osdi couldn't be loaded!",
    "Warning: OSDI libs have not been loaded successfully",
    "unrecognized parameter (foo) - ignored",
    "Warning: q1: IKR too small - model effect disabled!",
    "Warning: Eta0 = -0.0125 is negative.",
    "Note: No compatibility mode selected!",
]


# case, message line, reason it gives alone, exit status ngspice gave
FAILURE_MESSAGES = [
    ("subckt_nodes", r"Simulation interrupted due to error!", "simulation interrupted", 1),
    ("width_unit", r"Simulation interrupted due to error!", "simulation interrupted", 1),
    ("no_control", r"no simulations run!", "no simulations run", 1),
    ("timestep", r"doAnalyses: TRAN:  Timestep too small; .*", "timestep too small", 1),
    ("timestep", r"tran simulation\(s\) aborted", "simulation aborted", 1),
    ("meas_fail", r"\.meas tran tdel .* failed!", "failed measurement", 0),
    ("meas_expression", r"meas dc id_1v8 find -i\(vds\) at=1\.8 failed!", "failed measurement", 0),
    ("ac_no_magnitude", r"meas ac f3db when vdb\(out\)=-3\.010300e\+00 fall=1 failed!",
     "failed measurement", 0),
    ("meas_expression", r"Error: no such vector as -i\(vds\)\.", "error line", 0),
    ("width_unit", r"Error on line \d+ or its substitute:", "error line", 1),
    ("width_unit", r"could not find a valid modelname", "no model", 1),
    ("missing_lib", r"Error: Could not find library file \$PDK_ROOT/nokit/\S+", "error line", 1),
]

# case, reason and deciding line of the whole log, exit status ngspice gave
FAILING_LOGS = [
    ("subckt_nodes", "simulation interrupted", r"Simulation interrupted due to error!", 1),
    ("width_unit", "error line", r"Error on line \d+ or its substitute:", 1),
    ("no_control", "error line", r"Error: incomplete or empty netlist", 1),
    ("timestep", "timestep too small", r"doAnalyses: TRAN:  Timestep too small; .*", 1),
    ("meas_fail", "failed measurement", r"Error: measure  tdel  trig\(TARG\) : out of interval", 0),
    ("meas_expression", "error line", r"Error: no such vector as -i\(vds\)\.", 0),
    ("ac_no_magnitude", "failed measurement", r"Error: measure  f3db  when\(WHEN\) : out of interval",
     0),
    ("missing_lib", "error line", r"Error: Could not find library file \$PDK_ROOT/nokit/\S+", 1),
]

# case, harmless message line
HARMLESS_MESSAGES = [
    ("harmless", r'Error opening osdi lib "nokit\.osdi": No such file or directory!'),
    ("harmless", r"Error: Library nokit\.osdi couldn't be loaded!"),
    ("harmless", r"unrecognized parameter \(foo\) - ignored"),
    ("diode_ikr", r"Warning: \S+: IKR too small - model effect disabled!"),
    ("nfet_eta0", r"Warning: Eta0 = -[0-9.e-]+ is negative\."),
    ("nfet_idvg", r"Note: No compatibility mode selected!"),
]


def run_log(name):
    text = (CASES / f"{name}.out").read_text()
    status = int((CASES / f"{name}.status.txt").read_text())
    return text, status


def find_line(lines, message):
    matches = [index for index, line in enumerate(lines) if re.fullmatch(message, line.strip())]
    assert matches, f"no line matches {message!r}"
    return matches[0]


def fails_a_rule(line):
    return not is_harmless(line) and any(pattern.search(line) for _, pattern in FAILURES)


def make_plot(times, kind="time"):
    values = np.asarray(times, dtype=float)
    return Plot(title="* made here", date="", name="Transient Analysis",
                flags=frozenset({"real"}), variables=[("time", kind), ("v(q)", "voltage")],
                points=len(values), data={"time": values, "v(q)": np.zeros_like(values)},
                path="made.raw")


# logs captured from ngspice runs

@pytest.mark.parametrize("name", ["nfet_idvg", "harmless", "rc", "rc_batch", "rc_batch_ascii",
                                  "diode_ikr", "nfet_eta0", "family", "sweeps"])
def test_real_passing_logs(name):
    text, status = run_log(name)
    assert status == 0
    verdict = classify(text, status)
    assert verdict == Verdict(True, "clean log", None, 0)


def test_nfet_log_loaded_the_kit():
    text, _ = run_log("nfet_idvg")
    assert "Note: No compatibility mode selected!" in text
    assert "No. of Data Rows : 37" in text


def test_harmless_log_holds_the_harmless_lines():
    text, _ = run_log("harmless")
    for line in ('Error opening osdi lib "nokit.osdi": No such file or directory!',
                 "Error: Library nokit.osdi couldn't be loaded!",
                 "unrecognized parameter (foo) - ignored"):
        assert line in text.splitlines()


def test_failed_meas_with_exit_status_zero():
    text, status = run_log("meas_fail")
    assert status == 0
    verdict = classify(text, status)
    assert not verdict.ok
    assert verdict.reason == "failed measurement"
    assert verdict.line == "Error: measure  tdel  trig(TARG) : out of interval"
    assert verdict.exit_status == 0


def test_failed_meas_line_alone():
    line = (" .meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1 failed!")
    text, _ = run_log("meas_fail")
    assert line in text.splitlines()
    verdict = classify(line + "\n", 0)
    assert (verdict.ok, verdict.reason) == (False, "failed measurement")


def test_simulation_interrupted():
    text, status = run_log("subckt_nodes")
    verdict = classify(text, status)
    assert (verdict.ok, verdict.reason) == (False, "simulation interrupted")
    assert verdict.line == "Simulation interrupted due to error!"
    assert verdict.exit_status == 1


def test_missing_library():
    text, status = run_log("missing_lib")
    verdict = classify(text, status)
    assert (verdict.ok, verdict.reason) == (False, "error line")
    assert "nokit" in verdict.line


def test_timestep_too_small():
    text, status = run_log("timestep")
    verdict = classify(text, status)
    assert (verdict.ok, verdict.reason) == (False, "timestep too small")
    assert verdict.line.startswith("doAnalyses: TRAN:  Timestep too small")


@pytest.mark.parametrize("name, message, reason, status", FAILURE_MESSAGES,
                         ids=[f"{row[0]}-{row[2]}" for row in FAILURE_MESSAGES])
def test_failure_message_decides_alone(name, message, reason, status):
    text, recorded = run_log(name)
    assert recorded == status
    assert not classify(text, recorded).ok
    lines = text.splitlines()
    index = find_line(lines, message)

    # drop every other line that a failure rule matches
    kept = [line for number, line in enumerate(lines) if number == index or not fails_a_rule(line)]
    assert [line for line in kept if fails_a_rule(line)] == [lines[index]]
    verdict = classify("\n".join(kept) + "\n", recorded)
    assert verdict == Verdict(False, reason, lines[index].strip(), recorded)


@pytest.mark.parametrize("name, reason, line, status", FAILING_LOGS,
                         ids=[row[0] for row in FAILING_LOGS])
def test_real_failing_logs(name, reason, line, status):
    text, recorded = run_log(name)
    assert recorded == status
    verdict = classify(text, recorded)
    assert (verdict.ok, verdict.reason, verdict.exit_status) == (False, reason, status)
    assert re.fullmatch(line, verdict.line)


@pytest.mark.parametrize("name", [row[0] for row in FAILING_LOGS])
def test_exit_status_does_not_decide_real_logs(name):
    text, recorded = run_log(name)
    verdict = classify(text, recorded)
    for status in (0, 1):
        assert classify(text, status) == dataclasses.replace(verdict, exit_status=status)


# The ngspice survival card lists exit status 0 for this deck under Exit codes, but
# ngspice 45 exits 1.
def test_deck_without_control_block():
    text, status = run_log("no_control")
    assert status == 1
    assert "no simulations run!" in text.splitlines()
    assert "Doing analysis" not in text


@pytest.mark.parametrize("name, message", HARMLESS_MESSAGES,
                         ids=[f"{row[0]}-{index}" for index, row in enumerate(HARMLESS_MESSAGES)])
def test_harmless_message_in_real_log(name, message):
    text, status = run_log(name)
    lines = text.splitlines()
    line = lines[find_line(lines, message)]
    assert status == 0
    assert classify(text, status) == Verdict(True, "clean log", None, 0)
    assert classify(line + "\n", 0).ok


@pytest.mark.parametrize("name", [row[0] for row in FAILING_LOGS])
def test_harmless_message_never_decides(name):
    text, status = run_log(name)
    verdict = classify(text, status)
    for _, message in HARMLESS_MESSAGES:
        assert not re.fullmatch(message, verdict.line)


def test_real_ikr_line_is_harmless():
    text, _ = run_log("diode_ikr")
    lines = [line for line in text.splitlines() if "IKR too small" in line]
    assert lines
    assert all(is_harmless(line) for line in lines)


def test_eta0_log_names_the_two_finger_model():
    text, _ = run_log("nfet_eta0")
    assert "Checking parameters for BSIM 4.5 model xm:nshort_model.36" in text.splitlines()


def test_first_failing_line_decides():
    text = "no simulations run!\n    Simulation interrupted due to error!\n"
    assert classify(text).reason == "no simulations run"


# lines written here, not taken from a run

@pytest.mark.parametrize("line, reason", [
    ("tran simulation(s) aborted", "simulation aborted"),
    ("no simulations run!", "no simulations run"),
    ("Error: Transient op failed, timestep too small", "timestep too small"),
    (" meas tran tdel trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1 failed!",
     "failed measurement"),
    ("\tmeasure 'tdel'  failed", "failed measurement"),
    ("No .measure possible in batch mode (-b) with -r rawfile set!", "failed measurement"),
    ("Warning from checkvalid: vector tdel is not available or has zero length.",
     "vector not available"),
    ("Warning: 'r1 a 0' is not a valid resistor instance line, ignored!",
     "ignored instance line"),
    ("Error on line 6 or its substitute:", "error line"),
    ("ERROR: fatal error in ngspice, exit(1)", "error line"),
    ("Error: no such vector as v(nonode).", "error line"),
    ("could not find a valid modelname", "no model"),
    ("Fatal: Pclm = -0.24 is not positive.", "model check"),
    ("Fatal error: detected during the model check", "model check"),
    (" Reference value :  0.00000e+00Error: vg.raw: no such variable.", "error line"),
])
def test_failing_lines(line, reason):
    verdict = classify(f"Circuit: * cell\n{line}\nNote: Simulation executed\n", 0)
    assert verdict == Verdict(False, reason, line.strip(), 0)


@pytest.mark.parametrize("line", HARMLESS_LINES)
def test_harmless_line_alone(line):
    assert classify(line + "\n", 0).ok


def test_harmless_lines_together():
    assert classify("\n".join(HARMLESS_LINES) + "\n", 0).ok


@pytest.mark.parametrize("line", [
    "Error: Library foo.osdi couldn't be loaded! and more",
    "Error: Library foo.so couldn't be loaded!",
    'Error opening osdi lib "/tmp/nokit.osdi": /tmp/other.so: invalid ELF header',
    "Error: osdi model nokit.osdi failed to converge",
    "Error on card 4 : unrecognized parameter (w) - ignored",
    "unrecognized parameter (foo) - ignored; Error: singular matrix",
    "Warning: q1: IKR too small - model effect disabled! Error follows",
    "Warning: Eta0 = -0.0125 is negative. Error",
])
def test_harmless_looking_line_with_more_fails(line):
    verdict = classify(line + "\n", 0)
    assert (verdict.ok, verdict.reason) == (False, "error line")


def test_zero_exit_status_does_not_pass_a_failing_log():
    verdict = classify("Simulation interrupted due to error!\n", 0)
    assert not verdict.ok
    assert verdict.exit_status == 0


def test_non_zero_exit_status_fails_a_clean_log():
    text, _ = run_log("nfet_idvg")
    verdict = classify(text, 1)
    assert verdict == Verdict(False, "exit status 1", None, 1)
    assert classify(text, -9).reason == "exit status -9"


def test_clean_log_without_exit_status():
    text, _ = run_log("nfet_idvg")
    assert classify(text) == Verdict(True, "clean log", None, None)


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_log(text):
    assert classify(text, 0) == Verdict(False, "empty log", None, 0)


def test_verdict_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        classify("", 0).ok = True


# point counts

def test_check_points_exact():
    check_points(make_plot([0.0, 1e-9, 2e-9]), 3)


@pytest.mark.parametrize("expected", [2, 4])
def test_check_points_short_and_past(expected):
    with pytest.raises(LogError, match=f"has 3 points, expected {expected}") as caught:
        check_points(make_plot([0.0, 1e-9, 2e-9]), expected, where="dff rise")
    assert str(caught.value).startswith("dff rise: made.raw:")


def test_check_points_on_real_file():
    plot = read_raw(CASES / "nfet_idvg.raw")[0]
    check_points(plot, 37)
    with pytest.raises(LogError, match="nfet_idvg.raw"):
        check_points(plot, 38)


# transient end time

def test_check_tran_end_exact():
    check_tran_end(make_plot([0.0, 5e-9, 10e-9]), 10e-9)
    check_tran_end(read_raw(CASES / "rc_tran.raw")[0], 20e-9)


def test_check_tran_end_inside_tolerance():
    check_tran_end(make_plot([0.0, 10e-9 * (1 - 0.5e-9)]), 10e-9)
    check_tran_end(make_plot([0.0, 10e-9 * (1 + 0.5e-9)]), 10e-9)


@pytest.mark.parametrize("factor", [1 - 2e-9, 1 + 2e-9, 0.99, 1.01])
def test_check_tran_end_outside_tolerance(factor):
    with pytest.raises(LogError, match="transient ends at"):
        check_tran_end(make_plot([0.0, 10e-9 * factor]), 10e-9)


def test_check_tran_end_wider_tolerance():
    check_tran_end(make_plot([0.0, 9.95e-9]), 10e-9, rel=0.01)
    with pytest.raises(LogError):
        check_tran_end(make_plot([0.0, 9.85e-9]), 10e-9, rel=0.01)


def test_check_tran_end_real_early_stop():
    plot = read_raw(CASES / "timestep.raw")[0]
    with pytest.raises(LogError, match=r"ends at 1e-09 s, expected 3e-09 s"):
        check_tran_end(plot, 3e-9)


@pytest.mark.parametrize("times", [[], [1e-9]])
def test_check_tran_end_too_few_points(times):
    with pytest.raises(LogError, match="needs at least 2"):
        check_tran_end(make_plot(times), 1e-9)


def test_check_tran_end_on_dc_sweep():
    with pytest.raises(LogError, match="not time"):
        check_tran_end(read_raw(CASES / "nfet_idvg.raw")[0], 1.8)


def test_check_tran_end_on_nan_end():
    with pytest.raises(LogError, match="ends at nan"):
        check_tran_end(make_plot([0.0, float("nan")]), 1e-9)


@pytest.mark.parametrize("stop", [0.0, -1e-9, float("nan"), "10n", None])
def test_check_tran_end_garbled_stop(stop):
    with pytest.raises(LogError, match="stop time"):
        check_tran_end(make_plot([0.0, 1e-9]), stop)


def test_check_tran_end_garbled_tolerance():
    with pytest.raises(LogError, match="relative tolerance"):
        check_tran_end(make_plot([0.0, 1e-9]), 1e-9, rel=-1e-9)

# Study figure tests

import hashlib
import math
import re
from pathlib import Path

import numpy as np
import pytest

from amber_gate import studies, sweep
from amber_gate.raw import Plot, read_raw

FIXTURES = Path(__file__).parent / "fixtures"
TAU = 2.1e-9
SWING, DELAY, RISE = 1.8, 1e-9, 10e-12


def ramp_response(time, tau=TAU, delay=DELAY, rise=RISE, swing=SWING):
    """RC response to a linear ramp from delay to delay + rise."""
    time = np.asarray(time)
    during = (time > delay) & (time <= delay + rise)
    after = time > delay + rise
    value = np.zeros_like(time)
    shifted = time[during] - delay
    value[during] = (shifted - tau * (1 - np.exp(-shifted / tau))) / rise
    value[after] = 1 - (tau / rise) * (np.exp(-(time[after] - delay - rise) / tau)
                                       - np.exp(-(time[after] - delay) / tau))
    return swing * value


# tran time constant

def test_tran_tau_against_the_ramp_response():
    time = np.arange(0, 40e-9, 5e-12)
    tau, at = studies.tran_tau(time, ramp_response(time), SWING, DELAY, RISE)
    print(f"tau {tau * 1e9:.6f} ns from a crossing at {at * 1e9:.6f} ns")
    assert tau == pytest.approx(TAU, rel=2e-5)

    # the pulse delay alone is 48 % of this tau, and half the rise 0.24 %
    assert at - DELAY == pytest.approx(TAU * (1 + 0.0024), rel=2e-4)


def test_tran_tau_of_a_waveform_that_never_settles_fails():
    time = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(Exception, match="never crosses"):
        studies.tran_tau(time, ramp_response(time), SWING, DELAY, RISE)


# ac half-power point

def test_half_power_against_a_single_pole():
    frequency = sweep.ac_frequencies("ac dec 200 10k 1G")
    gain = 1 / (1 + 2j * math.pi * frequency * TAU)
    f3db = studies.half_power(frequency + 0j, gain)
    print(f"f3db {f3db / 1e6:.6f} MHz, hand calculation {1e-6 / (2 * math.pi * TAU):.6f} MHz")
    assert f3db == pytest.approx(1 / (2 * math.pi * TAU), rel=1e-5)


def test_half_power_in_the_last_interval():
    pole = 1 / (2 * math.pi * TAU)
    frequency = sweep.ac_frequencies(f"ac dec 200 10k {pole * 1.01:.6g}")
    assert frequency[-2] < pole < frequency[-1]
    gain = 1 / (1 + 2j * math.pi * frequency * TAU)
    assert studies.half_power(frequency, gain) == pytest.approx(pole, rel=1e-5)


def test_half_power_of_a_high_pass_fails():
    frequency = sweep.ac_frequencies("ac dec 200 10k 1G")
    gain = 1 / (1 + 1 / (2j * math.pi * frequency * TAU))
    with pytest.raises(Exception, match="never crosses"):
        studies.half_power(frequency, gain)


@pytest.mark.parametrize("frequency", [np.array([1e4 + 1j, 1e5]), np.array([0.0, 1e5])])
def test_half_power_garbled_frequencies(frequency):
    with pytest.raises(studies.StudyError):
        studies.half_power(frequency, np.array([1.0, 0.5]))


# bounds

def result(share):
    return studies.FamilyResult(1e-7, 5, 905, share, 0.0, 0.0, 0.0, 0.0)


def test_family_bound_just_inside_and_past():
    assert studies.family_verdict(result(1.0)) is None
    assert "1 times the bound" in studies.family_verdict(result(1.0001))
    assert studies.family_verdict(result(float("nan"))) is not None


def rc_result(tran, ac, parts=1e-9):
    return studies.RcResult(1e4, parts / 1e4, parts, tran, ac, 0.0, 0.0, 0, 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_rc_bound_just_inside_and_past(sign):
    assert studies.rc_verdicts(rc_result(1e-9 * (1 + sign * 0.999e-3), 1e-9)) == []
    missed = studies.rc_verdicts(rc_result(1e-9 * (1 + sign * 1.001e-3), 1e-9))
    assert [text.split(" differs")[0] for text in missed] == ["rc: tran to R*C", "rc: tran to ac"]


def test_rc_pairs_have_their_sense():
    pairs = rc_result(1.01e-9, 0.98e-9).pairs()
    assert pairs["tran to R*C"] == pytest.approx(0.01)
    assert pairs["ac to R*C"] == pytest.approx(-0.02)
    assert pairs["tran to ac"] == pytest.approx(1.01 / 0.98 - 1)


def test_rc_nan_misses():
    assert len(studies.rc_verdicts(rc_result(float("nan"), 1e-9))) == 2


# worst difference of the family

def family_pair(split, alone, outer=0.6):
    curve = sweep.Curve(outer, {"i(vds)": np.asarray(split), "v(g)": np.full(len(split), outer)})
    plot = Plot(title="* made here", date="", name="DC transfer characteristic",
                flags=frozenset({"real"}), variables=[("v(v-sweep)", "voltage"),
                                                      ("i(vds)", "current"), ("v(g)", "voltage")],
                points=len(alone), path="made.raw",
                data={"v(v-sweep)": np.arange(len(alone), dtype=float),
                      "i(vds)": np.asarray(alone), "v(g)": np.full(len(alone), outer)})
    return curve, plot


def test_family_worst_found_in_either_curve():
    small = family_pair([1e-6, 2e-6], [1e-6, 2e-6])
    large = family_pair([1e-6, 2.0001e-6], [1e-6, 2e-6], outer=0.9)
    for order in ([small, large], [large, small]):
        curves, plots = zip(*order)
        share, worst_abs, worst_rel = studies.compare_family(curves, plots)
        assert worst_abs == pytest.approx(1e-10)
        assert worst_rel == pytest.approx(5e-5)
        assert share == pytest.approx(1e-10 / (2e-15 + 1e-15))


def test_family_with_a_swapped_gate_voltage_fails():
    curve, plot = family_pair([1e-6], [1e-6])
    swapped = sweep.Curve(0.9, curve.data)
    with pytest.raises(studies.StudyError, match="ran at 0.6 V, the nested curve at 0.9 V"):
        studies.compare_family([swapped], [plot])


def test_family_with_a_nan_current_fails():
    with pytest.raises(studies.StudyError, match="not a number"):
        studies.compare_family(*zip(family_pair([float("nan")], [1e-6])))


# the card's own figures

def test_card_copy_is_unchanged():
    readme = (FIXTURES / "README.md").read_text()
    row = re.search(r"\| ngspice-survival-card\.txt \|.*\| ([0-9a-f]{64}) \|", readme)
    recorded = row.group(1)
    digest = hashlib.sha256((FIXTURES / "ngspice-survival-card.txt").read_bytes()).hexdigest()
    assert digest == recorded


def test_card_figures_agree_with_their_own_arithmetic():
    card = studies.card_figures()
    assert set(card) == set(studies.CARD_FIGURES)

    # R*C and 1/(2 pi R C) from the card's R and C, as the card computes them
    product = card["resistance"] * card["capacitance"]
    print(f"card R*C {product * 1e9:.6f} ns, pole {1e-6 / (2 * math.pi * product):.5f} MHz")
    assert product == pytest.approx(card["rc_ns"] * 1e-9, rel=5e-6)
    assert 1 / (2 * math.pi * product) == pytest.approx(card["f3db_from_rc_mhz"] * 1e6,
                                                        rel=5e-6)
    assert card["f3db"] == pytest.approx(card["f3db_from_rc_mhz"] * 1e6, rel=1e-5)

    # the card's rows: 5 curves of 181, 1001 ac points
    assert card["family_rows"] == sweep.implied_points(studies.FAMILY_NESTED)
    assert card["ac_rows"] == sweep.implied_points(studies.RC_AC)


def card_copy(tmp_path, old, new):
    text = (FIXTURES / "ngspice-survival-card.txt").read_text()
    assert old in text
    path = tmp_path / "card.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def test_card_with_a_figure_missing_fails(tmp_path):
    path = card_copy(tmp_path, "cmim = ", "cmim: ")
    with pytest.raises(studies.StudyError, match="'capacitance' matched 0 times"):
        studies.card_figures(path)


def test_card_with_a_figure_twice_fails(tmp_path):
    path = card_copy(tmp_path, "r = 1.018463e+04\n", "r = 1.018463e+04\nr = 1.0e+04\n")
    with pytest.raises(studies.StudyError, match="'resistance' matched 2 times"):
        studies.card_figures(path)


def test_card_with_a_garbled_figure_fails(tmp_path):
    path = card_copy(tmp_path, "f3db               =  7.56449e+07",
                     "f3db               =  7.56449e+0x")
    with pytest.raises(studies.StudyError, match="'f3db' is not a number"):
        studies.card_figures(path)


def test_card_missing_fails(tmp_path):
    with pytest.raises(studies.StudyError, match="card is missing"):
        studies.card_figures(tmp_path / "nothing.txt")


def test_half_power_of_an_ac_source_without_magnitude_fails():
    plot = read_raw(Path(__file__).parent / "cases" / "rawlog" / "ac_no_magnitude.raw")[0]
    assert np.all(plot.vector("v(out)") == 0)
    with pytest.raises(studies.StudyError, match="zero or not a number at 51 points"):
        studies.half_power(plot.scale, plot.vector("v(out)"))


# run name

def test_run_name_leaves_out_only_the_report(tmp_path):
    inside = studies.run_name("python -m amber_gate study", studies.spice.ROOT / "doc" / "x.md")
    outside = studies.run_name("python -m amber_gate study", tmp_path / "x.md")
    print(inside)
    assert re.fullmatch(r"\d{4}-\d\d-\d\d", inside["date"])
    assert inside["ngspice"].startswith("ngspice-45")
    assert inside["commit"].split()[0] == outside["commit"].split()[0]

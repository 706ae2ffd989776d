# Sweep counts and nested-sweep splitter tests

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from amber_gate import log, sweep
from amber_gate.raw import Plot, read_raw

CASES = Path(__file__).parent / "cases" / "rawlog"
FAMILY = "dc Vds 0 1.8 0.01 Vgs 0.6 1.8 0.3"
INNER = "dc Vds 0 1.8 0.01"

# commands of sweeps.spice, in the order of its plots
SWEEPS = ["dc Vin 0 1.8 0.07", "dc Vin 0 1.8 0.07 R2 1k 2.2k 0.25k", "dc Vin 1.8 0 -0.3",
          "ac oct 3 1k 1meg", "ac lin 11 1meg 2meg", "ac dec 7 1.5meg 3.3g"]


def shortened(plot, rows):
    return dataclasses.replace(plot, points=rows,
                               data={name: values[:rows] for name, values in plot.data.items()})


# numbers

@pytest.mark.parametrize("text, value", [("1.8", 1.8), ("10m", 10e-3), ("1meg", 1e6),
                                         ("1MEG", 1e6), ("5p", 5e-12), ("-0.3", -0.3),
                                         ("2.5e-3", 2.5e-3), (".5k", 500.0), ("1g", 1e9)])
def test_spice_number(text, value):
    assert sweep.spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["", "1.8.2", "10x", "m", "1e", "1,8", "nan"])
def test_spice_number_garbled(text):
    with pytest.raises(sweep.SweepError, match="not a SPICE number"):
        sweep.spice_number(text)


# row counts against real runs

def test_counts_equal_the_rows_ngspice_wrote():
    plots = read_raw(CASES / "sweeps.raw")
    assert len(plots) == len(SWEEPS)
    for plot, command in zip(plots, SWEEPS):
        print(f"{command}: {plot.points} rows")
        assert sweep.implied_points(command) == plot.points
        log.check_rows(plot, command)


def test_dc_values_equal_the_scale_ngspice_wrote():
    plots = read_raw(CASES / "sweeps.raw")

    # Compare to a few units in the last place, because ngspice's own number parser
    # rounds some decimal inputs (-0.3) differently from strtod
    for index in (0, 2):
        np.testing.assert_allclose(sweep.dc_sweeps(SWEEPS[index])[0].values(),
                                   plots[index].scale, rtol=0, atol=1e-15)


def test_step_that_does_not_divide_the_range():
    values = sweep.dc_sweeps("dc Vin 0 1.8 0.07")[0].values()
    assert len(values) == 26
    assert values[-1] == pytest.approx(1.75)


def test_card_family_count():
    assert sweep.implied_points(FAMILY) == 905
    assert sweep.implied_points("ac dec 200 10k 1G") == 1001


@pytest.mark.parametrize("command", SWEEPS[:2] + SWEEPS[3:5])
def test_row_count_one_short_or_past_fails(command):
    plot = read_raw(CASES / "sweeps.raw")[SWEEPS.index(command)]
    with pytest.raises(log.LogError, match=f"has {plot.points - 1} points"):
        log.check_rows(shortened(plot, plot.points - 1), command)

    # one row past the sweep
    extra = {name: np.append(values, values[-1]) for name, values in plot.data.items()}
    longer = dataclasses.replace(plot, points=plot.points + 1, data=extra)
    with pytest.raises(log.LogError, match=f"has {plot.points + 1} points"):
        log.check_rows(longer, command)


def test_row_count_against_a_sweep_one_point_longer():
    plot = read_raw(CASES / "sweeps.raw")[0]
    with pytest.raises(log.LogError, match="has 26 points, expected 27"):
        log.check_rows(plot, "dc Vin 0 1.82 0.07")
    with pytest.raises(log.LogError, match="has 26 points, expected 25"):
        log.check_rows(plot, "dc Vin 0 1.74 0.07")


def test_tran_rows_checked_by_end_time():
    plot = read_raw(CASES / "rc_tran.raw")[0]
    log.check_rows(plot, "tran 0.1n 20n")
    with pytest.raises(log.LogError, match="transient ends at"):
        log.check_rows(plot, "tran 0.1n 21n")


@pytest.mark.parametrize("command", ["", "op", "dc Vin 0 1.8", "dc Vin 0 1.8 0",
                                     "dc Vin 0 1.8 -0.1", "dc Vin 0 1.8 0.1 Vg 0 1",
                                     "ac dec 10 0 1meg", "ac dec 10 1meg 1k", "ac log 10 1 10",
                                     "ac dec ten 1 10", "dc Vin 0 1.8 0.1x",
                                     "tran 1p", "tran 1p -1n"])
def test_garbled_commands_fail(command):
    plot = read_raw(CASES / "sweeps.raw")[0]
    with pytest.raises(log.LogError):
        log.check_rows(plot, command)


# splitter

def test_split_card_family_equals_the_loop():
    curves = sweep.split_nested(read_raw(CASES / "family.raw")[0], FAMILY)
    loop = read_raw(CASES / "family_loop.raw")
    assert [curve.outer for curve in curves] == pytest.approx([0.6, 0.9, 1.2, 1.5, 1.8])
    assert len(loop) == 5
    for curve, plot in zip(curves, loop):
        assert plot.points == sweep.implied_points(INNER) == 181
        np.testing.assert_array_equal(curve.data["v(v-sweep)"], plot.scale)
        np.testing.assert_allclose(curve.data["v(g)"], curve.outer, rtol=0, atol=1e-12)

        # reltol 1e-7 in both runs: equal within 1e-9 of the current plus 1e-15 A
        split, alone = curve.data["i(vds)"], plot.vector("i(vds)")
        assert np.all(np.abs(split - alone) <= 1e-9 * np.abs(alone) + 1e-15)
        print(f"Vgs {curve.outer:.1f} V: largest difference {np.max(np.abs(split - alone)):.3g} A")

    # the card's cut: index 180 ends the first curve, 181 starts the second at Vds = 0
    scale = read_raw(CASES / "family.raw")[0].scale
    assert scale[180] == pytest.approx(1.8) and scale[181] == 0.0


def test_split_with_an_odd_step_and_a_resistor_outer_sweep():
    plot = read_raw(CASES / "sweeps.raw")[1]
    curves = sweep.split_nested(plot, SWEEPS[1])
    assert [curve.outer for curve in curves] == pytest.approx([1e3, 1.25e3, 1.5e3, 1.75e3, 2e3])
    single = read_raw(CASES / "sweeps.raw")[0]

    # check the curve at the default R2 of 3k is absent and each divider gain is R2/(1k+R2)
    for curve in curves:
        gain = curve.outer / (1e3 + curve.outer)
        np.testing.assert_allclose(curve.data["v(out)"], gain * single.scale, rtol=1e-9,
                                   atol=1e-12)


def test_split_vector_one_point_short_fails():
    plot = read_raw(CASES / "family.raw")[0]
    with pytest.raises(sweep.SweepError, match="has 904 points, and .* implies 5 curves of 181"):
        sweep.split_nested(shortened(plot, 904), FAMILY)


def test_split_vector_one_point_past_fails():
    plot = read_raw(CASES / "family.raw")[0]
    extra = {name: np.append(values, values[0]) for name, values in plot.data.items()}
    with pytest.raises(sweep.SweepError, match="has 906 points"):
        sweep.split_nested(dataclasses.replace(plot, points=906, data=extra), FAMILY)


def test_split_with_the_wrong_inner_count_fails():
    plot = read_raw(CASES / "family.raw")[0]

    # 905 rows as 181 curves of 5 would need a sweep of five Vds points
    with pytest.raises(sweep.SweepError):
        sweep.split_nested(plot, "dc Vds 0 1.8 0.45 Vgs 0.6 1.8 0.00666666")


def made_family(scale):
    scale = np.asarray(scale, dtype=float)
    return Plot(title="* made here", date="", name="DC transfer characteristic",
                flags=frozenset({"real"}), variables=[("v(v-sweep)", "voltage")],
                points=len(scale), data={"v(v-sweep)": scale}, path="made.raw")


def test_split_restart_just_inside_and_past_its_limit():
    inner = np.array([0.0, 0.5, 1.0])
    command = "dc Va 0 1 0.5 Vb 0 1 1"
    limit = sweep.RESTART_SHARE * 0.5
    assert len(sweep.split_nested(made_family(np.r_[inner, inner + 0.9 * limit]), command)) == 2
    with pytest.raises(sweep.SweepError, match="curve 1 \\(from point 3\\)"):
        sweep.split_nested(made_family(np.r_[inner, inner + 1.1 * limit]), command)


def test_split_finds_the_bad_curve_in_either_place():
    inner = np.array([0.0, 0.5, 1.0])
    command = "dc Va 0 1 0.5 Vb 0 1 1"
    with pytest.raises(sweep.SweepError, match="curve 0 "):
        sweep.split_nested(made_family(np.r_[0.0, 1.0, 0.5, inner]), command)
    with pytest.raises(sweep.SweepError, match="curve 1 "):
        sweep.split_nested(made_family(np.r_[inner, 0.0, 1.0, 0.5]), command)


def test_split_without_a_restart_fails():
    with pytest.raises(sweep.SweepError, match="curve 1"):
        sweep.split_nested(made_family([0.0, 0.5, 1.0, 1.5, 2.0, 2.5]),
                           "dc Va 0 1 0.5 Vb 0 1 1")


def test_split_of_a_nan_scale_fails():
    with pytest.raises(sweep.SweepError, match="off by nan"):
        sweep.split_nested(made_family([0.0, 0.5, 1.0, 0.0, float("nan"), 1.0]),
                           "dc Va 0 1 0.5 Vb 0 1 1")


def test_split_needs_a_nested_command():
    with pytest.raises(sweep.SweepError, match="not a nested dc sweep"):
        sweep.split_nested(made_family([0.0, 0.5, 1.0]), "dc Va 0 1 0.5")

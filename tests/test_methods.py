# Stimulus and waveform tests

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from amber_gate import cells, constraints, kit, methods, power, reference

TT = kit.corner("tt")
HEADER = kit.kit_header()
GRID_CASE = Path(__file__).parent / "cases" / "methods" / "grid_corner_sdfxtp_1.json"

# Maximum step and tstep (s) of the library method, the reference and the halved reference
GRIDS = {"library": (5e-12, 1e-12), "reference": (5e-13, 1e-13), "halved": (2.5e-13, 5e-14)}


def test_ramp_is_slew_over_the_threshold_span():
    assert methods.ramp(0.06, HEADER) == pytest.approx(0.1)


def test_pwl_places_each_edge_on_its_middle():
    edge = methods.Edge("A", 1, 2.0, 0.06)
    stimulus = methods.Stimulus({"A": 0}, [edge], edge, "Y", 1, 0, 5.0)
    points = methods.pwl("A", stimulus, 1.8, HEADER)
    assert points == [(0.0, 0.0), pytest.approx((1.95e-9, 0.0)), pytest.approx((2.05e-9, 1.8))]


def test_pwl_rejects_overlapping_or_empty_edges():
    first = methods.Edge("A", 1, 1.0, 0.6)
    second = methods.Edge("A", 0, 1.2, 0.6)
    stimulus = methods.Stimulus({"A": 0}, [first, second], first, "Y", 1, 0, 5.0)
    with pytest.raises(methods.MeasureFailure, match="overlap"):
        methods.pwl("A", stimulus, 1.8, HEADER)
    same = methods.Edge("A", 0, 1.0, 0.06)
    stimulus = methods.Stimulus({"A": 0}, [same], same, "Y", 1, 0, 5.0)
    with pytest.raises(methods.MeasureFailure, match="does not change"):
        methods.pwl("A", stimulus, 1.8, HEADER)


def test_inverter_stimulus_follows_the_sense():
    cell = cells.cell("inv_1")
    arc = cell.delay_arcs()[0]
    rise = methods.delay_stimulus(cell, TT, arc, "rise", 0.1, 0.01)
    assert rise.initial["A"] == 1 and rise.timed.level == 0
    assert (rise.before, rise.after) == (0, 1)
    fall = methods.delay_stimulus(cell, TT, arc, "fall", 0.1, 0.01)
    assert fall.initial["A"] == 0 and fall.timed.level == 1
    assert fall.stop > fall.timed.at + methods.ramp(0.1, HEADER) / 2


def test_latch_enable_stimulus_writes_the_opposite_value_first():
    cell = cells.cell("dlxtp_1")
    arc = [a for a in cell.delay_arcs() if a.related_pin == "GATE"][0]
    stimulus = methods.delay_stimulus(cell, TT, arc, "rise", 0.1, 0.01)
    assert stimulus.initial == {"D": 0, "GATE": 1}
    close, move, timed = stimulus.edges
    assert (close.pin, close.level) == ("GATE", 0)
    assert (move.pin, move.level) == ("D", 1)
    assert (timed.pin, timed.level) == ("GATE", 1) and timed is stimulus.timed
    assert close.at < move.at < timed.at


def test_charge_against_a_hand_calculation():
    # 1 mA for 2 ns is 2 pC
    time = np.linspace(0, 4e-9, 401)
    current = np.where((time >= 1e-9) & (time <= 3e-9), -1e-3, 0.0)
    plot = SimpleNamespace(scale=time, vector=lambda name: current)
    assert power.charge(plot, "A", 0.5) == pytest.approx(-2e-12, rel=0.01)
    with pytest.raises(methods.MeasureFailure, match="no samples"):
        power.charge(plot, "A", 5.0)


def test_output_edge_rejects_a_double_crossing():
    time = np.linspace(0, 3e-9, 301)
    value = np.where(time < 1e-9, 0.0, np.where(time < 1.5e-9, 1.8, np.where(time < 2e-9, 0.0, 1.8)))
    plot = SimpleNamespace(scale=time, vector=lambda name: value)
    with pytest.raises(methods.MeasureFailure, match="2 times rising"):
        methods.output_edge(plot, "Q", "rise", 0.5, 1.8, HEADER, methods.CHOSEN)


def test_stop_time_is_a_whole_number_of_steps_after_the_last_corner():
    edge = methods.Edge("A", 1, 2.0, 0.06)
    for stop, expected in ((5.0, 2.05e-9 + 590 * 5e-12), (4.999, 2.05e-9 + 590 * 5e-12),
                           (5.0051, 2.05e-9 + 592 * 5e-12)):
        stimulus = methods.Stimulus({"A": 0}, [edge], edge, "Y", 1, 0, stop)
        found = methods.stop_time(stimulus, cells.cell("inv_1"), 1.8, HEADER, 0.005)
        assert found == pytest.approx(expected, abs=1e-21)
        assert found >= stop * 1e-9


def test_flop_clock_edge_waits_for_the_written_bit_on_a_heavy_load():
    cell = cells.cell("sdfxtp_1")
    corner = kit.corner("tt")
    arc = cell.delay_arcs()[0]
    state = methods.delay_states(cell, arc, "fall")[0]
    header = kit.kit_header()
    settle = methods.SETTLE_NS["tt"]
    for load in (0.0005, 0.163):
        stimulus = methods.delay_stimulus(cell, corner, arc, "fall", 0.01, load, state)
        start = stimulus.timed.at - methods.ramp(0.01, header) / 2
        written = 2 * settle + methods.tail(corner, load)
        print(f"load {load} pF: timed CLK ramp starts at {start:.4f} ns, written bit settled "
              f"by {written:.4f} ns")
        assert start == pytest.approx(max(4 * settle, written))
        assert stimulus.timed.pin == "CLK" and stimulus.timed.level == 1
        assert (stimulus.before, stimulus.after) == (1, 0)
    with pytest.raises(methods.MeasureFailure, match="side state"):
        methods.delay_stimulus(cell, corner, arc, "fall", 0.01, 0.0005)


def test_stop_time_keeps_half_a_step_clear_of_every_corner():
    # Clock ramp ending at 4.5125 ns, GATE ramp ending at 6.25 ns, as in a dlclkp_1 hold run
    clock = [methods.Edge("CLK", 1, 1.125, 0.75), methods.Edge("CLK", 0, 3.8875, 0.75)]
    gate = methods.Edge("GATE", 0, 5.0, 1.5)
    stimulus = methods.Stimulus({"CLK": 0, "GATE": 1}, clock + [gate], clock[0], "GCLK", 0, 1,
                                7.26)
    cell = cells.cell("dlclkp_1")
    corners = [t for pin in cell.inputs for t, _ in methods.pwl_pairs(pin, stimulus, 1.8, HEADER)]
    assert max(corners) == pytest.approx(6.25e-9) and 4.5125e-9 in corners
    found = methods.stop_time(stimulus, cell, 1.8, HEADER, 0.005)
    print(f"stop moved to {found:.6g} s")

    # A whole step after the last corner is half a step after the clock corner, so the stop
    # moves on by a quarter step
    assert found == pytest.approx(6.25e-9 + 202.25 * 5e-12, abs=1e-21)
    assert not methods.half_step_off(found, 4.5125e-9, 5e-12)
    assert methods.half_step_off(6.25e-9 + 202 * 5e-12, 4.5125e-9, 5e-12)


def test_half_step_margin_limits():
    step = 5e-12
    assert methods.half_step_off(1e-9 + 10.5 * step, 1e-9, step)
    assert methods.half_step_off(1e-9 + 10.509 * step, 1e-9, step)
    assert not methods.half_step_off(1e-9 + 10.511 * step, 1e-9, step)
    assert not methods.half_step_off(1e-9 + 10.489 * step, 1e-9, step)
    assert not methods.half_step_off(1e-9 + 11 * step, 1e-9, step)


def grid_case():
    case = json.loads(GRID_CASE.read_text())
    corners = [float(time) for text in case["pwl"].values() for time in text.split()[::2]]
    return case, corners


def test_grid_moves_the_clock_corner_of_the_failing_reference_run():
    case, corners = grid_case()
    for name, (max_step, step) in GRIDS.items():
        moved, stop = methods.clear_of_grid(corners, case["stop_s"], max_step, step)
        print(f"{name}: moved {moved}, stop {stop!r}")
        assert stop == pytest.approx(case["stop_s"], abs=methods.GRID_AFTER_S)
        if name == "reference":
            # Check that the clock ramp ends 1119.5 steps after the SCD ramp
            assert (4.310036e-9 - 3.750286e-9) / max_step == pytest.approx(1119.5)
            assert list(moved) == [4.310036e-9]
            assert 4.310036e-9 - moved[4.310036e-9] == pytest.approx(methods.GRID_LEAD_S, rel=1e-3)
        else:
            assert moved == {}


def test_grid_moves_a_corner_on_the_time_zero_grid():
    # The first step is tstep/100 and doubles to 512 of them, so the grid starts 0.024 of a
    # maximum step past zero when tstep is a fifth of it
    for name, (max_step, step) in GRIDS.items():
        on_grid = float(f"{(2001 + 0.024) * max_step:.6e}")
        off_grid = float(f"{(2001 + 0.524) * max_step:.6e}")
        for ramp, expected in ((on_grid, True), (off_grid, False)):
            moved, _ = methods.clear_of_grid([ramp, ramp + 1e-10], ramp + 6e-10, max_step, step)
            print(f"{name}: ramp at {ramp!r} s, moved {moved}")
            assert (ramp in moved) == expected


def test_grid_moves_a_corner_after_a_short_landing():
    # A flat corner 0.02 steps past a grid point is reached with a cut step of 10 fs, after
    # which the grid restarts at 20 fs and lies 0.24 of a step past that corner
    max_step, step = GRIDS["reference"]
    first, second, ramp = 2.0e-9, 2.15026e-9, 2.65038e-9
    assert (second - first) / max_step == pytest.approx(300.52)
    assert (ramp - second) / max_step == pytest.approx(1000.24)
    moved, _ = methods.clear_of_grid([first, second, ramp, ramp + 1e-10], 3.25e-9, max_step, step)
    print(f"moved {moved}")
    assert list(moved) == [ramp]


def test_grid_moves_a_half_step_corner_of_the_library_method():
    # At 5 ps the grid falls short of this corner by less than ngspice's least breakpoint gap,
    # so ngspice drops the corner and the grid runs on to the stop
    max_step, step = GRIDS["library"]
    moved, stop = methods.clear_of_grid([1.239968e-9, 6.547468e-9, 6.647468e-9], 7.152468e-9,
                                        max_step, step)
    print(f"moved {moved}, stop {stop!r}")
    assert list(moved) == [6.547468e-9] and stop == 7.152468e-9


def test_grid_moves_are_small_and_final():
    cell = cells.cell("sdfxtp_1")
    arc = next(a for a in cell.arcs if a.pin == "SCD" and a.timing_type == "setup_rising")
    rows = {"library": methods.CHOSEN, "reference": reference.REFERENCE,
            "halved": reference.HALVED}
    for name, row in rows.items():
        moves = 0
        for direction in ("rise", "fall"):
            point = constraints.Point(arc, direction, 1.1858132539057964, 1.0501718357961876)
            case = constraints.cases(cell, point)[0]
            # Walk the offsets of the failing reference sweep, 1 ps apart
            for offset in 0.4367152048893126 + 0.001 * np.arange(-200, 200):
                stimulus = constraints.flop_stimulus(cell, TT, point, case, offset, 0.0005)
                pairs, stop = methods.run_pairs(stimulus, cell, TT.vdd, HEADER, row)
                plain = {pin: methods.pwl_pairs(pin, stimulus, TT.vdd, HEADER)
                         for pin in cell.inputs}

                # Check that corners only move earlier, by a few GRID_LEAD_S at most
                for pin in cell.inputs:
                    for (old, level), (new, same) in zip(plain[pin], pairs[pin]):
                        assert level == same and 0 <= old - new <= 4 * methods.GRID_LEAD_S
                        moves += old != new
                assert stop == methods.stop_time(stimulus, cell, TT.vdd, HEADER,
                                                 row.max_step_ns)

                # Walk again and find nothing more to move
                corners = [time for found in pairs.values() for time, _ in found]
                again, end = methods.clear_of_grid(corners, stop, row.max_step_ns * 1e-9,
                                                   row.step_ns * 1e-9)
                assert again == {} and end == stop
        print(f"{name}: {moves} corners moved over 800 runs")


def test_corner_text_keeps_six_decimals_unless_moved():
    assert methods.corner_text(4.310036e-9) == "4.310036e-09"
    assert methods.corner_text(0.0) == "0.000000e+00"
    moved = 4.310036e-9 - methods.GRID_LEAD_S
    assert methods.corner_text(moved) == "4.310035990000e-09"
    assert float(methods.corner_text(moved)) == pytest.approx(moved, abs=1e-21)

# meas-deck method tests

import pytest

from amber_gate import cells, kit, measdeck, methods, spice

GOOD_LOG = """
Note: No compatibility mode selected!

Circuit: * amber-gate testbench: sky130_fd_sc_hd__inv_1 at tt

 Reference value :  0.00000e+00
No. of Data Rows : 143
@@amber-gate-plot@@ tran1
delay               =  9.287199e-11 targ=  6.762053e-10 trig=  5.833334e-10
slew_lower          =  6.468715e-10
slew_upper          =  7.097252e-10
level_before        =  4.642605e-09
level_end           =  1.800000e+00
Note: Simulation executed from .control section 
"""

DELAY_LINE = "delay               =  9.287199e-11 targ=  6.762053e-10 trig=  5.833334e-10"

CHECK = methods.Method("check", "linear", 0.001, "reltol=1e-4")
SLEW_NS = 0.1
LOAD_PF = 0.005
DELAY_BOUND_NS = 0.001
SLEW_BOUND_NS = 0.002


@pytest.fixture(scope="module")
def inverter():
    cell = cells.cell("inv_1")
    return cell, kit.corner("tt"), cell.delay_arcs()[0]


@pytest.fixture(scope="module")
def session(inverter, tmp_path_factory):
    cell, corner, _ = inverter
    session = methods.open_session(cell, corner, tmp_path_factory.mktemp("session"), CHECK)
    yield session
    session.close()


@pytest.fixture(scope="module")
def batch_points(inverter, tmp_path_factory):
    cell, corner, arc = inverter
    points = {}
    for direction in ("rise", "fall"):
        folder = tmp_path_factory.mktemp(f"meas_{direction}")
        points[direction] = measdeck.measure_delay(cell, corner, arc, direction, SLEW_NS,
                                                   LOAD_PF, folder)
    return points


# Log parsing

def test_a_clean_log_parses():
    values = measdeck.read_log(GOOD_LOG)
    print("values:", values)
    assert values == {"delay": 9.287199e-11, "slew_lower": 6.468715e-10,
                      "slew_upper": 7.097252e-10, "level_before": 4.642605e-09,
                      "level_end": 1.8}


@pytest.mark.parametrize("text, reason", [
    (GOOD_LOG.replace(DELAY_LINE + "\n", ""), "printed 0 times"),
    (GOOD_LOG.replace(DELAY_LINE, DELAY_LINE + "\n" + DELAY_LINE), "printed 2 times"),
    (GOOD_LOG.replace("9.287199e-11", "9.28x199e-11"), "not a number"),
    (GOOD_LOG.replace("9.287199e-11", "nan"), "not a finite number"),
    (GOOD_LOG.replace(DELAY_LINE, " meas tran delay trig v(a) val=0.9 fall=1 targ v(y) "
                                  "val=0.9 rise=1 failed!"), "failed measurement"),
], ids=["missing", "twice", "garbled", "nan", "failed"])
def test_a_bad_log_fails(text, reason):
    with pytest.raises(methods.MeasureFailure, match=reason) as failure:
        measdeck.read_log(text)
    print("rejected:", failure.value)


def test_a_log_with_a_nonzero_exit_fails():
    with pytest.raises(methods.MeasureFailure, match="exit status 1"):
        measdeck.read_log(GOOD_LOG, exit_status=1)


@pytest.mark.parametrize("marker, reason", [
    ("@@amber-gate-plot@@ dc1", "not on a tran plot"),
    ("@@amber-gate-plot@@ op1", "not on a tran plot"),
    ("", "0 plot marker lines"),
], ids=["dc", "op", "none"])
def test_meas_on_a_plot_other_than_tran_fails(marker, reason):
    text = GOOD_LOG.replace("@@amber-gate-plot@@ tran1", marker)
    with pytest.raises(methods.MeasureFailure, match=reason) as failure:
        measdeck.read_log(text)
    print("rejected:", failure.value)


# Output levels

@pytest.mark.parametrize("level, what", [(0, "before the timed edge"), (1, "at the end")])
def test_levels_against_the_rail_margin(level, what):
    vdd = 1.8
    outside = methods.RAIL_MARGIN * 1.001
    inside = methods.RAIL_MARGIN * 0.999
    away = 1 if level == 0 else -1
    measdeck.expect_level((level + away * inside) * vdd, level, vdd, what)
    with pytest.raises(methods.MeasureFailure, match=what):
        measdeck.expect_level((level + away * outside) * vdd, level, vdd, what)
    print(f"level {level}: {inside:.4f} of VDD passes, {outside:.4f} fails")


# Real runs

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_meas_deck_matches_a_fine_session_step(inverter, session, batch_points, direction):
    cell, corner, arc = inverter
    point = batch_points[direction]
    delay, transition = methods.measure_delay(session, cell, corner, arc, direction, SLEW_NS,
                                              LOAD_PF, CHECK)
    print(f"{direction}: delay meas-deck {point.delay * 1e3:.3f} ps, "
          f"fine step {delay * 1e3:.3f} ps; slew meas-deck {point.transition * 1e3:.3f} ps, "
          f"fine step {transition * 1e3:.3f} ps")
    assert point.delay == pytest.approx(delay, abs=DELAY_BOUND_NS)
    assert point.transition == pytest.approx(transition, abs=SLEW_BOUND_NS)


def test_a_failed_meas_with_exit_status_zero_fails(inverter, tmp_path, monkeypatch):
    cell, corner, arc = inverter
    run = spice.run_batch_timed
    runs = []

    def recorded(deck, folder):
        runs.append(run(deck, folder))
        return runs[-1]

    monkeypatch.setattr(spice, "run_batch_timed", recorded)

    # Stop the run just after the input midpoint, before the output crosses
    monkeypatch.setattr(methods, "tail", lambda corner, load: -0.05)
    with pytest.raises(methods.MeasureFailure, match="failed measurement") as failure:
        measdeck.measure_delay(cell, corner, arc, "rise", SLEW_NS, LOAD_PF, tmp_path)
    print("rejected:", failure.value)

    verdict, _, _ = runs[0]
    print(f"ngspice exit status {verdict.exit_status}")
    assert len(runs) == 1 and verdict.exit_status == 0


# CPU time

def test_cpu_time_of_batch_runs_and_sessions(inverter, session, batch_points, tmp_path):
    cell, corner, arc = inverter
    for direction, point in batch_points.items():
        print(f"meas-deck {direction}: {point.cpu_s:.3f} s CPU")
        assert point.cpu_s > 0

    # Run up to 20 transients, because /proc counts CPU in clock ticks of 10 ms and one
    # inverter transient can take less than a tick.
    before = session.cpu_seconds()
    for count in range(1, 21):
        methods.measure_delay(session, cell, corner, arc, "rise", SLEW_NS, LOAD_PF, CHECK)
        after = session.cpu_seconds()
        if after > before:
            break
    print(f"session: {before:.2f} s CPU before, {after:.2f} s after {count} transients")
    assert after > before

    closed = spice.Session(tmp_path)
    closed.close()
    with pytest.raises(spice.SpiceError, match="has ended"):
        closed.cpu_seconds()


# PWL corners off the time grid

@pytest.mark.parametrize("name", ["meas-deck", "meas-deck-5p"])
def test_meas_deck_takes_its_corners_and_stop_from_the_grid_walk(inverter, tmp_path,
                                                                 monkeypatch, name):
    cell, corner, arc = inverter
    method = methods.METHODS[name]
    walked = []

    # Move the last corner as a corner on the grid would be moved, and keep the deck
    def clear_of_grid(corners, stop, max_step, step):
        walked.append((max_step, step))
        last = max(corners)
        return {last: last - methods.GRID_LEAD_S}, stop

    def run_batch_timed(deck, folder):
        decks.append(deck)
        raise spice.SpiceError("deck kept, not run")
    decks = []
    monkeypatch.setattr(methods, "clear_of_grid", clear_of_grid)
    monkeypatch.setattr(spice, "run_batch_timed", run_batch_timed)
    with pytest.raises(methods.MeasureFailure, match="deck kept"):
        measdeck.measure_delay(cell, corner, arc, "rise", SLEW_NS, LOAD_PF, tmp_path, None,
                               method)
    stimulus = methods.delay_stimulus(cell, corner, arc, "rise", SLEW_NS, LOAD_PF)
    pairs, stop = methods.run_pairs(stimulus, cell, corner.vdd, kit.kit_header(), method)
    text = methods.pwl_text(pairs["A"])
    print(f"{name}: walked at {walked[0]}, A pwl({text}), stop {stop!r}")
    assert walked[0] == ((method.max_step_ns or method.step_ns) * 1e-9, method.step_ns * 1e-9)
    assert f"Vin_a a 0 pwl({text})" in decks[0]
    assert len(text.split()[-2]) > len("0.000000e+00")
    assert f"tran {measdeck.seconds(method.step_ns)} {stop:.12g}" in decks[0]

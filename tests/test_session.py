# ngspice session tests

import json
import os
import resource
import time
from pathlib import Path

import pytest

from amber_gate import cells, constraints, kit, methods, reference, spice

GRID_CASE = Path(__file__).parent / "cases" / "methods" / "grid_corner_sdfxtp_1.json"


def resident_kb(pid):
    with open(f"/proc/{pid}/status") as status:
        for line in status:
            if line.startswith("VmRSS:"):
                return int(line.split()[1])
    raise AssertionError("no VmRSS line for the ngspice process")


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    cell = cells.cell("inv_1")
    corner = kit.corner("tt")
    folder = tmp_path_factory.mktemp("session")
    session = methods.open_session(cell, corner, folder)
    yield cell, corner, session
    session.close()


def test_session_memory_and_threads(inverter):
    cell, corner, session = inverter
    arc = cell.delay_arcs()[0]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_before = os.times()
    wall_before = time.monotonic()
    sizes = []
    for point in range(20):
        load = 0.0005 + 0.002 * point
        methods.measure_delay(session, cell, corner, arc, "rise", 0.05, load)
        sizes.append(resident_kb(session.process.pid))
        print(f"point {point}: resident {sizes[-1]} kB")

    # Allow a little noise, but no growth with the point count
    assert max(sizes[10:]) <= max(sizes[:10]) + 1024, sizes

    # One thread: ngspice's user time stays within 10 % of the wall time it had
    with open(f"/proc/{session.process.pid}/stat") as stat:
        fields = stat.read().rsplit(")", 1)[1].split()
    ticks = os.sysconf("SC_CLK_TCK")
    user_s = int(fields[11]) / ticks
    start_s = int(fields[19]) / ticks
    with open("/proc/uptime") as uptime:
        alive_s = float(uptime.read().split()[0]) - start_s
    print(f"ngspice user {user_s:.2f} s over {alive_s:.2f} s alive")
    assert user_s <= 1.10 * alive_s
    assert usage is not None and cpu_before is not None and wall_before > 0


def test_each_step_makes_a_new_plot(inverter):
    cell, corner, session = inverter
    arc = cell.delay_arcs()[0]
    methods.measure_delay(session, cell, corner, arc, "fall", 0.05, 0.001)

    # A transient that cannot start leaves no plot, so the step must fail
    with pytest.raises(spice.SpiceError):
        session.tran(1e-12, -1e-9, 1e-12, methods.vectors(cell))
    assert session.current_plot() == "const"

    # The session goes on after the failed step
    delay, slew = methods.measure_delay(session, cell, corner, arc, "fall", 0.05, 0.001)
    assert 0 < delay < 0.1 and 0 < slew < 0.1


def test_unknown_command_fails(inverter):
    _, _, session = inverter
    with pytest.raises(spice.SpiceError):
        session.checked("alter @vin_nokit[pwl] = [ 0 0 1 0 ]")


def test_session_keeps_only_saved_vectors(inverter):
    cell, _, session = inverter
    session.command("destroy all")
    session.checked("tran 1p 0.2n")
    listing = session.command("display")
    names = [line.split(":")[0].strip() for line in listing.splitlines() if " long" in line]
    print("vectors in memory:", names)
    assert sorted(names) == sorted(["time", "a", "y", "vin_a#branch", "vvpwr#branch",
                                   "vvpb#branch"])
    session.command("destroy all")


def test_stop_half_a_step_after_the_last_corner(tmp_path):
    # inv_1 with A rising from 0.5 ns to 1.7615 ns and 0.181284 pF on Y
    cell = cells.cell("inv_1")
    corner = kit.corner("tt")
    arc = cell.delay_arcs()[0]
    slew = 1.2615 * 0.6
    stimulus = methods.delay_stimulus(cell, corner, arc, "fall", slew, 0.181284)
    header = kit.kit_header()
    assert methods.pwl_pairs("A", stimulus, corner.vdd, header)[-1] == (1.7615e-9, 1.8)
    session = methods.open_session(cell, corner, tmp_path)
    try:
        # Show the hazard: 1006.5 maximum steps after the corner, ngspice gives up
        session.checked("alter @vin_a[pwl] = [ 0 0 5e-10 0 1.7615e-09 1.8 ]")
        session.checked("alter cload_y = 1.81284e-13")
        with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
            session.tran(1e-12, 6.794e-09, 5e-12, methods.vectors(cell))

        # Run the same point with the stop on a whole step
        stop = methods.stop_time(stimulus, cell, corner.vdd, header, 0.005)
        print(f"stop {stimulus.stop:.6g} ns moved to {stop:.6g} s")
        assert stop == pytest.approx(1.7615e-9 + 1007 * 5e-12, abs=1e-21)
        plot = methods.simulate(session, cell, corner, stimulus, {"Y": 0.181284})
        assert plot.scale[-1] == pytest.approx(stop, abs=1e-21)
    finally:
        session.close()


def test_stop_half_a_step_after_an_earlier_corner(tmp_path):
    # dlclkp_1 hold run: CLK ramp ends at 4.5125 ns, GATE ramp at 6.25 ns
    cell = cells.cell("dlclkp_1")
    corner = kit.corner("tt")
    clock = [methods.Edge("CLK", 1, 1.125, 0.75), methods.Edge("CLK", 0, 3.8875, 0.75)]
    gate = methods.Edge("GATE", 0, 5.0, 1.5)
    stimulus = methods.Stimulus({"CLK": 0, "GATE": 1}, clock + [gate], clock[0], "GCLK", 0, 1,
                                7.265)
    header = kit.kit_header()
    session = methods.open_session(cell, corner, tmp_path)
    try:
        # Show the hazard: a whole number of steps after the last corner, but 550.5 after
        # the clock's, and ngspice gives up at the stop
        for pin in cell.inputs:
            pairs = " ".join(f"{t:.6e} {v:.6g}"
                             for t, v in methods.pwl(pin, stimulus, corner.vdd, header))
            session.checked(f"alter @vin_{pin.lower()}[pwl] = [ {pairs} ]")
        session.checked("alter cload_gclk = 5e-16")
        with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
            session.tran(1e-12, 7.265e-09, 5e-12, methods.vectors(cell))

        # Run the same stimulus with the moved stop
        stop = methods.stop_time(stimulus, cell, corner.vdd, header, 0.005)
        print(f"stop {stimulus.stop:.6g} ns moved to {stop:.6g} s")
        assert stop == pytest.approx(6.25e-9 + 203.25 * 5e-12, abs=1e-21)
        plot = methods.simulate(session, cell, corner, stimulus, {"GCLK": 0.0005})
        assert plot.scale[-1] == pytest.approx(stop, abs=1e-21)
    finally:
        session.close()


def test_reference_run_with_a_corner_on_the_time_grid(tmp_path, monkeypatch):
    # sdfxtp_1 SCD setup_rising, falling data, point 3 of the method comparison, at the first
    # offset of the reference sweep, written when the flop stimulus waited 1.5 settling times
    # after the side moves
    monkeypatch.setattr(constraints, "WAIT_SETTLES", 1.5)
    case = json.loads(GRID_CASE.read_text())
    cell = cells.cell(case["cell"])
    corner = kit.corner("tt")
    header = kit.kit_header()
    arc = next(a for a in cell.arcs if (a.pin, a.related_pin, a.timing_type)
               == (case["pin"], case["related_pin"], case["timing_type"]))
    point = constraints.Point(arc, case["direction"], case["related_slew_ns"],
                              case["data_slew_ns"])
    stimulus = constraints.flop_stimulus(cell, corner, point, constraints.cases(cell, point)[0],
                                         case["offset_ns"], case["load_pf"])

    # Check that the committed PWL is what the stimulus writes before the walk
    for pin, text in case["pwl"].items():
        written = " ".join(f"{t:.6e} {v:.6g}" for t, v in methods.pwl_pairs(pin, stimulus,
                                                                          corner.vdd, header))
        assert written == text
    session = methods.open_session(cell, corner, tmp_path, reference.REFERENCE)
    try:
        # Show the hazard: the clock ramp ends 1119.5 steps after the SCD ramp
        for pin, text in case["pwl"].items():
            session.checked(f"alter @vin_{pin.lower()}[pwl] = [ {text} ]")
        session.checked(f"alter cload_q = {case['load_pf'] * 1e-12:.6e}")
        _, step, stop, _, max_step = case["tran"].split()
        print(f"old stimulus: {case['tran']}")
        with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
            session.tran(float(step), float(stop), float(max_step), methods.vectors(cell))

        # Run the same stimulus with the clock corner moved off the grid
        pairs, stop = methods.run_pairs(stimulus, cell, corner.vdd, header,
                                            reference.REFERENCE)
        print(f"moved clock corner: {pairs['CLK'][-1][0]!r} s")
        plot = methods.simulate(session, cell, corner, stimulus, {"Q": case["load_pf"]},
                                reference.REFERENCE)
        print(f"ran to {plot.scale[-1]!r} s in {len(plot.scale)} points")
        assert plot.scale[-1] == pytest.approx(stop, abs=1e-21)
    finally:
        session.close()


# Inverter runs with flat corners before one 0.1 ns ramp on A: a half step after a corner,
# the grid after a short landing, the grid from time zero, and half steps whose dropped
# corner carries the grid on to the ramp's end or to the stop
GRID_RUNS = {
    "reference, half step": (reference.REFERENCE, [6.631495e-9], 6.911245e-9, 7.51137e-9),
    "reference, short landing": (reference.REFERENCE, [2.0e-9, 2.15026e-9], 2.65038e-9,
                                 3.250505e-9),
    "halved, time zero": (reference.HALVED, [], 2.757506e-9, 3.357568e-9),
    "halved, ramp end after a dropped corner": (reference.HALVED, [6e-10], 7.96625e-10,
                                                1.296688e-9),
    "library, stop after a dropped corner": (methods.CHOSEN, [1.239968e-9], 6.547468e-9,
                                             7.152468e-9),
}


@pytest.mark.parametrize("name", list(GRID_RUNS))
def test_corner_on_the_time_grid_stops_the_run(tmp_path, name):
    method, flats, ramp, stop = GRID_RUNS[name]
    cell = cells.cell("inv_1")
    corner = kit.corner("tt")
    step, max_step = method.step_ns * 1e-9, method.max_step_ns * 1e-9
    corners = flats + [ramp, ramp + 1e-10]
    session = methods.open_session(cell, corner, tmp_path, method)
    try:
        session.checked("alter cload_y = 5e-15")

        def run(times, end):
            levels = [0.0] * (len(times) - 1) + [1.8]
            text = " ".join(f"{methods.corner_text(t)} {v:g}" for t, v in zip(times, levels))
            session.checked(f"alter @vin_a[pwl] = [ 0 0 {text} ]")
            return session.tran(step, end, max_step, methods.vectors(cell))

        # Show the hazard with the corners as written
        print(f"{name}: corners {corners}, stop {stop!r}")
        with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
            run(corners, stop)

        # Run with the corners moved off the grid
        moved, end = methods.clear_of_grid(corners, stop, max_step, step)
        print(f"{name}: moved {moved}")
        assert moved and all(0 < old - new < 2 * methods.GRID_LEAD_S
                             for old, new in moved.items())
        plot = run([moved.get(t, t) for t in corners], end)
        assert plot.scale[-1] == pytest.approx(end, abs=1e-21)
    finally:
        session.close()

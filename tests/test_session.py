# ngspice session tests

import os
import resource
import time

import pytest

from amber_gate import cells, kit, methods, spice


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
    assert sorted(names) == sorted(["time", "a", "y", "vin_a#branch", "vvpwr#branch"])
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

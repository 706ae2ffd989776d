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


def test_stop_time_that_ngspice_could_not_reach(tmp_path):
    # This run stopped with "Timestep too small" at its unrounded stop time
    cell = cells.cell("dlxtp_1")
    session = methods.open_session(cell, kit.corner("tt"), tmp_path)
    try:
        session.checked("alter @vin_d[pwl] = [ 0.000000e+00 0 5.000000e-10 0 6.187500e-10 1.8 ]")
        session.checked("alter @vin_gate[pwl] = [ 0.000000e+00 1.8 5.638203e-10 1.8 "
                        "7.846536e-10 0 ]")
        session.checked("alter cload_q = 5.000000e-16")
        plot = session.tran(1e-12, 1.79715360006e-09, 5e-12, methods.vectors(cell))
        print(f"ran to {plot.scale[-1]:.6g} s")
        assert plot.scale[-1] == pytest.approx(1.798e-9, abs=1e-21)
    finally:
        session.close()

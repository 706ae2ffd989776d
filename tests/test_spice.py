# Batch runner and worker count tests

import os

import pytest

from amber_gate import spice

FAILING_MEAS = """* rc with a measurement that cannot succeed
.temp 25
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 5n
meas tran never when v(out)=2 rise=1
.endc
.end
"""


def test_jobs_follow_the_environment(monkeypatch):
    monkeypatch.delenv("AMBER_GATE_JOBS", raising=False)
    assert spice.jobs() == (os.cpu_count() or 1)
    monkeypatch.setenv("AMBER_GATE_JOBS", "2")
    assert spice.jobs() == 2
    for value in ("0", "-1", "two", ""):
        monkeypatch.setenv("AMBER_GATE_JOBS", value)
        with pytest.raises(spice.SpiceError, match="AMBER_GATE_JOBS"):
            spice.jobs()


def test_batch_run_fails_on_a_failed_measurement(tmp_path):
    verdict, text = spice.run_batch(FAILING_MEAS, tmp_path)
    assert verdict.exit_status == 0
    assert not verdict.ok and verdict.reason == "failed measurement"
    assert (tmp_path / "ngspice.out").read_text() == text


def test_environment_keeps_one_thread():
    assert spice.environment()["OMP_NUM_THREADS"] == "1"

# Crossing tests

import numpy as np
import pytest

from amber_gate import crossing


def uneven_time(count=40, stop=1.0):
    steps = 1.0 + 0.5 * np.sin(np.arange(count))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_cubic_is_exact_on_a_cubic():
    time = uneven_time()
    value = (time - 0.37) ** 3 + 0.1 * (time - 0.37)
    assert crossing.cubic(time, value, 0.0, "rise") == pytest.approx(0.37, abs=1e-12)
    linear = crossing.linear(time, value, 0.0, "rise")
    assert abs(linear - 0.37) < 0.01


def test_sine_crossing_linear_and_cubic():
    time = uneven_time(60, 2.0)
    value = np.sin(2 * np.pi * time / 1.6 + 0.3)
    exact = (np.pi - 0.3) / (2 * np.pi) * 1.6
    assert crossing.cubic(time, value, 0.0, "fall") == pytest.approx(exact, abs=1e-5)
    assert crossing.linear(time, value, 0.0, "fall") == pytest.approx(exact, abs=2e-3)
    assert abs(crossing.cubic(time, value, 0.0, "fall") - exact) < \
        abs(crossing.linear(time, value, 0.0, "fall") - exact)


def test_crossing_in_last_interval():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = time ** 3 / 64.0
    level = 3.5 ** 3 / 64.0
    assert crossing.cubic(time, value, level, "rise") == pytest.approx(3.5, abs=1e-12)
    assert 3.0 < crossing.linear(time, value, level, "rise") < 4.0


def test_crossing_in_first_interval():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = 1.0 - time ** 3 / 64.0
    level = 1.0 - 0.5 ** 3 / 64.0
    assert crossing.cubic(time, value, level, "fall") == pytest.approx(0.5, abs=1e-12)


def test_after_skips_earlier_crossings():
    time = np.linspace(0.0, 4.0, 401)
    value = np.sin(np.pi * time)
    assert crossing.linear(time, value, 0.5, "rise", after=1.5) == pytest.approx(2 + 1 / 6, abs=1e-4)
    assert crossing.cubic(time, value, 0.5, "rise") == pytest.approx(1 / 6, abs=1e-6)


def test_never_crossing_fails():
    time = np.linspace(0.0, 1.0, 11)
    value = 0.4 * time
    with pytest.raises(crossing.CrossingError, match="never crosses"):
        crossing.linear(time, value, 0.5, "rise")
    with pytest.raises(crossing.CrossingError, match="never crosses"):
        crossing.cubic(time, value, 0.5, "rise")
    with pytest.raises(crossing.CrossingError, match="never crosses"):
        crossing.cubic(time, 1 - value, 0.5, "rise")


def test_garbled_waveforms_fail():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(crossing.CrossingError, match="non-finite"):
        crossing.linear(time, np.where(time > 0.5, np.nan, time), 0.5, "rise")
    with pytest.raises(crossing.CrossingError, match="increasing"):
        crossing.linear(time[::-1], time, 0.5, "rise")
    with pytest.raises(crossing.CrossingError, match="equal length"):
        crossing.linear(time, time[:-1], 0.5, "rise")
    with pytest.raises(crossing.CrossingError, match="direction"):
        crossing.linear(time, time, 0.5, "up")
    with pytest.raises(crossing.CrossingError, match="four samples"):
        crossing.cubic(time[:3], time[:3], 0.05, "rise")

# Progress line tests

import pytest

from amber_gate.progress import Tracker, counted, duration


def test_time_left_comes_from_each_kind_of_point():
    tracker = Tracker("dlxtp_1", "tt", 2)
    tracker.expect("D_Q", "delay point", 10)
    tracker.expect("GATE_D_setup", "grid point", 4)

    # Take the delay rate for the grid points until one has run
    line = tracker.finished("D_Q", "delay point", 5, 0, 5, 10.0)
    print(line)
    assert "D_Q round 0: 5 delay points, 5 of 14 points done, 5 transients, 10 s CPU so far" \
        in line
    assert "about 18 s CPU (9 s on 2 workers) left for 9 planned points" in line

    line = tracker.finished("GATE_D_setup", "grid point", 2, 0, 40, 30.0)
    print(line)
    assert "7 of 14 points done" in line
    assert "about 30 s CPU (15 s on 2 workers) left for 7 planned points" in line


def test_a_later_round_adds_points_without_negative_counts():
    tracker = Tracker("inv_1", "tt", 1)
    tracker.expect("A_Y", "delay point", 4)
    tracker.finished("A_Y", "delay point", 4, 0, 4, 1.0)
    line = tracker.finished("A_Y", "delay point", 6, 1, 10, 2.5)
    print(line)
    assert "round 1: 6 delay points, 10 of 10 points done" in line
    assert "left" not in line
    assert tracker.left() == {"delay point": 0}


@pytest.mark.parametrize("seconds, text", [(89, "89 s"), (90, "2 min"), (5399, "90 min"),
                                           (5400, "1.5 h")])
def test_durations(seconds, text):
    assert duration(seconds) == text


@pytest.mark.parametrize("count, noun, text", [
    (12, "pulse search", "12 pulse searches"), (1, "pulse search", "1 pulse search"),
    (2, "grid point", "2 grid points"), (1, "capacitance run", "1 capacitance run"),
    (0, "delay point", "0 delay points"), (3, "box", "3 boxes"), (2, "batch", "2 batches")])
def test_counted_nouns(count, noun, text):
    assert counted(count, noun) == text


def test_pulse_line_reads_searches():
    tracker = Tracker("dlclkp_1", "tt", 2)
    tracker.expect("pulses", "pulse search", 12)
    line = tracker.finished("pulses", "pulse search", 12, 0, 40, 20.0)
    print(line)
    assert "round 0: 12 pulse searches, 12 of 12 points done" in line
    assert "searchs" not in line

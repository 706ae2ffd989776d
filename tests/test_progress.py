# Progress line tests

import pytest

from amber_gate.progress import Tracker, duration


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

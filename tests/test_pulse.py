# Minimum pulse width tests

from pathlib import Path

import pytest

from amber_gate import cells, constraints, kit, liberty, measdeck, methods, pulse, raw, spice
from amber_gate.constraints import BracketError
from amber_gate.methods import MeasureFailure

TT = kit.corner("tt")
HEADER = kit.kit_header()
ROOT = Path(__file__).resolve().parent.parent


def jobs(cell, pin, level):
    return [(case.job, case.direction) for case in pulse.cases(cell, pin, level)]


# Jobs

def test_flop_captures_after_either_pulse():
    assert jobs(cells.SDFXTP_1, "CLK", 1) == [("first", "rise"), ("first", "fall")]
    assert jobs(cells.SEDFXTP_1, "CLK", 0) == [("second", "rise"), ("second", "fall")]


def test_latch_passes_d_in_its_open_pulse_and_holds_through_its_closed_one():
    assert jobs(cells.DLXTP_1, "GATE", 1) == [("first", "rise"), ("first", "fall")]
    assert jobs(cells.DLXTP_1, "GATE", 0) == [("hold", "rise"), ("hold", "fall")]
    assert jobs(cells.DLXTN_2, "GATE_N", 0) == [("first", "rise"), ("first", "fall")]
    assert jobs(cells.DLXTN_2, "GATE_N", 1) == [("hold", "rise"), ("hold", "fall")]


def test_clock_gate_passes_or_blocks_a_whole_pulse():
    assert jobs(cells.DLCLKP_1, "CLK", 1) == [("gate_high", "rise")]
    assert jobs(cells.SDLCLKP_4, "CLK", 0) == [("gate_pass", "rise"), ("gate_block", "fall")]
    rules = [case.rule for case in pulse.cases(cells.SDLCLKP_4, "CLK", 0)]
    assert rules == ["pulse", "block"]


def test_pins_with_a_pulse_width():
    assert pulse.pulse_pins(cells.INV_1) == []
    assert pulse.pulse_pins(cells.DLXTN_2) == ["GATE_N"]
    assert pulse.pulse_pins(cells.SDFXTP_1) == ["CLK"]
    assert pulse.pulse_grid(cells.DLXTP_1, "GATE") == \
        kit.kit_constraint_grid(cells.DLXTP_1.name, "D", "GATE", "setup_falling")[0]


@pytest.mark.parametrize("values, expected", [([0.12, 0.19], 0.19), ([0.19, 0.12], 0.19)])
def test_widest_in_both_orders(values, expected):
    assert pulse.widest(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [0.1, None]])
def test_widest_refuses_a_missing_width(values):
    with pytest.raises(MeasureFailure):
        pulse.widest(values)


# Stimuli

def clock_edges(stimulus, pin):
    return [(edge.level, edge.at, edge.slew) for edge in stimulus.edges if edge.pin == pin]


def test_flop_high_pulse_times_its_first_edge():
    case = pulse.Case("CLK", 1, "first", "rise")
    stimulus = pulse.stimulus(cells.SDFXTP_1, TT, case, 0.1, 0.4, 0.001)
    edges = clock_edges(stimulus, "CLK")
    assert [level for level, _, _ in edges] == [1, 0, 1, 0]
    assert edges[3][1] - edges[2][1] == pytest.approx(0.4)
    assert stimulus.notes["from"].level == 1 and stimulus.notes["from"].at == edges[2][1]
    assert (stimulus.before, stimulus.after) == (0, 1)
    assert stimulus.initial["D"] == 0 and ("D", 1) in [(e.pin, e.level) for e in stimulus.edges]


def test_flop_low_pulse_times_its_second_edge():
    case = pulse.Case("CLK", 0, "second", "fall")
    stimulus = pulse.stimulus(cells.SEDFXTP_1, TT, case, 0.1, 0.3, 0.001)
    edges = clock_edges(stimulus, "CLK")
    assert [level for level, _, _ in edges] == [1, 0, 1]
    assert stimulus.notes["from"].level == 1 and stimulus.notes["from"].at == edges[2][1]
    assert edges[2][1] - edges[1][1] == pytest.approx(0.3)
    assert (stimulus.before, stimulus.after) == (1, 0)


def test_pulse_no_longer_than_its_ramps_fails():
    case = pulse.Case("GATE", 1, "first", "rise")
    full = methods.ramp(0.5, HEADER)
    with pytest.raises(MeasureFailure, match="no longer than its ramps"):
        pulse.stimulus(cells.DLXTP_1, TT, case, 0.5, full, 0.001)
    assert pulse.shortest(0.5) == pytest.approx(full + constraints.RESOLUTION_NS)


# Search, with made-up figures

def fake_search(figure, method=methods.CHOSEN):
    search = pulse.PulseSearch(None, cells.DLXTP_1, TT, pulse.Case("GATE", 1, "first", "rise"),
                               0.01, 0.0005, method)
    search.relaxed = 0.2
    search.measure_figure = figure
    return search


@pytest.mark.parametrize("method", [methods.CHOSEN, methods.METHODS["alter-cubic-5p"]],
                         ids=["root", "bisection"])
def test_search_finds_the_boundary_to_the_resolution(method):
    boundary = 0.1234
    search = fake_search(lambda width: None if width < 0.05 else 2.0 * (boundary - width),
                         method)
    found = search.locate()
    assert boundary <= found <= boundary + constraints.RESOLUTION_NS


def test_search_takes_the_shortest_pulse_where_that_passes():
    search = fake_search(lambda width: -0.01)
    assert search.locate() == pytest.approx(pulse.shortest(0.01))


def test_search_fails_when_the_long_pulse_fails():
    search = fake_search(lambda width: 0.01)
    with pytest.raises(BracketError, match="should pass and does not"):
        search.locate()


# Second simulation: batch decks 2 ps either side of a written width

def written_width(cell, pin, table, index):
    library = liberty._read(ROOT / "lib" / "tt" / f"{cell.name}.lib")
    group = library.get_groups("cell")[0].get_group("pin", pin)
    for timing in group.get_groups("timing"):
        if timing["timing_type"] == "min_pulse_width":
            values = liberty._row(timing.get_group(table), "test")
            slews = liberty._floats(timing.get_group(table).get_attributes("index_1")[0])
            return slews[index], values[index]
    raise AssertionError(f"{cell.name} {pin} has no min_pulse_width")


def deck_run(cell, case, slew, width, load, folder):
    """One pulse in a batch deck of its own; returns the Q delay (ns) from the timed edge by
    straight-line crossing, or None, and Q's final share of VDD."""
    method = methods.CHOSEN
    stimulus = pulse.stimulus(cell, TT, case, slew, width, load)
    pairs, stop = methods.run_pairs(stimulus, cell, TT.vdd, HEADER, method)
    control = "\n".join([
        ".control", "set num_threads=1",
        f"alter cload_q = {load * 1e-12:.6e}",
        f"tran {method.step_ns * 1e-9:.6g} {stop:.12g} 0 {method.max_step_ns * 1e-9:.6g}",
        "write pulse.raw v(q)", ".endc"])
    deck = methods.testbench(cell, TT, method, sources=measdeck.sources(cell, pairs),
                             control=control)
    folder.mkdir(parents=True, exist_ok=True)
    verdict, _ = spice.run_batch(deck, folder)
    assert verdict.ok, verdict.line
    (plot,) = raw.read_raw(folder / "pulse.raw")
    time, value = plot.scale / 1e-9, plot.vector("v(q)") / TT.vdd
    edge = stimulus.notes["from"]
    start = edge.at - methods.ramp(edge.slew, HEADER) / 2
    rising = stimulus.after == 1
    delay = None
    for i in range(len(time) - 1):
        if time[i] < start:
            continue
        if (value[i] < 0.5 <= value[i + 1]) if rising else (value[i] > 0.5 >= value[i + 1]):
            crossed = time[i] + (0.5 - value[i]) * (time[i + 1] - time[i]) / \
                (value[i + 1] - value[i])
            delay = crossed - edge.at
            break
    return delay, float(value[-1])


def passes(cell, case, slew, width, load, folder, relaxed):
    delay, final = deck_run(cell, case, slew, width, load, folder)
    return delay is not None and abs(final - (1 if case.direction == "rise" else 0)) <= 0.1 \
        and delay <= 1.1 * relaxed


def test_latch_pulse_passes_2ps_above_and_fails_2ps_below_the_written_width(tmp_path):
    cell = cells.DLXTP_1
    slew, written = written_width(cell, "GATE", "rise_constraint", 0)
    # Take the constraint load, the lightest of the delay grids
    arcs = liberty.read_arcs(ROOT / "lib" / "tt" / f"{cell.name}.lib")[cell.name]
    load = min(min(arc["index_2"]) for arc in arcs if arc["timing_type"] in
               ("combinational", "rising_edge"))
    found = {}
    for case in pulse.cases(cell, "GATE", 1):
        long = pulse.longest(TT, slew, load)
        relaxed, _ = deck_run(cell, case, slew, long, load, tmp_path / f"{case.direction}-long")
        found[case.direction] = [
            passes(cell, case, slew, written + offset, load,
                   tmp_path / f"{case.direction}-{offset}", relaxed)
            for offset in (0.002, -0.002)]
    print(f"dlxtp_1 GATE high pulse at slew {slew} ns: written {written * 1000:.2f} ps, "
          f"pass at +2 ps and -2 ps by output edge: {found}")
    assert all(above for above, _ in found.values())
    assert not all(below for _, below in found.values())

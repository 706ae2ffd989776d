# Ring period and prediction tests

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from amber_gate import kit, liberty, ring, spice, tables
from amber_gate.methods import NS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ring"
LATCH, INVERTER = ring.LATCH, ring.INVERTER


# Made-up waveforms

def waveform(crossings, vdd=1.8, samples=400, amplitude=0.5):
    """A sine-like wave whose rising crossings of half the supply fall at the given times,
    sampled unevenly."""
    crossings = np.asarray(crossings, dtype=float)
    start, end = crossings[0] - 0.7 * (crossings[1] - crossings[0]), crossings[-1] + 0.2e-9
    count = samples * (len(crossings) + 1)
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(start, end, count))
    time = np.unique(np.concatenate([[start], time, [end]]))

    # Phase rises by one turn between neighbouring crossings, straight beyond the ends
    turns = np.arange(len(crossings), dtype=float)
    phase = np.interp(time, crossings, turns)
    first, last = crossings[1] - crossings[0], crossings[-1] - crossings[-2]
    phase = np.where(time < crossings[0], (time - crossings[0]) / first, phase)
    phase = np.where(time > crossings[-1], turns[-1] + (time - crossings[-1]) / last, phase)
    return time, vdd / 2 * (1 + 2 * amplitude * np.sin(2 * np.pi * phase))


def even(period, count, start=1e-9):
    return start + period * np.arange(count + 1)


def test_period_of_a_made_up_wave_with_a_known_period():
    time, value = waveform(even(4.1e-9, 10))
    found = ring.period(time, value, 1.8)
    assert found.count == 7
    assert found.mean == pytest.approx(4.1e-9, rel=1e-6)
    assert found.spread < 1e-5


def test_a_wave_that_stops_after_two_periods_fails():
    time, value = waveform(even(4.1e-9, 2))
    with pytest.raises(ring.RingError, match="made 2 whole periods"):
        ring.period(time, value, 1.8)


def test_three_settling_and_four_averaged_periods_are_too_few():
    time, value = waveform(even(4.1e-9, 7))
    with pytest.raises(ring.RingError, match="made 7 whole periods"):
        ring.period(time, value, 1.8)
    time, value = waveform(even(4.1e-9, 8))
    assert ring.period(time, value, 1.8).count == 5


def test_a_still_ring_fails():
    time = np.linspace(0, 50e-9, 1000)
    with pytest.raises(ring.RingError, match="made 0 whole periods"):
        ring.period(time, np.full_like(time, 0.9), 1.8)


def test_a_ring_that_does_not_reach_its_rails_fails():
    time, value = waveform(even(4.1e-9, 10), amplitude=0.35)
    with pytest.raises(ring.RingError, match="not within 10% of both rails"):
        ring.period(time, value, 1.8)


def spread_crossings(spread, long_first):
    """Ten periods of 4 ns, of which one averaged period is longer by the given share of
    the mean, placed before or after a short one."""
    periods = [4e-9] * 10
    change = spread * 4e-9
    long_at, short_at = (4, 7) if long_first else (7, 4)
    periods[long_at] += change / 2
    periods[short_at] -= change / 2
    return np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])


@pytest.mark.parametrize("long_first", [True, False])
def test_spread_just_inside_the_limit_passes(long_first):
    time, value = waveform(spread_crossings(0.00098, long_first), samples=2000)
    found = ring.period(time, value, 1.8)
    assert found.spread == pytest.approx(0.00098, rel=0.01)


@pytest.mark.parametrize("long_first", [True, False])
def test_spread_just_past_the_limit_fails(long_first):
    time, value = waveform(spread_crossings(0.00102, long_first), samples=2000)
    with pytest.raises(ring.RingError, match=r"spread by 0\.10"):
        ring.period(time, value, 1.8)


def test_a_spread_period_before_the_averaged_ones_is_left_out():
    periods = [5e-9, 3e-9, 4.5e-9] + [4e-9] * 6
    time, value = waveform(np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)]))
    found = ring.period(time, value, 1.8)
    assert found.count == 6 and found.mean == pytest.approx(4e-9, rel=1e-6)


def test_garbled_waveforms_fail():
    time, value = waveform(even(4.1e-9, 10))
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(ring.RingError, match="non-finite"):
        ring.period(time, value, 1.8)
    with pytest.raises(ring.RingError, match="positive number"):
        ring.period(*waveform(even(4.1e-9, 10)), -1.8)
    with pytest.raises(ring.RingError, match="equal length"):
        ring.period(time[:-1], value, 1.8)


# Bound

@pytest.mark.parametrize("predicted, simulated, inside", [
    (1.0999, 1.0, True), (1.1001, 1.0, False),
    (0.9001, 1.0, True), (0.8999, 1.0, False),
    (4.0, 4.0 / 1.0999 * 1.0, True), (4.0, 4.0 / 0.8999, False),
])
def test_bound_just_inside_and_outside_ten_percent(predicted, simulated, inside):
    assert ring.within_bound(predicted, simulated) is inside


def test_bound_with_the_simulated_period_larger_and_smaller():
    assert ring.relative_error(0.95, 1.0) == pytest.approx(-0.05)
    assert ring.relative_error(1.05, 1.0) == pytest.approx(0.05)


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0),
                                                  (1.0, float("inf"))])
def test_bound_refuses_garbled_periods(predicted, simulated):
    with pytest.raises(ring.RingError, match="positive numbers"):
        ring.within_bound(predicted, simulated)


# Deck and netlist

def test_deck_connects_each_stage_to_the_next_and_places_one_edge():
    text = ring.deck(kit.corner("tt"))
    stages = re.findall(r"^Xstage(\d+) (.+) (\S+)$", text, re.M)
    assert [int(index) for index, _, _ in stages] == list(range(1, 13))
    assert stages[0][1] == "n0 gate vgnd vnb vpb vpwr n1" and stages[0][2] == LATCH
    assert stages[10][1] == "n10 gate vgnd vnb vpb vpwr n11"
    assert stages[11][1] == "n11 vgnd vnb vpb vpwr n0" and stages[11][2] == INVERTER
    assert ".ic v(n0)=1.8 v(n1)=0 " in text and "v(n11)=0\n" in text
    assert "Vgate gate 0 1.8" in text and ".temp 25" in text


def test_longer_ring_and_wrong_stage_counts():
    assert ring.deck(kit.corner("ff"), 31).count("sky130_fd_sc_hd__dlxtp_1\n") == 31
    assert ring.verilog(31).count(f"{LATCH} stage") == 31
    for stages in (0, -3, "11", 2.0, True):
        with pytest.raises(ring.RingError, match="whole number of latch stages"):
            ring.deck(kit.corner("tt"), stages)


def test_stop_time_is_a_whole_number_of_steps():
    stop = ring.run_stop(kit.corner("ss"), 11)
    assert stop == pytest.approx(78e-9)
    assert round(stop / (ring.MAX_STEP_NS * NS)) * ring.MAX_STEP_NS * NS == pytest.approx(stop)


# Own lookup

TABLE_1 = [0.01, 0.05, 0.2]
TABLE_2 = [0.001, 0.004, 0.02]
VALUES = [[0.10, 0.13, 0.31], [0.12, 0.16, 0.35], [0.19, 0.24, 0.47]]


@pytest.mark.parametrize("x, y", [(0.03, 0.002), (0.15, 0.011), (0.199, 0.019)])
def test_lookup_off_the_grid_matches_bilinear(x, y):
    value, outside = ring.lookup(TABLE_1, TABLE_2, VALUES, x, y)
    assert value == pytest.approx(tables.bilinear(TABLE_1, TABLE_2, VALUES, x, y), abs=1e-15)
    assert outside == 0.0


def test_lookup_in_the_last_interval_by_hand():
    # u = 0.5 between 0.05 and 0.2, v = 0.25 between 0.004 and 0.02
    value, _ = ring.lookup(TABLE_1, TABLE_2, VALUES, 0.125, 0.008)
    hand = 0.5 * 0.75 * 0.16 + 0.5 * 0.75 * 0.24 + 0.5 * 0.25 * 0.35 + 0.5 * 0.25 * 0.47
    assert value == pytest.approx(hand, abs=1e-15)


def test_lookup_below_the_first_index_extrapolates_from_the_edge_interval():
    # u = -0.05 before 0.01..0.05, v = 0 at 0.004
    value, outside = ring.lookup(TABLE_1, TABLE_2, VALUES, 0.008, 0.004)
    assert value == pytest.approx(0.13 + (-0.05) * (0.16 - 0.13), abs=1e-15)
    assert outside == pytest.approx(0.002)


def test_lookup_refuses_garbled_tables():
    with pytest.raises(ring.RingError, match="does not fit"):
        ring.lookup(TABLE_1, TABLE_2, VALUES[:2], 0.03, 0.002)
    with pytest.raises(ring.RingError, match="finite"):
        ring.lookup(TABLE_1, TABLE_2, VALUES, float("nan"), 0.002)


# OpenSTA

def merged(tmp_path, corner_name):
    out = tmp_path / f"{liberty.library_name(corner_name)}.lib"
    liberty.merge(sorted((ROOT / "lib" / corner_name).glob("*.lib")), out)
    return out


@pytest.fixture(scope="module")
def tt_report(tmp_path_factory):
    """OpenSTA's report of the eleven-stage ring on the committed tt files, and the files."""
    folder = tmp_path_factory.mktemp("ring_tt")
    library = merged(folder, "tt")
    netlist = folder / "ring.v"
    netlist.write_text(ring.verilog())
    text = ring.run_sta(ring.sta_script([library], netlist, 11,
                                        {"rise": 0.020063, "fall": 0.011031}), folder)
    return text, library


def edited(text, section, old, new):
    """Report text with one line of one section changed."""
    head, rest = text.split(f"ring: {section}\n", 1)
    body, tail = rest.split("\nring: ", 1)
    assert old in body
    return f"{head}ring: {section}\n" + body.replace(old, new, 1) + "\nring: " + tail


def test_twelve_stages_with_delay_and_slew_on_the_committed_tt_files(tt_report):
    text, _ = tt_report
    halves = ring.half_periods(text, 11)
    for edge, half in halves.items():
        assert [item.index for item in half.stages] == list(range(1, 13))
        assert all(item.delay > 0 and item.slew > 0 for item in half.stages)
        assert half.stages[-1].output_edge == ring.other(edge)
    assert halves["rise"].delay > halves["fall"].delay > 1.0


def test_gate_tied_to_one_fails_the_twelve_stage_check(tmp_path):
    library = merged(tmp_path, "tt")
    tied = (CASES / "ring_tied.v").read_text()
    assert tied.count(".GATE(1'b1)") == 12
    with pytest.raises(ring.RingError, match="22 of 22 segments are missing"):
        ring.predict([library], tmp_path / "tied", 11, netlist_text=tied)


def test_prediction_from_the_committed_tt_files(tmp_path):
    library = merged(tmp_path, "tt")
    found = ring.predict([library], tmp_path / "sta")
    assert found.runs <= 3
    assert found.slews["rise"] == pytest.approx(found.halves["fall"].end_slew, abs=1e-5)
    assert found.period == pytest.approx(found.halves["rise"].delay + found.halves["fall"].delay)
    assert found.own.delay_gap <= ring.STA_TOLERANCE_NS
    assert 3.0 < found.period < 6.0


def test_merged_library_and_an_unreleased_file_give_no_warning(tmp_path):
    library = merged(tmp_path, "ss")
    unreleased = ROOT / "lib" / "unreleased" / "ss" / f"{LATCH}.lib"
    assert liberty.in_unreleased(unreleased)
    found = ring.predict([library, unreleased], tmp_path / "sta")
    assert found.period > 0


def test_a_planted_liberty_warning_fails_the_ring(tmp_path):
    library = merged(tmp_path, "ss")
    text = (ROOT / "lib" / "unreleased" / "ss" / f"{LATCH}.lib").read_text()
    planted = tmp_path / "planted.lib"
    planted.write_text(text.replace("library (amber_gate_unreleased__ss)",
                                    "library (amber_gate__ss)", 1))
    with pytest.raises(ring.RingError, match="Warning 1140"):
        ring.predict([library, planted], tmp_path / "sta")


def test_report_lines_that_must_fail(tt_report):
    text, _ = tt_report
    cases = [
        (edited(text, "rise 5", "^ stage5/Q", "^ stage5/Qx"), "followed by|expected"),
        (edited(text, "rise 5", "time given to startpoint", "clock network delay (ideal)"),
         "not launched by its D input"),
        (edited(text, "fall 3", "slack (MET)", "slack (VIOLATED)"), "expected one MET"),
        (edited(text, "rise 11", "v stage12/Y", "^ stage12/Y"), "expected rise to fall"),
        (edited(text, "fall 2", "Path Type: max", "Path Kind: max"), "unparsed line"),
        (text.replace("ring: end", ""), "no end line"),
        (edited(text, "rise 4", "Startpoint:", "Startpoint:") + "stray\n", "unparsed line"),
    ]
    for garbled, message in cases:
        with pytest.raises(ring.RingError, match=message):
            ring.half_periods(garbled, 11)


def test_a_zero_delay_stage_fails(tt_report):
    text, _ = tt_report
    body = text.split("ring: rise 6\n", 1)[1].split("\nring: ", 1)[0]
    row = next(line for line in body.splitlines() if "^ stage6/Q" in line)
    numbers = re.findall(r"-?\d+\.\d+", row)
    zeroed = row.replace(numbers[2], "0." + "0" * (len(numbers[2]) - 2), 1)
    with pytest.raises(ring.RingError, match="shows a delay of 0.00000"):
        ring.half_periods(edited(text, "rise 6", row, zeroed), 11)


def test_own_sum_holds_each_stage_to_the_written_tables(tt_report):
    text, library = tt_report
    halves = ring.half_periods(text, 11)
    own = ring.check_own_sums(halves, [library])
    assert own.delay_gap <= ring.STA_TOLERANCE_NS and own.slew_gap <= ring.STA_TOLERANCE_NS

    # Move one delay by 0.2 ps, then one slew by 0.2 ps either way
    item = halves["fall"].stages[4]
    for change in ({"delay": item.delay + 2e-4}, {"delay": item.delay - 2e-4},
                   {"slew": item.slew + 2e-4}, {"slew": item.slew - 2e-4}):
        halves["fall"].stages[4] = ring.Stage(**{**item.__dict__, **change})
        name = next(iter(change))
        with pytest.raises(ring.RingError, match=f"stage5 falling half: OpenSTA {name}"):
            ring.check_own_sums(halves, [library])
    halves["fall"].stages[4] = item


def test_own_sum_reads_the_inverters_fall_table_in_the_rising_half(tt_report):
    text, library = tt_report
    halves = ring.half_periods(text, 11)
    inverter = halves["rise"].stages[-1]
    assert (inverter.cell, inverter.input_edge, inverter.output_edge) == \
        (INVERTER, "rise", "fall")

    # Swap the edge the way a writer with swapped tables would look to the lookup
    halves["rise"].stages[-1] = ring.Stage(**{**inverter.__dict__, "output_edge": "rise"})
    with pytest.raises(ring.RingError, match="stage12 rising half: OpenSTA delay"):
        ring.check_own_sums(halves, [library])


def test_slew_at_the_cut_stops_at_its_count(tmp_path, monkeypatch):
    runs = []

    def fake_sta(script, folder):
        runs.append(script)
        return ""

    def fake_halves(text, stages):
        # Swing the loop-end slew by 1 ps more on each run, so it never settles
        slew = 0.02 + 0.001 * len(runs) * (-1) ** len(runs)
        return {edge: ring.Half(edge, 1.0, [], slew) for edge in ("rise", "fall")}

    monkeypatch.setattr(ring, "run_sta", fake_sta)
    monkeypatch.setattr(ring, "half_periods", fake_halves)
    with pytest.raises(ring.RingError, match="did not settle in 10 OpenSTA runs"):
        ring.predict([tmp_path / "none.lib"], tmp_path)
    assert len(runs) == ring.SLEW_RUNS


def test_library_files_take_a_left_out_cell_from_the_unreleased_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "ROOT", tmp_path)
    (tmp_path / "lib").mkdir()
    merged_path = tmp_path / "lib" / "amber_gate__ss.lib"
    merged_path.write_text(f'library (amber_gate__ss) {{\n  cell ("{INVERTER}") {{\n  }}\n}}\n')
    with pytest.raises(ring.RingError, match=f"{LATCH} is neither in"):
        ring.library_files(Path("lib"), "ss")
    aside = tmp_path / "lib" / "unreleased" / "ss"
    aside.mkdir(parents=True)
    (aside / f"{LATCH}.lib").write_text("library (amber_gate_unreleased__ss) {\n}\n")
    files, unreleased = ring.library_files(Path("lib"), "ss")
    assert unreleased == [LATCH] and files[-1] == Path("lib/unreleased/ss") / f"{LATCH}.lib"
    with pytest.raises(ring.RingError, match="amber_gate__ff.lib is missing"):
        ring.library_files(Path("lib"), "ff")


# Second simulation

MEAS = """.control
set num_threads=1
tran 1p {stop:.6g} 0 {step:.6g}
meas tran first when v(n0)={half:g} rise={first}
meas tran last when v(n0)={half:g} rise={last}
.endc"""


def test_tt_period_against_a_batch_deck_that_times_five_periods(tmp_path):
    # Take three stages, a third of the simulated time of make ring's eleven, which runs
    # the same deck and reader
    corner, stages = kit.corner("tt"), 3

    # Time five periods after three have passed with meas lines in one batch deck, beside
    # the session run
    control = MEAS.format(stop=ring.run_stop(corner, stages), step=ring.MAX_STEP_NS * NS,
                          half=corner.vdd / 2, first=ring.SETTLE_PERIODS + 1,
                          last=ring.SETTLE_PERIODS + 6)
    folder = tmp_path / "batch"
    folder.mkdir()
    with ThreadPoolExecutor(max_workers=2) as pool:
        session = pool.submit(ring.simulate, corner, stages, tmp_path / "session")
        batch_run = pool.submit(spice.run_batch, ring.deck(corner, stages, control), folder)
        simulated, (verdict, text) = session.result(), batch_run.result()
    assert verdict.ok, verdict
    found = {name: float(value) for name, value in
             re.findall(r"^(first|last)\s*=\s*(\S+)", text, re.M)}
    batch = (found["last"] - found["first"]) / 5
    print(f"tt period of {stages} stages: raw file {simulated.period.mean / NS:.5f} ns, "
          f"batch meas {batch / NS:.5f} ns")
    assert simulated.period.mean == pytest.approx(batch, rel=0.005)


# Largest gaps and outside distances, in both orders

def test_lookup_outside_on_either_axis_gives_the_larger_distance():
    _, below = ring.lookup(TABLE_1, TABLE_2, VALUES, 0.008, 0.03)
    _, above = ring.lookup(TABLE_1, TABLE_2, VALUES, 0.005, 0.021)
    assert below == pytest.approx(0.01) and above == pytest.approx(0.005)


@pytest.mark.parametrize("first, second", [(5e-5, 8e-5), (8e-5, 5e-5)])
def test_own_sum_reports_the_larger_of_two_gaps_in_either_order(tt_report, first, second):
    text, library = tt_report
    halves = ring.half_periods(text, 11)
    base = ring.check_own_sums(halves, [library])
    stages = halves["rise"].stages
    for index, change in ((1, first), (6, second)):
        item = stages[index]
        stages[index] = ring.Stage(**{**item.__dict__, "delay": item.delay + change})
    own = ring.check_own_sums(halves, [library])
    assert own.delay_gap >= max(first, second) - base.delay_gap
    assert own.delay_gap <= max(first, second) + base.delay_gap


# Printout

def made_up_result(corner_name, simulated_ns, predicted_ns, unreleased=()):
    period = ring.Period(simulated_ns * NS, 1e-6, (simulated_ns * NS,) * 5, 3)
    simulated = ring.Simulated(period, 48e-9, 1, 60.0)
    halves = {edge: ring.Half(edge, predicted_ns / 2, [], 0.02) for edge in ("rise", "fall")}
    prediction = ring.Prediction(predicted_ns, halves, {"rise": 0.02, "fall": 0.01}, 2, [],
                                 list(unreleased))
    kit_prediction = ring.Prediction(1.4 * simulated_ns, halves, {"rise": 0.02, "fall": 0.01},
                                     2, [])
    result = ring.CornerResult(corner_name, 11, simulated, prediction, kit_prediction)
    if not ring.within_bound(predicted_ns, simulated_ns):
        result.problems.append("past the 10% bound")
    return result


def test_printout_csv_and_exit_status(tmp_path, monkeypatch, capsys):
    results = [made_up_result("tt", 4.0, 4.1), made_up_result("ss", 6.6, 6.7, [LATCH]),
               made_up_result("ff", 2.9, 3.3)]
    monkeypatch.setattr(ring, "run_all", lambda *args, **kwargs: results)
    monkeypatch.setattr(ring, "ROOT", tmp_path)
    status = ring.main(["tt", "ss", "ff"], out=Path("ring"))
    printed = capsys.readouterr().out
    assert status == 1
    assert "PASS ring tt: predicted 4.10000 ns, simulated 4.00000 ns (+2.50%" in printed
    assert "reads the unreleased dlxtp_1 file" in printed
    assert "FAIL ring ff: past the 10% bound" in printed
    rows = (tmp_path / "ring" / "periods.csv").read_text().splitlines()
    assert rows[0].split(",") == list(ring.CSV_FIELDS)
    assert rows[2].split(",")[0] == "ss" and rows[2].endswith(LATCH)
    assert rows[1].split(",")[7] == "2.500"


def test_a_failed_corner_has_no_csv_row(tmp_path, monkeypatch, capsys):
    failed = ring.CornerResult("ss", 11, problems=["the ring made 2 whole periods"])
    monkeypatch.setattr(ring, "run_all", lambda *args, **kwargs:
                        [made_up_result("tt", 4.0, 4.1), failed])
    monkeypatch.setattr(ring, "ROOT", tmp_path)
    assert ring.main(["tt", "ss"], out=Path("ring")) == 1
    assert "FAIL ring ss: the ring made 2 whole periods" in capsys.readouterr().out
    assert len((tmp_path / "ring" / "periods.csv").read_text().splitlines()) == 2


# Extracted ring

def test_plain_ring_includes_the_kits_netlist(tmp_path):
    assert ring.cells_netlist(kit.corner("tt"), tmp_path) == kit.cell_netlist()
    assert list(tmp_path.iterdir()) == []


def test_extracted_ring_includes_both_extracted_cells(tmp_path, monkeypatch):
    extracted = tmp_path / "extract"
    extracted.mkdir()
    for cell in (LATCH, INVERTER):
        (extracted / f"{cell}.spice").write_text(f".subckt {cell} A Y\n.ends\n")
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", extracted)
    folder = tmp_path / "run"
    folder.mkdir()
    path = ring.cells_netlist(kit.corner("tt", "extracted"), folder)
    assert path == folder / "cells.spice"
    text = path.read_text()
    print(text)
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == [LATCH, INVERTER]

    # Fail where one extraction is missing
    (extracted / f"{INVERTER}.spice").unlink()
    with pytest.raises(kit.KitError, match="run make extract"):
        ring.cells_netlist(kit.corner("tt", "extracted"), folder)


def test_extracted_library_files_take_the_extracted_unreleased_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "ROOT", tmp_path)
    library = Path("build", "lib")
    (tmp_path / library).mkdir(parents=True)
    merged_path = tmp_path / library / "amber_gate_extracted__tt.lib"
    merged_path.write_text(f'library (amber_gate_extracted__tt) {{\n  cell ("{INVERTER}") '
                           f'{{\n  }}\n}}\n')
    with pytest.raises(ring.RingError, match="amber_gate__tt.lib is missing"):
        ring.library_files(library, "tt")

    # A plain left-out file is not the extracted latch
    plain = tmp_path / library / "unreleased" / "tt"
    plain.mkdir(parents=True)
    (plain / f"{LATCH}.lib").write_text("library (amber_gate_unreleased__tt) {\n}\n")
    with pytest.raises(ring.RingError, match=f"{LATCH} is neither in"):
        ring.library_files(library, "tt", "extracted")
    aside = tmp_path / library / "extracted" / "unreleased" / "tt"
    aside.mkdir(parents=True)
    (aside / f"{LATCH}.lib").write_text("library (amber_gate_extracted_unreleased__tt) {\n}\n")
    files, unreleased = ring.library_files(library, "tt", "extracted")
    assert files == [library / "amber_gate_extracted__tt.lib",
                     library / "extracted" / "unreleased" / "tt" / f"{LATCH}.lib"]
    assert unreleased == [LATCH]


def test_printout_names_the_netlist_of_each_run(tmp_path, monkeypatch, capsys):
    extracted = made_up_result("tt", 4.2, 4.3)
    extracted.netlist = "extracted"
    failed = ring.CornerResult("tt", 11, problems=["the ring made 2 whole periods"],
                               netlist="extracted")
    monkeypatch.setattr(ring, "run_all", lambda *args, **kwargs:
                        [made_up_result("tt", 4.0, 4.1), extracted])
    monkeypatch.setattr(ring, "ROOT", tmp_path)
    assert ring.main(["tt"], out=Path("ring"), extracted=["tt"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    lines = printed.splitlines()
    assert lines[0].startswith("| Corner | Netlist | Simulated (ns) |")
    assert lines[2].startswith("| tt | plain | 4.0000 |")
    assert lines[3].startswith("| tt | extracted | 4.2000 |")
    assert "PASS ring extracted tt: predicted 4.30000 ns" in printed
    rows = (tmp_path / "ring" / "periods.csv").read_text().splitlines()
    assert [row.split(",")[:2] for row in rows[1:]] == [["tt", "plain"], ["tt", "extracted"]]
    assert ring.table_lines([failed])[2] == "| tt | extracted | failed | | | | | | | |"
    assert failed.label == "extracted tt" and extracted.label == "extracted tt"


def test_extracted_ring_runs_longer_by_its_scale():
    plain, extracted = (ring.run_stop(kit.corner("tt", kind), 11) for kind in ring.RUN_SCALE)
    assert extracted / plain == pytest.approx(1.6, rel=1e-6)
    assert round(extracted / (ring.MAX_STEP_NS * ring.NS), 6) % 1 == 0

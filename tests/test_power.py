# Leakage, internal energy and cell state tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from amber_gate import cells, kit, liberty, log, measdeck, methods, power, raw, spice
from amber_gate.methods import MeasureFailure

TT = kit.corner("tt")
ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "tt"


def whens(cell):
    return [when for _, _, when in power.leakage_states(cell)]


# States

def test_leakage_states_of_the_inverter_and_the_latch():
    assert whens(cells.INV_1) == ["!A", "A"]
    assert whens(cells.NAND2_1) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert whens(cells.DLXTP_1) == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q",
                                    "D&!GATE&Q", "D&GATE&Q"]
    assert whens(cells.DLXTN_2) == ["!D&!GATE_N&!Q", "!D&GATE_N&!Q", "!D&GATE_N&Q",
                                    "D&!GATE_N&Q", "D&GATE_N&!Q", "D&GATE_N&Q"]


def test_clock_gate_holds_gclk_low_while_its_clock_is_low():
    found = whens(cells.DLCLKP_1)
    assert found == ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK",
                     "CLK&!GATE&GCLK", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]
    assert len(whens(cells.SDLCLKP_4)) == 12


def test_every_flop_state_is_listed_once_with_both_stored_levels():
    for cell, inputs in ((cells.SDFXTP_1, 4), (cells.SEDFXTP_1, 5)):
        found = whens(cell)
        assert len(found) == len(set(found)) == 2 ** (inputs + 1)
        assert sum(when.endswith("&Q") for when in found) == 2 ** inputs


def replay(cell, initial, edges, until):
    """Input levels and stored bit after the edges up to a time, by the cell's logic."""
    levels = dict(initial)
    stored = power.state_after(cell, levels, None) if power.stored_levels(cell, levels) == \
        (None,) else None
    for edge in sorted(edges, key=lambda edge: edge.at):
        if edge.at > until:
            break
        before = dict(levels)
        levels[edge.pin] = edge.level
        if stored is None and cell.ff:
            # Take the bit a clock edge writes whatever was stored, if it does
            found = {power.state_after(cell, levels, bit, before) for bit in (0, 1)}
            stored = found.pop() if len(found) == 1 else None
            continue
        if stored is None and power.stored_levels(cell, levels) != (None,):
            stored = power.state_after(cell, before, None)
        stored = power.state_after(cell, levels, stored, before)
    return levels, stored


@pytest.mark.parametrize("cell", list(cells.CELLS.values()), ids=lambda cell: cell.short)
def test_every_state_is_written_as_listed(cell):
    for levels, stored, when in power.leakage_states(cell):
        initial, edges, ready = power.prepare(cell, TT, levels, stored)
        reached, bit = replay(cell, initial, edges, ready)
        assert reached == levels, when
        if stored is not None and cell.ff:
            assert bit == stored, when
        assert power.outputs_of(cell, reached, bit if bit is not None else stored) == \
            power.outputs_of(cell, levels, stored), when


def cases(cell, pin):
    return [when for _, _, when in power.input_cases(cell, pin)]


def test_input_cases_leave_every_output_still():
    assert cases(cells.INV_1, "A") == []
    assert cases(cells.BUF_1, "A") == []
    assert power.input_cases(cells.NAND2_1, "A") == [({"B": 0}, None, "!B")]
    assert cases(cells.DLXTP_1, "D") == ["!GATE&!Q", "!GATE&Q"]
    assert cases(cells.DLXTP_1, "GATE") == ["!D&!Q", "D&Q"]
    assert cases(cells.DLCLKP_1, "CLK") == ["!GATE&!GCLK"]
    assert cases(cells.DLCLKP_1, "GATE") == ["!CLK&!GCLK", "CLK&!GCLK", "CLK&GCLK"]

    # A clock edge may not capture a bit other than the stored one
    found = power.input_cases(cells.SDFXTP_1, "CLK")
    assert len(found) == 8
    for side, stored, when in found:
        assert cells.SDFXTP_1.next_state({**side, "CLK": 1}, stored) == stored, when
    assert len(cases(cells.SEDFXTP_1, "D")) == 32


# gmin check

@pytest.mark.parametrize("written, check, passes", [
    (1.0, 1.04, True), (1.04, 1.0, True), (1.0, 1.06, False), (1.06, 1.0, False),
    (2.0, 2.0999, True), (2.0, 2.1001, False)])
def test_gmin_check_at_five_percent_in_both_orders(written, check, passes):
    assert power.gmin_check(written, check) is passes


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1.0, None])
def test_gmin_check_fails_on_a_figure_that_is_not_a_positive_number(bad):
    assert not power.gmin_check(1.0, bad)
    assert not power.gmin_check(bad, 1.0)


def entries(values, cell=cells.DLXTP_1):
    return [{"when": when, "value": value, "check": value}
            for when, value in zip(whens(cell), values)]


def test_leakage_record_takes_the_mean_of_the_states():
    record = power.leakage_record(entries([1.0, 2.0, 3.0, 4.0, 5.0, 9.0]),
                                  power.leakage_states(cells.DLXTP_1))
    assert record["cell"] == pytest.approx(4.0)
    assert record["gmin"] == 1e-18 and record["check_gmin"] == pytest.approx(1e-16)


def test_leakage_record_fails_on_a_missing_state():
    found = entries([1.0] * 6)
    del found[3]
    with pytest.raises(power.PowerError, match="missing D&!GATE&!Q"):
        power.leakage_record(found, power.leakage_states(cells.DLXTP_1))


def test_leakage_record_fails_on_a_current_that_is_not_a_number():
    found = entries([1.0] * 6)
    found[4]["value"] = float("nan")
    with pytest.raises(power.PowerError, match="D&!GATE&Q: nan nW"):
        power.leakage_record(found, power.leakage_states(cells.DLXTP_1))


def test_leakage_record_fails_where_gmin_moves_a_state():
    found = entries([1.0] * 6)
    found[2]["check"] = 1.2
    with pytest.raises(power.PowerError, match="!D&GATE&!Q: 1.0 nW at gmin 1e-18 S against 1.2"):
        power.leakage_record(found, power.leakage_states(cells.DLXTP_1))


def test_failed_operating_point_names_its_states(monkeypatch, tmp_path):
    def failing(deck, folder):
        return log.Verdict(False, "simulation interrupted", "Error: no convergence", 0), ""
    monkeypatch.setattr(spice, "run_batch", failing)
    with pytest.raises(power.PowerError, match="inv_1 leakage transient of !A, A failed"):
        power.leakage(cells.INV_1, TT, tmp_path)


# Energy window by hand

class Plot:
    """A made-up run: time (s) and named vectors."""

    def __init__(self, time, vectors):
        self.scale = np.asarray(time, dtype=float)
        self.vectors = {name: np.asarray(value, dtype=float) for name, value in vectors.items()}

    def vector(self, name):
        return self.vectors[name]


def pulse_plot(static_a=-1e-6, peak_a=-100e-6):
    """Static draw on VPWR with a 1 ns pulse of extra current, and a small one on VPB."""
    time = np.linspace(0, 10e-9, 1001)
    vpwr = np.full_like(time, static_a)
    vpwr[(time >= 4e-9) & (time < 5e-9)] += peak_a
    vpb = np.zeros_like(time)
    vpb[(time >= 6e-9) & (time < 6.5e-9)] = -2e-6
    output = np.clip((time - 4e-9) / 2e-9, 0, 1) * 1.8
    return Plot(time, {"i(vvpwr)": vpwr, "i(vvpb)": vpb, "v(y)": output})


def test_window_energy_by_hand():
    plot = pulse_plot()

    # 100 uA for 1 ns and 2 uA for 0.5 ns at 1.8 V, over a leakage of 1 uA
    hand = 1.8 * (100e-6 * 1e-9 + 2e-6 * 0.5e-9) / 1e-12
    assert power.window_energy(plot, 1.8, 1.0, 9.0, 1.8e-6) == pytest.approx(hand, rel=2e-2)

    # The leakage is taken as given, not as the draw at the window's start
    plot.vectors["i(vvpwr)"][(plot.scale >= 0.9e-9) & (plot.scale < 1.5e-9)] -= 3e-6
    settling = 1.8 * 3e-6 * 0.5e-9 / 1e-12
    assert power.window_energy(plot, 1.8, 1.0, 9.0, 1.8e-6) == \
        pytest.approx(hand + settling, rel=2e-2)


def test_rising_output_gives_up_the_charge_put_on_its_load():
    plot = pulse_plot()
    load = 0.01
    whole = power.window_energy(plot, 1.8, 1.0, 9.0, 1.8e-6)
    rise = power.arc_energy(plot, TT, "Y", 1.0, 9.0, load, "rise", 1.8e-6)
    fall = power.arc_energy(plot, TT, "Y", 1.0, 9.0, load, "fall", 1.8e-6)
    assert whole - rise == pytest.approx(load * 1.8 * 1.8, rel=1e-9)
    assert fall == whole


def test_energy_window_outside_the_run_fails():
    with pytest.raises(MeasureFailure, match="outside the run"):
        power.window_energy(pulse_plot(), 1.8, 1.0, 12.0, 0.0)


def test_energy_with_a_current_that_is_not_a_number_fails():
    plot = pulse_plot()
    plot.vectors["i(vvpb)"][500] = float("nan")
    with pytest.raises(MeasureFailure, match="not a number"):
        power.window_energy(plot, 1.8, 1.0, 9.0, 0.0)


@pytest.mark.parametrize("values, expected", [([0.002, 0.003], 0.003), ([0.003, 0.002], 0.003),
                                              ([-0.001, -0.004], -0.001)])
def test_largest_energy_in_both_orders(values, expected):
    assert power.largest(values) == expected


@pytest.mark.parametrize("values", [[], [0.002, float("nan")], [0.002, None]])
def test_largest_energy_refuses_a_missing_value(values):
    with pytest.raises(MeasureFailure):
        power.largest(values)


def test_leakage_watts_of_the_header_units():
    header = kit.kit_header()
    assert header.leakage_watts() == 1e-9
    assert kit.Header(**{**header.__dict__, "leakage_power_unit": "100pW"}).leakage_watts() == \
        pytest.approx(1e-10)
    with pytest.raises(kit.KitError, match="not a power unit"):
        kit.Header(**{**header.__dict__, "leakage_power_unit": "1nA"}).leakage_watts()


# Runs in ngspice

def committed_leakage(cell, when):
    library = liberty._read(COMMITTED / f"{cell}.lib")
    (group,) = library.get_groups("cell")
    for state in group.get_groups("leakage_power"):
        if liberty._text(state.get_attributes("when")[0]) == when:
            return float(state["value"])
    raise AssertionError(f"{cell} has no leakage state {when}")


def test_inverter_leakage_at_the_default_gmin_fails_the_check(tmp_path):
    states = power.leakage_states(cells.INV_1)[:1]
    default = power.leakage_chunk(cells.INV_1, TT, tmp_path / "default", states, 1e-12)
    low = power.leakage_chunk(cells.INV_1, TT, tmp_path / "low", states, power.LEAKAGE_GMIN)
    print(f"inv_1 !A: {default[0]['value'] * 1000:.4f} pW at gmin 1e-12 S and "
          f"{default[0]['check'] * 1000:.4f} pW at 1e-10 S; {low[0]['value'] * 1000:.4f} pW at "
          f"1e-18 S and {low[0]['check'] * 1000:.4f} pW at 1e-16 S")
    assert not power.gmin_check(default[0]["value"], default[0]["check"])
    assert power.gmin_check(low[0]["value"], low[0]["check"])
    with pytest.raises(power.PowerError, match="!A: .* nW at gmin 1e-12 S"):
        power.leakage_record(default, states, 1e-12)


def test_inverter_leakage_against_a_batch_operating_point(tmp_path):
    # Second simulation: one inverter in a deck of its own, A low, supply power as I V
    deck = f"""* inv_1 leakage with A low
.lib "{kit.model_lib()}" tt
.include "{kit.cell_netlist()}"
.temp 25
Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Va a 0 0
Xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
option gmin=1e-18
op
print i(vvpwr) i(vvpb)
.endc
.end
"""
    verdict, text = spice.run_batch(deck, tmp_path)
    assert verdict.ok, verdict.line
    currents = {name: float(value) for name, value in
                re.findall(r"^i\((vvpwr|vvpb)\)\s*=\s*(\S+)", text, re.MULTILINE)}
    assert sorted(currents) == ["vvpb", "vvpwr"]
    by_hand = -1.8 * (currents["vvpwr"] + currents["vvpb"]) / 1e-9
    written = committed_leakage("sky130_fd_sc_hd__inv_1", "!A")
    print(f"inv_1 !A: {written * 1000:.4f} pW written, {by_hand * 1000:.4f} pW as I V")
    assert written == pytest.approx(by_hand, rel=0.01)
    assert not math.isclose(written, 2 * by_hand, rel_tol=0.2)


def committed_energy(cell, pin, related, table, row, column):
    library = liberty._read(COMMITTED / f"{cell}.lib")
    group = library.get_groups("cell")[0].get_group("pin", pin)
    for found in group.get_groups("internal_power"):
        if [liberty._text(value) for value in found.get_attributes("related_pin")] == [related]:
            values = liberty._values(found.get_group(table).get_attributes("values")[0], "test")
            index_1 = liberty._floats(found.get_group(table).get_attributes("index_1")[0])
            index_2 = liberty._floats(found.get_group(table).get_attributes("index_2")[0])
            return values[row][column], index_1[row], index_2[column]
    raise AssertionError(f"{cell} {pin} has no internal_power from {related}")


def test_inverter_rise_energy_against_the_supply_charge_by_hand(tmp_path):
    # Second run of one table point in a batch deck, with the charge summed sample by sample
    cell, arc = cells.INV_1, cells.INV_1.delay_arcs()[0]
    written, slew, load = committed_energy(cell.name, "Y", "A", "rise_power", 2, 3)
    method = methods.CHOSEN
    header = kit.kit_header()
    stimulus = methods.delay_stimulus(cell, TT, arc, "rise", slew, load)
    pairs, stop = methods.run_pairs(stimulus, cell, TT.vdd, header, method)
    control = "\n".join([
        ".control", "set num_threads=1", f"alter cload_y = {load * 1e-12:.6e}",
        f"tran {method.step_ns * 1e-9:.6g} {stop:.12g} 0 {method.max_step_ns * 1e-9:.6g}",
        "write energy.raw v(y) i(vvpwr) i(vvpb)", ".endc"])
    deck = methods.testbench(cell, TT, method, sources=measdeck.sources(cell, pairs),
                             control=control)
    verdict, _ = spice.run_batch(deck, tmp_path)
    assert verdict.ok, verdict.line
    (plot,) = raw.read_raw(tmp_path / "energy.raw")
    time = plot.scale
    current = plot.vector("i(vvpwr)") + plot.vector("i(vvpb)")
    start = (stimulus.timed.at - methods.ramp(slew, header) / 2) * 1e-9
    end = stimulus.stop * 1e-9

    # Sum the charge from the supplies over the window, trapezoid by trapezoid
    library = liberty._read(COMMITTED / f"{cell.name}.lib")
    leakage_w = float(library.get_groups("cell")[0]["cell_leakage_power"]) * 1e-9
    charge = 0.0
    for i in range(len(time) - 1):
        low, high = max(time[i], start), min(time[i + 1], end)
        if high <= low:
            continue
        a, b = np.interp([low, high], time, current)
        charge += 0.5 * (a + b) * (high - low)
    swing = float(np.interp(end, time, plot.vector("v(y)")) - np.interp(start, time,
                                                                         plot.vector("v(y)")))
    by_hand = (-TT.vdd * charge - leakage_w * (end - start) - load * 1e-12 * TT.vdd * swing) \
        / 1e-12
    print(f"inv_1 Y rise_power at slew {slew} ns, load {load} pF: {written * 1000:.4f} fJ "
          f"written, {by_hand * 1000:.4f} fJ by hand ({-charge * 1e15:.3f} fC from the "
          f"supplies, {load * TT.vdd * swing * 1e3:.3f} fJ of it for the load)")
    assert written == pytest.approx(by_hand, rel=0.01)
    assert not by_hand == pytest.approx(2 * written, rel=0.2)


class StatePlot(Plot):
    """A made-up run of the leakage decks: every vector holds one value or a settled tail."""

    def __init__(self, stop, values, points=3):
        super().__init__(np.linspace(0, stop, points), {})
        self.values, self.points = values, points
        self.path, self.name = "made-up.raw", "made-up"
        self.variables = [("time", "time")]

    def vector(self, name):
        return np.full(self.points, self.values.get(name, 0.0))


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_state_whose_output_is_just_past_the_rail_margin_fails(monkeypatch, tmp_path, share,
                                                               passes):
    states = power.leakage_states(cells.INV_1)[1:]
    _, stop = power.leakage_decks(cells.INV_1, TT, states)
    values = {"v(y_0)": share * 1.8, "i(vvpwr_0)": -1e-12, "i(vvpb_0)": -1e-13}
    monkeypatch.setattr(power, "run_deck", lambda deck, folder, what: "")
    monkeypatch.setattr(power, "read_single", lambda path, what: StatePlot(
        float(f"{stop * 1e-9:.6g}"), values, 3 if Path(path).name == "tran.raw" else 1))
    if passes:
        (found,) = power.leakage_chunk(cells.INV_1, TT, tmp_path, states)
        assert found["value"] == pytest.approx(1.8 * 1.1e-12 / 1e-9)
    else:
        with pytest.raises(power.PowerError, match="state A: Y was written to 0.10 of VDD"):
            power.leakage_chunk(cells.INV_1, TT, tmp_path, states)

# Second simulation of written clock-gate setups

import re
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from amber_gate import kit, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dlclkp_1"
LIBRARY = liberty.committed_file(ROOT / "lib", "tt", CELL)
DECK = ROOT / "tests" / "cases" / "gate_constraint.spice"

# Offset from the written value on either side (ns), table point slews (ns), rail margins (V)
MARGIN_NS = 0.002
SLEW_NS = 0.5
HIGH_V = 0.9 * 1.8
LOW_V = 0.1 * 1.8

# Timed clock edge, its high time after the rising ramp, and the settled-top window (ns)
CLOCK_AT_NS = 4.0
HIGH_NS = 2.0
TOP_AFTER_NS = 0.6


def table_value(name):
    library = parse_liberty(LIBRARY.read_text())
    pin = library.get_group("cell", CELL).get_group("pin", "GATE")
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != "setup_rising":
            continue
        group = timing.get_group(name)

        def floats(key):
            text = ",".join(str(item).strip('"') for item in group.get_attributes(key)[0])
            return [float(x) for x in text.replace(",", " ").split()]
        related, data, values = floats("index_1"), floats("index_2"), floats("values")
        return values[related.index(SLEW_NS) * len(data) + data.index(SLEW_NS)]
    raise AssertionError("no setup_rising group on GATE")


def ramp_pwl(start_level, edges):
    """PWL text from a start level and (centre, end level) edges of one width."""
    width = SLEW_NS / 0.6
    level = start_level
    pairs = [(0.0, level)]
    for at, end in edges:
        pairs += [(at - width / 2, level), (at + width / 2, end)]
        level = end
    return " ".join(f"{time:.6f}n {1.8 * value:g}" for time, value in pairs)


PULSE = {
    "relaxed_lines": "meas tran relaxed_delay trig v(clk) val=0.9 rise=1 targ v(gclk) val=0.9 "
                     f"rise=1\nlet limit = {CLOCK_AT_NS}n + 1.1 * relaxed_delay\n"
                     "set limit_time = $&limit",
    "inside_lines": "meas tran inside_at find v(gclk) at=$limit_time",
    "outside_lines": "meas tran outside_at find v(gclk) at=$limit_time",
}
NO_PULSE = {"relaxed_lines": "", "inside_lines": "", "outside_lines": ""}


def run(folder, gate_rises, setups):
    """GATE moves setup before the clock's rising edge, for the relaxed, inside and outside
    offsets; the clock pulse is the same in every run."""
    folder.mkdir(parents=True, exist_ok=True)
    width = SLEW_NS / 0.6
    fall_at = CLOCK_AT_NS + width + HIGH_NS
    start = 0 if gate_rises else 1
    gates = [ramp_pwl(start, [(CLOCK_AT_NS - setup, 1 - start)]) for setup in setups]
    stop = fall_at + width + 1.5
    deck = Template(DECK.read_text()).substitute(
        models=kit.model_lib(), netlist=kit.cell_netlist(),
        clock_pwl=ramp_pwl(0, [(CLOCK_AT_NS, 1), (fall_at, 0)]),
        relaxed_pwl=gates[0], inside_pwl=gates[1], outside_pwl=gates[2],
        window_from=0.5, top_from=CLOCK_AT_NS + TOP_AFTER_NS, top_to=fall_at - width / 2,
        stop=stop, end_at=stop - 0.05, **(PULSE if gate_rises else NO_PULSE))
    verdict, text = spice.run_batch(deck, folder)
    assert verdict.ok, (verdict.reason, verdict.line)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE)}


def test_gate_rise_setup_passes_a_whole_pulse_inside_and_not_outside(tmp_path):
    setup = table_value("rise_constraint")
    print(f"written GATE setup_rising rise_constraint at {SLEW_NS} ns slews: "
          f"{setup * 1000:.1f} ps")
    figures = run(tmp_path, True, [3.0, setup + MARGIN_NS, setup - MARGIN_NS])
    print(f"relaxed CLK to GCLK {figures['relaxed_delay'] * 1e12:.1f} ps; GCLK at the pushout "
          f"limit {figures['inside_at']:.2f} V inside, {figures['outside_at']:.2f} V outside; "
          f"lowest top {figures['inside_top']:.2f} V and {figures['outside_top']:.2f} V")

    # GCLK passes half swing within 10 % of its relaxed delay, stays high and ends low
    assert figures["inside_at"] >= 0.9 and figures["inside_top"] >= HIGH_V
    assert figures["inside_end"] <= LOW_V
    assert figures["outside_at"] < 0.9 or figures["outside_top"] < HIGH_V


def test_gate_fall_setup_blocks_the_pulse_inside_and_not_outside(tmp_path):
    setup = table_value("fall_constraint")
    print(f"written GATE setup_rising fall_constraint at {SLEW_NS} ns slews: "
          f"{setup * 1000:.1f} ps")
    figures = run(tmp_path, False, [3.0, setup + MARGIN_NS, setup - MARGIN_NS])
    print(f"highest GCLK {figures['relaxed_high']:.3f} V relaxed, {figures['inside_high']:.3f} V "
          f"inside, {figures['outside_high']:.3f} V outside")

    # No pulse: GCLK stays within 10 % of its low rail
    assert figures["relaxed_high"] <= LOW_V and figures["inside_high"] <= LOW_V
    assert figures["outside_high"] > LOW_V

# Second simulation of written latch constraints

import re
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from amber_gate import kit, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "tt" / "sky130_fd_sc_hd__dlxtp_1.lib"
DECK = ROOT / "tests" / "cases" / "latch_constraint.spice"

# Offset from the written value on either side (ns), table point slews (ns), Q rail share
MARGIN_NS = 0.002
SLEW_NS = 0.5
HIGH_V = 0.9 * 1.8
DATA_AT_NS = 3.0


def table_value(timing_type, table):
    library = parse_liberty(LIBRARY.read_text())
    pin = library.get_group("cell", "sky130_fd_sc_hd__dlxtp_1").get_group("pin", "D")
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != timing_type:
            continue
        group = timing.get_group(table)

        def floats(name):
            text = ",".join(str(item).strip('"') for item in group.get_attributes(name)[0])
            return [float(x) for x in text.replace(",", " ").split()]
        related, data, values = floats("index_1"), floats("index_2"), floats("values")
        return values[related.index(SLEW_NS) * len(data) + data.index(SLEW_NS)]
    raise AssertionError(f"no {timing_type} group on D")


def ramp_pwl(start_level, edge_at, width):
    low, high = (0.0, 1.8) if start_level == 0 else (1.8, 0.0)
    return f"0 {low} {edge_at - width / 2:.6f}n {low} {edge_at + width / 2:.6f}n {high}"


PUSHOUT = {
    "relaxed_lines": "meas tran relaxed_delay trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1\n"
                     f"let limit = {DATA_AT_NS}n + 1.1 * relaxed_delay\n"
                     "set limit_time = $&limit",
    "inside_lines": "meas tran inside_at find v(q) at=$limit_time",
    "outside_lines": "meas tran outside_at find v(q) at=$limit_time",
}
HOLD_STILL = {"relaxed_lines": "", "inside_lines": "", "outside_lines": ""}


def run(folder, data_rises, gate_after_data, lines):
    """D moves at 3 ns; GATE falls at each given time after it (relaxed, inside, outside)."""
    folder.mkdir(parents=True, exist_ok=True)
    width = SLEW_NS / 0.6
    gate = [ramp_pwl(1, DATA_AT_NS + offset, width) for offset in gate_after_data]
    stop = DATA_AT_NS + max(gate_after_data) + width + 1.5
    deck = Template(DECK.read_text()).substitute(
        models=kit.model_lib(), netlist=kit.cell_netlist(), data_at=DATA_AT_NS,
        data_pwl=ramp_pwl(0 if data_rises else 1, DATA_AT_NS, width),
        **lines,
        relaxed_pwl=gate[0], inside_pwl=gate[1], outside_pwl=gate[2],
        window_from=0.5, stop=stop, end_at=stop - 0.05)
    verdict, text = spice.run_batch(deck, folder)
    assert verdict.ok, (verdict.reason, verdict.line)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE)}


def test_setup_rise_holds_just_inside_and_fails_just_outside(tmp_path):
    setup = table_value("setup_falling", "rise_constraint")
    print(f"written setup_falling rise_constraint at {SLEW_NS} ns slews: {setup * 1000:.1f} ps")
    figures = run(tmp_path, True, [3.0, setup + MARGIN_NS, setup - MARGIN_NS], PUSHOUT)
    print(f"relaxed D to Q {figures['relaxed_delay'] * 1e12:.1f} ps; Q at the pushout limit "
          f"{figures['inside_at']:.2f} V inside, {figures['outside_at']:.2f} V outside; "
          f"final {figures['inside_end']:.2f} V and {figures['outside_end']:.2f} V")

    # Q passes half swing within 10 % of its relaxed delay and stays high
    assert figures["inside_at"] >= 0.9 and figures["inside_end"] >= HIGH_V
    assert figures["outside_at"] < 0.9 or figures["outside_end"] < HIGH_V


def test_hold_fall_holds_just_inside_and_fails_just_outside(tmp_path):
    hold = table_value("hold_falling", "fall_constraint")
    print(f"written hold_falling fall_constraint at {SLEW_NS} ns slews: {hold * 1000:.1f} ps")

    # D falls hold after GATE falls, so GATE falls minus hold after D
    figures = run(tmp_path, False, [-3.0, -(hold + MARGIN_NS), -(hold - MARGIN_NS)],
                  HOLD_STILL)
    print(f"lowest Q {figures['inside_low']:.3f} V inside, {figures['outside_low']:.3f} V "
          f"outside")
    assert figures["inside_low"] >= HIGH_V
    assert figures["outside_low"] < HIGH_V

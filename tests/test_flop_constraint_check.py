# Second simulation of written flop constraints

import re
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from amber_gate import kit, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__sdfxtp_1"
LIBRARY = liberty.committed_file(ROOT / "lib", "tt", CELL)
DECK = ROOT / "tests" / "cases" / "flop_constraint.spice"

# Offset from the written value on either side (ns), table point slews (ns), half swing (V)
MARGIN_NS = 0.002
SLEW_NS = 0.5
HALF_V = 0.9

# Write clock pulse, the stored bit's data edge and the constrained data edge (ns)
WRITE_RISE_NS, WRITE_FALL_NS = 0.5, 1.0
WRITE_SLEW_NS = 0.05
DATA_AT_NS = 4.0


def table(timing_type, name):
    """Index and values of one D table of the written sdfxtp_1."""
    library = parse_liberty(LIBRARY.read_text())
    pin = library.get_group("cell", CELL).get_group("pin", "D")
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != timing_type:
            continue
        group = timing.get_group(name)

        def floats(key):
            text = ",".join(str(item).strip('"') for item in group.get_attributes(key)[0])
            return [float(x) for x in text.replace(",", " ").split()]
        return floats("index_1"), floats("index_2"), floats("values")
    raise AssertionError(f"no {timing_type} group on D")


def table_value(timing_type, name):
    related, data, values = table(timing_type, name)
    return values[related.index(SLEW_NS) * len(data) + data.index(SLEW_NS)]


def lightest_load():
    library = parse_liberty(LIBRARY.read_text())
    pin = library.get_group("cell", CELL).get_group("pin", "Q")
    group = pin.get_groups("timing")[0].get_group("cell_rise")
    text = ",".join(str(item).strip('"') for item in group.get_attributes("index_2")[0])
    return min(float(x) for x in text.replace(",", " ").split())


def ramp(at, width, start_level, end_level):
    volts = {0: 0.0, 1: 1.8}
    return [(at - width / 2, volts[start_level]), (at + width / 2, volts[end_level])]


def pwl(start_level, edges):
    pairs = [(0.0, {0: 0.0, 1: 1.8}[start_level])]
    for point in edges:
        pairs += point
    return " ".join(f"{time:.6f}n {volts:g}" for time, volts in pairs)


def clock_pwl(clock_at, width):
    """Write pulse, then the timed rising edge."""
    write = WRITE_SLEW_NS / 0.6
    return pwl(0, [ramp(WRITE_RISE_NS, write, 0, 1), ramp(WRITE_FALL_NS, write, 1, 0),
                   ramp(clock_at, width, 0, 1)])


def run(folder, stored, captured, runs):
    """Three runs of (data edges, timed clock edge): relaxed, inside and outside. D holds the
    stored bit through the write pulse, then follows its edges."""
    folder.mkdir(parents=True, exist_ok=True)
    width = SLEW_NS / 0.6
    last = max(max(clock, *(time for edge in data for time, _ in edge)) for data, clock in runs)
    stop = last + width + 2.0
    names = ("relaxed", "inside", "outside")
    sources = {}
    for name, (data_edges, clock) in zip(names, runs):
        sources[f"{name}_data"] = pwl(stored, data_edges)
        sources[f"{name}_clock"] = clock_pwl(clock, width)
        sources[f"{name}_clock_at"] = f"{clock:.6f}"
    deck = Template(DECK.read_text()).substitute(
        models=kit.model_lib(), netlist=kit.cell_netlist(), load=f"{lightest_load()}p",
        q_edge="rise" if captured else "fall", stop=f"{stop:.6f}",
        end_at=f"{stop - 0.05:.6f}", **sources)
    verdict, text = spice.run_batch(deck, folder)
    assert verdict.ok, (verdict.reason, verdict.line)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE)}


def moved(level, captured):
    return level >= HALF_V if captured else level <= HALF_V


def settled(level, captured):
    return level >= 0.9 * 1.8 if captured else level <= 0.1 * 1.8


def report(figures):
    print(f"relaxed CLK to Q {figures['relaxed_delay'] * 1e12:.1f} ps; Q at the pushout limit "
          f"{figures['inside_at']:.2f} V inside, {figures['outside_at']:.2f} V outside; "
          f"final {figures['inside_end']:.2f} V and {figures['outside_end']:.2f} V")


def test_setup_rise_captures_just_inside_and_misses_just_outside(tmp_path):
    setup = table_value("setup_rising", "rise_constraint")
    print(f"written setup_rising rise_constraint at {SLEW_NS} ns slews: {setup * 1000:.1f} ps")
    width = SLEW_NS / 0.6

    # Store 0, then D rises setup before the clock
    data = [ramp(DATA_AT_NS, width, 0, 1)]
    figures = run(tmp_path, 0, 1, [(data, DATA_AT_NS + 3.0),
                                   (data, DATA_AT_NS + setup + MARGIN_NS),
                                   (data, DATA_AT_NS + setup - MARGIN_NS)])
    report(figures)
    assert settled(figures["relaxed_end"], 1)
    assert moved(figures["inside_at"], 1) and settled(figures["inside_end"], 1)
    assert not moved(figures["outside_at"], 1) or not settled(figures["outside_end"], 1)


def test_hold_rise_keeps_the_old_bit_just_inside_and_loses_it_just_outside(tmp_path):
    hold = table_value("hold_rising", "rise_constraint")
    print(f"written hold_rising rise_constraint at {SLEW_NS} ns slews: {hold * 1000:.1f} ps")
    width = SLEW_NS / 0.6
    write = WRITE_SLEW_NS / 0.6

    # Store 1, drop D to 0 before the clock, then D rises hold after the clock
    clock = DATA_AT_NS + 2.0
    runs = [([ramp(2.0, write, 1, 0), ramp(clock + offset, width, 0, 1)], clock)
            for offset in (3.0, hold + MARGIN_NS, hold - MARGIN_NS)]
    figures = run(tmp_path, 1, 0, runs)
    report(figures)
    assert settled(figures["relaxed_end"], 0)
    assert moved(figures["inside_at"], 0) and settled(figures["inside_end"], 0)
    assert not moved(figures["outside_at"], 0) or not settled(figures["outside_end"], 0)

# Clock-gate blocking pulse against its own transients

from pathlib import Path

import pytest

from amber_gate import cells, constraints, extract, kit, liberty, methods, pending, pulse

ROOT = Path(__file__).resolve().parent.parent
CELL = cells.DLCLKP_1
CORNER = kit.corner("tt", "extracted")
SLEW = 0.01
LOAD = 0.0005
CASE = pulse.Case("CLK", 0, "gate_block", "fall")
MISS_KEY = f"miss:pulse/extracted/{CELL.name}/tt/CLK_low_block"


def written_low_pulse():
    """Written CLK low pulse (ns) of the extracted tt library at the 10 ps slew."""
    path = ROOT / "lib" / "extracted" / "tt" / f"{CELL.name}.lib"
    group = liberty._read(path).get_groups("cell")[0].get_group("pin", "CLK")
    for timing in group.get_groups("timing"):
        if timing["timing_type"] == "min_pulse_width":
            table = timing.get_group("fall_constraint")
            slews = liberty._floats(table.get_attributes("index_1")[0])
            values = liberty._row(table, "test")
            return values[slews.index(SLEW)]
    raise AssertionError(f"{path} has no CLK min_pulse_width")


def next_high_phase_peak(stimulus, plot):
    """Highest GCLK share of VDD from the CLK rise that ends the low pulse to the start of
    the next CLK fall."""
    time = plot.scale / methods.NS
    shares = plot.vector(f"v({methods.node('GCLK')})") / CORNER.vdd
    window = (time >= stimulus.notes["from"].at) & (time <= stimulus.notes["fall"])
    return float(shares[window].max())


def block_problems(session):
    """Widths at which the project's blocking rule passes, or the written width does not
    block, although GCLK passes a pulse in the next high phase."""
    search = pulse.PulseSearch(session, CELL, CORNER, CASE, SLEW, LOAD)
    search.prepare()
    written = written_low_pulse()
    problems = []
    for width, must_block in ((written + 0.001, True), (pulse.shortest(SLEW), False)):
        stimulus, plot = search.run(width)
        peak = next_high_phase_peak(stimulus, plot)
        passed = constraints.verdict(search.figure(width))
        print(f"low pulse {width * 1000:.1f} ps: GCLK peak {peak:.3f} of VDD in the next high "
              f"phase, blocking rule {'passes' if passed else 'fails'}")
        if peak >= 0.5 and (must_block or passed):
            where = "the written width plus 1 ps" if must_block else "the ramp-limited width"
            problems.append(f"{where}, {width * 1000:.1f} ps, passes a GCLK pulse (peak "
                            f"{peak:.3f}), and the blocking rule "
                            f"{'passes' if passed else 'fails'} it")
    return problems


def test_written_low_pulse_blocks_and_the_ramp_pulse_is_not_taken_for_a_block(tmp_path,
                                                                              monkeypatch):
    # Extract the cell into this test's own folder
    extract.extract(CELL.name, tmp_path / "extract")
    monkeypatch.setattr(kit, "EXTRACT_FOLDER", tmp_path / "extract")
    assert round(pulse.shortest(SLEW) * 1000, 1) == 16.8
    with methods.open_session(CELL, CORNER, tmp_path / "spice") as session:
        problems = block_problems(session)
    keys = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    if MISS_KEY in keys:
        if problems:
            pytest.xfail(f"listed as {MISS_KEY}: " + "; ".join(problems))
        pytest.fail(f"every width does its job, so drop the {MISS_KEY} row")
    assert not problems

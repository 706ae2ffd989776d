# Synthetic measurement files for the Liberty tests

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from amber_gate import measure  # noqa: E402

# Each arc gets its own uneven grid so that a value written against the wrong arc or
# axis cannot land on a matching index.
GRIDS = {
    ("D", "Q"): ([0.0112, 0.0253, 0.0579, 0.1318, 0.3004, 0.6847, 1.5021],
                 [0.00052, 0.00137, 0.00362, 0.00955, 0.0252, 0.0665, 0.1583]),
    ("GATE", "Q"): ([0.0097, 0.0231, 0.0546, 0.1289, 0.3043, 0.7183, 1.4876],
                    [0.00049, 0.00129, 0.00341, 0.00902, 0.0238, 0.0629, 0.1662]),
    ("GATE", "D", "setup_falling"): ([0.0104, 0.2337, 1.4912], [0.0121, 0.2519, 1.5274]),
    ("GATE", "D", "hold_falling"): ([0.0109, 0.2412, 1.4689], [0.0133, 0.2604, 1.5137]),
    ("A", "Y"): ([0.0118, 0.0262, 0.0591, 0.1342, 0.3057, 0.6962, 1.4953],
                 [0.00047, 0.00121, 0.00318, 0.00836, 0.0221, 0.0583, 0.1538]),
}


def _value(table, arc, row, column):
    """A value whose digits spell table, arc, row and column, plus a fraction past 6 digits."""
    code = 1000 * table + 100 * arc + 10 * row + column
    return round((code + 0.4142136) * 1e-4, 10)


def _delay_arc(number, related, pin, timing_type, sense):
    index_1, index_2 = GRIDS[(related, pin)]
    tables = {name: [[_value(table, number, row, column) for column in range(len(index_2))]
                     for row in range(len(index_1))]
              for table, name in enumerate(measure.DELAY_TABLES, start=1)}
    return {"pin": pin, "related_pin": related, "timing_type": timing_type,
            "timing_sense": sense, "index_1": index_1, "index_2": index_2, "tables": tables}


def _constraint_arc(number, related, pin, timing_type, offset):
    index_1, index_2 = GRIDS[(related, pin, timing_type)]
    tables = {name: [[round(_value(table, number, row, column) + offset, 10)
                      for column in range(len(index_2))]
                      for row in range(len(index_1))]
              for table, name in enumerate(measure.CONSTRAINT_TABLES, start=5)}
    return {"pin": pin, "related_pin": related, "timing_type": timing_type,
            "index_1": index_1, "index_2": index_2, "tables": tables}


def _record(cell, pins, arcs):
    return {"format": measure.FORMAT, "cell": cell, "corner": "tt", "vdd": 1.8, "temp": 25.0,
            "method": "synthetic", "pins": pins, "arcs": arcs}


def dlxtp_1():
    pins = {
        "D": {"direction": "input", "rise_capacitance": 0.00184213,
              "fall_capacitance": 0.00171987},
        "GATE": {"direction": "input", "rise_capacitance": 0.00182531,
                 "fall_capacitance": 0.00167742},
        "Q": {"direction": "output", "max_capacitance": 0.158347},
    }
    # Shift setup to straddle zero and hold below zero, as a latch's constraints can.
    arcs = [
        _delay_arc(1, "D", "Q", "combinational", "positive_unate"),
        _delay_arc(2, "GATE", "Q", "rising_edge", "non_unate"),
        _constraint_arc(3, "GATE", "D", "setup_falling", -0.55),
        _constraint_arc(4, "GATE", "D", "hold_falling", -0.71),
    ]
    return _record("sky130_fd_sc_hd__dlxtp_1", pins, arcs)


def inv_1():
    pins = {
        "A": {"direction": "input", "rise_capacitance": 0.00232716,
              "fall_capacitance": 0.00221384},
        "Y": {"direction": "output", "max_capacitance": 0.152841},
    }
    arcs = [_delay_arc(1, "A", "Y", "combinational", "negative_unate")]
    return _record("sky130_fd_sc_hd__inv_1", pins, arcs)


CASES = {"dlxtp_1_tt.json": dlxtp_1, "inv_1_tt.json": inv_1}


def main():
    for name, make in CASES.items():
        measure.save(HERE / name, make())
        print(HERE / name)


if __name__ == "__main__":
    main()

# Synthetic measurement files for the Liberty tests

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from amber_gate import cells, measure, power, pulse  # noqa: E402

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
    ("CLK", "Q"): ([0.0114, 0.0247, 0.0563, 0.1307, 0.3021, 0.6918, 1.4987],
                   [0.00053, 0.00132, 0.00347, 0.00917, 0.0244, 0.0641, 0.1609]),
    ("CLK", "D", "setup_rising"): ([0.0106, 0.2281, 1.4843], [0.0117, 0.2463, 1.5192]),
    ("CLK", "D", "hold_rising"): ([0.0111, 0.2359, 1.4762], [0.0128, 0.2547, 1.5061]),
    ("CLK", "SCD", "setup_rising"): ([0.0102, 0.2316, 1.4891], [0.0124, 0.2488, 1.5238]),
    ("CLK", "SCD", "hold_rising"): ([0.0113, 0.2394, 1.4717], [0.0131, 0.2572, 1.5109]),
    ("CLK", "SCE", "setup_rising"): ([0.0108, 0.2263, 1.4935], [0.0119, 0.2431, 1.5216]),
    ("CLK", "SCE", "hold_rising"): ([0.0115, 0.2378, 1.4804], [0.0126, 0.2591, 1.5153]),
}

# Grids of the clock gate and the low latch, apart from the ones above
GATE_GRIDS = {
    ("CLK", "GCLK"): ([0.0109, 0.0244, 0.0552, 0.1296, 0.2988, 0.6871, 1.4962],
                      [0.00051, 0.00163, 0.00524, 0.0168, 0.0536, 0.1712, 0.5361]),
    ("CLK", "GATE", "setup_rising"): ([0.0103, 0.2296, 1.4874], [0.0118, 0.2447, 1.5207]),
    ("CLK", "GATE", "hold_rising"): ([0.0107, 0.2331, 1.4826], [0.0122, 0.2509, 1.5176]),
    ("CLK", "SCE", "setup_rising"): ([0.0101, 0.2354, 1.4908], [0.0129, 0.2483, 1.5122]),
    ("CLK", "SCE", "hold_rising"): ([0.0116, 0.2272, 1.4781], [0.0125, 0.2536, 1.5249]),
    ("D", "Q"): ([0.0113, 0.0258, 0.0584, 0.1329, 0.3017, 0.6894, 1.4931],
                 [0.00048, 0.00146, 0.00427, 0.0124, 0.0362, 0.1047, 0.3052]),
    ("GATE_N", "Q"): ([0.0099, 0.0236, 0.0541, 0.1274, 0.3009, 0.7036, 1.5048],
                      [0.00054, 0.00141, 0.00419, 0.0121, 0.0355, 0.1038, 0.3027]),
    ("GATE_N", "D", "setup_rising"): ([0.0105, 0.2308, 1.4857], [0.0114, 0.2496, 1.5183]),
    ("GATE_N", "D", "hold_rising"): ([0.0112, 0.2365, 1.4733], [0.0127, 0.2558, 1.5096]),
}


def _value(table, arc, row, column):
    """A value whose digits spell table, arc, row and column, plus a fraction past 6 digits."""
    code = 1000 * table + 100 * arc + 10 * row + column
    return round((code + 0.4142136) * 1e-4, 10)


def _delay_arc(number, related, pin, timing_type, sense, grids=GRIDS):
    index_1, index_2 = grids[(related, pin)]
    tables = {name: [[_value(table, number, row, column) for column in range(len(index_2))]
                     for row in range(len(index_1))]
              for table, name in enumerate(measure.DELAY_TABLES, start=1)}
    energies = {name: [[_value(table, number, row, column) for column in range(len(index_2))]
                       for row in range(len(index_1))]
                for table, name in enumerate(measure.POWER_TABLES, start=7)}
    return {"pin": pin, "related_pin": related, "timing_type": timing_type,
            "timing_sense": sense, "index_1": index_1, "index_2": index_2, "tables": tables,
            "power": energies}


def _constraint_arc(number, related, pin, timing_type, offset, grids=GRIDS):
    index_1, index_2 = grids[(related, pin, timing_type)]
    tables = {name: [[round(_value(table, number, row, column) + offset, 10)
                      for column in range(len(index_2))]
                      for row in range(len(index_1))]
              for table, name in enumerate(measure.CONSTRAINT_TABLES, start=5)}
    return {"pin": pin, "related_pin": related, "timing_type": timing_type,
            "index_1": index_1, "index_2": index_2, "tables": tables}


# Slew index of the input energies and the pulse widths
POWER_INDEX = [0.0119, 0.0257, 0.0588, 0.1335, 0.3046, 0.6925, 1.4979]
PULSE_INDEX = [0.0117, 0.4983, 1.5062]


def _record(cell, pins, arcs):
    """A record with leakage in every state, energy on every input that has a still state
    and pulse widths on every clock and enable pin, all with distinct values."""
    listed = cells.cell(cell)
    for number, pin in enumerate(listed.inputs, start=1):
        for state, (_, _, when) in enumerate(power.input_cases(listed, pin)):
            pins[pin].setdefault("power", []).append({"when": when, "index_1": POWER_INDEX, **{
                name: [round(_value(table, number, 9, column) + 0.1 * state, 10)
                       for column in range(len(POWER_INDEX))]
                for table, name in enumerate(measure.POWER_TABLES, start=7)}})
    states = [{"when": when, "value": round(0.0013 + 0.00071 * number, 8),
               "check": round(0.0013 + 0.00071 * number, 8)}
              for number, (_, _, when) in enumerate(power.leakage_states(listed))]
    leakage = {"gmin": 1e-18, "check_gmin": 1e-16, "states": states,
               "cell": round(sum(state["value"] for state in states) / len(states), 10)}
    pulses = [{"pin": pin, "related_output": listed.outputs[0], "index_1": PULSE_INDEX,
               "tables": {name: [round(0.1 + 0.3 * number + 0.01 * level + 0.5 * column, 6)
                                 for column in range(len(PULSE_INDEX))]
                          for level, name in enumerate(measure.PULSE_TABLES)}}
              for number, pin in enumerate(pulse.pulse_pins(listed), start=1)]
    return {"format": measure.FORMAT, "cell": cell, "corner": "tt", "vdd": 1.8, "temp": 25.0,
            "method": "synthetic", "pins": pins, "arcs": arcs, "leakage": leakage,
            "pulses": pulses}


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


def sdfxtp_1():
    pins = {
        "CLK": {"direction": "input", "rise_capacitance": 0.00178426,
                "fall_capacitance": 0.00169813},
        "D": {"direction": "input", "rise_capacitance": 0.00191357,
              "fall_capacitance": 0.00176249},
        "SCD": {"direction": "input", "rise_capacitance": 0.00186942,
                "fall_capacitance": 0.00174518},
        "SCE": {"direction": "input", "rise_capacitance": 0.00341275,
                "fall_capacitance": 0.00318664},
        "Q": {"direction": "output", "max_capacitance": 0.160937},
    }
    # Shift setups to straddle zero and holds below zero; the offsets keep every entry of
    # the file distinct.
    arcs = [
        _delay_arc(1, "CLK", "Q", "rising_edge", "non_unate"),
        _constraint_arc(2, "CLK", "D", "setup_rising", -0.57313),
        _constraint_arc(3, "CLK", "D", "hold_rising", -0.79137),
        _constraint_arc(4, "CLK", "SCD", "setup_rising", -0.58271),
        _constraint_arc(5, "CLK", "SCD", "hold_rising", -0.80699),
        _constraint_arc(6, "CLK", "SCE", "setup_rising", -0.61424),
        _constraint_arc(7, "CLK", "SCE", "hold_rising", -0.83576),
    ]
    return _record("sky130_fd_sc_hd__sdfxtp_1", pins, arcs)


def sdlclkp_4():
    pins = {
        "CLK": {"direction": "input", "rise_capacitance": 0.00451328,
                "fall_capacitance": 0.00402716},
        "GATE": {"direction": "input", "rise_capacitance": 0.00207391,
                 "fall_capacitance": 0.00179254},
        "SCE": {"direction": "input", "rise_capacitance": 0.00193846,
                "fall_capacitance": 0.00172639},
        "GCLK": {"direction": "output", "max_capacitance": 0.536127},
    }
    arcs = [
        _delay_arc(1, "CLK", "GCLK", "combinational", "positive_unate", GATE_GRIDS),
        _constraint_arc(2, "CLK", "GATE", "setup_rising", -0.52746, GATE_GRIDS),
        _constraint_arc(3, "CLK", "GATE", "hold_rising", -0.78913, GATE_GRIDS),
        _constraint_arc(4, "CLK", "SCE", "setup_rising", -0.53518, GATE_GRIDS),
        _constraint_arc(5, "CLK", "SCE", "hold_rising", -0.81362, GATE_GRIDS),
    ]
    return _record("sky130_fd_sc_hd__sdlclkp_4", pins, arcs)


def dlxtn_2():
    pins = {
        "D": {"direction": "input", "rise_capacitance": 0.00188437,
              "fall_capacitance": 0.00169582},
        "GATE_N": {"direction": "input", "rise_capacitance": 0.00183719,
                   "fall_capacitance": 0.00166245},
        "Q": {"direction": "output", "max_capacitance": 0.305218},
    }
    arcs = [
        _delay_arc(1, "D", "Q", "combinational", "positive_unate", GATE_GRIDS),
        _delay_arc(2, "GATE_N", "Q", "falling_edge", "non_unate", GATE_GRIDS),
        _constraint_arc(3, "GATE_N", "D", "setup_rising", -0.54187, GATE_GRIDS),
        _constraint_arc(4, "GATE_N", "D", "hold_rising", -0.72459, GATE_GRIDS),
    ]
    return _record("sky130_fd_sc_hd__dlxtn_2", pins, arcs)


CASES = {"dlxtp_1_tt.json": dlxtp_1, "inv_1_tt.json": inv_1, "sdfxtp_1_tt.json": sdfxtp_1,
         "sdlclkp_4_tt.json": sdlclkp_4, "dlxtn_2_tt.json": dlxtn_2}


def main():
    for name, make in CASES.items():
        measure.save(HERE / name, make())
        print(HERE / name)


if __name__ == "__main__":
    main()

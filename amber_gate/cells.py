# Cell table

from dataclasses import dataclass, field

from . import kit, logic

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
PREFIX = kit.LIBRARY + "__"


@dataclass(frozen=True)
class Arc:
    """One timing group: a delay arc (pin is the output) or a constraint (pin is the data pin)."""
    pin: str
    related_pin: str
    timing_type: str
    recipe: str
    timing_sense: str | None = None
    rule: str | None = None
    side: tuple = ()
    variants: tuple = ()

    @property
    def kind(self):
        return "delay" if self.timing_type in ("combinational", "rising_edge", "falling_edge") \
            else "constraint"

    @property
    def name(self):
        return f"{self.related_pin}_{self.pin}_{self.timing_type}"

    def side_levels(self):
        return dict(self.side)

    def variant_levels(self):
        """Side levels of each measured assignment; one empty assignment when none is listed."""
        return [dict(variant) for variant in self.variants] or [dict(self.side)]


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    arcs: tuple
    clocks: tuple = ()
    latch: dict | None = None
    ff: dict | None = None
    test_cell: dict | None = None
    clock_gate: dict | None = None
    capacitance_side: dict = field(default_factory=dict)
    pulse_data: str | None = None
    pulse_side: dict = field(default_factory=dict)
    scan_mux: dict | None = None

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    def ports(self):
        return kit.subckt_ports(self.name)

    def delay_arcs(self):
        return [arc for arc in self.arcs if arc.kind == "delay"]

    def constraint_arcs(self):
        return [arc for arc in self.arcs if arc.kind == "constraint"]

    def latch_enable(self):
        """Enable pin of a latch and the level at which the latch is transparent."""
        if not self.latch:
            raise KeyError(f"{self.name} has no latch group")
        enable = self.latch["enable"].replace(" ", "")
        if enable.startswith("!"):
            return enable[1:], 0
        return enable, 1

    def gate_enabled(self, levels):
        """1 when a clock gate passes its clock with the inputs at levels."""
        if not self.clock_gate:
            raise KeyError(f"{self.name} is not a clock gate")
        return logic.evaluate(self.clock_gate["enable"], levels)

    def next_state(self, levels, stored):
        """Flop state after a clock edge with the inputs at levels and the given stored bit."""
        if not self.ff:
            raise KeyError(f"{self.name} has no ff group")
        state, inverse = self.ff["variables"]
        return logic.evaluate(self.ff["next_state"], {**levels, state: stored,
                                                      inverse: 1 - stored})

    def deselected(self, pin, levels):
        """Scan-mux data input that the select level in levels turns away from, where pin is
        a scan-mux pin; else None."""
        if not self.scan_mux:
            return None
        select, inputs = self.scan_mux["select"], self.scan_mux["inputs"]
        if pin != select and pin not in inputs:
            return None
        if levels.get(select) not in (0, 1):
            raise KeyError(f"{self.name}: no level of {select} in {levels}")
        other = inputs[1 - levels[select]]
        return None if other == pin else other


# Cell definitions

INV_1 = Cell(
    name=PREFIX + "inv_1",
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "!A"},
    arcs=(
        Arc("Y", "A", "combinational", "comb", timing_sense="negative_unate"),
    ),
)

NAND2_1 = Cell(
    name=PREFIX + "nand2_1",
    inputs=("A", "B"),
    outputs=("Y",),
    functions={"Y": "!(A&B)"},
    arcs=(
        Arc("Y", "A", "combinational", "comb", timing_sense="negative_unate", side=(("B", 1),)),
        Arc("Y", "B", "combinational", "comb", timing_sense="negative_unate", side=(("A", 1),)),
    ),
    capacitance_side={"A": ({"B": 0}, {"B": 1}), "B": ({"A": 0}, {"A": 1})},
)

BUF_1 = Cell(
    name=PREFIX + "buf_1",
    inputs=("A",),
    outputs=("X",),
    functions={"X": "A"},
    arcs=(
        Arc("X", "A", "combinational", "comb", timing_sense="positive_unate"),
    ),
)

# Latch, transparent while GATE is high
DLXTP_1 = Cell(
    name=PREFIX + "dlxtp_1",
    inputs=("D", "GATE"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    clocks=("GATE",),
    latch={"variables": ("IQ", "IQ_N"), "data_in": "D", "enable": "GATE"},
    arcs=(
        Arc("Q", "D", "combinational", "comb", timing_sense="positive_unate",
            side=(("GATE", 1),)),
        Arc("Q", "GATE", "rising_edge", "latch_enable", timing_sense="non_unate"),
        Arc("D", "GATE", "setup_falling", "latch_setup", rule="pushout"),
        Arc("D", "GATE", "hold_falling", "latch_hold", rule="hold_still"),
    ),
    capacitance_side={"D": ({"GATE": 0}, {"GATE": 1}), "GATE": ({"D": 0}, {"D": 1})},
    pulse_data="D",
)

# Scan flip-flops; each data pin's side variants hold the deselected scan-mux input at
# either level, and each select pin's store either level
SDFXTP_1 = Cell(
    name=PREFIX + "sdfxtp_1",
    inputs=("CLK", "D", "SCD", "SCE"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    clocks=("CLK",),
    ff={"variables": ("IQ", "IQ_N"), "clocked_on": "CLK",
        "next_state": "(D&!SCE) | (SCD&SCE)"},
    test_cell={"next_state": "D",
               "signal_types": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                                "Q": "test_scan_out"}},
    arcs=(
        Arc("Q", "CLK", "rising_edge", "flop_clock", timing_sense="non_unate"),
        Arc("D", "CLK", "setup_rising", "flop_setup",
            variants=((("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0)))),
        Arc("D", "CLK", "hold_rising", "flop_hold",
            variants=((("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0)))),
        Arc("SCD", "CLK", "setup_rising", "flop_setup",
            variants=((("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1)))),
        Arc("SCD", "CLK", "hold_rising", "flop_hold",
            variants=((("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1)))),
        Arc("SCE", "CLK", "setup_rising", "flop_setup",
            variants=((("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0)))),
        Arc("SCE", "CLK", "hold_rising", "flop_hold",
            variants=((("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0)))),
    ),
    capacitance_side={"CLK": ({"D": 0}, {"D": 1}), "D": ({"SCE": 0}, {"SCE": 1}),
                      "SCD": ({"SCE": 0}, {"SCE": 1}), "SCE": ({"D": 0, "SCD": 1},
                                                              {"D": 1, "SCD": 0})},
    pulse_data="D",
    pulse_side={"SCD": 0, "SCE": 0},
    scan_mux={"select": "SCE", "inputs": ("D", "SCD")},
)

# Scan flip-flop with data enable: SCE ? SCD : (DE ? D : IQ)
SEDFXTP_1 = Cell(
    name=PREFIX + "sedfxtp_1",
    inputs=("CLK", "D", "DE", "SCD", "SCE"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    clocks=("CLK",),
    ff={"variables": ("IQ", "IQ_N"), "clocked_on": "CLK",
        "next_state": "(D&DE&!SCE) | (IQ&!DE&!SCE) | (SCD&SCE)"},
    test_cell={"next_state": "(D&DE) | (IQ&!DE)",
               "signal_types": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                                "Q": "test_scan_out"}},
    arcs=(
        Arc("Q", "CLK", "rising_edge", "flop_clock", timing_sense="non_unate"),
        Arc("D", "CLK", "setup_rising", "flop_setup",
            variants=((("DE", 1), ("SCD", 0), ("SCE", 0)), (("DE", 1), ("SCD", 1), ("SCE", 0)))),
        Arc("D", "CLK", "hold_rising", "flop_hold",
            variants=((("DE", 1), ("SCD", 0), ("SCE", 0)), (("DE", 1), ("SCD", 1), ("SCE", 0)))),
        Arc("DE", "CLK", "setup_rising", "flop_setup",
            variants=((("D", 0), ("SCD", 0), ("SCE", 0)), (("D", 1), ("SCD", 0), ("SCE", 0)))),
        Arc("DE", "CLK", "hold_rising", "flop_hold",
            variants=((("D", 0), ("SCD", 0), ("SCE", 0)), (("D", 1), ("SCD", 0), ("SCE", 0)))),
        Arc("SCD", "CLK", "setup_rising", "flop_setup",
            variants=((("D", 0), ("DE", 1), ("SCE", 1)), (("D", 1), ("DE", 1), ("SCE", 1)))),
        Arc("SCD", "CLK", "hold_rising", "flop_hold",
            variants=((("D", 0), ("DE", 1), ("SCE", 1)), (("D", 1), ("DE", 1), ("SCE", 1)))),
        Arc("SCE", "CLK", "setup_rising", "flop_setup",
            variants=((("D", 0), ("DE", 1), ("SCD", 1)), (("D", 1), ("DE", 1), ("SCD", 0)))),
        Arc("SCE", "CLK", "hold_rising", "flop_hold",
            variants=((("D", 0), ("DE", 1), ("SCD", 1)), (("D", 1), ("DE", 1), ("SCD", 0)))),
    ),
    capacitance_side={"CLK": ({"D": 0, "DE": 1}, {"D": 1, "DE": 1}),
                      "D": ({"DE": 0}, {"DE": 1}), "DE": ({"D": 0}, {"D": 1}),
                      "SCD": ({"SCE": 0}, {"SCE": 1}),
                      "SCE": ({"D": 0, "DE": 1, "SCD": 1}, {"D": 1, "DE": 1, "SCD": 0})},
    pulse_data="D",
    pulse_side={"DE": 1, "SCD": 0, "SCE": 0},
    scan_mux={"select": "SCE", "inputs": ("D", "SCD")},
)

# Latch, transparent while GATE_N is low
DLXTN_2 = Cell(
    name=PREFIX + "dlxtn_2",
    inputs=("D", "GATE_N"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    clocks=("GATE_N",),
    latch={"variables": ("IQ", "IQ_N"), "data_in": "D", "enable": "!GATE_N"},
    arcs=(
        Arc("Q", "D", "combinational", "comb", timing_sense="positive_unate",
            side=(("GATE_N", 0),)),
        Arc("Q", "GATE_N", "falling_edge", "latch_enable", timing_sense="non_unate"),
        Arc("D", "GATE_N", "setup_rising", "latch_setup", rule="pushout"),
        Arc("D", "GATE_N", "hold_rising", "latch_hold", rule="hold_still"),
    ),
    capacitance_side={"D": ({"GATE_N": 1}, {"GATE_N": 0}), "GATE_N": ({"D": 0}, {"D": 1})},
    pulse_data="D",
)

# Clock gates: a latch transparent while CLK is low holds the enable in M0, and GCLK is
# CLK and M0. The statetable is written out here as Liberty gives it; a unit test holds it
# to the enable function that the stimuli use.
DLCLKP_1 = Cell(
    name=PREFIX + "dlclkp_1",
    inputs=("CLK", "GATE"),
    outputs=("GCLK",),
    functions={},
    clocks=("CLK",),
    clock_gate={"type": "latch_posedge", "clock": "CLK", "enable": "GATE",
                "pins": {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                         "GCLK": "clock_gate_out_pin"},
                "state": "M0", "state_function": "CLK & M0",
                "statetable": ("CLK GATE", ("L L : - : L", "L H : - : H", "H - : - : N"))},
    arcs=(
        Arc("GCLK", "CLK", "combinational", "gate_clock", timing_sense="positive_unate"),
        Arc("GATE", "CLK", "setup_rising", "gate_setup"),
        Arc("GATE", "CLK", "hold_rising", "gate_hold"),
    ),
    capacitance_side={"CLK": ({"GATE": 0}, {"GATE": 1}), "GATE": ({"CLK": 0}, {"CLK": 1})},
    pulse_data="GATE",
)

SDLCLKP_4 = Cell(
    name=PREFIX + "sdlclkp_4",
    inputs=("CLK", "GATE", "SCE"),
    outputs=("GCLK",),
    functions={},
    clocks=("CLK",),
    clock_gate={"type": "latch_posedge_precontrol", "clock": "CLK", "enable": "GATE | SCE",
                "pins": {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin",
                         "SCE": "clock_gate_test_pin", "GCLK": "clock_gate_out_pin"},
                "state": "M0", "state_function": "CLK & M0",
                "statetable": ("CLK GATE SCE", ("L L L : - : L", "L L H : - : H",
                                                "L H L : - : H", "L H H : - : H",
                                                "H - - : - : N"))},
    arcs=(
        Arc("GCLK", "CLK", "combinational", "gate_clock", timing_sense="positive_unate"),
        Arc("GATE", "CLK", "setup_rising", "gate_setup", side=(("SCE", 0),)),
        Arc("GATE", "CLK", "hold_rising", "gate_hold", side=(("SCE", 0),)),
        Arc("SCE", "CLK", "setup_rising", "gate_setup", side=(("GATE", 0),)),
        Arc("SCE", "CLK", "hold_rising", "gate_hold", side=(("GATE", 0),)),
    ),
    capacitance_side={"CLK": ({"GATE": 0, "SCE": 0}, {"GATE": 1, "SCE": 0}),
                      "GATE": ({"CLK": 0, "SCE": 0}, {"CLK": 1, "SCE": 0}),
                      "SCE": ({"CLK": 0, "GATE": 0}, {"CLK": 1, "GATE": 0})},
    pulse_data="GATE",
    pulse_side={"SCE": 0},
)

CELLS = {cell.name: cell for cell in (INV_1, NAND2_1, BUF_1, DLXTP_1, DLXTN_2, DLCLKP_1,
                                      SDLCLKP_4, SDFXTP_1, SEDFXTP_1)}


class UnknownCell(KeyError):
    def __str__(self):
        return self.args[0]


def cell(name):
    full = name if name.startswith(PREFIX) else PREFIX + name
    try:
        return CELLS[full]
    except KeyError:
        raise UnknownCell(f"cell {name!r} is not in the cell table "
                          f"(known: {', '.join(c.short for c in CELLS.values())})") from None

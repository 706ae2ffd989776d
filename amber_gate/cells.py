# Cell table

from dataclasses import dataclass, field

from . import kit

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

    @property
    def kind(self):
        return "delay" if self.timing_type in ("combinational", "rising_edge", "falling_edge") \
            else "constraint"

    @property
    def name(self):
        return f"{self.related_pin}_{self.pin}_{self.timing_type}"

    def side_levels(self):
        return dict(self.side)


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    arcs: tuple
    clocks: tuple = ()
    latch: dict | None = None
    capacitance_side: dict = field(default_factory=dict)

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    def ports(self):
        return kit.subckt_ports(self.name)

    def delay_arcs(self):
        return [arc for arc in self.arcs if arc.kind == "delay"]

    def constraint_arcs(self):
        return [arc for arc in self.arcs if arc.kind == "constraint"]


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
)

CELLS = {cell.name: cell for cell in (INV_1, DLXTP_1)}


def cell(name):
    full = name if name.startswith(PREFIX) else PREFIX + name
    try:
        return CELLS[full]
    except KeyError:
        raise KeyError(f"cell {name!r} is not in the cell table "
                       f"(known: {', '.join(c.short for c in CELLS.values())})") from None

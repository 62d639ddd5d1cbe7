# Cell table
from dataclasses import dataclass, field


# pin uses, roles of a TMR cell's subcells, and what the block flow places a row cell as
USES = ("input", "output", "power", "ground")
PARTS = ("guard", "flop", "voter")
ROWS = ("tap", "fill", "tie_high", "tie_low", "buffer", "inverter")
ROW_FUNCTIONS = {"tap": None, "fill": None, "tie_high": "1", "tie_low": "0", "buffer": "A", "inverter": "!A"}
DRIVES = (1, 2, 4, 8)


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop D, CK, Q, and the nodes of each copy that store its value."""
    stored: tuple = ("Q",)
    d_taps: tuple = ()
    ck_taps: tuple = ()

    @property
    def composed(self):
        return bool(self.d_taps)


def tmr_flop(d_tap):
    """Three copies, each storing at q and sampling guarded D at d_tap and guarded CK at ckg."""
    copies = range(3)
    return Flop(
        stored=tuple(f"q{k}" for k in copies),
        d_taps=tuple(f"xcopy{k}_{d_tap}" for k in copies),
        ck_taps=tuple(f"xcopy{k}_ckg" for k in copies),
    )


@dataclass(frozen=True)
class Cell:
    """One cell of the library, as every stage reads it.

    pins holds (pin, use) in port order, use being input, output, power or
    ground. A drawn cell names its layout class in layout/cells.py and maps
    flexcell's net names to its pins; an assembled cell names the cells it
    is drawn from by their role. arguments go to the layout class and the
    circuit as they are, and parameters name the rules/cells.toml entry of an
    argument. A logic cell has the Liberty function of its output, a flip-flop
    its stored nodes. dont_use marks the Liberty. flow_dont_use keeps the
    block flow's synthesis and resizer from choosing the cell, and row names
    what the flow places it as (tap, fill, tie_high, tie_low, buffer or
    inverter). drive is the strength of the output stage in fingers of an x1
    inverter, by which the characteriser scales the output load axis.
    """
    name: str
    pins: tuple
    circuit: str
    layout: str = None
    nets: dict = field(default_factory=dict)
    subcells: dict = field(default_factory=dict)
    arguments: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    lef_class: str = "CORE"
    function: str = None
    flop: Flop = None
    note: str = None
    dont_use: bool = False
    flow_dont_use: bool = False
    row: str = None
    drive: int = 1

    @property
    def ports(self):
        return [pin for pin, _ in self.pins]

    @property
    def signals(self):
        return [pin for pin, use in self.pins if use in ("input", "output")]

    @property
    def inputs(self):
        return tuple(pin for pin, use in self.pins if use == "input")

    @property
    def output(self):
        outputs = [pin for pin, use in self.pins if use == "output"]
        return outputs[0] if outputs else None

    @property
    def kind(self):
        """How the cell is characterised: flop, logic or physical."""
        if self.flop is not None:
            return "flop"
        return "logic" if self.function is not None else "physical"

    @property
    def assembled(self):
        return bool(self.subcells)

    def resolved(self, params):
        """Arguments of the layout class and the circuit, with the rule file's parameters read."""
        found = dict(self.arguments)
        for argument, parameter in self.parameters.items():
            found[argument] = params[parameter]
        return found


RAILS = (("VDD", "power"), ("VSS", "ground"))
FLOP_PINS = (("D", "input"), ("CK", "input"), ("Q", "output"), *RAILS)
ONE_INPUT = (("A", "input"), ("Y", "output"), *RAILS)
TIE_PINS = (("Y", "output"), *RAILS)
RAIL_NETS = {"vdd": "VDD", "vss": "VSS"}
TMR_PARTS = {"guard": "hvggf_x1", "flop": "hvdff_x1", "voter": "hvmaj3_x1"}

# The block flow's resizer may only add or size buffers and inverters.
# Registers, guard gates and voters are placed as the netlist has them, and
# fills, taps and ties are never logic.
CELLS = (
    Cell("hvdff_x1", FLOP_PINS, "hvdff", layout="Dff",
         nets={"i": "D", "clk": "CK", "q": "Q", **RAIL_NETS},
         flop=Flop(), flow_dont_use=True),
    Cell("hvmaj3_x1", (("A", "input"), ("B", "input"), ("C", "input"), ("Y", "output"), *RAILS), "hvmaj3",
         layout="Maj3", nets={"a": "A", "b": "B", "c": "C", "y": "Y", **RAIL_NETS},
         function="(A&B)|(B&C)|(C&A)", flow_dont_use=True),
    Cell("hvtap", RAILS, "rails", layout="Tap", nets=RAIL_NETS,
         lef_class="CORE WELLTAP", flow_dont_use=True, row="tap"),
    # hvggf_x1 has a buffer's function, so a sizing or synthesis tool could
    # insert its 2 ns filter as a buffer; the block instantiates it by name.
    Cell("hvggf_x1", ONE_INPUT, "hvggf", layout="GuardGate",
         nets={"i": "A", "a": "A", "c": "Y", "y": "Y", **RAIL_NETS},
         parameters={"nmos_depth": "ggf.line_nmos", "pmos_depth": "ggf.line_pmos"},
         buses={"A": 3.36, "Y": 2.52}, function="A",
         note=("Y follows A. This model does not filter: with specify delays a simulator drops pulses shorter "
               "than the path delay, and without them every pulse passes."),
         dont_use=True, flow_dont_use=True),
    Cell("hvtmrdff_x1", FLOP_PINS, "hvtmrdff", subcells=TMR_PARTS, flop=tmr_flop("dg"), flow_dont_use=True),
    Cell("hvttmrdff_tight_x1", FLOP_PINS, "hvttmrdff", subcells=TMR_PARTS, parameters={"stages": "ttmr_tight.line"},
         flop=tmr_flop("ds"), flow_dont_use=True),
    Cell("hvttmrdff_slow_x1", FLOP_PINS, "hvttmrdff", subcells=TMR_PARTS, parameters={"stages": "ttmr_slow.line"},
         flop=tmr_flop("ds"), flow_dont_use=True),
    Cell("hvinv_x1", ONE_INPUT, "hvinv", layout="Inv", nets={"i": "A", "nq": "Y", **RAIL_NETS},
         arguments={"fingers": 1}, function="!A", row="inverter"),
    Cell("hvinv_x4", ONE_INPUT, "hvinv", layout="Inv", nets={"i": "A", "nq": "Y", **RAIL_NETS},
         arguments={"fingers": 4}, function="!A", row="inverter", drive=4),
    Cell("hvbuf_x2", ONE_INPUT, "hvbuf", layout="Buf", nets={"i": "A", "q": "Y", **RAIL_NETS},
         arguments={"fingers": 2}, function="A", row="buffer", drive=2),
    Cell("hvbuf_x4", ONE_INPUT, "hvbuf", layout="Buf", nets={"i": "A", "q": "Y", **RAIL_NETS},
         arguments={"fingers": 4}, function="A", drive=4),
    Cell("hvtiehi", TIE_PINS, "hvtie", layout="Tie", nets={"y": "Y", **RAIL_NETS},
         arguments={"high": True}, lef_class="CORE TIEHIGH", function="1", flow_dont_use=True, row="tie_high"),
    Cell("hvtielo", TIE_PINS, "hvtie", layout="Tie", nets={"y": "Y", **RAIL_NETS},
         arguments={"high": False}, lef_class="CORE TIELOW", function="0", flow_dont_use=True, row="tie_low"),
    Cell("hvfill_1", RAILS, "rails", layout="Fill", nets=RAIL_NETS, arguments={"width": 1},
         lef_class="CORE SPACER", flow_dont_use=True, row="fill"),
    Cell("hvfill_2", RAILS, "rails", layout="Fill", nets=RAIL_NETS, arguments={"width": 2},
         lef_class="CORE SPACER", flow_dont_use=True, row="fill"),
    Cell("hvfill_4", RAILS, "rails", layout="Fill", nets=RAIL_NETS, arguments={"width": 4},
         lef_class="CORE SPACER", flow_dont_use=True, row="fill"),
)


def cell(name):
    try:
        return _BY_NAME[name]
    except KeyError:
        raise CellError(f"no cell {name} in the cell table; the cells are {', '.join(NAMES)}") from None


def evaluate(function, levels):
    """Level of a Liberty function of &, |, ! and parentheses, at the given pin levels."""
    text = function
    for pin, level in sorted(levels.items(), key=lambda item: -len(item[0])):
        text = text.replace(pin, str(int(level)))
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {"__builtins__": {}}))


def row(role):
    """The cells that the block flow places as role, in table order."""
    return [entry for entry in CELLS if entry.row == role]


def check(cells):
    """Every contradiction in a cell table, as one message a problem."""
    problems = []
    names = [entry.name for entry in cells]
    problems += [f"{name} is in the table twice" for name in sorted({name for name in names if names.count(name) > 1})]
    for entry in cells:
        name, ports = entry.name, entry.ports
        uses = [use for _, use in entry.pins]
        problems += [f"{name}: pin {pin} has the use {use!r}, not one of {', '.join(USES)}"
                     for pin, use in entry.pins if use not in USES]
        if len(set(ports)) != len(ports):
            problems.append(f"{name}: a pin is named twice")
        if uses.count("power") != 1 or uses.count("ground") != 1:
            problems.append(f"{name}: needs one power and one ground pin")
        if uses.count("output") > 1:
            problems.append(f"{name}: has {uses.count('output')} outputs; the views take one")
        if (entry.layout is None) == (not entry.subcells):
            problems.append(f"{name}: needs either a layout class or the subcells it is drawn from")
        if entry.layout is not None and set(entry.nets.values()) != set(ports):
            problems.append(f"{name}: its layout nets reach {', '.join(sorted(set(entry.nets.values())))}, "
                            f"not its pins {', '.join(ports)}")
        if entry.subcells and set(entry.subcells) != set(PARTS):
            problems.append(f"{name}: its subcells need the roles {', '.join(PARTS)}")
        problems += [f"{name}: its {role} {part} is not in the table"
                     for role, part in entry.subcells.items() if part not in names]
        problems += [f"{name}: the bus {net} joins no pin" for net in entry.buses if net not in ports]
        if entry.function is not None and entry.flop is not None:
            problems.append(f"{name}: is both a flip-flop and a logic cell")
        if entry.function is not None and entry.output is None:
            problems.append(f"{name}: has a function and no output")
        if entry.flop is not None and entry.signals != ["D", "CK", "Q"]:
            problems.append(f"{name}: a flip-flop needs the pins D, CK and Q, not {', '.join(entry.signals)}")
        if entry.row is not None and entry.row not in ROWS:
            problems.append(f"{name}: row {entry.row!r} is not one of {', '.join(ROWS)}")
        if entry.row is not None and entry.function != ROW_FUNCTIONS.get(entry.row, entry.function):
            problems.append(f"{name}: a cell marked {entry.row} needs the function {ROW_FUNCTIONS[entry.row]}, "
                            f"not {entry.function}")
        if entry.row in ("tap", "fill") and entry.signals:
            problems.append(f"{name}: a cell marked {entry.row} has no signal pins")
        if entry.drive not in DRIVES:
            problems.append(f"{name}: drive {entry.drive!r} is not one of {', '.join(map(str, DRIVES))}")
        if entry.drive != 1 and entry.output is None:
            problems.append(f"{name}: a drive of {entry.drive} needs an output")
        if entry.layout is not None and entry.arguments.get("fingers", entry.drive) != entry.drive:
            problems.append(f"{name}: drives {entry.drive} but its output stage has {entry.arguments['fingers']} "
                            f"fingers")
        if (entry.flop is not None or entry.dont_use) and not entry.flow_dont_use:
            problems.append(f"{name}: a flip-flop or a dont_use cell must be kept from the block flow")
    for role in ("tap", "tie_high", "tie_low", "buffer"):
        marked = [entry.name for entry in cells if entry.row == role]
        if len(marked) != 1:
            problems.append(f"{len(marked)} cells are marked {role}, and the block flow takes one")
    return problems


NAMES = tuple(entry.name for entry in CELLS)
_BY_NAME = {entry.name: entry for entry in CELLS}
_PROBLEMS = check(CELLS)
if _PROBLEMS:
    raise CellError("the cell table contradicts itself: " + "; ".join(_PROBLEMS))

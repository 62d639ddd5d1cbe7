# Strike widths on the library's outputs, and the max_capacitance they allow
import argparse
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .. import characterise, library, runner
from ..views import liberty as liberty_view

TAU_RISE_PS = 5.0
TAU_FALL_PS = 150.0
CHARGE_FC = 1000.0
CORNERS = {"tt": ("tt", 3.3, 25), "ss": ("ss", 3.0, 125)}
REST_TOLERANCE = 0.10

# A limit keeps the widest transient this share under the guard gate's
# cut-off. The margin bench checks that OVER times the limit breaks it, and the
# load is bisected to RESOLUTION of the cell's load axis.
MARGIN = 0.10
OVER = 1.25
RESOLUTION = 0.02
ROUNDS = 3

STEP_TOLERANCE = 0.10
LIMITS = Path("views/max_capacitance.toml")
LIBERTY = Path("views/liberty")
REPORT = Path("doc/studies/strike_width.md")
EXTRACTED = Path("build/extracted")
EXTRACT = "PATH=$PWD/.venv/bin:$PATH signoff extract signoff/hvlib.toml"
GUARD = "hvggf_x1"
# the TMR cells' extracted netlists name each copy's nets after its instance
COPY_PREFIX = "xcopy"
LOAD = "hvdff_x1"
DRIVES = (1, 2, 4)

BENCHES = Path(__file__).resolve().parents[2] / "benches"
WIDTH_TEMPLATE = BENCHES / "strike_width.sp"
LOCK_TEMPLATE = BENCHES / "lock_strike.sp"

# Put 1 aF on every net, because floating nets in the delay-line stacks
# otherwise stop the run (time step too small). reltol is tightened as it was
# when the study's figures were first taken, and so is the first step.
OPTIONS = "reltol=1e-4 cshunt=1e-18"
LOCK_OPTIONS = "reltol=1e-4"
START_STEP_PS = 1.0

# The strike's current falls to 7 % of its peak 400 ps after it starts, and
# the runner's fine rung steps at most 1 ps over that window.
FINE_PS = 400.0

# The strike comes 1 ns into the run, which ends 5 ns later, since a net
# loaded past its limit stays past VDD/2 for about 3 ns at ss. A largest step
# of 20 ps gave the widths of 5 ps within 2.3 ps on hvtmrdff_x1 at 75 fF and tt
# in 2.4 times less time, and 50 ps moved them by up to 22 ps. The state run
# only settles the pinned nets before its node voltages are saved.
STRIKE_NS = 1.0
STOP_NS = 6.0
STEP_PS = 20.0
STATE_NS = 0.5
STATE_STEP_PS = 50.0
NODES = "nodes.txt"

# hvdff_x1's latch nodes: the master holds while CK is high, the slave while CK is low
MASTER, SLAVE = "mst", "slv"


class StrikeError(Exception):
    pass


@dataclass(frozen=True)
class State:
    """Input levels, nets pinned while the operating point is solved, and the stored nets that must end where they rest."""
    name: str
    inputs: dict
    pinned: dict = field(default_factory=dict)
    kept: tuple = ()


@dataclass(frozen=True)
class Driver:
    """A cell with an output, its static states, and the nets struck in each state (None: every net but rails and inputs)."""
    cell: str
    states: tuple
    struck: dict = None

    @property
    def entry(self):
        return library.cell(self.cell)

    @property
    def output(self):
        return self.entry.output

    def level(self, state):
        """The output's level in a state."""
        entry = self.entry
        if entry.flop is None:
            return library.evaluate(entry.function, state.inputs)
        stored = [state.pinned[net] for net in entry.flop.stored]
        return int(sum(stored) * 2 > len(stored))

    def nets(self, state, every):
        if self.struck is None:
            skipped = {pin.lower() for pin, use in self.entry.pins if use != "output"}
            return [net for net in every if net.lower() not in skipped]
        return list(self.struck[state.name])


@dataclass(frozen=True)
class Case:
    driver: Driver
    state: State
    net: str
    level: str

    @property
    def cell(self):
        return self.driver.cell

    @property
    def name(self):
        return f"{self.cell}_{self.state.name}_{self.net.lower()}"

    @property
    def output_level(self):
        return "high" if self.driver.level(self.state) else "low"


def side(value):
    return "high" if value else "low"


# drivers of every output in the cell table

def logic_driver(entry):
    states = []
    for levels in product((0, 1), repeat=len(entry.inputs)):
        inputs = dict(zip(entry.inputs, levels))
        states.append(State("".join(map(str, levels)) or "static", inputs))
    return Driver(entry.name, tuple(states))


def plain_flop_driver(entry):
    """D, CK and the stored value. The master follows D while CK is low and holds the stored value while CK is high."""
    states = []
    for d, ck, stored in product((0, 1), repeat=3):
        master = stored if ck else d
        pinned = {entry.output: stored, SLAVE: 1 - stored, MASTER: master}
        kept = (MASTER, SLAVE) if ck else (SLAVE,)
        states.append(State(f"d{d}ck{ck}q{stored}", {"D": d, "CK": ck}, pinned, kept))
    return Driver(entry.name, tuple(states))


def tmr_driver(entry, every):
    """Each copy's stored value pinned, CK low and D opposite voted Q.

    Every net outside the copies is struck in every state: Q and the voter's.
    A copy's output is the stored node that its flip-flop's keeper reads, so a
    strike there flips the copy, which is an upset for the SEU sweep and not a
    transient (12 of 12 such strikes flipped their copy at 75 fF and tt in a
    trial on hvtmrdff_x1).
    """
    states = []
    copies = entry.flop.stored
    for stored in product((0, 1), repeat=len(copies)):
        voted = int(sum(stored) * 2 > len(stored))
        states.append(State("".join(map(str, stored)), {"D": 1 - voted, "CK": 0}, dict(zip(copies, stored)), copies))
    skipped = {pin.lower() for pin, use in entry.pins if use != "output"} | {net.lower() for net in copies}
    struck = tuple(net for net in every if net.lower() not in skipped and not net.lower().startswith(COPY_PREFIX))
    return Driver(entry.name, tuple(states), {state.name: struck for state in states})


def drivers(cells, netlist):
    """A driver for each named cell with an output; netlist(cell) is the path that defines it."""
    found = []
    for name in cells:
        entry = library.cell(name)
        if entry.output is None:
            raise StrikeError(f"{name} has no output to strike")
        if entry.flop is None:
            found.append(logic_driver(entry))
        elif entry.flop.composed:
            path = netlist(name)
            found.append(tmr_driver(entry, nets_of(subcircuit(read(path), name, str(path))[1])))
        else:
            found.append(plain_flop_driver(entry))
    return found


OUTPUT_CELLS = tuple(entry.name for entry in library.CELLS if entry.output is not None)


# netlists

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StrikeError(f"cannot read {path}: {error.strerror}") from None


def joined(text):
    """Lines of a SPICE netlist with every continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell, source):
    """Ports and body lines of a subcircuit."""
    lines = joined(text)
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if not starts:
        raise StrikeError(f"{source} holds no subcircuit {cell}")
    start = starts[0]
    ends = [n for n in range(start, len(lines)) if re.match(r"\.ends", lines[n], re.I)]
    if not ends:
        raise StrikeError(f"{source}: subcircuit {cell} has no .ends")
    ports = [port for port in lines[start].split()[2:] if "=" not in port and port.lower() != "params:"]
    return ports, lines[start + 1:ends[0]]


def nets_of(body):
    """Every net that a device or capacitor of the body touches, in order of first use."""
    nets = {}
    for line in body:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        kind = line.lstrip()[0].lower()
        touched = words[:-1] if kind == "x" else words[:4] if kind == "m" else words[:2]
        for net in touched:
            nets.setdefault(net.lower(), net)
    return list(nets.values())


def probe(cell, ports, nets, text, source):
    """A copy of the cell's subcircuit with nets brought out after its ports."""
    found, body = subcircuit(text, cell, source)
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        raise StrikeError(f"{source}: {cell} has ports {' '.join(found)}, not {' '.join(ports)}")
    inner = {net.lower() for net in nets_of(body)}
    missing = [net for net in nets if net.lower() not in inner]
    if missing:
        raise StrikeError(f"{source}: {cell} has no net {', '.join(missing)}")
    return "\n".join([f".subckt probe_{cell} {' '.join(found + list(nets))}", *body, ".ends"])


# decks

def peak_current_ma(charge_fc):
    return charge_fc / (TAU_FALL_PS - TAU_RISE_PS)


def window(strike_ns):
    """The strike, from its start until its current has fallen to 7 % of the peak, as the runner's fastest event."""
    return strike_ns * 1e-9, strike_ns * 1e-9 + FINE_PS * 1e-12


def fill(template, **fields):
    """Title, circuit lines and measures of a filled template."""
    title, lines, control = runner.template(template, template.read_text().format(**fields), ("measures",),
                                            StrikeError)
    return title, lines, control["measures"]


def connections(entry, inputs, struck=None):
    """Nodes on the cell's ports: rails, input levels, the output on out, and a struck inner net last."""
    supplies = {"power": "vdd", "ground": "0"}
    nodes = []
    for pin, use in entry.pins:
        if use in supplies:
            nodes.append(supplies[use])
        elif use == "input":
            nodes.append("vdd" if inputs[pin] else "0")
        else:
            nodes.append("out")
    return nodes + ([struck_node(struck)] if struck else [])


def struck_node(net):
    return f"s_{net.lower()}"


def node(case, net):
    """A net's node in a case's deck."""
    if net == case.driver.output:
        return "out"
    if net.lower() == case.net.lower():
        return struck_node(net)
    return f"xdut.{net.lower()}"


@dataclass(frozen=True)
class Corner:
    """A corner's name, supply and the deck lines that load its models."""
    name: str
    vdd: float
    header: tuple

    @classmethod
    def of(cls, name, kit):
        process, vdd, temp = CORNERS[name]
        return cls(name, vdd, tuple(runner.models(process, temp, vdd, kit)))


def state_deck(driver, state, corner, netlist):
    """The cell in one state with its stored nets pinned, whose node voltages are saved at the end."""
    vdd = corner.vdd
    entry = driver.entry
    circuit = [f"vvdd vdd 0 {vdd:g}", f"xdut {' '.join(connections(entry, state.inputs))} {entry.name}"]
    pinned = {("out" if net == entry.output else f"xdut.{net.lower()}"): level * vdd
              for net, level in state.pinned.items()}
    return runner.Deck(f"{entry.name} in state {state.name} at {corner.name}", corner.header,
                       (Path(netlist).resolve(),), tuple(circuit), stop=STATE_NS * 1e-9,
                       step=STATE_STEP_PS * 1e-12, state=pinned, options=OPTIONS, save=NODES)


def check_state(driver, state, nodes, vdd, tolerance=REST_TOLERANCE):
    """Node voltages of a state must hold the output at its rail and every pinned net on its side."""
    level = driver.level(state)
    rail = vdd if level else 0.0
    if "out" not in nodes:
        raise StrikeError(f"{driver.cell} in state {state.name}: no voltage of the output")
    if abs(nodes["out"] - rail) > tolerance * vdd:
        raise StrikeError(f"{driver.cell} in state {state.name}: the output rests at {nodes['out']:.3f} V, more "
                          f"than {tolerance:.0%} of VDD from its rail")
    for net, value in state.pinned.items():
        name = "out" if net == driver.output else f"xdut.{net.lower()}"
        if name not in nodes:
            raise StrikeError(f"{driver.cell} in state {state.name}: no voltage of {net}")
        if (nodes[name] > vdd / 2) != bool(value):
            raise StrikeError(f"{driver.cell} in state {state.name}: {net} rests at {nodes[name]:.3f} V, not "
                              f"{side(value)}")


def levels(driver, state, nodes, vdd, every):
    """Each struck net of a state with the level that a strike pulls it away from."""
    found = {}
    for net in driver.nets(state, every):
        name = "out" if net == driver.output else f"xdut.{net.lower()}"
        if name not in nodes:
            raise StrikeError(f"{driver.cell} in state {state.name}: no voltage of the struck net {net}")
        found[net] = side(nodes[name] > vdd / 2)
    return found


def started(case, nodes):
    """The state's node voltages under the names of the case's deck, where the struck net is a port."""
    inner = f"xdut.{case.net.lower()}"
    return {(struck_node(case.net) if name == inner else name): volts for name, volts in nodes.items()}


def strike_source(case, charge_fc, strike_ns):
    struck = node(case, case.net)
    source, sink = (struck, "0") if case.level == "high" else ("vdd", struck)
    peak = peak_current_ma(charge_fc)
    return "\n".join([
        f"* one {charge_fc:g} fC double-exponential strike at {strike_ns:g} ns",
        f"istrike {source} {sink} EXP(0 {peak:.6g}m {strike_ns}n {TAU_RISE_PS}p {strike_ns}n {TAU_FALL_PS}p)",
    ])


def names(case):
    """Measurements that every run must give; away and back come only from an output that crosses."""
    kept = [net.lower() for net in case.state.kept]
    return ["peak", "swing", "rest_out", "end_out", *(f"rest_{net}" for net in kept), *(f"end_{net}" for net in kept)]


def measures(case, vdd, strike_ns=STRIKE_NS, stop_ns=STOP_NS):
    struck = f"v({node(case, case.net)})"
    if case.output_level == "high":
        away, back, extreme, beyond = "fall", "rise", "min", "<"
    else:
        away, back, extreme, beyond = "rise", "fall", "max", ">"
    lines = [
        f"let half = {vdd / 2}",
        f"meas tran peak {'min' if case.level == 'high' else 'max'} {struck} from={strike_ns}n",
        f"meas tran swing {extreme} v(out) from={strike_ns}n",
    ]
    # read the end 1 ps before the stop time, since the last point can land one rounding short of it
    for net in ("out", *case.state.kept):
        place = "out" if net == "out" else node(case, net)
        lines.append(f"meas tran rest_{net.lower()} find v({place}) at={strike_ns - 0.1:.6g}n")
        lines.append(f"meas tran end_{net.lower()} find v({place}) at={stop_ns - 0.001:.6g}n")

    # an output that stays flipped has no return to measure
    returned = "<" if beyond == ">" else ">"
    lines += [
        f"if swing {beyond} half",
        f"  meas tran away when v(out)=$&half {away}=1 td={strike_ns}n",
        f"  if end_out {returned} half",
        f"    meas tran back when v(out)=$&half {back}=1 td={strike_ns}n",
        "  end",
        "end",
    ]
    return "\n".join(lines)


def deck(corner, case, netlist, probe_text, nodes, load_ff, charge_fc=CHARGE_FC, step_ps=STEP_PS):
    """One strike on the case's net, with load_ff on the output."""
    vdd = corner.vdd
    entry = case.driver.entry
    exposed = case.net != case.driver.output
    instance = (f"xdut {' '.join(connections(entry, case.state.inputs, case.net if exposed else None))} "
                f"{'probe_' if exposed else ''}{entry.name}")
    circuit = "\n".join([f"* {entry.name} in state {case.state.name}, {case.net} struck, {load_ff:.4g} fF on its output",
                         instance, f"cload out 0 {load_ff:.6g}f"])
    title, lines, control = fill(WIDTH_TEMPLATE, vdd=f"{vdd:g}", cell=probe_text if exposed else "", circuit=circuit,
                                 source=strike_source(case, charge_fc, STRIKE_NS), measures=measures(case, vdd))
    return runner.Deck(title, corner.header, (Path(netlist).resolve(),), lines,
                       control, stop=STOP_NS * 1e-9, step=step_ps * 1e-12, start_step=START_STEP_PS * 1e-12,
                       state=started(case, nodes), options=OPTIONS, event=window(STRIKE_NS))


# outcomes

def outcome(values, case, vdd, load_ff, tolerance=REST_TOLERANCE):
    """What the strike did: masked, a width at the output, or an upset where a stored net or the output stays flipped.

    Before the strike the output must sit at its rail and every stored net on
    its side, so that the case started in its state.
    """
    high = case.output_level == "high"
    rail = vdd if high else 0.0
    if abs(values["rest_out"] - rail) > tolerance * vdd:
        raise StrikeError(f"{case.name}: the output rests at {values['rest_out']:.3f} V before the strike, more than "
                          f"{tolerance:.0%} of VDD from its rail")
    for net in case.state.kept:
        want = bool(case.state.pinned[net])
        if (values[f"rest_{net.lower()}"] > vdd / 2) != want:
            raise StrikeError(f"{case.name}: {net} rests at {values[f'rest_{net.lower()}']:.3f} V before the strike, "
                              f"not {side(want)}")

    flipped = [net for net in case.state.kept
               if (values[f"end_{net.lower()}"] > vdd / 2) != bool(case.state.pinned[net])]
    returned = (values["end_out"] > vdd / 2) == high
    swing = values["swing"]
    crossed = swing < vdd / 2 if high else swing > vdd / 2
    row = {"case": case.name, "cell": case.cell, "state": case.state.name, "net": case.net, "level": case.level,
           "load_ff": load_ff, "peak_v": values["peak"], "swing_v": swing, "width_ps": None, "upset": False}
    if flipped:
        row["upset"] = True
        row["flipped"] = flipped
        return row
    if not returned:
        raise StrikeError(f"{case.name}: the output ends at {values['end_out']:.3f} V, not back at its rail, "
                          f"with no stored net flipped; the run is too short to decide")
    if crossed:
        missing = [kind for kind in ("away", "back") if kind not in values]
        if missing:
            raise StrikeError(f"{case.name}: the output passes VDD/2 (to {swing:.3f} V) but ngspice gave no "
                              f"{' or '.join(missing)} time")
        width = (values["back"] - values["away"]) * 1e12
        if width <= 0:
            raise StrikeError(f"{case.name}: the output returns before it leaves ({width:.1f} ps)")
        row["width_ps"] = width
    return row


def widest(rows):
    """The row with the widest transient; None where every strike was masked or an upset."""
    chosen = [row for row in rows if row["width_ps"] is not None]
    return max(chosen, key=lambda row: row["width_ps"]) if chosen else None


def bound_ps(cutoff_ps, margin=MARGIN):
    return (1 - margin) * cutoff_ps


# running

class Study:
    """Strike runs of cells at one corner: their states once, then any case at any load, on a shared pool."""

    def __init__(self, corner, netlist, kit, folder, pool, charge_fc=CHARGE_FC, step_ps=STEP_PS):
        self.corner = corner
        self.vdd = corner.vdd
        self.netlist = netlist
        self.kit = Path(kit)
        self.folder = Path(folder)
        self.pool = pool
        self.charge_fc = charge_fc
        self.step_ps = step_ps
        self.nodes = {}
        self.probes = {}
        self.runs = 0
        self.lock = threading.Lock()

    def simulate(self, deck_text, folder, wanted):
        values, result = runner.simulate(deck_text, folder, self.kit, wanted, StrikeError)
        with self.lock:
            self.runs += 1
        return values, result

    def state(self, driver, state):
        """The node voltages of a state, solved once."""
        key = (driver.cell, state.name)
        if key not in self.nodes:
            folder = self.folder / "states" / f"{driver.cell}_{state.name}"
            _, result = self.simulate(state_deck(driver, state, self.corner, self.netlist(driver.cell)), folder, [])
            found = {name.lower(): volts for name, volts in runner.read_nodes(result.folder / NODES, StrikeError).items()}
            check_state(driver, state, found, self.vdd)
            self.nodes[key] = found
        return self.nodes[key]

    def cases(self, driver):
        """Every case of a driver, each net struck away from the level it rests at."""
        text = read(self.netlist(driver.cell))
        _, body = subcircuit(text, driver.cell, str(self.netlist(driver.cell)))
        every = nets_of(body)
        found = list(self.pool.map(lambda state: (state, self.state(driver, state)), driver.states))
        return [Case(driver, state, net, level) for state, nodes in found
                for net, level in levels(driver, state, nodes, self.vdd, every).items()]

    def probe(self, case):
        key = (case.cell, case.net)
        if key not in self.probes:
            path = self.netlist(case.cell)
            self.probes[key] = probe(case.cell, case.driver.entry.ports, [case.net], read(path), str(path))
        return self.probes[key]

    def run(self, case, load_ff, charge_fc=None):
        charge = charge_fc or self.charge_fc
        text = deck(self.corner, case, self.netlist(case.cell), self.probe(case),
                    self.nodes[(case.cell, case.state.name)], load_ff, charge, self.step_ps)
        folder = self.folder / f"{case.name}_{load_ff:.4g}fF_{charge:g}fC"
        try:
            values, _ = self.simulate(text, folder, names(case))
            return outcome(values, case, self.vdd, load_ff)
        except StrikeError as error:
            raise StrikeError(f"{self.corner.name} {case.name} at {load_ff:.4g} fF: {error}") from None

    def every(self, cases, load_ff):
        return list(self.pool.map(lambda case: self.run(case, load_ff), cases))


def search(study, cases, axis_ff, bound, resolution=RESOLUTION, rounds=ROUNDS, report=print):
    """The largest load on the axis at which the widest case stays within bound, bisected to resolution of the axis.

    Every case runs at the axis end. Where the widest passes the bound, the
    load is bisected on that case, then every case runs again at the found
    load; where another case now passes the bound, the bisection repeats on it
    below that load.
    """
    top = axis_ff[-1]
    rows = first = study.every(cases, top)
    found = widest(rows)
    high = top
    for _ in range(rounds):
        if found is None or found["width_ps"] <= bound:
            return {"limit_ff": high, "rows": rows, "widest": found, "first": first}
        chosen = next(case for case in cases if case.name == found["case"])
        low, high = 0.0, found["load_ff"]
        while high - low > resolution * top:
            middle = (low + high) / 2
            width = study.run(chosen, middle)["width_ps"]
            report(f"{study.corner.name} {chosen.name}: {width if width is None else round(width)} ps at {middle:.4g} fF")
            if width is None or width <= bound:
                low = middle
            else:
                high = middle
        if low < axis_ff[0]:
            raise StrikeError(f"{study.corner.name} {chosen.name}: the strike leaves more than {bound:.0f} ps even at "
                              f"{high:.3g} fF, under the axis's first load of {axis_ff[0]:g} fF")
        rows = study.every(cases, low)
        found = widest(rows)
        high = low
    raise StrikeError(f"{study.corner.name} {cases[0].cell}: no limit settled in {rounds} rounds")


# strikes passed through a stage

# A stage loaded to its own limit passes on a transient that arrives at its
# input, but its rise and fall delays differ at that load, so the transient
# leaves it wider or narrower. Each single-input stage is driven by the
# weakest output, hvinv_x1, loaded to that output's limit, and hvinv_x1's
# output is struck in both states.
FIRST = "hvinv_x1"
# A stage at 300 fF stretches its output edges to about 2 ns at ss, so the
# output of a chain is still away from its rail 5 ns after the strike.
CHAIN_STOP_NS = 10.0
STAGES = tuple(entry.name for entry in library.CELLS if entry.function in ("A", "!A") and not entry.dont_use)


@dataclass(frozen=True)
class Chain:
    stage: str
    level: int

    @property
    def name(self):
        return f"{FIRST}_a{self.level}_into_{self.stage}"

    @property
    def levels(self):
        """Levels of the struck net between the cells and of the stage's output."""
        middle = 1 - self.level
        return middle, library.evaluate(library.cell(self.stage).function, {"A": middle})


def chain_deck(corner, chain, netlists, middle_ff, load_ff, charge_fc=CHARGE_FC, step_ps=STEP_PS):
    """hvinv_x1 into the stage, the net between them loaded to middle_ff with the stage's pin, the stage to load_ff."""
    vdd = corner.vdd
    middle, out = chain.levels
    half = vdd / 2
    struck = ("mid", "0") if middle else ("vdd", "mid")
    peak = peak_current_ma(charge_fc)
    circuit = [
        f"vvdd vdd 0 {vdd:g}",
        f"xfirst {'vdd' if chain.level else '0'} mid vdd 0 {FIRST}",
        f"cmid mid 0 {middle_ff:.6g}f",
        f"xstage mid out vdd 0 {chain.stage}",
        f"cload out 0 {load_ff:.6g}f",
        f"istrike {struck[0]} {struck[1]} EXP(0 {peak:.6g}m {STRIKE_NS}n {TAU_RISE_PS}p {STRIKE_NS}n {TAU_FALL_PS}p)",
    ]
    control = [f"let half = {half}"]
    for net, level in (("mid", middle), ("out", out)):
        away, back = ("fall", "rise") if level else ("rise", "fall")
        control += [
            f"meas tran rest_{net} find v({net}) at={STRIKE_NS - 0.1:.6g}n",
            f"meas tran end_{net} find v({net}) at={CHAIN_STOP_NS - 0.001:.6g}n",
            f"meas tran swing_{net} {'min' if level else 'max'} v({net}) from={STRIKE_NS}n",
            f"if swing_{net} {'<' if level else '>'} half",
            f"  meas tran away_{net} when v({net})=$&half {away}=1 td={STRIKE_NS}n",
            f"  meas tran back_{net} when v({net})=$&half {back}=1 td={STRIKE_NS}n",
            "end",
        ]
    includes = tuple(Path(netlists(cell)).resolve() for cell in dict.fromkeys((FIRST, chain.stage)))
    return runner.Deck(f"{chain.name} at {corner.name}, {middle_ff:.4g} and {load_ff:.4g} fF", corner.header,
                       includes, tuple(circuit), tuple(control), stop=CHAIN_STOP_NS * 1e-9, step=step_ps * 1e-12,
                       start_step=START_STEP_PS * 1e-12, options=OPTIONS, event=window(STRIKE_NS))


def chain_names():
    return [f"{kind}_{net}" for net in ("mid", "out") for kind in ("rest", "end", "swing")]


def chain_outcome(values, chain, vdd, tolerance=REST_TOLERANCE):
    """Widths at VDD/2 between the cells and at the stage's output; None where the net stays on its side."""
    found = {}
    for net, level in zip(("mid", "out"), chain.levels):
        rail = vdd if level else 0.0
        for when in ("rest", "end"):
            if abs(values[f"{when}_{net}"] - rail) > tolerance * vdd:
                raise StrikeError(f"{chain.name}: {net} is at {values[f'{when}_{net}']:.3f} V "
                                  f"{'before the strike' if when == 'rest' else 'at the end'}, more than "
                                  f"{tolerance:.0%} of VDD from its rail")
        crossed = values[f"swing_{net}"] < vdd / 2 if level else values[f"swing_{net}"] > vdd / 2
        if not crossed:
            found[net] = None
            continue
        missing = [kind for kind in ("away", "back") if f"{kind}_{net}" not in values]
        if missing:
            raise StrikeError(f"{chain.name}: {net} passes VDD/2 but ngspice gave no {' or '.join(missing)} time")
        width = (values[f"back_{net}"] - values[f"away_{net}"]) * 1e12
        if width <= 0:
            raise StrikeError(f"{chain.name}: {net} returns before it leaves ({width:.1f} ps)")
        found[net] = width
    return {"chain": chain.name, "stage": chain.stage, "level": chain.level, "middle_ps": found["mid"],
            "width_ps": found["out"]}


def chains(study, limits, pins, report=print):
    """Every stage struck through hvinv_x1, both loaded to their limits; limits and pins by cell, in fF."""
    jobs = [Chain(stage, level) for stage in STAGES for level in (0, 1)]

    def one(chain):
        middle = limits[FIRST] - pins[chain.stage]
        if middle <= 0:
            raise StrikeError(f"{chain.name}: the pin of {chain.stage} ({pins[chain.stage]:g} fF) leaves no wire "
                              f"under the limit of {FIRST} ({limits[FIRST]:g} fF)")
        text = chain_deck(study.corner, chain, study.netlist, middle, limits[chain.stage], step_ps=study.step_ps)
        values, _ = study.simulate(text, study.folder / "chains" / chain.name, chain_names())
        row = chain_outcome(values, chain, study.vdd)
        widths = [f"{width:.0f} ps" if width is not None else "masked" for width in (row["middle_ps"], row["width_ps"])]
        report(f"{study.corner.name} {chain.name}: {widths[0]} between the cells, {widths[1]} out of {chain.stage}")
        return row

    return list(study.pool.map(one, jobs))


# limits file

def write_limits(limits, path=LIMITS):
    """The max_capacitance of every output in fF by cell and corner, for the Liberty writer."""
    lines = ["# Generated by gridtmrgen (gridtmrgen/benches/strike.py) with make strike. Do not edit.",
             "# max_capacitance in fF of each cell's output at each corner: the largest load at which the widest",
             f"# {CHARGE_FC:g} fC strike transient stays {MARGIN:.0%} under the guard gate's cut-off."]
    for cell in sorted(limits):
        lines += ["", f"[{cell}]"]
        lines += [f"{corner} = {value:.4g}" for corner, value in limits[cell].items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# charge step and hand figure

def charge_steps(single, doubled, tolerance=STEP_TOLERANCE):
    """Twice the charge must widen a transient on an inverter's output by the fall time constant times ln 2.

    The net stays away until the strike's exponential tail falls below the
    current of the one device that restores it, so twice the charge holds it
    away for ln 2 fall time constants longer.
    """
    hand = TAU_FALL_PS * math.log(2)
    by_case = {row["case"]: row for row in doubled}
    steps = {}
    for row in single:
        twice = by_case.get(row["case"])
        if row["width_ps"] is None or twice is None or twice["width_ps"] is None:
            raise StrikeError(f"{row['case']}: no width at both charges")
        step = twice["width_ps"] - row["width_ps"]
        if abs(step - hand) > tolerance * hand:
            raise StrikeError(f"{row['case']}: twice the charge widens it by {step:.0f} ps, "
                              f"not {hand:.0f} ps within {tolerance:.0%}")
        steps[row["case"]] = step
    return steps


def recharge_width_ps(load_f, current_a, excursion_v, charge_fc=CHARGE_FC):
    """Width of a strike transient on a net that one device restores with current_a, as a hand calculation gives it.

    The net is at its peak where the strike's falling current equals the
    device's, tau ln(Ipeak / I) after the strike. From there the device
    recharges the load through excursion_v, from the peak back to VDD/2, with
    its current less the strike's decaying tail.
    """
    peak = peak_current_ma(charge_fc) * 1e-3
    fall = TAU_FALL_PS * 1e-12
    if not 0 < current_a < peak:
        raise StrikeError(f"a restoring current of {current_a * 1e6:.0f} uA never meets the strike's peak of "
                          f"{peak * 1e3:.2f} mA")
    charge = load_f * excursion_v
    low, high = 0.0, charge / current_a + fall
    for _ in range(60):
        middle = (low + high) / 2
        if current_a * (middle - fall * (1 - math.exp(-middle / fall))) < charge:
            low = middle
        else:
            high = middle
    return (fall * math.log(peak / current_a) + high) * 1e12


# lock bit of three plain flip-flops on one strobe

def pair(out, gate, fingers):
    return (f"xp_{out} {out} {gate} VDD VDD sg13_hv_pmos w=0.76u l=0.45u m={fingers}",
            f"xn_{out} {out} {gate} VSS VSS sg13_hv_nmos w=0.76u l=0.45u m={fingers}")


def lock_circuit(drive, charge_fc, strike_ns):
    name = f"x{drive}"
    lines = [f"* strobe driven by an {name} inverter"]
    lines.append(f"xp_{name} ck_{name} in vdd vdd sg13_hv_pmos w=0.76u l=0.45u m={drive}")
    lines.append(f"xn_{name} ck_{name} in 0 0 sg13_hv_nmos w=0.76u l=0.45u m={drive}")
    for copy in range(3):
        nets = {"D": "d", "CK": f"ck_{name}", "Q": f"q{copy}_{name}", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xlock{copy}_{name} {' '.join(nets[port] for port in library.cell(LOAD).ports)} {LOAD}")
    peak = peak_current_ma(charge_fc)
    lines.append(f"istrike_{name} vdd ck_{name} EXP(0 {peak:.6g}m {strike_ns}n {TAU_RISE_PS}p {strike_ns}n {TAU_FALL_PS}p)")
    return "\n".join(lines)


def lock_names():
    return [f"{when}{copy}_x{drive}" for drive in DRIVES for copy in range(3) for when in ("before", "after")]


def lock_deck(corner, netlist, kit, charge_fc=1000.0, strike_ns=5.0, stop_ns=8.0):
    process, vdd, temp = CORNERS[corner]
    measure_lines = []
    for drive in DRIVES:
        for copy in range(3):
            place = f"v(q{copy}_x{drive})"
            measure_lines.append(f"meas tran before{copy}_x{drive} find {place} at={strike_ns - 0.5}n")
            measure_lines.append(f"meas tran after{copy}_x{drive} find {place} at={stop_ns}n")
    title, lines, control = fill(LOCK_TEMPLATE, strike_ns=f"{strike_ns:g}",
                                 circuits="\n\n".join(lock_circuit(drive, charge_fc, strike_ns) for drive in DRIVES),
                                 measures="\n".join(measure_lines))
    return runner.Deck(title, tuple(runner.models(process, temp, vdd, kit)), (Path(netlist).resolve(),), lines, control,
                       stop=stop_ns * 1e-9, step=TAU_RISE_PS * 1e-12, start_step=START_STEP_PS * 1e-12,
                       options=LOCK_OPTIONS, event=window(strike_ns))


def lock_results(values, vdd):
    """Copies that held the written 1 before the strike and 0 after it, by driver."""
    flipped = {}
    for drive in DRIVES:
        count = 0
        for copy in range(3):
            before = values[f"before{copy}_x{drive}"]
            after = values[f"after{copy}_x{drive}"]
            if before < 0.9 * vdd:
                raise StrikeError(f"copy {copy} behind the x{drive} strobe did not store the written 1 ({before:.2f} V)")
            if 0.1 * vdd < after < 0.9 * vdd:
                raise StrikeError(f"copy {copy} behind the x{drive} strobe ends between the rails ({after:.2f} V)")
            count += after < vdd / 2
        flipped[drive] = count
    return flipped


def lock_run(corner, netlist, folder, kit, charge_fc=1000.0):
    values, _ = runner.simulate(lock_deck(corner, netlist, kit, charge_fc), folder, kit, lock_names(), StrikeError)
    return lock_results(values, CORNERS[corner][1])


def pdk():
    """The kit that PDK_ROOT points to."""
    if not os.environ.get("PDK_ROOT"):
        raise StrikeError("PDK_ROOT is not set; it must point to the folder that holds ihp-sg13g2")
    return Path(os.environ["PDK_ROOT"]) / runner.KIT


def pin_figure(cell, corner, pin, attribute, folder):
    """A number that a cell's Liberty at a corner gives on one pin."""
    path = Path(folder) / corner / f"{cell}.lib"
    try:
        found = liberty_view.parse(path.read_text())
    except (OSError, liberty_view.LibertyError) as error:
        raise StrikeError(f"cannot read {path}: {error}") from None
    values = [each[2].get(attribute) for group in liberty_view.children(found, "cell", cell)
              for each in liberty_view.children(group, "pin", pin)]
    if len(values) != 1 or values[0] is None:
        raise StrikeError(f"{path}: no {attribute} on pin {pin} of {cell}")
    try:
        return float(values[0])
    except (ValueError, TypeError):
        raise StrikeError(f"{path}: {attribute} of pin {pin} is {values[0]!r}, not a number") from None


def axis(cell):
    """The cell's output load axis in fF, from the characterisation settings."""
    try:
        return [load * 1e15 for load in characterise.loads(characterise.settings(), cell)]
    except characterise.CharacteriseError as error:
        raise StrikeError(str(error)) from None


def cutoff_ps(corner, netlist, kit, folder, report=print):
    """The guard gate's cut-off at a corner, from the filter bench's own measurement."""
    from . import filter as guard
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text("\n".join(corner.header) + "\n")
    try:
        figures = guard.measure(guard.runner(folder, header, netlist, corner.vdd, kit), corner.vdd,
                                lambda text: report(f"{corner.name} cut-off: {text}"))
    except guard.FilterError as error:
        raise StrikeError(f"cut-off of {GUARD} at {corner.name}: {error}") from None
    return figures["cutoff_ps"]


# the study

def netlists(cells, folder=EXTRACTED):
    """The extracted netlist of every cell that the study needs, the guard gate and the lock's flip-flop among them."""
    folder = Path(folder)
    wanted = list(dict.fromkeys([*cells, GUARD, LOAD]))
    paths = {cell: folder / f"{cell}.spice" for cell in wanted}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if missing:
        raise StrikeError("no extracted netlist for " + ", ".join(f"{cell} ({paths[cell]})" for cell in missing)
                          + f"; make it with {EXTRACT} {' '.join(missing)}")
    return paths


def limit_of(study, driver, bound, report):
    """A driver's limit at the study's corner, the widest case there, and the widest at OVER times it."""
    begun = time.monotonic()
    cases = study.cases(driver)
    load_axis = axis(driver.cell)
    found = search(study, cases, load_axis, bound, report=report)
    over = None
    if found["widest"] is not None and OVER * found["limit_ff"] <= load_axis[-1]:
        chosen = next(case for case in cases if case.name == found["widest"]["case"])
        over = study.run(chosen, OVER * found["limit_ff"])
    report(f"{study.corner.name} {driver.cell}: limit {found['limit_ff']:.4g} fF of {load_axis[-1]:g} fF, "
           f"{len(cases)} cases ({time.monotonic() - begun:.0f} s)")
    return {"cell": driver.cell, "axis_ff": load_axis[-1], "cases": len(cases), "over": over, **found}


def stepped_cases(study, chosen, load_ff):
    """Strikes on the output of each chosen inverter at 1000 and twice the charge."""
    single, doubled = [], []
    for driver in chosen:
        cases = [case for case in study.cases(driver) if case.net == driver.output]
        single += study.pool.map(lambda case: study.run(case, load_ff * driver.entry.drive), cases)
        doubled += study.pool.map(lambda case: study.run(case, load_ff * driver.entry.drive, 2 * CHARGE_FC), cases)
    return charge_steps(single, doubled)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def study(cells, paths, out, kit, workers, report=print):
    """Limits of every named cell at every corner, with the checks and figures of the report."""
    netlist = paths.__getitem__
    results, cutoffs, steps, locks, cost, passed = {}, {}, {}, {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for name in CORNERS:
            begun = time.monotonic()
            used = children_cpu()
            corner = Corner.of(name, kit)
            runs = Study(corner, netlist, kit, Path(out) / name, pool)
            cutoffs[name] = cutoff_ps(corner, paths[GUARD], kit, Path(out) / name / "cutoff", report)
            bound = bound_ps(cutoffs[name])
            report(f"{name}: cut-off {cutoffs[name]:.0f} ps, widths bound to {bound:.0f} ps")
            chosen = drivers(cells, netlist)
            with ThreadPoolExecutor(max_workers=len(chosen)) as coordinators:
                found = list(coordinators.map(lambda driver: limit_of(runs, driver, bound, report), chosen))
            results[name] = {row["cell"]: row for row in found}
            if {FIRST, *STAGES} <= set(results[name]):
                limits = {cell: row["limit_ff"] for cell, row in results[name].items()}
                pins = {stage: pin_figure(stage, name, "A", "capacitance", LIBERTY) for stage in STAGES}
                passed[name] = chains(runs, limits, pins, report)
            inverters = [driver for driver in chosen if driver.entry.row == "inverter"]
            if name == "tt" and inverters:
                steps = stepped_cases(runs, inverters, 12.0)
            locks[name] = lock_run(name, paths[LOAD], Path(out) / name / "lock", kit)
            cost[name] = (runs.runs, children_cpu() - used, time.monotonic() - begun)
    return results, cutoffs, steps, locks, cost, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gridtmrgen.benches.strike")
    parser.add_argument("cells", nargs="*", default=list(OUTPUT_CELLS))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--out", default="build/strike")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    def report(text):
        print(f"strike: {text}", flush=True)

    try:
        paths = netlists(args.cells, args.extracted)
        results, cutoffs, steps, locks, cost, passed = study(args.cells, paths, args.out, pdk(), args.workers, report)
        limits = {cell: {name: results[name][cell]["limit_ff"] for name in results} for cell in args.cells}
        if set(args.cells) != set(OUTPUT_CELLS):
            report(f"only {', '.join(args.cells)} were run, so {args.limits} is left as it is")
        else:
            write_limits(limits, args.limits)
        write_report(results, cutoffs, steps, locks, cost, passed, args.report)
    except (StrikeError, library.CellError) as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    return 0


def upsets(rows):
    """Struck nets that flipped a stored value, each with the states where they did."""
    found = {}
    for row in rows:
        if row["upset"]:
            found.setdefault(row["net"], []).append(row["state"])
    return found


def write_report(results, cutoffs, steps, locks, cost, passed, path):
    hand = TAU_FALL_PS * math.log(2)
    corners = list(results)
    cells = list(next(iter(results.values())))
    lines = [
        "<!-- Generated by gridtmrgen (gridtmrgen/benches/strike.py) with make strike. Do not edit. -->",
        "# Strike width study",
        "",
        "A TMR cell is hard only if no strike upstream of its D or CK pin leaves a transient that its guard",
        "gates pass. The width of such a transient grows with the load on the struck net, so every output of",
        "the library has a max_capacitance: the largest load at which the widest",
        f"{CHARGE_FC:g} fC transient of that cell stays at least {MARGIN:.0%} under the guard gate's cut-off at the",
        "same corner. STA and OpenROAD's repair_design then keep every legal net inside it. This study finds",
        "the limits and writes them to `views/max_capacitance.toml`, from which the Liberty writer takes",
        "max_capacitance. The strike_margin bench of signoff strikes every output again at its Liberty limit",
        "on every build. Every figure below comes from one run of `make strike`, which you rerun after any",
        "change to a cell's layout or to the guard gate, and then `make liberty`.",
        "",
        "## Limits",
        "",
        "The margin is the share by which the widest transient at the limit lies under the cut-off. The last",
        f"column gives the widest case again at {OVER:g} times the limit, where that lies inside the table, and",
        "it must pass the bound. An output whose widest transient stays within the bound at the end of its",
        "load axis takes the axis end as its limit.",
        "",
        "| cell | corner | load axis fF | max_capacitance fF | widest case at the limit | width ps | margin | "
        f"width at {OVER:g} times ps |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        for corner in corners:
            row = results[corner][cell]
            top = row["widest"]
            case = f"{top['state']}, {top['net']}" if top else "all masked"
            width = f"{top['width_ps']:.0f}" if top else ""
            margin = f"{1 - top['width_ps'] / cutoffs[corner]:.1%}" if top else ""
            over = row["over"]
            beyond = "outside the table" if over is None else (
                "masked" if over["width_ps"] is None else f"{over['width_ps']:.0f}")
            lines.append(f"| {cell} | {corner} | {row['axis_ff']:g} | {row['limit_ff']:.4g} | {case} | {width} | "
                         f"{margin} | {beyond} |")
    lines += [
        "",
        "The cut-off is the narrower of the two polarities, bisected on the extracted hvggf_x1 as the ggf",
        "bench does it.",
        "",
        "| corner | cut-off ps | bound ps |",
        "|---|---|---|",
        *(f"| {corner} | {cutoffs[corner]:.0f} | {bound_ps(cutoffs[corner]):.0f} |" for corner in corners),
        "",
        "## Strikes",
        "",
        "Each cell comes from its extracted netlist and drives a capacitor to ground on its output. The",
        "strike is an ideal current source between the struck net and the rail that pulls the net away",
        "from the level it rests at, a double exponential with 5 ps rise and 150 ps fall time constants",
        f"and a peak of {peak_current_ma(CHARGE_FC):.2f} mA. Nothing clamps it at a junction, so it drives nets",
        f"far past the rails and the widths err long. It comes {STRIKE_NS:g} ns into a run of {STOP_NS:g} ns with a",
        f"largest step of {STEP_PS:g} ps, which `tests/test_strike_step.py` compares with 5 ps on nine cases.",
        "",
        "A logic cell is struck in every input vector, hvdff_x1 in the eight states of D, CK and its stored",
        "value, and each TMR cell in the eight values that its copies store, with CK low and D opposite",
        "voted Q. Each state starts from the node voltages that a run with the stored nets pinned left,",
        "which must hold the output at its rail and each stored net on its side. Every net of a cell but",
        "the rails and inputs is struck. In the TMR cells these are the nets outside the copies, Q and the",
        "voter's. A copy's output there is the node that its flip-flop's keeper reads, so a strike on it",
        "flips the copy, which is an upset and not a transient.",
        "",
        "A strike is masked where the output stays on its side of VDD/2, and leaves a width where the",
        "output crosses VDD/2 and returns. Where a stored net is still flipped when the run ends, the",
        "strike is an upset of that cell. Upsets are the SEU sweep's cases and set no limit. An output",
        "still away from its rail with every stored net in place stops the study, since the run was too",
        "short to decide.",
        "",
        "| cell | corner | cases | masked | widths | upsets | widest at the axis end ps | its case |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        for corner in corners:
            first = results[corner][cell]["first"]
            top = widest(first)
            counts = (sum(each["width_ps"] is None and not each["upset"] for each in first),
                      sum(each["width_ps"] is not None for each in first), sum(each["upset"] for each in first))
            lines.append(f"| {cell} | {corner} | {len(first)} | {counts[0]} | {counts[1]} | {counts[2]} | "
                         + (f"{top['width_ps']:.0f} | {top['state']}, {top['net']} |" if top else " | |"))
    found = [(cell, corner, net, states) for cell in cells for corner in corners
             for net, states in upsets(results[corner][cell]["first"]).items()]
    lines += ["", "Upsets at the axis end, by struck net and the states in which it flipped the cell:", ""]
    if found:
        lines += ["| cell | corner | struck net | states |", "|---|---|---|---|"]
        lines += [f"| {cell} | {corner} | {net} | {', '.join(states)} |" for cell, corner, net, states in found]
    else:
        lines.append("None.")
    if passed:
        lines += [
            "",
            "## Through a stage",
            "",
            f"A stage loaded to its own limit passes on a transient that arrives at its input, and its rise and",
            "fall delays differ at that load, so the transient leaves it wider or narrower. Here each inverter",
            f"and buffer is driven by {FIRST} loaded to {FIRST}'s limit (less the stage's input pin), the output",
            f"of {FIRST} is struck with its input A low and high, and the stage is loaded to its own limit.",
            "",
            "| corner | stage | A | width between the cells ps | width out of the stage ps | margin |",
            "|---|---|---|---|---|---|",
        ]
        for corner, rows in passed.items():
            for row in rows:
                widths = [f"{width:.0f}" if width is not None else "masked" for width in (row["middle_ps"],
                                                                                          row["width_ps"])]
                margin = "" if row["width_ps"] is None else f"{1 - row['width_ps'] / cutoffs[corner]:.1%}"
                lines.append(f"| {corner} | {row['stage']} | {row['level']} | {widths[0]} | {widths[1]} | {margin} |")
        lines += ["", "A margin under 10 % here is a transient that a legal net passes to a guarded pin wider than",
                  "the limits allow (row strike_margin_through_stage)."]
    lines += [
        "",
        "## Charge step",
        "",
        f"Twice the charge must widen a transient on an inverter's output by 150 ps times ln 2 ({hand:.0f} ps)",
        f"within {STEP_TOLERANCE:.0%}, because the output returns once the strike's tail falls below the current of",
        "the one device that restores it. The run strikes each inverter's output at tt with 12 fF a finger",
        "of drive.",
        "",
        "| case | step ps |",
        "|---|---|",
        *(f"| {case} | {step:.0f} |" for case, step in steps.items()),
        "",
        "## Lock bit",
        "",
        "Three hvdff_x1 share one strobe net, as a lock bit without guard gates would. A 1 is written at",
        "1 ns, D falls to 0 at 3 ns, and one 1000 fC strike pushes the idle-low strobe up at 5 ns. The table",
        "gives the copies that hold 0 at 8 ns, behind a strobe driven by an inverter of one, two and four",
        "fingers.",
        "",
        "| corner | driver | copies flipped |",
        "|---|---|---|",
    ]
    for corner, flipped in locks.items():
        for drive, count in flipped.items():
            lines.append(f"| {corner} | x{drive} | {count} of 3 |")
    lines += ["", "## Cost", "", "The CPU time is that of every ngspice run, the guard gate's cut-off and the lock bit",
              "included.", "", "| corner | strike runs | CPU s | wall s |", "|---|---|---|---|"]
    lines += [f"| {corner} | {runs} | {cpu:.0f} | {wall:.0f} |" for corner, (runs, cpu, wall) in cost.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())

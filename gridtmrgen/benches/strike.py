# Width of the transient that one strike leaves on a driven net
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .. import library, runner
from ..layout.tmr import VOTES
from ..views import liberty as liberty_view

TAU_RISE_PS = 5.0
TAU_FALL_PS = 150.0
DRIVES = (1, 2, 4)
NETS = {"ck": "CK", "d": "D"}
CORNERS = {"tt": ("tt", 3.3, 25), "ss": ("ss", 3.0, 125)}
STEP_TOLERANCE = 0.10
PEAK_TOLERANCE = 0.25
REST_TOLERANCE = 0.10
CHARGE_FC = 1000.0
# corner, charge and whether the net carries the heaviest load or only the three pins
# The charge step and the held peak are checked on the three pins, where one
# device restores the net and the strike outruns the net's own recharge. At the
# heaviest load the recharge adds to both: a run of this study that checked
# them there stopped on inv_x1 held high at tt, with a step of 125 ps against
# 104 ps and a peak of -4.37 V against -8.49 V held.
RUNS = {"tt": ("tt", CHARGE_FC, True), "ss": ("ss", CHARGE_FC, True), "tt_pins": ("tt", CHARGE_FC, False),
        "ss_pins": ("ss", CHARGE_FC, False), "tt_pins_2000fC": ("tt", 2 * CHARGE_FC, False)}
PINS = {"tt": "tt_pins", "ss": "ss_pins"}
EXTRACT = "PATH=$PWD/.venv/bin:$PATH signoff extract signoff/hvlib.toml"
LOAD = "hvdff_x1"
LIBERTY = Path("views/liberty")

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

# The run ends 5 ns after the strike, since at the heaviest load a net stays
# past VDD/2 for about 3 ns at ss.
STOP_NS = 6.0
HELD_RAMP_NS = 1.0


class StrikeError(Exception):
    pass


@dataclass
class State:
    name: str
    inputs: dict
    struck: dict
    sides: dict
    initial: dict = field(default_factory=dict)


@dataclass
class Driver:
    name: str
    ports: tuple
    output: str
    states: tuple
    certain: tuple
    stepped: tuple = ()
    unheld: tuple = ()
    bound: str = None
    cell: str = None
    body: tuple = ()
    stands_for: str = ""

    @property
    def exposed(self):
        nets = []
        for state in self.states:
            for net in [*state.struck, *state.sides, *state.initial]:
                if net not in self.ports and net not in nets:
                    nets.append(net)
        return nets


@dataclass
class Case:
    net: str
    driver: Driver
    state: State
    node: str

    @property
    def name(self):
        return f"{self.net}_{self.driver.name}_{self.state.name}_{self.node.lower()}"

    @property
    def level(self):
        return self.state.struck[self.node]

    @property
    def output_level(self):
        return self.state.sides[self.driver.output]

    @property
    def certain(self):
        return self.node in self.driver.certain

    @property
    def held(self):
        return self.node not in self.driver.unheld

    @property
    def stepped(self):
        return self.node in self.driver.stepped

    @property
    def watched(self):
        return list(dict.fromkeys([*self.state.sides, self.node]))


def other(level):
    return "low" if level == "high" else "high"


def pair(out, gate, fingers):
    return (f"xp_{out} {out} {gate} VDD VDD sg13_hv_pmos w=0.76u l=0.45u m={fingers}",
            f"xn_{out} {out} {gate} VSS VSS sg13_hv_nmos w=0.76u l=0.45u m={fingers}")


def voter(a, b, c, prefix, output):
    """Struck nets of a voter in one input state, with the level each is pulled away from, and the checked sides.

    out is joined to x or px through the C devices and to n1 or p1 through
    the A devices, whichever conduct, and a strike on a joined net pulls out
    with it. A net that an off device cuts from out must rest on the side
    where a strike that pulls it away leaves that device off: x and n1 low,
    px and p1 high. A joined net that a device of the wrong type passes rests
    a threshold from out's rail, so only out's side is checked for it.
    """
    out = "low" if a + b + c >= 2 else "high"
    joined = ("x" if c else "px", "n1" if a else "p1")
    struck = {output: other(out), prefix + "out": out}
    struck.update({prefix + net: out for net in joined})
    sides = {output: other(out), prefix + "out": out}
    for net in ("x", "n1", "px", "p1"):
        if net not in joined:
            sides[prefix + net] = "low" if net in ("x", "n1") else "high"
    return struck, sides


def inverter(fingers):
    states = (State("high", {"A": 0}, {"Y": "high"}, {"Y": "high"}),
              State("low", {"A": 1}, {"Y": "low"}, {"Y": "low"}))
    drawn = f"hvinv_x{fingers}"
    return Driver(f"inv_x{fingers}", ("A", "Y", "VDD", "VSS"), "Y", states, ("Y",), stepped=("Y",),
                  body=pair("Y", "A", fingers), stands_for=drawn if drawn in library.NAMES else "")


def buffer():
    states = (State("a0", {"A": 0}, {"mid": "high"}, {"Y": "low", "mid": "high"}),
              State("a1", {"A": 1}, {"mid": "low"}, {"Y": "high", "mid": "low"}))
    return Driver("buf_x2", ("A", "Y", "VDD", "VSS"), "Y", states, ("mid",), stepped=("mid",),
                  body=pair("mid", "A", 1) + pair("Y", "mid", 2), stands_for="hvbuf_x2")


def majority():
    states = []
    for a, b, c in product((0, 1), repeat=3):
        struck, sides = voter(a, b, c, "", "Y")
        states.append(State(f"{a}{b}{c}", {"A": a, "B": b, "C": c}, struck, sides))
    return Driver("hvmaj3_x1", tuple(library.cell("hvmaj3_x1").ports), "Y", tuple(states), ("Y", "out"),
                  stepped=("Y",), bound="out", cell="hvmaj3_x1")


def guard():
    """c is restored through a series pair and through the keeper, each joined to c by one conducting device.

    The keeper takes its gate from Y, so a strike on c or on a stack net
    switches it, and no single steady level exists to hold the peak against.
    ai drives the gates of the whole delay line and ad is restored through
    its stacks, so both settle too slowly for the peak to approach the held
    level. The line nets reach c only through one input of the C-element and
    are struck to show that it masks them.
    """
    states = []
    for a in (0, 1):
        c = "low" if a else "high"
        line = {"ai": "low" if a else "high", "ad": "high" if a else "low"}
        joined, cut = (("cn", "cx"), ("cp", "cpx")) if a else (("cp", "cpx"), ("cn", "cx"))
        struck = {"c": c, "Y": other(c), **{net: c for net in joined}, **line}
        sides = {"Y": other(c), "c": c, **line, **{net: other(c) for net in cut}}
        states.append(State(f"a{a}", {"A": a}, struck, sides))
    return Driver("hvggf_x1", tuple(library.cell("hvggf_x1").ports), "Y", tuple(states), ("c", "Y"),
                  unheld=("c", "cn", "cx", "cp", "cpx", "ai", "ad"), cell="hvggf_x1")


def tmr(cell):
    """Each copy's stored value is set as an initial condition on its Q, with CK low and D opposite voted Q.

    Q is restored by the voter's output inverter, whose input rests at a rail
    in every state, so Q is struck only where the copies agree. The voter is
    an hvmaj3_x1, whose own run checks that no joined net leaves a wider
    transient than out, so only out is struck here.
    """
    states = []
    inputs = sorted(VOTES, key=VOTES.get)
    for stored in product((0, 1), repeat=3):
        _, sides = voter(*(stored[int(net[1])] for net in inputs), "xvote_", "Q")
        voted = int(sum(stored) >= 2)
        struck = {"Q": "high" if voted else "low"} if len(set(stored)) == 1 else {}
        struck["xvote_out"] = "low" if voted else "high"
        copies = {f"q{k}": value for k, value in enumerate(stored)}
        sides.update({net: "high" if value else "low" for net, value in copies.items()})
        states.append(State("".join(map(str, stored)), {"D": 1 - voted, "CK": 0}, struck, sides, copies))
    return Driver(cell, tuple(library.cell(cell).ports), "Q", tuple(states), ("Q", "xvote_out"), stepped=("Q",),
                  cell=cell)


# The temporal TMR cells end in the same voter as hvtmrdff_x1, so only the
# latter is struck, which halves the run time of the study.
DRIVERS = (inverter(1), inverter(2), inverter(4), buffer(), majority(), guard(), tmr("hvtmrdff_x1"))


def pin_figure(cell, corner, pin, attribute, folder=LIBERTY):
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
    except ValueError:
        raise StrikeError(f"{path}: {attribute} of pin {pin} is {values[0]!r}, not a number") from None


def heaviest_loads(drivers, corner, folder=LIBERTY):
    """The load in fF that each driver's Liberty allows on its output at a corner, its max_capacitance.

    A transistor-level model of no library cell takes the largest max_capacitance of the others.
    """
    found = {}
    for driver in drivers:
        cell = driver.cell or driver.stands_for
        if cell:
            found[driver.name] = pin_figure(cell, corner, library.cell(cell).output, "max_capacitance", folder)
    if not found:
        raise StrikeError("no driver stands for a library cell, so no load is known")
    largest = max(found.values())
    return {driver.name: found.get(driver.name, largest) for driver in drivers}


def wires(drivers, corner, folder=LIBERTY):
    """Capacitance to ground on each driven net, in fF, that brings it with three load pins to the heaviest load."""
    loads = heaviest_loads(drivers, corner, folder)
    found = {}
    for net, pin in NETS.items():
        pins = 3 * pin_figure(LOAD, corner, pin, "capacitance", folder)
        for name, load in loads.items():
            if load < pins:
                raise StrikeError(f"{name}: its max_capacitance of {load:g} fF at {corner} is below the "
                                  f"{pins:.2f} fF of three {LOAD} {pin} pins")
            found[(net, name)] = load - pins
    return loads, found


def every_case(drivers):
    return [Case(net, driver, state, struck) for net in NETS for driver in drivers
            for state in driver.states for struck in state.struck]


def peak_current_ma(charge_fc):
    return charge_fc / (TAU_FALL_PS - TAU_RISE_PS)


def netlists(drivers, load):
    """Extracted netlist of the load and of every driver cell, all from the load's folder."""
    load = Path(load)
    paths = {LOAD: load}
    paths.update({driver.cell: load.parent / f"{driver.cell}.spice" for driver in drivers if driver.cell})
    missing = [cell for cell, path in paths.items() if not path.exists()]
    if missing:
        raise StrikeError("no extracted netlist for " + ", ".join(f"{cell} ({paths[cell]})" for cell in missing)
                          + f"; make it with {EXTRACT} {' '.join(missing)}")
    return paths


def joined(text):
    """Lines of a SPICE netlist with every continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def probe(driver, text, source):
    """The netlist and a copy of the driver's subcircuit with every struck or watched net brought out as a port."""
    lines = joined(text)
    cell = driver.cell or driver.name
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if not starts:
        raise StrikeError(f"{source} holds no subcircuit {cell}")
    start = starts[0]
    ends = [n for n in range(start, len(lines)) if re.match(r"\.ends", lines[n], re.I)]
    if not ends:
        raise StrikeError(f"{source}: subcircuit {cell} has no .ends")
    body = lines[start + 1:ends[0]]

    # check the ports and the nets to bring out
    ports = lines[start].split()[2:]
    ports = [port for port in ports if "=" not in port and port.lower() != "params:"]
    if [port.lower() for port in ports] != [port.lower() for port in driver.ports]:
        raise StrikeError(f"{source}: {cell} has ports {' '.join(ports)}, not {' '.join(driver.ports)}")
    nets = set()
    for line in body:
        if line.strip() and not line.lstrip().startswith("*"):
            nets.update(token.lower() for token in line.split()[1:] if "=" not in token)
    missing = [net for net in driver.exposed if net.lower() not in nets]
    if missing:
        raise StrikeError(f"{source}: {cell} has no net {', '.join(missing)}")
    return "\n".join([text, f".subckt probe_{driver.name} {' '.join(ports + driver.exposed)}", *body, ".ends"])


def driver_text(driver, paths):
    if driver.cell is None:
        return "\n".join([f".subckt {driver.name} {' '.join(driver.ports)}", *driver.body, ".ends"]), "the study"
    return paths[driver.cell].read_text(), str(paths[driver.cell])


def node(case, net):
    return "n" if net == case.driver.output else f"n_{net.lower()}"


def circuit(case, wire_ff=0.0):
    """The driver in the case's state with three flip-flop pins and wire_ff to ground on its output."""
    driver, state = case.driver, case.state
    supplies = {"VDD": "vdd", "VSS": "0"}
    connections = []
    for port in driver.ports:
        if port in supplies:
            connections.append(supplies[port])
        elif port in state.inputs:
            connections.append("vdd" if state.inputs[port] else "0")
        else:
            connections.append(node(case, port))
    connections += [node(case, net) for net in driver.exposed]
    lines = [f"* {driver.name} in state {state.name}, {case.node} struck",
             f"xdriver {' '.join(connections)} probe_{driver.name}"]
    for copy in range(3):
        ports = {"D": "0", "CK": "0", "Q": f"q_load{copy}"}
        ports[NETS[case.net]] = "n"
        lines.append(f"xload{copy} {ports['D']} {ports['CK']} {ports['Q']} vdd 0 {LOAD}")
    if wire_ff:
        lines.append(f"cwire n 0 {wire_ff:.6g}f")
    return "\n".join(lines)


def initial(case, vdd):
    """Stored values of a TMR driver's copies, pinned while ngspice solves the operating point."""
    return {node(case, net): vdd if value else 0 for net, value in case.state.initial.items()}


def poles(case):
    """Nodes between which a current pulls the struck net away from its level."""
    struck = node(case, case.node)
    return (struck, "0") if case.level == "high" else ("vdd", struck)


def strike_source(case, charge_fc, strike_ns):
    source, sink = poles(case)
    peak = peak_current_ma(charge_fc)
    return "\n".join([
        f"* one {charge_fc:g} fC double-exponential strike at {strike_ns:g} ns",
        f"istrike {source} {sink} EXP(0 {peak:.6g}m {strike_ns}n {TAU_RISE_PS}p {strike_ns}n {TAU_FALL_PS}p)",
    ])


def held_source(case, charge_fc):
    """The strike's peak current ramped up over 1 ns and held, since solving for it at once fails on some nets."""
    source, sink = poles(case)
    return "\n".join([
        f"* the peak current of one {charge_fc:g} fC strike, ramped up over {HELD_RAMP_NS:g} ns and held",
        f"ihold {source} {sink} PWL(0 0 {HELD_RAMP_NS:g}n {peak_current_ma(charge_fc):.6g}m)",
    ])


def names(case):
    """Measurements that every strike run must give; away and back come only from an output that crosses."""
    return ["peak", "swing"] + [f"rest_{net.lower()}" for net in case.watched]


def measures(case, strike_ns, vdd):
    struck = f"v({node(case, case.node)})"
    if case.output_level == "high":
        away, back, extreme, beyond = "fall", "rise", "min", "<"
    else:
        away, back, extreme, beyond = "rise", "fall", "max", ">"
    lines = [
        f"let half = {vdd / 2}",
        f"meas tran peak {'min' if case.level == 'high' else 'max'} {struck} from={strike_ns}n",
        f"meas tran swing {extreme} v(n) from={strike_ns}n",
        f"if swing {beyond} half",
        f"  meas tran away when v(n)=$&half {away}=1 td={strike_ns}n",
        f"  meas tran back when v(n)=$&half {back}=1 td={strike_ns}n",
        "end",
    ]
    rest_ns = strike_ns - 0.1
    lines += [f"meas tran rest_{net.lower()} find v({node(case, net)}) at={rest_ns:.6g}n" for net in case.watched]
    return "\n".join(lines)


def fill(template, **fields):
    """Title, circuit lines and measures of a filled template."""
    title, lines, control = runner.template(template, template.read_text().format(**fields), ("measures",),
                                            StrikeError)
    return title, lines, control["measures"]


def window(strike_ns):
    """The strike, from its start until its current has fallen to 7 % of the peak, as the runner's fastest event."""
    return strike_ns * 1e-9, strike_ns * 1e-9 + FINE_PS * 1e-12


def deck(corner, case, netlist, probe_text, kit, charge_fc=CHARGE_FC, strike_ns=1.0, stop_ns=STOP_NS,
         wire_ff=0.0):
    process, vdd, temp = CORNERS[corner]
    title, lines, control = fill(WIDTH_TEMPLATE, driver=probe_text, circuit=circuit(case, wire_ff),
                                 source=strike_source(case, charge_fc, strike_ns),
                                 measures=measures(case, strike_ns, vdd))
    return runner.Deck(title, tuple(runner.models(process, temp, vdd, kit)), (netlist,), lines, control,
                       stop=stop_ns * 1e-9, step=TAU_RISE_PS * 1e-12, start_step=START_STEP_PS * 1e-12,
                       state=initial(case, vdd), options=OPTIONS, event=window(strike_ns))


def held_deck(corner, case, netlist, probe_text, kit, charge_fc=CHARGE_FC, hold_ns=3.0, wire_ff=0.0):
    """The second run, which holds the strike's peak current on the struck net, or None where no peak is checked."""
    if not case.held:
        return None
    process, vdd, temp = CORNERS[corner]
    found = f"meas tran held find v({node(case, case.node)}) at={hold_ns - 0.5}n"
    title, lines, control = fill(WIDTH_TEMPLATE, driver=probe_text, circuit=circuit(case, wire_ff),
                                 source=held_source(case, charge_fc), measures=found)
    return runner.Deck(title + ", peak current held", tuple(runner.models(process, temp, vdd, kit)), (netlist,),
                       lines, control, stop=hold_ns * 1e-9, step=runner.hold_step(hold_ns * 1e-9),
                       start_step=START_STEP_PS * 1e-12, state=initial(case, vdd), options=OPTIONS)


def check_rest(values, case, vdd, tolerance=REST_TOLERANCE):
    """Before the strike the output must sit at its rail and every other listed net on its side of VDD/2."""
    for net, side in case.state.sides.items():
        level = values[f"rest_{net.lower()}"]
        if net == case.driver.output:
            rail = vdd if side == "high" else 0.0
            if abs(level - rail) > tolerance * vdd:
                raise StrikeError(f"{case.name}: {net} rests at {level:.3f} V, more than "
                                  f"{tolerance:.0%} of VDD from its rail")
        elif (level > vdd / 2) != (side == "high"):
            raise StrikeError(f"{case.name}: {net} rests at {level:.3f} V, not {side} of VDD/2")


def result(values, vdd, case):
    swing = values["swing"]
    crossed = swing < vdd / 2 if case.output_level == "high" else swing > vdd / 2
    width_ps = None
    if crossed:
        missing = [kind for kind in ("away", "back") if kind not in values]
        if missing:
            raise StrikeError(f"{case.name}: the output passes VDD/2 (to {swing:.3f} V) but ngspice gave no "
                              f"{' or '.join(missing)} time")
        width_ps = (values["back"] - values["away"]) * 1e12
        if width_ps <= 0:
            raise StrikeError(f"{case.name}: the output returns before it leaves ({width_ps:.1f} ps)")
    elif case.certain:
        raise StrikeError(f"{case.name}: the output stays on its side of VDD/2 (to {swing:.3f} V)")
    bounded = case.node not in (case.driver.bound, case.driver.output)
    return {
        "case": case.name, "net": case.net, "driver": case.driver.name, "state": case.state.name,
        "node": case.node, "level": case.level, "stepped": case.stepped,
        "bound": case.driver.bound if bounded else None, "width_ps": width_ps, "peak_v": values["peak"],
        "swing_v": swing, "held_v": values.get("held") if case.held else None,
        "rest_v": values[f"rest_{case.node.lower()}"],
    }


def widest(rows, net=None):
    chosen = [row for row in rows if (net is None or row["net"] == net) and row["width_ps"] is not None]
    if not chosen:
        raise StrikeError(f"no result for net {net}" if net else "no result")
    return max(chosen, key=lambda row: row["width_ps"])


def charge_steps(rows, doubled, tolerance=STEP_TOLERANCE):
    """Doubling the charge must widen a transient by the fall time constant times ln 2.

    Once the strike outruns the net's restoring device, the net stays away
    until the strike's exponential tail falls below that device's current, so
    twice the charge holds it away for ln 2 fall time constants longer. This
    holds where one device restores the struck net and the strike does not
    move its gate.
    """
    hand = TAU_FALL_PS * math.log(2)
    by_case = {row["case"]: row for row in doubled}
    steps = {}
    for row in rows:
        if not row["stepped"] or row["width_ps"] is None:
            continue
        if row["case"] not in by_case or by_case[row["case"]]["width_ps"] is None:
            raise StrikeError(f"{row['case']}: no result at twice the charge")
        step = by_case[row["case"]]["width_ps"] - row["width_ps"]
        if abs(step - hand) > tolerance * hand:
            raise StrikeError(f"{row['case']}: twice the charge widens it by {step:.0f} ps, "
                              f"not {hand:.0f} ps within {tolerance:.0%}")
        steps[row["case"]] = step
    return steps


def check_bound(rows):
    """No joined net of a voter may leave a wider transient than the voter's out in the same state."""
    by_key = {(row["net"], row["driver"], row["state"], row["node"]): row for row in rows}
    for row in rows:
        if row["bound"] is None or row["width_ps"] is None:
            continue
        limit = by_key.get((row["net"], row["driver"], row["state"], row["bound"]))
        if limit is None or limit["width_ps"] is None:
            raise StrikeError(f"{row['case']}: no width for {row['bound']} in the same state")
        if row["width_ps"] > limit["width_ps"]:
            raise StrikeError(f"{row['case']}: {row['width_ps']:.0f} ps, wider than {row['bound']} in the same "
                              f"state ({limit['width_ps']:.0f} ps); every cell that holds this voter must be "
                              f"struck on {row['node']} too")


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
            node = f"v(q{copy}_x{drive})"
            measure_lines.append(f"meas tran before{copy}_x{drive} find {node} at={strike_ns - 0.5}n")
            measure_lines.append(f"meas tran after{copy}_x{drive} find {node} at={stop_ns}n")
    title, lines, control = fill(LOCK_TEMPLATE, strike_ns=f"{strike_ns:g}",
                                 circuits="\n\n".join(lock_circuit(drive, charge_fc, strike_ns) for drive in DRIVES),
                                 measures="\n".join(measure_lines))
    return runner.Deck(title, tuple(runner.models(process, temp, vdd, kit)), (netlist,), lines, control,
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


def pdk():
    """The kit that PDK_ROOT points to."""
    if not os.environ.get("PDK_ROOT"):
        raise StrikeError("PDK_ROOT is not set; it must point to the folder that holds ihp-sg13g2")
    return Path(os.environ["PDK_ROOT"]) / runner.KIT


def lock_run(corner, netlist, folder, kit, charge_fc=1000.0):
    values, _ = runner.simulate(lock_deck(corner, Path(netlist).resolve(), kit, charge_fc), folder, kit,
                                lock_names(), StrikeError)
    return lock_results(values, CORNERS[corner][1])


def check_peaks(rows, vdd, tolerance=PEAK_TOLERANCE):
    """The peak must come close to the level at which the strike's peak current, held steady, puts the node.

    The strike's peak lasts only tens of picoseconds, so the node falls short
    of that level and never passes it. The excursion is measured from the
    node's level before the strike, and 25 % still catches a factor of 2 or a
    swapped sense.
    """
    for row in rows:
        if row["held_v"] is None:
            continue
        start = row["rest_v"]
        held = row["held_v"] - start
        reached = row["peak_v"] - start
        if held == 0 or reached / held > 1 + 1e-3 or reached / held < 1 - tolerance:
            raise StrikeError(f"{row['case']}: peak {row['peak_v']:.2f} V against {row['held_v']:.2f} V with the "
                              f"peak current held, outside {tolerance:.0%}")


def run(corner, case, netlist, probe_text, folder, kit, charge_fc=CHARGE_FC, wire_ff=0.0, with_held=True):
    vdd = CORNERS[corner][1]
    netlist = Path(netlist).resolve()
    values, _ = runner.simulate(deck(corner, case, netlist, probe_text, kit, charge_fc, wire_ff=wire_ff), folder, kit,
                                names(case), StrikeError)
    held = held_deck(corner, case, netlist, probe_text, kit, charge_fc, wire_ff=wire_ff) if with_held else None
    if held is not None:
        values |= runner.simulate(held, Path(folder) / "held", kit, ["held"], StrikeError)[0]
    check_rest(values, case, vdd)
    return result(values, vdd, case)


def report(all_rows, steps, locks, drivers, path, loads, pins):
    hand = TAU_FALL_PS * math.log(2)
    lines = [
        "<!-- Generated by gridtmrgen (gridtmrgen/benches/strike.py) with make strike. Do not edit. -->",
        "# Strike width study",
        "",
        "The guard delay of the TMR cells must exceed the widest transient that one 1000 fC strike can",
        "put on a CK or D net. This study drives such a net with each library cell that can sit upstream",
        "of it, strikes the cell on each net that can move its output, and measures how long the driven",
        "net stays past VDD/2. The net carries the heaviest load that the driving cell's Liberty allows",
        "at the corner (its max_capacitance): the CK or D pins of three hvdff_x1 and a capacitor to",
        "ground for the rest. Every cell but the transistor-level inverters and buffer comes from its",
        "extracted netlist (`signoff extract`). The strike is an ideal current source between the",
        "struck net and a rail",
        "that pulls the net away from its level, a double exponential with 5 ps rise and 150 ps fall",
        f"time constants and a peak of {peak_current_ma(CHARGE_FC):.1f} mA. Every figure below comes from one run",
        "of `make strike`, which you rerun after any change to these cells.",
        "",
        "## Widest transients",
        "",
        "| corner | load | net | width ps | driver | state | struck net |",
        "|---|---|---|---|---|---|---|",
    ]
    for load, chosen in (("heaviest", all_rows), ("three pins", pins)):
        for corner, rows in chosen.items():
            for net in NETS:
                row = widest(rows, net)
                lines.append(f"| {corner} | {load} | {NETS[net]} | {row['width_ps']:.0f} | {row['driver']} | "
                             f"{row['state']} | {row['node']} |")
    for corner, rows in all_rows.items():
        row = widest(rows)
        heaviest = loads[corner][0][row["driver"]]
        lines += ["", f"The widest transient at {corner} over all cells is {row['width_ps']:.0f} ps, from "
                      f"{row['driver']} in state {row['state']} struck on {row['node']} (on {NETS[row['net']]}, "
                      f"{heaviest:g} fF). The guard delay at {corner} must exceed it."]
    ran = {driver.name for driver in drivers}
    left_out = [driver.name for driver in DRIVERS if driver.name not in ran]
    if left_out:
        lines += ["", f"This run left out {', '.join(left_out)}, so these figures do not cover it."]
    lines += [
        "",
        "## Loads",
        "",
        "A model of no library cell (inv_x2) takes the largest max_capacitance of the others.",
        "",
        "| driver | " + " | ".join(f"load {corner} fF | wire {corner} fF, CK / D" for corner in loads) + " |",
        "|---|" + "---|---|" * len(loads),
    ]
    for driver in drivers:
        cells = [driver.name]
        for corner, (heaviest, wire) in loads.items():
            cells += [f"{heaviest[driver.name]:g}",
                      " / ".join(f"{wire[(net, driver.name)]:.1f}" for net in NETS)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Drivers",
        "",
        "| driver | netlist | states | struck nets |",
        "|---|---|---|---|",
    ]
    for driver in drivers:
        source = "extracted" if driver.cell else "transistor level"
        if driver.stands_for:
            source += f", stands for {driver.stands_for}"
        states = ", ".join(state.name for state in driver.states)
        struck = ", ".join(dict.fromkeys(net for state in driver.states for net in state.struck))
        lines.append(f"| {driver.name} | {source} | {states} | {struck} |")
    lines += [
        "",
        "The inverters inv_x1, inv_x2 and inv_x4 have 1, 2 and 4 fingers of 0.76 um. Each is struck on",
        "its output, held high (input 0) and low (input 1). buf_x2 is an inv_x1 into an inv_x2, struck",
        "on the net between the two (mid) with input A at 0 and at 1.",
        "",
        "The state of hvmaj3_x1 is its inputs A, B and C. In each of the eight states the output Y and",
        "the state node out are struck, and so are the two inner nets that a conducting device joins to",
        "out (x or px through the C devices, n1 or p1 through the A devices). An inner net that an off",
        "device cuts from out is not struck, because a strike that pulls it away from its own level",
        "leaves that device off.",
        "",
        "hvggf_x1 holds A at 0 or 1 from the start of the run, so its delay line and C-element have",
        "settled. Its state node c and its output Y are struck, together with the stack nets that one",
        "device joins to c (cp and cpx with A at 0, cn and cx with A at 1) and the line nets ai and ad.",
        "",
        "The state of hvtmrdff_x1 is the value stored in each of its three copies (q0, q1, q2), set as",
        "an initial condition on each copy's Q, with CK low and D opposite voted Q. A state in which one",
        "copy differs is the one that a configuration bit waits in after an upset until it is",
        "rewritten. The voter's state node (xvote_out) is struck in all eight states. Q is struck where",
        "the copies agree, because the voter's output inverter restores it alike in every state. The",
        "voter's inner nets are struck in hvmaj3_x1, which is the same cell.",
        "",
        "## Checks",
        "",
        "You can trust a width only if the cell sat in its state when the strike came, so at that",
        f"instant the driven net must lie within {REST_TOLERANCE:.0%} of VDD of its rail, and the state node,",
        "the line nets and every inner net that is not struck because it is cut off must lie on their",
        "stated side of VDD/2. A strike on a state node or on an output must take the driven net past",
        "VDD/2. A strike on another net may leave it on its side, and the results then give masked",
        "with the farthest voltage that the driven net reached.",
        "",
        "The peak is the farthest voltage of the struck net. A second run ramps the strike's peak",
        "current up on the same net over 1 ns and holds it, which gives the held level. Measured from",
        "the net's level before the strike, the peak must reach at least",
        f"{1 - PEAK_TOLERANCE:.0%} of the held excursion and never pass it. The check",
        "is not made on the inner nets of hvggf_x1. Its keeper takes its gate from Y, so a strike on c",
        "or on a stack net switches the keeper and there is no single steady level to hold. ai drives",
        "the gates of the whole delay line and ad is restored through its stacks, so both settle too",
        "slowly for the peak to approach a held level.",
        "",
        "The step is the extra width that 2000 fC gives at tt, taken on the three pins alone, against",
        "1000 fC on the same load. It must lie within",
        f"{STEP_TOLERANCE:.0%} of 150 ps times ln 2 ({hand:.0f} ps), because the net returns when the strike's tail",
        "falls below the current of its restoring device. That holds where one device restores the",
        "struck net and the strike does not move its gate, which are the inverter outputs, mid of",
        "buf_x2 and the outputs Y of hvmaj3_x1 and Q of hvtmrdff_x1. Elsewhere the net returns through",
        "two devices in series, through a pass device from another net, or with the keeper switched,",
        "and the 2000 fC run is not made. At the heaviest load the net's own recharge adds to the step,",
        "so the step is not taken there.",
        "",
        "No inner net of hvmaj3_x1 may leave a wider transient than out in the same state, which is",
        "what allows hvtmrdff_x1 to be struck on its voter's out alone.",
        "",
        "## Results",
        "",
        "Widths and steps are in ps, peaks and held levels in V. A plain current source drives a net",
        "far past the rails, which the peaks show, so the widths err long. The widths are given at the",
        "heaviest load and on the three pins alone, the peaks and held levels on the three pins.",
        "",
        "| net | driver | state | struck net | width tt | width ss | width tt, pins | width ss, pins | "
        "peak tt | peak ss | held tt | held ss | step |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    runs = {**{corner: rows for corner, rows in all_rows.items()},
            **{f"{corner} pins": rows for corner, rows in pins.items()}}
    by_run = {name: {row["case"]: row for row in rows} for name, rows in runs.items()}
    first = next(iter(all_rows))
    for row in all_rows[first]:
        found = [by_run[name][row["case"]] for name in runs]
        light = [by_run[f"{corner} pins"][row["case"]] for corner in pins]
        cells = [NETS[row["net"]], row["driver"], row["state"], row["node"]]
        cells += ["masked, " + f"{each['swing_v']:.2f}" if each["width_ps"] is None else f"{each['width_ps']:.0f}"
                  for each in found]
        cells += [f"{each['peak_v']:.2f}" for each in light]
        cells += ["" if each["held_v"] is None else f"{each['held_v']:.2f}" for each in light]
        cells.append(f"{steps[row['case']]:.0f}" if row["case"] in steps else "")
        lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Lock bit",
        "",
        "Three hvdff_x1 share one strobe net, as the plain lock bit of the plan does. A 1 is",
        "written at 1 ns, D falls to 0 at 3 ns, and one 1000 fC strike pushes the idle-low",
        "strobe up at 5 ns. The table gives the copies that hold 0 at 8 ns. Each copy must",
        "hold the written 1 before the strike. A second run at tt with 10 fC, whose peak current",
        "lies below every driver's, must flip no copy.",
        "",
        "| corner | driver | copies flipped |",
        "|---|---|---|",
    ]
    for corner, flipped in locks.items():
        for drive, count in flipped.items():
            lines.append(f"| {corner} | x{drive} | {count} of 3 |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def study(drivers, load, out, doc):
    paths = netlists(drivers, load)
    probes = {driver.name: probe(driver, *driver_text(driver, paths)) for driver in drivers}
    kit = pdk()
    loads = {corner: wires(drivers, corner) for corner in CORNERS}

    # give every simulation a folder and an ngspice process of its own
    jobs = {}
    for run_name, (corner, charge, heaviest) in RUNS.items():
        for case in every_case(drivers):
            if charge == CHARGE_FC or case.stepped:
                wire = loads[corner][1][(case.net, case.driver.name)] if heaviest else 0.0
                jobs[("width", run_name, case.name)] = (
                    run, corner, case, paths[LOAD], probes[case.driver.name], out / run_name / case.name, kit, charge,
                    wire, not heaviest)
    for corner in CORNERS:
        jobs[("lock", corner)] = (lock_run, corner, paths[LOAD], out / f"lock_{corner}", kit, CHARGE_FC)
    jobs[("lock", "tt_10fC")] = (lock_run, "tt", paths[LOAD], out / "lock_tt_10fC", kit, 10.0)

    # run them on one worker a core that this process may use, the largest driver first
    size = {key: len(job[4]) if key[0] == "width" else 0 for key, job in jobs.items()}
    done = {}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {pool.submit(jobs[key][0], *jobs[key][1:]): key for key in sorted(jobs, key=size.get, reverse=True)}
        try:
            for future in as_completed(futures):
                key = futures[future]
                try:
                    done[key] = future.result()
                except StrikeError as error:
                    raise StrikeError(f"{' '.join(key)}: {error}") from None
                print(f"strike: {' '.join(key)} done ({len(done)} of {len(jobs)})", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    # collect the results in table order, check them and write the report
    all_rows = {run_name: [done[key] for key in jobs if key[:2] == ("width", run_name)] for run_name in RUNS}
    steps = charge_steps(all_rows["tt_pins"], all_rows["tt_pins_2000fC"])
    for corner in CORNERS:
        check_peaks(all_rows[PINS[corner]], CORNERS[corner][1])
        check_bound(all_rows[corner])
        check_bound(all_rows[PINS[corner]])
    small = done[("lock", "tt_10fC")]
    if any(small.values()):
        raise StrikeError(f"10 fC flipped lock copies {small}; its peak current is below every driver's")
    locks = {corner: done[("lock", corner)] for corner in CORNERS}
    widths = {corner: all_rows[corner] for corner in CORNERS}
    pins = {corner: all_rows[PINS[corner]] for corner in CORNERS}
    report(widths, steps, locks, drivers, doc, loads, pins)
    return widths


def main(argv=None, drivers=DRIVERS):
    argv = sys.argv[1:] if argv is None else argv
    load = Path(argv[0] if argv else f"build/extracted/{LOAD}.spice")
    try:
        study(drivers, load, Path("build/strike"), Path("doc/studies/strike_width.md"))
    except StrikeError as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

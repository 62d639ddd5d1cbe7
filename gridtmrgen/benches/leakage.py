# Leakage of every when-state against Liberty
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from itertools import product
from pathlib import Path

from .. import runner
from ..library import CELLS as TABLE, evaluate
from . import bench

LIBERTY = Path("views") / "liberty"
FLOOR_PW = 0.01
SETTLE_PCT = 1.0
REST = 0.10
WORKERS = 2

# Hold every state 80 ms before the first window. At tt the supply current of
# hvdff_x1 and of the TMR cells still stepped by up to 3 % between 40 and 50 ms,
# after plateaus from 20 to 35 ms that two windows there would have passed.
# From 60 to 120 ms no state moved by more than 0.3 %, and hvggf_x1 and
# hvdff_x1 moved no more up to 1 s. At ss every state settled within 5 ms.
HOLD_S = 80e-3
WINDOW_S = 10e-3

# Ideal ramps of 100 ps. Every level of D and CK is held 10 ns, well above the
# guard gates' cut-off of 2.6 ns at ss plus the 1.2 ns offset of the last copy.
# The writes end 10 ns after the last edge, and the hold carries on from there.
EDGE_PS = 100.0
START_PS = 500.0
GAP_PS = 10000.0

# Let the hold's step grow to a fiftieth of the hold, and to at most a fifth of
# a window, so each window spans at least five points.
HOLD_POINTS = 50
WINDOW_POINTS = 5
NODES = "nodes.txt"

# Tighten the tolerances of both decks. Gmin is set to 1e-20 S because it moved
# the transient's supply current and not the operating point's. On hvggf_x1 at
# tt it added 350 pA to 0.28 pA at 1e-12 S, 0.36 pA at 1e-15 S and under 0.2 %
# at 1e-20 S. abstol of 1e-14 A gave the currents of 1e-15 A within 0.01 % on
# hvmaj3_x1 and one hvttmrdff_slow_x1, while 1e-15 A stopped the deck of eight
# hvttmrdff_slow_x1 at its first timepoint.
OPTIONS = "reltol=1e-4 abstol=1e-14 gmin=1e-20"


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """Signal ports ahead of VDD and VSS, the output's level for a combinational cell and the copies' stored nets."""

    ports: tuple
    output: str
    logic: object = None
    stored: tuple = ()

    @property
    def flop(self):
        return self.logic is None

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port != self.output)

    @property
    def pins(self):
        """Pins that a when names."""
        return self.ports if self.flop else self.inputs


def view(entry):
    """The bench's view of a cell of the table, or None for a cell without states to clock in."""
    if entry.kind == "flop":
        return Cell(tuple(entry.signals), entry.output, stored=entry.flop.stored if entry.flop.composed else ())
    if entry.kind == "logic" and entry.inputs:
        return Cell(tuple(entry.signals), entry.output, partial(evaluate, entry.function))
    return None


CELLS = {entry.name: view(entry) for entry in TABLE if view(entry)}


@dataclass(frozen=True)
class State:
    when: str
    levels: dict = field(hash=False)
    liberty_pw: float

    @property
    def name(self):
        return "_".join(f"{pin.lower()}{level}" for pin, level in self.levels.items())


# Liberty reader

@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def simple(self, name):
        """(value, line) of every simple attribute called name."""
        return [(value, line) for key, value, line in self.attributes if key == name]


TOKEN = re.compile(r'\s+|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
PUNCTUATION = frozenset("(){}:;,")


def tokens(text, path):
    """(token, line) pairs of a Liberty file, without comments and line continuations."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.DOTALL)
    if "/*" in text:
        raise LeakageError(f"{path}: a comment is not closed")
    text = re.sub(r"\\\n", " \n", text)
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LeakageError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        if not token.isspace():
            found.append((token, line))
        line += token.count("\n")
        position = match.end()
    return found


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def body(items, start, group, path, top=False):
    """Read statements into group up to its closing brace, or to the end at the top; returns the next index."""
    index = start
    while index < len(items):
        token, line = items[index]
        if token == "}":
            if top:
                raise LeakageError(f"{path}:{line}: '}}' closes no group")
            return index + 1
        following = items[index + 1][0] if index + 1 < len(items) else None
        if token in PUNCTUATION or following not in (":", "("):
            raise LeakageError(f"{path}:{line}: cannot read the statement at {token!r}")

        # name : value ;
        if following == ":":
            value = items[index + 2:index + 4]
            if len(value) < 2 or value[0][0] in PUNCTUATION or value[1][0] != ";":
                raise LeakageError(f"{path}:{line}: {token} is not one value ended by ';'")
            group.attributes.append((token, unquote(value[0][0]), line))
            index += 4
            continue

        # name (arguments) followed by a group or ';'
        close = index + 2
        while close < len(items) and items[close][0] != ")":
            if items[close][0] in PUNCTUATION - {","}:
                break
            close += 1
        if close >= len(items) or items[close][0] != ")":
            raise LeakageError(f"{path}:{line}: the arguments of {token} are not closed")
        args = tuple(unquote(item) for item, _ in items[index + 2:close] if item != ",")
        after = items[close + 1][0] if close + 1 < len(items) else None
        if after == "{":
            child = Group(token, args, line)
            index = body(items, close + 2, child, path)
            group.groups.append(child)
        elif after == ";":
            group.attributes.append((token, args, line))
            index = close + 2
        else:
            raise LeakageError(f"{path}:{line}: {token} (...) is followed by neither '{{' nor ';'")
    if not top:
        raise LeakageError(f"{path}: group {group.kind} of line {group.line} is not closed")
    return index


def library(path):
    """The one library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise LeakageError(f"cannot read the Liberty file {path}: {failure.strerror}") from None
    top = Group("file", (), 1)
    body(tokens(text, path), 0, top, path, top=True)
    if top.attributes or [group.kind for group in top.groups] != ["library"]:
        raise LeakageError(f"{path}: holds something other than one library group")
    return top.groups[0]


def one(group, name, path):
    found = group.simple(name)
    if len(found) != 1:
        many = "no" if not found else f"{len(found)}"
        raise LeakageError(f"{path}:{group.line}: {group.kind} has {many} {name}, not one")
    return found[0]


UNITS = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


def power_unit(text, path, line):
    """Watts of one unit of leakage_power_unit."""
    match = re.fullmatch(rf"\s*({runner.NUMBER})\s*([munpf]?)W\s*", text)
    if not match or float(match.group(1)) <= 0:
        raise LeakageError(f"{path}:{line}: leakage_power_unit {text!r} is not a power such as 1pW")
    return float(match.group(1)) * UNITS[match.group(2)]


TERM = r"!?\s*[A-Za-z_]\w*"
WHEN = re.compile(rf"\s*{TERM}(?:\s*[&*]\s*{TERM}|\s+{TERM})*\s*")


def levels(when, cell, name):
    """Pin levels of a when, which must name every pin of a state once."""
    if not WHEN.fullmatch(when):
        raise LeakageError(f"{name}: cannot read when {when!r}, only pins, '!' and '&' are taken")
    found = {}
    for negated, pin in re.findall(r"(!?)\s*([A-Za-z_]\w*)", when):
        if pin not in cell.pins:
            raise LeakageError(f"{name}: when {when!r} names {pin}, which is not one of {', '.join(cell.pins)}")
        if pin in found:
            raise LeakageError(f"{name}: when {when!r} names {pin} twice")
        found[pin] = 0 if negated else 1
    missing = [pin for pin in cell.pins if pin not in found]
    if missing:
        raise LeakageError(f"{name}: when {when!r} leaves out {', '.join(missing)}")
    return {pin: found[pin] for pin in cell.pins}


def liberty_states(path, name):
    """Every when-state of cell name in a Liberty file, with its leakage in pW."""
    cell = CELLS[name]

    # find the unit and the cell's leakage groups
    top = library(path)
    unit_text, unit_line = one(top, "leakage_power_unit", path)
    unit = power_unit(unit_text, path, unit_line)
    groups = [group for group in top.groups if group.kind == "cell" and group.args == (name,)]
    if len(groups) != 1:
        raise LeakageError(f"{path}: {len(groups) or 'no'} cell ({name}) groups, not one")
    leakages = [group for group in groups[0].groups if group.kind == "leakage_power"]
    if not leakages:
        raise LeakageError(f"{path}: cell {name} has no leakage_power group")

    # read each state once
    states = {}
    for group in leakages:
        when, line = one(group, "when", path)
        value, value_line = one(group, "value", path)
        try:
            number = float(value)
        except ValueError:
            raise LeakageError(f"{path}:{value_line}: leakage_power value {value!r} is not a number") from None
        if not 0 <= number < float("inf"):
            raise LeakageError(f"{path}:{value_line}: leakage_power value {value!r} is negative or not finite")
        state = State(when, levels(when, cell, f"{path}:{line}"), number * unit / 1e-12)
        key = tuple(state.levels.values())
        if key in states:
            raise LeakageError(f"{path}:{line}: when {when!r} is the state of when {states[key].when!r}")
        states[key] = state

    # demand every state of the pins
    missing = [key for key in product((0, 1), repeat=len(cell.pins)) if key not in states]
    if missing:
        words = ", ".join("&".join(pin if level else f"!{pin}" for pin, level in zip(cell.pins, key))
                          for key in missing)
        raise LeakageError(f"{path}: cell {name} has no leakage_power when {words}")
    return list(states.values())


# decks

def ramp(points, vdd):
    return " ".join(f"{moment:.3f}p {level * vdd:g}" for moment, level in points)


def step(level, moment):
    """Points of an input that moves to level at moment, from the other level."""
    return [(moment, 1 - level), (moment + EDGE_PS, level)]


def schedule(cell, state):
    """PWL points of every input. A flip-flop starts with D at Q, is clocked, released if CK ends low, and given D."""
    levels = state.levels
    if not cell.flop:
        return {pin: [(0.0, 1 - levels[pin])] + step(levels[pin], START_PS) for pin in cell.inputs}
    release = START_PS + GAP_PS
    ck = [(0.0, 0)] + step(1, START_PS)
    write = release
    if levels["CK"] == 0:
        ck += step(0, release)
        write += GAP_PS
    data = [(0.0, levels["Q"]), (write, levels["Q"]), (write + EDGE_PS, levels["D"])]
    return {"D": data, "CK": ck}


def active_ps(cell):
    """End of the last edge of the longest writes."""
    return START_PS + (2 * GAP_PS if cell.flop else 0.0) + EDGE_PS


def writes_s(cell, state):
    """Length of the deck that clocks a state in, its last level held as long as every other."""
    last = max(points[-1][0] for points in schedule(cell, state).values())
    return (last + GAP_PS) * 1e-12


def supply(vdd, hold, window):
    # Put breakpoints at the window bounds, so that both averages start and end on a time point.
    return " ".join(f"{seconds(moment)} {vdd:g}" for moment in (0.0, hold, hold + window, hold + 2 * window))


def nets(cell, state):
    return {port: f"{port.lower()}_{state.name}" for port in cell.ports}


def dut(name, cell, state):
    label = state.name
    return f"xdut_{label} {' '.join(nets(cell, state)[port] for port in cell.ports)} vdd_{label} 0 {name}"


def seconds(value):
    return f"{value * 1e3:.9g}m"


def writes_deck(name, state, vdd, header, netlist):
    """Clock a state in from the operating point, then save every node voltage."""
    cell = CELLS[name]
    label = state.name
    lines = [f"* {state.when}", f"vsupply_{label} vdd_{label} 0 {vdd:g}"]
    for pin, points in schedule(cell, state).items():
        lines.append(f"v{pin.lower()}_{label} {nets(cell, state)[pin]} 0 PWL({ramp(points, vdd)})")
    lines.append(dut(name, cell, state))
    return runner.Deck(f"Leakage of {name} in {state.when}, writes", tuple(runner.signoff(header)), (netlist,),
                       tuple(lines), stop=writes_s(cell, state), step=EDGE_PS * 1e-12, options=OPTIONS, save=NODES)


def check_hold(name, hold):
    cell = CELLS[name]
    if hold * 1e12 < 2 * active_ps(cell):
        raise LeakageError(f"{name}: a hold of {hold:g} s is shorter than twice the {active_ps(cell):.0f} ps of writes")


def hold_step(hold, window):
    return min(runner.hold_step(hold + 2 * window, HOLD_POINTS), window / WINDOW_POINTS)


def hold_deck(name, state, vdd, header, netlist, nodes, hold=HOLD_S, window=WINDOW_S):
    """Hold a state from the node voltages where its writes ended, every input at its last level."""
    cell = CELLS[name]
    check_hold(name, hold)
    label = state.name
    lines = [f"* {state.when}", f"vsupply_{label} vdd_{label} 0 PWL({supply(vdd, hold, window)})"]
    for pin, points in schedule(cell, state).items():
        lines.append(f"v{pin.lower()}_{label} {nets(cell, state)[pin]} 0 {points[-1][1] * vdd:g}")
    lines.append(dut(name, cell, state))
    control = measures(cell, state, hold, window) + [f"let points_{label} = length(time)", f"print points_{label}"]
    return runner.Deck(f"Leakage of {name} in {state.when}, hold", tuple(runner.signoff(header)), (netlist,),
                       tuple(lines), tuple(control), stop=hold + 2 * window, step=hold_step(hold, window),
                       state=nodes, options=OPTIONS)


def held_nodes(path, name, state):
    """Node voltages of one state's circuit in a file that wrnodev wrote; every net of the cell must be there."""
    cell = CELLS[name]
    label = state.name
    found = runner.read_nodes(path, LeakageError)
    own = set(nets(cell, state).values()) | {f"vdd_{label}"}
    nodes = {node: volts for node, volts in found.items() if node in own or node.startswith(f"xdut_{label}.")}
    wanted = sorted(own) + [f"xdut_{label}.{net}" for net in cell.stored]
    missing = [node for node in wanted if node not in nodes]
    if missing:
        raise LeakageError(f"{path} holds no voltage of {', '.join(missing)}")
    return nodes


def measures(cell, state, hold, window):
    label = state.name
    stop = hold + 2 * window
    lines = [
        f"meas tran early_{label} avg i(vsupply_{label}) from={seconds(hold)} to={seconds(hold + window)}",
        f"meas tran late_{label} avg i(vsupply_{label}) from={seconds(hold + window)} to={seconds(stop)}",
        f"meas tran out_{label} find v({cell.output.lower()}_{label}) at={seconds(stop)}",
    ]
    lines += [f"meas tran {net}_{label} find v(xdut_{label}.{net}) at={seconds(stop)}" for net in cell.stored]
    return lines


def names(cell, states):
    wanted = []
    for state in states:
        wanted += [f"{kind}_{state.name}" for kind in ("early", "late", "out") + cell.stored]
    return wanted


# comparison

def difference_pct(reference_pw, other_pw, floor=FLOOR_PW):
    """Difference of two powers, each taken at least at the floor, in % of the reference."""
    reference = max(reference_pw, floor)
    return 100 * abs(max(other_pw, floor) - reference) / reference


def settled(early_pw, late_pw, label, limit=SETTLE_PCT):
    """Leakage of the later window, once both windows agree within limit %."""
    spread = difference_pct(late_pw, early_pw)
    if spread > limit:
        raise LeakageError(f"{label}: not settled, {early_pw:.6g} pW in the first window and {late_pw:.6g} pW "
                           f"in the second, {spread:.2f} % apart")
    return late_pw


def check_levels(cell, state, values, vdd, label):
    wanted = state.levels["Q"] if cell.flop else cell.logic(state.levels)
    for net in ("out",) + cell.stored:
        level = values[f"{net}_{state.name}"]
        if abs(level - wanted * vdd) > REST * vdd:
            shown = cell.output if net == "out" else net
            raise LeakageError(f"{label}: {shown} is at {level:.3f} V at the end, not at {wanted * vdd:g} V")


def compare(name, states, values, vdd, report):
    """Error of every state of one cell, in %."""
    cell = CELLS[name]
    errors = []
    for state in states:
        label = f"{name} {state.when}"
        check_levels(cell, state, values, vdd, label)
        early, late = (-values[f"{kind}_{state.name}"] * vdd * 1e12 for kind in ("early", "late"))
        simulated = settled(early, late, label)
        error = difference_pct(state.liberty_pw, simulated)
        report(f"{label}: Liberty {state.liberty_pw:.4g} pW, simulated {simulated:.4g} pW, error {error:.2f} %")
        errors.append(error)
    return errors


def parse(text, wanted):
    stopped = re.search(r"^.*timestep too small.*$", text, re.IGNORECASE | re.MULTILINE)

    def explain(line):
        # name the stop, which ngspice prints on stderr after the failed measures
        return stopped and f"the transient stopped early (ngspice: {stopped.group().strip()})"

    return runner.parse(text, wanted, LeakageError, explain)


def measure(simulate, tables, vdd, report, hold=HOLD_S, window=WINDOW_S):
    """Worst error over every state of every cell, in %."""

    # One state a run: a deck of eight TMR cells took longer than eight decks of one.
    def run(name, state):
        begun = time.monotonic()
        writes, held = simulate(name, state, hold, window)
        label = f"{name} {state.when}"
        values = parse(held.text, names(CELLS[name], [state]) + [f"points_{state.name}"])
        errors = compare(name, [state], values, vdd, report)
        report(f"{label}: writes in {writes.cpu:.1f} s of CPU ({writes.integration}), hold in "
               f"{values[f'points_{state.name}']:.0f} time points and {held.cpu:.1f} s of CPU ({held.integration})")
        report(f"{label}: simulated in {time.monotonic() - begun:.1f} s")
        return errors

    # two runs at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, name, state) for name, states in tables.items() for state in states]
        try:
            errors = [error for future in futures for error in future.result()]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return max(errors)


def simulator(folder, header, netlist, vdd, kit):
    """Writes and hold of one state, each a single-threaded ngspice run in a folder of its own."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    def simulate(name, state, hold, window):
        check_hold(name, hold)
        place = Path(folder) / f"{name}_{state.name}"

        # clock the state in
        writes = runner.run(writes_deck(name, state, vdd, header, netlist), place / "writes", kit, LeakageError)
        parse(writes.text, [])

        # hold it from where the writes ended
        nodes = held_nodes(writes.folder / NODES, name, state)
        held = runner.run(hold_deck(name, state, vdd, header, netlist, nodes, hold, window), place / "hold", kit,
                          LeakageError)
        return writes, held

    return simulate


def cells(argv):
    if not argv:
        raise LeakageError("name the cells to compare")
    for name in argv:
        if name not in CELLS:
            raise LeakageError(f"{name} is not one of {', '.join(CELLS)}")
    if len(set(argv)) != len(argv):
        raise LeakageError("a cell is named twice")
    return list(argv)


def setting(chosen):
    """Corner, supply, folder and files that signoff hands to the bench."""
    corner, vdd, folder, header, netlist, kit = bench.setting(LeakageError)
    text = netlist.read_text()
    missing = [name for name in chosen
               if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise LeakageError(f"{netlist} does not define {', '.join(missing)}")
    return corner, vdd, folder, header, netlist, kit


def main(argv=None, root=Path(".")):
    begun = time.monotonic()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    def report(text):
        print(f"leakage {corner}: {text}", file=sys.stderr, flush=True)

    try:
        chosen = cells(sys.argv[1:] if argv is None else argv)
        corner, vdd, folder, header, netlist, kit = setting(chosen)
        # read every Liberty file ahead of the simulations
        tables = {name: liberty_states(Path(root) / LIBERTY / corner / f"{name}.lib", name) for name in chosen}
        worst = measure(simulator(folder, header, netlist, vdd, kit), tables, vdd, report)
    except LeakageError as error:
        report(f"failed: {error}")
        return 1
    print(f"max_error_pct = {worst:.6g}")
    report(f"done in {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Characterisation of the extracted cells
import argparse
import hashlib
import itertools
import json
import os
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import library, runner
from ..library import Flop, evaluate

SETTINGS = Path("rules/liberty.toml")
LIMITS = Path("signoff/hvlib.limits.toml")
EXTRACTED = Path("build/extracted")
OUT = Path("build/characterise")

# share of the swing at which delays are taken, and between which slews are
HALF, LOW, HIGH = 0.5, 0.2, 0.8
SETTLED = 0.10
START_NS = 1.0


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Logic:
    inputs: tuple
    output: str
    function: str


def model(cell):
    """What a cell of the table is characterised as: its Flop, a Logic, or None for a physical cell."""
    try:
        entry = library.cell(cell)
    except library.CellError as error:
        raise CharacteriseError(str(error)) from None
    if entry.kind == "flop":
        return entry.flop
    if entry.kind == "logic":
        return Logic(entry.inputs, entry.output, entry.function)
    return None


def loads(setup, cell):
    """The cell's output load axis: the settings' axis, which an x1 output ends, times the cell's drive."""
    return [load * library.cell(cell).drive for load in setup["loads"]]


def plain_flop(cell):
    """The flip-flop whose constraints a composed flip-flop's copies take."""
    return library.cell(cell).subcells["flop"]


# settings

def corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners of {path}: {error}") from None
    found = []
    for entry in entries:
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: corner {entry!r} needs name, process, vdd and temp") from None
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def settings(path=SETTINGS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None

    def value(*keys):
        entry = data
        for key in keys:
            if not isinstance(entry, dict) or key not in entry:
                raise CharacteriseError(f"{path} has no {'.'.join(keys)}")
            entry = entry[key]
        if not isinstance(entry, dict) or "value" not in entry or not entry.get("reason"):
            raise CharacteriseError(f"{path}: {'.'.join(keys)} needs a value and a reason")
        return entry["value"]

    found = {
        "slews": [float(x) * 1e-9 for x in value("index", "slew_ns")],
        "loads": [float(x) * 1e-15 for x in value("index", "load_ff")],
        "constraint_slews": [float(x) * 1e-9 for x in value("index", "constraint_slew_ns")],
        "bracket": float(value("search", "bracket_ps")) * 1e-12,
        "steps": int(value("search", "steps")),

        "timing": {},
    }
    for axis in ("slews", "loads", "constraint_slews"):
        values = found[axis]
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise CharacteriseError(f"{path}: the {axis} must rise and be positive, not {values}")
    if not set(found["constraint_slews"]) <= set(found["slews"]):
        raise CharacteriseError(f"{path}: every constraint slew must be one of the delay slews")
    taps = value("composition", "tap_slew_ns")
    if not isinstance(taps, dict) or not taps:
        raise CharacteriseError(f"{path}: composition.tap_slew_ns must give a list of slews at each corner")
    found["composition"] = {"slews": {}, "bracket": float(value("composition", "bracket_ps")) * 1e-12}
    for corner, values in taps.items():
        if (not isinstance(values, list) or len(values) < 2
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in values)
                or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:]))):
            raise CharacteriseError(f"{path}: the tap slews at {corner} must rise and be positive, not {values!r}")
        found["composition"]["slews"][corner] = [float(x) * 1e-9 for x in values]
    bracket, steps = value("contour", "bracket_ps"), value("contour", "steps")
    if not (isinstance(bracket, (int, float)) and not isinstance(bracket, bool) and bracket > 0
            and isinstance(steps, int) and not isinstance(steps, bool) and steps > 0):
        raise CharacteriseError(f"{path}: contour.bracket_ps and contour.steps must be positive numbers, not "
                                f"{bracket!r} and {steps!r}")
    found["contour"] = {"bracket": float(bracket) * 1e-12, "steps": steps}
    found["rest"] = {}
    for key in ("ck_low_ns", "d_ns"):
        given = value("rest", key)
        if not isinstance(given, dict) or not given or not all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in given.values()):
            raise CharacteriseError(f"{path}: rest.{key} must give a positive time at each corner, not {given!r}")
        found["rest"][key.removesuffix("_ns")] = {corner: float(x) * 1e-9 for corner, x in given.items()}
    for name, entry in data.get("timing", {}).items():
        settle = value("timing", name, "settle_ns")
        search_settle = value("timing", name, "search_settle_ns") if "search_settle_ns" in entry else settle
        found["timing"][name] = {
            "settle": {corner: float(x) * 1e-9 for corner, x in settle.items()},
            "search_settle": {corner: float(x) * 1e-9 for corner, x in search_settle.items()},
            "step": delay_steps(value("timing", name, "step_ps"), len(found["slews"]), f"{path}: timing.{name}"),
            "search_step": float(value("timing", name, "search_step_ps")) * 1e-12,
        }
    return found


def delay_steps(value, count, what):
    """Largest step of the delay decks at each input slew, in seconds: one value for all, or one a slew."""
    steps = value if isinstance(value, list) else [value] * count
    if len(steps) != count:
        raise CharacteriseError(f"{what}: step_ps needs one value or one for each of the {count} slews, "
                                f"not {len(steps)}")
    try:
        steps = [float(step) * 1e-12 for step in steps]
    except (TypeError, ValueError):
        raise CharacteriseError(f"{what}: step_ps must be numbers, not {value!r}") from None
    if any(not step > 0 for step in steps):
        raise CharacteriseError(f"{what}: step_ps must be positive, not {value!r}")
    return steps


# deck parts

def header(corner, kit):
    return tuple(runner.models(corner.process, corner.temp, corner.vdd, kit))


def ramp(level, points, vdd, slew):
    """PWL text of a source that starts at level and moves at each (time of its 50 % point, new level), with
    slew or a point's own slew as a third element."""
    pairs = [(0.0, level)]
    for point in points:
        at, new = point[:2]
        if new == level:
            continue
        length = (point[2] if len(point) > 2 else slew) / (HIGH - LOW)
        if at - length / 2 < pairs[-1][0]:
            raise CharacteriseError(f"a ramp at {at * 1e9:.3f} ns begins before the one before it ends")
        pairs += [(at - length / 2, level), (at + length / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in pairs) + ")"


def when(name, node, level, edge, after):
    return f"meas tran {name} when v({node})={level:.6g} {edge}=1 td={after:.6e}"


def find(name, node, at):
    return f"meas tran {name} find v({node}) at={at:.6e}"


def charge(name, source, start, stop):
    return f"meas tran {name} integ i({source}) from={start:.6e} to={stop:.6e}"


def deck(title, corner, kit, netlist, circuit, stop, step, measures, state=None, save=None):
    return runner.Deck(title, header(corner, kit), (netlist,), tuple(circuit), tuple(measures), stop=stop, step=step,
                       state=state or {}, save=save)


def simulate(folder, text, kit, wanted):
    values, _ = runner.simulate(text, folder, kit, wanted, CharacteriseError)
    return values


def settled(value, level, vdd, what):
    if abs(value - level * vdd) > SETTLED * vdd:
        raise CharacteriseError(f"{what} is at {value:.3f} V, not within {SETTLED:.0%} of {level * vdd:g} V")


def copies_store(values, names, wanted, vdd, what):
    """Whether every copy ends at the wanted level. names holds, for each copy, the values read before and after
    the test; before it each copy must hold the other level, and after it neither level may be in doubt."""
    good = True
    for c, (before, after) in enumerate(names):
        settled(values[before], 1 - wanted, vdd, f"{what}: copy {c} before it")
        level = values[after] / vdd
        if SETTLED < level < 1 - SETTLED:
            raise CharacteriseError(f"{what}: copy {c} is undecided at {level * vdd:.3f} V after it")
        good = good and round(level) == wanted
    return good


def stored_state(context, cell, corner, when, u):
    """Every node of flip-flop DUT u, supply and inputs included, at the operating point of the when-state."""
    try:
        nodes = context["states"][(cell, corner.name)][when]
    except KeyError:
        raise CharacteriseError(f"no stored state {when} of {cell} at {corner.name}") from None
    return {name.format(u): volts for name, volts in nodes.items()}


OUTPUT = "q_xdut{}"
DUT_NODE = re.compile(r"(vdd|d|ck|q_xdut)(\d+)|xdut(\d+)(\..+)")


def read_nodes(path, count):
    """Node voltages that ngspice's wrnodev wrote, split by DUT, each named with {} for its DUT's number."""
    found = [{} for _ in range(count)]
    for name, volts in runner.read_nodes(path, CharacteriseError).items():
        match = DUT_NODE.fullmatch(name)
        if not match:
            continue
        if match[1]:
            u, key = int(match[2]), match[1] + "{}"
        else:
            u, key = int(match[3]), "xdut{}" + match[4]
        if u < count:
            found[u][key] = volts
    if any(OUTPUT not in nodes or not any(key.startswith("xdut") for key in nodes) for nodes in found):
        raise CharacteriseError(f"{path} lacks the nodes of some DUT")
    return found


def flop_states(task, context):
    """Clock every when-state in, solve its operating point, and keep the node voltages and the leakage."""
    cell, corner = task.cell, task.corner
    setup = context["settings"]
    vdd = corner.vdd
    settle = setup["timing"][cell]["settle"][corner.name]
    slew = setup["slews"][0]
    states = leakage_states(cell)
    power = START_NS * 1e-9
    first = power + settle
    stop = first + 3 * settle
    circuit, measures, wanted = [], [], []
    for u, state in enumerate(states):
        ck = [(first, 1)] + ([] if state["CK"] else [(first + settle, 0)])
        data = [(power, state["Q"]), (first + 2 * settle, state["D"])]
        circuit += [
            f"vsup{u} vdd{u} 0 {ramp(0, [(power / 2, 1)], vdd, power / 2 * (HIGH - LOW))}",
            f"vd{u} d{u} 0 {ramp(0, data, vdd, slew)}",
            f"vck{u} ck{u} 0 {ramp(0, ck, vdd, slew)}",
            f"xdut{u} d{u} ck{u} q_xdut{u} vdd{u} 0 {cell}",
        ]
        for c, node in enumerate(model(cell).stored):
            measures.append(find(f"s{u}_{c}", node_name(f"xdut{u}", node), stop - 1e-12))
            wanted.append(f"s{u}_{c}")
    folder = context["runs"] / task.label

    # Power up from 0 V with uic: the large cells find no operating point
    # of their own, and every node at 0 V is a consistent start.
    text = runner.Deck(task.label, header(corner, context["kit"]), (context["netlist"](cell),), tuple(circuit),
                       tuple(measures), stop=stop, step=setup["timing"][cell]["search_step"], power_up=True,
                       save="nodes.txt")
    values, result = runner.simulate(text, folder, context["kit"], wanted, CharacteriseError)
    for u, state in enumerate(states):
        for c in range(len(model(cell).stored)):
            settled(values[f"s{u}_{c}"], state["Q"], vdd, f"{cell} copy {c} in state {when_text(state)}")
    nodes = read_nodes(result.folder / "nodes.txt", len(states))

    # the operating point of each state from there, which later decks start from
    points, leakage = {}, []
    for u, (state, found) in enumerate(zip(states, nodes)):
        power, points[when_text(state)] = operating_point(task, context, state, u, found)
        leakage.append({"when": when_text(state), "power": power})
    return {"nodes": points, "leakage": leakage}


def node_name(dut, node):
    """Q of the plain flip-flop is its port, copies' Q are inner nets."""
    return f"q_{dut}" if node == "Q" else f"{dut}.{node}"


# flip-flop delay decks

FLOP_SLOTS = (("D", 1), ("CK", 1), ("CK", 0), ("CK", 1), ("CK", 0), ("D", 0), ("CK", 1))
Q_RISE, CK_FALL, CK_QUIET, D_RISE, D_FALL, Q_FALL = 1, 4, 3, 0, 5, 6
Q_AFTER = (0, 1, 1, 1, 1, 1, 0)


@dataclass(frozen=True)
class Task:
    kind: str
    cell: str
    corner: Corner
    index: tuple = ()

    @property
    def label(self):
        return "_".join([self.cell, self.corner.name, self.kind, *map(str, self.index)])


def flop_delay(task, context):
    """One input slew, every load: CK to Q rise and fall, D and CK pin charge and energy."""
    cell, corner, (slew_at,) = task.cell, task.corner, task.index
    flop, setup = model(cell), context["settings"]
    vdd, slew = corner.vdd, setup["slews"][slew_at]
    timing = setup["timing"][cell]
    length = slew / (HIGH - LOW)
    slot = length + timing["settle"][corner.name]
    axis = loads(setup, cell)
    axis = [axis[slew_at]] if flop.composed else axis
    events = [START_NS * 1e-9 + length + k * slot for k in range(len(FLOP_SLOTS))]
    stop = events[-1] + slot

    circuit, measures, wanted, initial = [], [], [], {}
    for u, load in enumerate(axis):
        dut = f"xdut{u}"
        levels = {"D": [], "CK": []}
        for at, (pin, level) in zip(events, FLOP_SLOTS):
            levels[pin].append((at, level))
        circuit += [
            f"vsup{u} vdd{u} 0 {vdd:g}",
            f"vd{u} d{u} 0 {ramp(0, levels['D'], vdd, slew)}",
            f"vck{u} ck{u} 0 {ramp(0, levels['CK'], vdd, slew)}",
            f"{dut} d{u} ck{u} q_{dut} vdd{u} 0 {cell}",
            f"cload{u} q_{dut} 0 {load:.6e}",
        ]
        initial |= stored_state(context, cell, corner, "!D&!CK&!Q", u)

        # levels, supply and pin charge of every slot
        for k, (at, after) in enumerate(zip(events, Q_AFTER)):
            start, end = at - length / 2, at - length / 2 + slot
            measures += [find(f"q{u}_{k}", f"q_{dut}", end - 1e-12), charge(f"sup{u}_{k}", f"vsup{u}", start, end)]
            measures.append(charge(f"pin{u}_{k}", f"v{FLOP_SLOTS[k][0].lower()}{u}", start, end))
            wanted += [f"q{u}_{k}", f"sup{u}_{k}", f"pin{u}_{k}"]
        measures.append(find(f"q{u}_start", f"q_{dut}", START_NS * 1e-9 / 2))
        wanted.append(f"q{u}_start")

        # output edges
        for edge, k in (("rise", Q_RISE), ("fall", Q_FALL)):
            after = events[k] - length / 2
            for name, level in (("half", HALF), ("low", LOW), ("high", HIGH)):
                measures.append(when(f"{name}{u}_{edge}", f"q_{dut}", level * vdd, edge, after))
                wanted.append(f"{name}{u}_{edge}")

        # copies' stored nodes and taps
        for c, node in enumerate(flop.stored if flop.composed else ()):
            for edge, k in (("rise", Q_RISE), ("fall", Q_FALL)):
                after = events[k] - length / 2
                measures.append(when(f"copy{u}_{c}_{edge}", node_name(dut, node), HALF * vdd, edge, after))
                wanted.append(f"copy{u}_{c}_{edge}")
            for edge, k in (("rise", D_RISE), ("fall", D_FALL)):
                after = events[k] - length / 2
                for name, level in (("half", HALF), ("low", LOW), ("high", HIGH)):
                    measures.append(when(f"dtap{u}_{c}_{edge}_{name}", f"{dut}.{flop.d_taps[c]}", level * vdd, edge,
                                         after))
                    wanted.append(f"dtap{u}_{c}_{edge}_{name}")
            after = events[Q_RISE] - length / 2
            for name, level in (("half", HALF), ("low", LOW), ("high", HIGH)):
                measures.append(when(f"cktap{u}_{c}_{name}", f"{dut}.{flop.ck_taps[c]}", level * vdd, "rise", after))
                wanted.append(f"cktap{u}_{c}_{name}")

    folder = context["runs"] / task.label
    text = deck(task.label, corner, context["kit"], context["netlist"](cell), circuit, stop,
                timing["step"][slew_at], measures, initial)
    values = simulate(folder, text, context["kit"], wanted)

    found = []
    for u, load in enumerate(axis):
        settled(values[f"q{u}_start"], 0, vdd, f"{cell} Q before the first clock edge")
        for k, after in enumerate(Q_AFTER):
            settled(values[f"q{u}_{k}"], after, vdd, f"{cell} Q at the end of slot {k} ({folder})")
        energy = {k: -values[f"sup{u}_{k}"] * vdd for k in range(len(FLOP_SLOTS))}
        pin = {k: -values[f"pin{u}_{k}"] for k in range(len(FLOP_SLOTS))}
        one = {
            "load": load,
            "delay": {edge: values[f"half{u}_{edge}"] - events[k] for edge, k in (("rise", Q_RISE), ("fall", Q_FALL))},
            "slew": {"rise": values[f"high{u}_rise"] - values[f"low{u}_rise"],
                     "fall": values[f"low{u}_fall"] - values[f"high{u}_fall"]},
            "energy": {"rise": energy[Q_RISE] - load * vdd ** 2, "fall": energy[Q_FALL]},
            "ck_energy": {"rise": energy[CK_QUIET], "fall": energy[CK_FALL]},
            "d_energy": {"rise": energy[D_RISE], "fall": energy[D_FALL]},
            "ck_capacitance": {"rise": pin[CK_QUIET] / vdd, "fall": -pin[CK_FALL] / vdd},
            "d_capacitance": {"rise": pin[D_RISE] / vdd, "fall": -pin[D_FALL] / vdd},
        }
        if flop.composed:
            one["copies"] = []
            for c in range(len(flop.stored)):
                one["copies"].append({
                    "stored": {edge: values[f"copy{u}_{c}_{edge}"] for edge in ("rise", "fall")},
                    "d_delay": {edge: values[f"dtap{u}_{c}_{edge}_half"] - events[k]
                                for edge, k in (("rise", D_RISE), ("fall", D_FALL))},
                    "d_slew": {"rise": values[f"dtap{u}_{c}_rise_high"] - values[f"dtap{u}_{c}_rise_low"],
                               "fall": values[f"dtap{u}_{c}_fall_low"] - values[f"dtap{u}_{c}_fall_high"]},
                    "ck_delay": values[f"cktap{u}_{c}_half"] - events[Q_RISE],
                    "ck_slew": values[f"cktap{u}_{c}_high"] - values[f"cktap{u}_{c}_low"],
                })
            # the voter follows the second copy to switch
            for edge, k in (("rise", Q_RISE), ("fall", Q_FALL)):
                middle = sorted(copy["stored"][edge] for copy in one["copies"])[1]
                one.setdefault("to_voter", {})[edge] = middle - events[k]
                one.setdefault("voter", {})[edge] = values[f"half{u}_{edge}"] - middle
        found.append(one)
    return found


# guarded D and CK of a composed flip-flop's copies, after the pins rested

def recent(rest, slew, fastest):
    """Time between a pin's 50 % points when it moved the settings' shortest rest before, at a slew: the rest
    at the fastest constraint slew, and at a slower one as long again as its ramp is longer, so that the pin
    stays as long at its other rail. A low CK pulse of 3.8 ns with 2 ns slews did not pass hvttmrdff_slow_x1's
    first CK guard gate at ss (run c36c)."""
    return rest + (slew - fastest) / (HIGH - LOW)


# (name, pin, edge, state at rest, move before the edge as (rest of the settings, level, index of the
# constraint slew of that move, or None for the measured edge's slew) or None). D moves as short a time
# before the edge as the TMR cells' setup allows, through the fastest and through the slowest constraint
# slew, whatever the slew of the measured edge, and hold takes the faster D path of the two: at ss a
# falling D passes the guard gates sooner after the slowest, whose ramp ends latest. CK falls the CK rest
# before at the measured edge's slew. The delay deck's first D edge, a rise, and first CK edge come
# from the operating point and its falling D from a D that rose five slots before, so a rise of D and CK
# from rest is not repeated here.
PATHS = (
    ("d_fall_rest", "D", "fall", {"D": 1, "CK": 0, "Q": 0}, None),
    ("d_rise_recent", "D", "rise", {"D": 1, "CK": 0, "Q": 0}, ("d", 0, 0)),
    ("d_fall_recent", "D", "fall", {"D": 0, "CK": 0, "Q": 0}, ("d", 1, 0)),
    ("d_rise_recent_slow", "D", "rise", {"D": 1, "CK": 0, "Q": 0}, ("d", 0, -1)),
    ("d_fall_recent_slow", "D", "fall", {"D": 0, "CK": 0, "Q": 0}, ("d", 1, -1)),
    ("ck_recent", "CK", "rise", {"D": 0, "CK": 1, "Q": 0}, ("ck_low", 0, None)),
)


def last_when(name, node, level, edge):
    """The last crossing of a level in the deck: a guarded pin that had only just reached its rail can cross
    the starting level of its next edge when its pin moves, some nanoseconds before the edge itself."""
    return f"meas tran {name} when v({node})={level:.6g} {edge}=LAST"


def flop_paths(task, context):
    """One input slew: each copy's guarded D and CK, delay and slew, with the pin at rest from the operating
    point and with it moved the shortest time before that the settings allow: D the other way the TMR cells'
    setup before, through the fastest and through the slowest constraint slew, and CK low the CK rest before.
    The first ramp of the deck begins at START_NS."""
    cell, corner, (slew_at,) = task.cell, task.corner, task.index
    flop, setup = model(cell), context["settings"]
    vdd, slew = corner.vdd, setup["slews"][slew_at]
    timing = setup["timing"][cell]
    length = slew / (HIGH - LOW)
    try:
        rest = {key: values[corner.name] for key, values in setup["rest"].items()}
    except KeyError:
        raise CharacteriseError(f"the settings' rest gives no time at {corner.name}") from None
    chosen = setup["constraint_slews"]
    rest = {"d": contour_rest(setup, corner), "ck_low": recent(rest["ck_low"], slew, chosen[0])}
    moves_before = {name: (rest[before[0]], before[1], slew if before[2] is None else chosen[before[2]])
                    for name, _, _, _, before in PATHS if before is not None}
    edge = START_NS * 1e-9 + max(at + each / (HIGH - LOW) / 2 for at, _, each in moves_before.values())
    stop = edge + length / 2 + timing["settle"][corner.name]

    circuit, measures, wanted, initial = [], [], [], {}
    for u, (name, pin, direction, state, before) in enumerate(PATHS):
        dut = f"xdut{u}"
        moves = {"D": [], "CK": []}
        if before is not None:
            at, level, each = moves_before[name]
            moves[pin].append((edge - at, level, each))
        moves[pin].append((edge, 1 if direction == "rise" else 0))
        circuit += [
            f"vsup{u} vdd{u} 0 {vdd:g}",
            f"vd{u} d{u} 0 {ramp(state['D'], moves['D'], vdd, slew)}",
            f"vck{u} ck{u} 0 {ramp(state['CK'], moves['CK'], vdd, slew)}",
            f"{dut} d{u} ck{u} q_{dut} vdd{u} 0 {cell}",
            f"cload{u} q_{dut} 0 {setup['loads'][0]:.6e}",
        ]
        initial |= stored_state(context, cell, corner, when_text(state), u)
        taps = flop.d_taps if pin == "D" else flop.ck_taps
        for c, tap in enumerate(taps):
            for level_name, level in (("half", HALF), ("low", LOW), ("high", HIGH)):
                label = f"{level_name}{u}_{c}"
                measures.append(last_when(label, f"{dut}.{tap}", level * vdd, direction))
                wanted.append(label)

    folder = context["runs"] / task.label
    text = deck(task.label, corner, context["kit"], context["netlist"](cell), circuit, stop,
                timing["step"][slew_at], measures, initial)
    values = simulate(folder, text, context["kit"], wanted)
    found = {}
    for u, (name, pin, direction, _, _) in enumerate(PATHS):
        found[name] = []
        for c in range(len(flop.stored)):
            low, high, half = values[f"low{u}_{c}"], values[f"high{u}_{c}"], values[f"half{u}_{c}"]
            if min(low, high, half) <= edge - length / 2:
                raise CharacteriseError(f"{cell}: copy {c}'s guarded {pin} made its last {direction} before its pin "
                                        f"moved in the history {name} ({folder})")
            found[name].append({"delay": half - edge, "slew": high - low if direction == "rise" else low - high})
    return found


# combinational delay decks

def side_states(logic, pin):
    """States of the other inputs in which the output follows pin, and its sense there."""
    others = [other for other in logic.inputs if other != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        low = evaluate(logic.function, {**state, pin: 0})
        high = evaluate(logic.function, {**state, pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high else "negative_unate"))
    return states


def logic_delay(task, context):
    cell, corner, (pin, slew_at) = task.cell, task.corner, task.index
    logic, setup = model(cell), context["settings"]
    vdd, slew = corner.vdd, setup["slews"][slew_at]
    timing = setup["timing"][cell]
    length = slew / (HIGH - LOW)
    slot = length + timing["settle"][corner.name]
    events = [START_NS * 1e-9 + length + k * slot for k in range(2)]
    stop = events[-1] + slot
    sides = side_states(logic, pin)
    if not sides:
        raise CharacteriseError(f"{cell}: {logic.output} never follows {pin}")

    circuit, measures, wanted, duts = [], [], [], []
    for (state, sense), load in itertools.product(sides, loads(setup, cell)):
        u = len(duts)
        duts.append((state, sense, load))
        nodes = []
        for other in logic.inputs:
            if other == pin:
                circuit.append(f"vin{u} in{u} 0 {ramp(0, [(events[0], 1), (events[1], 0)], vdd, slew)}")
                nodes.append(f"in{u}")
            else:
                circuit.append(f"v{other.lower()}{u} {other.lower()}{u} 0 {state[other] * vdd:g}")
                nodes.append(f"{other.lower()}{u}")
        circuit += [f"vsup{u} vdd{u} 0 {vdd:g}", f"xdut{u} {' '.join(nodes)} y{u} vdd{u} 0 {cell}",
                    f"cload{u} y{u} 0 {load:.6e}"]
        first = "rise" if sense == "positive_unate" else "fall"
        for k, edge in enumerate((first, "fall" if first == "rise" else "rise")):
            start, end = events[k] - length / 2, events[k] - length / 2 + slot
            for name, level in (("half", HALF), ("low", LOW), ("high", HIGH)):
                measures.append(when(f"{name}{u}_{edge}", f"y{u}", level * vdd, edge, start))
                wanted.append(f"{name}{u}_{edge}")
            measures += [find(f"y{u}_{k}", f"y{u}", end - 1e-12), charge(f"sup{u}_{k}", f"vsup{u}", start, end),
                         charge(f"pin{u}_{k}", f"vin{u}", start, end)]
            wanted += [f"y{u}_{k}", f"sup{u}_{k}", f"pin{u}_{k}"]
        measures.append(find(f"y{u}_start", f"y{u}", START_NS * 1e-9 / 2))
        wanted.append(f"y{u}_start")

    folder = context["runs"] / task.label
    text = deck(task.label, corner, context["kit"], context["netlist"](cell), circuit, stop,
                timing["step"][slew_at], measures)
    values = simulate(folder, text, context["kit"], wanted)

    found = []
    for u, (state, sense, load) in enumerate(duts):
        first = 1 if sense == "positive_unate" else 0
        settled(values[f"y{u}_start"], 1 - first, vdd, f"{cell} {logic.output} before {pin} moves")
        settled(values[f"y{u}_0"], first, vdd, f"{cell} {logic.output} after {pin} rises ({folder})")
        settled(values[f"y{u}_1"], 1 - first, vdd, f"{cell} {logic.output} after {pin} falls ({folder})")
        supply = [-values[f"sup{u}_{k}"] * vdd for k in range(2)]
        edges = ("rise", "fall") if first else ("fall", "rise")
        energy = {edge: supply[k] - (load * vdd ** 2 if edge == "rise" else 0) for k, edge in enumerate(edges)}
        found.append({
            "state": state, "sense": sense, "load": load,
            "delay": {edge: values[f"half{u}_{edge}"] - events[k] for k, edge in enumerate(edges)},
            "slew": {"rise": values[f"high{u}_rise"] - values[f"low{u}_rise"],
                     "fall": values[f"low{u}_fall"] - values[f"high{u}_fall"]},
            "energy": energy,
            "capacitance": {"rise": -values[f"pin{u}_0"] / vdd, "fall": values[f"pin{u}_1"] / vdd},
        })
    return found


# setup and hold of the plain flip-flop

TESTS = (("setup", "rise"), ("hold", "fall"), ("hold", "rise"), ("setup", "fall"))


def test_levels(test):
    """D before and after the test's edge, and the value that the edge must store."""
    kind, edge = test
    before, after = (0, 1) if edge == "rise" else (1, 0)
    return before, after, after if kind == "setup" else before


def constraint_run(folder, cell, corner, context, offsets, slews, label):
    """One transient: each DUT meets the four tests, offsets[u][t] in seconds, each on a clock edge of its own.

    An edge before each test stores the other value than the test wants, so that the
    test's edge must write the cell, as an edge after a legal write of the other value does.
    """
    flop, setup = model(cell), context["settings"]
    vdd = corner.vdd
    settle = setup["timing"][cell]["search_settle"][corner.name]
    longest = max(s / (HIGH - LOW) for pair in slews for s in pair)
    reach = max(abs(x) for row in offsets for x in row)
    period = 2 * (reach + longest + settle)
    clocks = [START_NS * 1e-9 + period / 2 + longest + k * period for k in range(2 * len(TESTS))]
    stop = clocks[-1] + period

    circuit, measures, wanted, initial = [], [], [], {}
    for u, ((ck_slew, d_slew), row) in enumerate(zip(slews, offsets)):
        dut = f"xdut{u}"
        ck = [(at, level) for c in clocks for at, level in ((c, 1), (c + period / 2, 0))]
        data = []
        for t, (test, offset) in enumerate(zip(TESTS, row)):
            prepare, edge = clocks[2 * t], clocks[2 * t + 1]
            before, after, stored = test_levels(test)
            moved = edge - offset if test[0] == "setup" else edge + offset
            data += [(prepare - period / 2, 1 - stored), (prepare + period / 2, before), (moved, after)]
        circuit += [
            f"vsup{u} vdd{u} 0 {vdd:g}",
            f"vd{u} d{u} 0 {ramp(0, data, vdd, d_slew)}",
            f"vck{u} ck{u} 0 {ramp(0, ck, vdd, ck_slew)}",
            f"{dut} d{u} ck{u} q_{dut} vdd{u} 0 {cell}",
            f"cload{u} q_{dut} 0 {setup['loads'][0]:.6e}",
        ]
        initial |= stored_state(context, cell, corner, "!D&!CK&!Q", u)
        for t in range(len(TESTS)):
            edge = clocks[2 * t + 1]
            for c, node in enumerate(flop.stored):
                measures += [find(f"p{u}_{t}_{c}", node_name(dut, node), edge - longest),
                             find(f"s{u}_{t}_{c}", node_name(dut, node), edge + period - longest)]
                wanted += [f"p{u}_{t}_{c}", f"s{u}_{t}_{c}"]

    step = setup["timing"][cell]["search_step"]
    text = deck(label, corner, context["kit"], context["netlist"](cell), circuit, stop, step, measures, initial)
    values = simulate(folder, text, context["kit"], wanted)
    outcomes = []
    for u in range(len(slews)):
        row = []
        for t, test in enumerate(TESTS):
            names = [(f"p{u}_{t}_{c}", f"s{u}_{t}_{c}") for c in range(len(flop.stored))]
            row.append(copies_store(values, names, test_levels(test)[2], vdd,
                                    f"{cell} test {'/'.join(test)} ({folder})"))
        outcomes.append(row)
    return outcomes


def bisect(run, count, centre, bracket, steps, what):
    """Lockstep bisection of count lists of limits; run(offsets) gives a pass per offset. Pass must hold above the limit."""
    low = [[c - bracket / 2 for c in row] for row in centre]
    high = [[c + bracket / 2 for c in row] for row in centre]
    seen = [[set() for _ in row] for row in centre]
    for step in range(steps):
        offsets = [[(a + b) / 2 for a, b in zip(lows, highs)] for lows, highs in zip(low, high)]
        outcomes = run(offsets, step)
        for u in range(count):
            for t, good in enumerate(outcomes[u]):
                seen[u][t].add(good)
                if good:
                    high[u][t] = offsets[u][t]
                else:
                    low[u][t] = offsets[u][t]
    for u in range(count):
        for t, outcomes in enumerate(seen[u]):
            if outcomes != {True, False}:
                side = "below" if True in outcomes else "above"
                raise CharacteriseError(f"{what}: limit {u}/{t} lies {side} the bracket of "
                                        f"{bracket * 1e12:.0f} ps about {centre[u][t] * 1e12:.0f} ps")
    return high


def flop_constraints(task, context):
    """A plain flip-flop's own setup and hold at the Liberty's constraint slews, or in a taps task at the slews
    that the composed cells' guard gates give their copies' flip-flops at the task's corner."""
    cell, corner = task.cell, task.corner
    setup = context["settings"]
    if task.kind == "taps":
        axis, bracket = tap_slews(setup, corner), setup["composition"]["bracket"]
    else:
        axis, bracket = setup["constraint_slews"], setup["bracket"]
    slews = [(ck, d) for ck in axis for d in axis]
    size = len(axis)
    centre = [[0.0] * len(TESTS) for _ in slews]

    # The DUTs of a run share its time steps, so a limit moves by a picosecond or
    # two with the other DUTs' offsets. The same bracket every time keeps the
    # figures the same from one run to the next.
    def run(offsets, step):
        label = f"{task.label}_{step}"
        return constraint_run(context["runs"] / label, cell, corner, context, offsets, slews, label)

    limits = bisect(run, len(slews), centre, bracket, setup["steps"], f"{cell} {corner.name} {task.kind}")
    tables = {}
    for t, (kind, edge) in enumerate(TESTS):
        tables.setdefault(kind, {})[edge] = [[limits[i * size + j][t] for j in range(size)] for i in range(size)]
    return tables


def tap_slews(setup, corner):
    try:
        return setup["composition"]["slews"][corner.name]
    except KeyError:
        raise CharacteriseError(f"the settings' composition gives no slews at {corner.name}") from None


# minimum clock pulse widths

# clock level at rest and the value that the pulse must store
PULSES = (("high", 0, 1), ("high", 0, 0), ("low", 1, 1), ("low", 1, 0))


def pulse_run(folder, cell, corner, context, widths, label):
    """One DUT for each of PULSES stores D, the other value than it holds, through a pulse of widths[u]."""
    flop, setup = model(cell), context["settings"]
    vdd = corner.vdd
    slew = setup["constraint_slews"][0]
    length = slew / (HIGH - LOW)
    settle = setup["timing"][cell]["settle"][corner.name]
    start = START_NS * 1e-9 + length
    circuit, measures, wanted, initial = [], [], [], {}
    stop = start + max(widths) + length + settle
    for u, (width, (_, level, data)) in enumerate(zip(widths, PULSES)):
        dut = f"xdut{u}"
        circuit += [
            f"vsup{u} vdd{u} 0 {vdd:g}",
            f"vd{u} d{u} 0 {data * vdd:g}",
            f"vck{u} ck{u} 0 {ramp(level, [(start, 1 - level), (start + width, level)], vdd, slew)}",
            f"{dut} d{u} ck{u} q_{dut} vdd{u} 0 {cell}",
            f"cload{u} q_{dut} 0 {setup['loads'][0]:.6e}",
        ]
        state = {"D": data, "CK": level, "Q": 1 - data}
        initial |= stored_state(context, cell, corner, when_text(state), u)
        for c, node in enumerate(flop.stored):
            measures += [find(f"s{u}_{c}", node_name(dut, node), stop - 1e-12),
                         find(f"b{u}_{c}", node_name(dut, node), start - length)]
            wanted += [f"s{u}_{c}", f"b{u}_{c}"]
    step = setup["timing"][cell]["search_step"]
    text = deck(label, corner, context["kit"], context["netlist"](cell), circuit, stop, step, measures, initial)
    values = simulate(folder, text, context["kit"], wanted)
    outcomes = []
    for u, (_, _, data) in enumerate(PULSES):
        names = [(f"b{u}_{c}", f"s{u}_{c}") for c in range(len(flop.stored))]
        outcomes.append([copies_store(values, names, data, vdd, f"{cell} pulse {u} ({folder})")])
    return outcomes


def flop_pulses(task, context):
    """Narrowest high and low CK pulses that store either value in every copy."""
    cell, corner = task.cell, task.corner
    setup = context["settings"]
    length = setup["constraint_slews"][0] / (HIGH - LOW)
    # a pulse narrower than its ramps would not reach the rail
    centre = [[length + setup["bracket"] / 2]] * len(PULSES)

    def run(offsets, step):
        label = f"{task.label}_{step}"
        return pulse_run(context["runs"] / label, cell, corner, context, [row[0] for row in offsets], label)

    limits = bisect(run, len(PULSES), centre, setup["bracket"], setup["steps"], f"{cell} {corner.name} pulse widths")
    return {edge: max(limit[0] for limit, pulse in zip(limits, PULSES) if pulse[0] == edge)
            for edge in ("high", "low")}


# hold of a composed flip-flop on its own netlist

# A TMR cell's setup and hold are a point of its setup and hold contour. Setup
# is the contour rest below, so every value that STA accepts stands longer than
# the guard gate's cut-off and reaches the copies, and hold is taken after D
# took the value only that long before the edge, with CK at rest, where it
# passes CK latest. D takes the value through the fastest and through the
# slowest constraint slew, in a task each, and the later hold stands.
CONTOUR = ("fall", "rise")


def contour_takes(setup):
    """Indices of the constraint slews through which D takes the value before a hold search: the fastest and
    the slowest."""
    return (0, len(setup["constraint_slews"]) - 1)


def contour_rest(setup, corner):
    """How long D stands before the edge (50 % to 50 %), the setup of a composed flip-flop at every slew: the
    D rest of the settings, as long again as the slowest constraint ramp is longer than the fastest. A value
    that STA accepts then stands at its rail at least the D rest less the fastest ramp, whatever the slews of
    the edges that bring and end it."""
    try:
        rest = setup["rest"]["d"][corner.name]
    except KeyError:
        raise CharacteriseError(f"the settings' rest gives no D time at {corner.name}") from None
    return recent(rest, setup["constraint_slews"][-1], setup["constraint_slews"][0])


def contour_run(folder, cell, corner, context, take, holds, label):
    """One transient from the operating point with CK low: DUT u takes the value that a hold of a CONTOUR[u]
    D keeps through constraint slew take the setup before the CK edge, and moves away holds[u] after it at
    the middle slew. A pass is every copy storing it. The first ramp begins at START_NS."""
    flop, setup = model(cell), context["settings"]
    vdd = corner.vdd
    chosen = setup["constraint_slews"]
    slew = chosen[len(chosen) // 2]
    length = slew / (HIGH - LOW)
    rest = contour_rest(setup, corner)
    timing = setup["timing"][cell]
    edge = START_NS * 1e-9 + rest + chosen[take] / (HIGH - LOW) / 2
    stop = edge + max(0.0, *holds) + timing["search_settle"][corner.name]
    circuit, measures, wanted, initial = [], [], [], {}
    for u, (direction, hold) in enumerate(zip(CONTOUR, holds)):
        dut = f"xdut{u}"
        before, after, stored = test_levels(("hold", direction))
        state = {"D": after, "CK": 0, "Q": after}
        circuit += [
            f"vsup{u} vdd{u} 0 {vdd:g}",
            f"vd{u} d{u} 0 {ramp(after, [(edge - rest, before, chosen[take]), (edge + hold, after)], vdd, slew)}",
            f"vck{u} ck{u} 0 {ramp(0, [(edge, 1)], vdd, slew)}",
            f"{dut} d{u} ck{u} q_{dut} vdd{u} 0 {cell}",
            f"cload{u} q_{dut} 0 {setup['loads'][0]:.6e}",
        ]
        initial |= stored_state(context, cell, corner, when_text(state), u)
        for c, node in enumerate(flop.stored):
            measures += [find(f"p{u}_{c}", node_name(dut, node), edge - length),
                         find(f"s{u}_{c}", node_name(dut, node), stop - 1e-12)]
            wanted += [f"p{u}_{c}", f"s{u}_{c}"]
    step = timing["step"][setup["slews"].index(slew)]
    text = deck(label, corner, context["kit"], context["netlist"](cell), circuit, stop, step, measures, initial)
    values = simulate(folder, text, context["kit"], wanted)
    row = []
    for u, direction in enumerate(CONTOUR):
        names = [(f"p{u}_{c}", f"s{u}_{c}") for c in range(len(flop.stored))]
        row.append(copies_store(values, names, test_levels(("hold", direction))[2], vdd,
                                f"{cell} hold of a {direction} D after a {chosen[take] * 1e9:g} ns take ({folder})"))
    return [row]


def flop_contour(task, context):
    """Hold of both D edges at the middle constraint point, searched on the composed cell's own netlist after
    D took the value through the constraint slew of the task's index."""
    cell, corner, (take,) = task.cell, task.corner, task.index
    search = context["settings"]["contour"]

    def run(offsets, step):
        label = f"{task.label}_{step}"
        return contour_run(context["runs"] / label, cell, corner, context, take, offsets[0], label)

    limits = bisect(run, 1, [[0.0] * len(CONTOUR)], search["bracket"], search["steps"],
                    f"{cell} {corner.name} contour hold")
    return dict(zip(CONTOUR, limits[0]))


def searched_holds(setup, results):
    """The later searched hold of each D edge over the takes, and under "takes" each take's, by the slew of
    the take in ns."""
    takes = {}
    for take in contour_takes(setup):
        try:
            takes[f"{setup['constraint_slews'][take] * 1e9:g}"] = {edge: results[("contour", (take,))][edge]
                                                                   for edge in CONTOUR}
        except KeyError:
            raise CharacteriseError(f"no hold searched after a take through constraint slew {take}") from None
    return {edge: max(found[edge] for found in takes.values()) for edge in CONTOUR} | {"takes": takes}


# leakage

def leakage_states(cell):
    entry = model(cell)
    if isinstance(entry, Flop):
        return [dict(zip(("D", "CK", "Q"), values)) for values in itertools.product((0, 1), repeat=3)]
    if isinstance(entry, Logic):
        return [dict(zip(entry.inputs, values)) for values in itertools.product((0, 1), repeat=len(entry.inputs))]
    return []


def when_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def operating_point(task, context, state, u, nodesets=None):
    """Leakage power of one when-state, and every node voltage of a flip-flop, from one DUT's operating point.

    Each state has a run of its own, since one stuck DUT would hold up the rest.
    A flip-flop's op starts from the node voltages that the state transient left
    in DUT u, so that it settles in the stored value.
    """
    cell, corner = task.cell, task.corner
    entry, vdd = model(cell), corner.vdd
    dut = "xdut0"
    circuit, lines, wanted = [f"vsup0 vdd0 0 {vdd:g}"], [], ["leak", "out"]
    if isinstance(entry, Flop):
        circuit += [f"vd0 d0 0 {state['D'] * vdd:g}", f"vck0 ck0 0 {state['CK'] * vdd:g}",
                    f"{dut} d0 ck0 q_{dut} vdd0 0 {cell}"]
        output = f"q_{dut}"
        for c, node in enumerate(entry.stored):
            lines += [f"let stored{c} = v({node_name(dut, node)})", f"print stored{c}"]
            wanted.append(f"stored{c}")
    else:
        nodes = []
        for pin in entry.inputs:
            circuit.append(f"v{pin.lower()}0 {pin.lower()}0 0 {state[pin] * vdd:g}")
            nodes.append(f"{pin.lower()}0")
        circuit.append(f"{dut} {' '.join(nodes)} y0 vdd0 0 {cell}")
        output = "y0"
    lines += [f"let leak = -i(vsup0) * {vdd:g}", f"let out = v({output})", "print leak", "print out"]
    save = "nodes.txt" if isinstance(entry, Flop) else None
    guess = {name.format(0): volts for name, volts in (nodesets or {}).items() if name.startswith(("xdut", "q_"))}

    folder = context["runs"] / f"{task.label}_op{u}"
    text = runner.Deck(f"{task.label} {when_text(state)}", header(corner, context["kit"]), (context["netlist"](cell),),
                       tuple(circuit), op=True, op_control=tuple(lines), nodesets=guess, save=save)
    result = runner.run(text, folder, context["kit"], CharacteriseError)

    # ngspice falls back to a pseudo-transient, whose currents are not converged
    if re.search(r"source stepping failed", result.text, re.IGNORECASE):
        raise CharacteriseError(f"no operating point of {cell} in {when_text(state)} ({folder})")
    values = runner.parse(result.text, wanted, CharacteriseError)
    expected = state["Q"] if isinstance(entry, Flop) else evaluate(entry.function, state)
    settled(values["out"], expected, vdd, f"{cell} output in state {when_text(state)} ({folder})")
    for c in range(len(getattr(entry, "stored", ()))):
        settled(values[f"stored{c}"], state["Q"], vdd, f"{cell} copy {c} in state {when_text(state)} ({folder})")
    if save is None:
        return values["leak"], None
    return values["leak"], read_nodes(folder / save, 1)[0]


def leakage(task, context):
    """Operating point of every when-state of a combinational cell."""
    return [{"when": when_text(state), "power": operating_point(task, context, state, u)[0]}
            for u, state in enumerate(leakage_states(task.cell))]


# tasks and assembly

def tasks(cell, corner, setup):
    entry = model(cell)
    found = [Task("leakage", cell, corner)] if isinstance(entry, Logic) else []
    if isinstance(entry, Flop):
        found.append(Task("pulse", cell, corner))
        if not entry.composed:
            found.append(Task("constraint", cell, corner))
        else:
            found += [Task("paths", cell, corner, (setup["slews"].index(slew),)) for slew in setup["constraint_slews"]]
            found += [Task("contour", cell, corner, (take,)) for take in contour_takes(setup)]
        found += [Task("delay", cell, corner, (i,)) for i in range(len(setup["slews"]))]
    elif isinstance(entry, Logic):
        found += [Task("delay", cell, corner, (pin, i)) for pin in entry.inputs for i in range(len(setup["slews"]))]
    return found


RUNNERS = {"leakage": leakage, "pulse": flop_pulses, "constraint": flop_constraints, "states": flop_states,
           "paths": flop_paths, "taps": flop_constraints, "contour": flop_contour}


def run_task(task, context):
    """A task's result, wall seconds and the CPU seconds of its ngspice runs."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    entry = model(task.cell)
    if task.kind == "delay":
        result = (flop_delay if isinstance(entry, Flop) else logic_delay)(task, context)
    else:
        result = RUNNERS[task.kind](task, context)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return result, time.monotonic() - start, cpu


def table(rows, pick):
    return [[pick(row[j]) for j in range(len(row))] for row in rows]


def assemble_logic(cell, corner, setup, results):
    logic = model(cell)
    slews = setup["slews"]
    arcs, pins = [], {}
    for pin in logic.inputs:
        rows = [results[("delay", (pin, i))] for i in range(len(slews))]
        senses = {one["sense"] for row in rows for one in row}
        if len(senses) != 1:
            raise CharacteriseError(f"{cell}: {pin} to {logic.output} is not unate")
        arc = {"from": pin, "sense": senses.pop()}

        # slowest side state at each point
        for edge in ("rise", "fall"):
            worst = []
            for row in rows:
                line = []
                for load in loads(setup, cell):
                    line.append(max((one for one in row if one["load"] == load), key=lambda one: one["delay"][edge]))
                worst.append(line)
            arc[f"cell_{edge}"] = table(worst, lambda one: one["delay"][edge])
            arc[f"{edge}_transition"] = table(worst, lambda one: one["slew"][edge])
            arc[f"{edge}_power"] = table(worst, lambda one: one["energy"][edge])
        arcs.append(arc)

        # pin charge at the middle slew and the lightest load
        middle = rows[len(slews) // 2]
        light = [one for one in middle if one["load"] == loads(setup, cell)[0]]
        pins[pin] = {edge: max(one["capacitance"][edge] for one in light) for edge in ("rise", "fall")}
    return {"function": logic.function, "output": logic.output, "inputs": list(logic.inputs), "arcs": arcs,
            "capacitance": pins}


def interpolate(axis, values, x):
    if x <= axis[0]:
        k = 0
    elif x >= axis[-1]:
        k = len(axis) - 2
    else:
        k = max(i for i in range(len(axis) - 1) if axis[i] <= x)
    share = (x - axis[k]) / (axis[k + 1] - axis[k])
    return values[k] + share * (values[k + 1] - values[k])


def bilinear(axis, grid, x, y):
    """Within the table only: a guard gate's slew past its ends would need a wider table, not a guess."""
    for value in (x, y):
        if not axis[0] <= value <= axis[-1]:
            raise CharacteriseError(f"slew {value * 1e9:.3f} ns lies outside the table's {axis[0] * 1e9:g} to "
                                    f"{axis[-1] * 1e9:g} ns")
    return interpolate(axis, [interpolate(axis, row, y) for row in grid], x)


def assemble_flop(cell, corner, setup, results, plain):
    flop = model(cell)
    slews, axis = setup["slews"], loads(setup, cell)
    rows = [results[("delay", (i,))] for i in range(len(slews))]
    middle = rows[len(slews) // 2][0]
    found = {
        "capacitance": {"D": middle["d_capacitance"], "CK": middle["ck_capacitance"]},
        "ck_power": {edge: [row[0]["ck_energy"][edge] for row in rows] for edge in ("rise", "fall")},
        "d_power": {edge: [row[0]["d_energy"][edge] for row in rows] for edge in ("rise", "fall")},
        "pulse": results[("pulse", ())],
    }
    arc = {"from": "CK"}
    if not flop.composed:
        for edge in ("rise", "fall"):
            arc[f"cell_{edge}"] = table(rows, lambda one: one["delay"][edge])
            arc[f"{edge}_transition"] = table(rows, lambda one: one["slew"][edge])
            arc[f"{edge}_power"] = table(rows, lambda one: one["energy"][edge])
        found["constraints"] = results[("constraint", ())]
    else:
        # CK to the second copy depends on the slew only, the voter on the load only
        diagonal = [row[0] for row in rows]
        for edge in ("rise", "fall"):
            arc[f"cell_{edge}"] = [[diagonal[i]["to_voter"][edge] + diagonal[j]["voter"][edge]
                                    for j in range(len(axis))] for i in range(len(slews))]
            arc[f"{edge}_transition"] = [[diagonal[j]["slew"][edge] for j in range(len(axis))]
                                         for _ in range(len(slews))]
            arc[f"{edge}_power"] = [[diagonal[i]["energy"][edge] for _ in range(len(axis))]
                                    for i in range(len(slews))]
        at = [slews.index(s) for s in setup["constraint_slews"]]
        paths = {i: results[("paths", (i,))] for i in at}
        found["paths"] = {f"{slews[i] * 1e9:g} ns": paths[i] for i in at}
        found["composed"], found["copies"] = compose_constraints(cell, setup, diagonal, plain, paths)
        found["searched"] = searched_holds(setup, results)
        found["constraints"] = contour_constraints(cell, corner, setup, found["composed"], found["searched"])
        found["pulse"] = pulse_widths(cell, corner, setup, found["pulse"])
    found["arcs"] = [arc]
    return found


def histories(diagonal, paths, at, c, pin, edge):
    """(delay, slew) of copy c's guarded pin at delay slew at, in each history measured: the delay deck's and
    those of the paths deck."""
    one = diagonal[at]["copies"][c]
    if pin == "D":
        found = [(one["d_delay"][edge], one["d_slew"][edge])]
    else:
        found = [(one["ck_delay"], one["ck_slew"])]
    names = [name for name, each_pin, each_edge, _, _ in PATHS if (each_pin, each_edge) == (pin, edge)]
    try:
        found += [(paths[at][name][c]["delay"], paths[at][name][c]["slew"]) for name in names]
    except (KeyError, IndexError):
        raise CharacteriseError(f"no guarded {pin} of copy {c} at slew {at} in every history") from None
    return found


def compose_constraints(cell, setup, diagonal, plain, paths):
    """Each copy's setup and hold at the pins: the plain flip-flop's own at the slews that its guard gates give,
    read from plain (its slew axis and its tables at those slews), moved by the copy's D path less its CK path.
    Each pair of a D history and a CK history is composed and the largest limit taken, so setup comes from
    about the slowest D path with the fastest CK path and hold from the reverse. The cell takes the worst copy
    at each point."""
    flop = model(cell)
    slews, chosen = setup["slews"], setup["constraint_slews"]
    at = [slews.index(s) for s in chosen]
    axis, own_tables = plain
    tables, copies = {}, []
    for c in range(len(flop.stored)):
        mine = {}
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                grid = []
                for i in at:
                    line = []
                    for j in at:
                        found = []
                        for d_delay, d_slew in histories(diagonal, paths, j, c, "D", edge):
                            for ck_delay, ck_slew in histories(diagonal, paths, i, c, "CK", "rise"):
                                skew = d_delay - ck_delay
                                own = bilinear(axis, own_tables[kind][edge], ck_slew, d_slew)
                                found.append(own + skew if kind == "setup" else own - skew)
                        line.append(max(found))
                    grid.append(line)
                mine.setdefault(kind, {})[edge] = grid
        copies.append(mine)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            tables.setdefault(kind, {})[edge] = [
                [max(copy[kind][edge][i][j] for copy in copies) for j in range(len(at))] for i in range(len(at))]
    return tables, copies


def contour_constraints(cell, corner, setup, composed, searched):
    """A composed flip-flop's setup and hold, a point of its contour: setup is the contour rest at every
    point, and hold the searched one at the middle point. At the other points hold is the composed one, raised
    by as much as the composition fell short at the middle point; where it came out long there, they keep the
    composed one. A composed setup longer than the contour rest is refused, since the history that makes setup
    hardest would then miss at the Liberty's setup."""
    chosen = setup["constraint_slews"]
    middle = len(chosen) // 2
    stands = [contour_rest(setup, corner)] * len(chosen)
    tables = {"setup": {}, "hold": {}}
    for edge in ("rise", "fall"):
        try:
            setups, holds, found = composed["setup"][edge], composed["hold"][edge], searched[edge]
        except KeyError:
            raise CharacteriseError(f"{cell} at {corner.name}: no composed or searched limit of a {edge} D") from None
        for i, row in enumerate(setups):
            for j, value in enumerate(row):
                if value > stands[j]:
                    raise CharacteriseError(
                        f"{cell} at {corner.name}: the composed setup of a {edge} D, {value * 1e12:.1f} ps at CK slew "
                        f"{chosen[i] * 1e9:g} ns and D slew {chosen[j] * 1e9:g} ns, is longer than the setup of "
                        f"{stands[j] * 1e12:.1f} ps, after which hold is taken")
        tables["setup"][edge] = [list(stands) for _ in chosen]
        short = max(0.0, found - holds[middle][middle])
        tables["hold"][edge] = [[found if (i, j) == (middle, middle) else value + short
                                 for j, value in enumerate(row)] for i, row in enumerate(holds)]
    return tables


def pulse_widths(cell, corner, setup, measured):
    """A composed flip-flop's pulse widths: CK low at least as long as its setup history took it."""
    try:
        ck_low = setup["rest"]["ck_low"][corner.name]
    except KeyError:
        raise CharacteriseError(f"the settings' rest gives no CK time at {corner.name}") from None
    return {"high": measured["high"], "low": max(measured["low"], ck_low)}


MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")


def inputs(cell, extracted=EXTRACTED, kit=None):
    """Digests of what a cell's figures come from, so that a committed Liberty can be told stale."""
    kit = Path(kit or Path(os.environ.get("PDK_ROOT", "")) / runner.KIT)
    files = {"netlist": Path(extracted) / f"{cell}.spice"}
    if isinstance(model(cell), Flop) and model(cell).composed:
        files["flop_netlist"] = Path(extracted) / f"{plain_flop(cell)}.spice"
    files |= {"characteriser": Path(__file__), "cells": Path(library.__file__), "runner": Path(runner.__file__),
              "settings": SETTINGS}
    files |= {name.split(".")[0]: kit / "libs.tech" / "ngspice" / "models" / name for name in MODEL_FILES}
    found = {}
    for what, path in files.items():
        try:
            found[what] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
        except OSError as error:
            raise CharacteriseError(f"cannot read the {what} {path}: {error}") from None
    return found


def assemble(cell, corner, setup, results, plain=None):
    entry = model(cell)
    found = {"cell": cell, "corner": vars(corner), "slews": setup["slews"], "loads": loads(setup, cell),
             "constraint_slews": setup["constraint_slews"], "leakage": results.get(("leakage", ()), [])}
    if isinstance(entry, Flop):
        found["kind"] = "flop"
        found |= assemble_flop(cell, corner, setup, results, plain)
    elif isinstance(entry, Logic):
        found["kind"] = "logic"
        found |= assemble_logic(cell, corner, setup, results)
    else:
        found["kind"] = "physical"
    return found


def task_order(extracted):
    """Sort key that puts the longest tasks first: states, searches, then the large cells, and of a
    cell's delay decks the slowest input slew first."""
    weight = {"states": 4, "contour": 4, "constraint": 3, "taps": 3, "pulse": 2, "paths": 1, "leakage": 1,
              "delay": 0}
    return lambda task: (-weight[task.kind], -(Path(extracted) / f"{task.cell}.spice").stat().st_size,
                         -task.index[-1] if task.kind == "delay" else 0)


def characterise(names, corner_list, setup, kit, out=OUT, extracted=EXTRACTED, workers=None):
    out, extracted = Path(out), Path(extracted)
    for name in names:
        timed = isinstance(model(name), Flop) or (isinstance(model(name), Logic) and model(name).inputs)
        if timed and name not in setup["timing"]:
            raise CharacteriseError(f"{SETTINGS} has no timing.{name}")
        if not (extracted / f"{name}.spice").is_file():
            raise CharacteriseError(f"no extracted netlist {extracted / f'{name}.spice'}; run signoff extract first")
    composed = [name for name in names if isinstance(model(name), Flop) and model(name).composed]
    plain_flops = list(dict.fromkeys(plain_flop(name) for name in composed))
    names = [*(flop for flop in plain_flops if flop not in names), *names]
    states = [Task("states", name, corner) for corner in corner_list for name in names if isinstance(model(name), Flop)]
    jobs = [task for corner in corner_list for name in names for task in tasks(name, corner, setup)]
    jobs += [Task("taps", flop, corner) for corner in corner_list for flop in plain_flops]

    order = task_order(extracted)
    context = {"settings": setup, "kit": str(kit), "runs": out / "runs", "netlist": _Netlists(extracted), "states": {}}
    workers = workers or len(os.sched_getaffinity(0))
    total = len(states) + len(jobs)
    print(f"characterising {len(names)} cells at {len(corner_list)} corners: {total} tasks on {workers} workers",
          flush=True)
    results, timing = {}, []
    begin = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        # a flip-flop's decks start from its stored states, so they wait for them
        done = 0
        waiting = [task for task in jobs if isinstance(model(task.cell), Flop)]
        ready = states + [task for task in jobs if task not in waiting]
        for task, result in _run(pool, ready, context, waiting, order, workers):
            done += 1
            if task.kind == "states":
                context["states"][(task.cell, task.corner.name)] = result[0]["nodes"]
                results.setdefault((task.cell, task.corner.name), {})[("leakage", ())] = result[0]["leakage"]
            else:
                results.setdefault((task.cell, task.corner.name), {})[(task.kind, task.index)] = result[0]
            timing.append({"task": task.label, "cell": task.cell, "corner": task.corner.name, "kind": task.kind,
                           "wall_s": round(result[1], 2), "cpu_s": round(result[2], 2)})
            print(f"[{done}/{total}] {task.label} in {result[1]:.1f} s, {result[2]:.1f} s of CPU", flush=True)

    written = []
    for corner in corner_list:
        plain = {}
        for flop in plain_flops:
            try:
                plain[flop] = (tap_slews(setup, corner), results[(flop, corner.name)][("taps", ())])
            except KeyError:
                raise CharacteriseError(f"no constraints of {flop} at the tap slews at {corner.name}") from None
        for name in names:
            own = plain[plain_flop(name)] if name in composed else None
            found = assemble(name, corner, setup, results.get((name, corner.name), {}), own)
            if name in plain:
                found["tap_constraints"] = {"slews": plain[name][0], "tables": plain[name][1]}
            found["digests"] = inputs(name, extracted, kit)
            path = out / corner.name / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(found, indent=1) + "\n")
            written.append(path)
    out.mkdir(parents=True, exist_ok=True)
    (out / "tasks.json").write_text(json.dumps(timing, indent=1) + "\n")
    cpu = sum(entry["cpu_s"] for entry in timing)
    print(f"characterised in {time.monotonic() - begin:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return written


def _run(pool, ready, context, waiting, order, workers):
    """Run the ready tasks longest first, no more at once than there are workers, and each waiting
    flip-flop task once its cell's states are stored."""
    pending = {}
    ready = sorted(ready, key=order)
    while ready or pending:
        while ready and len(pending) < workers:
            task = ready.pop(0)
            pending[pool.submit(run_task, task, context)] = task
        future = next(as_completed(pending))
        task = pending.pop(future)
        try:
            result = future.result()
        except CharacteriseError as error:
            for other in pending:
                other.cancel()
            raise CharacteriseError(f"{task.label}: {error}") from None
        if task.kind == "states":
            context["states"][(task.cell, task.corner.name)] = result[0]["nodes"]
            released = [other for other in waiting if (other.cell, other.corner) == (task.cell, task.corner)]
            waiting = [other for other in waiting if other not in released]
            ready = sorted(ready + released, key=order)
        yield task, result


class _Netlists:
    def __init__(self, folder):
        self.folder = Path(folder)

    def __call__(self, cell):
        return self.folder / f"{cell}.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gridtmrgen.characterise")
    parser.add_argument("cells", nargs="*", default=list(library.NAMES))
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        kit = Path(os.environ["PDK_ROOT"]) / runner.KIT
    except KeyError:
        print("characterise: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        corner_list = corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corner_list}
            if unknown:
                raise CharacteriseError(f"no corner {', '.join(sorted(unknown))} in {LIMITS}")
            corner_list = [corner for corner in corner_list if corner.name in args.corner]
        characterise(args.cells, corner_list, settings(), kit, out=args.out, workers=args.workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


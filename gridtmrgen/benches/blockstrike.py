# Strike bench for the strobe path and lock bit of cfgreg8
import argparse
import json
import os
import re
import resource
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import library, runner
from .strike import (CHARGE_FC, CORNERS, OPTIONS, REST_TOLERANCE, START_STEP_PS, TAU_FALL_PS, TAU_RISE_PS,
                     StrikeError, joined, pdk, peak_current_ma, probe, window)

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "block_strike.sp"
RTL = Path("block/cfgreg8.v")
EXTRACTED = Path("build/extracted")
OUT = Path("build/blockstrike")
DOC = Path("doc/studies/block_strike.md")

GUARD = "hvggf_x1"
FLOP = "hvdff_x1"
VOTER = "hvmaj3_x1"
LOCK_DRIVER = "hvinv_x1"
# buffer and inverter stages of the strobe tree: inverting or not, and the inner nets that are struck
STAGES = {name: (library.evaluate(library.cell(name).function, {"A": 0}) == 1, nets)
          for name, nets in (("hvbuf_x2", ("an",)), ("hvbuf_x4", ("an",)), ("hvinv_x1", ()), ("hvinv_x4", ()))}
REGISTERS = tuple(entry.name for entry in library.CELLS if entry.kind == "flop" and entry.flop.composed)
VOTE_LOADS = ("hvbuf_x2",)
INPUTS = {pin for entry in library.CELLS for pin in entry.inputs}
GUARD_LINE = ("c", "ai", "ad")

# Cut-off D of hvggf_x1 from the filter bench (gridtmrgen/benches/filter.py), as
# doc/studies/guard_gate.md gives it.
CUTOFF_PS = {"tt": 1625.0, "ss": 2497.0}

# Every clock net and lock_d is taken as one Metal2 wire across the core's half
# perimeter (201.6 + 82.3 um) at 0.2 fF/um, the tech LEF's 0.093 fF/um to
# substrate doubled for neighbours. The routed block's nets carry far less (at
# most 8.1 fF in its SPEF), and less wire widens a strike upstream of the clock
# nets, so --spef takes the routed wiring instead.
WIRE_FF = 60.0

# The write is timed for ss, whose guard delay is the longest. The strike comes
# at least SETTLED_NS after the last edge that the write and lock_d leave on a
# lock copy, which every run measures.
# lock_d turns at 6.5 ns, before the guarded clocks rise at ss (7.5 ns), because
# the hvinv_x1 takes about 4 ns at ss to bring lock_d and its wire near VDD and
# the guarded D then settles 4.7 ns after the change. The guard gates on D hold
# the old value past the clock edge, and the rest checks catch a missed write.
EDGE_NS = 0.1
STROBE_NS = (0.5, 5.5)
LOCK_D_NS = 6.5
STRIKE_NS = 14.5
STOP_NS = 20.5
SETTLED_NS = 2.0

# The write runs once for each corner and stored value, up to WRITE_NS, and
# saves every node voltage there, from which each strike starts. Its largest
# step is a fifth of the input edges, while a strike run steps at most the
# strike's rise time.
WRITE_NS = 14.0
WRITE_STEP_PS = 20.0
NODES = "nodes.txt"


class BlockStrikeError(StrikeError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Copy:
    guard_d: Instance
    guard_ck: Instance
    flop: Instance

    @property
    def clock(self):
        return self.guard_ck.pins["A"]

    @property
    def ck(self):
        return self.guard_ck.pins["Y"]

    @property
    def d(self):
        return self.guard_d.pins["Y"]

    @property
    def q(self):
        return self.flop.pins["Q"]


@dataclass
class Block:
    stages: list
    levels: dict
    registers: dict
    copies: list
    voter: Instance
    loads: list

    @property
    def clocks(self):
        nets = list(self.registers) + [copy.clock for copy in self.copies]
        return list(dict.fromkeys(nets))

    @property
    def targets(self):
        """Struck nets of the strobe path in path order, then lock_d."""
        nets = []
        for stage in self.stages:
            nets += [inner(stage, net) for net in inner_nets(stage)] + [stage.pins["Y"]]
        return nets + ["lock_d"]


@dataclass
class Case:
    corner: str
    stored: int
    net: str

    @property
    def name(self):
        return f"{self.corner}_{self.net}_{self.stored}"


def net_name(text):
    return re.sub(r"\W+", "_", text.strip()).strip("_").lower()


def inner(stage, net):
    return f"{stage.name}_{net}".lower()


def inner_nets(stage):
    return ("c",) if stage.cell == GUARD else STAGES[stage.cell][1]


# reading the block's netlist
def instances(text, source):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = []
    for statement in text.split(";"):
        words = statement.split()
        if not words or words[0] in ("module", "endmodule", "input", "output", "inout", "wire"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\w+)\s*\((.*)\)\s*", statement, re.S)
        if not match:
            raise BlockStrikeError(f"{source}: cannot read {' '.join(words)!r}")
        pins = re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(3))
        if len(pins) != len(match.group(3).split(",")):
            raise BlockStrikeError(f"{source}: {match.group(2)} is not connected by pin name")
        found.append(Instance(match.group(1), match.group(2), {pin: net_name(net) for pin, net in pins}))
    return found


def block(text, source):
    """The strobe tree from the port strobe down to the registers and lock copies, and the lock bit."""
    found = instances(text, source)
    readers = {}
    for instance in found:
        for pin, net in instance.pins.items():
            if pin in INPUTS:
                readers.setdefault(net, []).append((instance, pin))

    # follow the strobe through its filter, buffers and inverters
    first = readers.get("strobe", [])
    if len(first) != 1 or first[0][0].cell != GUARD:
        raise BlockStrikeError(f"{source}: strobe must reach exactly one {GUARD}, not "
                               f"{', '.join(each.cell for each, _ in first) or 'nothing'}")
    strobe_filter = first[0][0]
    stages = [strobe_filter]
    levels = {"strobe": 0, strobe_filter.pins["Y"]: 0, inner(strobe_filter, "c"): 1,
              inner(strobe_filter, "ai"): 1, inner(strobe_filter, "ad"): 0}
    queue = [strobe_filter.pins["Y"]]
    registers, guards = {}, {}
    while queue:
        net = queue.pop(0)
        for instance, pin in readers.get(net, []):
            if instance.cell in STAGES and pin == "A":
                if instance.pins["Y"] in levels:
                    raise BlockStrikeError(f"{source}: the strobe tree meets itself at {instance.pins['Y']}")
                inverting, nets = STAGES[instance.cell]
                stages.append(instance)
                levels[instance.pins["Y"]] = 1 - levels[net] if inverting else levels[net]
                levels.update({inner(instance, each): 1 - levels[net] for each in nets})
                queue.append(instance.pins["Y"])
            elif instance.cell in REGISTERS and pin == "CK":
                registers.setdefault(net, []).append(instance)
            elif instance.cell == GUARD and pin == "A":
                guards[instance.pins["Y"]] = instance
            else:
                raise BlockStrikeError(f"{source}: the strobe tree reaches {instance.cell} {instance.name} on "
                                       f"{pin}, which this bench cannot model")

    # pair each guarded lock_d with the guarded clock of the same flip-flop
    copies = []
    for instance, pin in readers.get("lock_d", []):
        if instance.cell != GUARD or pin != "A":
            raise BlockStrikeError(f"{source}: lock_d reaches {instance.cell} {instance.name} on {pin}, "
                                   f"not a {GUARD}")
        flops = readers.get(instance.pins["Y"], [])
        if len(flops) != 1 or flops[0][0].cell != FLOP or flops[0][1] != "D":
            raise BlockStrikeError(f"{source}: {instance.name} must drive the D pin of one {FLOP} and nothing else")
        flop = flops[0][0]
        guard = guards.pop(flop.pins["CK"], None)
        if guard is None:
            raise BlockStrikeError(f"{source}: {flop.name} takes CK from {flop.pins['CK']}, not through a "
                                   f"{GUARD} on the strobe tree")
        if len(readers.get(guard.pins["Y"], [])) != 1:
            raise BlockStrikeError(f"{source}: {guard.name} drives more than the CK pin of {flop.name}")
        copies.append(Copy(instance, guard, flop))
    if len(copies) != 3:
        raise BlockStrikeError(f"{source}: the lock bit has {len(copies)} copies, not 3")
    if guards:
        raise BlockStrikeError(f"{source}: {', '.join(each.name for each in guards.values())} on the strobe tree "
                               f"clock no lock copy")

    # check that the three copies meet in one voter
    voters = []
    for copy in copies:
        reading = readers.get(copy.q, [])
        if len(reading) != 1 or reading[0][0].cell != VOTER:
            raise BlockStrikeError(f"{source}: {copy.flop.name} must drive one {VOTER} and nothing else")
        voters.append(reading[0])
    if len({id(each) for each, _ in voters}) != 1 or sorted(pin for _, pin in voters) != ["A", "B", "C"]:
        raise BlockStrikeError(f"{source}: the lock copies do not meet on A, B and C of one {VOTER}")
    voter = voters[0][0]
    loads = [each for each, _ in readers.get(voter.pins["Y"], [])]
    odd = [f"{each.cell} {each.name}" for each in loads if each.cell not in VOTE_LOADS]
    if odd:
        raise BlockStrikeError(f"{source}: the voted lock drives {', '.join(odd)}, which this bench cannot model")
    return Block(stages, levels, registers, copies, voter, loads)


# netlists
def cells_needed(design):
    cells = {GUARD, FLOP, VOTER, LOCK_DRIVER}
    cells.update(stage.cell for stage in design.stages)
    cells.update(each.cell for each in design.loads)
    cells.update(each.cell for group in design.registers.values() for each in group)
    return sorted(cells)


def copy_netlists(cells, source, folder):
    """Copies of the extracted netlists in the run folder, so that a later extraction cannot change a run."""
    folder.mkdir(parents=True, exist_ok=True)
    missing = [cell for cell in cells if not (source / f"{cell}.spice").is_file()]
    if missing:
        raise BlockStrikeError(f"no extracted netlist for {', '.join(missing)} in {source}")
    for cell in cells:
        shutil.copyfile(source / f"{cell}.spice", folder / f"{cell}.spice")
    paths = {cell: folder / f"{cell}.spice" for cell in cells}
    check_ports(paths)
    return paths


def check_ports(paths):
    """Every cell must keep the schematic's port order, because the bench connects by position."""
    for cell, path in paths.items():
        heads = [line.split()[2:] for line in joined(path.read_text())
                 if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
        wanted = library.cell(cell).ports
        if len(heads) != 1 or [port.upper() for port in heads[0]] != wanted:
            found = " ".join(heads[0]) if len(heads) == 1 else f"{len(heads)} subcircuits {cell}"
            raise BlockStrikeError(f"{path}: {cell} has ports {found}, not {' '.join(wanted)}")


def gated(text, net):
    """Devices whose gate is net, and the sum of the wiring capacitance on net in fF."""
    gates, wiring = 0, 0.0
    for line in joined(text):
        words = line.split()
        if len(words) < 4 or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and words[2].lower() == net.lower():
            gates += 1
        elif words[0][0] in "cC" and net.lower() in (words[1].lower(), words[2].lower()):
            wiring += float(re.sub(r"[fF]$", "e-15", words[3])) * 1e15
    return gates, wiring


def register_wiring(paths, design):
    """CK wiring of each register cell beyond that of the three guard gates that stand for it, in fF.

    Every register's CK is the A input of three hvggf_x1 inside the cell,
    which the gate count checks.
    """
    guard_gates, guard_wiring = gated(paths[GUARD].read_text(), "A")
    extra = {}
    for cell in sorted({each.cell for group in design.registers.values() for each in group}):
        gates, wiring = gated(paths[cell].read_text(), "CK")
        if gates != 3 * guard_gates:
            raise BlockStrikeError(f"{cell}: CK gates {gates} devices, not the {3 * guard_gates} of three {GUARD}")
        extra[cell] = wiring - 3 * guard_wiring
    return extra


def exposing(cell, nets, paths):
    """The cell's netlist and a probe copy of it with nets brought out after the ports."""
    text = paths[cell].read_text()
    return "\n".join([text, probe(cell, ("A", "Y", "VDD", "VSS"), nets, text, str(paths[cell]))])


def cells_text(design, paths):
    probed = {stage.cell for stage in design.stages if inner_nets(stage)}
    parts = ["* cells of the bench, copied from the extracted netlists"]
    for cell, path in paths.items():
        if cell in probed:
            parts.append(exposing(cell, GUARD_LINE if cell == GUARD else STAGES[cell][1], paths))
        else:
            parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def routed(design):
    """Nets of the bench that the block routes, whose wiring a SPEF file gives."""
    nets = [stage.pins["Y"] for stage in design.stages] + ["lock_d"]
    for copy in design.copies:
        nets += [copy.d, copy.ck, copy.q]
    return nets + [design.voter.pins["Y"]]


def spef_wiring(text, design, source):
    """Total capacitance in fF of every routed net of the bench, from a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"PF": 1e3, "FF": 1.0}.get(unit.group(2).upper()) if unit else None
    if scale is None:
        raise BlockStrikeError(f"{source}: no capacitance unit of PF or FF")
    scale *= float(unit.group(1))
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    wiring = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        wiring[net_name(names.get(key, key).replace("\\", ""))] = float(value) * scale
    missing = [net for net in routed(design) if net not in wiring]
    if missing:
        raise BlockStrikeError(f"{source}: no net {', '.join(missing)}, so it is not the SPEF of this netlist")
    return {net: wiring[net] for net in routed(design)}


def circuit(design, extra, wire_ff):
    lines = ["* strobe path"]
    for stage in design.stages:
        nets = inner_nets(stage)
        line = GUARD_LINE if stage.cell == GUARD else nets
        ports = [stage.pins["A"], stage.pins["Y"], "vdd", "0"] + [inner(stage, net) for net in line]
        lines.append(f"x{stage.name} {' '.join(ports)} {'probe_' + stage.cell if nets else stage.cell}")

    # stand for every register's CK by its three guard gates and the rest of its CK wiring
    lines.append("* registers on the clock nets")
    for net, group in design.registers.items():
        for register in group:
            for k in range(3):
                lines.append(f"x{register.name}_gc{k} {net} {register.name}_ck{k} vdd 0 {GUARD}")
            lines.append(f"c{register.name}_ck {net} 0 {extra[register.cell]:.4g}f")
    lines.append("* routing")
    if isinstance(wire_ff, dict):
        lines += [f"cwire_{net} {net} 0 {wire_ff[net]:.4g}f" for net in routed(design)]
    else:
        lines += [f"cwire_{net} {net} 0 {wire_ff:.4g}f" for net in design.clocks + ["lock_d"]]

    lines.append("* lock bit")
    lines.append(f"xlock_driver lock_in lock_d vdd 0 {LOCK_DRIVER}")
    for copy in design.copies:
        lines.append(f"x{copy.guard_d.name} lock_d {copy.d} vdd 0 {GUARD}")
        lines.append(f"x{copy.guard_ck.name} {copy.clock} {copy.ck} vdd 0 {GUARD}")
        lines.append(f"x{copy.flop.name} {copy.d} {copy.ck} {copy.q} vdd 0 {FLOP}")
    pins = design.voter.pins
    lines.append(f"x{design.voter.name} {pins['A']} {pins['B']} {pins['C']} {pins['Y']} vdd 0 {VOTER}")
    for load in design.loads:
        lines.append(f"x{load.name} {load.pins['A']} {load.name}_y vdd 0 {load.cell}")
    return "\n".join(lines)


# expected levels and measurements
def expected(design, stored):
    """Level of every watched net while the lock holds stored and waits with lock_d at the other value."""
    levels = dict(design.levels)
    levels["lock_d"] = 1 - stored
    for copy in design.copies:
        levels[copy.d] = 1 - stored
        levels[copy.ck] = design.levels[copy.clock]
        levels[copy.q] = stored
    levels[design.voter.pins["Y"]] = stored
    return levels


def away(level):
    """Extreme and crossings of a net pulled away from level."""
    return ("max", "rise", "fall") if level == 0 else ("min", "fall", "rise")


def write_measures(design, stored, vdd):
    levels = expected(design, stored)
    lines = [f"let half = {vdd / 2:g}"]

    # measure the state well before the strike
    lines += [f"meas tran early_{net} find v({net}) at={STRIKE_NS - SETTLED_NS:g}n" for net in levels]

    # time the write and the last edges before the strike
    for copy in design.copies:
        lines += [f"meas tran start_{copy.q} find v({copy.q}) when v({copy.ck})=$&half rise=1",
                  f"meas tran up_{copy.ck} when v({copy.ck})=$&half rise=1",
                  f"meas tran down_{copy.ck} when v({copy.ck})=$&half fall=1",
                  f"meas tran edge_{copy.q} when v({copy.q})=$&half cross=1",
                  f"meas tran edge_{copy.d} when v({copy.d})=$&half cross=1 td={LOCK_D_NS:g}n"]
    return "\n".join(lines)


def measures(design, case, vdd):
    """Measurements of a strike run, whose time starts at WRITE_NS of the write."""
    levels = expected(design, case.stored)
    strike = f"{STRIKE_NS - WRITE_NS:g}n"
    lines = [f"let half = {vdd / 2:g}"]

    # measure the state just before the strike
    lines += [f"meas tran rest_{net} find v({net}) at={STRIKE_NS - 0.1 - WRITE_NS:g}n" for net in levels]

    # measure the struck net and the clock nets after the strike
    extreme = "max" if levels[case.net] == 0 else "min"
    lines.append(f"meas tran peak {extreme} v({case.net}) from={strike}")
    for net in design.clocks:
        extreme, leave, come = away(levels[net])
        test = ">" if extreme == "max" else "<"
        lines += [f"meas tran far_{net} {extreme} v({net}) from={strike}",
                  f"if far_{net} {test} half",
                  f"  meas tran away_{net} when v({net})=$&half {leave}=1 td={strike}",
                  f"  meas tran back_{net} when v({net})=$&half {come}=1 td={strike}",
                  "end"]
    for copy in design.copies:
        extreme = away(levels[copy.ck])[0]
        lines.append(f"meas tran far_{copy.ck} {extreme} v({copy.ck}) from={strike}")
    for net in [copy.q for copy in design.copies] + [design.voter.pins["Y"]]:
        lines.append(f"meas tran end_{net} find v({net}) at={STOP_NS - WRITE_NS:g}n")
    return "\n".join(lines)


def write_names(design):
    """Measurements every write must give."""
    wanted = [f"early_{net}" for net in expected(design, 1)]
    for copy in design.copies:
        wanted += [f"start_{copy.q}", f"up_{copy.ck}", f"down_{copy.ck}", f"edge_{copy.q}", f"edge_{copy.d}"]
    return wanted


def strike_names(design, case):
    """Measurements every strike must give; the crossings of a clock net come only when it passes VDD/2."""
    wanted = [f"rest_{net}" for net in expected(design, case.stored)]
    wanted += [f"far_{copy.ck}" for copy in design.copies] + [f"end_{copy.q}" for copy in design.copies]
    wanted += ["peak", f"end_{design.voter.pins['Y']}"] + [f"far_{net}" for net in design.clocks]
    return wanted


def names(design, case):
    return write_names(design) + strike_names(design, case)


def pwl(points):
    return " ".join(f"{time:g}n {value:g}" for time, value in points)


def fill(title, vdd, stimulus, strobe, lock_in, circuit_text, strike, measure_text):
    text = TEMPLATE.read_text().format(title=title, vdd=vdd, stimulus=stimulus, strobe=strobe, lock_in=lock_in,
                                       circuit=circuit_text, strike=strike, measures=measure_text)
    title, lines, control = runner.template(TEMPLATE, text, ("measures",), BlockStrikeError)
    return title, lines, control["measures"]


def write_deck(design, corner, stored, cells, extra, kit, wire_ff=WIRE_FF):
    """The write of the lock and the wait up to WRITE_NS, which saves every node voltage at its end."""
    process, vdd, temp = CORNERS[corner]
    rise, fall = STROBE_NS
    strobe = [(0, 0), (rise, 0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0)]
    written = vdd * (1 - stored)
    lock_in = [(0, written), (LOCK_D_NS, written), (LOCK_D_NS + EDGE_NS, vdd - written)]
    title, lines, control = fill(
        f"write of the lock at {stored}, {corner}", f"{vdd:g}",
        "write the lock with one strobe pulse, then turn lock_d to the other value",
        f"PWL({pwl(strobe)})", f"PWL({pwl(lock_in)})", circuit(design, extra, wire_ff), "",
        write_measures(design, stored, vdd))

    # start every copy at the other value, so that only a write can make the rest check pass
    starts = {copy.q: vdd - vdd * stored for copy in design.copies}
    return runner.Deck(title, tuple(runner.models(process, temp, vdd, kit)), (cells,), lines, control,
                       stop=WRITE_NS * 1e-9, step=WRITE_STEP_PS * 1e-12, start_step=START_STEP_PS * 1e-12,
                       state=starts, options=OPTIONS, save=NODES)


def deck(design, case, cells, extra, kit, nodes, wire_ff=WIRE_FF, charge_fc=CHARGE_FC):
    """One strike, from the node voltages that the write left, with time starting at WRITE_NS."""
    process, vdd, temp = CORNERS[case.corner]
    level = expected(design, case.stored)[case.net]
    source, sink = (case.net, "0") if level else ("vdd", case.net)
    peak = peak_current_ma(charge_fc)
    strike_ns = STRIKE_NS - WRITE_NS
    strike = "\n".join([
        f"* one {charge_fc:g} fC double-exponential strike at {STRIKE_NS:g} ns of the write",
        f"istrike {source} {sink} EXP(0 {peak:.6g}m {strike_ns:g}n {TAU_RISE_PS:g}p {strike_ns:g}n {TAU_FALL_PS:g}p)"])
    title, lines, control = fill(
        f"{case.net} struck with the lock at {case.stored}, {case.corner}", f"{vdd:g}",
        f"held as the write left them at {WRITE_NS:g} ns", "0", f"{vdd * case.stored:g}",
        circuit(design, extra, wire_ff), strike, measures(design, case, vdd))
    return runner.Deck(title, tuple(runner.models(process, temp, vdd, kit)), (cells,), lines, control,
                       stop=(STOP_NS - WRITE_NS) * 1e-9, step=TAU_RISE_PS * 1e-12, start_step=START_STEP_PS * 1e-12,
                       state=nodes, options=OPTIONS, event=window(strike_ns))


# decisions
def near_rail(value, level, vdd, tolerance=REST_TOLERANCE):
    return abs(value - level * vdd) <= tolerance * vdd


def settled(value, vdd, tolerance=REST_TOLERANCE):
    """The rail a net ends on, or None when it lies between them."""
    for level in (0, 1):
        if near_rail(value, level, vdd, tolerance):
            return level
    return None


def check_state(values, design, case, vdd):
    """The lock must have been written and every watched net must sit at its rail well before the strike."""
    for net, level in expected(design, case.stored).items():
        for when in ("early", "rest"):
            value = values[f"{when}_{net}"]
            if not near_rail(value, level, vdd):
                instant = STRIKE_NS - (SETTLED_NS if when == "early" else 0.1)
                raise BlockStrikeError(f"{case.name}: {net} at {value:.3f} V at {instant:g} ns, more than "
                                       f"{REST_TOLERANCE:.0%} of VDD from its {'high' if level else 'low'} rail")
    last = (STRIKE_NS - SETTLED_NS) * 1e-9
    for copy in design.copies:
        start = values[f"start_{copy.q}"]
        if not near_rail(start, 1 - case.stored, vdd):
            raise BlockStrikeError(f"{case.name}: {copy.q} at {start:.3f} V when the write began, not at the "
                                   f"other value")
        up, down = values[f"up_{copy.ck}"], values[f"down_{copy.ck}"]
        if not up < values[f"edge_{copy.q}"] or not up < down:
            raise BlockStrikeError(f"{case.name}: {copy.q} did not follow the write on {copy.ck}")
        for kind, net in (("down", copy.ck), ("edge", copy.q), ("edge", copy.d)):
            at = values[f"{kind}_{net}"]
            if at > last:
                raise BlockStrikeError(f"{case.name}: {net} crosses VDD/2 at {at * 1e9:.3f} ns, less than "
                                       f"{SETTLED_NS:g} ns before the strike")


def width(values, net, level, vdd, case):
    """Time the net stays past VDD/2 after the strike in ps, or None if it stays on its side."""
    far = values[f"far_{net}"]
    crossed = far > vdd / 2 if level == 0 else far < vdd / 2
    found = [kind for kind in ("away", "back") if f"{kind}_{net}" in values]
    if not crossed:
        if found:
            raise BlockStrikeError(f"{case.name}: {net} stays at {far:.3f} V on its side but ngspice gave crossings")
        return None
    if len(found) != 2:
        raise BlockStrikeError(f"{case.name}: {net} passes VDD/2 (to {far:.3f} V) but ngspice gave no "
                               f"{' or '.join({'away', 'back'} - set(found))} time")
    span = (values[f"back_{net}"] - values[f"away_{net}"]) * 1e12
    if span <= 0:
        raise BlockStrikeError(f"{case.name}: {net} returns before it leaves ({span:.1f} ps)")
    return span


def outcome(values, design, case, vdd):
    check_state(values, design, case, vdd)
    levels = expected(design, case.stored)
    widths = {net: width(values, net, levels[net], vdd, case) for net in design.clocks}
    crossed = []
    for copy in design.copies:
        far = values[f"far_{copy.ck}"]
        if (far > vdd / 2) if levels[copy.ck] == 0 else (far < vdd / 2):
            crossed.append(copy.ck)
    ends = {}
    for net in [copy.q for copy in design.copies] + [design.voter.pins["Y"]]:
        ends[net] = settled(values[f"end_{net}"], vdd)
        if ends[net] is None:
            raise BlockStrikeError(f"{case.name}: {net} ends at {values[f'end_{net}']:.3f} V, between the rails")
    flipped = [copy.q for copy in design.copies if ends[copy.q] != case.stored]
    voted = ends[design.voter.pins["Y"]] != case.stored
    return {"case": case.name, "corner": case.corner, "stored": case.stored, "net": case.net,
            "peak_v": values["peak"], "widths": widths, "crossed": crossed, "flipped": flipped, "voted": voted,
            "passed": not crossed and not flipped and not voted}


def widest(rows):
    """The widest transient on any clock net over rows, as (width, row, net); width None if every one is masked."""
    best = (None, None, None)
    for row in rows:
        for net, span in row["widths"].items():
            if span is not None and (best[0] is None or span > best[0]):
                best = (span, row, net)
    return best


def verdicts(all_rows, cutoffs):
    """Per corner: widest clock transient, cut-off, margin, failing strikes, and whether the corner passes."""
    found = {}
    for corner, rows in all_rows.items():
        if not rows:
            raise BlockStrikeError(f"no strike ran at {corner}")
        if corner not in cutoffs:
            raise BlockStrikeError(f"no cut-off given for {corner}")
        span, row, net = widest(rows)
        cutoff = cutoffs[corner]
        failing = [each["case"] for each in rows if not each["passed"]]
        below = span is None or span < cutoff
        found[corner] = {"width_ps": span, "row": row, "net": net, "cutoff_ps": cutoff,
                         "margin": None if span is None else cutoff / span - 1, "failing": failing,
                         "passed": below and not failing}
    return found


# running
@dataclass
class Written:
    values: dict
    nodes: dict


def write(design, corner, stored, cells, extra, folder, kit, wire_ff):
    """Write the lock once for a corner and stored value; every strike of them starts where it ends."""
    values, result = runner.simulate(write_deck(design, corner, stored, cells, extra, kit, wire_ff), folder, kit,
                                     write_names(design), BlockStrikeError)
    return Written(values, runner.read_nodes(result.folder / NODES, BlockStrikeError))


def run(design, case, cells, extra, folder, kit, wire_ff, written):
    values, _ = runner.simulate(deck(design, case, cells, extra, kit, written.nodes, wire_ff), folder, kit,
                                strike_names(design, case), BlockStrikeError)
    return outcome(written.values | values, design, case, CORNERS[case.corner][1])


def earlier(current, folder, what):
    """Output and folder of an earlier run of a deck, from the rung of the ladder that the runner finished on.

    Every rung's deck must be the one this code writes now.
    """
    stopped = None
    for rung in runner.LADDER:
        place = folder if rung == runner.LADDER[0] else folder / rung
        kept, output = place / "deck.sp", place / "ngspice.out"
        if not kept.is_file() or not output.is_file():
            break
        if kept.read_text() != current.text(rung, stopped):
            raise BlockStrikeError(f"{what}: {kept} is not the deck this bench writes now; rerun the bench")
        text = output.read_text()
        stopped = runner.ended(text)
        if stopped is not None and stopped >= current.stop * (1 - runner.END_TOLERANCE):
            return text, place
        stopped = stopped or 0.0
    raise BlockStrikeError(f"{what}: no earlier run in {folder} that finished")


def rewrite(design, corner, stored, cells, extra, folder, kit, wire_ff):
    """The write of an earlier run in folder."""
    text, place = earlier(write_deck(design, corner, stored, cells, extra, kit, wire_ff), folder,
                          f"write of {stored} at {corner}")
    return Written(runner.parse(text, write_names(design), BlockStrikeError),
                   runner.read_nodes(place / NODES, BlockStrikeError))


def reread(design, case, cells, extra, folder, kit, wire_ff, written):
    """The result of an earlier strike in folder."""
    text, _ = earlier(deck(design, case, cells, extra, kit, written.nodes, wire_ff), folder, case.name)
    values = runner.parse(text, strike_names(design, case), BlockStrikeError)
    return outcome(written.values | values, design, case, CORNERS[case.corner][1])


def failed(case, error):
    """A case whose run gave no result, which fails its corner."""
    return {"case": case.name, "corner": case.corner, "stored": case.stored, "net": case.net, "error": str(error),
            "widths": {}, "passed": False}


def every_case(design, corners, nets=None, stored=(1, 0)):
    chosen = design.targets if not nets else nets
    unknown = [net for net in chosen if net not in design.targets]
    if unknown:
        raise BlockStrikeError(f"{', '.join(unknown)} is not a struck net; choose from {', '.join(design.targets)}")
    return [Case(corner, value, net) for corner in corners for value in stored for net in chosen]


def study(rtl, extracted, out, corners=tuple(CORNERS), nets=None, stored=(1, 0), wire_ff=WIRE_FF, workers=1,
          again=False, spef=None):
    """Strike every case in a folder of its own, or with again read the results of the last run from its folders."""
    design = block(rtl.read_text(), str(rtl))
    if spef:
        wire_ff = spef_wiring(spef.read_text(), design, str(spef))
    if again:
        paths = {cell: out / "netlists" / f"{cell}.spice" for cell in cells_needed(design)}
        check_ports(paths)
    else:
        paths = copy_netlists(cells_needed(design), extracted, out / "netlists")
    extra = register_wiring(paths, design)
    cells = out / "cells.spice"
    text = cells_text(design, paths)
    if again and (not cells.is_file() or cells.read_text() != text):
        raise BlockStrikeError(f"{cells} does not match the netlists in {out / 'netlists'}; rerun the bench")
    cells.write_text(text)
    kit = pdk()
    cases = every_case(design, corners, nets, stored)
    pairs = list(dict.fromkeys((case.corner, case.stored) for case in cases))
    first, then = (rewrite, reread) if again else (write, run)

    # one folder and one single-threaded ngspice per write and per strike
    writes, done = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(first, design, corner, value, cells.resolve(), extra, out / f"write_{corner}_{value}",
                               kit, wire_ff): (corner, value) for corner, value in pairs}
        try:
            for future in as_completed(futures):
                corner, value = futures[future]
                try:
                    writes[(corner, value)] = future.result()
                    print(f"blockstrike: write of {value} at {corner} done", flush=True)
                except StrikeError as error:
                    writes[(corner, value)] = error
                    print(f"blockstrike: write of {value} at {corner} gives no result: {error}", flush=True)

            # strike each case from the end of its write
            futures = {}
            for case in cases:
                written = writes[(case.corner, case.stored)]
                if isinstance(written, Written):
                    futures[pool.submit(then, design, case, cells.resolve(), extra, out / case.name, kit, wire_ff,
                                        written)] = case
                else:
                    done[case.name] = failed(case, written)
            for future in as_completed(futures):
                case = futures[future]
                try:
                    row = future.result()
                except StrikeError as error:
                    row = failed(case, error)
                done[case.name] = row
                verdict = "passes" if row["passed"] else "gives no result" if "error" in row else "FAILS"
                print(f"blockstrike: {case.name} {verdict} ({len(done)} of {len(cases)})", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    rows = {corner: [done[case.name] for case in cases if case.corner == corner] for corner in corners}
    return design, extra, rows, wire_ff


# report
def fmt_width(span):
    return "masked" if span is None else f"{span:.0f}"


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def report(design, extra, rows, found, wire_ff, note, path):
    corners = listed(f"{corner} ({CORNERS[corner][1]:g} V, {CORNERS[corner][2]} C)" for corner in rows)
    stored = sorted({row["stored"] for group in rows.values() for row in group}, reverse=True)
    lock_clocks = list(dict.fromkeys(copy.clock for copy in design.copies))
    header = f"with {note['command']}"
    if "rewritten" in note:
        header = f"with {note['rewritten']} from the run folders of {note['command']}"
    lines = [
        f"<!-- Generated by gridtmrgen (gridtmrgen/benches/blockstrike.py) {header}. Do not edit. -->",
        "# Strike on the strobe path and lock bit of cfgreg8",
        "",
        "cfgreg8 filters its strobe port through an hvggf_x1 and buffers it onto the clock nets of its",
        "registers and of its lock bit. Each of the three lock copies is an hvdff_x1 that takes lock_d",
        "and its clock through an hvggf_x1 of its own, and an hvmaj3_x1 votes the three Q. This",
        "testbench builds that circuit at transistor level from the extracted netlists and strikes every",
        "net of the strobe path, and lock_d, while the lock waits with the strobe idle low. You rerun it",
        "after any change to these cells or to the strobe tree.",
        "",
        "## Strobe path",
        "",
        "The bench reads the strobe tree and the lock bit from block/cfgreg8.v at every run, and it",
        "stops if the tree reaches a cell that it cannot model. The run below found these stages.",
        "",
        "| instance | cell | input | output | output at idle |",
        "|---|---|---|---|---|",
    ]
    for stage in design.stages:
        lines.append(f"| {stage.name} | {stage.cell} | {stage.pins['A']} | {stage.pins['Y']} | "
                     f"{design.levels[stage.pins['Y']]} |")
    lines += [
        "",
        "| clock net | registers | guard-gate inputs | lock copies |",
        "|---|---|---|---|",
    ]
    for net in design.clocks:
        group = design.registers.get(net, [])
        copies = [copy.flop.name for copy in design.copies if copy.clock == net]
        lines.append(f"| {net} | {', '.join(each.name for each in group) or 'none'} | "
                     f"{3 * len(group) + len(copies)} | {', '.join(copies) or 'none'} |")
    lines += [
        "",
        "A register's CK is the A input of three hvggf_x1 inside the cell. Each register is therefore",
        "modelled by three extracted hvggf_x1 and a capacitor to ground for the rest of its CK wiring,",
        "which is the cell's extracted CK wiring less that of the three guard gates ("
        + listed(f"{value:.1f} fF in {cell}" for cell, value in extra.items()) + ").",
        "The registers themselves are not simulated, so a transient on their clock net is judged only",
        "against the cut-off of their guard gates.",
        "",
    ]
    if isinstance(wire_ff, dict):
        lines += [
            f"Every routed net of the bench carries its total capacitance from {note.get('spef')}, from",
            f"{min(wire_ff.values()):.2f} fF to {max(wire_ff.values()):.2f} fF, as a capacitor to ground. The clock nets carry "
            + listed(f"{wire_ff[net]:.2f} fF ({net})" for net in design.clocks) + ".",
        ]
    else:
        lines += [
            f"Every clock net and lock_d carries {wire_ff:g} fF of wire, and the other nets of the strobe path",
            "none. This is an estimate of one Metal2 wire across the core's half perimeter (284 um) at",
            "0.2 fF/um, which is the tech LEF's 0.093 fF/um to substrate doubled for neighbours. The",
            "routed wiring of the block is not used.",
        ]
    lines += [
        "",
        "## Bench",
        "",
        f"The strobe is high from {STROBE_NS[0]:g} ns to {STROBE_NS[1]:g} ns, which writes the lock with lock_d at the",
        f"stored value. lock_d is driven through an hvinv_x1 from an ideal source and turns to the other",
        f"value at {LOCK_D_NS:g} ns, while the strobe stays low. At ss this comes before the guarded clocks rise,",
        "because lock_d and its wire take about 4 ns to reach the rail there. The guard gates on D hold the",
        "old value past the clock edge. Every copy starts at the other value, so it can hold the stored",
        f"value only if the write reached it. One {CHARGE_FC:g} fC strike comes at {STRIKE_NS:g} ns,",
        f"and the run ends at {STOP_NS:g} ns. The strike is the one of the strike-width study, an ideal",
        f"double-exponential current source with {TAU_RISE_PS:g} ps and {TAU_FALL_PS:g} ps time constants and a peak of",
        f"{peak_current_ma(CHARGE_FC):.1f} mA, from the struck net to the rail that pulls the net away from its level.",
        f"Every strike has a run of its own, at {corners}, with the lock storing {listed(map(str, stored))}.",
        f"The write runs once for each corner and stored value, up to {WRITE_NS:g} ns, and every strike run starts",
        "from the node voltages at its end.",
        "",
        "A strike passes only if no guarded clock of a lock copy (lock_clock) crosses VDD/2, no copy",
        "changes and the voted lock (lock_voted) does not change. The width on a clock net is the time",
        "for which it stays past VDD/2 after the strike. The guard gates of the registers on that net",
        "stop the transient only if it is narrower than their cut-off. The filter bench",
        "(gridtmrgen/benches/filter.py) gives that cut-off as "
        + listed(f"{found[corner]['cutoff_ps']:.0f} ps at {corner}" for corner in found)
        + " in doc/studies/guard_gate.md.",
        "",
        "A run fails, and gives no result, if the state that it strikes is not the one claimed. At",
        f"{STRIKE_NS - SETTLED_NS:g} ns and at {STRIKE_NS - 0.1:g} ns, every net of the strobe path, the filter's c, ai and ad,",
        "lock_d, every copy's guarded D, guarded clock and Q, and the voted lock must lie within",
        f"{REST_TOLERANCE:.0%} of VDD of their rails. Every copy must start at the other value and change after its",
        "guarded clock rises. The last edges on its guarded clock, guarded D and Q must come at least",
        f"{SETTLED_NS:g} ns before the strike. A copy or voted lock that ends between the rails, a clock net that",
        "crosses VDD/2 and has not come back by the end of the run, a missing or garbled measurement",
        "and an ngspice error all fail the run.",
        "",
        "## Results",
        "",
        "| corner | widest clock transient ps | struck net | lock stored | clock net | cut-off ps | margin | "
        "failing strikes | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, summary in found.items():
        row = summary["row"]
        margin = "" if summary["margin"] is None else f"{summary['margin']:.0%}"
        lines.append(f"| {corner} | {fmt_width(summary['width_ps'])} | {row['net'] if row else ''} | "
                     f"{row['stored'] if row else ''} | {summary['net'] or ''} | {summary['cutoff_ps']:.0f} | "
                     f"{margin} | {len(summary['failing'])} of {len(rows[corner])} | "
                     f"{'pass' if summary['passed'] else 'FAIL'} |")
    lines += [
        "",
        "The margin is the cut-off over the widest transient, less one. The table below gives every",
        f"strike, with widths in ps and peaks in V. The lock copies are clocked from {listed(lock_clocks)}.",
        "A struck net named after an instance is an inner net of that instance (c of the strobe filter,",
        "an of the buffer). Masked means that the clock net stayed on its side of VDD/2. A plain current",
        "source drives a weakly held net far past the rails, which the peaks show.",
        "",
        "| corner | struck net | lock stored | peak | " + " | ".join(design.clocks)
        + " | lock_clock crossed | copies changed | voted changed | verdict |",
        "|---|---|---|---|" + "---|" * len(design.clocks) + "---|---|---|---|",
    ]
    errors = []
    for corner, group in rows.items():
        for row in group:
            cells = [corner, row["net"], str(row["stored"])]
            if "error" in row:
                errors.append(row)
                cells += ["no result"] * (len(design.clocks) + 4) + ["FAIL"]
            else:
                cells.append(f"{row['peak_v']:.2f}")
                cells += [fmt_width(row["widths"][net]) for net in design.clocks]
                cells += [", ".join(row["crossed"]) or "none", ", ".join(row["flipped"]) or "none",
                          "yes" if row["voted"] else "no", "pass" if row["passed"] else "FAIL"]
            lines.append("| " + " | ".join(cells) + " |")
    if errors:
        lines += ["", "These runs gave no result and fail their corner:", ""]
        lines += [f"- {row['error']}" for row in errors]

    count = sum(len(group) for group in rows.values())
    writes = len({(row["corner"], row["stored"]) for group in rows.values() for row in group})
    cores = note["cores"]
    lines += [
        "",
        "## Run",
        "",
        f"Every figure above comes from one run of `{note['command']}`, which made {writes} write",
        f"run{'s' if writes != 1 else ''} and {count} strike run{'s' if count != 1 else ''} of ngspice on "
        f"{note['workers']} worker{'s' if note['workers'] != 1 else ''}, "
        f"each with one thread, pinned with taskset to core{'s' if len(cores) != 1 else ''} "
        f"{listed(map(str, cores))}. It took {note['wall_s']:.0f} s of wall time and {note['cpu_s']:.0f} s of CPU time.",
    ]
    if "rewritten" in note:
        lines += ["", f"This page was written again by `{note['rewritten']}`, which reads the saved ngspice output",
                  "of that run and checks that every deck is the one that the bench writes now."]
    ran = {row["net"] for group in rows.values() for row in group}
    left = [net for net in design.targets if net not in ran]
    if left:
        lines += ["", f"This run did not strike {listed(left)}, so the results do not cover "
                      f"{'them' if len(left) > 1 else 'it'}."]
    if set(rows) != set(CORNERS):
        lines += ["", f"This run did not cover {listed(sorted(set(CORNERS) - set(rows)))}."]
    if stored != [1, 0]:
        lines += ["", f"This run did not strike the lock storing {1 - stored[0]}."]
    lines += [
        "",
        "The bench does not strike inside the lock copies, their guard gates or the voter, nor inside",
        "the registers. Strikes during a write, and a strike on lock_d while the strobe is high, are not",
        "covered.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def cutoff_pair(text):
    corner, _, value = text.partition("=")
    if corner not in CORNERS or not value:
        raise argparse.ArgumentTypeError(f"expected corner=ps with a corner of {', '.join(CORNERS)}, not {text!r}")
    try:
        return corner, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{value!r} is not a number of ps") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gridtmrgen.benches.blockstrike")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--net", action="append")
    parser.add_argument("--stored", action="append", type=int, choices=(1, 0))
    parser.add_argument("--cutoff", action="append", type=cutoff_pair, default=[])
    parser.add_argument("--wire-ff", type=float, default=WIRE_FF)
    parser.add_argument("--spef", type=Path, help="take the wiring of every routed net from this SPEF file")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--report-only", action="store_true",
                        help="write the report again from the folders of the last run, without ngspice")
    arguments = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(arguments)
    cores = sorted(os.sched_getaffinity(0))
    workers = options.workers or len(cores)
    cutoffs = dict(CUTOFF_PS, **dict(options.cutoff))
    corners = tuple(options.corner or CORNERS)
    noted = options.out / "run.json"

    begin = time.monotonic()
    try:
        if options.report_only and not noted.is_file():
            raise BlockStrikeError(f"no {noted}; run the bench first")
        design, extra, rows, wire = study(options.rtl, options.extracted, options.out, corners, options.net,
                                          tuple(options.stored or (1, 0)), options.wire_ff, workers,
                                          options.report_only, options.spef)
        found = verdicts(rows, cutoffs)
    except StrikeError as error:
        print(f"blockstrike: {error}", file=sys.stderr)
        return 1

    # keep the run's cost with its folders, so that the report can be written again from them
    if options.report_only:
        note = json.loads(noted.read_text())
        command = " ".join(["python -m gridtmrgen.benches.blockstrike"] + [shlex.quote(each) for each in arguments])
        if note["cases"] != sorted(row["case"] for group in rows.values() for row in group):
            print(f"blockstrike: {command} asks for other cases than the run of {note['command']}", file=sys.stderr)
            return 1
        note["rewritten"] = command
    else:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        note = {"command": " ".join(["python -m gridtmrgen.benches.blockstrike"] + [shlex.quote(each) for each in arguments]),
                "workers": workers, "cores": cores, "wall_s": time.monotonic() - begin,
                "cpu_s": usage.ru_utime + usage.ru_stime,
                "cases": sorted(row["case"] for group in rows.values() for row in group),
                "spef": str(options.spef) if options.spef else None}
        noted.write_text(json.dumps(note, indent=1) + "\n")
    report(design, extra, rows, found, wire, note, options.doc)

    for corner, summary in found.items():
        print(f"blockstrike: {corner} widest clock transient {fmt_width(summary['width_ps'])} ps against a cut-off "
              f"of {summary['cutoff_ps']:.0f} ps, {len(summary['failing'])} failing strikes", flush=True)
    print(f"blockstrike: {note['wall_s']:.0f} s wall, {note['cpu_s']:.0f} s CPU, written to {options.doc}")
    return 0 if all(summary["passed"] for summary in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

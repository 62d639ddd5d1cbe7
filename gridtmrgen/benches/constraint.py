# Setup, hold and minimum CK pulse widths of the flip-flops, from pins that rested, against their Liberty
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench
from .. import characterise, library, runner
from ..characterise import HIGH, LOW, SETTLED, ramp
from ..views import liberty as liberty_view

LIBERTY = Path("views") / "liberty"
CELLS = tuple(entry.name for entry in library.CELLS if entry.flop is not None)

# A figure re-simulates within 5 % or 2 ps, as the specification asks of Liberty.
SHARE, FLOOR = 0.05, 2e-12

# The node voltages at which every deck starts are the operating point of the
# state with each copy's stored nets pinned, so a pin that has not moved has
# rested since power-up. EDGE_AT is where the cases put the tested CK edge or
# pulse; a deck moves its cases earlier until its first ramp begins START
# after the start, since the time before it is rest all the same.
EDGE_AT_NS = 12.0
START_NS = 1.0
# The CK pulse that stores the old value again in a setup case lasts twice
# the shortest CK low time and ends that low time before the tested edge.
EARLIER_PULSE = 2.0


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One DUT: its state at rest, its D and CK moves as (time, level), and the value that each copy must hold."""
    name: str
    state: dict
    d: tuple
    ck: tuple
    wanted: int
    side: str
    limit: float
    slews: tuple
    # the cases judged together on the side before the limit: loose only when every one of them stores
    together: str = ""


def tolerance(limit):
    """How far a limit may lie from the simulated one: 5 % of it or 2 ps, whichever is more."""
    return max(FLOOR, SHARE * abs(limit))


def figures(path):
    """Setup, hold and pulse widths of one cell's Liberty at the middle constraint point, and setup at its CK
    slew and the first and the last D slew, in seconds."""
    try:
        found = liberty_view.specify_figures(path)
    except liberty_view.LibertyError as error:
        raise ConstraintError(f"{path}: {error}") from None
    limits = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            if edge not in found[kind]:
                raise ConstraintError(f"{path}: no {kind} of a {edge} D")
            pin, related, value = found[kind][edge]
            if (pin, related) != ("D", "CK"):
                raise ConstraintError(f"{path}: the {kind} is of {pin} against {related}, not of D against CK")
            limits[(kind, edge)] = value * 1e-9
    for which in ("first", "last"):
        for edge in ("rise", "fall"):
            if edge not in found[f"setup_{which}"]:
                raise ConstraintError(f"{path}: no setup of a {edge} D at the {which} D slew")
            limits[(f"setup_{which}", edge)] = found[f"setup_{which}"][edge][2] * 1e-9
    for level in ("high", "low"):
        if level not in found["width"]:
            raise ConstraintError(f"{path}: no min_pulse_width_{level}")
        limits[("width", level)] = found["width"][level][1] * 1e-9
    if limits[("width", "high")] <= 0 or limits[("width", "low")] <= 0:
        raise ConstraintError(f"{path}: a minimum pulse width is not positive")
    point = found["point"].get("constraint_template")
    if point is None:
        raise ConstraintError(f"{path}: no constraint_template")
    return limits, (point[0] * 1e-9, point[1] * 1e-9)


def cases(limits, point, rest, bounds, contour=True):
    """Every case of one flip-flop. rest holds the shortest CK low time and D rest of the corner at the fastest
    constraint slew, in seconds, and bounds the fastest and the slowest constraint slew.

    A TMR cell's setup and hold are a point of its contour (contour true). Its
    setup is tried with D at rest from power-up and a CK pulse that stores the
    old value again and ends the shortest CK low time before the tested edge, so
    D's path is at its slowest and CK's at its fastest: one tolerance longer,
    every copy and voted Q must store. Its hold is tried with CK at rest from
    power-up, where CK's path is at its slowest, and D taking the value only the
    Liberty's setup before the edge, the shortest that STA allows, once through
    the fastest slew and once through the slowest: one tolerance longer, every
    copy and voted Q must store after each, and one tolerance shorter some copy
    must miss after one of the two. In the same two histories, one tolerance
    short of the setup with D moving away at the other edge's Liberty hold,
    some copy must miss after one of the two. Pulses of the Liberty width plus
    one tolerance must store either value in every copy, with CK at rest before
    them and with CK only the shortest time at its other level. A window case
    gives D the stored value only from one tolerance before its setup to one
    tolerance after the other edge's hold, which STA accepts.

    A plain flip-flop's setup and hold are limits of their own (contour false):
    setup in the history above with D held after the edge, hold with CK at
    rest and D moved the D rest before, each one tolerance either side.
    """
    edge_at = EDGE_AT_NS * 1e-9
    fastest, slowest = bounds
    ck_low, d_rest = (characterise.recent(rest["ck_low"], point[0], fastest),
                      characterise.recent(rest["d"], point[1], fastest))
    other = {"rise": "fall", "fall": "rise"}
    pulse_slew = fastest
    found = []
    # (suffix of the case's name, slew through which D takes the value, the Liberty's setup at that D slew)
    takes = (("", fastest, "setup_first"), ("_slow", slowest, "setup_last"))
    for kind, edge in characterise.TESTS:
        before, after, stored = characterise.test_levels((kind, edge))
        limit = limits[(kind, edge)]
        for side, sign in (("after", 1), ("before", -1)):
            offset = limit + sign * tolerance(limit)
            name = f"{kind}_{edge}_{side}"
            if kind == "setup" and (side == "after" or not contour):
                state = {"D": before, "CK": 0, "Q": before}
                ck = ((edge_at - ck_low - EARLIER_PULSE * ck_low, 1), (edge_at - ck_low, 0), (edge_at, 1))
                found.append(Case(name, state, ((edge_at - offset, after),), ck, stored, side, limit, point))
            elif not contour:
                state = {"D": after, "CK": 0, "Q": after}
                d = ((edge_at - d_rest, before), (edge_at + offset, after))
                found.append(Case(name, state, d, ((edge_at, 1),), stored, side, limit, point))
            else:
                # once after each take, the Liberty's setup at its slew before the edge
                for suffix, slew, setup_at in takes:
                    if kind == "setup":
                        # one tolerance short of that setup, D moving away at the other edge's hold
                        state = {"D": before, "CK": 0, "Q": before}
                        first = limits[(setup_at, edge)]
                        d = ((edge_at - first + tolerance(first), after, slew),
                             (edge_at + limits[("hold", other[edge])], before))
                    else:
                        state = {"D": after, "CK": 0, "Q": after}
                        d = ((edge_at - limits[(setup_at, other[edge])], before, slew), (edge_at + offset, after))
                    found.append(Case(name + suffix, state, d, ((edge_at, 1),), stored, side, limit, point, name))
    if not contour:
        return found
    for value in (1, 0):
        # D holds the stored value only from its setup before the edge to the other edge's hold after it
        first, second = ("rise", "fall") if value else ("fall", "rise")
        lead, lag = limits[("setup", first)], limits[("hold", second)]
        start, end = edge_at - lead - tolerance(lead), edge_at + lag + tolerance(lag)
        # where the two limits leave less than two ramps, a pulse of two ramps about their middle still meets both
        shortest = 2 * point[1] / (HIGH - LOW)
        if end - start < shortest:
            start, end = (start + end) / 2 - shortest / 2, (start + end) / 2 + shortest / 2
        d = ((start, value), (end, 1 - value))
        found.append(Case(f"window_{value}", {"D": 1 - value, "CK": 0, "Q": 1 - value}, d, ((edge_at, 1),), value,
                          "after", lead + lag, point))
    for level in ("high", "low"):
        limit = limits[("width", level)]
        width = limit + tolerance(limit)
        other_width = limits[("width", "low" if level == "high" else "high")]
        for data in (1, 0):
            rested = 1 if level == "low" else 0
            pulse = ((edge_at, 1 - rested), (edge_at + width, rested))
            found.append(Case(f"pulse_{level}_{data}_rested", {"D": data, "CK": rested, "Q": 1 - data}, (), pulse,
                              data, "after", limit, (pulse_slew, pulse_slew)))
            if level == "high":
                # CK low only the shortest low time before the pulse, at the pulse's slew
                state = {"D": data, "CK": 1, "Q": 1 - data}
                ck = ((edge_at - rest["ck_low"], 0), *pulse)
                d = ()
            else:
                # CK high only the Liberty's shortest high time before the pulse; D takes the new value meanwhile
                state = {"D": 1 - data, "CK": 0, "Q": 1 - data}
                ck = ((edge_at - other_width, 1), *pulse)
                d = ((edge_at - other_width / 2, data),)
            found.append(Case(f"pulse_{level}_{data}_recent", state, d, ck, data, "after", limit,
                              (pulse_slew, pulse_slew)))
    return found


def stored_nets(entry, u):
    """Each copy's stored nets in DUT u: its Q, slave and master. A plain flip-flop's Q is the DUT's output."""
    dut = f"xdut{u}"
    if not entry.flop.composed:
        return [(f"q{u}", f"{dut}.slv", f"{dut}.mst")]
    return [(f"{dut}.{node}", f"{dut}.xcopy{k}_xff_slv", f"{dut}.xcopy{k}_xff_mst")
            for k, node in enumerate(entry.flop.stored)]


def pinned(entry, state, vdd, u):
    """Stored nets of every copy at the state's levels: its Q and slave, and its master where CK holds it."""
    nodes = {}
    for q, slave, master in stored_nets(entry, u):
        nodes[q] = state["Q"] * vdd
        nodes[slave] = (1 - state["Q"]) * vdd
        nodes[master] = (state["Q"] if state["CK"] else state["D"]) * vdd
    return nodes


def judged_at(chosen):
    """How much earlier the deck puts every case, and in the deck's time where the old value is read (the tested
    edge) and the last move of a pin (its 50 % point)."""
    first = min(move[0] - (move[2] if len(move) > 2 else slew) / (HIGH - LOW) / 2 for case in chosen
                for moves, slew in ((case.d, case.slews[1]), (case.ck, case.slews[0])) for move in moves)
    shift = max(0.0, first - START_NS * 1e-9)
    last = max(move[0] for case in chosen for move in (*case.d, *case.ck))
    return shift, EDGE_AT_NS * 1e-9 - shift, last - shift


def deck(cell, group, chosen, corner, header, netlist, load, settle, step):
    entry = library.cell(cell)
    vdd = corner["vdd"]
    shift, check, last = judged_at(chosen)
    stop = last + settle
    circuit, measures, state = [f"vvdd vdd 0 {vdd:g}"], [], {}
    for u, case in enumerate(chosen):
        ck_slew, d_slew = case.slews
        d, ck = ([(move[0] - shift, *move[1:]) for move in moves] for moves in (case.d, case.ck))
        try:
            sources = (ramp(case.state['D'], d, vdd, d_slew), ramp(case.state['CK'], ck, vdd, ck_slew))
        except characterise.CharacteriseError as error:
            raise ConstraintError(f"{cell} {case.name}: {error}, so the Liberty's limits leave a pin less time "
                                  f"than its ramps") from None
        circuit += [
            f"vd{u} d{u} 0 {sources[0]}",
            f"vck{u} ck{u} 0 {sources[1]}",
            f"xdut{u} d{u} ck{u} q{u} vdd 0 {cell}",
            f"cload{u} q{u} 0 {load:.6e}",
        ]
        state |= pinned(entry, case.state, vdd, u)
        for k, (node, _, _) in enumerate(stored_nets(entry, u)):
            measures += [characterise.find(f"old{u}_{k}", node, check),
                         characterise.find(f"new{u}_{k}", node, stop - 1e-12)]
        measures.append(characterise.find(f"voted{u}", f"q{u}", stop - 1e-12))
    return runner.Deck(f"{cell} {group} at {corner['name']}", tuple(header), (Path(netlist).resolve(),),
                       tuple(circuit), tuple(measures), stop=stop, step=step, state=state)


def names(chosen, copies):
    return [f"{kind}{u}_{k}" for u in range(len(chosen)) for kind in ("old", "new") for k in range(copies)] + \
        [f"voted{u}" for u in range(len(chosen))]


def level(value, vdd, what):
    share = value / vdd
    if SETTLED < share < 1 - SETTLED:
        raise ConstraintError(f"{what} is undecided at {value:.3f} V")
    return int(share >= 0.5)


def judge(cell, chosen, values, vdd, copies):
    """Each case's copies and voted Q, and whether it misses: late where the limit is too short, loose where
    every copy still captures one tolerance before it in this case and in every case judged together with it,
    each of which then counts as a miss."""
    rows = []
    for u, case in enumerate(chosen):
        old = [level(values[f"old{u}_{k}"], vdd, f"{cell} {case.name}: copy {k} at the edge") for k in range(copies)]
        if any(value != case.state["Q"] for value in old):
            raise ConstraintError(f"{cell} {case.name}: the copies hold {old} at the edge, not the old value "
                                  f"{case.state['Q']}")
        new = [level(values[f"new{u}_{k}"], vdd, f"{cell} {case.name}: copy {k}") for k in range(copies)]
        voted = level(values[f"voted{u}"], vdd, f"{cell} {case.name}: voted Q")
        right = [value == case.wanted for value in new]
        miss = "late" if case.side == "after" and (not all(right) or voted != case.wanted) else None
        rows.append({"case": case.name, "limit_ps": case.limit * 1e12, "copies": right, "voted": voted == case.wanted,
                     "miss": miss})
    captured = {}
    for case, row in zip(chosen, rows):
        if case.side == "before":
            key = case.together or case.name
            captured[key] = captured.get(key, True) and all(row["copies"])
    for case, row in zip(chosen, rows):
        if case.side == "before" and captured[case.together or case.name]:
            row["miss"] = "loose"
    return rows


# Each cell runs its constraint cases and its pulse cases as two decks, since
# every DUT of a deck takes the small steps of every other DUT's edges. The
# constraint cases step at most as the characteriser's delay decks do at their
# slew: at the search step of 100 ps the setup of a rising D on hvtmrdff_x1 at
# tt came out between 130 and 132 ps in one deck and 132 and 136 ps in another,
# and at 10 ps between 136 and 138 ps (runs p36e and p36f). The pulses are judged one
# tolerance, about 90 ps, from their limits, where the search step serves.
GROUPS = (("constraints", ("setup", "hold", "window")), ("pulses", ("pulse",)))


def check(cell, group, corner, header, netlist, kit, folder, setup, liberty=LIBERTY):
    """One group of a cell's cases in one deck; its rows."""
    path = Path(liberty) / corner["name"] / f"{cell}.lib"
    limits, point = figures(path)
    try:
        rest = {key: values[corner["name"]] for key, values in setup["rest"].items()}
        timing = setup["timing"][cell]
    except KeyError as error:
        raise ConstraintError(f"the characterisation settings give no {error} for {cell} at {corner['name']}") from None
    kinds = dict(GROUPS)[group]
    contour = library.cell(cell).flop.composed
    bounds = (setup["constraint_slews"][0], setup["constraint_slews"][-1])
    chosen = [case for case in cases(limits, point, rest, bounds, contour)
              if case.name.split("_")[0] in kinds]
    if group == "constraints":
        at = [k for slew in point for k, each in enumerate(setup["slews"]) if abs(each - slew) < 1e-15]
        if len(at) != len(point):
            raise ConstraintError(f"{path}: the constraint point's slews {point} are not delay slews of the settings")
        step = min(timing["step"][k] for k in at)
    else:
        step = timing["search_step"]
    text = deck(cell, group, chosen, corner, header, netlist, setup["loads"][0], timing["settle"][corner["name"]], step)
    copies = len(library.cell(cell).flop.stored)
    try:
        values, _ = runner.simulate(text, Path(folder) / f"{cell}_{group}", kit, names(chosen, copies),
                                    ConstraintError)
    except runner.RunError as error:
        raise ConstraintError(str(error)) from None
    return judge(cell, chosen, values, corner["vdd"], copies)


def summary(found):
    """Misses of every cell: late limits, loose ones, both together, and the window cases that miss."""
    if not found or any(not rows for rows in found.values()):
        raise ConstraintError("a cell was not judged")
    def count(miss, window):
        return sum(row["miss"] == miss and row["case"].startswith("window") == window
                   for rows in found.values() for row in rows)
    late, loose = count("late", False), count("loose", False)
    return {"misses": late + loose, "late": late, "loose": loose, "window_misses": count("late", True)}


def chosen_cells(argv):
    if not argv:
        raise ConstraintError("name the flip-flops to judge")
    unknown = [name for name in argv if name not in CELLS]
    if unknown:
        raise ConstraintError(f"{', '.join(unknown)}: not a flip-flop; the flip-flops are {', '.join(CELLS)}")
    if len(set(argv)) != len(argv):
        raise ConstraintError("a cell is named twice")
    return list(argv)


def main(argv=None):
    begun = time.monotonic()
    name = os.environ.get("SIGNOFF_CORNER", "?")
    lock = threading.Lock()

    def report(text):
        with lock:
            print(f"constraints {name}: {text}", file=sys.stderr, flush=True)

    try:
        name, vdd, folder, header, netlist, kit = bench.setting(ConstraintError)
        cells = chosen_cells(sys.argv[1:] if argv is None else argv)
        try:
            setup = characterise.settings()
        except characterise.CharacteriseError as error:
            raise ConstraintError(str(error)) from None
        corner = {"name": name, "vdd": vdd}
        lines = runner.signoff(header)
        # a plain flip-flop's pulse widths are signoff's to judge
        jobs = [(cell, group) for cell in cells for group, _ in GROUPS
                if library.cell(cell).flop.composed or group == "constraints"]
        with ThreadPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
            rows = list(pool.map(lambda job: check(*job, corner, lines, netlist, kit, folder, setup), jobs))
        found = {cell: [] for cell in cells}
        for (cell, _), each in zip(jobs, rows):
            found[cell] += each
        totals = summary(found)
    except ConstraintError as error:
        report(f"failed: {error}")
        return 1
    for cell, rows in found.items():
        for row in rows:
            copies = "".join("+" if good else "-" for good in row["copies"])
            report(f"{cell} {row['case']} at {row['limit_ps']:.1f} ps: copies {copies}, voted "
                   f"{'right' if row['voted'] else 'wrong'}{', ' + row['miss'] if row['miss'] else ''}")
        print(f"{cell}_misses = {sum(row['miss'] is not None and not row['case'].startswith('window') for row in rows)}")
    for key, value in totals.items():
        print(f"{key} = {value}")
    report(f"done in {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Sampling offsets of the temporal TMR cells
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import library
from . import bench
from ..runner import Deck, signoff, template

# temporal TMR cells, whose copies take offset lines
CELLS = tuple(entry.name for entry in library.CELLS if "stages" in entry.parameters)
COPIES = (0, 1, 2)
EDGES = ("rise", "fall")
REST = 0.10

# Ramps of 100 ps at the input of the x1 HV inverters that drive D and CK.
# Steps of half a ramp gave offsets within 3 ps of 10 ps steps on both cells
# at tt and ss, in less than half the run time.
EDGE_PS = 100.0
MAX_STEP_PS = EDGE_PS / 2

# Keep the first step of 1 ps and the reltol of 1e-4 (ngspice's default is
# 1e-3) with which the bench's figures were taken.
START_STEP_PS = 1.0
OPTIONS = "reltol=1e-4"

# Read final levels 1 ps before the stop time, since the run's last point can
# land one rounding short of it, and a find at the stop time then fails.
FINAL_READ_PS = 1.0

# Let D fall once before the two measured edges, so the off stacks of the
# guard gates and lines start from where a write leaves them and not from the
# operating point. Each edge is given 8 ns, while D took 5.0 ns to reach the
# last copy of the slow cell at ss.
PREPARE_PS = 200.0
SETTLE_PS = 8000.0
RISE_PS = PREPARE_PS + SETTLE_PS
FALL_PS = RISE_PS + SETTLE_PS
DELAY_STOP_PS = FALL_PS + SETTLE_PS

# Write 0, then clock D in with a second pulse and read each copy after it.
# Pulses and gaps last 4 ns, well above the CK guard gates' cut-off of about
# 2.5 ns at ss.
WRITE_PS = 500.0
PULSE_PS = 4000.0
CLOCK_PS = WRITE_PS + 2 * PULSE_PS
CAPTURE_STOP_PS = CLOCK_PS + 2 * PULSE_PS

# Lead of D over the CK edge at the driver inputs, for copy 0. Copy k searches
# the same bracket moved by k times the nominal offset, so 8 steps give 4 ps.
LEAD_BRACKET_PS = (-400.0, 624.0)
CAPTURE_STEPS = 8

# At tt the differences of successive capture instants came out 10 % and 4 %
# below the offsets of D rising on the tight cell, and 5 % and 2 % below them
# on the slow cell. Part of that is the CK guard gates, through which copies 1
# and 2 of the tight cell clock 16 ps and 12 ps later than the copy before.
# 20 % of the offset is twice the largest of these, covers the 4 ps step and
# still refuses a factor of 2 or a swapped sign.
CAPTURE_TOLERANCE = 0.20

TEMPLATE = Path(__file__).resolve().parents[2] / "benches" / "ttmr_offset.sp"


class OffsetError(Exception):
    pass


@dataclass(frozen=True)
class Edges:
    """One cell with D rising and then falling, CK held low."""


@dataclass(frozen=True)
class Trial:
    """One cell whose copy is read after D rises lead_ps ahead of the CK edge."""

    copy: int
    lead_ps: float

    @property
    def name(self):
        return f"copy{self.copy}"


def data_node(copy):
    return f"xdut.xcopy{copy}_ds"


def ramp(points):
    return " ".join(f"{moment:.3f}p {level:g}" for moment, level in points)


def inverter(output, gate):
    return [
        f"xp_{output} {output} {gate} vdd vdd sg13_hv_pmos w=0.76u l=0.45u",
        f"xn_{output} {output} {gate} 0 0 sg13_hv_nmos w=0.76u l=0.45u",
    ]


def edges_circuit(cell, vdd):
    # D is the inverse of the driver input
    points = [(0.0, 0.0), (PREPARE_PS, 0.0), (PREPARE_PS + EDGE_PS, vdd), (RISE_PS, vdd),
              (RISE_PS + EDGE_PS, 0.0), (FALL_PS, 0.0), (FALL_PS + EDGE_PS, vdd)]
    return "\n".join([
        "* D through an x1 HV inverter, CK held low",
        f"vdin din 0 PWL({ramp(points)})",
        *inverter("d", "din"),
        "vck ck 0 0",
        f"xdut d ck q vdd 0 {cell}",
    ])


def edges_measures(vdd):
    half = f"{vdd / 2:g}"
    lines = []
    for edge, start in (("rise", RISE_PS), ("fall", FALL_PS)):
        for copy in COPIES:
            lines += [
                f"meas tran rest_{edge}_{copy} find v({data_node(copy)}) at={start:.3f}p",
                f"meas tran delay_{edge}_{copy} trig v(d) val={half} td={start:.3f}p {edge}=1 "
                f"targ v({data_node(copy)}) val={half} td={start:.3f}p {edge}=1",
            ]
    end = DELAY_STOP_PS - FINAL_READ_PS
    lines += [f"meas tran rest_end_{copy} find v({data_node(copy)}) at={end:.3f}p" for copy in COPIES]
    return lines


def edges_names():
    names = [f"{kind}_{edge}_{copy}" for edge in EDGES for copy in COPIES for kind in ("rest", "delay")]
    return names + [f"rest_end_{copy}" for copy in COPIES]


def trial_circuit(trial, cell, vdd):
    name = trial.name
    start = CLOCK_PS - trial.lead_ps
    if not WRITE_PS + PULSE_PS < start < CLOCK_PS + PULSE_PS:
        raise OffsetError(f"{name}: a lead of {trial.lead_ps:.1f} ps puts the D step outside the second pulse")
    points = [(0.0, vdd), (start, vdd), (start + EDGE_PS, 0.0)]
    return "\n".join([
        f"* {name}: D rises {trial.lead_ps:.3f} ps ahead of the CK edge at the driver inputs",
        f"vdin_{name} din_{name} 0 PWL({ramp(points)})",
        *inverter(f"d_{name}", f"din_{name}"),
        *inverter(f"ck_{name}", "ckin"),
        f"xdut_{name} d_{name} ck_{name} q_{name} vdd 0 {cell}",
    ])


def clock_circuit(vdd):
    # CK is the inverse of ckin
    points = [(0.0, vdd)]
    for start in (WRITE_PS, CLOCK_PS):
        points += [(start, vdd), (start + EDGE_PS, 0.0), (start + PULSE_PS, 0.0), (start + PULSE_PS + EDGE_PS, vdd)]
    return "\n".join(["* two CK pulses, write 0 and capture", f"vckin ckin 0 PWL({ramp(points)})"])


def trial_measures(trial, vdd):
    name = trial.name
    stored = f"v(xdut_{name}.q{trial.copy})"
    return [
        f"meas tran written_{name} find {stored} at={CLOCK_PS:.3f}p",
        f"meas tran stored_{name} find {stored} at={CAPTURE_STOP_PS - FINAL_READ_PS:.3f}p",
        f"meas tran dpin_{name} when v(d_{name})={vdd / 2:g} rise=1",
        f"meas tran ckpin_{name} when v(ck_{name})={vdd / 2:g} rise=2",
    ]


def trial_names(trials):
    return [f"{kind}_{trial.name}" for trial in trials for kind in ("written", "stored", "dpin", "ckpin")]


def deck(label, items, cell, vdd, header, netlist):
    if len(items) == 1 and isinstance(items[0], Edges):
        circuits = [edges_circuit(cell, vdd)]
        measure_lines = edges_measures(vdd)
        stop = DELAY_STOP_PS
    elif all(isinstance(item, Trial) for item in items):
        circuits = [clock_circuit(vdd)] + [trial_circuit(item, cell, vdd) for item in items]
        measure_lines = [line for item in items for line in trial_measures(item, vdd)]
        stop = CAPTURE_STOP_PS
    else:
        raise OffsetError(f"{label}: a run holds either one edges cell or capture trials alone")
    text = TEMPLATE.read_text().format(label=label, cell=cell, vdd=f"{vdd:g}", circuits="\n\n".join(circuits),
                                       measures="\n".join(measure_lines))
    title, circuit_lines, control = template(TEMPLATE, text, ("measures",), OffsetError)
    return Deck(title, tuple(signoff(header)), (netlist,), circuit_lines, control["measures"], stop=stop * 1e-12,
                step=MAX_STEP_PS * 1e-12, start_step=START_STEP_PS * 1e-12, options=OPTIONS)


def parse(text, wanted):
    def explain(line):
        stuck = re.search(r"\bdelay_(rise|fall)_(\d)\b", line)
        if stuck:
            edge, copy = stuck.groups()
            return f"copy {copy}: ds never crosses VDD/2 after D {edge}s (ngspice: {line.strip()})"
        return None

    return bench.parse(text, wanted, OffsetError, explain)


def check_rest(values, vdd):
    """Every ds must sit at its rail before each measured edge and at the end."""
    levels = {"rise": (0.0, "D rises"), "fall": (vdd, "D falls"), "end": (0.0, "the run ends")}
    for moment, (rail, when) in levels.items():
        for copy in COPIES:
            level = values[f"rest_{moment}_{copy}"]
            if abs(level - rail) > REST * vdd:
                raise OffsetError(f"copy {copy}: ds is at {level:.3f} V when {when}, not settled at {rail:g} V")


def delays(simulate, vdd, report):
    """Delay from D to each copy's ds at VDD/2, in ps, by edge and copy."""
    begun = time.monotonic()
    values = parse(simulate("edges", [Edges()]), edges_names())
    check_rest(values, vdd)
    found = {edge: {copy: values[f"delay_{edge}_{copy}"] * 1e12 for copy in COPIES} for edge in EDGES}
    for edge in EDGES:
        words = ", ".join(f"ds{copy} {found[edge][copy]:.1f} ps" for copy in COPIES)
        report(f"D {edge}: {words}")
    report(f"edges run in {time.monotonic() - begun:.1f} s")
    return found


def offsets(found):
    """Successive offsets ds1 - ds0 and ds2 - ds1 of each edge."""
    return {edge: [found[edge][copy] - found[edge][copy - 1] for copy in COPIES[1:]] for edge in EDGES}


def farthest(values, nominal):
    """The value farthest from nominal, the first of equals."""
    return max(values, key=lambda value: abs(value - nominal))


def figures(found, nominal):
    spaced = offsets(found)
    every = [offset for edge in EDGES for offset in spaced[edge]]
    result = {
        "offset_ps": farthest(every, nominal),
        "offset_rise_ps": farthest(spaced["rise"], nominal),
        "offset_fall_ps": farthest(spaced["fall"], nominal),
        "offset_min_ps": min(every),
        "offset_max_ps": max(every),
    }
    for copy in COPIES:
        result[f"delay{copy}_ps"] = max(found[edge][copy] for edge in EDGES)
    return result


def measure(simulate, vdd, nominal, report):
    return figures(delays(simulate, vdd, report), nominal)


def capture_run(simulate, label, trials, vdd):
    """Captured flag and pin lead (CK pin edge less D pin edge, ps) of each trial, by copy."""
    values = parse(simulate(label, trials), trial_names(trials))
    outcome = {}
    for trial in trials:
        name = trial.name
        written = values[f"written_{name}"]
        if written > REST * vdd:
            raise OffsetError(f"{label}: q{trial.copy} is at {written:.3f} V before the capture edge, "
                              f"so the write of 0 did not reach it")
        stored = values[f"stored_{name}"]
        if REST * vdd < stored < (1 - REST) * vdd:
            raise OffsetError(f"{label}: q{trial.copy} is at {stored:.3f} V after the capture pulse, "
                              f"neither 0 nor 1")
        lead = (values[f"ckpin_{name}"] - values[f"dpin_{name}"]) * 1e12
        outcome[trial.copy] = (stored > vdd / 2, lead)
    return outcome


def capture(simulate, vdd, nominal, report, steps=CAPTURE_STEPS, bracket=LEAD_BRACKET_PS):
    """Latest rising D ahead of the CK pin edge that each copy still captures, in ps.

    Step k of every copy runs in one deck, with one cell a copy."""
    bounds = {copy: [end + copy * nominal for end in bracket] for copy in COPIES}
    pins = {copy: {} for copy in COPIES}

    def run(label, leads):
        trials = [Trial(copy, lead) for copy, lead in leads.items()]
        outcome = capture_run(simulate, label, trials, vdd)
        for copy, (_, pin) in outcome.items():
            pins[copy][leads[copy]] = pin
        return {copy: captured for copy, (captured, _) in outcome.items()}

    # simulate both ends first, side by side
    begun = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        early = pool.submit(run, "early", {copy: upper for copy, (_, upper) in bounds.items()})
        late = pool.submit(run, "late", {copy: lower for copy, (lower, _) in bounds.items()})
        early, late = early.result(), late.result()
    for copy, (lower, upper) in bounds.items():
        if not early[copy]:
            raise OffsetError(f"copy {copy} misses D rising {upper:.0f} ps ahead of CK, so its capture instant "
                              f"lies above the bracket")
        if late[copy]:
            raise OffsetError(f"copy {copy} captures D rising {lower:.0f} ps ahead of CK, so its capture instant "
                              f"lies below the bracket")
    report(f"capture ends: every copy captures the early end and misses the late end "
           f"({time.monotonic() - begun:.1f} s)")

    # bisect every copy in lockstep
    for step in range(1, steps + 1):
        leads = {copy: (lower + upper) / 2 for copy, (lower, upper) in bounds.items()}
        begun = time.monotonic()
        captured = run(f"step{step}", leads)
        for copy, lead in leads.items():
            bounds[copy][1 if captured[copy] else 0] = lead
        words = ", ".join(f"copy {copy} {leads[copy]:.1f} ps {'captured' if captured[copy] else 'missed'}"
                          for copy in COPIES)
        report(f"capture step {step} of {steps}: {words} ({time.monotonic() - begun:.1f} s)")
    return {copy: pins[copy][upper] for copy, (_, upper) in bounds.items()}


def compare(instants, spaced, tolerance=CAPTURE_TOLERANCE):
    """Differences of successive capture instants against the offsets of D rising."""
    differences = []
    for copy in COPIES[1:]:
        difference = instants[copy] - instants[copy - 1]
        offset = spaced[copy - 1]
        if offset <= 0 or abs(difference - offset) > tolerance * offset:
            raise OffsetError(f"copy {copy}: captures {difference:.1f} ps ahead of copy {copy - 1}, against an "
                              f"offset of {offset:.1f} ps, not within {tolerance:.0%}")
        differences.append(difference)
    return differences


def runner(folder, header, netlist, cell, vdd, kit):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    return bench.Runner(folder, kit, lambda label, items: deck(label, items, cell, vdd, header, netlist), OffsetError)


def defined_cell(netlist):
    """The one temporal TMR cell that the netlist defines."""
    text = netlist.read_text()
    found = [cell for cell in CELLS if re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)]
    if len(found) != 1:
        raise OffsetError(f"{netlist} defines {' and '.join(found) or 'neither'} of {', '.join(CELLS)}, "
                          f"not exactly one")
    return found[0]


def setting():
    """Corner, supply, folder, files and cell that signoff hands to the bench."""
    corner, vdd, folder, header, netlist, kit = bench.setting(OffsetError)
    return corner, vdd, folder, header, netlist, kit, defined_cell(netlist)


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise OffsetError(message)


def positive_ps(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of picoseconds") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number of picoseconds")
    return value


def nominal_ps(argv):
    parser = Arguments(prog="python -m gridtmrgen.benches.offset", add_help=False, allow_abbrev=False)
    parser.add_argument("--nominal-ps", type=positive_ps, required=True)
    return parser.parse_args(argv).nominal_ps


def main(argv=None):
    begun = time.monotonic()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    def report(text):
        print(f"offset {corner}: {text}", file=sys.stderr, flush=True)

    try:
        nominal = nominal_ps(sys.argv[1:] if argv is None else argv)
        corner, vdd, folder, header, netlist, kit, cell = setting()
        report(f"{cell}, nominal offset {nominal:g} ps")
        result = measure(runner(folder, header, netlist, cell, vdd, kit), vdd, nominal, report)
    except OffsetError as error:
        report(f"failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    report(f"done in {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

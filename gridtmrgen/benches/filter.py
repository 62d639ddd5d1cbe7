# Cut-off of the guard-gate filter hvggf_x1
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import bench
from ..runner import Deck, signoff, template

CELL = "hvggf_x1"
POLARITIES = ("rise", "fall")
BRACKET_PS = (200.0, 5000.0)
STEPS = 9
SHORT = 0.9
LONG = 1.1

# Ramps of 150 ps from rail to rail stand for an x1 HV inverter driving A, whose
# edges into this cell measure 100 ps falling and 290 ps rising (10 % to 90 %, tt).
EDGE_PS = 150.0
TAIL_PS = 5000.0

# Steps of a fifth of a ramp gave the cut-offs of steps of a tenth at tt and ss,
# with line and switching delays within 2.3 ps of 3 ps steps, in a third to a
# half less time. Steps of a third moved the falling cut-off at ss by one
# bisection step.
MAX_STEP_PS = EDGE_PS / 5

# Start every cell at the pulse level and return A to rest one tail before the
# pulse. The operating point of the line's off stacks depends on the path that
# ngspice takes to it (at tt the inner nodes of the off PFET stack came out near
# VDD in one deck and near 0.1 V in another), while a rest edge leaves them where
# a write does. After milliseconds at rest they drift to their DC values, which
# made the cut-offs 37 to 84 ps longer at tt and ss.
RETURN_PS = 200.0
START_PS = RETURN_PS + EDGE_PS + TAIL_PS

# Keep the first step of 1 ps and the reltol of 1e-4 (ngspice's default is
# 1e-3) with which the bench's figures were taken.
START_STEP_PS = 1.0
OPTIONS = "reltol=1e-4"

# Read final levels 1 ps before the stop time, since the run's last point can
# land one rounding short of it, and a find at the stop time then fails.
FINAL_READ_PS = 1.0

# The cut-off came out 1 % to 6 % below line plus switching delay at tt and ss,
# since A may return before Y has crossed VDD/2. 20 % is three times that and
# still refuses a factor of 2.
TOLERANCE = 0.20

TEMPLATE = Path(__file__).resolve().parents[2] / "benches" / "ggf_filter.sp"


class FilterError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    kind: str
    polarity: str
    width_ps: float
    timing: bool = False

    @property
    def name(self):
        return f"{self.kind}_{self.polarity}"


def levels(polarity, vdd):
    """Rest and pulse level of A. A rising pulse starts from A = 0."""
    return (0.0, vdd) if polarity == "rise" else (vdd, 0.0)


def stop_ps(pulses):
    return START_PS + max(pulse.width_ps for pulse in pulses) + TAIL_PS


def circuit(pulse, vdd):
    if pulse.width_ps < EDGE_PS:
        raise FilterError(f"{pulse.name}: a pulse of {pulse.width_ps:.1f} ps is shorter than its own edges")
    rest, active = levels(pulse.polarity, vdd)
    start, width = START_PS, pulse.width_ps
    points = [(0.0, active), (RETURN_PS, active), (RETURN_PS + EDGE_PS, rest), (start, rest),
              (start + EDGE_PS, active), (start + width, active), (start + width + EDGE_PS, rest)]
    wave = " ".join(f"{moment:.3f}p {level:g}" for moment, level in points)
    name = pulse.name
    return "\n".join([
        f"* {name}: {pulse.width_ps:.3f} ps at VDD/2 from A = {rest:g}, Y loaded by an x1 HV inverter",
        f"vsupply_{name} vdd_{name} 0 {vdd:g}",
        f"va_{name} a_{name} 0 PWL({wave})",
        f"xdut_{name} a_{name} y_{name} vdd_{name} 0 {CELL}",
        f"xload_{name}_p yb_{name} y_{name} vload vload sg13_hv_pmos w=0.76u l=0.45u",
        f"xload_{name}_n yb_{name} y_{name} 0 0 sg13_hv_nmos w=0.76u l=0.45u",
    ])


def measures(pulse, vdd, stop):
    name = pulse.name
    half = vdd / 2
    extreme = "max" if pulse.polarity == "rise" else "min"
    edge = pulse.polarity
    start = f"{START_PS:.3f}p"
    lines = [
        f"meas tran ready_{name} find v(y_{name}) at={start}",
        f"meas tran peak_{name} {extreme} v(y_{name}) from={start}",
        f"meas tran rest_{name} find v(y_{name}) at={stop - FINAL_READ_PS:.3f}p",
    ]
    if pulse.timing:
        lines += [
            f"meas tran line_{name} trig v(a_{name}) val={half:g} td={start} {edge}=1 "
            f"targ v(xdut_{name}.ad) val={half:g} td={start} {edge}=1",
            f"meas tran switch_{name} trig v(xdut_{name}.ad) val={half:g} td={start} {edge}=1 "
            f"targ v(y_{name}) val={half:g} td={start} {edge}=1",
        ]
    return lines


def names(pulses):
    wanted = []
    for pulse in pulses:
        wanted += [f"ready_{pulse.name}", f"peak_{pulse.name}", f"rest_{pulse.name}"]
        if pulse.timing:
            wanted += [f"line_{pulse.name}", f"switch_{pulse.name}"]
    return wanted


def leakage_pulses(pulses):
    """Cells with A = 0 and A = 1 at the operating point, where each stands at its pulse level."""
    chosen = {}
    for pulse in pulses:
        chosen.setdefault(pulse.polarity, pulse)
    if set(chosen) != set(POLARITIES):
        raise FilterError("leakage needs a cell of each polarity")
    return chosen["fall"], chosen["rise"]


def deck(label, pulses, vdd, header, netlist, leakage=False):
    """Transient of the pulses, or with leakage the operating point of the same cells alone."""
    stop = stop_ps(pulses)
    supply, measure_lines = [], []
    if leakage:
        at_zero, at_one = leakage_pulses(pulses)
        supply = [
            f"let supply_a0 = -i(vsupply_{at_zero.name})",
            f"let supply_a1 = -i(vsupply_{at_one.name})",
            "print supply_a0 supply_a1",
        ]
    else:
        measure_lines = [line for pulse in pulses for line in measures(pulse, vdd, stop)]
    text = TEMPLATE.read_text().format(
        label=label, vdd=f"{vdd:g}",
        circuits="\n\n".join(circuit(pulse, vdd) for pulse in pulses),
        leakage="\n".join(supply), measures="\n".join(measure_lines),
    )
    title, circuit_lines, control = template(TEMPLATE, text, ("leakage", "measures"), FilterError)
    if leakage:
        return Deck(title, tuple(signoff(header)), (netlist,), circuit_lines, op=True, op_control=control["leakage"],
                    options=OPTIONS)
    return Deck(title, tuple(signoff(header)), (netlist,), circuit_lines, control["measures"], stop=stop * 1e-12,
                step=MAX_STEP_PS * 1e-12, start_step=START_STEP_PS * 1e-12, options=OPTIONS)


def parse(text, wanted):
    return bench.parse(text, wanted, FilterError)


def passed(values, pulse, vdd):
    peak = values[f"peak_{pulse.name}"]
    return peak > vdd / 2 if pulse.polarity == "rise" else peak < vdd / 2


def excursion_pct(values, pulse, vdd):
    rest, _ = levels(pulse.polarity, vdd)
    return abs(values[f"peak_{pulse.name}"] - rest) / vdd * 100


def check_rest(values, pulses, vdd):
    for pulse in pulses:
        rest, _ = levels(pulse.polarity, vdd)
        ready = values[f"ready_{pulse.name}"]
        if abs(ready - rest) > 0.1 * vdd:
            raise FilterError(f"{pulse.name}: Y is at {ready:.3f} V when the pulse starts, not at rest ({rest:g} V)")
        final = values[f"rest_{pulse.name}"]
        if abs(final - rest) > 0.1 * vdd:
            raise FilterError(f"{pulse.name}: Y is at {final:.3f} V {TAIL_PS:.0f} ps after the pulse, "
                              f"not back at rest ({rest:g} V)")


def run(simulate, label, pulses, vdd):
    values = parse(simulate(label, pulses, False), names(pulses))
    check_rest(values, pulses, vdd)
    return values


def leakage(simulate, pulses, vdd):
    """Supply power with A at 0 and at 1, in pW, from the operating point of the cells in pulses.

    The operating point is a deck of its own, so that a failed source stepping
    in the output is its own and not the transient's. ngspice then falls back
    to a pseudo-transient, whose currents are not the DC leakage.
    """
    text = simulate("leakage", pulses, True)
    if re.search(r"source stepping failed", text, re.IGNORECASE):
        raise FilterError("no operating point for leakage: source stepping failed")
    values = parse(text, ["supply_a0", "supply_a1"])
    return {state: values[f"supply_{state}"] * vdd * 1e12 for state in ("a0", "a1")}


def check_ends(narrow, wide):
    """Passed flags of both ends of the bracket, by polarity."""
    low, high = BRACKET_PS
    for polarity in POLARITIES:
        if not wide[polarity]:
            raise FilterError(f"{polarity}: the widest pulse of the bracket, {high:.0f} ps, leaves Y on its side of "
                              f"VDD/2, so the cut-off lies above the bracket")
        if narrow[polarity]:
            raise FilterError(f"{polarity}: the narrowest pulse of the bracket, {low:.0f} ps, takes Y across "
                              f"VDD/2, so the cut-off lies below the bracket")


def bisect(trial, report, steps=STEPS, bracket=BRACKET_PS):
    """Narrowest passing width of each polarity, with step k of every polarity in one trial."""
    bounds = {polarity: list(bracket) for polarity in POLARITIES}
    for step in range(1, steps + 1):
        widths = {polarity: (low + high) / 2 for polarity, (low, high) in bounds.items()}
        begun = time.monotonic()
        outcome = trial(step, widths)
        for polarity, width in widths.items():
            if outcome[polarity]:
                bounds[polarity][1] = width
            else:
                bounds[polarity][0] = width
        words = ", ".join(f"{polarity} {widths[polarity]:.1f} ps {'passes' if outcome[polarity] else 'is removed'}"
                          for polarity in POLARITIES)
        report(f"step {step} of {steps}: {words} ({time.monotonic() - begun:.1f} s)")
    return {polarity: high for polarity, (_, high) in bounds.items()}


def check_delays(cutoffs, line, switch, tolerance=TOLERANCE):
    for polarity in POLARITIES:
        expected = line[polarity] + switch[polarity]
        if expected <= 0 or abs(cutoffs[polarity] / expected - 1) > tolerance:
            raise FilterError(f"{polarity}: cut-off {cutoffs[polarity]:.1f} ps against line plus switching delay "
                              f"{expected:.1f} ps, not within {tolerance:.0%}")


def measure(simulate, vdd, report):
    # simulate both ends first, with edge delays, then leakage
    low, high = BRACKET_PS
    narrow = [Pulse("narrow", polarity, low) for polarity in POLARITIES]
    wide = [Pulse("wide", polarity, high, timing=True) for polarity in POLARITIES]
    begun = time.monotonic()
    values = run(simulate, "ends", wide + narrow, vdd)
    check_ends({pulse.polarity: passed(values, pulse, vdd) for pulse in narrow},
               {pulse.polarity: passed(values, pulse, vdd) for pulse in wide})
    report(f"ends: {low:.0f} ps removed and {high:.0f} ps passed in both polarities "
           f"({time.monotonic() - begun:.1f} s)")
    line = {pulse.polarity: values[f"line_{pulse.name}"] * 1e12 for pulse in wide}
    switch = {pulse.polarity: values[f"switch_{pulse.name}"] * 1e12 for pulse in wide}
    begun = time.monotonic()
    supply = leakage(simulate, wide + narrow, vdd)
    report(f"leakage: {supply['a0']:.3g} pW with A = 0, {supply['a1']:.3g} pW with A = 1 "
           f"({time.monotonic() - begun:.1f} s)")

    # bisect both polarities in lockstep
    def trial(step, widths):
        pulses = [Pulse("step", polarity, width) for polarity, width in widths.items()]
        found = run(simulate, f"step{step}", pulses, vdd)
        return {pulse.polarity: passed(found, pulse, vdd) for pulse in pulses}

    # The cut-off is the narrowest pulse of either polarity that reaches Y,
    # since a strike can leave a pulse of either sign on CK or D.
    cutoffs = bisect(trial, report)
    check_delays(cutoffs, line, switch)
    cutoff = min(cutoffs.values())
    line_delay = min(line.values())

    # try 0.9 and 1.1 times the cut-off, and 1.1 times the line delay
    begun = time.monotonic()
    checks = {
        "short": [Pulse("short", polarity, SHORT * cutoff) for polarity in POLARITIES],
        "long": [Pulse("long", polarity, LONG * cutoff) for polarity in POLARITIES],
        "line": [Pulse("line", polarity, LONG * line_delay) for polarity in POLARITIES],
    }
    values = run(simulate, "checks", [pulse for group in checks.values() for pulse in group], vdd)
    report(f"checks: {SHORT} and {LONG} times {cutoff:.1f} ps, {LONG} times {line_delay:.1f} ps "
           f"({time.monotonic() - begun:.1f} s)")
    excursion = {pulse.polarity: excursion_pct(values, pulse, vdd) for pulse in checks["short"]}

    return {
        "cutoff_ps": cutoff,
        "cutoff_rise_ps": cutoffs["rise"],
        "cutoff_fall_ps": cutoffs["fall"],
        "line_delay_ps": line_delay,
        "line_rise_ps": line["rise"],
        "line_fall_ps": line["fall"],
        "switch_ps": max(switch.values()),
        "switch_rise_ps": switch["rise"],
        "switch_fall_ps": switch["fall"],
        "short_excursion_pct": max(excursion.values()),
        "short_excursion_rise_pct": excursion["rise"],
        "short_excursion_fall_pct": excursion["fall"],
        "long_passed": int(all(passed(values, pulse, vdd) for pulse in checks["long"])),
        "line_case_passed": int(all(passed(values, pulse, vdd) for pulse in checks["line"])),
        "leakage_a0_pw": supply["a0"],
        "leakage_a1_pw": supply["a1"],
    }


def runner(folder, header, netlist, vdd, kit):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    return bench.Runner(folder, kit, lambda label, pulses, leakage: deck(label, pulses, vdd, header, netlist, leakage),
                        FilterError)


def setting():
    """Corner, supply, folder and files that signoff hands to the bench."""
    corner, vdd, folder, header, netlist, kit = bench.setting(FilterError)
    if not re.search(rf"^\s*\.subckt\s+{CELL}\s", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise FilterError(f"{netlist} does not define {CELL}")
    return corner, vdd, folder, header, netlist, kit


def main():
    begun = time.monotonic()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    def report(text):
        print(f"ggf {corner}: {text}", file=sys.stderr, flush=True)

    try:
        corner, vdd, folder, header, netlist, kit = setting()
        figures = measure(runner(folder, header, netlist, vdd, kit), vdd, report)
    except FilterError as error:
        report(f"failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    report(f"done in {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

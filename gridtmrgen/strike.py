# Width of the transient that one strike leaves on a driven net
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

TAU_RISE_PS = 5.0
TAU_FALL_PS = 150.0
DRIVES = (1, 2, 4)
NETS = {"ck": "CK", "d": "D"}
CORNERS = {"tt": ("tt", 3.3, 25), "ss": ("ss", 3.0, 125)}
STEP_TOLERANCE = 0.10
PEAK_TOLERANCE = 0.25

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StrikeError(Exception):
    pass


@dataclass
class Case:
    net: str
    drive: int
    level: str

    @property
    def name(self):
        return f"{self.net}_x{self.drive}_{self.level}"


CASES = [Case(net, drive, level) for net in NETS for drive in DRIVES for level in ("high", "low")]


def peak_current_ma(charge_fc):
    return charge_fc / (TAU_FALL_PS - TAU_RISE_PS)


def driven_net(net, case, current):
    """An inverter holding the net at the case's level, three flip-flop pins on it, and a current pulling it away."""
    drive_in = "0" if case.level == "high" else "vdd"
    lines = [
        f"x{net}_p {net} {drive_in} vdd vdd sg13_hv_pmos w=0.76u l=0.45u m={case.drive}",
        f"x{net}_n {net} {drive_in} 0 0 sg13_hv_nmos w=0.76u l=0.45u m={case.drive}",
    ]
    for copy in range(3):
        ports = {"D": "0", "CK": "0", "Q": f"{net}_q{copy}"}
        ports[NETS[case.net]] = net
        lines.append(f"x{net}_load{copy} {ports['D']} {ports['CK']} {ports['Q']} vdd 0 hvdff_x1")
    source, sink = (net, "0") if case.level == "high" else ("vdd", net)
    lines.append(f"i{net} {source} {sink} {current}")
    return lines


def circuit(case, charge_fc, strike_ns):
    peak = peak_current_ma(charge_fc)
    strike = f"EXP(0 {peak:.6g}m {strike_ns}n {TAU_RISE_PS}p {strike_ns}n {TAU_FALL_PS}p)"
    lines = [f"* {case.name}: net held {case.level} by an x{case.drive} inverter, struck once"]
    lines += driven_net(f"n_{case.name}", case, strike)
    lines.append("* twin with the strike's peak current held steady, for the peak voltage")
    lines += driven_net(f"h_{case.name}", case, f"{peak:.6g}m")
    return "\n".join(lines)


def measures(case, strike_ns):
    name = case.name
    node = f"v(n_{name})"
    if case.level == "high":
        away, back, extreme = "fall", "rise", "min"
    else:
        away, back, extreme = "rise", "fall", "max"
    return "\n".join([
        f"meas tran peak_{name} {extreme} {node} from={strike_ns}n",
        f"meas tran away_{name} when {node}=$&half {away}=1",
        f"meas tran back_{name} when {node}=$&half {back}=1",
        f"meas tran held_{name} find v(h_{name}) at={strike_ns / 2}n",
    ])


def deck(corner, netlist, charge_fc=1000.0, strike_ns=1.0, stop_ns=4.0):
    process, vdd, temp = CORNERS[corner]
    template = (Path(__file__).resolve().parent.parent / "benches" / "strike_width.sp").read_text()
    measure_lines = [f"let half = {vdd / 2}"] + [measures(case, strike_ns) for case in CASES]
    return template.format(
        process=process, netlist=netlist, vdd=vdd, temp=temp, charge_fc=charge_fc,
        strike_ns=strike_ns, stop_ns=stop_ns, max_step_ps=TAU_RISE_PS,
        circuits="\n\n".join(circuit(case, charge_fc, strike_ns) for case in CASES),
        measures="\n".join(measure_lines),
    )


def parse(text, names):
    """Read 'name = value' lines of ngspice's measurements; every name must be there."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
        elif re.match(r"\s*\w+\s*=", line) and "failed" not in line:
            raise StrikeError(f"cannot read the measurement line {line.strip()!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise StrikeError(f"ngspice gave no value for {', '.join(missing)}")
    return values


def results(values, vdd):
    rows = []
    for case in CASES:
        name = case.name
        peak = values[f"peak_{name}"]
        crossed = peak < vdd / 2 if case.level == "high" else peak > vdd / 2
        if not crossed:
            raise StrikeError(f"{name}: the node stays on its side of VDD/2 (peak {peak:.3f} V)")
        width_ps = (values[f"back_{name}"] - values[f"away_{name}"]) * 1e12
        if width_ps <= 0:
            raise StrikeError(f"{name}: the node returns before it leaves ({width_ps:.1f} ps)")
        rows.append({
            "case": name, "net": case.net, "drive": case.drive, "level": case.level,
            "width_ps": width_ps, "peak_v": peak, "held_v": values[f"held_{name}"],
        })
    return rows


def widest(rows, net=None):
    chosen = [row for row in rows if net is None or row["net"] == net]
    if not chosen:
        raise StrikeError(f"no result for net {net}")
    return max(chosen, key=lambda row: row["width_ps"])


def charge_steps(rows, doubled, tolerance=STEP_TOLERANCE):
    """Doubling the charge must widen each transient by the fall time constant times ln 2.

    Once the strike outruns the driver, the net stays away until the strike's
    exponential tail falls below the driver's current, so twice the charge holds
    it away for ln 2 fall time constants longer.
    """
    hand = TAU_FALL_PS * math.log(2)
    by_case = {row["case"]: row for row in doubled}
    steps = {}
    for row in rows:
        if row["case"] not in by_case:
            raise StrikeError(f"{row['case']}: no result at twice the charge")
        step = by_case[row["case"]]["width_ps"] - row["width_ps"]
        if abs(step - hand) > tolerance * hand:
            raise StrikeError(f"{row['case']}: twice the charge widens it by {step:.0f} ps, "
                              f"not {hand:.0f} ps within {tolerance:.0%}")
        steps[row["case"]] = step
    return steps


def lock_circuit(drive, charge_fc, strike_ns):
    name = f"x{drive}"
    lines = [f"* strobe driven by an {name} inverter"]
    lines.append(f"xp_{name} ck_{name} in vdd vdd sg13_hv_pmos w=0.76u l=0.45u m={drive}")
    lines.append(f"xn_{name} ck_{name} in 0 0 sg13_hv_nmos w=0.76u l=0.45u m={drive}")
    for copy in range(3):
        lines.append(f"xlock{copy}_{name} d ck_{name} q{copy}_{name} vdd 0 hvdff_x1")
    peak = peak_current_ma(charge_fc)
    lines.append(f"istrike_{name} vdd ck_{name} EXP(0 {peak:.6g}m {strike_ns}n {TAU_RISE_PS}p {strike_ns}n {TAU_FALL_PS}p)")
    return "\n".join(lines)


def lock_deck(corner, netlist, charge_fc=1000.0, strike_ns=5.0, stop_ns=8.0):
    process, vdd, temp = CORNERS[corner]
    template = (Path(__file__).resolve().parent.parent / "benches" / "lock_strike.sp").read_text()
    measure_lines = []
    for drive in DRIVES:
        for copy in range(3):
            node = f"v(q{copy}_x{drive})"
            measure_lines.append(f"meas tran before{copy}_x{drive} find {node} at={strike_ns - 0.5}n")
            measure_lines.append(f"meas tran after{copy}_x{drive} find {node} at={stop_ns}n")
    return template.format(
        process=process, netlist=netlist, vdd=vdd, temp=temp, strike_ns=strike_ns, stop_ns=stop_ns,
        max_step_ps=TAU_RISE_PS,
        circuits="\n\n".join(lock_circuit(drive, charge_fc, strike_ns) for drive in DRIVES),
        measures="\n".join(measure_lines),
    )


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


def simulate(folder, deck_text, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StrikeError(f"ngspice failed, see {folder / 'ngspice.out'}")
    return parse(done.stdout, names)


def lock_run(corner, netlist, folder, charge_fc=1000.0):
    names = [f"{when}{copy}_x{drive}" for drive in DRIVES for copy in range(3) for when in ("before", "after")]
    values = simulate(folder, lock_deck(corner, Path(netlist).resolve(), charge_fc), names)
    return lock_results(values, CORNERS[corner][1])


def check_peaks(rows, vdd, tolerance=PEAK_TOLERANCE):
    """The peak must come close to the level at which the strike's peak current, held steady, puts the net.

    The strike's peak lasts only tens of picoseconds, so the net falls short of
    that level (by 10 to 17 % in the first runs) and never passes it. The
    excursion is measured from the level the driver holds, and 25 % still
    catches a factor of 2 or a swapped sense.
    """
    for row in rows:
        start = vdd if row["level"] == "high" else 0.0
        held = row["held_v"] - start
        reached = row["peak_v"] - start
        if held == 0 or reached / held > 1 + 1e-3 or reached / held < 1 - tolerance:
            raise StrikeError(f"{row['case']}: peak {row['peak_v']:.2f} V against {row['held_v']:.2f} V with the "
                              f"peak current held, outside {tolerance:.0%}")


def run(corner, netlist, folder, charge_fc=1000.0):
    names = [f"{kind}_{case.name}" for case in CASES for kind in ("peak", "away", "back", "held")]
    values = simulate(folder, deck(corner, Path(netlist).resolve(), charge_fc), names)
    return results(values, CORNERS[corner][1])


def report(all_rows, steps, locks, path):
    lines = [
        "<!-- Generated by gridtmrgen (gridtmrgen/strike.py) with make strike. Do not edit. -->",
        "# Strike width study",
        "",
        "One 1000 fC strike (5 ps rise, 150 ps fall time constant) hits a net that an HV",
        "inverter of 1, 2 or 4 fingers of 0.76 um holds high or low. The net is loaded by the CK",
        "or D pins of three extracted hvdff_x1 (`signoff extract`). The width is the time the",
        "net spends past VDD/2 and the peak is its farthest voltage. A twin circuit holds the",
        "strike's peak current (6.9 mA) steady; the peak must reach at least",
        f"{1 - PEAK_TOLERANCE:.0%} of that circuit's excursion and never pass it. The step is the extra width",
        "that 2000 fC gives at tt, which must lie within",
        f"{STEP_TOLERANCE:.0%} of 150 ps times ln 2 ({TAU_FALL_PS * math.log(2):.0f} ps).",
        "A plain current source drives a net far past the rails, which the peaks show.",
        "",
        "| corner | net | driver | held | width ps | peak V | peak current held, V | step ps |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, rows in all_rows.items():
        for row in rows:
            step = f"{steps[row['case']]:.0f}" if corner == "tt" else ""
            lines.append(f"| {corner} | {row['net']} | x{row['drive']} | {row['level']} | {row['width_ps']:.0f} | "
                         f"{row['peak_v']:.2f} | {row['held_v']:.2f} | {step} |")
    for corner, rows in all_rows.items():
        for net in NETS:
            row = widest(rows, net)
            lines.append("")
            lines.append(f"Widest on {net} at {corner}: {row['width_ps']:.0f} ps ({row['case']}).")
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = Path(argv[0] if argv else "build/extracted/hvdff_x1.spice")
    if not netlist.exists():
        print(f"strike: no netlist {netlist}; run signoff extract signoff/hvlib.toml hvdff_x1", file=sys.stderr)
        return 1
    out = Path("build/strike")

    # every simulation in a folder and an ngspice process of its own, one worker a core
    jobs = {
        ("width", corner): (run, corner, netlist, out / corner, 1000.0) for corner in CORNERS
    }
    jobs[("width", "tt_2000fC")] = (run, "tt", netlist, out / "tt_2000fC", 2000.0)
    jobs.update({("lock", corner): (lock_run, corner, netlist, out / f"lock_{corner}", 1000.0) for corner in CORNERS})
    jobs[("lock", "tt_10fC")] = (lock_run, "tt", netlist, out / "lock_tt_10fC", 10.0)
    done = {}
    try:
        with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
            futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
            for key, future in futures.items():
                done[key] = future.result()
                print(f"strike: {key[0]} {key[1]} done", flush=True)

        all_rows = {corner: done[("width", corner)] for corner in CORNERS}
        steps = charge_steps(all_rows["tt"], done[("width", "tt_2000fC")])
        for corner, rows in all_rows.items():
            check_peaks(rows, CORNERS[corner][1])
        small = done[("lock", "tt_10fC")]
        if any(small.values()):
            raise StrikeError(f"10 fC flipped lock copies {small}; its peak current is below every driver's")
        locks = {corner: done[("lock", corner)] for corner in CORNERS}
        report(all_rows, steps, locks, Path("doc/studies/strike_width.md"))
    except StrikeError as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

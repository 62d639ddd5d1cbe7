# ngspice runner of every deck
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = r"failed!\s*$|timestep too small|aborted"

# Every deck solves its operating point with KLU and without gmin stepping.
# Gmin stepping failed on the guard gates' stacks of off devices before source
# stepping succeeded, and KLU halved the time of a deck of eight TMR cells
# against Sparse 1.3 at equal node voltages.
OPTIONS = "klu gminsteps=0"

# A run that stops early is run again with the next rung. The last rung steps
# at most FINE_STEP over the window of the deck's fastest event, or around the
# time where the trapezoidal run stopped.
LADDER = ("gear", "trap", "fine")
FINE_STEP = 1e-12
FINE_BEFORE = 100e-12
FINE_AFTER = 400e-12
GRID = "runner_grid"

# share of the stop time by which a run may fall short of it, since ngspice prints 7 digits
END_TOLERANCE = 1e-5
END = "runner_end"


class RunError(Exception):
    pass


# deck headers

def models(process, temp, vdd, kit):
    """Lines that load the kit's HV device models at a corner."""
    library = Path(kit) / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    return [f".lib {library} mos_{process}", f".temp {temp:g}", f".param vdd={vdd:g}"]


def signoff(header):
    """Lines that load the models, temperature and parameters that signoff wrote for a bench."""
    return [f".include {Path(header).resolve()}"]


def hold_step(length, points=50):
    """Largest step of a hold, in which no input moves."""
    return length / points


@dataclass(frozen=True)
class Deck:
    """One ngspice run: an operating point, a transient, or both, then the deck's own control lines.

    state starts the transient from stored node voltages, and power_up from
    every node at 0 V (uic); step is the largest step, set by the fastest edge
    where inputs move or by the length of a hold.
    """

    title: str
    corner: tuple
    includes: tuple
    circuit: tuple
    control: tuple = ()
    op: bool = False
    op_control: tuple = ()
    stop: float = 0.0
    step: float = 0.0
    start_step: float = 0.0
    state: dict = field(default_factory=dict, hash=False)
    power_up: bool = False
    nodesets: dict = field(default_factory=dict, hash=False)
    options: str = ""
    event: tuple = None
    save: str = None

    def __post_init__(self):
        for name in ("corner", "circuit", "control", "op_control"):
            lines = getattr(self, name)
            if not isinstance(lines, (list, tuple)) or not all(isinstance(line, str) for line in lines):
                raise RunError(f"{self.title}: {name} must be a sequence of deck lines, not {type(lines).__name__}")
        if not self.op and self.stop <= 0:
            raise RunError(f"{self.title}: a deck needs an operating point or a transient")
        if self.stop > 0 and not 0 < self.step <= self.stop:
            raise RunError(f"{self.title}: the transient needs a largest step between 0 and its stop time")
        # Stored voltages are given as .ic without uic, so ngspice pins every
        # listed node while it solves the operating point, which then takes a
        # few iterations. With uic the transient stopped at its first time point
        # (hvdff_x1 at tt, "trouble with node mfb"), since the devices' own
        # nodes start at 0 V.
        if (self.state or self.power_up) and self.op:
            raise RunError(f"{self.title}: a stored state or a power-up starts the transient, so it takes no "
                           f"operating point")
        if self.state and self.power_up:
            raise RunError(f"{self.title}: a power-up starts from 0 V, not from a stored state")
        if self.event is not None and not 0 <= self.event[0] < self.event[1] <= self.stop:
            raise RunError(f"{self.title}: the fastest event {self.event} lies outside the transient")

    def text(self, rung="gear", stopped=None):
        """Deck text for one rung of the ladder; stopped is where the previous rung's run ended."""
        lines = [f"* {self.title}", *self.corner]
        lines += [f".include {Path(path).resolve()}" for path in self.includes]
        lines += list(self.circuit)
        if self.state:
            lines += [f".ic v({node})={volts:.9g}" for node, volts in self.state.items()]
        if self.nodesets:
            lines.append(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in self.nodesets.items()))
        if rung == "fine":
            lines += fine_grid(self.fine_window(stopped))
        method = "gear" if rung == "gear" else "trap"
        lines.append(f".option {OPTIONS} method={method} {self.options}".rstrip())
        lines.append(".control")
        if self.op:
            lines += ["op", *self.op_control]
        if self.stop > 0:
            start = self.start_step or self.step / 10
            lines.append(f"tran {start:.4e} {self.stop:.9e} 0 {self.step:.4e}{' uic' if self.power_up else ''}")
            lines += [f"let {END} = time[length(time) - 1]", f"print {END}"]
        lines += list(self.control)
        if self.save:
            lines.append(f"wrnodev {self.save}")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def fine_window(self, stopped):
        if self.event is not None:
            return self.event
        return max(0.0, stopped - FINE_BEFORE), min(self.stop, stopped + FINE_AFTER)


def fine_grid(window):
    """A source on a node of its own whose corners, FINE_STEP apart, cap the step inside the window.

    ngspice never steps over a source's corner, so corners bound the step
    where tran's single largest step can't be made smaller for part of a run.
    After each corner ngspice takes one first-order step of a tenth of the
    gap, so the window is stepped at 0.04 to 0.5 ps, mostly with the
    trapezoidal rule.
    """
    begin, end = window
    count = max(1, round((end - begin) / FINE_STEP))
    points = [f"{begin + k * (end - begin) / count:.6e} {(k % 2) * 1e-3:g}" for k in range(count + 1)]
    return ["* fine steps around the fastest event", f"v{GRID} {GRID} 0 pwl({' '.join(points)})"]


@dataclass
class Result:
    text: str
    integration: str
    folder: Path
    cpu: float
    attempts: list


def ngspice(folder, text, kit, error=RunError):
    """One single-threaded ngspice run in folder; returns its output and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(kit)
    try:
        spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    except OSError as failure:
        raise error(f"no kit's .spiceinit under {kit}: {failure.strerror}") from None
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    output = folder / "ngspice.out"
    with output.open("w") as sink:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=sink, stderr=subprocess.STDOUT)
        except OSError as failure:
            raise error(f"cannot start ngspice: {failure}") from failure
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = output.read_text(errors="replace")
    if process.returncode != 0:
        raise error(f"ngspice failed with code {process.returncode}, see {output}")
    return text, usage.ru_utime + usage.ru_stime


def ended(text):
    """Where the transient ended, or None where ngspice printed no end."""
    found = re.findall(rf"^\s*{END}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        return None
    try:
        return float(found[0])
    except ValueError:
        return None


def run(deck, folder, kit, error=RunError, ladder=LADDER):
    """Run a deck, climbing the ladder while the transient stops early; returns the first finished run.

    Each rung runs in a folder of its own. An operating point that fails is
    not retried, since no integration method changes it.
    """
    folder = Path(folder)
    attempts = []
    stopped = None
    cpu = 0.0
    for rung in ladder:
        place = folder if rung == ladder[0] else folder / rung
        text, seconds = ngspice(place, deck.text(rung, stopped), kit, error)
        cpu += seconds

        # ngspice only warns when it drops an initial value, which would start the deck in another state
        dropped = re.search(r"^.*on non-existent node.*$", text, re.IGNORECASE | re.MULTILINE)
        if dropped:
            raise error(f"{deck.title}: ngspice dropped a value on a node the circuit lacks "
                        f"({dropped.group().strip()}), see {place / 'ngspice.out'}")
        if deck.stop <= 0:
            return Result(text, rung, place, cpu, [rung])
        end = ended(text)
        if end is None:
            # a transient that stopped at its first point leaves no time to print
            if not re.search(FAILURE, text, re.IGNORECASE | re.MULTILINE):
                raise error(f"{deck.title}: ngspice printed no {END}, see {place / 'ngspice.out'}")
            stopped = 0.0
            attempts.append(f"{rung}: no time point ({first_failure(text)})")
            continue
        if end >= deck.stop * (1 - END_TOLERANCE):
            if attempts:
                print(f"runner: {deck.title} finished with {rung} after {'; '.join(attempts)}", file=sys.stderr,
                      flush=True)
            return Result(text, rung, place, cpu, attempts + [rung])
        stopped = end
        attempts.append(f"{rung}: stopped at {end * 1e9:.4g} ns of {deck.stop * 1e9:.4g} ns")
    raise error(f"{deck.title}: the transient ended before its stop time in every run ({'; '.join(attempts)}), "
                f"see {folder}")


def first_failure(text):
    for line in text.splitlines():
        if re.search(FAILURE, line, re.IGNORECASE):
            return line.strip()
    return ""


def template(path, text, labels, error=RunError):
    """Title, circuit lines and control groups of a filled deck template.

    The control groups follow the circuit, each under its label line; their
    labels are left out, since the runner writes them into its .control block.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* "):
        raise error(f"{path} does not begin with a title line")
    circuit, found, current = [], {}, None
    for line in lines[1:]:
        label = line[2:].strip() if line.startswith("* ") else None
        if label in labels:
            current = found.setdefault(label, [])
        elif current is None:
            circuit.append(line)
        elif line.strip():
            current.append(line)
    missing = [label for label in labels if label not in found]
    if missing:
        raise error(f"{path} has no group {', '.join(missing)}")
    while circuit and not circuit[-1].strip():
        circuit.pop()
    return lines[0][2:], tuple(circuit), {label: tuple(group) for label, group in found.items()}


def parse(text, wanted, error=RunError, explain=None):
    """Values of ngspice's 'name = number' lines. An error, a failed measure or a missing name stops the caller.

    explain, if given, turns an error line into a message of the caller's own,
    or returns None for the plain one.
    """
    values = {}
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or re.search(FAILURE, line, re.IGNORECASE):
            raise error((explain and explain(line)) or f"ngspice reported: {line.strip()}")
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(\s|$)", line)
        if match:
            name = match.group(1).lower()
            if name == END:
                continue
            if name in values:
                raise error(f"ngspice gave {name} twice")
            values[name] = float(match.group(2))
        elif re.match(r"\s*\w+\s*=", line):
            raise error(f"cannot read the ngspice line {line.strip()!r}")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise error(f"ngspice gave no value for {', '.join(missing)}")
    return values


def simulate(deck, folder, kit, wanted, error=RunError, explain=None):
    """Run a deck and read the wanted values of the run that finished."""
    result = run(deck, folder, kit, error)
    return parse(result.text, wanted, error, explain), result


def read_nodes(path, error=RunError):
    """Node voltages that ngspice's wrnodev wrote, by node name, without the fine rung's grid."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise error(f"cannot read the node voltages {path}: {failure.strerror}") from None
    found = {}
    for line in lines:
        if line.startswith("*") or not line.strip():
            continue
        match = re.fullmatch(rf"\.ic v\(([^)]+)\)\s*=\s*({NUMBER})", line.strip())
        if not match:
            raise error(f"{path}: cannot read {line!r}")
        if match[1] != GRID:
            found[match[1]] = float(match[2])
    if not found:
        raise error(f"{path} holds no node voltage")
    return found


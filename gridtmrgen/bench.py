# Shared parts of the project's benches
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = r"failed!\s*$|timestep too small|aborted"
NEEDED = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")


def setting(error):
    """Corner, supply, folder, model header, netlist and kit that signoff hands to a bench."""
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set; run the bench through signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    files = {"model header": header, "netlist": netlist, "kit's .spiceinit": spiceinit}
    for what, path in files.items():
        if not path.is_file():
            raise error(f"no {what} at {path}")
    return os.environ["SIGNOFF_CORNER"], vdd, Path(os.environ["SIGNOFF_DIR"]), header, netlist, kit


def ngspice(folder, deck, kit, error):
    """Run one deck in a folder of its own on one thread; returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(kit)
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as failure:
        raise error(f"cannot start ngspice: {failure}") from failure
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise error(f"ngspice failed with code {done.returncode}, see {folder / 'ngspice.out'}")
    return done.stdout + done.stderr


def parse(text, wanted, error, explain=None):
    """Values of ngspice's 'name = number' lines. An error, a failed measure or a missing name stops the bench.

    explain, if given, turns an error line into a message of the bench's own,
    or returns None for the plain one.
    """
    values = {}
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or re.search(FAILURE, line, re.IGNORECASE):
            raise error((explain and explain(line)) or f"ngspice reported: {line.strip()}")
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(\s|$)", line)
        if match:
            name = match.group(1).lower()
            if name in values:
                raise error(f"ngspice gave {name} twice")
            values[name] = float(match.group(2))
        elif re.match(r"\s*\w+\s*=", line):
            raise error(f"cannot read the ngspice line {line.strip()!r}")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise error(f"ngspice gave no value for {', '.join(missing)}")
    return values


class Runner:
    """A bench's deck writer, run in a folder of its own per label on one thread."""

    def __init__(self, folder, kit, write, error):
        self.folder = Path(folder)
        self.kit = Path(kit)
        self.write = write
        self.error = error

    def __call__(self, label, *arguments):
        return ngspice(self.folder / label, self.write(label, *arguments), self.kit, self.error)

# Shared parts of the project's benches
import os
from pathlib import Path

from .. import runner
from ..runner import KIT, NUMBER, parse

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


class Runner:
    """A bench's deck writer, each deck run through the runner in a folder of its own per label.

    write(label, *arguments) returns a runner.Deck; a call returns what the
    finished run printed.
    """

    def __init__(self, folder, kit, write, error):
        self.folder = Path(folder)
        self.kit = Path(kit)
        self.write = write
        self.error = error

    def __call__(self, label, *arguments):
        return runner.run(self.write(label, *arguments), self.folder / label, self.kit, self.error).text

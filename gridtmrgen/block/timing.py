# Timing of the routed block at every corner
import os
import re
import subprocess
import sys
from pathlib import Path

RESULTS = Path("build/block/orfs/results/hv33/cfgreg8/base")
SCRIPT = Path("block/sta.tcl")
CORNERS = ("tt", "ss")
LIMITS = ("max slew", "max capacitance")


class TimingError(Exception):
    pass


def figures(text, label="the STA report"):
    """Worst setup and hold slack and the least slack of each electrical limit, in ns and fF."""
    found = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise TimingError(f"{label} gives {len(lines)} worst {name} slacks, not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise TimingError(f"{label}: worst {name} slack {lines[0]!r} is no number") from None
    for limit in LIMITS:
        section = re.search(rf"^{limit}\n.*?^-+\n(.*?)(?:\n\s*\n|\n(?=\S+ \S+\n)|\Z)", text, re.M | re.S)
        if not section:
            raise TimingError(f"{label} has no {limit} section")
        rows = [line.split() for line in section[1].splitlines() if line.strip()]
        if not rows or any(len(row) != 5 or row[4] not in ("(MET)", "(VIOLATED)") for row in rows):
            raise TimingError(f"{label}: cannot read the {limit} rows {section[1].strip()[:80]!r}")
        try:
            found[limit] = min(float(row[3]) for row in rows)
        except ValueError:
            raise TimingError(f"{label}: a {limit} slack is no number") from None
    return found


def failures(found):
    return [f"{name} slack {value:g}" for name, value in found.items() if value < 0]


def run(corner, results=RESULTS, script=SCRIPT):
    environment = dict(os.environ, CORNER=corner, LIBERTY_DIR=f"build/liberty/{corner}", RESULTS=str(results))
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (Path(results) / name).is_file():
            raise TimingError(f"no {Path(results) / name}; run make block first")
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise TimingError("sta is not installed") from None
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise TimingError(f"sta failed at {corner}: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def main(argv=None):
    corners = (sys.argv[1:] if argv is None else argv) or CORNERS
    failed = False
    for corner in corners:
        try:
            found = figures(run(corner), f"STA at {corner}")
        except TimingError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        words = ", ".join(f"{name} slack {value:g}" for name, value in found.items())
        print(f"timing: {corner}: {words}", flush=True)
        if failures(found):
            print(f"timing: {corner} fails: {', '.join(failures(found))}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# Shared fixtures of the unit tests
import os
import re
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "hv33.toml"
PARAMS = ROOT / "rules" / "cells.toml"
CASES = Path(__file__).resolve().parent / "cases"


def _locate(lines, key):
    """Index of the line that sets key (section.name, or a top-level name)."""
    section, name = key.split(".") if "." in key else (None, key)
    current = None
    for number, line in enumerate(lines):
        header = re.match(r"\[(\w+)\]", line)
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"{name}\s*=", line):
            return number, name
    raise KeyError(key)


def set_value(text, key, value):
    """Replace the value of a bounded key, or a plain key, in rule-file text."""
    lines = text.splitlines()
    number, name = _locate(lines, key)
    if "{ value =" in lines[number]:
        lines[number] = re.sub(r"value = [^,]+,", f"value = {value},", lines[number])
    else:
        lines[number] = f"{name} = {value}"
    return "\n".join(lines) + "\n"


def drop_key(text, key):
    lines = text.splitlines()
    number, _ = _locate(lines, key)
    del lines[number]
    return "\n".join(lines) + "\n"


@pytest.fixture
def rule_text():
    return RULES.read_text()


@pytest.fixture
def signoff_cell():
    """Name and ports of the subcircuit that the netlist of signoff_environment defines."""
    return "hvggf_x1 A Y VDD VSS"


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch, signoff_cell):
    """The variables and files that signoff hands to a bench command, at tt."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(f".subckt {signoff_cell}\n.ends\n")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_DIR": str(tmp_path / "run"),
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                        "PDK_ROOT": str(tmp_path / "pdk")}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


@pytest.fixture
def stub_ngspice(tmp_path, monkeypatch):
    """Install a stand-in for ngspice, a Python script with {python} for its interpreter, first on PATH,
    and a kit folder with a .spiceinit; returns the kit folder."""
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        program = folder / "ngspice"
        program.write_text(script.format(python=sys.executable))
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
        kit = tmp_path / "pdk" / "ihp-sg13g2"
        (kit / "libs.tech" / "ngspice").mkdir(parents=True, exist_ok=True)
        (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("* kit\n")
        return kit

    return install

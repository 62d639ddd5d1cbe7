# Tests of cfgreg8 over the cells' Verilog models
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

MODELS = sorted((ROOT / "views" / "verilog").glob("*.v"))


def simulate(netlist, folder):
    """Run the block's testbench over the cells' models, and return its exit code and output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    program = folder / "cfgreg8_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "block" / "cfgreg8_tb.v"),
                            str(netlist), *map(str, MODELS)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    print(run.stdout, flush=True)
    return run.returncode, run.stdout


def test_writes_and_locked_writes():
    assert MODELS, "no Verilog models in views/verilog"
    code, output = simulate(ROOT / "block" / "cfgreg8.v", ROOT / "build")
    assert code == 0
    assert "14 passed, 0 failed" in output


@pytest.mark.parametrize("old, new", [
    # the hold path's OR tied low becomes an AND, so a locked write of 00 clears bit 0
    (".C(high[0]), .Y(next[0])", ".C(low[0]), .Y(next[0])"),
    # bit 5 takes d even while locked
    (".B(held[5]), .C(high[5])", ".B(loaded[5]), .C(high[5])"),
    # bit 2 holds bit 3's value
    (".A(stored[2]), .B(lock[0])", ".A(stored[3]), .B(lock[0])"),
])
def test_broken_hold_path_fails(tmp_path, old, new):
    text = (ROOT / "block" / "cfgreg8.v").read_text()
    assert old in text
    netlist = tmp_path / "cfgreg8.v"
    netlist.write_text(text.replace(old, new, 1))
    code, output = simulate(netlist, tmp_path)
    assert code != 0
    assert "FAIL locked write" in output

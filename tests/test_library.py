# Tests of the cell table against the stages, the README and the specification
import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from gridtmrgen import characterise, library, rules
from gridtmrgen.benches import leakage
from gridtmrgen.block import platform
from gridtmrgen.layout import build, cells, circuits
from gridtmrgen.views import verilog

ROOT = Path(__file__).resolve().parent.parent


def readme_cells(text):
    """Cell and pins of each row of the README's cell table."""
    section = re.search(r"^## Cells\n(.*?)^## ", text, re.S | re.M)
    assert section, "the README has no Cells section"
    rows = [line for line in section[1].splitlines() if line.startswith("| hv")]
    assert rows, "the README's Cells section has no cell table"
    found = {}
    for line in rows:
        fields = [field.strip() for field in line.strip("|").split("|")]
        assert len(fields) == 5, f"cannot read the README row {line!r}"
        for name in fields[0].split(", "):
            found[name] = fields[1].split(", ")
    return found


def limits_cells(path):
    """The specification's cells, through the includes of a signoff configuration."""
    data = tomllib.loads(path.read_text())
    found = list(data.get("library", {}).get("cells", []))
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        found += limits_cells(ROOT / name)
    return found


# the table against the README and signoff

def test_readme_cell_table_agrees():
    found = readme_cells((ROOT / "README.md").read_text())
    assert sorted(found) == sorted(library.NAMES)
    for entry in library.CELLS:
        assert found[entry.name] == (entry.signals or entry.ports), entry.name


def test_readme_without_cell_table_refused():
    with pytest.raises(AssertionError, match="no Cells section"):
        readme_cells("# gridtmrgen\n\n## Views\n")
    with pytest.raises(AssertionError, match="no cell table"):
        readme_cells("## Cells\n\nEvery cell is drawn.\n\n## Views\n")
    with pytest.raises(AssertionError, match="cannot read"):
        readme_cells("## Cells\n\n| hvdff_x1 | D, CK, Q |\n\n## Views\n")


def test_signoff_cells_agree():
    config = ROOT / "signoff" / "hvlib.toml"
    assert sorted(limits_cells(config)) == sorted(library.NAMES)
    data = tomllib.loads(config.read_text())
    named = []
    for bench in data.get("bench", []):
        cell = bench.get("cell", [])
        named += [cell] if isinstance(cell, str) else cell
        named += re.findall(r"\bhv\w+_x\d\b", bench["command"])
    for fault in data.get("fault", []):
        named += re.findall(r"CELLS=(\S+)", fault.get("build", ""))
    assert named and set(named) <= set(library.NAMES)


# refusal of a cell missing from the table

def test_generator_refuses_unknown_cell(capsys):
    assert build.main(["nokit_x1"]) == 1
    assert "no cell nokit_x1 in the cell table" in capsys.readouterr().err


def test_stages_refuse_unknown_cell():
    with pytest.raises(library.CellError, match="no cell nokit_x1"):
        library.cell("nokit_x1")
    with pytest.raises(characterise.CharacteriseError, match="no cell nokit_x1"):
        characterise.model("nokit_x1")
    with pytest.raises(leakage.LeakageError, match="nokit_x1 is not one of"):
        leakage.cells(["nokit_x1"])


# the table's entries reach every stage

def test_every_entry_has_its_circuit_and_layout():
    for entry in library.CELLS:
        assert entry.circuit in circuits.CIRCUITS, entry.name
        assert entry.layout is None or entry.layout in cells.CLASSES, entry.name


def test_circuit_ports_are_the_table_pins():
    loaded = rules.load(ROOT / "rules" / "hv33.toml")
    params = rules.load_params(ROOT / "rules" / "cells.toml")
    for entry in library.CELLS:
        netlist = circuits.netlist(entry, loaded, params)
        assert netlist.ports == entry.ports, entry.name
        assert netlist.directions == {pin: use[0].upper() for pin, use in entry.pins if use in ("input", "output")}


def test_every_cell_parameter_is_read():
    params = rules.load_params(ROOT / "rules" / "cells.toml")
    named = {parameter for entry in library.CELLS for parameter in entry.parameters.values()}
    # the copy spacing is read by the TMR assembly for every assembled cell
    assert set(params) - {"version"} == named | {"tmr.copy_spacing"}


def test_block_flow_marks():
    assert platform.TAP == "hvtap"
    assert platform.FILLS == ("hvfill_4", "hvfill_2", "hvfill_1")
    assert platform.TIE_HIGH == ("hvtiehi", "Y") and platform.TIE_LOW == ("hvtielo", "Y")
    assert platform.BUFFER == ("hvbuf_x2", "A", "Y")
    assert not set(platform.ROW_CELLS) & {"hvtmrdff_x1", "hvggf_x1", "hvmaj3_x1", "hvdff_x1"}
    assert {"hvbuf_x2", "hvinv_x1", "hvinv_x4"}.isdisjoint(platform.DONT_USE)


def test_functions_in_verilog():
    assert verilog.expression("(A&B)|(B&C)|(C&A)") == "(A & B) | (B & C) | (C & A)"
    assert verilog.expression("!A") == "!A"
    assert verilog.expression("1") == "1'b1" and verilog.expression("0") == "1'b0"


def test_function_levels():
    majority = library.cell("hvmaj3_x1").function
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert library.evaluate(majority, {"A": a, "B": b, "C": c}) == int(a + b + c >= 2)
    assert library.evaluate("!A", {"A": 1}) == 0


# contradictions in a table

def changed(name, **fields):
    return [dataclasses.replace(entry, **fields) if entry.name == name else entry for entry in library.CELLS]


@pytest.mark.parametrize("table, message", [
    (list(library.CELLS) + [library.cell("hvinv_x1")], "hvinv_x1 is in the table twice"),
    (changed("hvinv_x1", pins=(("A", "clock"), ("Y", "output"), ("VDD", "power"), ("VSS", "ground"))),
     "pin A has the use 'clock'"),
    (changed("hvinv_x1", pins=(("A", "input"), ("Y", "output"), ("VDD", "power"), ("VSS", "power"))),
     "one power and one ground pin"),
    (changed("hvinv_x1", pins=(("A", "input"), ("A", "output"), ("VDD", "power"), ("VSS", "ground"))),
     "a pin is named twice"),
    (changed("hvmaj3_x1", pins=(("A", "input"), ("B", "input"), ("C", "output"), ("Y", "output"),
                                ("VDD", "power"), ("VSS", "ground"))), "has 2 outputs"),
    (changed("hvtmrdff_x1", layout="Dff"), "either a layout class or the subcells"),
    (changed("hvinv_x1", layout=None), "either a layout class or the subcells"),
    (changed("hvinv_x1", nets={"i": "A", "vdd": "VDD", "vss": "VSS"}), "layout nets reach"),
    (changed("hvtmrdff_x1", subcells={"guard": "hvggf_x1", "flop": "hvdff_x1"}), "roles guard, flop, voter"),
    (changed("hvtmrdff_x1", subcells={"guard": "hvggf_x1", "flop": "nokit_x1", "voter": "hvmaj3_x1"}),
     "its flop nokit_x1 is not in the table"),
    (changed("hvggf_x1", buses={"B": 3.36}), "the bus B joins no pin"),
    (changed("hvdff_x1", function="D"), "both a flip-flop and a logic cell"),
    (changed("hvtap", function="1"), "has a function and no output"),
    (changed("hvinv_x1", flop=library.Flop()), "a flip-flop needs the pins D, CK and Q"),
    (changed("hvbuf_x2", row="clock_buffer"), "row 'clock_buffer' is not one of"),
    (changed("hvtiehi", function="0"), "a cell marked tie_high needs the function 1, not 0"),
    (changed("hvinv_x4", function="A"), "a cell marked inverter needs the function !A, not A"),
    (changed("hvbuf_x2", function="!A"), "a cell marked buffer needs the function A, not !A"),
    (changed("hvfill_1", pins=(("A", "input"), *library.RAILS), nets={"a": "A", **library.RAIL_NETS}),
     "a cell marked fill has no signal pins"),
    (changed("hvtmrdff_x1", flow_dont_use=False), "must be kept from the block flow"),
    (changed("hvggf_x1", flow_dont_use=False), "must be kept from the block flow"),
    (changed("hvfill_4", row="tap"), "2 cells are marked tap"),
    (changed("hvtielo", row=None), "0 cells are marked tie_low"),
])
def test_contradictions_found(table, message):
    problems = library.check(table)
    assert any(message in problem for problem in problems), problems


def test_library_table_has_no_contradiction():
    assert library.check(library.CELLS) == []

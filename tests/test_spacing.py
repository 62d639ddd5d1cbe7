# Tests of the TMR copy spacing bench
import tomllib

import klayout.db as kdb
import pytest

from conftest import CASES, RULES
from gridtmrgen.benches import spacing
from gridtmrgen.layout import ties

CASE_LIST = tomllib.loads((CASES / "spacing.toml").read_text())["case"]
MEASURED = [case for case in CASE_LIST if "error" not in case]
REFUSED = [case for case in CASE_LIST if "error" in case]
RULE = tomllib.loads(RULES.read_text())["tmr"]["copy_spacing"]["value"]


def case_layout(case):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = {entry["name"]: layout.create_cell(entry["name"]) for entry in case["cell"]}

    # boxes and placements, each layer made only when a box needs it
    groups = {"ndiff": (ties.ACTIV,), "pdiff": (ties.ACTIV, ties.PSD), "psd": (ties.PSD,)}
    for entry in case["cell"]:
        cell = cells[entry["name"]]
        for kind, layers in groups.items():
            for box in entry.get(kind, []):
                for layer in layers:
                    cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        for place in entry.get("place", []):
            trans = kdb.DTrans(place.get("rotation", 0) // 90, place.get("mirror", False), *place["at"])
            cell.insert(kdb.DCellInstArray(cells[place["cell"]].cell_index(), trans))
    return layout


def placed_copy(case, index):
    top = next(entry for entry in case["cell"] if entry["name"] == "case")
    place = top["place"][index]
    return spacing.Copy(place["cell"], *place["at"])


def write_case(case, folder):
    path = folder / "build" / "gds" / "case.gds"
    path.parent.mkdir(parents=True)
    case_layout(case).write(str(path))
    return path


def case_named(name):
    return next(case for case in CASE_LIST if case["name"] == name)


@pytest.mark.parametrize("case", MEASURED, ids=[case["name"] for case in MEASURED])
def test_measured_cases(case):
    result = spacing.measure(case_layout(case), "case")
    assert result.distance_um == pytest.approx(case["distance"], abs=1e-9)
    if "pair" in case:
        assert set(result.copies) == {placed_copy(case, index) for index in case["pair"]}
    if "kind" in case:
        assert result.kind == case["kind"]


@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_refused_cases(case):
    with pytest.raises(spacing.SpacingError, match=case["error"]):
        spacing.measure(case_layout(case), "case")


def test_just_inside_rule_is_below_it():
    result = spacing.measure(case_layout(case_named("just_inside_rule")), "case")
    assert result.distance_um == 4.995
    assert result.distance_um < RULE


def test_default_placement_reads_exactly():
    result = spacing.measure(case_layout(case_named("rule_plus_step")), "case")
    assert result.distance_um == 5.005
    assert result.distance_um >= RULE


def test_missing_top_cell():
    with pytest.raises(spacing.SpacingError, match="no cell other"):
        spacing.measure(case_layout(MEASURED[0]), "other")


# one array instance of three counts as three copies
def test_array_of_copies():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    copy = layout.create_cell("case_copy")
    copy.shapes(layout.layer(*ties.ACTIV)).insert(kdb.DBox(0.0, 0.0, 2.0, 0.76))
    for layer in (ties.ACTIV, ties.PSD):
        copy.shapes(layout.layer(*layer)).insert(kdb.DBox(0.5, 3.0, 1.5, 3.76))
    top.insert(kdb.DCellInstArray(copy.cell_index(), kdb.DTrans(), kdb.DVector(7.5, 0), kdb.DVector(0, 10), 3, 1))
    assert spacing.measure(layout, "case").distance_um == 5.5


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_case(case_named("rule_plus_step"), tmp_path)
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["case"]) == 0
    printed = capsys.readouterr()
    assert printed.out == "case_um = 5.005\n"
    assert "N+" in printed.err


def test_main_on_gds_with_two_copies(tmp_path, monkeypatch, capsys):
    write_case(case_named("two_copies"), tmp_path)
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["case"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "2 copy instances" in printed.err


def test_main_on_gds_without_psd(tmp_path, monkeypatch, capsys):
    write_case(case_named("no_psd"), tmp_path)
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["case"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no pSD (layer 14/0)" in printed.err


def test_main_on_missing_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["case"]) == 1
    assert "no layout build/gds/case.gds" in capsys.readouterr().err


# a good cell after a missing one still fails the run
def test_main_fails_when_any_cell_fails(tmp_path, monkeypatch, capsys):
    write_case(case_named("rule_plus_step"), tmp_path)
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["absent", "case"]) == 1
    printed = capsys.readouterr()
    assert printed.out == "case_um = 5.005\n"
    assert "no layout build/gds/absent.gds" in printed.err


def test_main_on_unreadable_gds(tmp_path, monkeypatch, capsys):
    path = tmp_path / "build" / "gds" / "case.gds"
    path.parent.mkdir(parents=True)
    path.write_text("not a layout\n")
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["case"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_without_cells(capsys):
    assert spacing.main([]) == 2
    assert "usage" in capsys.readouterr().err


# device count of the extracted netlist against the gates of the layout
def test_netlist_devices():
    assert spacing.netlist_devices(CASES / "spacing_netlist.spice", "case") == 2
    assert spacing.netlist_devices(CASES / "spacing_netlist.spice", "other") == 1


def test_netlist_without_the_cell(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no complete subcircuit absent"):
        spacing.netlist_devices(CASES / "spacing_netlist.spice", "absent")
    cut = tmp_path / "cut.spice"
    cut.write_text((CASES / "spacing_netlist.spice").read_text().rsplit(".ends", 1)[0])
    with pytest.raises(spacing.SpacingError, match="no complete subcircuit case"):
        spacing.netlist_devices(cut, "case")
    with pytest.raises(spacing.SpacingError, match="cannot read the netlist"):
        spacing.netlist_devices(tmp_path / "absent.spice", "case")


def test_layout_devices():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gates")
    cell.shapes(layout.layer(*ties.ACTIV)).insert(kdb.Box(0, 0, 4000, 760))
    for x in (500, 1500, 2500):
        cell.shapes(layout.layer(*spacing.GATPOLY)).insert(kdb.Box(x, -200, x + 450, 960))
    assert spacing.layout_devices(layout, "gates") == 3
    with pytest.raises(spacing.SpacingError, match="no layer 5/0"):
        empty = kdb.Layout()
        empty.create_cell("gates").shapes(empty.layer(*ties.ACTIV)).insert(kdb.Box(0, 0, 10, 10))
        spacing.layout_devices(empty, "gates")


# under signoff, the cells measured must include one the netlist holds, with as many gates
def test_main_against_the_netlist(tmp_path, monkeypatch, capsys):
    write_case(case_named("rule_plus_step"), tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "spacing_netlist.spice"))
    assert spacing.main(["absent"]) == 1
    assert "holds none of absent" in capsys.readouterr().err

    # the case layout draws no GatPoly, the netlist's case has two transistors
    assert spacing.main(["case"]) == 1
    assert "case: no layer 5/0" in capsys.readouterr().err

# Tests of the Metal1 pins over the Metal2 tracks
import tomllib

import klayout.db as kdb
import pytest

from conftest import CASES
from gridtmrgen.layout import gds, pins

CASE_LIST = tomllib.loads((CASES / "pins.toml").read_text())["case"]
ARGS = dict(width_um=2.4, pitch_um=0.48, offset_um=0.24, via_half_um=0.105, via_length_um=0.29, space_um=0.18)


def case_layout(case, label="P", on_metal=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    metal = cell.shapes(layout.layer(*gds.METAL1))
    layout.layer(*gds.METAL1_PIN)
    text = cell.shapes(layout.layer(*gds.METAL1_TEXT))
    pin = kdb.DBox(*case["pin"])
    metal.insert(pin)
    for box in case.get("others", []):
        metal.insert(kdb.DBox(*box))
    where = pin.center() if on_metal else kdb.DPoint(2.3, 0.1)
    text.insert(kdb.DText(label, kdb.DTrans(kdb.DVector(where.x, where.y))))
    return layout


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_pin_cases(case):
    layout = case_layout(case)
    placed = pins.snap(layout, "case", **ARGS)["P"]
    if case["track"] == "none":
        assert placed is None
    else:
        assert placed == pytest.approx(case["track"])
        cell = layout.cell("case")
        metal = kdb.Region(cell.shapes(layout.find_layer(*gds.METAL1))).merged()
        centre = kdb.DBox(*case["pin"]).center().to_itype(layout.dbu)
        pin = metal.interacting(kdb.Region(kdb.Box(centre, centre)))
        track = round(case["track"] / layout.dbu)
        via = kdb.Region(kdb.Box(track - 105, 0, track + 105, 3000))
        assert (pin & via).bbox().height() >= 290


def test_label_off_metal():
    with pytest.raises(pins.PinError, match="label P is not on Metal1"):
        pins.snap(case_layout(CASE_LIST[0], on_metal=False), "case", **ARGS)


def test_only_rail_labels():
    with pytest.raises(pins.PinError, match="no signal pin label"):
        pins.snap(case_layout(CASE_LIST[0], label="VDD"), "case", **ARGS)


def test_missing_cell():
    with pytest.raises(pins.PinError, match="no cell other"):
        pins.snap(case_layout(CASE_LIST[0]), "other", **ARGS)

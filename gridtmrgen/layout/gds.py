# GDS export and the shapes that klayout.db adds
import klayout.db as kdb
from pdkmaster.io.klayout import export2db

from .canvas import gds_layers, textgds_layers

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
BOUNDARY = (189, 0)


def export(cell, pins):
    """Return one cell as a KLayout layout with the library's pin names, and what klayout.db drew."""
    layout = export2db(
        cell, gds_layers=gds_layers, textgds_layers=textgds_layers, add_pin_label=True,
    )
    top = layout.cell(cell.name)
    drawn = []

    # give the pin labels the cell's port names
    text_layer = layout.layer(*METAL1_TEXT)
    found = set()
    for shape in list(top.shapes(text_layer).each()):
        if not shape.is_text():
            continue
        name = shape.text_string
        if name not in pins:
            raise ValueError(f"{cell.name}: label {name!r} has no pin name in the cell's map")
        shape.text_string = pins[name]
        found.add(name)
    missing = set(pins) - found
    if missing:
        raise ValueError(f"{cell.name}: no label for {', '.join(sorted(missing))}")
    drawn.append("pin labels renamed")

    # draw the placement boundary
    box = cell.layout.boundary
    dbu = layout.dbu
    top.shapes(layout.layer(*BOUNDARY)).insert(
        kdb.Box(round(box.left / dbu), round(box.bottom / dbu), round(box.right / dbu), round(box.top / dbu)),
    )
    drawn.append("prBoundary")
    return layout, drawn


def write(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)

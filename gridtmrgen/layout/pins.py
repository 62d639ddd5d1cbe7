# Metal1 pins over the Metal2 tracks
import klayout.db as kdb

from .gds import METAL1, METAL1_PIN, METAL1_TEXT

RAILS = ("VDD", "VSS")


class PinError(Exception):
    pass


def _pieces(layout, cell):
    """Metal1 of the cell, and (name, piece) for each signal label; a net may have several pieces."""
    metal = kdb.Region(cell.shapes(layout.find_layer(*METAL1))).merged()
    pieces = []
    for shape in cell.shapes(layout.find_layer(*METAL1_TEXT)).each():
        if not shape.is_text() or shape.text_string in RAILS:
            continue
        point = shape.text.trans.disp
        touched = metal.interacting(kdb.Region(kdb.Box(point - kdb.Vector(1, 1), point + kdb.Vector(1, 1))))
        if touched.is_empty():
            raise PinError(f"label {shape.text_string} is not on Metal1")
        pieces.append((shape.text_string, touched))
    return metal, sorted(pieces, key=lambda item: (item[0], item[1].bbox().left))


def _column(piece):
    """The tallest rectangle of a pin piece, where a via can go."""
    boxes = [part.bbox() for polygon in piece.each() for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
    return max(boxes, key=lambda box: (box.height(), -box.left))


def _windows(column, length, step):
    """Stretches of the column one via long, from its middle outwards."""
    middle = (column.bottom + column.top) // 2
    bottoms = range(column.bottom, column.top - length + 1, step)
    return sorted(bottoms, key=lambda bottom: (abs(bottom + length // 2 - middle), bottom))


def snap(layout, cell_name, width_um, pitch_um, offset_um, via_half_um, via_length_um, space_um):
    """Widen each signal pin over its nearest Metal2 track where Metal1 spacing allows.

    A pin reaches a track where it covers the track centre by via_half_um on
    both sides over via_length_um of its height. Of the two nearest tracks the
    nearer is tried first, and along the pin the stretches nearest its middle.
    Returns {pin: track x in um, or None where no stretch fits}; a pin in
    several pieces gives None unless every piece reaches a track.
    """
    placed = {}
    for name, track, _ in landings(layout, cell_name, width_um, pitch_um, offset_um, via_half_um,
                                   via_length_um, space_um):
        if name in placed and placed[name] is None:
            continue
        placed[name] = track if name not in placed or track is None else placed[name]
    return placed


def landings(layout, cell_name, width_um, pitch_um, offset_um, via_half_um, via_length_um, space_um):
    """As snap, but one (pin, track x, via centre y) in um for every labelled piece, None where none fits."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise PinError(f"no cell {cell_name}")
    dbu = layout.dbu
    metal, pieces = _pieces(layout, cell)
    if not pieces:
        raise PinError(f"{cell_name}: no signal pin label")
    half = round(via_half_um / dbu)
    length = round(via_length_um / dbu)
    space = round(space_um / dbu)
    pitch = round(pitch_um / dbu)
    offset = round(offset_um / dbu)
    right_edge = round(width_um / dbu)
    drawn = kdb.Region()
    placed = []
    for name, piece in pieces:
        column = _column(piece)
        centre = (column.left + column.right) // 2
        below = offset + ((centre - offset) // pitch) * pitch
        tracks = sorted((below, below + pitch), key=lambda x: (abs(x - centre), x))
        where = _place(piece, column, tracks, metal - piece + drawn, half, length, space, right_edge, drawn)
        if where is None:
            placed.append((name, None, None))
        else:
            placed.append((name, where[0] * dbu, where[1] * dbu))
    for layer in (METAL1, METAL1_PIN):
        cell.shapes(layout.find_layer(*layer)).insert(drawn)
    return placed


def _place(piece, column, tracks, others, half, length, space, right_edge, drawn):
    for track in tracks:
        if track - half < space // 2 or track + half > right_edge - space // 2:
            continue
        if column.left <= track - half and track + half <= column.right and column.height() >= length:
            return track, (column.bottom + column.top) // 2
        for bottom in _windows(column, length, 10):
            patch = kdb.Region(kdb.Box(min(column.left, track - half), bottom,
                                       max(column.right, track + half), bottom + length))
            clear = (patch.separation_check(others, space).is_empty()
                     and patch.interacting(others).is_empty()
                     and (piece + patch).merged().notch_check(space).is_empty())
            if clear:
                drawn += patch - piece
                return track, bottom + length // 2
    return None

# Spatial TMR flip-flop from its subcells
import klayout.db as kdb

from . import gds, straps
from .ties import ACTIV, NWELL, PSD

TGO = (44, 0)

# Metal3 heights of the joins, clear of the guard gate's own joins at 2.52 and 3.36 um
COPY_BUSES = (0.84, 1.68)
TOP_BUSES = (2.10, 2.94, 3.78, 4.20, 4.62, 5.04)


class TmrError(Exception):
    pass


def _load(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise TmrError(f"{path}: no cell {name}")
    return layout, cell


def _take(target, path, name):
    """Copy a built cell and its tree into the target layout."""
    source, cell = _load(path, name)
    copied = target.create_cell(name)
    copied.copy_tree(cell)
    return copied


def _outline(layout, cell):
    boundary = layout.find_layer(*gds.BOUNDARY)
    return kdb.Region(cell.begin_shapes_rec(boundary)).bbox()


def _diffusion_extent(layout, cell):
    activ = layout.find_layer(*ACTIV)
    if activ is None:
        raise TmrError(f"{cell.name}: no Activ")
    return kdb.Region(cell.begin_shapes_rec(activ)).bbox()


def _pieces(layout, cell, pin):
    """Metal1 pieces under the labels of pin in cell, as regions in cell coordinates."""
    metal = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*gds.METAL1))).merged()
    found = []
    for shape in cell.shapes(layout.find_layer(*gds.METAL1_TEXT)).each():
        if shape.is_text() and shape.text_string == pin:
            point = shape.text.trans.disp
            touched = metal.interacting(kdb.Region(kdb.Box(point - kdb.Vector(1, 1), point + kdb.Vector(1, 1))))
            if touched.is_empty():
                raise TmrError(f"{cell.name}: label {pin} is not on Metal1")
            found.append(touched)
    if not found:
        raise TmrError(f"{cell.name}: no label {pin}")
    return found


def _covered(piece, left, right, bottom, top):
    """Heights over which the piece covers the whole span from left to right."""
    gaps = sorted((part.bbox().bottom, part.bbox().top)
                  for part in (kdb.Region(kdb.Box(left, bottom, right, top)) - piece).each())
    runs = []
    low = bottom
    for gap_low, gap_high in gaps:
        if gap_low > low:
            runs.append((low, gap_low))
        low = max(low, gap_high)
    if top > low:
        runs.append((low, top))
    return runs


def landing(layout, cell, pin, pitch, offset, half, length):
    """A Via1 centre on a Metal2 track over the pin's Metal1, in cell coordinates (dbu).

    An existing Via1 on the pin is taken first, so a new join lands where the
    cell's own join does.
    """
    via_layer = layout.find_layer(*straps.VIA1)
    for piece in _pieces(layout, cell, pin):
        if via_layer is not None:
            vias = kdb.Region(cell.begin_shapes_rec(via_layer)) & piece
            if not vias.is_empty():
                box = sorted(vias.each(), key=lambda polygon: polygon.bbox().left)[0].bbox()
                return box.center().x, box.center().y
        box = piece.bbox()
        middle = (box.bottom + box.top) // 2
        spots = []
        first = offset + -(-(box.left - offset) // pitch) * pitch
        for track in range(first, box.right + 1, pitch):
            for low, high in _covered(piece, track - half, track + half, box.bottom, box.top):
                if high - low >= length:
                    y = min(max(middle, low + length // 2), high - length // 2)
                    spots.append((abs(y - middle), track, y))
        if spots:
            _, track, y = min(spots)
            return track, y
    raise TmrError(f"{cell.name}: pin {pin} has no Via1 landing over a Metal2 track")


class Assembly:
    def __init__(self, name, out, rules, kit):
        self.name = name
        self.out = out
        self.rules = rules
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        dbu = self.layout.dbu
        self.pitch = round(rules["tracks.m2_pitch"] / dbu)
        self.offset = round(rules["tracks.m2_offset"] / dbu)
        self.half = round((kit["V1.a"] / 2 + kit["V1.c"]) / dbu)
        self.length = round((kit["V1.a"] + 2 * kit["V1.c1"]) / dbu)
        self.cells = {}
        self.drawn = []

    def cell(self, name):
        if name not in self.cells:
            path = self.out / "gds" / f"{name}.gds"
            if not path.exists():
                raise TmrError(f"{self.name} needs {path}; build {name} first")
            self.cells[name] = _take(self.layout, path, name)
        return self.cells[name]

    def width(self, name):
        return _outline(self.layout, self.cell(name)).width()

    def pin(self, instance, pin):
        """Via1 centre of pin of a placed instance, in its parent's coordinates."""
        x, y = landing(self.layout, instance.cell, pin, self.pitch, self.offset, self.half, self.length)
        return instance.trans * kdb.Point(x, y)

    def join(self, parent, net, points, bus_y):
        dbu = self.layout.dbu
        straps.join(self.layout, parent, net, [(point.x * dbu, point.y * dbu) for point in points], bus_y, self.kit)

    def row_layers(self, cell, width):
        """Rails, NWell and ThickGateOx across the whole cell, as in the row cells."""
        height = round(self.rules["row.height"] / self.layout.dbu)
        rail = round(self.rules["rails.width"] / self.layout.dbu)
        edge = round(self.rules["wells.nwell_edge"] / self.layout.dbu)
        grow = round(self.rules["wells.tgo_enclosure"] / self.layout.dbu)
        well_over = round(self.kit["NW.c1"] / self.layout.dbu)
        layer = self.layout.layer
        cell.shapes(layer(*gds.METAL1)).insert(kdb.Box(0, 0, width, rail))
        cell.shapes(layer(*gds.METAL1)).insert(kdb.Box(0, height - rail, width, height))
        cell.shapes(layer(*NWELL)).insert(kdb.Box(-well_over, edge, width + well_over, height + well_over))
        cell.shapes(layer(*TGO)).insert(kdb.Box(-grow, -grow, width + grow, height + grow))
        cell.shapes(layer(*gds.BOUNDARY)).insert(kdb.Box(0, 0, width, height))

    def label(self, cell, name, box):
        layer = self.layout.layer
        cell.shapes(layer(*gds.METAL1)).insert(box)
        cell.shapes(layer(*gds.METAL1_PIN)).insert(box)
        cell.shapes(layer(*gds.METAL1_TEXT)).insert(kdb.Text(name, kdb.Trans(box.center() - kdb.Point(0, 0))))


def copy_cell(assembly, name):
    """One copy: a guard gate on D, one on CK, and the flip-flop."""
    layout = assembly.layout
    copy = layout.create_cell(f"{name}_copy")
    guard = assembly.cell("hvggf_x1")
    flop = assembly.cell("hvdff_x1")
    step = assembly.width("hvggf_x1")
    guard_d = copy.insert(kdb.CellInstArray(guard.cell_index(), kdb.Trans(0, 0)))
    guard_ck = copy.insert(kdb.CellInstArray(guard.cell_index(), kdb.Trans(step, 0)))
    flop_at = copy.insert(kdb.CellInstArray(flop.cell_index(), kdb.Trans(2 * step, 0)))
    width = 2 * step + assembly.width("hvdff_x1")
    assembly.row_layers(copy, width)

    # guarded D and CK into the flip-flop
    assembly.join(copy, "dg", [assembly.pin(guard_d, "Y"), assembly.pin(flop_at, "D")], COPY_BUSES[0])
    assembly.join(copy, "ckg", [assembly.pin(guard_ck, "Y"), assembly.pin(flop_at, "CK")], COPY_BUSES[1])
    return copy, {"D": guard_d, "CK": guard_ck, "Q": flop_at}, width


def build(name, out, rules, kit, spacing_um):
    """Draw the TMR cell; returns the layout and the copies' diffusion gaps in um."""
    assembly = Assembly(name, out, rules, kit)
    layout = assembly.layout
    dbu = layout.dbu
    top = layout.create_cell(name)
    copy, parts, copy_width = copy_cell(assembly, name)
    voter = assembly.cell("hvmaj3_x1")
    voter_width = assembly.width("hvmaj3_x1")
    site = round(rules["row.site_width"] / dbu)

    # copies apart by the spacing between their outermost diffusions
    extent = _diffusion_extent(layout, copy)
    margin = extent.left + (copy_width - extent.right)
    spacing = round(spacing_um / dbu)
    if spacing - margin < 0:
        raise TmrError(f"{name}: a copy spacing of {spacing_um} um is less than the copies' own edge margins")
    first_gap = max(voter_width, spacing - margin)
    first_gap = -(-first_gap // site) * site
    second_gap = spacing - margin
    starts = [0, copy_width + first_gap, 2 * copy_width + first_gap + second_gap]
    copies = [top.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(x, 0))) for x in starts]
    vote = top.insert(kdb.CellInstArray(voter.cell_index(), kdb.Trans(copy_width, 0)))
    width = -(-(starts[2] + copy_width) // site) * site
    assembly.row_layers(top, width)

    # D and CK pins in the second gap, on Metal2 tracks
    gap_left = starts[1] + copy_width
    first_track = assembly.offset + -(-(gap_left + 2 * site - assembly.offset) // assembly.pitch) * assembly.pitch
    tracks = {"D": first_track, "CK": first_track + 2 * assembly.pitch}
    if tracks["CK"] + 2 * site > starts[2]:
        raise TmrError(f"{name}: the second gap is too narrow for the D and CK pins")
    pin_half = round(kit["M1.a"] / dbu)
    pin_low, pin_high = round(1.68 / dbu), round(4.20 / dbu)
    inputs = {}
    for pin, track in tracks.items():
        assembly.label(top, pin, kdb.Box(track - pin_half, pin_low, track + pin_half, pin_high))
        inputs[pin] = kdb.Point(track, (pin_low + pin_high) // 2)

    # Q is the voter's output pin, labelled in the top cell
    y_piece = _pieces(layout, voter, "Y")[0].transformed(vote.trans)
    top.shapes(layout.layer(*gds.METAL1)).insert(y_piece)
    top.shapes(layout.layer(*gds.METAL1_PIN)).insert(y_piece)
    q_at = assembly.pin(vote, "Y")
    top.shapes(layout.layer(*gds.METAL1_TEXT)).insert(kdb.Text("Q", kdb.Trans(q_at - kdb.Point(0, 0))))
    for rail, y in (("VSS", 0), ("VDD", round(rules["row.height"] / dbu) - round(rules["rails.width"] / dbu))):
        box = kdb.Box(0, y, width, y + round(rules["rails.width"] / dbu))
        top.shapes(layout.layer(*gds.METAL1_PIN)).insert(box)
        top.shapes(layout.layer(*gds.METAL1_TEXT)).insert(kdb.Text(rail, kdb.Trans(box.center() - kdb.Point(0, 0))))

    # shared inputs to every copy's guard gates, copies' outputs to the voter
    def through(instance, part, pin):
        inner = parts[part]
        x, y = landing(layout, inner.cell, pin, assembly.pitch, assembly.offset, assembly.half, assembly.length)
        return instance.trans * inner.trans * kdb.Point(x, y)

    assembly.join(top, "D", [inputs["D"], *(through(copy_at, "D", "A") for copy_at in copies)], TOP_BUSES[0])
    assembly.join(top, "CK", [inputs["CK"], *(through(copy_at, "CK", "A") for copy_at in copies)], TOP_BUSES[1])
    for k, (copy_at, voter_pin) in enumerate(zip(copies, ("A", "B", "C"))):
        assembly.join(top, f"q{k}", [through(copy_at, "Q", "Q"), assembly.pin(vote, voter_pin)], TOP_BUSES[2 + k])

    gaps = [(first_gap + margin) * dbu, (second_gap + margin) * dbu]
    placement = {
        "copy_width_um": copy_width * dbu,
        "copy_x_um": [x * dbu for x in starts],
        "diffusion_left_um": extent.left * dbu,
        "diffusion_right_um": (copy_width - extent.right) * dbu,
        "gaps_um": gaps,
    }
    return layout, placement

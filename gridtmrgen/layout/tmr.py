# Spatial TMR flip-flop from its subcells
import klayout.db as kdb

from . import gds, straps
from .ties import ACTIV, NWELL, PSD

TGO = (44, 0)

# keep the Metal3 heights of the joins clear of the guard gate's own joins at 2.52 and 3.36 um
COPY_BUSES = (0.84, 1.68)
LINE_BUS = 1.26
TOP_BUSES = {"D": 2.10, "CK": 2.94, "q0": 4.20, "q1": 3.78, "q2": 4.20}

# give each copy its voter input, so that q1 is short and q0 and q2 end on either side
VOTES = {"q0": "C", "q1": "A", "q2": "B"}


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

    def join(self, parent, net, points, bus_y, span=None):
        dbu = self.layout.dbu
        span_um = None if span is None else (span[0] * dbu, span[1] * dbu)
        straps.join(self.layout, parent, net, [(point.x * dbu, point.y * dbu) for point in points], bus_y,
                    self.kit, span_um)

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


def copy_cell(assembly, parts, name, lines=0, line=None):
    """One copy: a guard gate on D, one on CK, offset lines if any, and the flip-flop."""
    layout = assembly.layout
    copy = layout.create_cell(name)
    guard = assembly.cell(parts["guard"])
    flop = assembly.cell(parts["flop"])
    # The lines sit next to the flip-flop, so that the last one drives a
    # short wire as the one before it does, and the offsets of the two
    # copies with lines match.
    guard_d = copy.insert(kdb.CellInstArray(guard.cell_index(), kdb.Trans(0, 0)))
    x = assembly.width(parts["guard"])
    guard_ck = copy.insert(kdb.CellInstArray(guard.cell_index(), kdb.Trans(x, 0)))
    x += assembly.width(parts["guard"])
    chain = [guard_d]
    for _ in range(lines):
        chain.append(copy.insert(kdb.CellInstArray(assembly.cell(line).cell_index(), kdb.Trans(x, 0))))
        x += assembly.width(line)
    flop_at = copy.insert(kdb.CellInstArray(flop.cell_index(), kdb.Trans(x, 0)))
    width = x + assembly.width(parts["flop"])
    assembly.row_layers(copy, width)

    # Guarded D leaves on the same Metal3 height in every copy, so that the
    # guard gate drives the same wire whether a line or the flip-flop follows.
    sinks = [(element, "A") for element in chain[1:]] + [(flop_at, "D")]
    for k, (source, (sink, pin)) in enumerate(zip(chain, sinks)):
        bus = COPY_BUSES[0] if k == 0 else LINE_BUS
        assembly.join(copy, f"d{k}", [assembly.pin(source, "Y"), assembly.pin(sink, pin)], bus)
    assembly.join(copy, "ckg", [assembly.pin(guard_ck, "Y"), assembly.pin(flop_at, "CK")], COPY_BUSES[1])
    return copy, {"D": guard_d, "CK": guard_ck, "Q": flop_at}, width


def build(name, parts, out, rules, kit, spacing_um, lines=(0, 0, 0), line=None):
    """Draw a TMR cell from the guard gate, flip-flop and voter in parts, copy k with lines[k] offset lines.

    Returns the layout and the placement.
    """
    assembly = Assembly(name, out, rules, kit)
    layout = assembly.layout
    dbu = layout.dbu
    top = layout.create_cell(name)
    made = {}
    copies = []
    for k, count in enumerate(lines):
        if count not in made:
            copy_name = f"{name}_copy" if len(set(lines)) == 1 else f"{name}_copy{k}"
            made[count] = copy_cell(assembly, parts, copy_name, count, line)
        copies.append(made[count])
    voter = assembly.cell(parts["voter"])
    voter_width = assembly.width(parts["voter"])
    site = round(rules["row.site_width"] / dbu)

    # set the copies apart by the spacing between their outermost diffusions
    extents = [_diffusion_extent(layout, copy) for copy, _, _ in copies]
    widths = [width for _, _, width in copies]
    spacing = round(spacing_um / dbu)
    margins = [extents[k].left + (widths[k - 1] - extents[k - 1].right) for k in (1, 2)]
    if spacing - max(margins) < 0:
        raise TmrError(f"{name}: a copy spacing of {spacing_um} um is less than the copies' own edge margins")

    # The first gap holds the D and CK pins. The voter follows copy 1 on the
    # next site, so that its output, the pin Q, lies on a Metal2 track.
    first_gap = spacing - margins[0]
    starts = [0, widths[0] + first_gap]
    voter_x = -(-(starts[1] + widths[1]) // site) * site
    second_gap = max(voter_x + voter_width - (starts[1] + widths[1]), spacing - margins[1])
    starts.append(starts[1] + widths[1] + second_gap)
    placed = [top.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(x, 0)))
              for (copy, _, _), x in zip(copies, starts)]
    vote = top.insert(kdb.CellInstArray(voter.cell_index(), kdb.Trans(voter_x, 0)))
    width = -(-(starts[2] + widths[2]) // site) * site
    assembly.row_layers(top, width)

    # place the D and CK pins in the first gap, on Metal2 tracks
    gap_left = widths[0]
    first_track = assembly.offset + -(-(gap_left + 2 * site - assembly.offset) // assembly.pitch) * assembly.pitch
    tracks = {"D": first_track, "CK": first_track + 2 * assembly.pitch}
    if tracks["CK"] + 2 * site > starts[1]:
        raise TmrError(f"{name}: the first gap is too narrow for the D and CK pins")
    pin_half = round(kit["M1.a"] / dbu)
    pin_low, pin_high = round(1.68 / dbu), round(4.20 / dbu)
    inputs = {}
    for pin, track in tracks.items():
        assembly.label(top, pin, kdb.Box(track - pin_half, pin_low, track + pin_half, pin_high))
        inputs[pin] = kdb.Point(track, (pin_low + pin_high) // 2)

    # label the voter's output pin as Q in the top cell
    y_piece = _pieces(layout, voter, "Y")[0].transformed(vote.trans)
    top.shapes(layout.layer(*gds.METAL1)).insert(y_piece)
    top.shapes(layout.layer(*gds.METAL1_PIN)).insert(y_piece)
    q_at = assembly.pin(vote, "Y")
    top.shapes(layout.layer(*gds.METAL1_TEXT)).insert(kdb.Text("Q", kdb.Trans(q_at - kdb.Point(0, 0))))
    for rail, y in (("VSS", 0), ("VDD", round(rules["row.height"] / dbu) - round(rules["rails.width"] / dbu))):
        box = kdb.Box(0, y, width, y + round(rules["rails.width"] / dbu))
        top.shapes(layout.layer(*gds.METAL1_PIN)).insert(box)
        top.shapes(layout.layer(*gds.METAL1_TEXT)).insert(kdb.Text(rail, kdb.Trans(box.center() - kdb.Point(0, 0))))

    # join the shared inputs to every copy and the copies' outputs to the voter
    def through(k, part, pin):
        inner = copies[k][1][part]
        x, y = landing(layout, inner.cell, pin, assembly.pitch, assembly.offset, assembly.half, assembly.length)
        return placed[k].trans * inner.trans * kdb.Point(x, y)

    # D and CK run the whole cell, so each copy sees the same wires above it
    # and the copies' delays, which set the temporal cells' offsets, match.
    # The copies' outputs run only as far as the voter, and never side by
    # side, so that a strike on one copy's output or on CK couples little
    # into another copy's output, which its flip-flop's keeper reads.
    span = (site, width - site)
    for net in ("D", "CK"):
        assembly.join(top, net, [inputs[net], *(through(k, net, "A") for k in range(3))], TOP_BUSES[net], span)
    for k in range(3):
        net = f"q{k}"
        assembly.join(top, net, [through(k, "Q", "Q"), assembly.pin(vote, VOTES[net])], TOP_BUSES[net])

    placement = {
        "copy_width_um": [width * dbu for width in widths],
        "copy_x_um": [x * dbu for x in starts],
        "diffusion_left_um": [extent.left * dbu for extent in extents],
        "diffusion_right_um": [(width - extent.right) * dbu for width, extent in zip(widths, extents)],
        "gaps_um": [(first_gap + margins[0]) * dbu, (second_gap + margins[1]) * dbu],
        "voter_x_um": voter_x * dbu,
    }
    return layout, placement

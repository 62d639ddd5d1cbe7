# Copy spacing of the TMR cells
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..layout.ties import ACTIV, PSD

GATPOLY = (5, 0)

GDS = Path("build/gds")

# first search distance, doubled until a pair turns up
FIRST_SEARCH_UM = 10.0


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Copy:
    cell: str
    x_um: float
    y_um: float

    def __str__(self):
        return f"{self.cell} at ({self.x_um:.3f}, {self.y_um:.3f})"


@dataclass(frozen=True)
class Spacing:
    distance_um: float
    copies: tuple
    kind: str
    points_um: tuple


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _copies(top):
    prefix = f"{top.name}_copy"
    found = []
    for instance in top.each_inst():
        if not instance.cell.name.startswith(prefix):
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            found.append((instance.cell, trans))
    return sorted(found, key=lambda item: (item[0].name, item[1].disp.x, item[1].disp.y))


def _point_gap(point, start, end):
    """Distance from a point to a segment, and the nearest point of the segment, all in dbu."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    px, py = point[0] - start[0], point[1] - start[1]
    dot = px * dx + py * dy
    length = dx * dx + dy * dy
    if dot <= 0:
        return math.hypot(px, py), start
    if dot >= length:
        return math.dist(point, end), end

    # square the cross product in integers, so an axis-parallel gap comes out exact
    cross = px * dy - py * dx
    return math.sqrt(cross * cross / length), (start[0] + dx * dot / length, start[1] + dy * dot / length)


def _ends(edge):
    return (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def _edge_gap(first, second):
    """Least distance of two edges that do not cross, with its two end points, in dbu."""
    candidates = []
    for point in _ends(first):
        distance, near = _point_gap(point, *_ends(second))
        candidates.append((distance, point, near))
    for point in _ends(second):
        distance, near = _point_gap(point, *_ends(first))
        candidates.append((distance, near, point))
    return min(candidates)


def _least_gap(first, second, limit):
    """Least distance from first to second below limit (dbu), or None when nothing is that close."""
    # take overlap and abutment as zero here, because the separation check reports no overlap
    if not first.interacting(second).is_empty():
        centre = (first.sized(1) & second).bbox().center()
        return 0.0, (centre.x, centre.y), (centre.x, centre.y)
    pairs = first.separation_check(second, limit, False, kdb.Region.Euclidian, None, None, None, False)
    best = None
    for pair in pairs.each():
        gap = _edge_gap(pair.first, pair.second)
        if best is None or gap[0] < best[0]:
            best = gap
    return best


def measure(layout, cell_name):
    """Least distance between same-type diffusions of two copies of the TMR cell cell_name."""
    top = layout.cell(cell_name)
    if top is None:
        raise SpacingError(f"no cell {cell_name} in the layout")
    if _region(layout, top, ACTIV).is_empty():
        raise SpacingError(f"{cell_name}: no Activ (layer 1/0)")
    psd = _region(layout, top, PSD)
    if psd.is_empty():
        raise SpacingError(f"{cell_name}: no pSD (layer 14/0), so N+ and P+ diffusion cannot be told apart")
    dbu = layout.dbu
    units = round(1 / dbu)

    # copy instances straight under the top cell
    placed = _copies(top)
    if len(placed) != 3:
        names = ", ".join(cell.name for cell, _ in placed) or "none"
        raise SpacingError(f"{cell_name}: {len(placed)} copy instances ({names}), "
                           f"but a TMR cell must hold exactly three cells named {cell_name}_copy*")

    # diffusions of each copy, split by pSD of the whole cell
    copies = []
    kinds = []
    for cell, trans in placed:
        copy = Copy(cell.name, trans.disp.x / units, trans.disp.y / units)
        activ = _region(layout, cell, ACTIV).transformed(trans)
        if activ.is_empty():
            raise SpacingError(f"{cell_name}: copy {copy} holds no Activ")
        copies.append(copy)
        kinds.append({"N+": activ - psd, "P+": activ & psd})

    # widen the search until some pair turns up; the cell's diagonal bounds every distance
    box = top.bbox()
    reach = math.ceil(math.hypot(box.width(), box.height())) + 1
    search = min(round(FIRST_SEARCH_UM / dbu), reach)
    while True:
        best = None
        for first in range(3):
            for second in range(first + 1, 3):
                for kind in ("N+", "P+"):
                    gap = _least_gap(kinds[first][kind], kinds[second][kind], search)
                    if gap is not None and (best is None or gap[0] < best[0]):
                        best = (*gap, first, second, kind)
        if best is not None or search >= reach:
            break
        search = min(2 * search, reach)
    if best is None:
        raise SpacingError(f"{cell_name}: no two copies hold diffusion of the same type "
                           f"within {search / units:.3f} um of each other")

    distance, near_first, near_second, first, second, kind = best
    points = tuple((point[0] / units, point[1] / units) for point in (near_first, near_second))
    return Spacing(distance / units, (copies[first], copies[second]), kind, points)


def measure_file(path, cell_name):
    path = Path(path)
    if not path.exists():
        raise SpacingError(f"no layout {path}; build it with make cells CELLS={cell_name}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"cannot read {path}: {error}") from error
    return measure(layout, cell_name)


# DEF orientations as a mirror about the x axis, then quarter turns, then the shift in cell sizes
ORIENTS = {"N": (0, False, 0, 0), "S": (2, False, 1, 1), "FN": (2, True, 1, 0), "FS": (0, True, 0, 1)}
COPY_NAME = re.compile(r"(\S*?)(\d+)$")
BOUNDARY = (189, 0)


def def_components(text, path="the DEF"):
    """{instance: (master, x um, y um, orient)} of the placed components of a DEF."""
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    body = re.search(r"^\s*COMPONENTS (\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not units or not body or not re.search(r"^\s*END DESIGN", text, re.M):
        raise SpacingError(f"{path} is cut off or is not DEF")
    scale = int(units[1])
    found = {}
    for entry in (part.strip() for part in body[2].split(";")):
        if not entry:
            continue
        match = re.match(r"-\s+(\S+)\s+(\S+)(.*)$", entry, re.S)
        if not match:
            raise SpacingError(f"{path}: cannot read the component '{entry[:60]}'")
        place = re.search(r"\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", match[3])
        if place:
            found[match[1].replace("\\", "")] = (match[2], int(place[1]) / scale, int(place[2]) / scale, place[3])
    if len(found) == 0 or int(body[1]) < len(found):
        raise SpacingError(f"{path}: no placed component")
    return found


def block_copies(components, stems):
    """Instances named STEMk for each stem, grouped by their number k."""
    copies = {}
    for name, placed in components.items():
        match = COPY_NAME.match(name)
        if match and match[1] in stems:
            copies.setdefault(int(match[2]), []).append((name, placed))
    return [sorted(copies[k]) for k in sorted(copies)]


def block_layout(copies, cell_folder, top_name):
    """A layout whose top cell holds one cell a copy, each holding its instances as the DEF places them."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    masters = {}
    for k, members in enumerate(copies):
        copy = layout.create_cell(f"{top_name}_copy{k}")
        for name, (master, x_um, y_um, orient) in members:
            if orient not in ORIENTS:
                raise SpacingError(f"{name} has orientation {orient}; row cells take N, S, FN or FS")
            if master not in masters:
                path = Path(cell_folder) / f"{master}.gds"
                if not path.is_file():
                    raise SpacingError(f"no layout {path} of {master}, which {name} places")
                before = {cell.cell_index() for cell in layout.each_cell()}
                layout.read(str(path))
                masters[master] = layout.cell(master)
                if masters[master] is None or masters[master].cell_index() in before:
                    raise SpacingError(f"{path} holds no cell {master}")
            cell = masters[master]
            boundary = kdb.Region(cell.shapes(layout.layer(*BOUNDARY))).bbox()
            if boundary.empty():
                raise SpacingError(f"{master} has no prBoundary (189/0)")
            turns, mirror, shift_x, shift_y = ORIENTS[orient]
            trans = kdb.DTrans(turns, mirror, x_um + shift_x * boundary.width() * layout.dbu,
                               y_um + shift_y * boundary.height() * layout.dbu)
            copy.insert(kdb.DCellInstArray(cell.cell_index(), trans))
        top.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans()))
    return layout


def held_in_gds(layout, copies, gds_path, top_name):
    """Each copy's instances are in the block's GDS, as the same cells at the same places."""
    block = kdb.Layout()
    try:
        block.read(str(gds_path))
    except RuntimeError as error:
        raise SpacingError(f"cannot read {gds_path}: {error}") from error
    top = block.cell(top_name)
    if top is None:
        raise SpacingError(f"{gds_path} has no top cell {top_name}")
    placed = {(instance.cell.name, instance.dcplx_trans.to_s()) for instance in top.each_inst()}
    for k, members in enumerate(copies):
        copy = layout.cell(f"{layout.top_cell().name}_copy{k}")
        for (name, _), instance in zip(members, copy.each_inst()):
            if (instance.cell.name, instance.dcplx_trans.to_s()) not in placed:
                raise SpacingError(f"{gds_path} holds no {instance.cell.name} at {instance.dcplx_trans}, "
                                   f"where the DEF places {name}")


# the lock bit's copies in cfgreg8: a guard gate on D, one on CK and a flip-flop
LOCK_STEMS = ("lock_gd", "lock_gc", "lock_ff")


def measure_block(def_path, gds_path, cell_folder=GDS, stems=LOCK_STEMS):
    """Least distance between same-type diffusions of two copies of a block's register, with its copies."""
    try:
        text = Path(def_path).read_text()
    except OSError as error:
        raise SpacingError(f"cannot read {def_path}: {error}") from None
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design:
        raise SpacingError(f"{def_path} names no DESIGN")
    copies = block_copies(def_components(text, def_path), stems)
    if len(copies) != 3:
        raise SpacingError(f"{def_path}: {len(copies)} copies of {', '.join(stems)}, but a voted register has three")
    for k, members in enumerate(copies):
        if sorted(COPY_NAME.match(name)[1] for name, _ in members) != sorted(stems):
            names = ", ".join(name for name, _ in members)
            raise SpacingError(f"{def_path}: copy {k} holds {names}, not one each of {', '.join(stems)}")
    layout = block_layout(copies, cell_folder, f"{design[1]}_lock")
    held_in_gds(layout, copies, gds_path, design[1])
    return measure(layout, layout.top_cell().name), copies


def netlist_devices(path, cell_name):
    """Transistors of cell_name's subcircuit in a SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpacingError(f"cannot read the netlist {path}: {error}") from None
    count = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            count = 0 if len(words) > 1 and words[1] == cell_name else None
        elif words[0].lower() == ".ends":
            if count is not None:
                return count
        elif count is not None and words[0][0] in "XxMm" and re.search(r"\bsg13_hv_[np]mos\b", line):
            count += 1
    raise SpacingError(f"{path} holds no complete subcircuit {cell_name}")


def layout_devices(layout, cell_name):
    """Gates drawn in the flattened cell: each piece of GatPoly over Activ."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise SpacingError(f"no cell {cell_name} in the layout")
    regions = []
    for layer in (ACTIV, GATPOLY):
        index = layout.find_layer(*layer)
        if index is None:
            raise SpacingError(f"{cell_name}: no layer {layer[0]}/{layer[1]}")
        regions.append(kdb.Region(cell.begin_shapes_rec(index)))
    return (regions[0] & regions[1]).merged().count()


def main_block(def_path, gds_path, cell_folder=GDS):
    print(f"spacing: measuring the lock copies of {def_path} in {gds_path}", file=sys.stderr, flush=True)
    try:
        result, copies = measure_block(def_path, gds_path, cell_folder)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr, flush=True)
        return 1
    for k, members in enumerate(copies):
        names = ", ".join(f"{name} ({master})" for name, (master, *_) in members)
        print(f"spacing: copy {k}: {names}", file=sys.stderr, flush=True)
    (x1, y1), (x2, y2) = result.points_um
    print(f"spacing: lock: {result.distance_um} um between {result.kind} of {result.copies[0].cell} "
          f"at ({x1:.3f}, {y1:.3f}) and of {result.copies[1].cell} at ({x2:.3f}, {y2:.3f})", file=sys.stderr, flush=True)
    print(f"lock_um = {round(result.distance_um, 4):g}", flush=True)
    return 0


USAGE = "usage: python -m gridtmrgen.benches.spacing CELL [CELL ...] [--block DEF GDS]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    block = None
    if "--block" in argv:
        at = argv.index("--block")
        block, argv = argv[at + 1:at + 3], argv[:at] + argv[at + 3:]
        if len(block) != 2 or any(word.startswith("--") for word in block):
            print(USAGE, file=sys.stderr)
            return 2
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    failed = bool(block) and main_block(*block) != 0

    # The layouts measured must be the circuits signoff extracted: every cell
    # named whose subcircuit the netlist holds is checked, and one must be.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    checked = []
    if netlist:
        try:
            text = Path(netlist).read_text()
        except OSError as error:
            print(f"spacing: cannot read the netlist {netlist}: {error}", file=sys.stderr, flush=True)
            return 1
        defined = {words[1] for words in (line.split() for line in text.splitlines())
                   if len(words) > 1 and words[0].lower() == ".subckt"}
        checked = [cell_name for cell_name in argv if cell_name in defined]
        if not checked:
            print(f"spacing: {netlist} holds none of {', '.join(argv)}", file=sys.stderr, flush=True)
            return 1

    for cell_name in argv:
        path = GDS / f"{cell_name}.gds"
        print(f"spacing: measuring {cell_name} in {path}", file=sys.stderr, flush=True)
        try:
            result = measure_file(path, cell_name)

            if cell_name in checked:
                layout = kdb.Layout()
                layout.read(str(path))
                drawn = layout_devices(layout, cell_name)
                extracted = netlist_devices(netlist, cell_name)
                if drawn != extracted:
                    raise SpacingError(f"{cell_name}: {path} has {drawn} gates, the netlist {netlist} {extracted}")
                print(f"spacing: {cell_name}: {drawn} gates, as in {netlist}", file=sys.stderr, flush=True)
        except SpacingError as error:
            print(f"spacing: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        (x1, y1), (x2, y2) = result.points_um
        print(f"spacing: {cell_name}: {result.distance_um} um between {result.kind} of {result.copies[0]} "
              f"at ({x1:.3f}, {y1:.3f}) and of {result.copies[1]} at ({x2:.3f}, {y2:.3f})",
              file=sys.stderr, flush=True)
        print(f"{cell_name}_um = {round(result.distance_um, 4):g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# Joins above Metal1 inside a cell
import klayout.db as kdb

VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)


class StrapError(Exception):
    pass


def _at_least(low, high, length, grid):
    """Grow the span [low, high] about its middle to length, on the grid."""
    if high - low >= length:
        return low, high
    length = -(-length // (2 * grid)) * 2 * grid
    middle = (low + high) // (2 * grid) * grid
    return middle - length // 2, middle + length // 2


def join(layout, cell, net, points_um, bus_y_um, kit, span_um=None):
    """Join Metal1 landings of one net with Via1, a Metal2 stub each, Via2 and one Metal3 bus.

    points_um holds (x, y) of each Via1 centre, on a landing that Metal1 already
    encloses by V1.c and V1.c1. span_um, if given, is the least stretch
    (left, right) of the bus. Returns the Metal2 and Metal3 drawn.
    """
    if len(points_um) < 2:
        raise StrapError(f"{net}: a join needs two landings, not {len(points_um)}")
    if any(point is None or None in point for point in points_um):
        raise StrapError(f"{net}: a piece has no Via1 landing over a Metal2 track")
    dbu = layout.dbu
    grid = round(kit["grid"] / dbu)

    def n(value):
        return round(value / dbu / grid) * grid

    via = n(kit["V1.a"])
    half = via // 2
    side = n(max(kit["M2.c"], kit["Vn.c"]))
    end = n(max(kit["V1.c1"], kit["Vn.c1"]))
    width = max(via + 2 * side, n(kit["M2.a"]))
    shortest = round(kit["M2.d"] / (width * dbu) / dbu) + 1
    bus = n(bus_y_um)
    metal2 = kdb.Region()
    vias1 = kdb.Region()
    vias2 = kdb.Region()
    xs = []
    for x_um, y_um in points_um:
        x, y = n(x_um), n(y_um)
        xs.append(x)
        vias1.insert(kdb.Box(x - half, y - half, x + half, y + half))
        vias2.insert(kdb.Box(x - half, bus - half, x + half, bus + half))
        low, high = _at_least(min(y, bus) - half - end, max(y, bus) + half + end, shortest, grid)
        metal2.insert(kdb.Box(x - width // 2, low, x + width // 2, high))
    left, right = _at_least(min(xs) - half - end, max(xs) + half + end, shortest, grid)
    if span_um is not None:
        left, right = min(left, n(span_um[0])), max(right, n(span_um[1]))
    metal3 = kdb.Region(kdb.Box(left, bus - width // 2, right, bus + width // 2))

    for layer, region in ((VIA1, vias1), (METAL2, metal2.merged()), (VIA2, vias2), (METAL3, metal3)):
        cell.shapes(layout.layer(*layer)).insert(region)
    return metal2.merged(), metal3

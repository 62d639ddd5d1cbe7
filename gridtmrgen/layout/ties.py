# Distance from every diffusion to a tie of its well
import math

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


class TieError(Exception):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _disc(radius):
    # approximate the circle by 64 corners inside it, one on each axis
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                        round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return kdb.Polygon(points)


def distances(layout, cell_name, limit_um):
    """Return the parts of each diffusion kind that lie farther than limit_um from a tie of its well."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise TieError(f"no cell {cell_name} in the layout")
    activ = _region(layout, cell, ACTIV)
    if activ.is_empty():
        raise TieError(f"{cell_name}: no Activ (layer 1/0)")
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)

    # sort diffusions and ties by well
    kinds = {
        "P+Activ in NWell": (activ & psd & nwell, (activ & nwell) - psd, "NWell tie"),
        "N+Activ in substrate": ((activ - psd) - nwell, (activ & psd) - nwell, "substrate tie"),
    }
    radius = round(limit_um / layout.dbu)
    far = {}
    for name, (diffusion, tie, tie_name) in kinds.items():
        if diffusion.is_empty():
            continue
        if tie.is_empty():
            far[name] = (tie_name, diffusion)
            continue
        reach = tie.minkowski_sum(_disc(radius)).merged()
        outside = diffusion - reach
        if not outside.is_empty():
            far[name] = (tie_name, outside)
    return far


def check(layout, cell_name, limit_um):
    far = distances(layout, cell_name, limit_um)
    if far:
        lines = []
        for name, (tie_name, region) in far.items():
            box = region.bbox()
            dbu = layout.dbu
            lines.append(f"{name} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
                         f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) is farther than "
                         f"{limit_um} um from a {tie_name}")
        raise TieError(f"{cell_name}: " + "; ".join(lines))


def worst_distance(layout, cell_name, grid_um, upper_um):
    """Largest diffusion-to-tie distance of the cell, to one grid step, by bisection up to upper_um.

    A cell with no transistor diffusion (a tap) gives None.
    """
    if not distances(layout, cell_name, 0.0):
        return None
    if distances(layout, cell_name, upper_um):
        raise TieError(f"{cell_name}: a diffusion lies farther than {upper_um} um from a tie of its well")
    low, high = 0, round(upper_um / grid_um)
    while high - low > 1:
        middle = (low + high) // 2
        if distances(layout, cell_name, middle * grid_um):
            low = middle
        else:
            high = middle
    return high * grid_um

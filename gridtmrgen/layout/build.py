# Build every cell and view
import shutil
import sys
import time
from pathlib import Path

import klayout.db as kdb

from .. import library, rules as rule_file
from ..views import lef
from . import canvas, cells, circuits, gds, pins, straps, ties, tmr

VIEWS = ("cdl", "lef", "verilog", "liberty")


def landings(layout, name, width_um, rules, kit):
    """Via1 landings of every signal pin piece, with Metal1 widened over the Metal2 tracks."""
    return pins.landings(
        layout, name, width_um, rules["tracks.m2_pitch"], rules["tracks.m2_offset"],
        kit["V1.a"] / 2 + kit["V1.c"], kit["V1.a"] + 2 * kit["V1.c1"], kit["M1.b"],
    )


def finish(entry, layout, gds_path, netlist, rules, out):
    """Write the layout, check the tie distance, and write the LEF.

    Returns the layout as read back and its farthest diffusion from a tie.
    """
    name = entry.name
    gds.write(layout, gds_path)

    # check that every diffusion is near a tie of its well (R1)
    layout = kdb.Layout()
    layout.read(str(gds_path))
    activ = layout.find_layer(*ties.ACTIV)
    if not netlist.devices() and (activ is None or layout.cell(name).bbox_per_layer(activ).empty()):
        farthest = None
    else:
        ties.check(layout, name, rules["ties.max_distance"])
        farthest = ties.worst_distance(layout, name, rules["grid"], rules["ties.max_distance"])

    # write the abstract
    lef_path = out / "lef" / f"{name}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef.write_cell(gds_path, name, entry.pins, rules, lef_path, entry.lef_class)
    return layout, farthest


def build_cell(name, rules, factory, out, params):
    entry = library.cell(name)
    netlist = circuits.netlist(entry, rules, params)

    # write the schematic first, from the cell's own netlist
    cdl = out / "cdl" / f"{name}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(netlist.cdl())

    gds_path = out / "gds" / f"{name}.gds"
    if entry.assembled:
        return build_assembled(entry, rules, factory, out, params, netlist, gds_path)

    # draw the layout, with signal pins widened over the Metal2 tracks
    cell, pin_names = cells.draw(factory, entry, params)
    layout, drawn = gds.export(cell, pin_names)
    off_track = []
    if entry.signals:
        kit = rule_file.kit_rules()
        placed = landings(layout, name, cell.layout.boundary.right, rules, kit)
        off_track = sorted({pin for pin, track, _ in placed if track is None})
        drawn.append("Metal1 over the Metal2 tracks at pins")

        # join nets drawn in several Metal1 pieces on Metal3
        for net, bus_y in entry.buses.items():
            points = [(x, y) for pin, x, y in placed if pin == net]
            straps.join(layout, layout.cell(name), net, points, bus_y, kit)
        if entry.buses:
            drawn.append(f"Via1, Metal2, Via2 and Metal3 joining {', '.join(entry.buses)}")
    _, farthest = finish(entry, layout, gds_path, netlist, rules, out)

    sites = round(cell.layout.boundary.right / rules["row.site_width"])
    path = "c4m-flexcell and PDKMaster, klayout.db"
    farthest = "no diffusion" if farthest is None else f"{farthest:.3f}"
    return (f"| {name} | {sites} | {netlist.devices()} | {netlist.nets()} | {farthest} | "
            f"{', '.join(off_track) or 'none'} | {path} | {', '.join(drawn)} |")


def build_assembled(entry, rules, factory, out, params, netlist, gds_path):
    name = entry.name
    kit = rule_file.kit_rules()
    arguments = entry.resolved(params)
    if "stages" in arguments:
        # draw the offset line as a cell of its own, for the copies to take
        line = f"{name}_line"
        cell = factory.new_cell(name=line, cell_class=cells.OffsetLine, stages=arguments["stages"])
        layout, _ = gds.export(cell, {"i": "A", "y": "Y", "vdd": "VDD", "vss": "VSS"})
        placed = landings(layout, line, cell.layout.boundary.right, rules, kit)
        missing = sorted({pin for pin, track, _ in placed if track is None})
        if missing:
            raise pins.PinError(f"{line}: no Via1 landing for {', '.join(missing)}")
        gds.write(layout, out / "gds" / f"{line}.gds")
        layout, placement = tmr.build(name, entry.subcells, out, rules, kit, params["tmr.copy_spacing"], (0, 1, 2),
                                      line)
    else:
        layout, placement = tmr.build(name, entry.subcells, out, rules, kit, params["tmr.copy_spacing"])
    layout, farthest = finish(entry, layout, gds_path, netlist, rules, out)

    width = kdb.Region(layout.cell(name).shapes(layout.find_layer(*gds.BOUNDARY))).bbox().width() * layout.dbu
    sites = round(width / rules["row.site_width"])
    copies = ", ".join(f"{x:.3f}" for x in placement["copy_x_um"])
    gaps = " and ".join(f"{gap:.3f}" for gap in placement["gaps_um"])
    below = "" if min(placement["gaps_um"]) >= rules["tmr.copy_spacing"] - 1e-9 else ", below the rule"
    shapes = (f"copies at x = {copies} um, diffusion gaps {gaps} um{below}; "
              "rails, NWell, ThickGateOx, pins, Via1, Metal2, Via2 and Metal3 joins")
    return (f"| {name} | {sites} | {netlist.devices()} | {netlist.nets()} | {farthest:.3f} | none | "
            f"klayout.db from {', '.join(entry.subcells.values())} | {shapes} |")


def build(rules_path="rules/hv33.toml", out="build", names=library.NAMES, params_path="rules/cells.toml"):
    out = Path(out)
    entries = [library.cell(name) for name in names]
    rules = rule_file.load(rules_path)
    params = rule_file.load_params(params_path, rules["grid"])
    factory = canvas.make_factory(rules)
    rows = []
    wanted = []
    for entry in entries:
        for needed in (*entry.subcells.values(), entry.name):
            if needed not in wanted:
                wanted.append(needed)
    for name in wanted:
        start = time.monotonic()
        rows.append(build_cell(name, rules, factory, out, params))
        print(f"built {name} in {time.monotonic() - start:.1f} s", flush=True)

    lef.write_site(rules, out / "lef" / "hv33_site.lef")
    report = out / "report" / "generator.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join([
        "# Generator report",
        "",
        f"Built from {rules_path}, version {rules['version']}, and {params_path}, version {params['version']}.",
        "Nets count every net of the flattened schematic but VDD and VSS.",
        "",
        "| cell | width in sites | devices | nets | farthest diffusion from a tie of its well, um | "
        "pins off the Metal2 tracks | drawn by | shapes drawn with klayout.db |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]))


def copy_views(out="build", views="views"):
    for kind in VIEWS:
        source = Path(out) / kind
        files = sorted(path for path in source.rglob("*") if path.is_file())
        if not files:
            raise ValueError(f"no {kind} views in {source}; build them before copying")
        for path in files:
            target = Path(views) / kind / path.relative_to(source)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["views"]:
        try:
            copy_views()
        except ValueError as error:
            print(f"gridtmrgen: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        build(names=argv or library.NAMES)
    except (library.CellError, rule_file.RuleError, ties.TieError, lef.LefError, pins.PinError, straps.StrapError, tmr.TmrError,
            ValueError) as error:
        print(f"gridtmrgen: {error}", file=sys.stderr)
        return 1
    return 0

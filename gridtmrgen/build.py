# Build every cell and view
import shutil
import sys
import time
from pathlib import Path

import klayout.db as kdb

from . import canvas, cells, circuits, gds, lef, pins, rules as rule_file, ties, verilog

CELLS = ("hvdff_x1", "hvmaj3_x1", "hvtap")
LEF_CLASS = {"hvtap": "CORE WELLTAP"}
VIEWS = ("cdl", "lef", "verilog")


def build_cell(name, rules, factory, out):
    netlist = circuits.NETLISTS[name](rules)

    # schematic first, from the cell's own netlist
    cdl = out / "cdl" / f"{name}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(netlist.cdl())

    # layout, with signal pins widened over the Metal2 tracks
    cell, pin_names = cells.draw(factory, name)
    gds_path = out / "gds" / f"{name}.gds"
    layout, drawn = gds.export(cell, pin_names)
    off_track = []
    if any(pin not in ("VDD", "VSS") for pin in pin_names.values()):
        kit = rule_file.kit_rules()
        placed = pins.snap(
            layout, name, cell.layout.boundary.right, rules["tracks.m2_pitch"], rules["tracks.m2_offset"],
            kit["V1.a"] / 2 + kit["V1.c"], kit["V1.a"] + 2 * kit["V1.c1"], kit["M1.b"],
        )
        off_track = sorted(pin for pin, track in placed.items() if track is None)
        drawn.append("Metal1 over the Metal2 tracks at pins")
    gds.write(layout, gds_path)

    # R1: every diffusion near a tie of its well
    layout = kdb.Layout()
    layout.read(str(gds_path))
    ties.check(layout, name, rules["ties.max_distance"])
    farthest = ties.worst_distance(layout, name, rules["grid"], rules["ties.max_distance"])

    # abstract and model
    lef_path = out / "lef" / f"{name}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef.write_cell(gds_path, name, netlist, rules, lef_path, LEF_CLASS.get(name, "CORE"))
    model = out / "verilog" / f"{name}.v"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(verilog.model(name))

    sites = round(cell.layout.boundary.right / rules["row.site_width"])
    path = "c4m-flexcell and PDKMaster, klayout.db"
    farthest = "no diffusion" if farthest is None else f"{farthest:.3f}"
    return (f"| {name} | {sites} | {len(netlist.circuit.instances)} | {farthest} | "
            f"{', '.join(off_track) or 'none'} | {path} | {', '.join(drawn)} |")


def build(rules_path="rules/hv33.toml", out="build", names=CELLS):
    out = Path(out)
    rules = rule_file.load(rules_path)
    factory = canvas.make_factory(rules)
    rows = []
    for name in names:
        start = time.monotonic()
        rows.append(build_cell(name, rules, factory, out))
        print(f"built {name} in {time.monotonic() - start:.1f} s", flush=True)

    lef.write_site(rules, out / "lef" / "hv33_site.lef")
    report = out / "report" / "generator.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join([
        "# Generator report",
        "",
        f"Built from {rules_path}, version {rules['version']}.",
        "",
        "| cell | width in sites | devices | farthest diffusion from a tie of its well, um | "
        "pins off the Metal2 tracks | drawn by | shapes drawn with klayout.db |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]))


def copy_views(out="build", views="views"):
    for kind in VIEWS:
        target = Path(views) / kind
        target.mkdir(parents=True, exist_ok=True)
        for path in sorted((Path(out) / kind).glob("*")):
            shutil.copyfile(path, target / path.name)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["views"]:
        copy_views()
        return 0
    try:
        build(names=argv or CELLS)
    except (rule_file.RuleError, ties.TieError, lef.LefError, pins.PinError, ValueError) as error:
        print(f"gridtmrgen: {error}", file=sys.stderr)
        return 1
    return 0

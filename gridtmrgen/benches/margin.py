# Strike margin of every output at its max_capacitance
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, strike
from .. import library, runner
from .strike import MARGIN, OVER, StrikeError

LIBERTY = Path("views") / "liberty"


def judge(cell, rows, over, cutoff_ps, limit_ff, axis_end_ff, margin=MARGIN):
    """Figures of one output: the widest case at its limit against the cut-off, and whether OVER times it breaks.

    A limit below the axis end must be the largest, so OVER times it, where
    that lies inside the table, must leave less than the margin. At the axis
    end nothing larger is legal, so it is not loose.
    """
    if not rows:
        raise StrikeError(f"{cell}: no strike case ran")
    top = strike.widest(rows)
    width = top["width_ps"] if top else 0.0
    figures = {"limit_ff": limit_ff, "width_ps": width, "margin_pct": 100 * (1 - width / cutoff_ps),
               "upsets": sum(row["upset"] for row in rows), "case": top["case"] if top else "all masked"}
    inside = OVER * limit_ff <= axis_end_ff
    if inside != (over is not None):
        raise StrikeError(f"{cell}: the case at {OVER:g} times the limit must run exactly where it lies inside "
                          f"the table ({OVER * limit_ff:.4g} fF against {axis_end_ff:g} fF)")
    figures["loose"] = 0
    if over is not None:
        over_width = over["width_ps"] or 0.0
        figures["over_ps"] = over_width
        figures["over_margin_pct"] = 100 * (1 - over_width / cutoff_ps)
        figures["loose"] = int(figures["over_margin_pct"] >= 100 * margin)
    return figures


def broadened(rows, cutoff_ps):
    """The least margin under the cut-off of a transient passed through a stage, and the chain that leaves it."""
    if not rows:
        raise StrikeError("no chain ran")
    passed = [row for row in rows if row["width_ps"] is not None]
    if not passed:
        return 100.0, "all masked"
    worst = max(passed, key=lambda row: row["width_ps"])
    return 100 * (1 - worst["width_ps"] / cutoff_ps), worst["chain"]


def summary(found):
    """The least margin, the outputs whose limit is not the largest, and the upsets, over every output."""
    if not found:
        raise StrikeError("no output was judged")
    least = min(found, key=lambda cell: found[cell]["margin_pct"])
    return {"margin_pct": found[least]["margin_pct"], "loose_limits": sum(each["loose"] for each in found.values()),
            "upsets": sum(each["upsets"] for each in found.values())}, least


def check(study, cell, cutoff_ps, limit, report=print):
    """Every case of a cell at its max_capacitance, and its widest case at OVER times that."""
    begun = time.monotonic()
    driver = strike.drivers([cell], study.netlist)[0]
    axis_end = strike.axis(cell)[-1]
    if not 0 < limit <= axis_end:
        raise StrikeError(f"{cell}: max_capacitance {limit:g} fF at {study.corner.name} lies outside its load axis, "
                          f"0 to {axis_end:g} fF")
    cases = study.cases(driver)
    rows = study.every(cases, limit)
    over = None
    top = strike.widest(rows)
    if OVER * limit <= axis_end:
        chosen = next((case for case in cases if top and case.name == top["case"]), None)
        over = {"width_ps": None} if chosen is None else study.run(chosen, OVER * limit)
    found = judge(cell, rows, over, cutoff_ps, limit, axis_end)
    report(f"{cell}: {found['width_ps']:.0f} ps at {limit:g} fF ({found['case']}), margin {found['margin_pct']:.1f} %"
           + (f", {found['over_ps']:.0f} ps at {OVER:g} times" if "over_ps" in found else "")
           + f", {len(cases)} cases in {time.monotonic() - begun:.0f} s")
    return found


def measure(corner, netlist, cells, kit, folder, workers, liberty=LIBERTY, report=print):
    """Every cell at its limit, and every stage through hvinv_x1, side by side on one pool of ngspice runs."""
    missing = [cell for cell in (strike.FIRST, *strike.STAGES) if cell not in cells]
    if missing:
        raise StrikeError(f"the chains through a stage need the limits of {', '.join(missing)}; name them too")
    limits = {cell: strike.pin_figure(cell, corner.name, library.cell(cell).output, "max_capacitance", liberty)
              for cell in cells}
    pins = {stage: strike.pin_figure(stage, corner.name, "A", "capacitance", liberty) for stage in strike.STAGES}
    cutoff = strike.cutoff_ps(corner, netlist, kit, Path(folder) / "cutoff", report)
    report(f"cut-off {cutoff:.0f} ps, bound {strike.bound_ps(cutoff):.0f} ps")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        study = strike.Study(corner, lambda cell: netlist, kit, Path(folder) / "strikes", pool)
        with ThreadPoolExecutor(max_workers=len(cells) + 1) as coordinators:
            chained = coordinators.submit(strike.chains, study, limits, pins, report)
            found = dict(zip(cells, coordinators.map(lambda cell: check(study, cell, cutoff, limits[cell], report),
                                                     cells)))
            rows = chained.result()
    figures, least = summary(found)
    figures["broadened_margin_pct"], worst = broadened(rows, cutoff)
    report(f"least margin {figures['margin_pct']:.1f} % on {least}, through a stage "
           f"{figures['broadened_margin_pct']:.1f} % on {worst}, {study.runs} strike runs")
    return cutoff, found, figures, rows


def cells(argv, netlist):
    if not argv:
        raise StrikeError("name the cells whose outputs to judge")
    unknown = [name for name in argv if name not in strike.OUTPUT_CELLS]
    if unknown:
        raise StrikeError(f"{', '.join(unknown)}: not a cell with an output; the cells are "
                          f"{', '.join(strike.OUTPUT_CELLS)}")
    if len(set(argv)) != len(argv):
        raise StrikeError("a cell is named twice")
    text = netlist.read_text()
    missing = [name for name in [*argv, strike.GUARD]
               if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise StrikeError(f"{netlist} does not define {', '.join(missing)}")
    return list(argv)


def main(argv=None):
    begun = time.monotonic()
    name = os.environ.get("SIGNOFF_CORNER", "?")
    lock = threading.Lock()

    def report(text):
        with lock:
            print(f"strike_margin {name}: {text}", file=sys.stderr, flush=True)

    try:
        name, vdd, folder, header, netlist, kit = bench.setting(StrikeError)
        if name not in strike.CORNERS:
            raise StrikeError(f"no corner {name}; the study knows {', '.join(strike.CORNERS)}")
        chosen = cells(sys.argv[1:] if argv is None else argv, netlist)
        corner = strike.Corner(name, vdd, tuple(runner.signoff(header)))
        cutoff, found, figures, rows = measure(corner, netlist, chosen, kit, folder, len(os.sched_getaffinity(0)),
                                               report=report)
    except StrikeError as error:
        report(f"failed: {error}")
        return 1
    print(f"cutoff_ps = {cutoff:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for cell, each in found.items():
        for key in ("limit_ff", "width_ps", "margin_pct", "over_ps"):
            if key in each:
                print(f"{cell}_{key} = {each[key]:.6g}")
    for row in rows:
        print(f"{row['chain']}_ps = {row['width_ps'] or 0:.6g}")
    report(f"done in {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

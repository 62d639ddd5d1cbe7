# Strike on the CK net of the extracted TMR cells
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from gridtmrgen import runner
from gridtmrgen.benches import strike

CELLS = ("hvtmrdff_x1", "hvttmrdff_tight_x1", "hvttmrdff_slow_x1")
TEMPLATE = CASES / "tmr_ck_strike.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / runner.KIT
OPTIONS = "reltol=1e-4"
WATCHED = {"q": "q", "q0": "xdut.q0", "q1": "xdut.q1", "q2": "xdut.q2"}

# The run is three decks, each starting from the node voltages where the one
# before ended: write 0 at 2 ns and raise D at 8 ns, strike CK at 14 ns, and
# write 1 at 24 ns. The writes step at most a fifth of the 100 ps input
# edges, and the strike its 5 ps rise time.
WRITE_STEP = 20e-12
STRIKE_STEP = strike.TAU_RISE_PS * 1e-12
STRIKE_START_NS = 13.5
STRIKE_NS = 14.0
STRIKE_STOP_NS = 17.0
STOP_NS = 34.0


@pytest.fixture(scope="module")
def netlists():
    for cell in CELLS:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.exists():
            pytest.fail(f"{gds} is missing; run make cells first")
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    done = subprocess.run(["signoff", "extract", "signoff/hvlib.toml", *CELLS], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}


def phase(cell, corner, netlist, name, begin_ns, stop_ns, step, stimulus, measures, state=None, event=None):
    process, vdd, temp = strike.CORNERS[corner]
    fields = {"ckin": f"{vdd:g}", "din": "0", "strike": "", "stimulus": name} | stimulus
    text = TEMPLATE.read_text().format(cell=cell, phase=name, vdd=f"{vdd:g}", measures="\n".join(measures), **fields)
    title, lines, control = runner.template(TEMPLATE, text, ("measures",))
    return runner.Deck(title, tuple(runner.models(process, temp, vdd, KIT)), (netlist,), lines, control["measures"],
                       stop=(stop_ns - begin_ns) * 1e-9, step=step, start_step=1e-12, state=state or {},
                       options=OPTIONS, event=event, save="nodes.txt")


def simulate(deck, folder):
    wanted = [line.split()[2] for line in deck.control if line.startswith("meas ")]
    values, result = runner.simulate(deck, folder, KIT, wanted)
    return values, runner.read_nodes(result.folder / "nodes.txt")


def run(cell, corner, netlist, folder):
    vdd = strike.CORNERS[corner][1]
    print(f"{cell} ck strike: {corner} running", flush=True)

    # write 0, then raise D
    inputs = {"ckin": f"PWL(0 {vdd:g} 2n {vdd:g} 2.1n 0 6n 0 6.1n {vdd:g})",
              "din": f"PWL(0 {vdd:g} 8n {vdd:g} 8.1n 0)"}
    deck = phase(cell, corner, netlist, "write 0 at 2 ns, D rises at 8 ns", 0.0, STRIKE_START_NS, WRITE_STEP, inputs,
                 [f"meas tran before max v(q) from=12n to={STRIKE_START_NS:g}n"])
    found, nodes = simulate(deck, folder / "write0")

    # strike the idle CK, with D still opposite Q
    at = STRIKE_NS - STRIKE_START_NS
    source = f"istrike vdd ck EXP(0 {strike.peak_current_ma(1000.0):.6g}m {at:g}n 5p {at:g}n 150p)"
    ends = STRIKE_STOP_NS - STRIKE_START_NS
    measures = [f"meas tran ck_peak max v(ck) from={at:g}n to={at + 2:g}n"]
    measures += [f"meas tran {name}_max max v({node}) from={at:g}n to={ends:g}n" for name, node in WATCHED.items()]
    deck = phase(cell, corner, netlist, f"strike at {STRIKE_NS:g} ns", STRIKE_START_NS, STRIKE_STOP_NS, STRIKE_STEP,
                 {"strike": source}, measures, nodes, strike.window(at))
    values, nodes = simulate(deck, folder / "strike")
    found |= values

    # hold until the write of 1 at 24 ns, then take the copies at the end
    begin = STRIKE_STOP_NS
    clock = f"PWL(0 {vdd:g} {24 - begin:g}n {vdd:g} {24.1 - begin:g}n 0 {28 - begin:g}n 0 {28.1 - begin:g}n {vdd:g})"
    measures = [f"meas tran {name}_late max v({node}) from=0 to={23.9 - begin:g}n" for name, node in WATCHED.items()]
    measures += [f"meas tran {name}_end find v({node}) at={STOP_NS - begin:g}n" for name, node in WATCHED.items()]
    deck = phase(cell, corner, netlist, "write 1 at 24 ns", begin, STOP_NS, WRITE_STEP, {"ckin": clock}, measures,
                 nodes)
    values, _ = simulate(deck, folder / "write1")
    found |= values
    for name in WATCHED:
        found[f"{name}_max"] = max(found[f"{name}_max"], found.pop(f"{name}_late"))
    return found


# R2: CK idle low, D = 1 and Q = 0, the state a configuration bit waits in
@pytest.mark.parametrize("cell", CELLS)
def test_ck_strike_leaves_every_copy(cell, netlists, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(run, cell, corner, netlists[cell], tmp_path / corner)
                   for corner in strike.CORNERS}
        values = {corner: future.result() for corner, future in futures.items()}
    for corner, found in values.items():
        vdd = strike.CORNERS[corner][1]
        print(f"{corner}: CK peak {found['ck_peak']:.2f} V, Q and copies at most "
              f"{max(found[name] for name in ('q_max', 'q0_max', 'q1_max', 'q2_max')):.3f} V")

        # the strike must really cross VDD/2 on CK
        assert found["ck_peak"] > vdd / 2
        assert found["before"] < 0.1 * vdd
        for name in ("q_max", "q0_max", "q1_max", "q2_max"):
            assert found[name] < vdd / 2, f"{corner}: {name} = {found[name]:.2f} V"

        # the legal write after the strike reaches every copy
        for name in ("q_end", "q0_end", "q1_end", "q2_end"):
            assert found[name] > 0.9 * vdd, f"{corner}: {name} = {found[name]:.2f} V"

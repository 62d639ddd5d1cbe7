import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from gridtmrgen import strike

NAMES = ["ck_peak", "before", "q_max", "q0_max", "q1_max", "q2_max", "q_end", "q0_end", "q1_end", "q2_end"]


CELLS = ("hvtmrdff_x1", "hvttmrdff_tight_x1", "hvttmrdff_slow_x1")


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


def run(cell, corner, netlist, folder):
    process, vdd, temp = strike.CORNERS[corner]
    deck = (CASES / "tmr_ck_strike.sp").read_text().format(
        process=process, vdd=vdd, temp=temp, netlist=netlist, cell=cell,
        peak_ma=f"{strike.peak_current_ma(1000.0):.6g}")
    print(f"{cell} ck strike: {corner} running", flush=True)
    return strike.simulate(folder, deck, NAMES)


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

# The strike decks' largest step against a 5 ps run
from concurrent.futures import ThreadPoolExecutor

import pytest

from gridtmrgen import runner
from gridtmrgen.benches import strike

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"
FINE_PS = 5.0
TOLERANCE_PS = 5.0

# cell, corner, state, struck net and load in fF: an output and an inner net of
# each kind of cell, one strike that flips a flip-flop, and each corner
CASES = [
    ("hvinv_x1", "tt", "0", "Y", 75.0),
    ("hvbuf_x2", "ss", "1", "an", 150.0),
    ("hvmaj3_x1", "tt", "011", "out", 75.0),
    ("hvggf_x1", "ss", "1", "Y", 40.0),
    ("hvggf_x1", "tt", "0", "c", 40.0),
    ("hvdff_x1", "tt", "d0ck1q1", "Q", 40.0),
    ("hvdff_x1", "ss", "d0ck0q1", "Q", 40.0),
    ("hvtmrdff_x1", "tt", "110", "Q", 40.0),
    ("hvtmrdff_x1", "ss", "011", "xvote_out", 40.0),
]


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Each case run at the study's step and at 5 ps."""
    assert EXTRACTED.is_dir(), f"no {EXTRACTED}; run make extract"
    kit = strike.pdk()
    folder = tmp_path_factory.mktemp("steps")
    found = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for step in (strike.STEP_PS, FINE_PS):
            for corner in strike.CORNERS:
                study = strike.Study(strike.Corner.of(corner, kit), lambda name: EXTRACTED / f"{name}.spice", kit,
                                     folder / f"{corner}_{step:g}ps", pool, step_ps=step)
                chosen = []
                for cell, where, state, net, load in CASES:
                    if where != corner:
                        continue
                    driver = strike.drivers([cell], study.netlist)[0]
                    picked = next(each for each in driver.states if each.name == state)
                    nodes = study.state(driver, picked)
                    level = strike.levels(driver, picked, nodes, study.vdd, [net])[net]
                    chosen.append((strike.Case(driver, picked, net, level), load))
                rows = pool.map(lambda pair: study.run(*pair), chosen)
                found |= {(step, row["case"], corner): row for row in rows}
    return found


@pytest.mark.parametrize("cell, corner, state, net, load", CASES)
def test_step_keeps_the_outcome_and_width(outcomes, cell, corner, state, net, load):
    name = f"{cell}_{state}_{net.lower()}"
    coarse, fine = outcomes[(strike.STEP_PS, name, corner)], outcomes[(FINE_PS, name, corner)]
    widths = [f"{row['width_ps']:.1f} ps" if row["width_ps"] is not None else "no width" for row in (coarse, fine)]
    print(f"{name} at {corner}, {load:g} fF: {widths[0]} at a {strike.STEP_PS:g} ps step, {widths[1]} at "
          f"{FINE_PS:g} ps, upset {coarse['upset']} and {fine['upset']}")
    assert coarse["upset"] == fine["upset"]
    assert (coarse["width_ps"] is None) == (fine["width_ps"] is None)
    if fine["width_ps"] is not None:
        assert abs(coarse["width_ps"] - fine["width_ps"]) <= TOLERANCE_PS

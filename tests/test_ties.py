# Tests of the tie distance check
import tomllib

import klayout.db as kdb
import pytest

from conftest import CASES, PARAMS, RULES
from gridtmrgen import rules
from gridtmrgen.layout import build, canvas, ties

CASE_LIST = tomllib.loads((CASES / "ties.toml").read_text())["case"]


def case_layout(case):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    activ, psd, nwell = (layout.layer(*layer) for layer in (ties.ACTIV, ties.PSD, ties.NWELL))
    groups = {"ptie": (activ, psd), "pdiff": (activ, psd), "ntie": (activ,), "ndiff": (activ,), "nwell": (nwell,)}
    for kind, layers in groups.items():
        for box in case.get(kind, []):
            for layer in layers:
                cell.shapes(layer).insert(kdb.DBox(*box))
    return layout


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_tie_cases(case):
    layout = case_layout(case)
    if case["passes"]:
        ties.check(layout, "case", case["limit"])
        return
    with pytest.raises(ties.TieError) as error:
        ties.check(layout, "case", case["limit"])
    if "far" in case:
        x, y = case["far"]
        assert f"{x:.3f}" in str(error.value)


def test_no_activ():
    layout = kdb.Layout()
    layout.create_cell("case")
    with pytest.raises(ties.TieError, match="no Activ"):
        ties.check(layout, "case", 10.0)


def test_missing_cell():
    with pytest.raises(ties.TieError, match="no cell other"):
        ties.check(case_layout(CASE_LIST[0]), "other", 10.0)


def test_worst_distance_of_a_case():
    layout = case_layout(CASE_LIST[0])
    assert ties.worst_distance(layout, "case", 0.005, 20.0) == pytest.approx(10.0)


# the generator refuses hvdff_x1 one grid step inside its own worst distance
def test_generator_refuses_cell_past_tie_distance(tmp_path):
    loaded = rules.load(RULES)
    params = rules.load_params(PARAMS)
    build.build_cell("hvdff_x1", loaded, canvas.make_factory(loaded), tmp_path, params)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "hvdff_x1.gds"))
    worst = ties.worst_distance(layout, "hvdff_x1", loaded["grid"], loaded["ties.max_distance"])

    # hand figure: the NFET row tops out at 0.99 + 0.76 um and the substrate tie ends at 0.405 um
    assert worst == pytest.approx(0.99 + 0.76 - 0.405, abs=loaded["grid"])

    text = RULES.read_text().replace("max_distance = { value = 10.0", f"max_distance = {{ value = {worst - 0.005:.3f}")
    tight_path = tmp_path / "tight.toml"
    tight_path.write_text(text)
    tight = rules.load(tight_path)
    with pytest.raises(ties.TieError, match="farther than"):
        build.build_cell("hvdff_x1", tight, canvas.make_factory(tight), tmp_path / "tight", params)

    text = RULES.read_text().replace("max_distance = { value = 10.0", f"max_distance = {{ value = {worst:.3f}")
    tight_path.write_text(text)
    exact = rules.load(tight_path)
    build.build_cell("hvdff_x1", exact, canvas.make_factory(exact), tmp_path / "exact", params)


def test_worst_distance_of_a_tap():
    layout = case_layout({"ptie": [[0.0, 0.0, 1.0, 0.5]], "ntie": [[0.0, 5.0, 1.0, 5.5]], "nwell": [[-1, 4, 2, 6]]})
    assert ties.worst_distance(layout, "case", 0.005, 20.0) is None

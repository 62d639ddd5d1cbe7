# Tests of the lock bit's copy spacing in the routed block
import re

import klayout.db as kdb
import pytest

from conftest import CASES
from gridtmrgen.benches import spacing
from gridtmrgen.layout import ties

# stand-in masters, 4 um wide: a flip-flop and a wider-diffusion guard gate
MASTERS = {
    "ff": {"ndiff": (0.5, 0.5, 3.5, 1.26), "pdiff": (0.5, 4.0, 3.5, 4.76)},
    "gg": {"ndiff": (0.2, 0.5, 3.8, 1.26), "pdiff": (0.2, 4.0, 3.8, 4.76)},
}


def write_masters(folder):
    for name, boxes in MASTERS.items():
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*spacing.BOUNDARY)).insert(kdb.DBox(0, 0, 4.0, 5.88))
        cell.shapes(layout.layer(*ties.ACTIV)).insert(kdb.DBox(*boxes["ndiff"]))
        for layer in (ties.ACTIV, ties.PSD):
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*boxes["pdiff"]))
        layout.write(str(folder / f"{name}.gds"))


def write_block(def_text, folder, drop=None):
    """The block's GDS as a flow would write it: the DEF's components placed in the top cell."""
    components = spacing.def_components(def_text)
    copies = [[(name, placed)] for name, placed in components.items() if name != drop]
    layout = spacing.block_layout(copies, folder, "parts")
    block = kdb.Layout()
    block.dbu = 0.001
    top = block.create_cell("caseblock")
    for name in ("ff", "gg"):
        block.read(str(folder / f"{name}.gds"))
    for k in range(len(copies)):
        for instance in layout.cell(f"parts_copy{k}").each_inst():
            top.insert(kdb.DCellInstArray(block.cell(instance.cell.name).cell_index(), instance.dcplx_trans))
    path = folder / "block.gds"
    block.write(str(path))
    return path


def case(tmp_path, name, text=None, drop=None):
    write_masters(tmp_path)
    text = text if text is not None else (CASES / name).read_text()
    (tmp_path / "block.def").write_text(text)
    return tmp_path / "block.def", write_block(text, tmp_path, drop)


def test_least_of_the_three_pairs(tmp_path):
    def_path, gds_path = case(tmp_path, "lock_row.def")
    result, copies = spacing.measure_block(def_path, gds_path, tmp_path)
    assert result.distance_um == pytest.approx(5.5, abs=1e-9)
    assert {copy.cell for copy in result.copies} == {"caseblock_lock_copy1", "caseblock_lock_copy2"}
    assert [len(members) for members in copies] == [3, 3, 3]


def test_least_pair_in_the_other_order(tmp_path):
    text = (CASES / "lock_row.def").read_text()
    swapped = re.sub(r"lock_(\w\w)([02])\b", lambda match: f"lock_{match[1]}{2 - int(match[2])}", text)
    def_path, gds_path = case(tmp_path, None, swapped)
    result, _ = spacing.measure_block(def_path, gds_path, tmp_path)
    assert result.distance_um == pytest.approx(5.5, abs=1e-9)
    assert {copy.cell for copy in result.copies} == {"caseblock_lock_copy0", "caseblock_lock_copy1"}


def test_flipped_row_faces_the_nwell(tmp_path):
    def_path, gds_path = case(tmp_path, "lock_flipped.def")
    result, _ = spacing.measure_block(def_path, gds_path, tmp_path)
    assert result.distance_um == pytest.approx(2.24, abs=1e-9)
    assert result.kind == "P+"


def test_just_inside_the_rule(tmp_path):
    text = (CASES / "lock_row.def").read_text().replace("( 34700 0 )", "( 34190 0 )")
    def_path, gds_path = case(tmp_path, None, text)
    result, _ = spacing.measure_block(def_path, gds_path, tmp_path)
    assert result.distance_um == pytest.approx(4.99, abs=1e-9)


def test_missing_copy_refused(tmp_path):
    text = "\n".join(line for line in (CASES / "lock_row.def").read_text().splitlines() if "lock_ff2" not in line)
    def_path, gds_path = case(tmp_path, None, text)
    with pytest.raises(spacing.SpacingError, match="copy 2 holds lock_gc2, lock_gd2, not one each"):
        spacing.measure_block(def_path, gds_path, tmp_path)


def test_other_lock_cells_are_no_copy(tmp_path):
    text = (CASES / "lock_row.def").read_text().replace("- other ff", "- lock_buf0 ff")
    def_path, gds_path = case(tmp_path, None, text)
    result, copies = spacing.measure_block(def_path, gds_path, tmp_path)
    assert result.distance_um == pytest.approx(5.5, abs=1e-9)
    assert "lock_buf0" not in [name for members in copies for name, _ in members]


def test_copy_with_a_member_twice_refused(tmp_path):
    text = (CASES / "lock_row.def").read_text().replace("- lock_gd2 gg", "- lock_ff2 ff", 1)
    def_path, gds_path = case(tmp_path, None, text)
    with pytest.raises(spacing.SpacingError, match="copy 2 holds lock_ff2, lock_gc2, not one each"):
        spacing.measure_block(def_path, gds_path, tmp_path)


def test_instance_missing_from_gds_refused(tmp_path):
    def_path, gds_path = case(tmp_path, "lock_row.def", drop="lock_gc1")
    with pytest.raises(spacing.SpacingError, match="where the DEF places lock_gc1"):
        spacing.measure_block(def_path, gds_path, tmp_path)


def test_cut_def_refused(tmp_path):
    text = (CASES / "lock_row.def").read_text()
    write_masters(tmp_path)
    (tmp_path / "block.def").write_text(text[:text.index("END COMPONENTS")])
    with pytest.raises(spacing.SpacingError, match="cut off or is not DEF"):
        spacing.measure_block(tmp_path / "block.def", tmp_path / "block.gds", tmp_path)


def test_unknown_orientation_refused(tmp_path):
    text = (CASES / "lock_row.def").read_text().replace("( 0 0 ) N", "( 0 0 ) W")
    write_masters(tmp_path)
    (tmp_path / "block.def").write_text(text)
    with pytest.raises(spacing.SpacingError, match="orientation W"):
        spacing.measure_block(tmp_path / "block.def", tmp_path / "none.gds", tmp_path)


def test_bench_prints_the_figure(tmp_path, capsys):
    def_path, gds_path = case(tmp_path, "lock_row.def")
    assert spacing.main_block(def_path, gds_path, tmp_path) == 0
    assert "lock_um = 5.5" in capsys.readouterr().out

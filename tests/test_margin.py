# Tests of the strike_margin bench
import pytest

from gridtmrgen.benches import margin, strike

CUTOFF = 1625.0
BOUND = strike.bound_ps(CUTOFF)


def rows(*widths):
    return [{"case": f"c{n}", "width_ps": width, "upset": False, "load_ff": 40.0} for n, width in enumerate(widths)]


@pytest.mark.parametrize("width, margin_pct", [(BOUND - 0.5, 10.03), (BOUND + 0.5, 9.97)])
def test_margin_just_either_side_of_ten_percent(width, margin_pct):
    found = margin.judge("hvinv_x1", rows(width), None, CUTOFF, 75.0, 75.0)
    assert found["margin_pct"] == pytest.approx(margin_pct, abs=0.005)


@pytest.mark.parametrize("widths", [(1200.0, 1400.0), (1400.0, 1200.0), (None, 1400.0, 1200.0)])
def test_widest_case_in_both_orders(widths):
    found = margin.judge("hvinv_x1", rows(*widths), None, CUTOFF, 75.0, 75.0)
    assert found["width_ps"] == 1400.0 and found["case"] == f"c{widths.index(1400.0)}"


def test_all_masked_leaves_the_whole_cut_off():
    found = margin.judge("hvinv_x4", rows(None, None), None, CUTOFF, 300.0, 300.0)
    assert found["margin_pct"] == 100.0 and found["case"] == "all masked"


@pytest.mark.parametrize("over, loose", [(BOUND + 0.5, 0), (BOUND - 0.5, 1), (None, 1)])
def test_over_the_limit_must_break_the_margin(over, loose):
    found = margin.judge("hvinv_x1", rows(1400.0), {"width_ps": over}, CUTOFF, 43.4, 75.0)
    assert found["loose"] == loose


def test_over_run_only_inside_the_table():
    with pytest.raises(strike.StrikeError, match="exactly where it lies inside the table"):
        margin.judge("hvinv_x1", rows(1400.0), None, CUTOFF, 43.4, 75.0)
    with pytest.raises(strike.StrikeError, match="exactly where it lies inside the table"):
        margin.judge("hvinv_x4", rows(700.0), {"width_ps": 900.0}, CUTOFF, 300.0, 300.0)


@pytest.mark.parametrize("limit, inside", [(60.0, True), (60.01, False)])
def test_over_run_at_the_axis_end(limit, inside):
    over = {"width_ps": 1700.0} if inside else None
    found = margin.judge("hvinv_x1", rows(1400.0), over, CUTOFF, limit, 75.0)
    assert ("over_ps" in found) == inside


def test_no_case_fails():
    with pytest.raises(strike.StrikeError, match="no strike case ran"):
        margin.judge("hvinv_x1", [], None, CUTOFF, 75.0, 75.0)


def figures(margin_pct, loose=0, upsets=0):
    return {"margin_pct": margin_pct, "loose": loose, "upsets": upsets}


@pytest.mark.parametrize("first, second", [(12.0, 30.0), (30.0, 12.0)])
def test_summary_takes_the_least_margin_in_both_orders(first, second):
    found, least = margin.summary({"hvinv_x1": figures(first, 1), "hvbuf_x2": figures(second, 0, 3)})
    assert found == {"margin_pct": 12.0, "loose_limits": 1, "upsets": 3}
    assert least == ("hvinv_x1" if first < second else "hvbuf_x2")


def test_summary_of_nothing_fails():
    with pytest.raises(strike.StrikeError, match="no output was judged"):
        margin.summary({})


def test_cells_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} A Y VDD VSS\n.ends\n" for name in ("hvinv_x1", "hvggf_x1",
                                                                                 "hvmaj3_x1")))
    assert margin.cells(["hvinv_x1"], netlist) == ["hvinv_x1"]
    with pytest.raises(strike.StrikeError, match="name the cells"):
        margin.cells([], netlist)
    with pytest.raises(strike.StrikeError, match="hvtap: not a cell with an output"):
        margin.cells(["hvtap"], netlist)
    with pytest.raises(strike.StrikeError, match="named twice"):
        margin.cells(["hvinv_x1", "hvinv_x1"], netlist)
    with pytest.raises(strike.StrikeError, match="does not define hvbuf_x2"):
        margin.cells(["hvbuf_x2"], netlist)


@pytest.mark.parametrize("signoff_cell", ["hvinv_x1 A Y VDD VSS"])
def test_main_fails_without_the_guard_gate(signoff_environment, capsys):
    assert margin.main(["hvinv_x1"]) == 1
    assert "does not define hvggf_x1" in capsys.readouterr().err


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert margin.main(["hvinv_x1"]) == 1
    assert "run the bench through signoff" in capsys.readouterr().err


def chain_rows(*widths):
    return [{"chain": f"k{n}", "width_ps": width} for n, width in enumerate(widths)]


@pytest.mark.parametrize("widths", [(1500.0, 1800.0), (1800.0, 1500.0), (None, 1800.0)])
def test_widest_chain_in_both_orders(widths):
    margin_pct, worst = margin.broadened(chain_rows(*widths), CUTOFF)
    assert margin_pct == pytest.approx(100 * (1 - 1800.0 / CUTOFF)) and worst == f"k{widths.index(1800.0)}"


def test_chains_all_masked_or_none():
    assert margin.broadened(chain_rows(None, None), CUTOFF) == (100.0, "all masked")
    with pytest.raises(strike.StrikeError, match="no chain ran"):
        margin.broadened([], CUTOFF)

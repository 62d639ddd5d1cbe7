# Tests of the strike width study and its limits
import math
import textwrap
from pathlib import Path

import pytest

from conftest import CASES
from gridtmrgen import library, runner
from gridtmrgen.benches import strike
from gridtmrgen.views import liberty

ROOT = Path(__file__).resolve().parent.parent
TT = strike.Corner("tt", 3.3, (".lib /pdk/cornerMOShv.lib mos_tt",))
MAJORITY_TEXT = (CASES / "strike_maj3.spice").read_text()
NETLIST = Path("/x/cells.spice")


def fixture(cell):
    return CASES / ("strike_tmr.spice" if cell == "hvtmrdff_x1" else "strike_maj3.spice")


def driver(cell):
    return strike.drivers([cell], fixture)[0]


def case(cell, state, net, level):
    chosen = driver(cell)
    return strike.Case(chosen, next(each for each in chosen.states if each.name == state), net, level)


FLOP_HIGH = case("hvdff_x1", "d0ck1q1", "Q", "high")
FLOP_HELD = case("hvdff_x1", "d0ck0q1", "Q", "high")


def parse(name, chosen):
    return runner.parse((CASES / name).read_text(), strike.names(chosen), strike.StrikeError)


# drivers of the cell table
def test_every_output_has_a_driver(tmp_path):
    tmr = (CASES / "strike_tmr.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(tmr.replace("hvtmrdff_x1", name) for name in ("hvtmrdff_x1", "hvttmrdff_tight_x1",
                                                                            "hvttmrdff_slow_x1")))
    chosen = strike.drivers(strike.OUTPUT_CELLS, lambda name: netlist)
    print(f"drivers: {', '.join(f'{each.cell} ({len(each.states)} states)' for each in chosen)}")
    assert [each.cell for each in chosen] == [entry.name for entry in library.CELLS if entry.output]
    assert "hvbuf_x4" in strike.OUTPUT_CELLS and "hvtap" not in strike.OUTPUT_CELLS


def test_cell_without_output_refused():
    with pytest.raises(strike.StrikeError, match="hvfill_1 has no output"):
        strike.drivers(["hvfill_1"], lambda name: NETLIST)


def test_logic_states():
    assert [state.name for state in driver("hvmaj3_x1").states] == ["000", "001", "010", "011", "100", "101", "110",
                                                                    "111"]
    assert [state.name for state in driver("hvtiehi").states] == ["static"]
    assert driver("hvmaj3_x1").level(driver("hvmaj3_x1").states[3]) == 1
    assert driver("hvinv_x1").level(driver("hvinv_x1").states[0]) == 1


@pytest.mark.parametrize("name, pinned, kept", [
    ("d0ck0q1", {"Q": 1, "slv": 0, "mst": 0}, ("slv",)),
    ("d1ck0q0", {"Q": 0, "slv": 1, "mst": 1}, ("slv",)),
    ("d0ck1q1", {"Q": 1, "slv": 0, "mst": 1}, ("mst", "slv")),
    ("d1ck1q0", {"Q": 0, "slv": 1, "mst": 0}, ("mst", "slv")),
])
def test_plain_flop_states(name, pinned, kept):
    found = {state.name: state for state in driver("hvdff_x1").states}
    assert len(found) == 8
    assert found[name].pinned == pinned and found[name].kept == kept


def test_tmr_states_strike_every_net_outside_the_copies():
    chosen = driver("hvtmrdff_x1")
    state = next(each for each in chosen.states if each.name == "110")
    assert state.inputs == {"D": 0, "CK": 0} and state.pinned == {"q0": 1, "q1": 1, "q2": 0}
    assert state.kept == ("q0", "q1", "q2") and chosen.level(state) == 1
    assert chosen.nets(state, []) == ["xvote_out", "xvote_x", "xvote_px", "xvote_n1", "xvote_p1", "Q"]


def test_every_net_but_rails_and_inputs():
    ports, body = strike.subcircuit(MAJORITY_TEXT, "hvmaj3_x1", "strike_maj3.spice")
    every = strike.nets_of(body)
    assert driver("hvmaj3_x1").nets(driver("hvmaj3_x1").states[0], every) == ["Y", "out", "x", "px", "n1", "p1"]


# netlists
def test_probe_brings_out_the_struck_net():
    text = strike.probe("hvmaj3_x1", ("A", "B", "C", "Y", "VDD", "VSS"), ["out"], MAJORITY_TEXT, "strike_maj3.spice")
    assert text.splitlines()[0] == ".subckt probe_hvmaj3_x1 A B C Y VDD VSS out"
    assert text.count("sg13_hv_") == 12 and text.endswith(".ends")


def test_probe_missing_net():
    with pytest.raises(strike.StrikeError, match="has no net pz"):
        strike.probe("hvmaj3_x1", ("A", "B", "C", "Y", "VDD", "VSS"), ["pz"], MAJORITY_TEXT, "strike_maj3.spice")


def test_probe_wrong_ports():
    with pytest.raises(strike.StrikeError, match="has ports A B C Y VDD VSS, not A B Y C VDD VSS"):
        strike.probe("hvmaj3_x1", ("A", "B", "Y", "C", "VDD", "VSS"), ["out"], MAJORITY_TEXT, "strike_maj3.spice")


def test_probe_missing_subcircuit():
    with pytest.raises(strike.StrikeError, match="holds no subcircuit hvtmrdff_x1"):
        strike.subcircuit(MAJORITY_TEXT, "hvtmrdff_x1", "strike_maj3.spice")
    with pytest.raises(strike.StrikeError, match="has no .ends"):
        strike.subcircuit(MAJORITY_TEXT.replace(".ends hvmaj3_x1", ""), "hvmaj3_x1", "strike_maj3.spice")


def test_nets_of_device_kinds():
    body = ["X1 a b c d sg13_hv_nmos w=1u", "M2 e f g h nch", "C3 a i 1f", "* x9 z z z model", "R4 j k 10"]
    assert strike.nets_of(body) == ["a", "b", "c", "d", "e", "f", "g", "h", "i", "j", "k"]


# decks
NODES = {"vdd": 3.3, "out": 3.3, "xdut.mst": 3.3, "xdut.slv": 0.0, "xdut.mfb": 0.0}


def test_state_deck_pins_the_stored_nets():
    chosen = driver("hvdff_x1")
    state = next(each for each in chosen.states if each.name == "d0ck1q1")
    text = strike.state_deck(chosen, state, TT, NETLIST).text()
    assert "xdut 0 vdd out vdd 0 hvdff_x1" in text
    assert ".ic v(out)=3.3" in text and ".ic v(xdut.slv)=0" in text and ".ic v(xdut.mst)=3.3" in text
    assert "wrnodev nodes.txt" in text and "uic" not in text


@pytest.mark.parametrize("net, level, source", [
    ("Q", "high", "istrike out 0 EXP("), ("mfb", "low", "istrike vdd s_mfb EXP("), ("mst", "high", "istrike s_mst 0 EXP(")])
def test_deck_strikes_away_from_the_level(net, level, source):
    chosen = case("hvdff_x1", "d0ck1q1", net, level)
    deck = strike.deck(TT, chosen, NETLIST, ".subckt probe_hvdff_x1\n.ends", NODES, 30.0)
    text = deck.text()
    assert source in text and "cload out 0 30f" in text
    assert f"tran 1.0000e-12 6.000000000e-09 0 {strike.STEP_PS * 1e-12:.4e}" in text
    assert deck.event == pytest.approx((1e-9, 1.4e-9))
    if net == "Q":
        assert "xdut 0 vdd out vdd 0 hvdff_x1" in text and "probe_" not in text.split("* measures")[0]
    else:
        assert f"xdut 0 vdd out vdd 0 s_{net} probe_hvdff_x1" in text
        assert f".ic v(s_{net})=" in text and f".ic v(xdut.{net})" not in text


def test_deck_measures_the_stored_nets():
    text = strike.deck(TT, FLOP_HIGH, NETLIST, "", NODES, 30.0).text()
    for name in strike.names(FLOP_HIGH):
        assert f"meas tran {name} " in text
    assert "meas tran end_slv find v(xdut.slv) at=5.999n" in text
    assert text.index("end_out find") < text.index("if end_out > half")


def test_peak_current():
    assert strike.peak_current_ma(1000.0) == pytest.approx(1000.0 / 145.0)


def test_template_without_measures(tmp_path):
    template = tmp_path / "strike.sp"
    template.write_text("* title\nvvdd vdd 0 {vdd}\n")
    with pytest.raises(strike.StrikeError, match="has no group measures"):
        strike.fill(template, vdd=3.3)
    template.write_text("vvdd vdd 0 {vdd}\n* measures\n")
    with pytest.raises(strike.StrikeError, match="does not begin with a title line"):
        strike.fill(template, vdd=3.3)


# the state a case starts from
def state_nodes(out=3.3, mst=3.3, slv=0.0):
    return {"out": out, "xdut.mst": mst, "xdut.slv": slv, "xdut.q": out}


@pytest.mark.parametrize("out, passes", [(2.971, True), (2.969, False), (3.629, True), (3.631, False)])
def test_state_output_at_its_rail(out, passes):
    chosen = driver("hvdff_x1")
    state = next(each for each in chosen.states if each.name == "d0ck1q1")
    if passes:
        strike.check_state(chosen, state, state_nodes(out=out), 3.3)
    else:
        with pytest.raises(strike.StrikeError, match="more than 10% of VDD from its rail"):
            strike.check_state(chosen, state, state_nodes(out=out), 3.3)


@pytest.mark.parametrize("mst, passes", [(1.651, True), (1.649, False)])
def test_state_stored_net_on_its_side(mst, passes):
    chosen = driver("hvdff_x1")
    state = next(each for each in chosen.states if each.name == "d0ck1q1")
    if passes:
        strike.check_state(chosen, state, state_nodes(mst=mst), 3.3)
    else:
        with pytest.raises(strike.StrikeError, match="mst rests at 1.649 V, not high"):
            strike.check_state(chosen, state, state_nodes(mst=mst), 3.3)


def test_state_without_a_voltage():
    chosen = driver("hvdff_x1")
    state = next(each for each in chosen.states if each.name == "d0ck1q1")
    nodes = state_nodes()
    del nodes["xdut.slv"]
    with pytest.raises(strike.StrikeError, match="no voltage of slv"):
        strike.check_state(chosen, state, nodes, 3.3)


@pytest.mark.parametrize("volts, level", [(1.651, "high"), (1.649, "low")])
def test_struck_level_from_the_state(volts, level):
    chosen = driver("hvinv_x1")
    assert strike.levels(chosen, chosen.states[0], {"out": volts}, 3.3, ["Y"]) == {"Y": level}


def test_struck_net_without_a_voltage():
    chosen = driver("hvbuf_x2")
    with pytest.raises(strike.StrikeError, match="no voltage of the struck net an"):
        strike.levels(chosen, chosen.states[0], {"out": 0.0}, 3.3, ["an", "Y"])


def test_case_starts_from_the_state_with_its_net_brought_out():
    chosen = case("hvdff_x1", "d0ck1q1", "mst", "high")
    assert strike.started(chosen, NODES) == {"vdd": 3.3, "out": 3.3, "s_mst": 3.3, "xdut.slv": 0.0,
                                             "xdut.mfb": 0.0}


# outcome of one strike
def test_width_of_a_strike_that_returns():
    values = parse("strike_returned.txt", FLOP_HIGH)
    row = strike.outcome(values, FLOP_HIGH, 3.3, 75.0)
    print(f"fixture: {row['case']} {row['width_ps']:.0f} ps, peak {row['peak_v']:.2f} V")
    assert row["width_ps"] == pytest.approx((values["back"] - values["away"]) * 1e12)
    assert not row["upset"] and row["load_ff"] == 75.0


def test_strike_that_flips_the_stored_value_is_no_width():
    row = strike.outcome(parse("strike_upset.txt", FLOP_HELD), FLOP_HELD, 3.3, 75.0)
    print(f"fixture: {row['case']} flipped {row['flipped']}")
    assert row["upset"] and row["width_ps"] is None and row["flipped"] == ["slv"]
    assert strike.widest([row]) is None


def test_flipped_kept_net_with_output_back_is_an_upset():
    values = parse("strike_returned.txt", FLOP_HIGH)
    values["end_mst"] = 0.1
    row = strike.outcome(values, FLOP_HIGH, 3.3, 75.0)
    assert row["upset"] and row["flipped"] == ["mst"] and row["width_ps"] is None


def test_flop_output_still_away_with_every_stored_net_kept_is_undecided():
    values = parse("strike_returned.txt", FLOP_HIGH)
    values["end_out"] = 1.0
    with pytest.raises(strike.StrikeError, match="the run is too short to decide"):
        strike.outcome(values, FLOP_HIGH, 3.3, 75.0)


def logic_values(end=0.0, swing=3.0):
    return {"peak": 9.0, "swing": swing, "rest_out": 0.0, "end_out": end, "away": 1.01e-9, "back": 2.01e-9}


def test_logic_cell_that_does_not_return_is_undecided():
    chosen = case("hvinv_x1", "1", "Y", "low")
    assert strike.outcome(logic_values(), chosen, 3.3, 10.0)["width_ps"] == pytest.approx(1000.0)
    with pytest.raises(strike.StrikeError, match="not back at its rail, with no stored net flipped"):
        strike.outcome(logic_values(end=1.7), chosen, 3.3, 10.0)


def test_masked_strike():
    chosen = case("hvinv_x1", "1", "Y", "low")
    values = logic_values(swing=1.6)
    del values["away"], values["back"]
    assert strike.outcome(values, chosen, 3.3, 10.0)["width_ps"] is None


@pytest.mark.parametrize("kind", ["away", "back"])
def test_crossing_without_its_time(kind):
    values = parse("strike_returned.txt", FLOP_HIGH)
    del values[kind]
    with pytest.raises(strike.StrikeError, match=f"gave no {kind} time"):
        strike.outcome(values, FLOP_HIGH, 3.3, 75.0)


def test_swapped_edges():
    values = parse("strike_returned.txt", FLOP_HIGH)
    values["away"], values["back"] = values["back"], values["away"]
    with pytest.raises(strike.StrikeError, match="returns before it leaves"):
        strike.outcome(values, FLOP_HIGH, 3.3, 75.0)


@pytest.mark.parametrize("rest, passes", [(2.971, True), (2.969, False)])
def test_output_away_from_its_rail_before_the_strike(rest, passes):
    values = parse("strike_returned.txt", FLOP_HIGH)
    values["rest_out"] = rest
    if passes:
        strike.outcome(values, FLOP_HIGH, 3.3, 75.0)
    else:
        with pytest.raises(strike.StrikeError, match="rests at 2.969 V before the strike"):
            strike.outcome(values, FLOP_HIGH, 3.3, 75.0)


def test_stored_net_on_the_wrong_side_before_the_strike():
    values = parse("strike_returned.txt", FLOP_HIGH)
    values["rest_mst"] = 1.6
    with pytest.raises(strike.StrikeError, match="mst rests at 1.600 V before the strike, not high"):
        strike.outcome(values, FLOP_HIGH, 3.3, 75.0)


def test_parse_missing_measurement():
    text = "\n".join(line for line in (CASES / "strike_returned.txt").read_text().splitlines()
                     if not line.startswith("end_slv"))
    with pytest.raises(strike.StrikeError, match="no value for end_slv"):
        runner.parse(text, strike.names(FLOP_HIGH), strike.StrikeError)


def test_parse_garbled_line():
    with pytest.raises(strike.StrikeError, match="cannot read"):
        runner.parse((CASES / "strike_returned.txt").read_text() + "\npeak2 = 1.2.3x\n", strike.names(FLOP_HIGH),
                     strike.StrikeError)


# widest transient
def rows(widths):
    return [{"case": f"c{n}", "width_ps": width, "upset": width is None, "load_ff": 75.0}
            for n, width in enumerate(widths)]


@pytest.mark.parametrize("widths", [[300.0, 500.0], [500.0, 300.0], [None, 300.0, 500.0], [500.0, None, 300.0]])
def test_widest_in_both_orders(widths):
    assert strike.widest(rows(widths))["case"] == f"c{widths.index(500.0)}"


def test_widest_of_masked_only():
    assert strike.widest(rows([None, None])) is None


# the load search, on a stand-in for the simulations
class Widths:
    """Width of each case as a line in the load, in ps at fF."""

    def __init__(self, slopes, offset=400.0):
        self.slopes = slopes
        self.offset = offset
        self.corner = TT
        self.loads = []

    def run(self, chosen, load_ff):
        self.loads.append(load_ff)
        return {"case": chosen.name, "width_ps": self.offset + self.slopes[chosen.name] * load_ff,
                "upset": False, "load_ff": load_ff}

    def every(self, cases, load_ff):
        return [self.run(chosen, load_ff) for chosen in cases]


CASES_AB = [case("hvinv_x1", "0", "Y", "high"), case("hvinv_x1", "1", "Y", "low")]
AXIS = [1.0, 4.0, 12.0, 30.0, 75.0]


def test_search_keeps_the_axis_end_under_the_bound():
    found = strike.search(Widths({"hvinv_x1_0_y": 10.0, "hvinv_x1_1_y": 5.0}), CASES_AB, AXIS, 1200.0,
                          report=lambda text: None)
    assert found["limit_ff"] == 75.0 and found["widest"]["case"] == "hvinv_x1_0_y"


@pytest.mark.parametrize("slopes", [{"hvinv_x1_0_y": 20.0, "hvinv_x1_1_y": 10.0},
                                    {"hvinv_x1_0_y": 10.0, "hvinv_x1_1_y": 20.0}])
def test_search_lands_within_the_resolution(slopes):
    stand_in = Widths(slopes)
    found = strike.search(stand_in, CASES_AB, AXIS, 1462.0, report=lambda text: None)
    exact = (1462.0 - 400.0) / 20.0
    print(f"limit {found['limit_ff']:.3f} fF against {exact:.3f} fF, {len(stand_in.loads)} runs")
    assert exact - strike.RESOLUTION * 75.0 <= found["limit_ff"] <= exact
    assert found["widest"]["width_ps"] <= 1462.0


def test_search_follows_a_case_that_overtakes():
    """The widest case at the axis end is not the widest at the limit, so the search bisects again on the other."""
    stand_in = Widths({"hvinv_x1_0_y": 20.0, "hvinv_x1_1_y": 14.0})
    first = CASES_AB[1]
    original = stand_in.run

    def run(chosen, load_ff):
        row = original(chosen, load_ff)
        if chosen is first:
            row["width_ps"] = 1300.0 + 4.0 * load_ff
        return row

    stand_in.run = run
    found = strike.search(stand_in, CASES_AB, AXIS, 1462.0, report=lambda text: None)
    assert found["widest"]["case"] == "hvinv_x1_1_y" and found["limit_ff"] <= (1462.0 - 1300.0) / 4.0


def test_search_below_the_first_load_fails():
    with pytest.raises(strike.StrikeError, match="under the axis's first load of 1 fF"):
        strike.search(Widths({"hvinv_x1_0_y": 20.0, "hvinv_x1_1_y": 5.0}, offset=1500.0), CASES_AB, AXIS, 1462.0,
                      report=lambda text: None)


@pytest.mark.parametrize("cutoff, bound", [(1625.0, 1462.5), (2497.0, 2247.3)])
def test_bound_is_ten_percent_under_the_cutoff(cutoff, bound):
    assert strike.bound_ps(cutoff) == pytest.approx(bound)


# charge step of an inverter's output
def step_rows(single, doubled):
    return ([{"case": "c", "width_ps": single}], [{"case": "c", "width_ps": doubled}])


@pytest.mark.parametrize("step, passes", [(93.6, True), (93.5, False), (114.3, True), (114.4, False)])
def test_charge_step_limit(step, passes):
    single, doubled = step_rows(1000.0, 1000.0 + step)
    if passes:
        assert strike.charge_steps(single, doubled)["c"] == pytest.approx(step)
    else:
        with pytest.raises(strike.StrikeError, match="twice the charge widens it"):
            strike.charge_steps(single, doubled)


def test_charge_step_missing_case():
    with pytest.raises(strike.StrikeError, match="no width at both charges"):
        strike.charge_steps([{"case": "c", "width_ps": 1000.0}], [])


# the hand figure's recharge model
def test_recharge_width_grows_with_load_and_excursion_and_falls_with_current():
    base = strike.recharge_width_ps(40e-15, 400e-6, 5.0)
    found = {"load": strike.recharge_width_ps(80e-15, 400e-6, 5.0),
             "excursion": strike.recharge_width_ps(40e-15, 400e-6, 10.0),
             "current": strike.recharge_width_ps(40e-15, 800e-6, 5.0)}
    print(f"recharge widths: {base:.0f} ps, then {found}")
    assert found["load"] > base and found["excursion"] > base and found["current"] < base


def test_recharge_width_without_a_load_is_the_tail():
    peak = strike.peak_current_ma(1000.0) * 1e-3
    assert strike.recharge_width_ps(0.0, 400e-6, 5.0) == pytest.approx(150.0 * math.log(peak / 400e-6), abs=1e-6)


def test_recharge_balances_the_charge():
    load, current, excursion = 40e-15, 400e-6, 5.0
    peak = strike.peak_current_ma(1000.0) * 1e-3
    after = strike.recharge_width_ps(load, current, excursion) * 1e-12 - 150e-12 * math.log(peak / current)
    recharged = current * (after - 150e-12 * (1 - math.exp(-after / 150e-12)))
    assert recharged == pytest.approx(load * excursion, rel=1e-6)


@pytest.mark.parametrize("current", [0.0, 7e-3])
def test_recharge_with_a_current_outside_the_strike(current):
    with pytest.raises(strike.StrikeError, match="never meets the strike's peak"):
        strike.recharge_width_ps(40e-15, current, 5.0)


# the limits file and the Liberty writer
LIMITS = {"hvinv_x1": {"tt": 43.4, "ss": 52.7}, "hvinv_x4": {"tt": 300.0, "ss": 300.0}}


def found(cell="hvinv_x1", corner="tt", end=75e-15):
    return {"cell": cell, "corner": {"name": corner}, "loads": [1e-15, end]}


def test_limits_written_and_read(tmp_path):
    path = tmp_path / "max_capacitance.toml"
    strike.write_limits(LIMITS, path)
    text = path.read_text()
    assert text.startswith("# Generated by gridtmrgen (gridtmrgen/benches/strike.py) with make strike.")
    table = liberty.capacitance_limits(path)
    assert liberty.max_capacitance(found(), table, path) == 43.4
    assert liberty.max_capacitance(found("hvinv_x4", "ss", 300e-15), table, path) == 300.0


def test_missing_limits_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read the limits .*; run make strike"):
        liberty.capacitance_limits(tmp_path / "max_capacitance.toml")


def test_garbled_limits_file(tmp_path):
    path = tmp_path / "max_capacitance.toml"
    path.write_text("[hvinv_x1]\ntt = 43.4\nss = \n")
    with pytest.raises(liberty.LibertyError, match="is not valid TOML"):
        liberty.capacitance_limits(path)


@pytest.mark.parametrize("table, words", [
    ({}, "gives no max_capacitance of hvinv_x1 at tt"),
    ({"hvinv_x1": {"ss": 52.7}}, "gives no max_capacitance of hvinv_x1 at tt"),
    ({"hvinv_x1": 43.4}, "gives no max_capacitance of hvinv_x1 at tt"),
    ({"hvinv_x1": {"tt": "many"}}, "is 'many', not a positive number"),
    ({"hvinv_x1": {"tt": 0.0}}, "is 0.0, not a positive number"),
    ({"hvinv_x1": {"tt": True}}, "is True, not a positive number"),
])
def test_limit_missing_or_garbled(table, words):
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.max_capacitance(found(), table)


@pytest.mark.parametrize("value, passes", [(75.0, True), (75.01, False)])
def test_limit_past_the_axis_refused(value, passes):
    table = {"hvinv_x1": {"tt": value}}
    if passes:
        assert liberty.max_capacitance(found(), table) == 75.0
    else:
        with pytest.raises(liberty.LibertyError, match="75.01 fF, past the end of its load axis at 75 fF"):
            liberty.max_capacitance(found(), table)


def test_committed_limits_differ_by_drive():
    table = liberty.capacitance_limits(ROOT / "views" / "max_capacitance.toml")
    print(f"committed limits: {table}")
    assert set(table) == set(strike.OUTPUT_CELLS)
    for corner in strike.CORNERS:
        assert table["hvinv_x4"][corner] > table["hvinv_x1"][corner]
        for cell in table:
            assert 0 < table[cell][corner] <= 75.0 * library.cell(cell).drive


def test_committed_liberty_takes_the_limits():
    table = liberty.capacitance_limits(ROOT / "views" / "max_capacitance.toml")
    for corner in strike.CORNERS:
        for cell in strike.OUTPUT_CELLS:
            output = library.cell(cell).output
            assert strike.pin_figure(cell, corner, output, "max_capacitance", ROOT / "views" / "liberty") == \
                pytest.approx(table[cell][corner], rel=1e-4)


# reading Liberty
def liberty_file(folder, cell, pins):
    """A Liberty of one cell whose pins carry the given attributes."""
    groups = "".join(f"    pin ({pin}) {{\n" + "".join(f"      {key} : {value};\n" for key, value in attributes.items())
                     + "    }\n" for pin, attributes in pins.items())
    path = folder / "tt" / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"library ({cell}_tt) {{\n  cell ({cell}) {{\n{groups}  }}\n}}\n")


@pytest.mark.parametrize("pins, words", [
    ({"Y": {}}, "no max_capacitance on pin Y of hvinv_x1"),
    ({"A": {"max_capacitance": 75}}, "no max_capacitance on pin Y"),
    ({"Y": {"max_capacitance": "many"}}, "is 'many', not a number"),
])
def test_garbled_liberty_refused(tmp_path, pins, words):
    liberty_file(tmp_path, "hvinv_x1", pins)
    with pytest.raises(strike.StrikeError, match=words):
        strike.pin_figure("hvinv_x1", "tt", "Y", "max_capacitance", tmp_path)


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(strike.StrikeError, match="cannot read .*hvinv_x1.lib"):
        strike.pin_figure("hvinv_x1", "tt", "Y", "max_capacitance", tmp_path)


# the study's inputs
def test_missing_netlist(tmp_path):
    with pytest.raises(strike.StrikeError, match="no extracted netlist for hvinv_x1 .*signoff extract"):
        strike.netlists(["hvinv_x1"], tmp_path)


def test_main_stops_on_missing_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert strike.main(["hvinv_x1", "--extracted", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_run_without_a_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(strike.StrikeError, match="PDK_ROOT is not set"):
        strike.pdk()


# Stand-in for ngspice: prints the stored measurements and where the
# transient ended, which is its stop time on the rungs that STUB_FINISHED
# names and STUB_STOPPED_AT on the others.
STUB = textwrap.dedent("""\
    #!{python}
    import os, re
    deck = open("deck.sp").read()
    rung = "fine" if "vrunner_grid" in deck else re.search(r"method=(\\w+)", deck).group(1)
    with open(os.environ["STUB_CALLS"], "a") as calls:
        calls.write(rung + "\\n")
    stop = re.search(r"^tran \\S+ (\\S+)", deck, re.M).group(1)
    print(open(os.environ["STUB_TEXT"]).read())
    if rung in os.environ["STUB_FINISHED"].split():
        print("runner_end = " + stop)
    else:
        print("doAnalyses: TRAN:  Timestep too small; time = 1.05e-09")
        print("runner_end = 1.05e-09")
    """)


@pytest.fixture
def stub(tmp_path, monkeypatch, stub_ngspice):
    kit = stub_ngspice(STUB)
    text = "\n".join(line for line in (CASES / "strike_returned.txt").read_text().splitlines()
                     if not line.startswith("runner_end"))
    (tmp_path / "measures.txt").write_text(text + "\n")
    monkeypatch.setenv("STUB_TEXT", str(tmp_path / "measures.txt"))
    monkeypatch.setenv("STUB_CALLS", str(tmp_path / "calls.txt"))

    def scenario(finished):
        monkeypatch.setenv("STUB_FINISHED", finished)
        return tmp_path / "calls.txt"

    scenario.kit = kit
    return scenario


def study_of(kit, folder):
    study = strike.Study(TT, lambda cell: CASES / "strike_maj3.spice", kit, folder, None)
    study.nodes[("hvdff_x1", "d0ck1q1")] = NODES
    study.probes[("hvdff_x1", "Q")] = ""
    return study


def test_run_that_never_finishes(stub, tmp_path):
    calls = stub("")
    with pytest.raises(strike.StrikeError, match="tt hvdff_x1_d0ck1q1_q at 75 fF: .*ended before its stop time"):
        study_of(stub.kit, tmp_path / "run").run(FLOP_HIGH, 75.0)
    assert calls.read_text().split() == list(runner.LADDER)


def test_run_finished_on_a_later_rung(stub, tmp_path):
    calls = stub("trap")
    study = study_of(stub.kit, tmp_path / "run")
    row = study.run(FLOP_HIGH, 75.0)
    assert row["width_ps"] == pytest.approx(2128.1, abs=0.1) and study.runs == 1
    assert calls.read_text().split() == ["gear", "trap"]


# lock bit
def lock_values(after, before=3.3):
    values = {}
    for drive in strike.DRIVES:
        for copy in range(3):
            values[f"before{copy}_x{drive}"] = before
            values[f"after{copy}_x{drive}"] = after[copy]
    return values


@pytest.mark.parametrize("after,count", [([0.0, 3.3, 0.0], 2), ([3.3, 0.0, 3.3], 1), ([0.0, 0.0, 0.0], 3)])
def test_lock_copies_flipped(after, count):
    assert strike.lock_results(lock_values(after), 3.3) == {drive: count for drive in strike.DRIVES}


def test_lock_copy_that_never_stored():
    with pytest.raises(strike.StrikeError, match="did not store the written 1"):
        strike.lock_results(lock_values([0.0, 0.0, 0.0], before=2.9), 3.3)


def test_lock_copy_between_rails():
    with pytest.raises(strike.StrikeError, match="between the rails"):
        strike.lock_results(lock_values([0.0, 1.6, 0.0]), 3.3)


def test_lock_deck():
    deck = strike.lock_deck("ss", NETLIST, Path("/pdk") / runner.KIT)
    text = deck.text()
    assert text.count("istrike_x") == 3 and "istrike_x4 vdd ck_x4 EXP(0 6.89655m 5.0n 5.0p 5.0n 150.0p)" in text
    assert "mos_ss" in text and ".option klu gminsteps=0 method=gear reltol=1e-4\n" in text
    assert deck.event == pytest.approx((5e-9, 5.4e-9))
    for name in strike.lock_names():
        assert f"meas tran {name} find" in text


# a strike passed through a stage
def chain_values(middle=(1.0e-9, 2.3e-9), out=(1.1e-9, 2.6e-9), swing_out=0.2):
    values = {"rest_mid": 3.3, "end_mid": 3.3, "swing_mid": -4.0, "rest_out": 3.3, "end_out": 3.3,
              "swing_out": swing_out}
    for net, (away, back) in (("mid", middle), ("out", out)):
        values[f"away_{net}"], values[f"back_{net}"] = away, back
    return values


BUFFERED = strike.Chain("hvbuf_x4", 0)


def test_chain_levels():
    assert BUFFERED.levels == (1, 1) and strike.Chain("hvinv_x4", 0).levels == (1, 0)
    assert BUFFERED.name == "hvinv_x1_a0_into_hvbuf_x4"
    assert set(strike.STAGES) == {"hvinv_x1", "hvinv_x4", "hvbuf_x2", "hvbuf_x4"}


def test_chain_widths():
    row = strike.chain_outcome(chain_values(), BUFFERED, 3.3)
    assert row["middle_ps"] == pytest.approx(1300.0) and row["width_ps"] == pytest.approx(1500.0)


def test_chain_masked_at_the_output():
    values = chain_values(swing_out=1.7)
    del values["away_out"], values["back_out"]
    assert strike.chain_outcome(values, BUFFERED, 3.3)["width_ps"] is None


@pytest.mark.parametrize("net, when", [("mid", "rest"), ("out", "end")])
def test_chain_off_its_rail(net, when):
    values = chain_values()
    values[f"{when}_{net}"] = 2.9
    with pytest.raises(strike.StrikeError, match=f"{net} is at 2.900 V"):
        strike.chain_outcome(values, BUFFERED, 3.3)


def test_chain_crossing_without_its_time():
    values = chain_values()
    del values["back_out"]
    with pytest.raises(strike.StrikeError, match="out passes VDD/2 but ngspice gave no back time"):
        strike.chain_outcome(values, BUFFERED, 3.3)


def test_chain_swapped_edges():
    with pytest.raises(strike.StrikeError, match="returns before it leaves"):
        strike.chain_outcome(chain_values(out=(2.6e-9, 1.1e-9)), BUFFERED, 3.3)


def test_chain_deck():
    deck = strike.chain_deck(TT, strike.Chain("hvinv_x4", 1), lambda cell: Path(f"/x/{cell}.spice"), 40.0, 300.0)
    text = deck.text()
    assert "xfirst vdd mid vdd 0 hvinv_x1" in text and "xstage mid out vdd 0 hvinv_x4" in text
    assert "cmid mid 0 40f" in text and "cload out 0 300f" in text
    assert "istrike vdd mid EXP(" in text
    assert ".include /x/hvinv_x1.spice" in text and ".include /x/hvinv_x4.spice" in text
    for name in strike.chain_names():
        assert f"meas tran {name} " in text


def test_report_of_a_small_study(tmp_path):
    row = {"case": "hvinv_x1_0_y", "cell": "hvinv_x1", "state": "0", "net": "Y", "width_ps": 1442.0, "upset": False,
           "load_ff": 43.36}
    upset = dict(row, case="hvinv_x1_1_y", state="1", width_ps=None, upset=True)
    results = {corner: {"hvinv_x1": {"cell": "hvinv_x1", "axis_ff": 75.0, "cases": 2, "limit_ff": 43.36,
                                     "widest": row, "first": [row, upset], "rows": [row],
                                     "over": dict(row, width_ps=1646.0)}} for corner in ("tt", "ss")}
    chain = {"chain": "hvinv_x1_a0_into_hvbuf_x4", "stage": "hvbuf_x4", "level": 0, "middle_ps": 1427.0,
             "width_ps": 1964.0}
    path = tmp_path / "strike_width.md"
    strike.write_report(results, {"tt": 1625.0, "ss": 2497.0}, {"hvinv_x1_0_y": 106.0}, {"tt": {1: 3, 2: 3, 4: 3}},
                        {"tt": (10, 20.0, 5.0)}, {"tt": [chain]}, path)
    text = path.read_text()
    assert text.startswith("<!-- Generated by gridtmrgen (gridtmrgen/benches/strike.py) with make strike.")
    assert "| hvinv_x1 | tt | 75 | 43.36 | 0, Y | 1442 | 11.3% | 1646 |" in text
    assert "| hvinv_x1 | tt | Y | 1 |" in text
    assert "| tt | hvbuf_x4 | 0 | 1427 | 1964 | -20.9% |" in text


def test_chain_runs_longer_than_a_strike():
    text = strike.chain_deck(TT, BUFFERED, lambda cell: Path(f"/x/{cell}.spice"), 40.0, 300.0).text()
    assert f"tran 1.0000e-12 {strike.CHAIN_STOP_NS * 1e-9:.9e}" in text and strike.CHAIN_STOP_NS > strike.STOP_NS
    assert f"meas tran end_out find v(out) at={strike.CHAIN_STOP_NS - 0.001:.6g}n" in text

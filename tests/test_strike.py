# Tests of the strike-width study
import math
import os
import textwrap
from pathlib import Path

import pytest

from conftest import CASES
from gridtmrgen import runner
from gridtmrgen.benches import strike

DRIVERS = {driver.name: driver for driver in strike.DRIVERS}
MAJORITY = DRIVERS["hvmaj3_x1"]
TEXT = (CASES / "strike_measures.txt").read_text()
CELLS = (CASES / "strike_maj3.spice").read_text()
KIT = Path("/pdk") / runner.KIT
NETLIST = Path("/x/hvdff_x1.spice")


def case(driver, state, node, net="ck"):
    chosen = DRIVERS[driver]
    return strike.Case(net, chosen, next(each for each in chosen.states if each.name == state), node)


MEASURED = case("hvmaj3_x1", "100", "out")
MASKED = case("hvmaj3_x1", "100", "px")


def parse(text, wanted=None):
    return runner.parse(text, wanted or strike.names(MEASURED) + ["held"], strike.StrikeError)


def values():
    return parse(TEXT)


# reading ngspice's measurements
def test_parse_reads_every_measurement():
    found = values()
    strike.check_rest(found, MEASURED, 3.3)
    row = strike.result(found, 3.3, MEASURED)
    print(f"fixture: {row['case']} {row['width_ps']:.0f} ps, peak {row['peak_v']:.2f} V")
    assert row["width_ps"] == pytest.approx((found["back"] - found["away"]) * 1e12)
    assert row["width_ps"] > 0


def test_parse_missing_measurement():
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith("swing"))
    with pytest.raises(strike.StrikeError, match="no value for swing"):
        parse(text)


def test_parse_failed_measurement():
    text = TEXT.replace("held ", "held_old ") + "\n meas tran held find v(n_out) at=0.1n failed!\n"
    with pytest.raises(strike.StrikeError, match="ngspice reported: meas tran held .* failed!"):
        parse(text)


def test_parse_missing_rest():
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith("rest_x "))
    with pytest.raises(strike.StrikeError, match="no value for rest_x"):
        parse(text)


def test_parse_garbled_line():
    with pytest.raises(strike.StrikeError, match="cannot read"):
        parse(TEXT + "\npeak = 1.2.3x\n")


# Stand-in for ngspice: prints the stored measurements and where the
# transient ended, which is its stop time on the rungs that STUB_FINISHED
# names and STUB_STOPPED_AT after STUB_SIGN on the others.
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
        print(os.environ["STUB_SIGN"])
        print("runner_end = " + os.environ["STUB_STOPPED_AT"])
    """)


@pytest.fixture
def stub(tmp_path, monkeypatch, stub_ngspice):
    """A stub ngspice first on PATH, a kit with a .spiceinit, and the rungs on which a run finishes."""
    kit = stub_ngspice(STUB)
    (tmp_path / "measures.txt").write_text(TEXT)
    monkeypatch.setenv("STUB_TEXT", str(tmp_path / "measures.txt"))
    monkeypatch.setenv("STUB_CALLS", str(tmp_path / "calls.txt"))

    def scenario(finished, sign="", stopped_at="1.05e-09"):
        monkeypatch.setenv("STUB_FINISHED", finished)
        monkeypatch.setenv("STUB_SIGN", sign)
        monkeypatch.setenv("STUB_STOPPED_AT", stopped_at)
        return tmp_path / "calls.txt"

    scenario.kit = kit
    return scenario


def strike_run(kit, folder):
    probe_text = strike.probe(MAJORITY, CELLS, "strike_maj3.spice")
    return strike.run("tt", MEASURED, NETLIST, probe_text, folder, kit)


@pytest.mark.parametrize("sign", ["Transient solution failed -", "doAnalyses: TRAN:  Timestep too small; time = 1e-09"])
def test_run_that_did_not_finish(sign, stub, tmp_path):
    calls = stub("", sign)
    with pytest.raises(strike.StrikeError, match="ended before its stop time in every run"):
        strike_run(stub.kit, tmp_path / "run")
    print(f"rungs tried: {calls.read_text().split()}")
    assert calls.read_text().split() == list(runner.LADDER)


def test_run_finished_on_a_later_rung(stub, tmp_path):
    calls = stub("trap fine", "doAnalyses: TRAN:  Timestep too small; time = 1.05e-09")
    row = strike_run(stub.kit, tmp_path / "run")
    print(f"stub run: {row['width_ps']:.0f} ps, held {row['held_v']:.2f} V")
    assert row["held_v"] == pytest.approx(-8.732656)
    assert calls.read_text().split() == ["gear", "trap", "gear", "trap"]
    assert (tmp_path / "run" / "trap" / "ngspice.out").is_file()
    assert (tmp_path / "run" / "held" / "trap" / "ngspice.out").is_file()


def test_run_with_a_failure_line_fails(stub, tmp_path):
    stub("gear", "")
    (tmp_path / "measures.txt").write_text(TEXT + " meas tran back when v(n)=1.65 fall=1 td=1.0n failed!\n")
    with pytest.raises(strike.StrikeError, match="ngspice reported: meas tran back"):
        strike_run(stub.kit, tmp_path / "run")


def test_run_without_a_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(strike.StrikeError, match="PDK_ROOT is not set"):
        strike.pdk()


# outcome of one strike
def test_state_node_that_stays_on_its_side():
    found = values()
    found["swing"] = 1.6
    with pytest.raises(strike.StrikeError, match="stays on its side"):
        strike.result(found, 3.3, MEASURED)


def test_inner_net_may_be_masked():
    found = values()
    found["swing"] = 1.6
    found["rest_px"] = 3.16
    del found["away"], found["back"]
    row = strike.result(found, 3.3, MASKED)
    assert row["width_ps"] is None


@pytest.mark.parametrize("kind", ["away", "back"])
def test_crossing_without_its_time(kind):
    found = values()
    del found[kind]
    with pytest.raises(strike.StrikeError, match=f"gave no {kind} time"):
        strike.result(found, 3.3, MEASURED)


def test_swapped_edges():
    found = values()
    found["away"], found["back"] = found["back"], found["away"]
    with pytest.raises(strike.StrikeError, match="returns before it leaves"):
        strike.result(found, 3.3, MEASURED)


# state of the cell when the strike comes
@pytest.mark.parametrize("level,passes", [(0.329, True), (0.331, False), (-0.329, True), (-0.331, False)])
def test_rest_of_output_low(level, passes):
    chosen = case("hvmaj3_x1", "100", "out")
    found = values()
    found["rest_y"] = level
    if passes:
        strike.check_rest(found, chosen, 3.3)
    else:
        with pytest.raises(strike.StrikeError, match="Y rests at .* more than 10% of VDD"):
            strike.check_rest(found, chosen, 3.3)


@pytest.mark.parametrize("level,passes", [(2.971, True), (2.969, False), (3.629, True), (3.631, False)])
def test_rest_of_output_high(level, passes):
    chosen = case("hvmaj3_x1", "111", "out")
    found = {f"rest_{net.lower()}": 3.3 if side == "high" else 0.0 for net, side in chosen.state.sides.items()}
    found["rest_y"] = level
    if passes:
        strike.check_rest(found, chosen, 3.3)
    else:
        with pytest.raises(strike.StrikeError, match="more than 10% of VDD"):
            strike.check_rest(found, chosen, 3.3)


@pytest.mark.parametrize("net,level,passes", [
    ("x", 1.649, True), ("x", 1.651, False), ("p1", 1.651, True), ("p1", 1.649, False),
    ("out", 1.651, True), ("out", 1.649, False),
])
def test_rest_side_of_watched_nets(net, level, passes):
    found = values()
    found[f"rest_{net}"] = level
    if passes:
        strike.check_rest(found, MEASURED, 3.3)
    else:
        with pytest.raises(strike.StrikeError, match=f"{net} rests at .* not"):
            strike.check_rest(found, MEASURED, 3.3)


# widest transient
def rows(widths, net="d", stepped=True):
    return [{"case": f"c{n}", "net": net, "driver": f"cell{n}", "state": "s", "node": "out", "bound": None,
             "stepped": stepped, "width_ps": width} for n, width in enumerate(widths)]


@pytest.mark.parametrize("widths", [[300.0, 500.0], [500.0, 300.0], [None, 300.0, 500.0], [500.0, None, 300.0]])
def test_widest_in_both_orders(widths):
    assert strike.widest(rows(widths), "d")["width_ps"] == 500.0
    assert strike.widest(rows(widths))["driver"] == f"cell{widths.index(500.0)}"


@pytest.mark.parametrize("first,second", [("ck", "d"), ("d", "ck")])
def test_widest_over_both_nets(first, second):
    chosen = rows([300.0], first) + rows([500.0], second)
    assert strike.widest(chosen)["net"] == second
    assert strike.widest(chosen, first)["width_ps"] == 300.0


def test_widest_of_missing_net():
    with pytest.raises(strike.StrikeError, match="no result for net ck"):
        strike.widest(rows([300.0]), "ck")


def test_widest_of_masked_only():
    with pytest.raises(strike.StrikeError, match="no result for net d"):
        strike.widest(rows([None]), "d")


# twice the charge
HAND = strike.TAU_FALL_PS * math.log(2)


@pytest.mark.parametrize("step,passes", [
    (HAND * 1.099, True), (HAND * 1.101, False), (HAND * 0.901, True), (HAND * 0.899, False),
    (2 * HAND, False), (-HAND, False),
])
def test_charge_step_limit(step, passes):
    single = rows([500.0])
    doubled = rows([500.0 + step])
    if passes:
        assert strike.charge_steps(single, doubled)["c0"] == pytest.approx(step)
    else:
        with pytest.raises(strike.StrikeError, match="twice the charge widens"):
            strike.charge_steps(single, doubled)


def test_charge_step_missing_case():
    with pytest.raises(strike.StrikeError, match="no result at twice the charge"):
        strike.charge_steps(rows([500.0, 400.0]), rows([600.0]))


def test_charge_step_masked_at_twice():
    with pytest.raises(strike.StrikeError, match="no result at twice the charge"):
        strike.charge_steps(rows([500.0]), rows([None]))


def test_charge_step_only_where_it_holds():
    assert strike.charge_steps(rows([500.0], stepped=False), []) == {}
    assert strike.charge_steps(rows([None]), []) == {}


# voter's inner nets against out
def voter_rows(inner, out):
    return [{"case": "x", "net": "ck", "driver": "hvmaj3_x1", "state": "100", "node": "n1", "bound": "out",
             "width_ps": inner},
            {"case": "o", "net": "ck", "driver": "hvmaj3_x1", "state": "100", "node": "out", "bound": None,
             "width_ps": out}]


@pytest.mark.parametrize("inner,passes", [(999.9, True), (1000.0, True), (1000.1, False), (None, True)])
def test_inner_net_against_out(inner, passes):
    if passes:
        strike.check_bound(voter_rows(inner, 1000.0))
    else:
        with pytest.raises(strike.StrikeError, match="wider than out"):
            strike.check_bound(voter_rows(inner, 1000.0))


def test_inner_net_without_out():
    with pytest.raises(strike.StrikeError, match="no width for out"):
        strike.check_bound(voter_rows(900.0, None))
    with pytest.raises(strike.StrikeError, match="no width for out"):
        strike.check_bound(voter_rows(900.0, 1000.0)[:1])


# peak against the held current
def peak_row(level, peak, held, rest=None):
    start = rest if rest is not None else (3.3 if level == "high" else 0.0)
    return {"case": f"c_{level}", "level": level, "peak_v": peak, "held_v": held, "rest_v": start}


@pytest.mark.parametrize("row,passes", [
    (peak_row("high", 3.3 - 0.751 * 10.0, 3.3 - 10.0), True),
    (peak_row("high", 3.3 - 0.749 * 10.0, 3.3 - 10.0), False),
    (peak_row("high", 3.3 - 10.1, 3.3 - 10.0), False),
    (peak_row("low", 0.751 * 9.0, 9.0), True),
    (peak_row("low", 0.749 * 9.0, 9.0), False),
    (peak_row("low", 0.5 * 9.0, 9.0), False),
    (peak_row("low", 9.1, 9.0), False),
    (peak_row("low", -4.0, 9.0), False),
    (peak_row("high", 2.2 - 0.751 * 10.0, 2.2 - 10.0, rest=2.2), True),
    (peak_row("high", 2.2 - 0.749 * 10.0, 2.2 - 10.0, rest=2.2), False),
])
def test_peak_against_held_current(row, passes):
    if passes:
        strike.check_peaks([row], 3.3)
    else:
        with pytest.raises(strike.StrikeError, match="outside 25%"):
            strike.check_peaks([row], 3.3)


def test_peak_not_held():
    strike.check_peaks([peak_row("high", 0.0, None)], 3.3)


# netlists and the driver table
def test_missing_netlist(tmp_path):
    for cell in ("hvdff_x1", "hvmaj3_x1", "hvggf_x1"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    with pytest.raises(strike.StrikeError) as error:
        strike.netlists(strike.DRIVERS, tmp_path / "hvdff_x1.spice")
    print(f"missing netlist: {error.value}")
    assert "hvtmrdff_x1 (" in str(error.value)
    assert "signoff extract signoff/hvlib.toml hvtmrdff_x1" in str(error.value)
    assert "hvggf_x1" not in str(error.value)


def test_missing_load(tmp_path):
    with pytest.raises(strike.StrikeError, match="hvdff_x1 .*signoff extract signoff/hvlib.toml hvdff_x1"):
        strike.netlists([DRIVERS["inv_x1"]], tmp_path / "hvdff_x1.spice")


def test_main_stops_on_missing_netlist(tmp_path, capsys):
    assert strike.main([str(tmp_path / "hvdff_x1.spice")]) == 1
    assert "no extracted netlist for hvdff_x1" in capsys.readouterr().err


def test_every_driver_cell_found(tmp_path):
    for cell in ("hvdff_x1", "hvmaj3_x1", "hvggf_x1", "hvtmrdff_x1"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    paths = strike.netlists(strike.DRIVERS, tmp_path / "hvdff_x1.spice")
    assert paths["hvtmrdff_x1"] == tmp_path / "hvtmrdff_x1.spice"


def test_probe_brings_out_struck_nets():
    text = strike.probe(MAJORITY, CELLS, "strike_maj3.spice")
    copy = text[text.index(".subckt probe_"):]
    header = copy.splitlines()[0].split()
    assert header[:8] == [".subckt", "probe_hvmaj3_x1", "A", "B", "C", "Y", "VDD", "VSS"]
    assert sorted(header[8:]) == ["n1", "out", "p1", "px", "x"]
    assert copy.count("sg13_hv_") == 12
    assert text.startswith(CELLS)


def test_probe_missing_net():
    with pytest.raises(strike.StrikeError, match="has no net px"):
        strike.probe(MAJORITY, CELLS.replace(" px ", " pz "), "strike_maj3.spice")


def test_probe_wrong_ports():
    with pytest.raises(strike.StrikeError, match="has ports A B Y C VDD VSS"):
        strike.probe(MAJORITY, CELLS.replace("A B C Y VDD VSS", "A B Y C VDD VSS"), "strike_maj3.spice")


def test_probe_missing_subcircuit():
    with pytest.raises(strike.StrikeError, match="holds no subcircuit hvtmrdff_x1"):
        strike.probe(DRIVERS["hvtmrdff_x1"], CELLS, "strike_maj3.spice")


def test_voter_states():
    for state in MAJORITY.states:
        a, b, c = (int(bit) for bit in state.name)
        out = "low" if a + b + c >= 2 else "high"
        assert state.struck["out"] == out
        assert state.sides["Y"] == ("high" if out == "low" else "low")
        joined = {"x" if c else "px", "n1" if a else "p1"}
        assert set(state.struck) == {"Y", "out"} | joined
        assert all(net in state.sides for net in {"x", "px", "n1", "p1"} - joined)


def test_tmr_entry():
    tmr = DRIVERS["hvtmrdff_x1"]
    assert tmr.ports == ("D", "CK", "Q", "VDD", "VSS") and tmr.output == "Q"
    assert [state.name for state in tmr.states] == [state.name for state in MAJORITY.states]
    assert all("xvote_out" in state.struck for state in tmr.states)
    assert [state.name for state in tmr.states if "Q" in state.struck] == ["000", "111"]
    assert tmr.states[4].initial == {"q0": 1, "q1": 0, "q2": 0}


def test_deck_strike_sources():
    probe_text = strike.probe(MAJORITY, CELLS, "strike_maj3.spice")
    deck = strike.deck("tt", MEASURED, NETLIST, probe_text, KIT).text()
    print(deck.splitlines()[0])
    assert f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt" in deck
    assert f".include {NETLIST}" in deck
    assert "istrike n_out 0 EXP(0 6.89655m 1.0n 5.0p 1.0n 150.0p)" in deck and "ihold" not in deck
    assert deck.count(" hvdff_x1\n") == 3
    assert "xload0 0 n q_load0 vdd 0 hvdff_x1" in deck
    held = strike.held_deck("tt", MEASURED, NETLIST, probe_text, KIT).text()
    assert "ihold n_out 0 PWL(0 0 1n 6.89655m)" in held and "istrike" not in held
    assert "meas tran held find v(n_out) at=2.5n" in held


def test_deck_follows_the_simulation_practice():
    deck = strike.deck("tt", MEASURED, NETLIST, ".subckt probe_hvmaj3_x1\n.ends", KIT)
    text = deck.text()
    assert ".option klu gminsteps=0 method=gear reltol=1e-4 cshunt=1e-18" in text
    assert "tran 1.0000e-12 6.000000000e-09 0 5.0000e-12\n" in text
    assert ".tran" not in text and "\nrun\n" not in text

    # the fine rung steps at most 1 ps over the strike and its fast tail
    grid = next(line for line in deck.text("fine").splitlines() if line.startswith("vrunner_grid"))
    times = [float(word) for word in grid.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[0] == pytest.approx(1e-9) and times[-1] == pytest.approx(1.4e-9)


def test_deck_measures_crossings_only_where_the_output_crosses():
    text = strike.deck("tt", MEASURED, NETLIST, ".subckt probe_hvmaj3_x1\n.ends", KIT).text()
    control = text[text.index("let half"):]
    assert control.index("if swing > half") < control.index("meas tran away") < control.index("end\n")
    high = strike.deck("tt", case("hvmaj3_x1", "111", "out"), NETLIST, "* probe", KIT).text()
    assert "if swing < half" in high


def test_deck_strike_pulls_low_net_up():
    chosen = case("hvmaj3_x1", "111", "out", net="d")
    deck = strike.deck("ss", chosen, NETLIST, strike.probe(MAJORITY, CELLS, "strike_maj3.spice"), KIT).text()
    assert "istrike vdd n_out EXP(" in deck
    assert "xload0 n 0 q_load0 vdd 0 hvdff_x1" in deck
    assert "mos_ss" in deck and ".temp 125" in deck


def test_deck_without_held_run():
    chosen = case("hvggf_x1", "a0", "c")
    assert strike.held_deck("tt", chosen, NETLIST, ".subckt probe_hvggf_x1 A Y VDD VSS c\n.ends", KIT) is None
    assert "held" not in strike.names(chosen)


def test_deck_stored_copies():
    chosen = case("hvtmrdff_x1", "100", "xvote_out")
    deck = strike.deck("tt", chosen, NETLIST, ".subckt probe_hvtmrdff_x1\n.ends", KIT).text()
    assert ".ic v(n_q0)=3.3" in deck and ".ic v(n_q1)=0" in deck and ".ic v(n_q2)=0" in deck
    assert "xdriver vdd 0 n vdd 0" in deck


def test_template_without_measures(tmp_path):
    template = tmp_path / "strike.sp"
    template.write_text("* title\nvvdd vdd 0 {vdd}\n")
    with pytest.raises(strike.StrikeError, match="has no group measures"):
        strike.fill(template, vdd=3.3)
    template.write_text("vvdd vdd 0 {vdd}\n* measures\n")
    with pytest.raises(strike.StrikeError, match="does not begin with a title line"):
        strike.fill(template, vdd=3.3)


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


def test_lock_deck():
    deck = strike.lock_deck("ss", NETLIST, KIT)
    text = deck.text()
    print(text.splitlines()[0])
    assert text.count("istrike_x") == 3 and "istrike_x4 vdd ck_x4 EXP(0 6.89655m 5.0n 5.0p 5.0n 150.0p)" in text
    assert "mos_ss" in text and ".option klu gminsteps=0 method=gear reltol=1e-4\n" in text
    assert "tran 1.0000e-12 8.000000000e-09 0 5.0000e-12\n" in text
    assert deck.event == pytest.approx((5e-9, 5.4e-9))
    for name in strike.lock_names():
        assert f"meas tran {name} find" in text


def test_lock_copy_between_rails():
    with pytest.raises(strike.StrikeError, match="between the rails"):
        strike.lock_results(lock_values([0.0, 1.6, 0.0]), 3.3)


# the heaviest load that a driver's Liberty allows
ROOT = Path(__file__).resolve().parent.parent


def liberty(folder, cell, pins):
    """A Liberty of one cell whose pins carry the given attributes."""
    groups = "".join(f"    pin ({pin}) {{\n" + "".join(f"      {key} : {value};\n" for key, value in attributes.items())
                     + "    }\n" for pin, attributes in pins.items())
    path = folder / "tt" / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"library ({cell}_tt) {{\n  cell ({cell}) {{\n{groups}  }}\n}}\n")


def test_committed_heaviest_loads():
    loads = strike.heaviest_loads(strike.DRIVERS, "tt", ROOT / "views" / "liberty")
    print(f"heaviest loads at tt: {loads}")
    assert loads["inv_x1"] == loads["hvmaj3_x1"] == loads["hvtmrdff_x1"] == 75.0


@pytest.mark.parametrize("first, second", [(40.0, 60.0), (60.0, 40.0)])
def test_model_of_no_cell_takes_the_largest(tmp_path, first, second):
    liberty(tmp_path, "hvinv_x1", {"Y": {"max_capacitance": first}})
    liberty(tmp_path, "hvinv_x4", {"Y": {"max_capacitance": second}})
    drivers = [strike.inverter(1), strike.inverter(2), strike.inverter(4)]
    loads = strike.heaviest_loads(drivers, "tt", tmp_path)
    assert loads == {"inv_x1": first, "inv_x2": 60.0, "inv_x4": second}


@pytest.mark.parametrize("load, passes", [(12.0, True), (11.99, False)])
def test_load_just_below_the_pins(tmp_path, load, passes):
    liberty(tmp_path, "hvinv_x1", {"Y": {"max_capacitance": load}})
    liberty(tmp_path, "hvdff_x1", {"D": {"capacitance": 4.0}, "CK": {"capacitance": 3.0}})
    if passes:
        _, wire = strike.wires([strike.inverter(1)], "tt", tmp_path)
        assert wire[("ck", "inv_x1")] == pytest.approx(3.0) and wire[("d", "inv_x1")] == pytest.approx(0.0)
    else:
        with pytest.raises(strike.StrikeError, match="below the 12.00 fF of three hvdff_x1 D pins"):
            strike.wires([strike.inverter(1)], "tt", tmp_path)


@pytest.mark.parametrize("pins, words", [
    ({"Y": {}}, "no max_capacitance on pin Y of hvinv_x1"),
    ({"A": {"max_capacitance": 75}}, "no max_capacitance on pin Y"),
    ({"Y": {"max_capacitance": "many"}}, "is 'many', not a number"),
])
def test_garbled_load_refused(tmp_path, pins, words):
    liberty(tmp_path, "hvinv_x1", pins)
    with pytest.raises(strike.StrikeError, match=words):
        strike.heaviest_loads([strike.inverter(1)], "tt", tmp_path)


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(strike.StrikeError, match="cannot read .*hvinv_x1.lib"):
        strike.heaviest_loads([strike.inverter(1)], "tt", tmp_path)


def test_wire_on_the_driven_net():
    text = strike.deck("tt", MEASURED, NETLIST, ".subckt probe_hvmaj3_x1\n.ends", KIT, wire_ff=62.5).text()
    assert "cwire n 0 62.5f" in text
    held = strike.held_deck("tt", MEASURED, NETLIST, ".subckt probe_hvmaj3_x1\n.ends", KIT, wire_ff=62.5).text()
    assert "cwire n 0 62.5f" in held

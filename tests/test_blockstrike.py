# Tests of the strike bench of cfgreg8's strobe path and lock bit
import os
import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from gridtmrgen import runner
from gridtmrgen.benches import blockstrike

TREE = (CASES / "blockstrike_tree.v").read_text()
TEXT = (CASES / "blockstrike_measures.txt").read_text()
REAL = CASES / "blockstrike_real.txt"
DESIGN = blockstrike.block(TREE, "blockstrike_tree.v")
CASE = blockstrike.Case("tt", 1, "clock_2")
VDD = 3.3
ERROR = blockstrike.BlockStrikeError
KIT = Path("/pdk") / runner.KIT
EXTRA = dict.fromkeys(blockstrike.REGISTERS, 25.0)
NODES = {"strobe": 0.0, "lock_q_0": 3.3}


def changed(text, name, value):
    """The stub output with the measurement name set to value."""
    pattern = rf"^{name}\s*=.*$"
    assert re.search(pattern, text, re.M), name
    return re.sub(pattern, f"{name} = {value:.6e}", text, flags=re.M)


def dropped(text, name):
    return "\n".join(line for line in text.splitlines() if not re.match(rf"{name}\s*=", line))


def decide(text, case=CASE):
    values = runner.parse(text, blockstrike.names(DESIGN, case), ERROR)
    return blockstrike.outcome(values, DESIGN, case, VDD)


# reading the block
def test_block_follows_the_strobe_tree():
    print(f"stages: {' '.join(stage.name for stage in DESIGN.stages)}")
    assert [stage.name for stage in DESIGN.stages] == ["strobe_gf", "strobe_buf", "strobe_inv", "clock_inv0",
                                                        "clock_inv1", "clock_inv2"]
    assert DESIGN.clocks == ["clock_0", "clock_1", "clock_2"]
    assert {net: len(group) for net, group in DESIGN.registers.items()} == {"clock_0": 3, "clock_1": 3, "clock_2": 2}
    assert DESIGN.targets == ["strobe_gf_c", "strobe_filtered", "strobe_buf_an", "strobe_buffered", "strobe_n",
                              "clock_0", "clock_1", "clock_2", "lock_d"]
    assert DESIGN.levels["strobe_n"] == 1 and DESIGN.levels["clock_2"] == 0 and DESIGN.levels["strobe_gf_c"] == 1
    assert [copy.clock for copy in DESIGN.copies] == ["clock_2"] * 3


def test_block_refuses_an_unknown_reader_of_a_clock():
    text = TREE.replace("endmodule", "  hvmaj3_x1 odd (.A(clock[1]), .B(next[0]), .C(next[1]), .Y(spare));\nendmodule")
    with pytest.raises(ERROR, match="odd on A, which this bench cannot model"):
        blockstrike.block(text, "tree")


def test_block_refuses_a_loop_in_the_strobe_tree():
    text = TREE.replace("endmodule", "  hvinv_x1 back (.A(strobe_n), .Y(strobe_buffered));\nendmodule")
    with pytest.raises(ERROR, match="meets itself at strobe_buffered"):
        blockstrike.block(text, "tree")


def test_block_needs_three_lock_copies():
    text = re.sub(r"  hvggf_x1 lock_gd2 .*\n", "", TREE)
    with pytest.raises(ERROR, match="the lock bit has 2 copies, not 3"):
        blockstrike.block(text, "tree")


def test_block_refuses_a_guard_gate_that_clocks_nothing():
    text = TREE.replace("endmodule", "  hvggf_x1 spare_gc (.A(clock[2]), .Y(spare));\nendmodule")
    with pytest.raises(ERROR, match="spare_gc on the strobe tree clock no lock copy"):
        blockstrike.block(text, "tree")


def test_block_refuses_a_copy_clocked_around_its_guard_gate():
    text = TREE.replace(".CK(lock_clock[1])", ".CK(clock[2])")
    with pytest.raises(ERROR, match="reaches hvdff_x1 lock_ff1 on CK, which this bench cannot model"):
        blockstrike.block(text, "tree")


def test_block_refuses_positional_connections():
    text = TREE.replace("hvbuf_x2 locked_buf (.A(lock_voted), .Y(locked));", "hvbuf_x2 locked_buf (lock_voted, locked);")
    with pytest.raises(ERROR, match="locked_buf is not connected by pin name"):
        blockstrike.block(text, "tree")


# the decks
def test_write_deck_starts_every_copy_at_the_other_value():
    low = blockstrike.write_deck(DESIGN, "tt", 1, Path("/cells.spice"), EXTRA, KIT)
    high = blockstrike.write_deck(DESIGN, "ss", 0, Path("/cells.spice"), EXTRA, KIT)
    text = low.text()
    print(text.splitlines()[0])
    assert ".ic v(lock_q_0)=0" in text and ".ic v(lock_q_0)=3" in high.text()
    assert "vstrobe strobe 0 PWL(0n 0 0.5n 0 0.6n 3.3 5.5n 3.3 5.6n 0)" in text
    assert "vlock lock_in 0 PWL(0n 0 6.5n 0 6.6n 3.3)" in text
    assert "istrike" not in text and "wrnodev nodes.txt" in text
    assert "tran 1.0000e-12 1.400000000e-08 0 2.0000e-11\n" in text
    assert ".option klu gminsteps=0 method=gear reltol=1e-4 cshunt=1e-18" in text
    for name in blockstrike.write_names(DESIGN):
        assert re.search(rf"meas tran {name} ", text), name


def test_strike_deck_strikes_away_from_the_level_and_asks_for_every_measurement():
    low = blockstrike.deck(DESIGN, CASE, Path("/cells.spice"), EXTRA, KIT, NODES).text()
    high = blockstrike.deck(DESIGN, blockstrike.Case("ss", 0, "strobe_gf_c"), Path("/cells.spice"), EXTRA, KIT,
                            NODES).text()
    print(low.splitlines()[0])
    assert "istrike vdd clock_2 EXP(0 6.89655m 0.5n 5p 0.5n 150p)" in low
    assert "istrike strobe_gf_c 0 EXP(" in high
    assert "vstrobe strobe 0 0\n" in low and "vlock lock_in 0 3.3\n" in low and "vlock lock_in 0 0\n" in high
    assert ".ic v(strobe)=0\n" in low and ".ic v(lock_q_0)=3.3\n" in low
    assert "xstrobe_gf strobe strobe_filtered vdd 0 strobe_gf_c strobe_gf_ai strobe_gf_ad probe_hvggf_x1" in low
    assert low.count(f" {blockstrike.GUARD}\n") == 8 * 3 + 6
    assert "tran 1.0000e-12 6.500000000e-09 0 5.0000e-12\n" in low
    assert "meas tran rest_lock_q_0 find v(lock_q_0) at=0.4n" in low
    assert "meas tran end_lock_voted find v(lock_voted) at=6.5n" in low
    for name in blockstrike.strike_names(DESIGN, CASE):
        assert re.search(rf"meas tran {name} ", low), name


def test_strike_deck_steps_finely_over_the_strike_alone():
    deck = blockstrike.deck(DESIGN, CASE, Path("/cells.spice"), EXTRA, KIT, NODES)
    assert deck.event == pytest.approx((0.5e-9, 0.9e-9))
    grid = next(line for line in deck.text("fine").splitlines() if line.startswith("vrunner_grid"))
    assert grid.split("pwl(")[1].split()[0] == "5.000000e-10"


def test_register_wiring_checks_the_guard_gates(tmp_path):
    guard = "\n".join([".subckt hvggf_x1 A Y VDD VSS", "X1 Y A VSS VSS sg13_hv_nmos", "X2 Y A VDD VDD sg13_hv_pmos",
                       "Cw0 A VSS 1e-15", ".ends"])
    register = "\n".join([".subckt hvtmrdff_x1 D CK Q VDD VSS", *[f"X{n} q CK VSS VSS sg13_hv_nmos" for n in range(6)],
                          "Cw0 CK D 1.0e-14", "Cw1 VSS CK 2f", ".ends"])
    (tmp_path / "hvggf_x1.spice").write_text(guard)
    (tmp_path / "hvtmrdff_x1.spice").write_text(register)
    design = blockstrike.block(TREE.replace("hvttmrdff_tight_x1", "hvtmrdff_x1").replace("hvttmrdff_slow_x1",
                                                                                         "hvtmrdff_x1"), "tree")
    paths = {cell: tmp_path / f"{cell}.spice" for cell in ("hvggf_x1", "hvtmrdff_x1")}
    assert blockstrike.register_wiring(paths, design)["hvtmrdff_x1"] == pytest.approx(9.0)
    (tmp_path / "hvtmrdff_x1.spice").write_text(register.replace("X5 q CK", "X5 q D"))
    with pytest.raises(ERROR, match="CK gates 5 devices, not the 6"):
        blockstrike.register_wiring(paths, design)


@pytest.mark.parametrize("head", [".subckt hvdff_x1 CK D Q VDD VSS", ".subckt hvdff_x1 D CK Q VDD"])
def test_netlist_in_another_port_order_fails(tmp_path, head):
    (tmp_path / "hvdff_x1.spice").write_text(f"* hvdff_x1\n{head}\n.ends\n")
    with pytest.raises(ERROR, match="hvdff_x1 has ports"):
        blockstrike.copy_netlists(["hvdff_x1"], tmp_path, tmp_path / "copies")


def test_netlist_in_port_order_is_copied(tmp_path):
    (tmp_path / "hvdff_x1.spice").write_text("* hvdff_x1\n.subckt hvdff_x1 D CK\n+ Q VDD VSS\n.ends\n")
    paths = blockstrike.copy_netlists(["hvdff_x1"], tmp_path, tmp_path / "copies")
    assert paths["hvdff_x1"].read_text() == (tmp_path / "hvdff_x1.spice").read_text()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ERROR, match="no extracted netlist for hvdff_x1"):
        blockstrike.copy_netlists(["hvdff_x1"], tmp_path, tmp_path / "copies")


# reading ngspice's output
def test_stub_passes():
    row = decide(TEXT)
    print(f"stub: clock_2 {row['widths']['clock_2']:.0f} ps, {'passes' if row['passed'] else 'fails'}")
    assert row["passed"]
    assert row["widths"] == {"clock_0": None, "clock_1": None, "clock_2": pytest.approx(507.0)}


def test_missing_measurement_fails():
    with pytest.raises(ERROR, match="no value for end_lock_voted"):
        decide(dropped(TEXT, "end_lock_voted"))


def test_garbled_line_fails():
    with pytest.raises(ERROR, match="cannot read"):
        decide(TEXT.replace("peak                =  2.843000e+00", "peak = 2.8.43e+00"))


@pytest.mark.parametrize("line", [" meas tran back_clock_2 when v(clock_2)=$&half fall=1 td=14.5n failed!",
                                  "Error: measure  back_clock_2  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.45e-08"])
def test_ngspice_failure_line_fails(line):
    with pytest.raises(ERROR):
        decide(TEXT + line + "\n")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'peak = 1.0'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("* kit\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ERROR, match="ngspice failed with code 1"):
        blockstrike.write(DESIGN, "tt", 1, tmp_path / "cells.spice", EXTRA, tmp_path / "write", kit, 60.0)
    written = blockstrike.Written({}, NODES)
    with pytest.raises(ERROR, match="ngspice failed with code 1"):
        blockstrike.run(DESIGN, CASE, tmp_path / "cells.spice", EXTRA, tmp_path / "run", kit, 60.0, written)


# the state at the strike
@pytest.mark.parametrize("when", ["early", "rest"])
def test_rest_just_past_tolerance_fails(when):
    with pytest.raises(ERROR, match="lock_q_1 at 2.96"):
        decide(changed(TEXT, f"{when}_lock_q_1", 0.9 * VDD - 1e-3))
    assert decide(changed(TEXT, f"{when}_lock_q_1", 0.9 * VDD + 1e-3))["passed"]


def test_clock_off_its_rail_at_rest_fails():
    with pytest.raises(ERROR, match="clock_0 at 0.33"):
        decide(changed(TEXT, "rest_clock_0", 0.1 * VDD + 1e-3))


def test_edge_just_inside_two_ns_of_the_strike_fails():
    last = (blockstrike.STRIKE_NS - blockstrike.SETTLED_NS) * 1e-9
    with pytest.raises(ERROR, match="lock_d_filtered_2 crosses VDD/2 at 12.501 ns"):
        decide(changed(TEXT, "edge_lock_d_filtered_2", last + 1e-12))
    assert decide(changed(TEXT, "edge_lock_d_filtered_2", last - 1e-12))["passed"]
    with pytest.raises(ERROR, match="lock_clock_0 crosses VDD/2"):
        decide(changed(TEXT, "down_lock_clock_0", last + 1e-12))


def test_copy_not_written_fails():
    with pytest.raises(ERROR, match="lock_q_2 at 3.300 V when the write began"):
        decide(changed(TEXT, "start_lock_q_2", VDD))
    with pytest.raises(ERROR, match="lock_q_0 did not follow the write"):
        decide(changed(TEXT, "edge_lock_q_0", 4.0e-9))


# decisions after the strike
def test_guarded_clock_just_past_half_fails():
    row = decide(changed(TEXT, "far_lock_clock_1", VDD / 2 + 1e-3))
    assert row["crossed"] == ["lock_clock_1"] and not row["passed"]
    assert decide(changed(TEXT, "far_lock_clock_1", VDD / 2 - 1e-3))["passed"]


def test_copy_on_the_other_rail_fails():
    row = decide(changed(TEXT, "end_lock_q_2", 0.1 * VDD - 1e-3))
    assert row["flipped"] == ["lock_q_2"] and not row["voted"] and not row["passed"]


def test_voted_lock_on_the_other_rail_fails():
    row = decide(changed(TEXT, "end_lock_voted", 0.0))
    assert row["voted"] and not row["passed"]


@pytest.mark.parametrize("name", ["end_lock_q_0", "end_lock_voted"])
def test_end_between_the_rails_is_undecided(name):
    with pytest.raises(ERROR, match="between the rails"):
        decide(changed(TEXT, name, 0.1 * VDD + 1e-3))
    with pytest.raises(ERROR, match="between the rails"):
        decide(changed(TEXT, name, 0.9 * VDD - 1e-3))
    assert decide(changed(TEXT, name, 0.9 * VDD + 1e-3))["passed"]


def test_crossing_without_its_times_fails():
    with pytest.raises(ERROR, match="clock_2 passes VDD/2 .* no back time"):
        decide(dropped(TEXT, "back_clock_2"))


def test_crossing_that_returns_before_it_leaves_fails():
    with pytest.raises(ERROR, match="returns before it leaves"):
        decide(changed(TEXT, "back_clock_2", 14.5e-9))


def test_times_without_a_crossing_fail():
    with pytest.raises(ERROR, match="stays at 1.649 V on its side"):
        decide(changed(TEXT, "far_clock_2", VDD / 2 - 1e-3))


def test_clock_just_past_half_gives_a_width():
    row = decide(changed(TEXT, "far_clock_2", VDD / 2 + 1e-3))
    assert row["widths"]["clock_2"] == pytest.approx(507.0)


# the widest transient and the verdict
def rows_of(widths):
    return [{"case": f"case{n}", "passed": True, "widths": {"clock_0": None, "clock_2": span}}
            for n, span in enumerate(widths)]


@pytest.mark.parametrize("widths", [(600.0, 900.0), (900.0, 600.0)])
def test_widest_in_both_orders(widths):
    span, row, net = blockstrike.widest(rows_of(widths))
    assert span == 900.0 and net == "clock_2" and row["widths"]["clock_2"] == 900.0


def test_widest_of_masked_strikes_is_none():
    assert blockstrike.widest(rows_of((None, None)))[0] is None


def test_transient_just_past_the_cutoff_fails():
    cutoff = blockstrike.CUTOFF_PS["tt"]
    assert not blockstrike.verdicts({"tt": rows_of((cutoff + 0.5,))}, blockstrike.CUTOFF_PS)["tt"]["passed"]
    assert blockstrike.verdicts({"tt": rows_of((cutoff - 0.5,))}, blockstrike.CUTOFF_PS)["tt"]["passed"]


def test_failing_strike_fails_its_corner():
    rows = rows_of((500.0,)) + [{"case": "bad", "passed": False, "widths": {"clock_2": 400.0}}]
    found = blockstrike.verdicts({"tt": rows}, blockstrike.CUTOFF_PS)["tt"]
    assert found["failing"] == ["bad"] and not found["passed"]


def test_corner_without_strikes_or_cutoff_fails():
    with pytest.raises(ERROR, match="no strike ran at ss"):
        blockstrike.verdicts({"ss": []}, blockstrike.CUTOFF_PS)
    with pytest.raises(ERROR, match="no cut-off given for ss"):
        blockstrike.verdicts({"ss": rows_of((500.0,))}, {"tt": 1625.0})


# real output
@pytest.mark.skipif(not REAL.exists(), reason="no real ngspice output stored")
def test_real_output():
    text = REAL.read_text()
    case = blockstrike.Case(*re.search(r"case (\w+) (\d) (\w+)", text.splitlines()[0]).groups())
    case = blockstrike.Case(case.corner, int(case.stored), case.net)
    values = runner.parse(text, blockstrike.names(DESIGN, case), ERROR)
    row = blockstrike.outcome(values, DESIGN, case, blockstrike.CORNERS[case.corner][1])
    print(f"real: {row['case']} {row['widths']}, {'passes' if row['passed'] else 'fails'}")
    assert row["passed"]


# the report
def test_report_says_it_is_generated(tmp_path):
    row = decide(TEXT)
    rows = {"tt": [row]}
    found = blockstrike.verdicts(rows, blockstrike.CUTOFF_PS)
    note = {"command": "python -m gridtmrgen.benches.blockstrike --corner tt", "workers": 1, "cores": [7], "wall_s": 300.0,
            "cpu_s": 290.0}
    path = tmp_path / "block_strike.md"
    blockstrike.report(DESIGN, dict.fromkeys(blockstrike.REGISTERS, 25.0), rows, found, 60.0, note, path)
    lines = path.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith("<!-- Generated by gridtmrgen (gridtmrgen/benches/blockstrike.py) with python -m")
    assert "| tt | 507 | clock_2 | 1 | clock_2 | 1625 | 221% | 0 of 1 | pass |" in lines
    assert "did not strike strobe_gf_c, strobe_filtered" in path.read_text()
    assert "This run did not cover ss." in lines


def test_run_without_a_result_fails_its_corner(tmp_path):
    error = blockstrike.failed(blockstrike.Case("tt", 0, "lock_d"), ERROR("tt_lock_d_0: lock_d at 2.5 V"))
    rows = {"tt": [decide(TEXT), error]}
    found = blockstrike.verdicts(rows, blockstrike.CUTOFF_PS)
    assert found["tt"]["failing"] == ["tt_lock_d_0"] and not found["tt"]["passed"]
    assert found["tt"]["width_ps"] == pytest.approx(507.0)
    note = {"command": "python -m gridtmrgen.benches.blockstrike --corner tt", "workers": 1, "cores": [7], "wall_s": 300.0,
            "cpu_s": 290.0}
    path = tmp_path / "block_strike.md"
    blockstrike.report(DESIGN, dict.fromkeys(blockstrike.REGISTERS, 25.0), rows, found, 60.0, note, path)
    text = path.read_text()
    assert "| tt | lock_d | 0 | no result |" in text and "- tt_lock_d_0: lock_d at 2.5 V" in text
    assert "| 1 of 2 | FAIL |" in text


def test_write_without_a_result_fails_only_its_strikes(tmp_path, monkeypatch):
    rtl = tmp_path / "cfgreg8.v"
    rtl.write_text(TREE)
    (tmp_path / "out").mkdir()
    monkeypatch.setattr(blockstrike, "copy_netlists", lambda cells, source, folder: {})
    monkeypatch.setattr(blockstrike, "register_wiring", lambda paths, design: EXTRA)
    monkeypatch.setattr(blockstrike, "cells_text", lambda design, paths: "* cells\n")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    values = runner.parse(TEXT, blockstrike.write_names(DESIGN), ERROR)

    def write(design, corner, stored, cells, extra, folder, kit, wire_ff):
        if stored == 0:
            raise ERROR(f"write of 0 at {corner}: the transient ended before its stop time in every run")
        return blockstrike.Written(values, NODES)

    def run(design, case, cells, extra, folder, kit, wire_ff, written):
        assert written.nodes == NODES
        return decide(TEXT, case)

    monkeypatch.setattr(blockstrike, "write", write)
    monkeypatch.setattr(blockstrike, "run", run)
    _, _, rows, _ = blockstrike.study(rtl, tmp_path, tmp_path / "out", ("tt",), ["clock_2", "lock_d"], (1, 0),
                                      workers=2)
    verdicts = {row["case"]: "error" not in row for row in rows["tt"]}
    print(f"study: {verdicts}")
    assert verdicts == {"tt_clock_2_1": True, "tt_lock_d_1": True, "tt_clock_2_0": False, "tt_lock_d_0": False}
    assert "write of 0 at tt" in rows["tt"][2]["error"]


# writing the report again from the run folders
def earlier_run(folder, deck, rung="gear", stopped=None, ended=None):
    """A run folder as the runner leaves it for one rung."""
    place = folder if rung == "gear" else folder / rung
    place.mkdir(parents=True)
    (place / "deck.sp").write_text(deck.text(rung, stopped))
    (place / "ngspice.out").write_text(f"{TEXT}\nrunner_end = {ended or deck.stop:.9e}\n")
    return place


def test_reread_takes_only_an_unchanged_deck(tmp_path):
    cells = tmp_path / "cells.spice"
    write_folder = tmp_path / "write_tt_1"
    place = earlier_run(write_folder, blockstrike.write_deck(DESIGN, "tt", 1, cells, EXTRA, KIT, 60.0))
    (place / blockstrike.NODES).write_text("* Intermediate Transient Solution\n.ic v(strobe) = 0\n"
                                           ".ic v(lock_q_0) = 3.3\n")
    written = blockstrike.rewrite(DESIGN, "tt", 1, cells, EXTRA, write_folder, KIT, 60.0)
    assert written.nodes == NODES and written.values["start_lock_q_0"] == pytest.approx(-0.0021)
    folder = tmp_path / CASE.name
    earlier_run(folder, blockstrike.deck(DESIGN, CASE, cells, EXTRA, KIT, NODES, 60.0))
    assert blockstrike.reread(DESIGN, CASE, cells, EXTRA, folder, KIT, 60.0, written)["passed"]
    with pytest.raises(ERROR, match="not the deck this bench writes now"):
        blockstrike.reread(DESIGN, CASE, cells, EXTRA, folder, KIT, 50.0, written)
    with pytest.raises(ERROR, match="not the deck this bench writes now"):
        blockstrike.reread(DESIGN, CASE, cells, EXTRA, folder, KIT, 60.0, blockstrike.Written({}, {"strobe": 0.1}))
    with pytest.raises(ERROR, match="not the deck this bench writes now"):
        blockstrike.rewrite(DESIGN, "tt", 1, cells, EXTRA, write_folder, KIT, 50.0)
    (folder / "ngspice.out").unlink()
    with pytest.raises(ERROR, match="no earlier run"):
        blockstrike.reread(DESIGN, CASE, cells, EXTRA, folder, KIT, 60.0, written)


def test_reread_takes_the_rung_that_finished(tmp_path):
    cells = tmp_path / "cells.spice"
    deck = blockstrike.deck(DESIGN, CASE, cells, EXTRA, KIT, NODES, 60.0)
    written = blockstrike.Written({}, NODES)
    folder = tmp_path / CASE.name
    earlier_run(folder, deck, ended=0.6e-9)
    with pytest.raises(ERROR, match="no earlier run .* that finished"):
        blockstrike.reread(DESIGN, CASE, cells, EXTRA, folder, KIT, 60.0, written)
    place = earlier_run(folder, deck, "trap")
    print(f"reread from {place.relative_to(tmp_path)}")
    assert blockstrike.reread(DESIGN, CASE, cells, EXTRA, folder, KIT, 60.0, written)["passed"]


# wiring from the routed block
def spef_text(unit="1 PF", skip=None):
    nets = [net for net in blockstrike.routed(DESIGN) if net != skip]
    lines = ["*SPEF \"IEEE 1481-1998\"", f"*C_UNIT {unit}", "*NAME_MAP"]
    lines += [f"*{n + 1} {re.sub(r'_(\d)$', r'[\1]', net)}" for n, net in enumerate(nets)]
    lines += [f"*D_NET *{n + 1} {0.001 * (n + 1):g}" for n, net in enumerate(nets)]
    return "\n".join(lines) + "\n"


def test_spef_gives_every_routed_net():
    wiring = blockstrike.spef_wiring(spef_text(), DESIGN, "cfgreg8.spef")
    print(f"spef: clock_2 {wiring['clock_2']:.1f} fF")
    assert wiring["strobe_filtered"] == pytest.approx(1.0) and set(wiring) == set(blockstrike.routed(DESIGN))
    assert blockstrike.spef_wiring(spef_text("1 FF"), DESIGN, "s")["strobe_filtered"] == pytest.approx(0.001)
    text = blockstrike.deck(DESIGN, CASE, Path("/cells.spice"), EXTRA, KIT, NODES, wiring).text()
    assert f"cwire_lock_q_0 lock_q_0 0 {wiring['lock_q_0']:.4g}f" in text


def test_spef_without_a_net_of_the_bench_fails():
    with pytest.raises(ERROR, match="s: no net clock_2, so it is not the SPEF"):
        blockstrike.spef_wiring(spef_text(skip="clock_2"), DESIGN, "s")


def test_spef_without_a_unit_fails():
    with pytest.raises(ERROR, match="no capacitance unit"):
        blockstrike.spef_wiring(spef_text("1 KOHM"), DESIGN, "s")

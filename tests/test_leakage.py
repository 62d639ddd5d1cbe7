# Tests of the leakage bench
import os
import textwrap
import time
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from gridtmrgen import runner
from gridtmrgen.benches import leakage

VDD = 3.3
MAJ3 = CASES / "leakage_hvmaj3.lib"
GGF = CASES / "leakage_hvggf.lib"
POINTS = 68


def amperes(power_pw):
    """Average of i(vsupply) that ngspice prints for a power drawn from VDD."""
    return -power_pw * 1e-12 / VDD


def result(text, cpu=0.5):
    return runner.Result(text, "gear", Path("run"), cpu, ["gear"])


class Stub:
    """Answers a state's writes and hold with ngspice's lines. Each state draws its Liberty power
    times factor in both windows unless powers gives (first, second) in pW, and
    every output and copy stands at the level of the state unless levels gives one."""

    def __init__(self, factor=1.0, powers=None, levels=None, drop=None, extra=""):
        self.factor = factor
        self.powers = powers or {}
        self.levels = levels or {}
        self.drop = drop
        self.extra = extra
        self.runs = []

    def __call__(self, name, state, hold, window):
        self.runs.append((name, hold, window))
        cell = leakage.CELLS[name]
        label = state.name
        lines = [f"Circuit: * leakage of {name} in {state.when}, hold", "No. of Data Rows : 68",
                 f"runner_end = {hold + 2 * window:e}"]
        first, second = self.powers.get(label, (state.liberty_pw * self.factor,) * 2)
        lines.append(f"early_{label}  =  {amperes(first):.9e} from=  {hold:e} to=  {hold + window:e}")
        lines.append(f"late_{label}   =  {amperes(second):.9e} from=  {hold + window:e} to=  {hold + 2 * window:e}")
        wanted = state.levels["Q"] if cell.flop else cell.logic(state.levels)
        for net in ("out",) + cell.stored:
            level = self.levels.get(f"{net}_{label}", wanted * VDD)
            lines.append(f"{net}_{label}  =  {level:e}")
        lines.append(f"points_{label} = {POINTS:e}")
        lines = [line for line in lines if self.drop is None or not line.startswith(self.drop + " ")]
        return result("runner_end = 3.06e-08\n", 1.5), result("\n".join(lines) + "\n" + self.extra)


def quiet(text):
    pass


def run(stub, name="hvggf_x1", liberty=GGF, **windows):
    tables = {name: leakage.liberty_states(liberty, name)}
    return leakage.measure(stub, tables, VDD, quiet, **windows)


def state(name, when, liberty_pw):
    cell = leakage.CELLS[name]
    return leakage.State(when, leakage.levels(when, cell, name), liberty_pw)


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# Liberty reader

def test_reads_every_state():
    states = leakage.liberty_states(MAJ3, "hvmaj3_x1")
    assert [item.when for item in states][:3] == ["!A&!B&!C", "!A&!B&C", "!A&B&!C"]
    found = {item.name: item.liberty_pw for item in states}
    assert len(found) == 8
    assert found["a0_b0_c0"] == pytest.approx(0.4631)
    assert found["a1_b1_c1"] == pytest.approx(0.7462)
    assert states[5].levels == {"A": 1, "B": 0, "C": 1}


def test_unit_in_nanowatts():
    found = {item.when: item.liberty_pw for item in leakage.liberty_states(GGF, "hvggf_x1")}
    assert found == pytest.approx({"!A": 0.909, "A": 1.102})


@pytest.mark.parametrize("when,levels", [
    ("!D&CK&Q", {"D": 0, "CK": 1, "Q": 1}),
    ("D * !CK * Q", {"D": 1, "CK": 0, "Q": 1}),
    ("!D CK !Q", {"D": 0, "CK": 1, "Q": 0}),
    (" Q & ! D&CK ", {"D": 0, "CK": 1, "Q": 1}),
])
def test_when_forms(when, levels):
    assert leakage.levels(when, leakage.CELLS["hvdff_x1"], "hvdff_x1") == levels


@pytest.mark.parametrize("when,words", [
    ("D|CK&Q", "cannot read when"),
    ("D&&CK&Q", "cannot read when"),
    ("(D&CK)&Q", "cannot read when"),
    ("D&CK&Q'", "cannot read when"),
    ("", "cannot read when"),
    ("D&CK&Q&D", "names D twice"),
    ("D&CK", "leaves out Q"),
    ("d&ck&q", "names d, which is not one of D, CK, Q"),
])
def test_garbled_when(when, words):
    with pytest.raises(leakage.LeakageError, match=words):
        leakage.levels(when, leakage.CELLS["hvdff_x1"], "hvdff_x1")


def test_when_names_an_unknown_pin(tmp_path):
    path = edited(tmp_path, MAJ3, '"A&B&!C"', '"A&B&!D"')
    with pytest.raises(leakage.LeakageError, match=r"names D, which is not one of A, B, C"):
        leakage.liberty_states(path, "hvmaj3_x1")


def test_missing_liberty_file(tmp_path):
    with pytest.raises(leakage.LeakageError, match="cannot read the Liberty file .*hvmaj3_x1.lib"):
        leakage.liberty_states(tmp_path / "hvmaj3_x1.lib", "hvmaj3_x1")


@pytest.mark.parametrize("value,words", [
    ("1.2.3", "value '1.2.3' is not a number"),
    ("0.8O", "value '0.8O' is not a number"),
    ('"', "cannot read"),
    ("", "value is not one value ended by ';'"),
    ("0.8 0.9", "value is not one value ended by ';'"),
    ("-0.8", "value '-0.8' is negative or not finite"),
    ("nan", "value 'nan' is negative or not finite"),
    ("inf", "value 'inf' is negative or not finite"),
])
def test_garbled_value(tmp_path, value, words):
    path = edited(tmp_path, MAJ3, "value : 0.8703;", f"value : {value};")
    with pytest.raises(leakage.LeakageError, match=words):
        leakage.liberty_states(path, "hvmaj3_x1")


@pytest.mark.parametrize("old,new,words", [
    ('leakage_power_unit : "1pW";', "", "library has no leakage_power_unit"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pJ";', "'1pJ' is not a power"),
    ("cell (hvmaj3_x1)", "cell (hvmaj3_x2)", r"no cell \(hvmaj3_x1\) groups"),
    ('      when : "A&B&!C";\n', "", "leakage_power has no when"),
    ('"A&B&C"', '"B&A&!C"', "when 'B&A&!C' is the state of when 'A&B&!C'"),
    ("    leakage_power () {\n      when : \"A&B&!C\";\n      value : 0.8703;\n    }\n", "",
     r"has no leakage_power when A&B&!C$"),
    ("  }\n}\n", "  }\n", "group library of line 2 is not closed"),
    ("  }\n}\n", "  }\n}\n}\n", "'}' closes no group"),
    ("/* hvmaj3_x1", "/ * hvmaj3_x1", "cannot read the statement at '/'"),
    ("index_1 (\"0.1, 0.5\");", "index_1 (\"0.1, 0.5\";", "the arguments of index_1 are not closed"),
])
def test_garbled_liberty(tmp_path, old, new, words):
    path = edited(tmp_path, MAJ3, old, new)
    with pytest.raises(leakage.LeakageError, match=words):
        leakage.liberty_states(path, "hvmaj3_x1")


def test_cell_without_leakage(tmp_path):
    path = tmp_path / "hvggf_x1.lib"
    path.write_text('library (x) {\n  leakage_power_unit : "1pW";\n  cell (hvggf_x1) {\n    area : 9.0;\n  }\n}\n')
    with pytest.raises(leakage.LeakageError, match="cell hvggf_x1 has no leakage_power group"):
        leakage.liberty_states(path, "hvggf_x1")


# settling and comparison

@pytest.mark.parametrize("early,holds", [(101.01, False), (100.99, True), (98.99, False), (99.01, True)])
def test_window_agreement_limit(early, holds):
    if holds:
        assert leakage.settled(early, 100.0, "hvggf_x1 A") == 100.0
    else:
        with pytest.raises(leakage.LeakageError, match=f"not settled, {early:g} pW in the first window and "
                                                        f"100 pW in the second"):
            leakage.settled(early, 100.0, "hvggf_x1 A")


def test_windows_under_the_floor_agree():
    assert leakage.settled(0.004, 0.001, "hvggf_x1 A") == 0.001


def test_short_window_fails_as_unsettled():
    stub = Stub(powers={"a1": (1.2, 1.1)})
    with pytest.raises(leakage.LeakageError, match=r"hvggf_x1 A: not settled, 1.2 pW .* 1.1 pW .* 9.09 % apart"):
        run(stub, hold=1e-6, window=1e-6)
    assert set(stub.runs) == {("hvggf_x1", 1e-6, 1e-6)}


def test_floor():
    assert leakage.difference_pct(0.001, 0.004) == 0.0
    assert leakage.difference_pct(0.001, 0.02) == pytest.approx(100.0)
    states = [state("hvggf_x1", "!A", 0.001), state("hvggf_x1", "A", 1.0)]
    stub = Stub(powers={"a0": (0.004, 0.004), "a1": (1.0, 1.0)})
    assert leakage.measure(stub, {"hvggf_x1": states}, VDD, quiet) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(1.06, 1.02), (1.02, 1.06), (0.94, 1.02), (1.02, 0.94)])
def test_worst_error(first, second):
    worst = run(Stub(powers={"a0": (0.909 * first,) * 2, "a1": (1.102 * second,) * 2}))
    assert worst == pytest.approx(6.0)


def test_worst_error_over_cells():
    tables = {"hvggf_x1": leakage.liberty_states(GGF, "hvggf_x1"),
              "hvmaj3_x1": leakage.liberty_states(MAJ3, "hvmaj3_x1")}
    stub = Stub(powers={"a1_b0_c1": (0.9704 * 1.04,) * 2, "a1": (1.102 * 0.97,) * 2})
    assert leakage.measure(stub, tables, VDD, quiet) == pytest.approx(4.0)
    assert sorted(name for name, _, _ in stub.runs) == ["hvggf_x1"] * 2 + ["hvmaj3_x1"] * 8


def test_progress_lines():
    lines = []
    leakage.measure(Stub(factor=1.02), {"hvggf_x1": leakage.liberty_states(GGF, "hvggf_x1")}, VDD, lines.append)
    assert "hvggf_x1 !A: Liberty 0.909 pW, simulated 0.9272 pW, error 2.00 %" in lines
    assert "hvggf_x1 A: Liberty 1.102 pW, simulated 1.124 pW, error 2.00 %" in lines
    assert sorted(line.split(":")[0] for line in lines if ": simulated in " in line) == ["hvggf_x1 !A", "hvggf_x1 A"]
    assert ("hvggf_x1 A: writes in 1.5 s of CPU (gear), hold in 68 time points and 0.5 s of CPU (gear)"
            in lines)


def test_missing_time_points():
    with pytest.raises(leakage.LeakageError, match="no value for points_a1"):
        run(Stub(drop="points_a1"))


def test_garbled_current_line():
    with pytest.raises(leakage.LeakageError, match="cannot read the ngspice line 'late_a1 = 1.2.3e-13'"):
        run(Stub(drop="late_a1", extra="late_a1 = 1.2.3e-13\n"))


def test_missing_current():
    with pytest.raises(leakage.LeakageError, match="no value for early_a0"):
        run(Stub(drop="early_a0"))


def test_transient_stopped_early():
    extra = (" meas tran out_a0 find v(y_a0) at=100m failed!\n"
             "doAnalyses: TRAN:  Timestep too small; time = 5.71376e-05, timestep = 1.25e-15: "
             "trouble with node \"xdut_a1.dp5\"\n")
    with pytest.raises(leakage.LeakageError, match="the transient stopped early .*Timestep too small"):
        run(Stub(drop="out_a0", extra=extra))


@pytest.mark.parametrize("net,level,words", [
    ("out_d1_ck0_q1", 1.5, "D&!CK&Q: Q is at 1.500 V at the end, not at 3.3 V"),
    ("out_d0_ck1_q0", 0.34, "!D&CK&!Q: Q is at 0.340 V at the end, not at 0 V"),
    ("q1_d1_ck1_q1", 0.0, "D&CK&Q: q1 is at 0.000 V at the end, not at 3.3 V"),
])
def test_state_not_reached(net, level, words):
    tables = {"hvtmrdff_x1": [state("hvtmrdff_x1", when, 14.0) for when in
                              ("D&!CK&Q", "!D&CK&!Q", "D&CK&Q")]}
    with pytest.raises(leakage.LeakageError, match=words):
        leakage.measure(Stub(levels={net: level}), tables, VDD, quiet)


def test_output_follows_majority():
    with pytest.raises(leakage.LeakageError, match="A&B&!C: Y is at 0.000 V at the end, not at 3.3 V"):
        run(Stub(levels={"out_a1_b1_c0": 0.0}), "hvmaj3_x1", MAJ3)


# decks

def test_flip_flop_writes():
    states = [state("hvttmrdff_slow_x1", "!D&!CK&Q", 15.0), state("hvttmrdff_slow_x1", "D&CK&!Q", 15.0)]
    deck = leakage.writes_deck("hvttmrdff_slow_x1", states[0], VDD, "/x/header.spice", "/x/cells.spice")
    text = deck.text()
    print(text)
    assert text.startswith("* Leakage of hvttmrdff_slow_x1 in !D&!CK&Q, writes\n.include /x/header.spice\n"
                           ".include /x/cells.spice\n")
    assert ".option klu gminsteps=0 method=gear reltol=1e-4 abstol=1e-14 gmin=1e-20\n" in text
    assert "vsupply_d0_ck0_q1 vdd_d0_ck0_q1 0 3.3\n" in text
    assert "vd_d0_ck0_q1 d_d0_ck0_q1 0 PWL(0.000p 3.3 20500.000p 3.3 20600.000p 0)" in text
    assert "vck_d0_ck0_q1 ck_d0_ck0_q1 0 PWL(0.000p 0 500.000p 0 600.000p 3.3 10500.000p 3.3 10600.000p 0)" in text
    assert "xdut_d0_ck0_q1 d_d0_ck0_q1 ck_d0_ck0_q1 q_d0_ck0_q1 vdd_d0_ck0_q1 0 hvttmrdff_slow_x1" in text
    assert "tran 1.0000e-11 3.060000000e-08 0 1.0000e-10\n" in text
    assert text.endswith("wrnodev nodes.txt\nquit\n.endc\n.end\n")
    assert "meas" not in text

    # give D one gap after the clock where CK ends high
    text = leakage.writes_deck("hvttmrdff_slow_x1", states[1], VDD, "/x/header.spice", "/x/cells.spice").text()
    assert "vck_d1_ck1_q0 ck_d1_ck1_q0 0 PWL(0.000p 0 500.000p 0 600.000p 3.3)\n" in text
    assert "vd_d1_ck1_q0 d_d1_ck1_q0 0 PWL(0.000p 0 10500.000p 0 10600.000p 3.3)" in text
    assert "tran 1.0000e-11 2.060000000e-08 0 1.0000e-10\n" in text


def test_combinational_writes():
    states = {item.name: item for item in leakage.liberty_states(MAJ3, "hvmaj3_x1")}
    text = leakage.writes_deck("hvmaj3_x1", states["a1_b0_c1"], 3.0, "h", "n").text()
    assert "va_a1_b0_c1 a_a1_b0_c1 0 PWL(0.000p 0 500.000p 0 600.000p 3)" in text
    assert "vb_a1_b0_c1 b_a1_b0_c1 0 PWL(0.000p 3 500.000p 3 600.000p 0)" in text
    assert "xdut_a1_b0_c1 a_a1_b0_c1 b_a1_b0_c1 c_a1_b0_c1 y_a1_b0_c1 vdd_a1_b0_c1 0 hvmaj3_x1" in text
    assert "tran 1.0000e-11 1.060000000e-08 0 1.0000e-10\n" in text
    assert text.count("vsupply_") == 1


def stored_nodes(label="d1_ck1_q0", q=0.0):
    """Node voltages of an hvtmrdff_x1 state as the writes leave them, with a node of the runner's fine rung."""
    nodes = {f"vdd_{label}": 3.3, f"d_{label}": 3.3, f"ck_{label}": 3.3, f"q_{label}": q,
             f"xdut_{label}.q0": q, f"xdut_{label}.q1": q, f"xdut_{label}.q2": q,
             f"xdut_{label}.xcopy0_xgd_dp5": 3.2863, f"xdut_{label}.xcopy2_xgc_dn6": 5.22887e-10}
    lines = ["* Intermediate Transient Solution", "* Recorded at simulation time: 2.06e-08"]
    lines += [f".ic v({node}) = {volts:g}" for node, volts in nodes.items()]
    return "\n".join(lines + [".ic v(runner_grid) = 0.001", ""])


def test_hold_starts_from_the_writes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(stored_nodes())
    item = state("hvtmrdff_x1", "D&CK&!Q", 14.0)
    nodes = leakage.held_nodes(path, "hvtmrdff_x1", item)
    assert "runner_grid" not in nodes and nodes["xdut_d1_ck1_q0.xcopy2_xgc_dn6"] == 5.22887e-10
    text = leakage.hold_deck("hvtmrdff_x1", item, VDD, "/x/header.spice", "/x/cells.spice", nodes).text()
    print(text)
    assert text.startswith("* Leakage of hvtmrdff_x1 in D&CK&!Q, hold\n")
    assert ".ic v(xdut_d1_ck1_q0.xcopy0_xgd_dp5)=3.2863\n.ic v(xdut_d1_ck1_q0.xcopy2_xgc_dn6)=5.22887e-10\n" in text
    assert ".ic v(q_d1_ck1_q0)=0\n" in text and "runner_grid" not in text

    # hold every input where the writes left it
    assert "vd_d1_ck1_q0 d_d1_ck1_q0 0 3.3\nvck_d1_ck1_q0 ck_d1_ck1_q0 0 3.3\n" in text
    assert "vsupply_d1_ck1_q0 vdd_d1_ck1_q0 0 PWL(0m 3.3 80m 3.3 90m 3.3 100m 3.3)" in text
    assert "PWL(0.000p" not in text and " uic" not in text
    assert ".option klu gminsteps=0 method=gear reltol=1e-4 abstol=1e-14 gmin=1e-20\n" in text
    assert "meas tran early_d1_ck1_q0 avg i(vsupply_d1_ck1_q0) from=80m to=90m" in text
    assert "meas tran late_d1_ck1_q0 avg i(vsupply_d1_ck1_q0) from=90m to=100m" in text
    assert "meas tran q2_d1_ck1_q0 find v(xdut_d1_ck1_q0.q2) at=100m" in text
    assert "let points_d1_ck1_q0 = length(time)\nprint points_d1_ck1_q0\n" in text


@pytest.mark.parametrize("hold,window,largest", [
    (leakage.HOLD_S, leakage.WINDOW_S, 2e-3),
    (1e-6, 1e-6, 3e-6 / leakage.HOLD_POINTS),
    (80e-3, 1e-3, 1e-3 / leakage.WINDOW_POINTS),
])
def test_hold_step_from_the_hold(hold, window, largest):
    item = state("hvtmrdff_x1", "D&CK&!Q", 14.0)
    deck = leakage.hold_deck("hvtmrdff_x1", item, VDD, "h", "n", {"q_d1_ck1_q0": 0.0}, hold, window)
    assert deck.step == pytest.approx(largest)
    assert deck.stop == pytest.approx(hold + 2 * window)
    assert deck.step > 100 * leakage.EDGE_PS * 1e-12
    tran = next(line for line in deck.text().splitlines() if line.startswith("tran "))
    assert float(tran.split()[-1]) == pytest.approx(largest, rel=1e-4)


@pytest.mark.parametrize("name", list(leakage.CELLS))
def test_writes_step_from_the_edges(name):
    cell = leakage.CELLS[name]
    levels = {"D": 1, "CK": 0, "Q": 1} if cell.flop else {pin: 1 for pin in cell.inputs}
    deck = leakage.writes_deck(name, leakage.State("x", levels, 1.0), VDD, "h", "n")
    assert deck.step == pytest.approx(leakage.EDGE_PS * 1e-12)
    assert deck.save == "nodes.txt" and not deck.state and not deck.power_up


@pytest.mark.parametrize("text,words", [
    ("* Intermediate Transient Solution\n", "holds no node voltage"),
    (".ic v(q_d1_ck1_q0) = 1.2.3\n", "cannot read"),
    (".ic v(q_d1_ck1_q0) = 0\n.ic v(xdut_d1_ck1_q0.q0) = 0\n", "holds no voltage of ck_d1_ck1_q0, d_d1_ck1_q0, "
                                                                 "vdd_d1_ck1_q0, xdut_d1_ck1_q0.q1, xdut_d1_ck1_q0.q2"),
    (stored_nodes(label="d1_ck1_q1"), "holds no voltage of ck_d1_ck1_q0"),
])
def test_garbled_node_file(tmp_path, text, words):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(leakage.LeakageError, match=words):
        leakage.held_nodes(path, "hvtmrdff_x1", state("hvtmrdff_x1", "D&CK&!Q", 14.0))


def test_missing_node_file(tmp_path):
    with pytest.raises(leakage.LeakageError, match="cannot read the node voltages .*nodes.txt"):
        leakage.held_nodes(tmp_path / "nodes.txt", "hvtmrdff_x1", state("hvtmrdff_x1", "D&CK&!Q", 14.0))


def test_hold_shorter_than_the_writes():
    with pytest.raises(leakage.LeakageError, match="shorter than twice the 20600 ps of writes"):
        leakage.hold_deck("hvdff_x1", state("hvdff_x1", "D&CK&Q", 2.0), VDD, "h", "n", {}, hold=40e-9)


# writes and hold through the runner, against a stub ngspice

# Stand-in for ngspice. The writes deck leaves the node file that
# STUB_NODES says; the hold deck answers its measures of voltages from its own
# .ic lines, and its windows with STUB_EARLY and STUB_LATE amperes.
NGSPICE = textwrap.dedent("""\
    #!{python}
    import os, re
    deck = open("deck.sp").read()
    with open(os.environ["STUB_DECKS"], "a") as decks:
        decks.write(deck.splitlines()[0] + "\\n")
    stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.MULTILINE).group(1))
    print(f"runner_end = {{stop:e}}")
    if "wrnodev nodes.txt" in deck:
        nodes = os.environ["STUB_NODES"]
        if nodes != "missing":
            open("nodes.txt", "w").write(nodes)
    else:
        held = dict(re.findall(r"^\\.ic v\\(([^)]+)\\)=(\\S+)$", deck, re.MULTILINE))
        for name, node in re.findall(r"^meas tran (\\w+) find v\\(([^)]+)\\)", deck, re.MULTILINE):
            print(f"{{name}} = {{float(held[node]):e}}")
        for name, kind in re.findall(r"^meas tran ((early|late)_\\w+) avg", deck, re.MULTILINE):
            print(f"{{name}} = {{os.environ['STUB_' + kind.upper()]}}")
        label = re.search(r"^let (points_\\w+)", deck, re.MULTILINE).group(1)
        print(f"{{label}} = 6.800000e+01")
    """)


@pytest.fixture
def ngspice(tmp_path, monkeypatch, stub_ngspice):
    """A stub ngspice first on PATH, a kit with a .spiceinit, and a setter of the stub's answers."""
    kit = stub_ngspice(NGSPICE)
    monkeypatch.setenv("STUB_DECKS", str(tmp_path / "decks.txt"))

    def answer(nodes, early=amperes(14.0), late=amperes(14.0)):
        monkeypatch.setenv("STUB_NODES", nodes)
        monkeypatch.setenv("STUB_EARLY", f"{early:e}")
        monkeypatch.setenv("STUB_LATE", f"{late:e}")
        return leakage.simulator(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", VDD, kit)

    answer.decks = tmp_path / "decks.txt"
    return answer


def held(simulate):
    tables = {"hvtmrdff_x1": [state("hvtmrdff_x1", "D&CK&!Q", 14.0)]}
    lines = []
    worst = leakage.measure(simulate, tables, VDD, lines.append)
    print("\n".join(lines))
    return worst, lines


def test_hold_runs_from_the_saved_nodes(ngspice, tmp_path):
    worst, lines = held(ngspice(stored_nodes()))
    assert worst == pytest.approx(0.0, abs=1e-4)
    assert ngspice.decks.read_text().splitlines() == ["* Leakage of hvtmrdff_x1 in D&CK&!Q, writes",
                                                      "* Leakage of hvtmrdff_x1 in D&CK&!Q, hold"]
    place = tmp_path / "run" / "hvtmrdff_x1_d1_ck1_q0"
    assert (place / "writes" / "nodes.txt").read_text() == stored_nodes()
    deck = (place / "hold" / "deck.sp").read_text()
    assert ".ic v(xdut_d1_ck1_q0.xcopy2_xgc_dn6)=5.22887e-10\n" in deck
    assert "tran 2.0000e-04 1.000000000e-01 0 2.0000e-03\n" in deck
    assert any("hold in 68 time points" in line for line in lines)


def test_hold_that_leaves_the_state_fails(ngspice):
    with pytest.raises(leakage.LeakageError, match="D&CK&!Q: Q is at 3.300 V at the end, not at 0 V"):
        held(ngspice(stored_nodes(q=3.3)))


@pytest.mark.parametrize("nodes,words", [
    ("missing", "cannot read the node voltages .*writes/nodes.txt"),
    (".ic v(q_d1_ck1_q0) = 0.1.2\n", "nodes.txt: cannot read"),
    ("* Intermediate Transient Solution\n", "holds no node voltage"),
    (stored_nodes(label="d0_ck0_q0"), "holds no voltage of ck_d1_ck1_q0"),
])
def test_writes_without_good_nodes_fail(ngspice, nodes, words):
    with pytest.raises(leakage.LeakageError, match=words):
        held(ngspice(nodes))
    assert ngspice.decks.read_text().splitlines() == ["* Leakage of hvtmrdff_x1 in D&CK&!Q, writes"]


def test_unsettled_hold_fails(ngspice):
    simulate = ngspice(stored_nodes(), early=amperes(14.2), late=amperes(14.0))
    with pytest.raises(leakage.LeakageError, match=r"D&CK&!Q: not settled, 14.2 pW .* 14 pW .* 1.43 % apart"):
        held(simulate)


# command

@pytest.mark.parametrize("argv,words", [
    ([], "name the cells"),
    (["hvmaj3_x2"], "hvmaj3_x2 is not one of"),
    (["hvggf_x1", "hvggf_x1"], "named twice"),
])
def test_garbled_cells(argv, words):
    with pytest.raises(leakage.LeakageError, match=words):
        leakage.cells(argv)


def test_netlist_without_the_cell(signoff_environment):
    with pytest.raises(leakage.LeakageError, match="does not define hvmaj3_x1$"):
        leakage.setting(["hvggf_x1", "hvmaj3_x1"])


def liberty_tree(root, source=GGF):
    folder = root / "views" / "liberty" / "tt"
    folder.mkdir(parents=True)
    (folder / "hvggf_x1.lib").write_text(source.read_text())


def test_main_prints_one_figure(signoff_environment, monkeypatch, capsys):
    liberty_tree(signoff_environment)
    stub = Stub(powers={"a0": (0.909 * 1.03,) * 2})
    monkeypatch.setattr(leakage, "simulator", lambda *arguments: stub)
    assert leakage.main(["hvggf_x1"], root=signoff_environment) == 0
    captured = capsys.readouterr()
    assert captured.out == "max_error_pct = 3\n"
    assert "leakage tt: hvggf_x1 !A: Liberty 0.909 pW, simulated 0.9363 pW, error 3.00 %" in captured.err
    assert stub.runs == [("hvggf_x1", leakage.HOLD_S, leakage.WINDOW_S)] * 2


def test_main_without_liberty(signoff_environment, capsys):
    assert leakage.main(["hvggf_x1"], root=signoff_environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "failed: cannot read the Liberty file" in captured.err


def test_main_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert leakage.main(["hvggf_x1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run the bench through signoff" in captured.err


def test_real_output():
    states = leakage.liberty_states(GGF, "hvggf_x1")
    text = (CASES / "leakage_ggf.txt").read_text()
    values = leakage.parse(text, leakage.names(leakage.CELLS["hvggf_x1"], states))
    errors = leakage.compare("hvggf_x1", states, values, VDD, quiet)
    assert max(errors) < 0.5


# ngspice: extracted hvggf_x1 at tt, held 1 us

def test_short_hold_is_unsettled(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    netlist = ROOT / "build" / "extracted" / "hvggf_x1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run signoff extract first")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    assert models.is_file(), f"no HV models at {models}"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models} mos_tt\n.temp 25\n.param vdd={VDD:g}\n")
    simulate = leakage.simulator(tmp_path, header, netlist, VDD, kit)
    begun = time.monotonic()
    with pytest.raises(leakage.LeakageError, match="not settled") as failure:
        run(simulate, hold=1e-6, window=1e-6)
    print(f"leakage short hold: {failure.value} ({time.monotonic() - begun:.1f} s)", flush=True)

    # check that the hold started from the writes' node voltages
    for label in ("a0", "a1"):
        nodes = runner.read_nodes(tmp_path / f"hvggf_x1_{label}" / "writes" / "nodes.txt")
        deck = (tmp_path / f"hvggf_x1_{label}" / "hold" / "deck.sp").read_text()
        assert f".ic v(xdut_{label}.cp)={nodes[f'xdut_{label}.cp']:.9g}\n" in deck

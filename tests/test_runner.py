# Tests of the ngspice runner against a stub ngspice
import textwrap

import pytest

from conftest import ROOT
from gridtmrgen import runner

BENCHES = ROOT / "benches"

STOP = 10e-9

# Stand-in for ngspice: reads deck.sp and answers as the scenario in
# STUB_SCENARIO says, writing the rung it saw to calls.txt.
STUB = textwrap.dedent("""\
    #!{python}
    import os, re, sys
    deck = open("deck.sp").read()
    method = re.search(r"method=(\\w+)", deck).group(1)
    fine = "vrunner_grid" in deck
    rung = "fine" if fine else method
    with open(os.environ["STUB_CALLS"], "a") as calls:
        calls.write(rung + "\\n")
    scenario = os.environ["STUB_SCENARIO"]
    finished = {{"early": (), "gear_fails": ("trap", "fine"), "fine_only": ("fine",), "passes": ("gear", "trap", "fine")}}
    if scenario in finished:
        if rung in finished[scenario]:
            print("runner_end = 1.000000e-08")
            print("x                   =  1.500000e-09")
        else:
            print("doAnalyses: TRAN:  Timestep too small; time = 4.2e-09, timestep = 1.25e-22")
            print("tran simulation(s) aborted")
            print("runner_end = 4.200000e-09")
    elif scenario == "first_point":
        print("doAnalyses: TRAN:  Timestep too small; time = 0, timestep = 1.25e-22")
    elif scenario == "garbled":
        print("runner_end = 1.0e-08x")
    elif scenario == "twice":
        print("runner_end = 1.000000e-08")
        print("runner_end = 1.000000e-08")
    elif scenario == "crash":
        sys.exit(3)
    elif scenario == "dropped":
        print("Warning : IC on non-existent node - xdut0.mfbx, ignored")
        print("runner_end = 1.000000e-08")
    """)


@pytest.fixture
def stub(tmp_path, monkeypatch, stub_ngspice):
    """A stub ngspice first on PATH and a kit folder with a .spiceinit."""
    kit = stub_ngspice(STUB)
    calls = tmp_path / "calls.txt"
    monkeypatch.setenv("STUB_CALLS", str(calls))

    def scenario(name):
        monkeypatch.setenv("STUB_SCENARIO", name)
        return calls

    scenario.kit = kit
    return scenario


def transient(**changes):
    fields = dict(title="stub", corner=("* corner",), includes=(), circuit=("v1 a 0 1",), stop=STOP, step=1e-11,
                  control=("meas tran x when v(a)=0.5 rise=1",))
    fields.update(changes)
    return runner.Deck(**fields)


def rungs(calls):
    return calls.read_text().split()


def test_finished_run_on_the_first_rung(stub, tmp_path):
    calls = stub("passes")
    result = runner.run(transient(), tmp_path / "run", stub.kit)
    print(f"integration {result.integration}, attempts {result.attempts}")
    assert result.integration == "gear"
    assert rungs(calls) == ["gear"]
    assert runner.parse(result.text, ["x"]) == {"x": 1.5e-9}


def test_run_that_ends_early_fails_with_a_clear_message(stub, tmp_path):
    calls = stub("early")
    with pytest.raises(runner.RunError, match=r"ended before its stop time in every run .*stopped at 4.2 ns of 10 ns"):
        runner.run(transient(), tmp_path / "run", stub.kit)
    assert rungs(calls) == ["gear", "trap", "fine"]


def test_gear_fails_and_trapezoidal_passes(stub, tmp_path, capsys):
    calls = stub("gear_fails")
    result = runner.run(transient(), tmp_path / "run", stub.kit)
    assert "stub finished with trap after gear: stopped at 4.2 ns" in capsys.readouterr().err
    print(f"integration {result.integration}, attempts {result.attempts}")
    assert result.integration == "trap"
    assert result.attempts == ["gear: stopped at 4.2 ns of 10 ns", "trap"]
    assert rungs(calls) == ["gear", "trap"]
    assert result.folder == tmp_path / "run" / "trap"


def test_fine_rung_steps_around_the_stop(stub, tmp_path):
    calls = stub("fine_only")
    result = runner.run(transient(), tmp_path / "run", stub.kit)
    assert result.integration == "fine"
    assert rungs(calls) == ["gear", "trap", "fine"]
    deck = (result.folder / "deck.sp").read_text()
    assert "method=trap" in deck
    grid = next(line for line in deck.splitlines() if line.startswith("vrunner_grid"))
    times = [float(word) for word in grid.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[0] == pytest.approx(4.1e-9) and times[-1] == pytest.approx(4.6e-9)
    assert max(b - a for a, b in zip(times, times[1:])) <= runner.FINE_STEP * 1.0001


def test_fine_rung_takes_the_declared_event(stub, tmp_path):
    stub("fine_only")
    result = runner.run(transient(event=(2e-9, 2.2e-9)), tmp_path / "run", stub.kit)
    grid = next(line for line in (result.folder / "deck.sp").read_text().splitlines()
                if line.startswith("vrunner_grid"))
    assert grid.split("pwl(")[1].split()[0] == "2.000000e-09"
    assert grid.rstrip(")").split()[-2] == "2.200000e-09"


def test_run_that_stops_at_its_first_point(stub, tmp_path):
    calls = stub("first_point")
    with pytest.raises(runner.RunError, match="no time point"):
        runner.run(transient(), tmp_path / "run", stub.kit)
    assert rungs(calls) == ["gear", "trap", "fine"]


@pytest.mark.parametrize("scenario", ["garbled", "twice"])
def test_garbled_end_fails(stub, tmp_path, scenario):
    calls = stub(scenario)
    with pytest.raises(runner.RunError, match="printed no runner_end"):
        runner.run(transient(), tmp_path / "run", stub.kit)
    assert rungs(calls) == ["gear"]


def test_missing_output_fails(stub, tmp_path):
    stub("silent")
    with pytest.raises(runner.RunError, match="printed no runner_end"):
        runner.run(transient(), tmp_path / "run", stub.kit)


def test_crash_fails(stub, tmp_path):
    stub("crash")
    with pytest.raises(runner.RunError, match="failed with code 3"):
        runner.run(transient(), tmp_path / "run", stub.kit)


def test_value_on_a_missing_node_fails(stub, tmp_path):
    stub("dropped")
    with pytest.raises(runner.RunError, match="dropped a value on a node the circuit lacks .*xdut0.mfbx"):
        runner.run(transient(state={"xdut0.mfbx": 3.3}), tmp_path / "run", stub.kit)


def test_missing_kit_fails(stub, tmp_path):
    stub("passes")
    with pytest.raises(runner.RunError, match="no kit's .spiceinit"):
        runner.run(transient(), tmp_path / "run", tmp_path / "nokit")


def test_caller_error_class(stub, tmp_path):
    class Refused(Exception):
        pass

    stub("early")
    with pytest.raises(Refused):
        runner.run(transient(), tmp_path / "run", stub.kit, Refused)


# deck text

def test_practice_in_every_deck():
    text = transient().text()
    print(text)
    assert ".option klu gminsteps=0 method=gear" in text
    assert "tran 1.0000e-12 1.000000000e-08 0 1.0000e-11\n" in text
    assert "print runner_end" in text


def test_stored_state_start():
    text = transient(state={"xdut.q": 3.3, "q_xdut": 0.0}).text()
    assert ".ic v(xdut.q)=3.3" in text and ".ic v(q_xdut)=0" in text
    tran = next(line for line in text.splitlines() if line.startswith("tran"))
    assert not tran.endswith(" uic")
    tran = next(line for line in transient(power_up=True).text().splitlines() if line.startswith("tran"))
    assert tran.endswith(" uic")


def test_operating_point_alone():
    text = runner.Deck("op", (), (), ("v1 a 0 1",), op=True, op_control=("print i(v1)",)).text()
    assert "\nop\nprint i(v1)\n" in text and "tran" not in text


@pytest.mark.parametrize("changes, words", [
    (dict(stop=0.0), "operating point or a transient"),
    (dict(step=0.0), "largest step"),
    (dict(step=2 * STOP), "largest step"),
    (dict(state={"a": 1.0}, op=True), "takes no operating point"),
    (dict(event=(9e-9, 11e-9)), "outside the transient"),
    (dict(control={"measures": ("meas tran x find v(a) at=1n",)}), "control must be a sequence of deck lines"),
    (dict(circuit="v1 a 0 1"), "circuit must be a sequence of deck lines"),
])
def test_deck_refused(changes, words):
    with pytest.raises(runner.RunError, match=words):
        transient(**changes)


# templates

@pytest.mark.parametrize("path", sorted(BENCHES.glob("*.sp")), ids=lambda path: path.name)
def test_template_leaves_options_and_analyses_to_the_runner(path):
    text = path.read_text().lower()
    print(f"{path.name}: {text.splitlines()[0]}")
    assert text.startswith("* ")
    for word in (".option", ".control", ".endc", ".end\n", ".tran", "\ntran ", "gminsteps", "method="):
        assert word not in text, word


def test_template_groups():
    title, circuit, groups = runner.template("t.sp", "* bench\nv1 a 0 1\n\n* measures\nmeas tran x find v(a) at=1n\n",
                                             ("measures",))
    assert (title, circuit, groups) == ("bench", ("v1 a 0 1",), {"measures": ("meas tran x find v(a) at=1n",)})


@pytest.mark.parametrize("text, words", [("v1 a 0 1\n* measures\n", "title line"), ("* bench\nv1 a 0 1\n", "no group")])
def test_template_refused(text, words):
    with pytest.raises(runner.RunError, match=words):
        runner.template("t.sp", text, ("measures",))


# node voltages

def test_read_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(xdut0.mst) = 3.63e-06\n.ic v(q_xdut0) = 3.3\n"
                    ".ic v(runner_grid) = 0.001\n")
    assert runner.read_nodes(path) == {"xdut0.mst": 3.63e-06, "q_xdut0": 3.3}


@pytest.mark.parametrize("text, words", [("* only a title\n", "no node voltage"),
                                         (".ic v(a) = 1.2.3\n", "cannot read")])
def test_read_nodes_refused(tmp_path, text, words):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(runner.RunError, match=words):
        runner.read_nodes(path)


def test_read_nodes_missing(tmp_path):
    with pytest.raises(runner.RunError, match="cannot read the node voltages"):
        runner.read_nodes(tmp_path / "nodes.txt")

# Tests of the characteriser
import pytest

from gridtmrgen import characterise
from gridtmrgen.characterise import CharacteriseError

from conftest import CASES

SETTINGS = """version = 1
[index]
slew_ns = { value = [0.04, 0.25, 2.0], reason = "r" }
load_ff = { value = [1.0, 12.0], reason = "r" }
constraint_slew_ns = { value = [0.04, 2.0], reason = "r" }
[search]
bracket_ps = { value = 256, reason = "r" }
steps = { value = 8, reason = "r" }
[composition]
tap_slew_ns = { value = { tt = [0.06, 0.3], ss = [0.1, 0.46] }, reason = "r" }
bracket_ps = { value = 1024, reason = "r" }
[contour]
bracket_ps = { value = 512, reason = "r" }
steps = { value = 9, reason = "r" }
[rest]
ck_low_ns = { value = { tt = 2.0, ss = 3.0 }, reason = "r" }
d_ns = { value = { tt = 3.5, ss = 5.5 }, reason = "r" }
[timing.hvdff_x1]
settle_ns = { value = { tt = 2.0, ss = 3.0 }, reason = "r" }
step_ps = { value = 10, reason = "r" }
search_step_ps = { value = 50, reason = "r" }
"""


def write(tmp_path, text, name="liberty.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# settings and corners

def test_settings_read(tmp_path):
    found = characterise.settings(write(tmp_path, SETTINGS))
    assert found["slews"] == pytest.approx([0.04e-9, 0.25e-9, 2.0e-9])
    assert found["timing"]["hvdff_x1"]["settle"]["ss"] == pytest.approx(3e-9)
    assert found["timing"]["hvdff_x1"]["step"] == pytest.approx([10e-12] * 3)
    assert found["composition"]["slews"]["ss"] == pytest.approx([0.1e-9, 0.46e-9])
    assert found["composition"]["bracket"] == pytest.approx(1024e-12)
    assert found["contour"] == {"bracket": pytest.approx(512e-12), "steps": 9}
    assert found["rest"] == {"ck_low": {"tt": pytest.approx(2e-9), "ss": pytest.approx(3e-9)},
                             "d": {"tt": pytest.approx(3.5e-9), "ss": pytest.approx(5.5e-9)}}


def test_step_for_each_slew(tmp_path):
    text = SETTINGS.replace("step_ps = { value = 10,", "step_ps = { value = [5, 10, 20],")
    found = characterise.settings(write(tmp_path, text))
    assert found["timing"]["hvdff_x1"]["step"] == pytest.approx([5e-12, 10e-12, 20e-12])


@pytest.mark.parametrize("old, new", [
    ('slew_ns = { value = [0.04, 0.25, 2.0], reason = "r" }', 'slew_ns = { value = [0.04, 0.25, 0.25], reason = "r" }'),
    ('constraint_slew_ns = { value = [0.04, 2.0], reason = "r" }',
     'constraint_slew_ns = { value = [0.04, 1.0], reason = "r" }'),
    ('steps = { value = 8, reason = "r" }', 'steps = { value = 8 }'),
    ('bracket_ps = { value = 256, reason = "r" }', ''),
    ('version = 1', 'version = = 1'),
    ('step_ps = { value = 10,', 'step_ps = { value = [5, 10],'),
    ('step_ps = { value = 10,', 'step_ps = { value = [5, 10, 10, 20],'),
    ('step_ps = { value = 10,', 'step_ps = { value = [5, 0, 10],'),
    ('step_ps = { value = 10,', 'step_ps = { value = -10,'),
    ('step_ps = { value = 10,', 'step_ps = { value = "fine",'),
    ('ck_low_ns = { value = { tt = 2.0, ss = 3.0 }, reason = "r" }', ''),
    ('ck_low_ns = { value = { tt = 2.0, ss = 3.0 }', 'ck_low_ns = { value = { tt = 0.0, ss = 3.0 }'),
    ('d_ns = { value = { tt = 3.5, ss = 5.5 }', 'd_ns = { value = 3.5'),
    ('d_ns = { value = { tt = 3.5, ss = 5.5 }', 'd_ns = { value = { tt = "3.5", ss = 5.5 }'),
    ('d_ns = { value = { tt = 3.5, ss = 5.5 }', 'd_ns = { value = { tt = true, ss = 5.5 }'),
    ('tt = [0.06, 0.3]', 'tt = [0.3, 0.06]'),
    ('tt = [0.06, 0.3]', 'tt = [0.06]'),
    ('tt = [0.06, 0.3]', 'tt = [0.0, 0.3]'),
    ('tt = [0.06, 0.3]', 'tt = 0.06'),
    ('bracket_ps = { value = 1024, reason = "r" }', ''),
    ('bracket_ps = { value = 512, reason = "r" }', ''),
    ('bracket_ps = { value = 512, reason = "r" }', 'bracket_ps = { value = 0, reason = "r" }'),
    ('steps = { value = 9, reason = "r" }', 'steps = { value = 0, reason = "r" }'),
    ('steps = { value = 9, reason = "r" }', 'steps = { value = "many", reason = "r" }'),
])
def test_settings_refused(tmp_path, old, new):
    print(f"changing {old!r}")
    with pytest.raises(CharacteriseError):
        characterise.settings(write(tmp_path, SETTINGS.replace(old, new)))


def test_corners_of_the_specification():
    found = {corner.name: corner for corner in characterise.corners()}
    assert (found["tt"].process, found["tt"].vdd, found["tt"].temp) == ("tt", 3.3, 25)
    assert (found["ss"].process, found["ss"].vdd, found["ss"].temp) == ("ss", 3.0, 125)


def test_corner_without_supply_refused(tmp_path):
    path = write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "limits.toml")
    with pytest.raises(CharacteriseError, match="vdd"):
        characterise.corners(path)


# stimulus

def test_ramp_is_centred_on_its_time():
    text = characterise.ramp(0, [(1e-9, 1), (3e-9, 0)], 3.3, 0.6e-9)
    assert text == "pwl(0.000000e+00 0 5.000000e-10 0 1.500000e-09 3.3 2.500000e-09 3.3 3.500000e-09 0)"


def test_ramp_with_a_slew_of_its_own():
    text = characterise.ramp(0, [(1e-9, 1, 0.06e-9), (3e-9, 0)], 3.3, 0.6e-9)
    assert text == "pwl(0.000000e+00 0 9.500000e-10 0 1.050000e-09 3.3 2.500000e-09 3.3 3.500000e-09 0)"


@pytest.mark.parametrize("second, refused", [(1.999e-9, True), (2.001e-9, False)])
def test_ramp_that_begins_before_the_last_one_ends_refused(second, refused):
    """Ramps of 1 ns (20 to 80 % in 0.6 ns) whose 50 % points lie just under and just over 1 ns apart."""
    points = [(1e-9, 1), (second, 0)]
    if refused:
        with pytest.raises(CharacteriseError, match="begins before"):
            characterise.ramp(0, points, 3.3, 0.6e-9)
    else:
        characterise.ramp(0, points, 3.3, 0.6e-9)


def test_settled_limits():
    characterise.settled(0.329, 0, 3.3, "Q")
    with pytest.raises(CharacteriseError):
        characterise.settled(0.331, 0, 3.3, "Q")
    characterise.settled(2.971, 1, 3.3, "Q")
    with pytest.raises(CharacteriseError):
        characterise.settled(2.969, 1, 3.3, "Q")


# functions and side states

def test_side_states_of_the_voter():
    logic = characterise.model("hvmaj3_x1")
    states = characterise.side_states(logic, "A")
    assert sorted(tuple(state.items()) for state, _ in states) == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    assert {sense for _, sense in states} == {"positive_unate"}


def test_input_that_never_controls_refused():
    logic = characterise.Logic(("A", "B"), "Y", "A")
    assert characterise.side_states(logic, "B") == []


def test_inverting_sense():
    logic = characterise.Logic(("A",), "Y", "!A")
    assert characterise.side_states(logic, "A") == [({}, "negative_unate")]


# bisection

def fake_run(limits):
    """Passes every offset at or above its limit."""
    def run(offsets, step):
        return [[offset >= limit for offset, limit in zip(row, wanted)] for row, wanted in zip(offsets, limits)]
    return run


def test_bisection_finds_each_limit_within_a_step():
    limits = [[30e-12, -77e-12], [101e-12, 0.0]]
    found = characterise.bisect(fake_run(limits), 2, [[0.0, 0.0], [0.0, 0.0]], 256e-12, 8, "test")
    for row, wanted in zip(found, limits):
        for value, limit in zip(row, wanted):
            assert limit <= value <= limit + 1.01e-12


@pytest.mark.parametrize("limit", [-129e-12, 129e-12])
def test_limit_just_outside_the_bracket_refused(limit):
    with pytest.raises(CharacteriseError, match="bracket"):
        characterise.bisect(fake_run([[limit]]), 1, [[0.0]], 256e-12, 8, "test")


@pytest.mark.parametrize("limit", [-126e-12, 126e-12])
def test_limit_just_inside_the_bracket_found(limit):
    found = characterise.bisect(fake_run([[limit]]), 1, [[0.0]], 256e-12, 8, "test")
    assert limit <= found[0][0] <= limit + 1.01e-12


# worst side state and worst copy

def logic_rows(delays):
    """One slew, one load, two side states with the given rise delays."""
    rows = []
    for state, delay in zip(({"B": 0, "C": 1}, {"B": 1, "C": 0}), delays):
        rows.append({"state": state, "sense": "positive_unate", "load": 1e-15,
                     "delay": {"rise": delay, "fall": 1e-10}, "slew": {"rise": delay / 2, "fall": 5e-11},
                     "energy": {"rise": 1e-14, "fall": 1e-14}, "capacitance": {"rise": 4e-15, "fall": 4e-15}})
    return rows


@pytest.mark.parametrize("delays, worst", [((2e-10, 3e-10), 3e-10), ((3e-10, 2e-10), 3e-10)])
def test_slowest_side_state_taken(delays, worst):
    setup = {"slews": [0.25e-9], "loads": [1e-15]}
    results = {("delay", (pin, 0)): logic_rows(delays) for pin in ("A", "B", "C")}
    found = characterise.assemble_logic("hvmaj3_x1", None, setup, results)
    arc = found["arcs"][0]
    assert arc["cell_rise"] == [[worst]]
    assert arc["rise_transition"] == [[worst / 2]]


def copy_paths(d_delay, ck_delay):
    return {"d_delay": {"rise": d_delay, "fall": d_delay}, "ck_delay": ck_delay,
            "d_slew": {"rise": 1e-10, "fall": 1e-10}, "ck_slew": 1e-10}


def same_paths(diagonal):
    """Histories that repeat the delay deck's figures, at each slew of the diagonal."""
    found = {}
    for at, row in enumerate(diagonal):
        found[at] = {}
        for name, pin, edge, _, _ in characterise.PATHS:
            found[at][name] = [{"delay": copy["d_delay"][edge] if pin == "D" else copy["ck_delay"],
                                "slew": copy["d_slew"][edge] if pin == "D" else copy["ck_slew"]}
                               for copy in row["copies"]]
    return found


@pytest.mark.parametrize("skews", [(0.0, 50e-12, 20e-12), (50e-12, 0.0, 20e-12)])
def test_worst_copy_taken(skews):
    setup = {"slews": [0.04e-9, 2e-9], "constraint_slews": [0.04e-9, 2e-9]}
    diagonal = [{"copies": [copy_paths(1.6e-9 + skew, 1.6e-9) for skew in skews]} for _ in range(2)]
    flat = [[100e-12, 100e-12], [100e-12, 100e-12]]
    plain = {kind: {edge: flat for edge in ("rise", "fall")} for kind in ("setup", "hold")}
    tables, copies = characterise.compose_constraints("hvtmrdff_x1", setup, diagonal, (setup["constraint_slews"], plain), same_paths(diagonal))
    assert tables["setup"]["rise"][0][0] == pytest.approx(150e-12)
    assert tables["hold"]["rise"][0][0] == pytest.approx(100e-12)
    assert [copy["setup"]["rise"][0][0] for copy in copies] == pytest.approx([100e-12 + skew for skew in skews])


@pytest.mark.parametrize("rest, recent", [(30e-12, -20e-12), (-20e-12, 30e-12)])
def test_setup_slowest_d_fastest_ck_and_hold_the_reverse(rest, recent):
    """D and CK 30 ps slower in one history and 20 ps faster in the other: setup grows by 50 ps, hold by
    50 ps, whichever history holds which."""
    setup = {"slews": [0.04e-9, 2e-9], "constraint_slews": [0.04e-9, 2e-9]}
    diagonal = [{"copies": [copy_paths(1.6e-9 + rest, 1.6e-9 + rest) for _ in range(3)]} for _ in range(2)]
    paths = same_paths(diagonal)
    for at in paths:
        for name in paths[at]:
            if name.endswith("recent"):
                for copy in paths[at][name]:
                    copy["delay"] += recent - rest
    flat = [[100e-12, 100e-12], [100e-12, 100e-12]]
    plain = {kind: {edge: flat for edge in ("rise", "fall")} for kind in ("setup", "hold")}
    tables, _ = characterise.compose_constraints("hvtmrdff_x1", setup, diagonal, (setup["constraint_slews"], plain), paths)
    for edge in ("rise", "fall"):
        assert tables["setup"][edge][1][0] == pytest.approx(150e-12)
        assert tables["hold"][edge][0][1] == pytest.approx(150e-12)


@pytest.mark.parametrize("fast, slow", [(0.0, -6e-12), (-6e-12, 0.0)])
def test_hold_from_the_take_after_which_d_is_faster(fast, slow):
    """D 6 ps faster after the slowest take than after the fastest, or the reverse: hold grows by 6 ps either
    way, and setup keeps the slower D of the delay deck."""
    setup = {"slews": [0.04e-9, 2e-9], "constraint_slews": [0.04e-9, 2e-9]}
    diagonal = [{"copies": [copy_paths(1.6e-9, 1.6e-9) for _ in range(3)]} for _ in range(2)]
    paths = same_paths(diagonal)
    for at in paths:
        for name in ("d_rise_recent", "d_fall_recent", "d_rise_recent_slow", "d_fall_recent_slow"):
            for copy in paths[at][name]:
                copy["delay"] += slow if name.endswith("slow") else fast
    flat = [[100e-12, 100e-12], [100e-12, 100e-12]]
    plain = {kind: {edge: flat for edge in ("rise", "fall")} for kind in ("setup", "hold")}
    tables, _ = characterise.compose_constraints("hvtmrdff_x1", setup, diagonal, (setup["constraint_slews"], plain),
                                                 paths)
    for edge in ("rise", "fall"):
        assert tables["hold"][edge] == [pytest.approx([106e-12] * 2)] * 2
        assert tables["setup"][edge] == [pytest.approx([100e-12] * 2)] * 2


def test_missing_history_refused():
    setup = {"slews": [0.04e-9, 2e-9], "constraint_slews": [0.04e-9, 2e-9]}
    diagonal = [{"copies": [copy_paths(1.6e-9, 1.6e-9) for _ in range(3)]} for _ in range(2)]
    paths = same_paths(diagonal)
    del paths[1]["ck_recent"]
    flat = [[100e-12, 100e-12], [100e-12, 100e-12]]
    plain = {kind: {edge: flat for edge in ("rise", "fall")} for kind in ("setup", "hold")}
    with pytest.raises(CharacteriseError, match="every history"):
        characterise.compose_constraints("hvtmrdff_x1", setup, diagonal, (setup["constraint_slews"], plain), paths)


REST = {"rest": {"ck_low": {"tt": 2.0e-9}, "d": {"tt": 3.5e-9}}}
TT = characterise.Corner("tt", "tt", 3.3, 25.0)


@pytest.mark.parametrize("low, found", [(1.7e-9, 2.0e-9), (2.1e-9, 2.1e-9)])
def test_low_pulse_at_least_the_ck_rest(low, found):
    widths = characterise.pulse_widths("hvtmrdff_x1", TT, REST, {"high": 1.8e-9, "low": low})
    assert widths == {"high": 1.8e-9, "low": pytest.approx(found)}


def test_pulse_widths_without_a_rest_at_the_corner_refused():
    corner = characterise.Corner("ff", "ff", 3.6, 0.0)
    with pytest.raises(CharacteriseError, match="no CK time at ff"):
        characterise.pulse_widths("hvtmrdff_x1", corner, REST, {"high": 1.8e-9, "low": 1.7e-9})


def test_interpolation_between_and_beyond_points():
    axis = [1.0, 2.0, 4.0]
    assert characterise.interpolate(axis, [10.0, 20.0, 40.0], 3.0) == pytest.approx(30.0)
    assert characterise.interpolate(axis, [10.0, 20.0, 40.0], 5.0) == pytest.approx(50.0)
    assert characterise.interpolate(axis, [10.0, 20.0, 40.0], 0.5) == pytest.approx(5.0)


# node voltages from ngspice

def test_node_voltages_read():
    found = characterise.read_nodes(CASES / "wrnodev_two_duts.txt", 2)
    assert found[0]["xdut{}.xcopy0_xff_mst"] == pytest.approx(3.3)
    assert found[0]["vdd{}"] == pytest.approx(3.3)
    assert found[1][characterise.OUTPUT] == pytest.approx(0.0)


def test_stored_state_named_for_each_dut():
    nodes = characterise.read_nodes(CASES / "wrnodev_two_duts.txt", 2)[0]
    context = {"states": {("hvtmrdff_x1", "tt"): {"!D&!CK&!Q": nodes}}}
    corner = characterise.Corner("tt", "tt", 3.3, 25)
    found = characterise.stored_state(context, "hvtmrdff_x1", corner, "!D&!CK&!Q", 3)
    assert found == {"vdd3": 3.3, "d3": 0.0, "xdut3.xcopy0_xff_mst": 3.3, "q_xdut3": 3.3}
    with pytest.raises(CharacteriseError, match="no stored state D&CK&Q"):
        characterise.stored_state(context, "hvtmrdff_x1", corner, "D&CK&Q", 0)


def test_garbled_node_voltage_refused(tmp_path):
    path = write(tmp_path, (CASES / "wrnodev_two_duts.txt").read_text().replace("= 3.3", "= 3.3.3"), "nodes.txt")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_nodes(path, 2)


def test_missing_dut_refused():
    with pytest.raises(CharacteriseError, match="lacks"):
        characterise.read_nodes(CASES / "wrnodev_two_duts.txt", 3)


def test_unknown_cell_refused():
    with pytest.raises(CharacteriseError, match="no cell nokit_cell in the cell table"):
        characterise.characterise(["nokit_cell"], characterise.corners(), characterise.settings(), "/nonexistent")


@pytest.mark.parametrize("slew", [0.039e-9, 2.001e-9])
def test_slew_past_the_table_refused(slew):
    axis = [0.04e-9, 0.25e-9, 2e-9]
    grid = [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]]
    assert characterise.bilinear(axis, grid, 0.25e-9, 2e-9) == pytest.approx(3.0)
    with pytest.raises(CharacteriseError, match="outside"):
        characterise.bilinear(axis, grid, 0.25e-9, slew)
    with pytest.raises(CharacteriseError, match="outside"):
        characterise.bilinear(axis, grid, slew, 0.25e-9)



# scheduling

def test_longest_tasks_first(tmp_path):
    (tmp_path / "small.spice").write_text("x" * 10)
    (tmp_path / "large.spice").write_text("x" * 100)
    corner = characterise.Corner("tt", "tt", 3.3, 25.0)
    found = [characterise.Task("delay", "small", corner, (0,)), characterise.Task("delay", "large", corner, (0,)),
             characterise.Task("delay", "large", corner, (4,)), characterise.Task("delay", "small", corner, ("A", 3)),
             characterise.Task("pulse", "small", corner), characterise.Task("states", "small", corner)]
    ordered = sorted(found, key=characterise.task_order(tmp_path))
    assert [task.label for task in ordered] == ["small_tt_states", "small_tt_pulse", "large_tt_delay_4",
                                                "large_tt_delay_0", "small_tt_delay_A_3", "small_tt_delay_0"]


@pytest.mark.parametrize("slow, wide", [("rest", "recent"), ("recent", "rest")])
def test_worst_pair_of_histories_with_their_slews(slow, wide):
    """One D history 10 ps slower at a sharp slew, another on time at a slew where hvdff_x1's own setup is 46 ps
    longer: the second sets the limit, whichever history it is."""
    setup = {"slews": [0.04e-9, 2e-9], "constraint_slews": [0.04e-9, 2e-9]}
    diagonal = [{"copies": [copy_paths(1.6e-9, 1.6e-9) for _ in range(3)]} for _ in range(2)]
    paths = same_paths(diagonal)
    for at in paths:
        for copy in paths[at][f"d_fall_{slow}"]:
            copy["delay"] += 10e-12
        for copy in paths[at][f"d_fall_{wide}"]:
            copy["slew"] = 1e-9
    rising = [[100e-12, 200e-12], [100e-12, 200e-12]]
    flat = [[100e-12, 100e-12], [100e-12, 100e-12]]
    plain = {kind: {edge: rising if (kind, edge) == ("setup", "fall") else flat for edge in ("rise", "fall")}
             for kind in ("setup", "hold")}
    tables, _ = characterise.compose_constraints("hvtmrdff_x1", setup, diagonal, (setup["constraint_slews"], plain), paths)
    assert tables["setup"]["fall"][0][0] == pytest.approx(100e-12 + 0.96 / 1.96 * 100e-12)


@pytest.mark.parametrize("slew, found", [(0.04e-9, 2.0e-9), (0.25e-9, 2.35e-9), (2e-9, 5.2667e-9)])
def test_recent_rest_as_long_at_the_other_rail_at_every_slew(slew, found):
    assert characterise.recent(2.0e-9, slew, 0.04e-9) == pytest.approx(found, rel=1e-4)


def fake_search(monkeypatch):
    seen = {}

    def bisect(run, count, centre, bracket, steps, what):
        seen.update(count=count, bracket=bracket)
        return [[1e-12 * u] * len(characterise.TESTS) for u in range(count)]

    monkeypatch.setattr(characterise, "bisect", bisect)
    return seen


SEARCH = {"constraint_slews": [0.04e-9, 0.25e-9, 2e-9], "bracket": 4096e-12, "steps": 12,
          "composition": {"slews": {"tt": [0.06e-9, 0.14e-9, 0.22e-9, 0.3e-9]}, "bracket": 1024e-12}}


def test_taps_task_searches_the_grid_of_its_corner(monkeypatch, tmp_path):
    seen = fake_search(monkeypatch)
    tables = characterise.flop_constraints(characterise.Task("taps", "hvdff_x1", TT),
                                           {"settings": SEARCH, "runs": tmp_path})
    assert seen == {"count": 16, "bracket": pytest.approx(1024e-12)}
    assert len(tables["hold"]["fall"]) == 4 and tables["setup"]["rise"][1][2] == pytest.approx(6e-12)


def test_constraint_task_keeps_the_liberty_slews(monkeypatch, tmp_path):
    seen = fake_search(monkeypatch)
    characterise.flop_constraints(characterise.Task("constraint", "hvdff_x1", TT), {"settings": SEARCH, "runs": tmp_path})
    assert seen == {"count": 9, "bracket": pytest.approx(4096e-12)}


def test_taps_without_a_grid_at_the_corner_refused(monkeypatch, tmp_path):
    fake_search(monkeypatch)
    corner = characterise.Corner("ff", "ff", 3.6, 0.0)
    with pytest.raises(CharacteriseError, match="no slews at ff"):
        characterise.flop_constraints(characterise.Task("taps", "hvdff_x1", corner),
                                      {"settings": SEARCH, "runs": tmp_path})


# setup and hold of a composed flip-flop, a point of its contour

CONTOUR = {"constraint_slews": [0.04e-9, 0.25e-9, 2e-9], "rest": {"d": {"tt": 2.0e-9}}}


def composed(setup=100e-12, hold=50e-12):
    """Composed tables of a 3 by 3 grid, each point 1 ps more than the one before, from setup and hold."""
    grid = lambda base: [[base + (3 * i + j) * 1e-12 for j in range(3)] for i in range(3)]
    return {"setup": {edge: grid(setup) for edge in ("rise", "fall")},
            "hold": {edge: grid(hold) for edge in ("rise", "fall")}}


def test_setup_is_the_d_rest_at_the_slowest_slew_at_every_point():
    tables = characterise.contour_constraints("hvtmrdff_x1", TT, CONTOUR, composed(), {"rise": 54e-12, "fall": 54e-12})
    # 2.0 ns, and as long again as the slowest ramp (20 to 80 %) is longer than the fastest
    assert tables["setup"]["rise"] == [pytest.approx([2.0e-9 + 1.96e-9 / 0.6] * 3)] * 3


@pytest.mark.parametrize("searched, shift", [(60e-12, 6e-12), (48e-12, 0.0)])
def test_hold_searched_at_the_middle_and_never_lowered_elsewhere(searched, shift):
    """The middle point of the composed hold is 54 ps: a search 6 ps longer raises the other points by 6 ps,
    one 6 ps shorter leaves them as composed."""
    tables = characterise.contour_constraints("hvtmrdff_x1", TT, CONTOUR, composed(),
                                              {"rise": searched, "fall": 54e-12})
    assert tables["hold"]["rise"][1][1] == pytest.approx(searched)
    assert tables["hold"]["rise"][0][0] == pytest.approx(50e-12 + shift)
    assert tables["hold"]["rise"][2][2] == pytest.approx(58e-12 + shift)
    assert tables["hold"]["fall"] == [pytest.approx(row) for row in composed()["hold"]["fall"]]


@pytest.mark.parametrize("setup, refused", [(5.2667e-9 - 0.5e-12, False), (5.2667e-9 + 0.5e-12, True)])
def test_composed_setup_longer_than_the_d_rest_refused(setup, refused):
    """A composed setup just under and just over the setup of 5.2667 ns."""
    tables = composed()
    tables["setup"]["fall"][2][0] = setup
    searched = {"rise": 54e-12, "fall": 54e-12}
    if refused:
        with pytest.raises(CharacteriseError, match="longer than the setup of"):
            characterise.contour_constraints("hvtmrdff_x1", TT, CONTOUR, tables, searched)
    else:
        characterise.contour_constraints("hvtmrdff_x1", TT, CONTOUR, tables, searched)


def test_contour_without_a_searched_edge_refused():
    with pytest.raises(CharacteriseError, match="no composed or searched limit of a fall D"):
        characterise.contour_constraints("hvtmrdff_x1", TT, CONTOUR, composed(), {"rise": 54e-12})


def test_contour_without_a_d_rest_at_the_corner_refused():
    corner = characterise.Corner("ff", "ff", 3.6, 0.0)
    with pytest.raises(CharacteriseError, match="no D time at ff"):
        characterise.contour_constraints("hvtmrdff_x1", corner, CONTOUR, composed(), {"rise": 0.0, "fall": 0.0})


def contour_context(monkeypatch, tmp_path, levels):
    """A context whose simulator returns the copies at levels (before, after) for each DUT, and keeps the deck."""
    seen = {}

    def simulate(folder, text, kit, wanted):
        seen["text"] = text.text()
        found = {}
        for u, (before, after) in enumerate(levels):
            for c in range(3):
                found[f"p{u}_{c}"], found[f"s{u}_{c}"] = before[c], after[c]
        return found

    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "stored_state", lambda *args: {})
    setup = {**CONTOUR, "slews": [0.04e-9, 0.25e-9, 2e-9], "loads": [1e-15],
             "timing": {"hvtmrdff_x1": {"settle": {"tt": 6e-9}, "search_settle": {"tt": 4e-9},
                                        "step": [5e-12, 10e-12, 20e-12]}}}
    return {"settings": setup, "kit": "kit", "runs": tmp_path, "netlist": lambda cell: tmp_path / f"{cell}.spice"}, seen


# the copies of a falling D (storing 1) and a rising D (storing 0)
STORED = [((0.0,) * 3, (3.3,) * 3), ((3.3,) * 3, (0.0,) * 3)]


@pytest.mark.parametrize("take, slew", [(0, 0.04e-9), (2, 2e-9)])
def test_contour_deck_takes_d_through_the_tasks_slew_and_moves_it_away_at_the_middle_one(monkeypatch, tmp_path,
                                                                                          take, slew):
    context, seen = contour_context(monkeypatch, tmp_path, STORED)
    row = characterise.contour_run(tmp_path, "hvtmrdff_x1", TT, context, take, [30e-12, -20e-12], "contour")
    assert row == [[True, True]]
    text = seen["text"]
    length, ramp, rest = 0.25e-9 / 0.6, slew / 0.6, 2.0e-9 + 1.96e-9 / 0.6
    # the take's ramp begins at 1 ns
    edge = 1e-9 + rest + ramp / 2
    lines = text.splitlines()
    source = {u: next(line for line in lines if line.startswith(f"vd{u} ")) for u in range(2)}
    # a falling D is the hold of a stored 1: D rises through the task's slew the setup before the edge, and
    # falls at the middle slew 30 ps after it
    assert source[0] == (f"vd0 d0 0 pwl(0.000000e+00 0 {1e-9:.6e} 0 {1e-9 + ramp:.6e} 3.3 "
                         f"{edge + 30e-12 - length / 2:.6e} 3.3 {edge + 30e-12 + length / 2:.6e} 0)")
    assert source[1] == (f"vd1 d1 0 pwl(0.000000e+00 3.3 {1e-9:.6e} 3.3 {1e-9 + ramp:.6e} 0 "
                         f"{edge - 20e-12 - length / 2:.6e} 0 {edge - 20e-12 + length / 2:.6e} 3.3)")
    # the copies are read 4 ns, the search's settling time, after the later move
    assert f"find v(xdut0.q0) at={edge + 30e-12 + 4e-9 - 1e-12:.6e}" in text


@pytest.mark.parametrize("u", range(2))
@pytest.mark.parametrize("after", [(3.3, 3.3, 0.0), (0.0, 3.3, 3.3)])
def test_contour_passes_only_with_every_copy(monkeypatch, tmp_path, after, u):
    levels = list(STORED)
    wanted = levels[u][1][0]
    levels[u] = (levels[u][0], tuple(wanted if v else 3.3 - wanted for v in after))
    context, _ = contour_context(monkeypatch, tmp_path, levels)
    assert characterise.contour_run(tmp_path, "hvtmrdff_x1", TT, context, 2, [0.0] * 2, "c") == [[u != 0, u != 1]]


@pytest.mark.parametrize("before, after, message", [(((0.0, 3.3, 0.0)), (3.3,) * 3, "copy 1 before it"),
                                                    ((0.0,) * 3, (3.3, 1.6, 3.3), "undecided")])
def test_contour_with_a_copy_wrong_before_or_undecided_fails(monkeypatch, tmp_path, before, after, message):
    context, _ = contour_context(monkeypatch, tmp_path, [(before, after), STORED[1]])
    with pytest.raises(CharacteriseError, match=f"fall D .*{message}"):
        characterise.contour_run(tmp_path, "hvtmrdff_x1", TT, context, 2, [0.0] * 2, "c")


def test_contour_task_searches_both_edges_in_one_deck_after_the_tasks_take(monkeypatch, tmp_path):
    seen = {}

    def bisect(run, count, centre, bracket, steps, what):
        seen.update(count=count, centre=centre, bracket=bracket, steps=steps)
        run([[0.0, 0.0]], 0)
        return [[40e-12, -30e-12]]

    monkeypatch.setattr(characterise, "bisect", bisect)
    monkeypatch.setattr(characterise, "contour_run", lambda folder, cell, corner, context, take, holds, label:
                        seen.update(take=take, label=label) or [[True, True]])
    found = characterise.flop_contour(characterise.Task("contour", "hvtmrdff_x1", TT, (2,)),
                                      {"settings": {"contour": {"bracket": 1024e-12, "steps": 11}}, "runs": tmp_path})
    assert found == {"fall": 40e-12, "rise": -30e-12}
    assert seen == {"count": 1, "centre": [[0.0, 0.0]], "bracket": pytest.approx(1024e-12), "steps": 11, "take": 2,
                    "label": "hvtmrdff_x1_tt_contour_2_0"}


@pytest.mark.parametrize("fast, slow, fall, rise", [((40e-12, -30e-12), (46e-12, -28e-12), 46e-12, -28e-12),
                                                    ((46e-12, -28e-12), (40e-12, -30e-12), 46e-12, -28e-12),
                                                    ((46e-12, -30e-12), (40e-12, -28e-12), 46e-12, -28e-12)])
def test_the_later_hold_of_the_two_takes_stands(fast, slow, fall, rise):
    setup = {"constraint_slews": [0.04e-9, 0.25e-9, 2e-9]}
    results = {("contour", (0,)): dict(zip(("fall", "rise"), fast)),
               ("contour", (2,)): dict(zip(("fall", "rise"), slow))}
    found = characterise.searched_holds(setup, results)
    assert found["fall"] == fall and found["rise"] == rise
    assert found["takes"] == {"0.04": dict(zip(("fall", "rise"), fast)), "2": dict(zip(("fall", "rise"), slow))}


def test_a_take_without_its_search_refused():
    setup = {"constraint_slews": [0.04e-9, 0.25e-9, 2e-9]}
    with pytest.raises(CharacteriseError, match="no hold searched after a take through constraint slew 2"):
        characterise.searched_holds(setup, {("contour", (0,)): {"fall": 0.0, "rise": 0.0}})


def test_a_composed_flop_has_a_hold_search_after_each_take():
    setup = {"slews": [0.04e-9, 0.1e-9, 0.25e-9, 0.7e-9, 2e-9], "constraint_slews": [0.04e-9, 0.25e-9, 2e-9]}
    found = [task for task in characterise.tasks("hvtmrdff_x1", TT, setup) if task.kind == "contour"]
    assert [task.index for task in found] == [(0,), (2,)]
    assert not any(task.kind == "contour" for task in characterise.tasks("hvdff_x1", TT, setup))


def paths_context(monkeypatch, tmp_path, simulate):
    """A context for the paths decks at tt whose simulator is simulate."""
    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(characterise, "stored_state", lambda *args: {})
    setup = {**CONTOUR, "slews": [0.04e-9, 0.25e-9, 2e-9], "loads": [1e-15],
             "rest": {"d": {"tt": 2.0e-9}, "ck_low": {"tt": 2.0e-9}},
             "timing": {"hvtmrdff_x1": {"settle": {"tt": 6e-9}, "step": [5e-12, 10e-12, 20e-12]}}}
    return {"settings": setup, "kit": "kit", "runs": tmp_path, "netlist": lambda cell: tmp_path / f"{cell}.spice"}


def test_paths_deck_moves_the_pin_through_the_fastest_and_slowest_slews_the_rest_before(monkeypatch, tmp_path):
    """At the 2 ns slew D falls through a 0.04 ns ramp and, in another DUT, through a 2 ns ramp the setup
    (5.2667 ns) before the measured rise, CK falls at the 2 ns slew the CK rest as long again as that ramp is
    longer (5.2667 ns) before its rise, and every crossing of a guarded pin is the last one of the deck."""
    seen = {}

    def simulate(folder, text, kit, wanted):
        seen["text"] = text.text()
        return {name: 20e-9 for name in wanted}

    context = paths_context(monkeypatch, tmp_path, simulate)
    characterise.flop_paths(characterise.Task("paths", "hvtmrdff_x1", TT, (2,)), context)
    length, fast, rest = 2e-9 / 0.6, 0.04e-9 / 0.6, 2.0e-9 + 1.96e-9 / 0.6
    edge = 1e-9 + rest + length / 2
    lines = seen["text"].splitlines()
    rising = next(line for line in lines if line.startswith("vd1 "))
    assert rising == (f"vd1 d1 0 pwl(0.000000e+00 3.3 {edge - rest - fast / 2:.6e} 3.3 {edge - rest + fast / 2:.6e} 0 "
                      f"{edge - length / 2:.6e} 0 {edge + length / 2:.6e} 3.3)")
    slow = next(line for line in lines if line.startswith("vd3 "))
    assert slow == (f"vd3 d3 0 pwl(0.000000e+00 3.3 {edge - rest - length / 2:.6e} 3.3 {edge - rest + length / 2:.6e} 0 "
                    f"{edge - length / 2:.6e} 0 {edge + length / 2:.6e} 3.3)")
    # the earliest ramp begins at 1 ns
    assert edge - rest - length / 2 == pytest.approx(1e-9)
    clock = next(line for line in lines if line.startswith("vck5 "))
    assert clock.startswith(f"vck5 ck5 0 pwl(0.000000e+00 3.3 {edge - rest - length / 2:.6e} 3.3 "
                            f"{edge - rest + length / 2:.6e} 0")
    assert "meas tran high1_0 when v(xdut1.xcopy0_dg)=2.64 rise=LAST" in seen["text"]


@pytest.mark.parametrize("early, refused", [(True, True), (False, False)])
def test_paths_crossing_before_the_pin_moved_refused(monkeypatch, tmp_path, early, refused):
    """A last crossing that lies before the pin's ramp began is the history's earlier move, not the edge."""
    def simulate(folder, text, kit, wanted):
        return {name: (2e-9 if early and name == "high2_1" else 20e-9) for name in wanted}

    context = paths_context(monkeypatch, tmp_path, simulate)
    task = characterise.Task("paths", "hvtmrdff_x1", TT, (1,))
    if refused:
        with pytest.raises(CharacteriseError, match="copy 1's guarded D made its last fall before"):
            characterise.flop_paths(task, context)
    else:
        characterise.flop_paths(task, context)


@pytest.mark.parametrize("after, wanted, good", [((3.3, 3.3, 3.3), 1, True), ((3.3, 0.0, 3.3), 1, False),
                                                 ((0.0, 3.3, 3.3), 1, False), ((0.0,) * 3, 0, True)])
def test_copies_store_only_when_every_copy_does(after, wanted, good):
    values = {f"p{c}": (1 - wanted) * 3.3 for c in range(3)} | {f"s{c}": v for c, v in enumerate(after)}
    names = [(f"p{c}", f"s{c}") for c in range(3)]
    assert characterise.copies_store(values, names, wanted, 3.3, "case") == good


def test_copies_store_with_a_missing_value_fails():
    with pytest.raises(KeyError):
        characterise.copies_store({"p0": 0.0}, [("p0", "s0")], 1, 3.3, "case")

# Tests of the constraint bench, whose pins rest before the edge
import shutil
from pathlib import Path

import pytest

from gridtmrgen.benches import constraint
from gridtmrgen.benches.constraint import ConstraintError

LIBERTY = Path("views/liberty/tt/hvtmrdff_x1.lib")
REST = {"ck_low": 2.0e-9, "d": 3.5e-9}
EDGE = constraint.EDGE_AT_NS * 1e-9
LIMITS = {("setup", "rise"): 105e-12, ("setup", "fall"): -19e-12, ("hold", "rise"): -58e-12,
          ("hold", "fall"): 26e-12, ("width", "high"): 1.76e-9, ("width", "low"): 2.0e-9,
          ("setup_first", "rise"): 105e-12, ("setup_first", "fall"): -19e-12,
          ("setup_last", "rise"): 105e-12, ("setup_last", "fall"): -19e-12}
FAST, SLOW = 0.04e-9, 2e-9
BOUNDS = (FAST, SLOW)


@pytest.mark.parametrize("limit, allowed", [(30e-12, 2e-12), (-30e-12, 2e-12), (40e-12, 2e-12), (100e-12, 5e-12),
                                            (-100e-12, 5e-12)])
def test_tolerance_five_percent_or_two_ps(limit, allowed):
    assert constraint.tolerance(limit) == pytest.approx(allowed)


def chosen(name):
    return next(case for case in constraint.cases(LIMITS, (0.25e-9, 0.25e-9), REST, BOUNDS) if case.name == name)


def test_setup_one_tolerance_either_side():
    after, before = chosen("setup_rise_after"), chosen("setup_rise_before")
    assert after.d == ((EDGE - 105e-12 - 5.25e-12, 1),)
    assert before.d == ((EDGE - 105e-12 + 5.25e-12, 1, FAST), (EDGE + 26e-12, 0))
    assert after.state == {"D": 0, "CK": 0, "Q": 0} and after.wanted == 1


def test_setup_takes_ck_low_only_the_shortest_time():
    case = chosen("setup_fall_after")
    # 2.0 ns at 0.04 ns slews, and as long again as the 0.25 ns ramp is longer
    assert case.ck[-2][0] == pytest.approx(EDGE - 2.35e-9) and case.ck[-1] == (EDGE, 1)
    assert case.state["D"] == 1 and case.wanted == 0 and not any(move[0] < EDGE - 2.35e-9 for move in case.d)


# a contour point of a TMR cell: setup the D rest, hold taken after it
CONTOUR = {("setup", "rise"): 2.35e-9, ("setup", "fall"): 2.3e-9, ("hold", "rise"): -20e-12,
           ("hold", "fall"): 140e-12, ("width", "high"): 1.76e-9, ("width", "low"): 2.0e-9,
           ("setup_first", "rise"): 2.0e-9, ("setup_first", "fall"): 1.95e-9,
           ("setup_last", "rise"): 2.3e-9, ("setup_last", "fall"): 2.25e-9}


def on_contour(name, contour=True, limits=CONTOUR):
    return next(case for case in constraint.cases(limits, (0.25e-9, 0.25e-9), REST, BOUNDS, contour)
                if case.name == name)


def test_hold_takes_d_moved_only_the_liberty_setup_at_the_first_slew_before():
    after, before = on_contour("hold_fall_after"), on_contour("hold_fall_before")
    assert after.ck == ((EDGE, 1),) and after.state == {"D": 0, "CK": 0, "Q": 0}
    # the stored 1 came with a rising D through the fastest slew, so the setup of a rising D at that slew
    assert after.d[0] == (pytest.approx(EDGE - 2.0e-9), 1, FAST)
    assert after.d[1] == (pytest.approx(EDGE + 140e-12 + 7e-12), 0)
    assert before.d[-1][0] == pytest.approx(EDGE + 140e-12 - 7e-12)
    assert after.wanted == 1 and after.side == "after" and before.side == "before"
    rising = on_contour("hold_rise_after")
    assert [move[0] for move in rising.d] == pytest.approx([EDGE - 1.95e-9, EDGE - 20e-12 + 2e-12])


def test_hold_again_after_the_value_came_through_the_slowest_slew():
    """The stored 1 came with a rising D through the slowest slew the Liberty's setup at that slew before; D
    falls one tolerance after the hold, where every copy must store."""
    case = on_contour("hold_fall_after_slow")
    assert case.ck == ((EDGE, 1),) and case.state == {"D": 0, "CK": 0, "Q": 0} and case.wanted == 1
    assert case.d[0] == (pytest.approx(EDGE - 2.3e-9), 1, SLOW)
    assert case.d[1] == (pytest.approx(EDGE + 140e-12 + 7e-12), 0) and case.side == "after"
    rising = on_contour("hold_rise_after_slow")
    assert rising.d[0] == (pytest.approx(EDGE - 2.25e-9), 0, SLOW) and rising.wanted == 0
    assert rising.d[1][0] == pytest.approx(EDGE - 20e-12 + 2e-12)
    assert not any(case.name.endswith("slow") for case in constraint.cases(LIMITS, (0.25e-9, 0.25e-9), REST,
                                                                           BOUNDS, False))


def test_setup_short_and_hold_short_again_after_the_slowest_slew():
    """One tolerance short of the setup at the last D slew, D rising through the slowest slew and falling at
    the Liberty's hold of a falling D; and the hold of a falling D one tolerance short after that take."""
    case = on_contour("setup_rise_before_slow")
    assert case.d[0] == (pytest.approx(EDGE - 2.3e-9 + 115e-12), 1, SLOW)
    assert case.d[1] == (pytest.approx(EDGE + 140e-12), 0)
    assert case.side == "before" and case.together == "setup_rise_before" == on_contour("setup_rise_before").together
    hold = on_contour("hold_fall_before_slow")
    assert hold.d[0] == (pytest.approx(EDGE - 2.3e-9), 1, SLOW) and hold.d[1][0] == pytest.approx(EDGE + 133e-12)
    assert hold.together == "hold_fall_before" and on_contour("hold_fall_after_slow").side == "after"


def test_setup_one_tolerance_short_on_the_contour():
    """With CK at rest, D takes a 1 one tolerance short of its setup and falls at the Liberty's hold of a falling
    D: some copy must miss."""
    case = on_contour("setup_rise_before")
    assert case.ck == ((EDGE, 1),) and case.state == {"D": 0, "CK": 0, "Q": 0} and case.side == "before"
    assert case.d[0] == (pytest.approx(EDGE - 2.0e-9 + 100e-12), 1, FAST)
    assert case.d[1] == (pytest.approx(EDGE + 140e-12), 0)
    after = on_contour("setup_rise_after")
    assert after.d == (pytest.approx((EDGE - 2.35e-9 - 117.5e-12, 1)),) and len(after.ck) == 3


def test_plain_flop_limits_of_their_own():
    """hvdff_x1's hold after D moved the D rest before, and its setup short of the limit with D held."""
    hold = on_contour("hold_fall_after", False, LIMITS)
    assert [at for at, _ in hold.d] == pytest.approx([EDGE - 3.85e-9, EDGE + 26e-12 + 2e-12])
    setup = on_contour("setup_rise_before", False, LIMITS)
    assert setup.d == ((EDGE - 105e-12 + 5.25e-12, 1),) and len(setup.ck) == 3
    names = [case.name for case in constraint.cases(LIMITS, (0.25e-9, 0.25e-9), REST, BOUNDS, False)]
    assert len(names) == len(set(names)) == 8 and not any(name.startswith(("window", "pulse")) for name in names)


def test_pulses_one_tolerance_over_the_liberty_width():
    rested, recent = chosen("pulse_high_1_rested"), chosen("pulse_high_1_recent")
    width = 1.76e-9 * 1.05
    assert rested.ck == ((EDGE, 1), (EDGE + width, 0)) and rested.state == {"D": 1, "CK": 0, "Q": 0}
    assert recent.ck == ((EDGE - 2e-9, 0), (EDGE, 1), (EDGE + width, 0)) and recent.state["CK"] == 1
    low = chosen("pulse_low_0_recent")
    assert low.ck[0] == (EDGE - 1.76e-9, 1) and low.d == ((EDGE - 0.88e-9, 0),) and low.state["Q"] == 1


def test_every_test_on_both_sides_and_every_pulse():
    names = [case.name for case in constraint.cases(LIMITS, (0.25e-9, 0.25e-9), REST, BOUNDS)]
    assert len(names) == len(set(names)) == 24


def values(old, new, voted):
    found = {"voted0": voted}
    for k in range(3):
        found[f"old0_{k}"] = old[k]
        found[f"new0_{k}"] = new[k]
    return found


@pytest.mark.parametrize("name, new, voted, miss", [
    ("setup_rise_after", (3.3, 3.3, 3.3), 3.3, None),
    ("setup_rise_after", (3.3, 0.0, 3.3), 3.3, "late"),
    ("setup_rise_after", (0.0, 3.3, 3.3), 3.3, "late"),
    ("setup_rise_after", (3.3, 3.3, 3.3), 0.0, "late"),
    ("setup_rise_before", (3.3, 3.3, 3.3), 3.3, "loose"),
    ("setup_rise_before", (3.3, 3.3, 0.0), 3.3, None),
    ("setup_rise_before", (0.0, 3.3, 3.3), 3.3, None),
])
def test_judged_copy_by_copy(name, new, voted, miss):
    rows = constraint.judge("hvtmrdff_x1", [chosen(name)], values((0.0,) * 3, new, voted), 3.3, 3)
    assert rows[0]["miss"] == miss


def pair_values(first, second):
    """Every copy and voted Q of two DUTs that held 0 at the edge: first and second after it."""
    found = {}
    for u, new in enumerate((first, second)):
        found[f"voted{u}"] = new[0]
        for k in range(3):
            found[f"old{u}_{k}"], found[f"new{u}_{k}"] = 0.0, new[k]
    return found


@pytest.mark.parametrize("fast, slow, miss", [((3.3,) * 3, (3.3,) * 3, "loose"), ((3.3,) * 3, (3.3, 0.0, 3.3), None),
                                              ((0.0, 3.3, 3.3), (3.3,) * 3, None)])
def test_short_setup_loose_only_when_every_copy_stores_after_both_takes(fast, slow, miss):
    pair = [on_contour("setup_rise_before"), on_contour("setup_rise_before_slow")]
    rows = constraint.judge("hvtmrdff_x1", pair, pair_values(fast, slow), 3.3, 3)
    assert [row["miss"] for row in rows] == [miss, miss]


def test_a_case_judged_alone_beside_another_limits_pair():
    """hvdff_x1's setup one tolerance short, alone, is loose even where a TMR pair's other case misses."""
    plain = on_contour("setup_rise_before", False, LIMITS)
    other = on_contour("hold_fall_before_slow")
    rows = constraint.judge("hvtmrdff_x1", [plain, other], pair_values((3.3,) * 3, (0.0,) * 3), 3.3, 3)
    assert rows[0]["miss"] == "loose" and rows[1]["miss"] is None


@pytest.mark.parametrize("new, voted", [((3.3, 1.65, 3.3), 3.3), ((3.3, 3.3, 3.3), 1.2)])
def test_undecided_level_fails(new, voted):
    with pytest.raises(ConstraintError, match="undecided"):
        constraint.judge("hvtmrdff_x1", [chosen("setup_rise_after")], values((0.0,) * 3, new, voted), 3.3, 3)


def test_copy_not_holding_the_old_value_at_the_edge_fails():
    with pytest.raises(ConstraintError, match="not the old value"):
        constraint.judge("hvtmrdff_x1", [chosen("setup_rise_after")], values((0.0, 3.3, 0.0), (3.3,) * 3, 3.3), 3.3,
                         3)


def test_missing_value_fails():
    found = values((0.0,) * 3, (3.3,) * 3, 3.3)
    del found["new0_2"]
    with pytest.raises(KeyError):
        constraint.judge("hvtmrdff_x1", [chosen("setup_rise_after")], found, 3.3, 3)


def test_figures_of_the_committed_liberty():
    limits, point = constraint.figures(LIBERTY)
    assert point == pytest.approx((0.25e-9, 0.25e-9))
    assert set(limits) == set(LIMITS)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ConstraintError, match="cannot read"):
        constraint.figures(tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising", "timing_type : hold_falling", "no hold"),
    ("min_pulse_width_low", "min_pulse_width_lo", "no min_pulse_width_low"),
    ("rise_constraint (constraint_template) {", "rise_constraint (constraint_template) { {", "expected"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "hvtmrdff_x1.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ConstraintError, match=message):
        constraint.figures(path)


def test_summary_counts_both_kinds_of_miss():
    found = {"a": [{"case": "setup_rise_after", "miss": "late"}, {"case": "hold_rise_after", "miss": None}],
             "b": [{"case": "setup_fall_before", "miss": "loose"}, {"case": "pulse_low_1_rested", "miss": "late"},
                   {"case": "window_1", "miss": "late"}, {"case": "window_0", "miss": None}]}
    assert constraint.summary(found) == {"misses": 3, "late": 2, "loose": 1, "window_misses": 1}


def test_window_from_setup_to_the_other_edges_hold():
    limits = dict(LIMITS)
    limits[("setup", "rise")] = 1e-9
    case = next(case for case in constraint.cases(limits, (0.25e-9, 0.25e-9), REST, BOUNDS)
                if case.name == "window_1")
    assert case.state == {"D": 0, "CK": 0, "Q": 0} and case.wanted == 1 and case.ck == ((EDGE, 1),)
    assert [at for at, _ in case.d] == pytest.approx([EDGE - 1e-9 - 50e-12, EDGE + 26e-12 + 2e-12])
    assert [level for _, level in case.d] == [1, 0]
    # -19 ps and -58 ps leave no time between them: two ramps of 0.25 ns (20 to 80 %) about the middle
    case = chosen("window_0")
    middle = EDGE + (19e-12 - 2e-12 - 58e-12 + 2.9e-12) / 2
    assert [at for at, _ in case.d] == pytest.approx([middle - 0.25e-9 / 0.6, middle + 0.25e-9 / 0.6])


@pytest.mark.parametrize("found", [{}, {"a": []}])
def test_summary_of_nothing_fails(found):
    with pytest.raises(ConstraintError):
        constraint.summary(found)


@pytest.mark.parametrize("argv, message", [([], "name the flip-flops"), (["hvmaj3_x1"], "not a flip-flop"),
                                           (["hvtmrdff_x1", "hvtmrdff_x1"], "named twice")])
def test_cells_refused(argv, message):
    with pytest.raises(ConstraintError, match=message):
        constraint.chosen_cells(argv)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert constraint.main(["hvtmrdff_x1"]) == 1
    assert "run the bench through signoff" in capsys.readouterr().err


def test_stored_nets_of_a_plain_flop_and_of_each_copy():
    from gridtmrgen import library
    assert constraint.stored_nets(library.cell("hvdff_x1"), 2) == [("q2", "xdut2.slv", "xdut2.mst")]
    nodes = constraint.pinned(library.cell("hvtmrdff_x1"), {"D": 1, "CK": 0, "Q": 0}, 3.3, 0)
    assert nodes["xdut0.q2"] == 0.0 and nodes["xdut0.xcopy2_xff_slv"] == 3.3 and nodes["xdut0.xcopy2_xff_mst"] == 3.3
    assert len(nodes) == 9


def test_deck_moves_its_cases_to_begin_one_ns_after_the_start():
    """The setup cases' CK pulse begins 3 CK rests (2.35 ns at 0.25 ns) before the edge, less half its ramp; the
    deck starts that ramp at 1 ns and reads the old value at the edge moved as much."""
    chosen = [on_contour("setup_rise_after"), on_contour("hold_fall_after")]
    shift, check, last = constraint.judged_at(chosen)
    first = EDGE - 3 * 2.35e-9 - 0.25e-9 / 0.6 / 2
    assert shift == pytest.approx(first - 1e-9)
    assert check == pytest.approx(EDGE - shift)
    assert last == pytest.approx(EDGE + 147e-12 - shift)
    # a case that begins before 1 ns is not moved later
    early = constraint.Case("early", {"D": 0, "CK": 0, "Q": 0}, ((0.5e-9, 1),), ((EDGE, 1),), 1, "after", 0.0,
                            (0.25e-9, 0.25e-9))
    assert constraint.judged_at([early])[0] == 0.0


def test_limits_that_leave_d_less_than_its_ramps_fail():
    """A setup of 149 ps at the first D slew with a hold of 47.6 ps: D would move away before its 0.25 ns ramp
    could begin after the 0.04 ns one that took the value."""
    limits = dict(CONTOUR)
    limits[("setup_first", "rise")] = 149e-12
    limits[("hold", "fall")] = 47.6e-12
    chosen = [on_contour("hold_fall_after", limits=limits)]
    corner = {"name": "tt", "vdd": 3.3}
    with pytest.raises(ConstraintError, match="hold_fall_after: a ramp at .* less time than its ramps"):
        constraint.deck("hvtmrdff_x1", "constraints", chosen, corner, (), "x.spice", 1e-15, 6e-9, 10e-12)

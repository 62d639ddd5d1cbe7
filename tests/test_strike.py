import math

import pytest

from conftest import CASES
from gridtmrgen import strike

NAMES = [f"{kind}_{case.name}" for case in strike.CASES for kind in ("peak", "away", "back", "held")]
TEXT = (CASES / "strike_measures.txt").read_text()


def test_parse_reads_every_measurement():
    values = strike.parse(TEXT, NAMES)
    assert len(values) == len(NAMES)
    rows = strike.results(values, 3.3)
    assert all(row["width_ps"] > 0 for row in rows)


def test_parse_missing_measurement():
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith("back_d_x4_low"))
    with pytest.raises(strike.StrikeError, match="no value for back_d_x4_low"):
        strike.parse(text, NAMES)


def test_parse_failed_measurement():
    text = TEXT.replace("back_d_x4_low", "back_d_x4_low_old") + "\nback_d_x4_low = failed\n"
    with pytest.raises(strike.StrikeError, match="no value for back_d_x4_low"):
        strike.parse(text, NAMES)


def test_parse_garbled_line():
    with pytest.raises(strike.StrikeError, match="cannot read"):
        strike.parse(TEXT + "\npeak_ck_x1_high = 1.2.3x\n", NAMES)


def test_node_that_stays_on_its_side():
    values = strike.parse(TEXT, NAMES)
    values["peak_ck_x1_high"] = 1.7
    with pytest.raises(strike.StrikeError, match="stays on its side"):
        strike.results(values, 3.3)


def test_swapped_edges():
    values = strike.parse(TEXT, NAMES)
    values["away_d_x2_low"], values["back_d_x2_low"] = values["back_d_x2_low"], values["away_d_x2_low"]
    with pytest.raises(strike.StrikeError, match="returns before it leaves"):
        strike.results(values, 3.3)


def rows(widths):
    return [{"case": f"c{n}", "net": "d", "width_ps": width} for n, width in enumerate(widths)]


@pytest.mark.parametrize("widths", [[300.0, 500.0], [500.0, 300.0]])
def test_widest_in_both_orders(widths):
    assert strike.widest(rows(widths), "d")["width_ps"] == 500.0


def test_widest_of_missing_net():
    with pytest.raises(strike.StrikeError, match="no result for net ck"):
        strike.widest(rows([300.0]), "ck")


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


def test_deck_strike_source():
    deck = strike.deck("tt", "/x/hvdff_x1.spice")
    assert "EXP(0 6.89655m 1.0n 5.0p 1.0n 150.0p)" in deck
    assert ".lib cornerMOShv.lib mos_tt" in deck
    assert deck.count("hvdff_x1\n") == 6 * len(strike.CASES)


def peak_row(level, peak, held):
    return {"case": f"c_{level}", "level": level, "peak_v": peak, "held_v": held}


@pytest.mark.parametrize("row,passes", [
    (peak_row("high", 3.3 - 0.751 * 10.0, 3.3 - 10.0), True),
    (peak_row("high", 3.3 - 0.749 * 10.0, 3.3 - 10.0), False),
    (peak_row("high", 3.3 - 10.1, 3.3 - 10.0), False),
    (peak_row("low", 0.751 * 9.0, 9.0), True),
    (peak_row("low", 0.749 * 9.0, 9.0), False),
    (peak_row("low", 0.5 * 9.0, 9.0), False),
    (peak_row("low", 9.1, 9.0), False),
    (peak_row("low", -4.0, 9.0), False),
])
def test_peak_against_held_current(row, passes):
    if passes:
        strike.check_peaks([row], 3.3)
    else:
        with pytest.raises(strike.StrikeError, match="outside 25%"):
            strike.check_peaks([row], 3.3)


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

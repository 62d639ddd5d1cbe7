# Tests of the row template rule file
import pytest

from conftest import CASES, RULES, drop_key, set_value
from gridtmrgen import rules


def write(tmp_path, text):
    path = tmp_path / "hv33.toml"
    path.write_text(text)
    return path


def test_project_rules_load():
    loaded = rules.load(RULES)
    assert loaded["row.height"] == pytest.approx(14 * 0.42)
    assert loaded.cited("ties.max_distance").rules == ("LU.a", "LU.b")


def test_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="not found"):
        rules.load(tmp_path / "none.toml")


def test_garbled_file():
    with pytest.raises(rules.RuleError, match="not valid TOML"):
        rules.load(CASES / "rules_garbled.toml")


@pytest.mark.parametrize("key", ["row.height", "rails.width", "ties.max_distance", "devices.l", "kit"])
def test_missing_key(tmp_path, rule_text, key):
    text = rule_text.replace('kit = "ihp-sg13g2"\n', "") if key == "kit" else drop_key(rule_text, key)
    with pytest.raises(rules.RuleError, match=f"missing key {key}"):
        rules.load(write(tmp_path, text))


def test_wrong_kit(tmp_path, rule_text):
    with pytest.raises(rules.RuleError, match="'nokit' is not on this machine"):
        rules.load(write(tmp_path, set_value(rule_text, "kit", '"nokit"')))


# one grid step past each kit limit, with the limit's value beside it
PAST = [
    ("row.site_width", 0.405, 0.41),
    ("row.m1_pitch", 0.335, 0.34),
    ("row.height", 5.195, 5.2),
    ("rails.width", 0.155, 0.16),
    ("tracks.m2_pitch", 0.405, 0.41),
    ("wells.nwell_edge", 2.595, 2.6),
    ("wells.nwell_edge", 3.285, 3.28),
    ("wells.psd_edge", 2.375, 2.38),
    ("wells.psd_edge", 3.385, 3.38),
    ("wells.tgo_enclosure", 0.265, 0.27),
    ("devices.l", 0.445, 0.45),
    ("devices.nmos_w", 0.295, 0.3),
    ("devices.pmos_w", 0.295, 0.3),
    ("ties.max_distance", 20.005, 20.0),
    ("ties.max_distance", 0.0, None),
    ("tmr.copy_spacing", 0.0, None),
]


@pytest.mark.parametrize("key,value,limit", PAST)
def test_value_past_kit_limit(tmp_path, rule_text, key, value, limit):
    with pytest.raises(rules.RuleError, match=f"{key} = {value} is past the kit limit"):
        rules.load(write(tmp_path, set_value(rule_text, key, value)))


def test_value_at_limit_loads(tmp_path, rule_text):
    loaded = rules.load(write(tmp_path, set_value(rule_text, "ties.max_distance", 20.0)))
    assert loaded["ties.max_distance"] == 20.0


def test_off_grid_value(tmp_path, rule_text):
    with pytest.raises(rules.RuleError, match="off the 0.005 um grid"):
        rules.load(write(tmp_path, set_value(rule_text, "tmr.copy_spacing", 5.002)))


def test_unknown_cited_rule(tmp_path, rule_text):
    text = rule_text.replace('rules = ["LU.a", "LU.b"]', 'rules = ["LU.a", "LU.z"]')
    with pytest.raises(rules.RuleError, match="cites LU.z"):
        rules.load(write(tmp_path, text))


def test_height_not_whole_tracks(tmp_path, rule_text):
    with pytest.raises(rules.RuleError, match="not 14 Metal1 tracks"):
        rules.load(write(tmp_path, set_value(rule_text, "row.height", 5.9)))


def test_no_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.load(RULES)

# Tests of the cell parameter file
import pytest

from conftest import PARAMS
from gridtmrgen import rules


@pytest.fixture
def text():
    return PARAMS.read_text()


def load(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return rules.load_params(path)


def test_committed_parameters():
    params = rules.load_params(PARAMS)
    assert params["ggf.line_nmos"] >= params["ggf.line_pmos"] >= 1
    assert params["tmr.copy_spacing"] == pytest.approx(5.005)
    assert all(len(stage) == 3 for stage in params["ttmr_tight.line"])


def test_missing_file(tmp_path):
    with pytest.raises(rules.RuleError, match="parameter file not found"):
        rules.load_params(tmp_path / "absent.toml")


def test_garbled_file(tmp_path, text):
    with pytest.raises(rules.RuleError, match="not valid TOML"):
        load(tmp_path, text + "\n[ggf\n")


def test_missing_key(tmp_path, text):
    with pytest.raises(rules.RuleError, match="missing key ggf.line_pmos"):
        load(tmp_path, "\n".join(line for line in text.splitlines() if not line.startswith("line_pmos")))


@pytest.mark.parametrize("value, message", [
    ("0", "must be above zero"),
    ("7.5", "must be a whole number"),
    ("true", "must be a whole number"),
])
def test_bad_depth(tmp_path, text, value, message):
    changed = text.replace("line_pmos = { value = 8,", f"line_pmos = {{ value = {value},")
    with pytest.raises(rules.RuleError, match=message):
        load(tmp_path, changed)


# the spacing must sit on the 5 nm grid: one step off it fails, one step on it loads
@pytest.mark.parametrize("value, loads", [("5.005", True), ("5.0075", False), ("4.990", True)])
def test_spacing_grid(tmp_path, text, value, loads):
    changed = text.replace("copy_spacing = { value = 5.005,", f"copy_spacing = {{ value = {value},")
    if loads:
        assert load(tmp_path, changed)["tmr.copy_spacing"] == pytest.approx(float(value))
    else:
        with pytest.raises(rules.RuleError, match="off the 0.005 um grid"):
            load(tmp_path, changed)


@pytest.mark.parametrize("value, message", [
    ("[[2, 2, 3]]", "two stages"),
    ("[[2, 0], [1, 1]]", "two stages"),
    ("[[2, 2, 1], [1, 1]]", "at least as many gate columns"),
    ("[[2, 2, 3], [1, 1, 1, 1]]", "two stages"),
])
def test_bad_stages(tmp_path, text, value, message):
    changed = text.replace("line = { value = [[2, 2, 3], [1, 1]],", f"line = {{ value = {value},")
    assert changed != text
    with pytest.raises(rules.RuleError, match=message):
        load(tmp_path, changed)


def test_reason_required(tmp_path, text):
    changed = text.replace('reason = "the rule of the row template (tmr.copy_spacing) plus one grid step"', 'reason = " "')
    with pytest.raises(rules.RuleError, match="tmr.copy_spacing has no reason"):
        load(tmp_path, changed)

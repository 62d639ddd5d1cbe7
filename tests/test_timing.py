# Tests of the routed block's timing
import pytest

from conftest import CASES, ROOT
from gridtmrgen.block import timing

REPORT = (CASES / "sta_ss.txt").read_text()


def test_figures_of_a_report():
    found = timing.figures(REPORT)
    assert found == {"setup": pytest.approx(50.69), "hold": pytest.approx(2.98),
                     "max slew": pytest.approx(0.27), "max capacitance": pytest.approx(1.64)}
    assert timing.failures(found) == []


@pytest.mark.parametrize("old, new, failed", [
    ("worst slack min 2.98", "worst slack min -0.01", ["hold slack -0.01"]),
    ("73.36    1.64 (MET)", "75.01   -0.01 (VIOLATED)", ["max capacitance slack -0.01"]),
    ("worst slack max 50.69", "worst slack max 0", []),
])
def test_slack_just_past_zero(old, new, failed):
    assert old in REPORT
    assert timing.failures(timing.figures(REPORT.replace(old, new))) == failed


@pytest.mark.parametrize("first, second", [("0.50", "0.20"), ("0.20", "0.50")])
def test_least_of_several_rows(first, second):
    row = "bit6_join/Y                             2.00    1.73    0.27 (MET)"
    rows = "\n".join(row.replace("0.27", value) for value in (first, second))
    assert timing.figures(REPORT.replace(row, rows))["max slew"] == pytest.approx(0.2)


@pytest.mark.parametrize("old, new, words", [
    ("worst slack min 2.98\n", "", "0 worst hold slacks"),
    ("worst slack max 50.69", "worst slack max 50.69\nworst slack max 1", "2 worst setup slacks"),
    ("worst slack max 50.69", "worst slack max fifty", "is no number"),
    ("max capacitance\n", "", "no max capacitance section"),
    ("1.73    0.27 (MET)", "1.73    0.27", "cannot read the max slew rows"),
])
def test_garbled_report_refused(old, new, words):
    assert old in REPORT
    with pytest.raises(timing.TimingError, match=words):
        timing.figures(REPORT.replace(old, new))


def test_missing_results_refused(tmp_path):
    with pytest.raises(timing.TimingError, match="run make block first"):
        timing.run("tt", tmp_path)


def test_routed_block_meets_timing(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert timing.main(["tt", "ss"]) == 0

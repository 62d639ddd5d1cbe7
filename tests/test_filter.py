# Tests of the guard-gate filter bench
import pytest

from conftest import CASES
from gridtmrgen.benches import filter as ggf
from gridtmrgen import runner

VDD = 3.3
LOW, HIGH = ggf.BRACKET_PS
STEP = (HIGH - LOW) / 2 ** ggf.STEPS
LINE = {"rise": 1450.0, "fall": 1210.0}
SWITCH = {"rise": 205.0, "fall": 475.0}


class Stub:
    """Answers each run with ngspice's lines, passing every pulse at least as wide as its polarity's cut-off."""

    def __init__(self, cutoffs, drop=None, extra="", line=LINE, switch=SWITCH, supply=""):
        self.cutoffs = cutoffs
        self.supply = supply
        self.drop = drop
        self.extra = extra
        self.line = line
        self.switch = switch
        self.runs = []

    def __call__(self, label, pulses, leakage):
        self.runs.append((label, pulses))
        if leakage:
            return "supply_a0 = 2.766e-13\nsupply_a1 = 3.330e-13\n" + self.supply
        lines = []
        for pulse in pulses:
            rest, active = ggf.levels(pulse.polarity, VDD)
            through = pulse.width_ps >= self.cutoffs[pulse.polarity]
            peak = active if through else rest + 0.05 * (active - rest)
            lines.append(f"ready_{pulse.name}         =  {rest:e}")
            lines.append(f"peak_{pulse.name}          =  {peak:e} at=  7.000000e-09")
            lines.append(f"rest_{pulse.name}          =  {rest:e}")
            if pulse.timing:
                line = self.line[pulse.polarity] * 1e-12
                switch = self.switch[pulse.polarity] * 1e-12
                lines.append(f"line_{pulse.name}          =  {line:e} targ=  6.8e-09 trig=  5.4e-09")
                lines.append(f"switch_{pulse.name}        =  {switch:e} targ=  7.0e-09 trig=  6.8e-09")
        lines = [line for line in lines if self.drop is None or not line.startswith(self.drop + " ")]
        return "\n".join(lines) + "\n" + self.extra


def measure(stub):
    return ggf.measure(stub, VDD, lambda text: None)


@pytest.mark.parametrize("rise,fall", [(1570.0, 1663.0), (LOW + 0.1, 3000.0), (4321.0, 987.6)])
def test_cutoff_within_one_step(rise, fall):
    figures = measure(Stub({"rise": rise, "fall": fall}, line={"rise": rise * 0.9, "fall": fall * 0.7},
                           switch={"rise": rise * 0.1, "fall": fall * 0.3}))
    assert rise <= figures["cutoff_rise_ps"] < rise + STEP
    assert fall <= figures["cutoff_fall_ps"] < fall + STEP


@pytest.mark.parametrize("cutoffs", [{"rise": 1500.0, "fall": 1700.0}, {"rise": 1700.0, "fall": 1500.0}])
def test_printed_cutoff_is_the_smaller(cutoffs):
    line = {polarity: width - 200.0 for polarity, width in cutoffs.items()}
    switch = {"rise": 200.0, "fall": 200.0}
    stub = Stub(cutoffs, line=line, switch=switch)
    figures = measure(stub)
    smaller = min(figures["cutoff_rise_ps"], figures["cutoff_fall_ps"])
    assert figures["cutoff_ps"] == smaller
    assert 1500.0 <= smaller < 1500.0 + STEP

    # every check pulse is taken from the smaller cut-off, in both polarities
    label, pulses = stub.runs[-1]
    assert label == "checks"
    widths = {pulse.name: pulse.width_ps for pulse in pulses}
    assert widths["short_rise"] == widths["short_fall"] == pytest.approx(0.9 * smaller)
    assert widths["long_rise"] == widths["long_fall"] == pytest.approx(1.1 * smaller)
    assert widths["line_rise"] == widths["line_fall"] == pytest.approx(1.1 * 1300.0)


def test_runs_in_lockstep_after_the_ends():
    stub = Stub({"rise": 1570.0, "fall": 1663.0})
    figures = measure(stub)
    labels = [label for label, _ in stub.runs]
    assert labels == ["ends", "leakage"] + [f"step{step}" for step in range(1, ggf.STEPS + 1)] + ["checks"]
    assert all(sorted(pulse.polarity for pulse in pulses) == ["fall", "rise"] for _, pulses in stub.runs[2:-1])
    assert stub.runs[1][1] == stub.runs[0][1]
    assert figures["long_passed"] == 1
    assert figures["line_case_passed"] == 0
    assert figures["short_excursion_pct"] == pytest.approx(5.0)
    assert figures["line_delay_ps"] == 1210.0
    assert figures["switch_ps"] == 475.0
    assert figures["leakage_a0_pw"] == pytest.approx(2.766e-13 * VDD * 1e12)


@pytest.mark.parametrize("cutoff", [LOW + STEP, HIGH - STEP])
def test_cutoff_one_step_inside_each_end(cutoff):
    line = {"rise": 0.8 * cutoff, "fall": 0.8 * cutoff}
    switch = {"rise": 0.2 * cutoff, "fall": 0.2 * cutoff}
    figures = measure(Stub({"rise": cutoff, "fall": cutoff}, line=line, switch=switch))
    assert cutoff <= figures["cutoff_ps"] < cutoff + STEP


@pytest.mark.parametrize("polarity", ggf.POLARITIES)
def test_wide_end_that_does_not_pass(polarity):
    cutoffs = {"rise": 1570.0, "fall": 1663.0}
    cutoffs[polarity] = HIGH + 0.1
    stub = Stub(cutoffs)
    with pytest.raises(ggf.FilterError, match=f"{polarity}: the widest pulse"):
        measure(stub)
    assert [label for label, _ in stub.runs] == ["ends"]


@pytest.mark.parametrize("polarity", ggf.POLARITIES)
def test_narrow_end_that_passes(polarity):
    cutoffs = {"rise": 1570.0, "fall": 1663.0}
    cutoffs[polarity] = LOW
    with pytest.raises(ggf.FilterError, match=f"{polarity}: the narrowest pulse"):
        measure(Stub(cutoffs))


@pytest.mark.parametrize("polarity,peak,through", [
    ("rise", VDD / 2 + 1e-3, True), ("rise", VDD / 2 - 1e-3, False),
    ("fall", VDD / 2 - 1e-3, True), ("fall", VDD / 2 + 1e-3, False),
])
def test_crossing_at_half_supply(polarity, peak, through):
    pulse = ggf.Pulse("step", polarity, 1000.0)
    assert ggf.passed({f"peak_{pulse.name}": peak}, pulse, VDD) is through


@pytest.mark.parametrize("factor,holds", [(2.0, False), (0.5, False), (1.19, True), (1.21, False),
                                          (0.81, True), (0.79, False)])
def test_cutoff_against_line_and_switch(factor, holds):
    expected = {polarity: LINE[polarity] + SWITCH[polarity] for polarity in ggf.POLARITIES}
    cutoffs = dict(expected, fall=factor * expected["fall"])
    if holds:
        ggf.check_delays(cutoffs, LINE, SWITCH)
    else:
        with pytest.raises(ggf.FilterError, match="fall: cut-off .* not within 20%"):
            ggf.check_delays(cutoffs, LINE, SWITCH)


def test_doubled_cutoff_stops_the_bench():
    line = {"rise": 700.0, "fall": 600.0}
    with pytest.raises(ggf.FilterError, match="line plus switching delay"):
        measure(Stub({"rise": 1800.0, "fall": 1700.0}, line=line, switch={"rise": 200.0, "fall": 200.0}))


def test_missing_measurement():
    with pytest.raises(ggf.FilterError, match="no value for line_wide_fall"):
        measure(Stub({"rise": 1570.0, "fall": 1663.0}, drop="line_wide_fall"))


def test_garbled_line():
    with pytest.raises(ggf.FilterError, match="cannot read"):
        measure(Stub({"rise": 1570.0, "fall": 1663.0}, extra="peak_narrow_rise_x = 1.6.5e-01\n"))


@pytest.mark.parametrize("line", [
    "Error: measure  switch_wide_rise  trig(TARG) : out of interval",
    " meas tran switch_wide_rise trig v(xdut_wide_rise.ad) val=1.65 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node",
])
def test_ngspice_failure(line):
    with pytest.raises(ggf.FilterError, match="ngspice reported"):
        measure(Stub({"rise": 1570.0, "fall": 1663.0}, extra=line + "\n"))


def test_output_that_never_returns():
    stub = Stub({"rise": 1570.0, "fall": 1663.0}, drop="rest_step_fall", extra="rest_step_fall = 3.0e-01\n")
    with pytest.raises(ggf.FilterError, match="step_fall: Y is at 0.300 V 5000 ps after the pulse"):
        measure(stub)


def test_output_not_at_rest_before_the_pulse():
    stub = Stub({"rise": 1570.0, "fall": 1663.0}, drop="ready_narrow_rise", extra="ready_narrow_rise = 4.0e-01\n")
    with pytest.raises(ggf.FilterError, match="narrow_rise: Y is at 0.400 V when the pulse starts"):
        measure(stub)


def test_leakage_from_a_pseudo_transient_fails():
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(ggf.FilterError, match="no operating point for leakage: source stepping failed"):
        measure(Stub({"rise": 1570.0, "fall": 1663.0}, supply=text))


def test_parse_real_output():
    text = (CASES / "ggf_ends.txt").read_text()
    pulses = [ggf.Pulse("wide", polarity, HIGH, timing=True) for polarity in ggf.POLARITIES]
    pulses += [ggf.Pulse("narrow", polarity, LOW) for polarity in ggf.POLARITIES]
    values = ggf.parse(text, ggf.names(pulses) + ["supply_a0", "supply_a1"])
    assert [ggf.passed(values, pulse, VDD) for pulse in pulses] == [True, True, False, False]
    assert 1000e-12 < values["line_wide_rise"] < 2000e-12
    assert 0 < values["supply_a0"] < 1e-11


def test_deck():
    pulses = [ggf.Pulse("wide", polarity, HIGH, timing=True) for polarity in ggf.POLARITIES]
    text = ggf.deck("ends", pulses, VDD, "/x/header.spice", "/x/cells.spice").text()
    print(text)
    assert text.startswith("* Guard-gate filter hvggf_x1: pulses on A, run ends\n")
    assert ".include /x/header.spice\n.include /x/cells.spice" in text
    assert "* load supply\nvsupply_load vload 0 3.3" in text
    assert "xdut_wide_rise a_wide_rise y_wide_rise vdd_wide_rise 0 hvggf_x1" in text
    assert ("va_wide_fall a_wide_fall 0 PWL(0.000p 0 200.000p 0 350.000p 3.3 5350.000p 3.3 5500.000p 0 "
            "10350.000p 0 10500.000p 3.3)") in text
    assert "meas tran peak_wide_fall min v(y_wide_fall) from=5350.000p" in text
    assert "targ v(xdut_wide_rise.ad) val=1.65 td=5350.000p rise=1" in text
    assert "\nop\n" not in text


def test_leakage_deck():
    pulses = [ggf.Pulse("wide", polarity, HIGH, timing=True) for polarity in ggf.POLARITIES]
    deck = ggf.deck("leakage", pulses, VDD, "/x/header.spice", "/x/cells.spice", leakage=True)
    assert deck.op and deck.stop == 0 and deck.control == ()
    assert deck.options == "reltol=1e-4"
    text = deck.text()
    assert "xdut_wide_fall a_wide_fall y_wide_fall vdd_wide_fall 0 hvggf_x1" in text
    assert (".control\nop\nlet supply_a0 = -i(vsupply_wide_fall)\nlet supply_a1 = -i(vsupply_wide_rise)\n"
            "print supply_a0 supply_a1\nquit\n") in text
    assert "tran " not in text and "meas " not in text


def test_deck_steps_and_options():
    pulses = [ggf.Pulse("step", polarity, 1600.0) for polarity in ggf.POLARITIES]
    deck = ggf.deck("step1", pulses, VDD, "/x/header.spice", "/x/cells.spice")
    assert (deck.stop, deck.step, deck.start_step) == pytest.approx((11950e-12, 30e-12, 1e-12))
    assert ggf.MAX_STEP_PS == ggf.EDGE_PS / 5
    assert not deck.op and deck.op_control == ()
    assert deck.options == "reltol=1e-4"
    text = deck.text()
    assert "tran 1.0000e-12 1.195000000e-08 0 3.0000e-11\n" in text
    assert ".option klu gminsteps=0 method=gear reltol=1e-4\n" in text
    assert "\nop\n" not in text

    # every measure stands in the control block after the transient
    control = text.split(".control\n")[1].split("\n")
    measures = [line for line in control if line.startswith("meas ")]
    assert len(measures) == 3 * len(pulses)
    assert control.index(measures[0]) > control.index("print runner_end")

    # the final level is read 1 ps before the stop time
    assert "meas tran rest_step_fall find v(y_step_fall) at=11949.000p" in text


def test_template_without_a_measures_group():
    with pytest.raises(ggf.FilterError, match="has no group measures"):
        runner.template(ggf.TEMPLATE, "* title\nv1 a 0 1\n* leakage\nprint x\n", ("leakage", "measures"),
                        ggf.FilterError)


def test_groups_of_a_template():
    title, circuit, control = runner.template(
        ggf.TEMPLATE, "* run a\n\n* supply\nv1 a 0 1\n\n* leakage\nop_line\n\n* measures\n"
        "meas tran x find v(a) at=1n\n", ("leakage", "measures"))
    assert title == "run a"
    assert circuit == ("", "* supply", "v1 a 0 1")
    assert control == {"leakage": ("op_line",), "measures": ("meas tran x find v(a) at=1n",)}


def test_pulse_shorter_than_its_edges():
    with pytest.raises(ggf.FilterError, match="shorter than its own edges"):
        ggf.circuit(ggf.Pulse("short", "rise", ggf.EDGE_PS - 1), VDD)


def test_setting(signoff_environment):
    corner, vdd, _, _, _, _ = ggf.setting()
    assert (corner, vdd) == ("tt", 3.3)


def test_setting_without_the_cell(signoff_environment):
    (signoff_environment / "cells.spice").write_text(".subckt hvmaj3_x1 A B C Y VDD VSS\n.ends\n")
    with pytest.raises(ggf.FilterError, match="does not define hvggf_x1"):
        ggf.setting()


def test_main_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ggf.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run the bench through signoff" in captured.err

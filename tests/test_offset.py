# Tests of the temporal TMR offset bench
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from gridtmrgen import runner
from gridtmrgen.benches import offset

VDD = 3.3
NOMINAL = 300.0
LOW, HIGH = offset.LEAD_BRACKET_PS
STEP = (HIGH - LOW) / 2 ** offset.CAPTURE_STEPS
BASE_PS = 2000.0

# driver delays of the stub, so the pin lead is the driver-input lead less 20 ps
D_DRIVER_PS = 60.0
CK_DRIVER_PS = 40.0


def spaced_delays(rise, fall):
    """D-to-ds delays whose successive offsets are rise and fall."""
    found = {}
    for edge, pair in (("rise", rise), ("fall", fall)):
        found[edge] = {0: BASE_PS, 1: BASE_PS + pair[0], 2: BASE_PS + pair[0] + pair[1]}
    return found


class Stub:
    """Answers each run with ngspice's lines.

    Edge runs give the delays in found. A capture trial stores 1 when its lead is at
    least its copy's threshold, and a stored level in levels replaces the rail on its
    own side of VDD/2."""

    def __init__(self, found=None, thresholds=None, levels=None, drop=None, extra=""):
        self.found = found or spaced_delays((290.0, 284.0), (312.0, 309.0))
        self.thresholds = thresholds or {0: 210.0, 1: 520.0, 2: 830.0}
        self.levels = levels or {}
        self.drop = drop
        self.extra = extra
        self.runs = []

    def __call__(self, label, items):
        self.runs.append((label, items))
        lines = []
        for item in items:
            if isinstance(item, offset.Edges):
                lines += self.edge_lines()
            else:
                lines += self.trial_lines(item)
        lines = [line for line in lines if self.drop is None or not line.startswith(self.drop + " ")]
        return "\n".join(lines) + "\n" + self.extra

    def edge_lines(self):
        rails = {"rise": 0.0, "fall": VDD, "end": 0.0}
        lines = []
        for moment, rail in rails.items():
            for copy in offset.COPIES:
                name = f"rest_{moment}_{copy}"
                lines.append(f"{name:<20}=  {self.levels.get(name, rail):e}")
        for edge in offset.EDGES:
            for copy in offset.COPIES:
                delay = self.found[edge][copy] * 1e-12
                lines.append(f"delay_{edge}_{copy}        =  {delay:e} targ=  1.0e-08 trig=  8.3e-09")
        return lines

    def trial_lines(self, trial):
        name = trial.name
        captured = trial.lead_ps >= self.thresholds[trial.copy]
        stored = VDD if captured else 0.0
        level = self.levels.get(f"stored_{name}")
        if level is not None and (level > VDD / 2) == captured:
            stored = level
        written = self.levels.get(f"written_{name}", 0.0)
        dpin = (offset.CLOCK_PS - trial.lead_ps + D_DRIVER_PS) * 1e-12
        ckpin = (offset.CLOCK_PS + CK_DRIVER_PS) * 1e-12
        return [f"written_{name}       =  {written:e}", f"stored_{name}        =  {stored:e}",
                f"dpin_{name}          =  {dpin:e}", f"ckpin_{name}         =  {ckpin:e}"]


def measure(stub, nominal=NOMINAL):
    return offset.measure(stub, VDD, nominal, lambda text: None)


def capture(stub, nominal=NOMINAL):
    return offset.capture(stub, VDD, nominal, lambda text: None)


@pytest.mark.parametrize("values,worst", [
    ([310.0, 280.0], 280.0), ([280.0, 310.0], 280.0),
    ([320.0, 285.0], 320.0), ([285.0, 320.0], 320.0),
])
def test_farthest_from_nominal(values, worst):
    assert offset.farthest(values, NOMINAL) == worst


@pytest.mark.parametrize("rise,fall,worst,rise_worst,fall_worst", [
    ((290.0, 322.0), (305.0, 301.0), 322.0, 322.0, 305.0),
    ((322.0, 290.0), (301.0, 305.0), 322.0, 322.0, 305.0),
    ((306.0, 297.0), (311.0, 271.0), 271.0, 306.0, 271.0),
    ((297.0, 306.0), (271.0, 311.0), 271.0, 306.0, 271.0),
])
def test_worst_offset_of_both_edges(rise, fall, worst, rise_worst, fall_worst):
    figures = measure(Stub(spaced_delays(rise, fall)))
    assert figures["offset_ps"] == pytest.approx(worst)
    assert figures["offset_rise_ps"] == pytest.approx(rise_worst)
    assert figures["offset_fall_ps"] == pytest.approx(fall_worst)
    assert figures["offset_min_ps"] == pytest.approx(min(rise + fall))
    assert figures["offset_max_ps"] == pytest.approx(max(rise + fall))


def test_worst_offset_of_the_slow_cell():
    figures = measure(Stub(spaced_delays((594.0, 588.0), (557.0, 573.0))), nominal=600.0)
    assert figures["offset_ps"] == pytest.approx(557.0)
    assert figures["offset_rise_ps"] == pytest.approx(588.0)
    assert figures["offset_fall_ps"] == pytest.approx(557.0)


def test_delays_of_the_worse_edge():
    found = {"rise": {0: 2063.0, 1: 2353.0, 2: 2637.0}, "fall": {0: 1855.0, 1: 2368.0, 2: 2477.0}}
    figures = measure(Stub(found))
    assert [figures[f"delay{copy}_ps"] for copy in offset.COPIES] == pytest.approx([2063.0, 2368.0, 2637.0])


def test_figures_printed_by_the_bench():
    stub = Stub()
    figures = measure(stub)
    assert list(figures) == ["offset_ps", "offset_rise_ps", "offset_fall_ps", "offset_min_ps", "offset_max_ps",
                             "delay0_ps", "delay1_ps", "delay2_ps"]
    assert [label for label, _ in stub.runs] == ["edges"]


@pytest.mark.parametrize("name,level,holds", [
    ("rest_rise_1", 0.1 * VDD - 1e-3, True), ("rest_rise_1", 0.1 * VDD + 1e-3, False),
    ("rest_fall_2", 0.9 * VDD + 1e-3, True), ("rest_fall_2", 0.9 * VDD - 1e-3, False),
    ("rest_end_0", 0.1 * VDD - 1e-3, True), ("rest_end_0", 0.1 * VDD + 1e-3, False),
    ("rest_end_0", -0.1 * VDD - 1e-3, False),
])
def test_ds_settled_at_each_edge(name, level, holds):
    stub = Stub(levels={name: level})
    if holds:
        measure(stub)
    else:
        copy = name[-1]
        with pytest.raises(offset.OffsetError, match=f"copy {copy}: ds is at .* not settled"):
            measure(stub)


@pytest.mark.parametrize("edge", offset.EDGES)
def test_ds_that_never_crosses(edge):
    name = f"delay_{edge}_2"
    extra = (f"Error: measure  {name}  trig(TARG) : out of interval\n"
             f" meas tran {name} trig v(d) val=1.65 td=8200.000p {edge}=1 targ v(xdut.xcopy2_ds) val=1.65 "
             f"td=8200.000p {edge}=1 failed!\n")
    with pytest.raises(offset.OffsetError, match=f"copy 2: ds never crosses VDD/2 after D {edge}s"):
        measure(Stub(drop=name, extra=extra))


def test_ds_stuck_in_real_output():
    text = (CASES / "offset_edges_stuck.txt").read_text()
    with pytest.raises(offset.OffsetError, match="copy 2: ds never crosses VDD/2 after D rises"):
        offset.parse(text, offset.edges_names())


def test_missing_measurement():
    with pytest.raises(offset.OffsetError, match="no value for delay_rise_1"):
        measure(Stub(drop="delay_rise_1"))


def test_garbled_line():
    with pytest.raises(offset.OffsetError, match="cannot read"):
        measure(Stub(extra="delay_fall_0 = 1.8.5e-09\n"))


def test_measurement_given_twice():
    with pytest.raises(offset.OffsetError, match="gave delay_rise_0 twice"):
        measure(Stub(extra="delay_rise_0 = 2.0e-09\n"))


@pytest.mark.parametrize("line", [
    "Error: measure  rest_end_1  find(AT) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 9.1e-09, timestep = 1.25e-22: trouble with node xdut.q0",
    " meas tran stored_copy0 find v(xdut_copy0.q0) at=16500.000p failed!",
])
def test_ngspice_failure(line):
    with pytest.raises(offset.OffsetError, match="ngspice reported"):
        measure(Stub(extra=line + "\n"))


def test_parse_real_output():
    values = offset.parse((CASES / "offset_edges.txt").read_text(), offset.edges_names())
    offset.check_rest(values, VDD)
    found = {edge: {copy: values[f"delay_{edge}_{copy}"] * 1e12 for copy in offset.COPIES} for edge in offset.EDGES}
    spaced = offset.offsets(found)
    assert all(250.0 < value < 350.0 for edge in offset.EDGES for value in spaced[edge])


@pytest.mark.parametrize("thresholds", [
    {0: 210.0, 1: 520.0, 2: 830.0},
    {0: LOW + 0.1, 1: 400.0 + 2 * STEP, 2: HIGH + 2 * NOMINAL},
    {0: HIGH, 1: LOW + NOMINAL + STEP, 2: 700.0},
])
def test_capture_within_one_step(thresholds):
    instants = capture(Stub(thresholds=thresholds))
    pin = CK_DRIVER_PS - D_DRIVER_PS
    for copy, threshold in thresholds.items():
        assert threshold + pin - 1e-6 <= instants[copy] < threshold + pin + STEP


def test_capture_runs_in_lockstep_after_the_ends():
    stub = Stub()
    capture(stub)
    labels = [label for label, _ in stub.runs]
    assert sorted(labels[:2]) == ["early", "late"]
    assert labels[2:] == [f"step{step}" for step in range(1, offset.CAPTURE_STEPS + 1)]
    assert all([trial.copy for trial in trials] == [0, 1, 2] for _, trials in stub.runs)
    ends = dict(stub.runs[:2])
    assert [trial.lead_ps for trial in ends["early"]] == [HIGH, HIGH + NOMINAL, HIGH + 2 * NOMINAL]
    assert [trial.lead_ps for trial in ends["late"]] == [LOW, LOW + NOMINAL, LOW + 2 * NOMINAL]


@pytest.mark.parametrize("copy", offset.COPIES)
def test_capture_above_the_bracket(copy):
    thresholds = {0: 210.0, 1: 520.0, 2: 830.0}
    thresholds[copy] = HIGH + copy * NOMINAL + 0.1
    stub = Stub(thresholds=thresholds)
    with pytest.raises(offset.OffsetError, match=f"copy {copy} misses .* lies above the bracket"):
        capture(stub)
    assert sorted(label for label, _ in stub.runs) == ["early", "late"]


@pytest.mark.parametrize("copy", offset.COPIES)
def test_capture_below_the_bracket(copy):
    thresholds = {0: 210.0, 1: 520.0, 2: 830.0}
    thresholds[copy] = LOW + copy * NOMINAL
    with pytest.raises(offset.OffsetError, match=f"copy {copy} captures .* lies below the bracket"):
        capture(Stub(thresholds=thresholds))


@pytest.mark.parametrize("level,holds", [(0.9 * VDD + 1e-3, True), (0.9 * VDD - 1e-3, False),
                                         (0.1 * VDD - 1e-3, True), (0.1 * VDD + 1e-3, False)])
def test_copy_read_at_a_rail(level, holds):
    stub = Stub(levels={"stored_copy1": level})
    if holds:
        capture(stub)
    else:
        with pytest.raises(offset.OffsetError, match="q1 is at .* after the capture pulse, neither 0 nor 1"):
            capture(stub)


@pytest.mark.parametrize("level,holds", [(0.1 * VDD - 1e-3, True), (0.1 * VDD + 1e-3, False)])
def test_write_of_zero_reaches_the_copy(level, holds):
    stub = Stub(levels={"written_copy2": level})
    if holds:
        capture(stub)
    else:
        with pytest.raises(offset.OffsetError, match="q2 is at .* before the capture edge"):
            capture(stub)


def test_capture_real_output():
    trials = [offset.Trial(0, 228.0), offset.Trial(1, 552.0), offset.Trial(2, 860.0)]
    text = (CASES / "offset_capture.txt").read_text()
    outcome = offset.capture_run(lambda label, items: text, "step8", trials, VDD)
    assert [captured for captured, _ in outcome.values()] == [False, False, True]
    assert [round(lead, 1) for _, lead in outcome.values()] == [121.2, 384.2, 661.0]


@pytest.mark.parametrize("factor,holds", [(1.0, True), (1.19, True), (1.21, False), (0.81, True), (0.79, False),
                                          (2.0, False), (0.5, False), (-1.0, False)])
def test_capture_against_offsets(factor, holds):
    spaced = [290.0, 284.0]
    instants = {0: 120.0, 1: 120.0 + 290.0, 2: 120.0 + 290.0 + factor * 284.0}
    if holds:
        assert offset.compare(instants, spaced) == pytest.approx([290.0, factor * 284.0])
    else:
        with pytest.raises(offset.OffsetError, match="copy 2: captures .* not within 20%"):
            offset.compare(instants, spaced)


def test_swapped_copies_fail_the_comparison():
    instants = {0: 700.0, 1: 410.0, 2: 120.0}
    with pytest.raises(offset.OffsetError, match="copy 1: captures -290.0 ps ahead of copy 0"):
        offset.compare(instants, [290.0, 284.0])


def test_negative_offset_fails_the_comparison():
    with pytest.raises(offset.OffsetError, match="against an offset of -290.0 ps"):
        offset.compare({0: 700.0, 1: 410.0, 2: 120.0}, [-290.0, -284.0])


def test_edges_deck():
    deck = offset.deck("edges", [offset.Edges()], "hvttmrdff_tight_x1", VDD, "/x/header.spice", "/x/cells.spice")
    text = deck.text()
    print(text)
    assert text.startswith("* Sampling offsets of the temporal TMR cell hvttmrdff_tight_x1, run edges\n")
    assert ".include /x/header.spice\n.include /x/cells.spice" in text
    assert "* supply\nvsupply vdd 0 3.3" in text
    assert ("vdin din 0 PWL(0.000p 0 200.000p 0 300.000p 3.3 8200.000p 3.3 8300.000p 0 16200.000p 0 "
            "16300.000p 3.3)") in text
    assert "vck ck 0 0\nxdut d ck q vdd 0 hvttmrdff_tight_x1" in text
    assert "xp_d d din vdd vdd sg13_hv_pmos w=0.76u l=0.45u" in text
    assert ("meas tran delay_fall_2 trig v(d) val=1.65 td=16200.000p fall=1 targ v(xdut.xcopy2_ds) val=1.65 "
            "td=16200.000p fall=1") in text
    assert "meas tran rest_end_1 find v(xdut.xcopy1_ds) at=24199.000p" in text
    assert (deck.stop, deck.step, deck.start_step) == pytest.approx((24200e-12, 50e-12, 1e-12))
    assert "tran 1.0000e-12 2.420000000e-08 0 5.0000e-11\n" in text
    assert not deck.op


def test_capture_deck():
    trials = [offset.Trial(0, 250.0), offset.Trial(2, -300.0)]
    deck = offset.deck("step1", trials, "hvttmrdff_slow_x1", 3.0, "/x/header.spice", "/x/cells.spice")
    text = deck.text()
    assert "vckin ckin 0 PWL(0.000p 3 500.000p 3 600.000p 0 4500.000p 0 4600.000p 3 8500.000p 3 8600.000p 0 " \
           "12500.000p 0 12600.000p 3)" in text
    assert "vdin_copy0 din_copy0 0 PWL(0.000p 3 8250.000p 3 8350.000p 0)" in text
    assert "vdin_copy2 din_copy2 0 PWL(0.000p 3 8800.000p 3 8900.000p 0)" in text
    assert "xp_ck_copy2 ck_copy2 ckin vdd vdd sg13_hv_pmos w=0.76u l=0.45u" in text
    assert "xdut_copy2 d_copy2 ck_copy2 q_copy2 vdd 0 hvttmrdff_slow_x1" in text
    assert "meas tran stored_copy2 find v(xdut_copy2.q2) at=16499.000p" in text
    assert "meas tran ckpin_copy0 when v(ck_copy0)=1.5 rise=2" in text
    assert "tran 1.0000e-12 1.650000000e-08 0 5.0000e-11\n" in text


def test_deck_options_and_measures():
    deck = offset.deck("edges", [offset.Edges()], "hvttmrdff_tight_x1", VDD, "/x/header.spice", "/x/cells.spice")
    assert deck.options == "reltol=1e-4"
    assert offset.MAX_STEP_PS == offset.EDGE_PS / 2
    text = deck.text()
    assert ".option klu gminsteps=0 method=gear reltol=1e-4\n" in text

    # every measure stands in the control block after the transient
    control = text.split(".control\n")[1].split("\n")
    measures = [line for line in control if line.startswith("meas ")]
    assert len(measures) == len(offset.edges_names())
    assert control.index(measures[0]) > control.index("print runner_end")
    assert not any(line.startswith("meas ") for line in text.split(".control\n")[0].split("\n"))


def test_template_without_a_measures_group():
    with pytest.raises(offset.OffsetError, match="has no group measures"):
        runner.template(offset.TEMPLATE, "* title\nv1 a 0 1\n", ("measures",), offset.OffsetError)


@pytest.mark.parametrize("lead", [offset.CLOCK_PS - offset.WRITE_PS - offset.PULSE_PS, -offset.PULSE_PS])
def test_step_outside_the_second_pulse(lead):
    with pytest.raises(offset.OffsetError, match="outside the second pulse"):
        offset.trial_circuit(offset.Trial(1, lead), "hvttmrdff_tight_x1", VDD)


def test_mixed_run():
    with pytest.raises(offset.OffsetError, match="either one edges cell or capture trials alone"):
        offset.deck("mixed", [offset.Edges(), offset.Trial(0, 0.0)], "hvttmrdff_tight_x1", VDD, "h", "n")


@pytest.mark.parametrize("argv,value", [(["--nominal-ps", "300"], 300.0), (["--nominal-ps=600"], 600.0),
                                        (["--nominal-ps", "6e2"], 600.0)])
def test_nominal(argv, value):
    assert offset.nominal_ps(argv) == value


@pytest.mark.parametrize("argv", [
    [], ["--nominal-ps"], ["--nominal-ps", "3OO"], ["--nominal-ps", "300ps"], ["--nominal-ps", ""],
    ["--nominal-ps", "nan"], ["--nominal-ps", "inf"], ["--nominal-ps", "-300"], ["--nominal-ps", "0"],
    ["--nominal-ps", "300", "600"], ["--nominal", "300"],
])
def test_garbled_nominal(argv):
    with pytest.raises(offset.OffsetError):
        offset.nominal_ps(argv)


def test_main_with_garbled_nominal(signoff_environment, capsys):
    assert offset.main(["--nominal-ps", "3OO"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'3OO' is not a number of picoseconds" in captured.err


@pytest.fixture
def signoff_cell():
    return "hvttmrdff_tight_x1 D CK Q VDD VSS"


def test_setting(signoff_environment):
    corner, vdd, _, _, _, _, cell = offset.setting()
    assert (corner, vdd, cell) == ("tt", 3.3, "hvttmrdff_tight_x1")


@pytest.mark.parametrize("text,words", [
    (".subckt hvtmrdff_x1 D CK Q VDD VSS\n.ends\n", "defines neither"),
    (".subckt hvttmrdff_tight_x1 D CK Q VDD VSS\n.ends\n.subckt hvttmrdff_slow_x1 D CK Q VDD VSS\n.ends\n",
     "defines hvttmrdff_tight_x1 and hvttmrdff_slow_x1"),
])
def test_setting_without_one_cell(signoff_environment, text, words):
    (signoff_environment / "cells.spice").write_text(text)
    with pytest.raises(offset.OffsetError, match=words):
        offset.setting()


def test_main_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main(["--nominal-ps", "300"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run the bench through signoff" in captured.err


# slow: extracted hvttmrdff_tight_x1 at tt, both methods
CELL = "hvttmrdff_tight_x1"


@pytest.fixture(scope="module")
def netlist():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; run make cells first")
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    done = subprocess.run(["signoff", "extract", "signoff/hvlib.toml", CELL], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "extracted" / f"{CELL}.spice"


def test_capture_matches_offsets(netlist, tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    assert models.is_file(), f"no HV models at {models}"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models} mos_tt\n.temp 25\n")
    simulate = offset.runner(tmp_path, header, netlist, CELL, VDD, kit)
    begun = time.monotonic()

    def report(text):
        print(f"offset capture tt: {text} ({time.monotonic() - begun:.0f} s in)", flush=True)

    # run the edges beside the capture ends
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.submit(offset.delays, simulate, VDD, report)
        instants = pool.submit(offset.capture, simulate, VDD, NOMINAL, report)
        found, instants = found.result(), instants.result()
    spaced = offset.offsets(found)["rise"]
    differences = [instants[copy] - instants[copy - 1] for copy in offset.COPIES[1:]]
    report(f"capture instants {', '.join(f'{instants[copy]:.1f}' for copy in offset.COPIES)} ps ahead of CK, "
           f"differences {differences[0]:.1f} and {differences[1]:.1f} ps against offsets "
           f"{spaced[0]:.1f} and {spaced[1]:.1f} ps")
    offset.compare(instants, spaced)

# Liberty figures against hand calculations
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gridtmrgen import runner
from gridtmrgen.benches import strike
from gridtmrgen.views import liberty

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "views" / "liberty" / "tt"
VDD = 3.3
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / runner.KIT

# thick oxide of sg13_hv_nmos and sg13_hv_pmos (the kit's sg13g2_moshv_mod.lib:
# toxo 7.4256 nm, epsroxo 3.9, lov 63.9 nm on each side)
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 7.4256e-9 * 1e-12
OVERLAP_UM = 0.0639

DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$", re.M)


def devices(cell):
    """Drain, gate, source, bulk, kind and sizes in um of every device of the extracted cell."""
    found = []
    for drain, gate, source, bulk, kind, rest in DEVICE.findall((EXTRACTED / f"{cell}.spice").read_text()):
        sizes = {key: float(value) for key, value in re.findall(r"\b(w|l)=([\d.]+)u", rest)}
        found.append({"drain": drain, "gate": gate, "source": source, "bulk": bulk, "kind": kind, **sizes,
                      "line": rest})
    assert found, f"no devices read from {cell}"
    return found


def wire_capacitance(cell, net):
    total = 0.0
    for first, second, value in re.findall(r"^C\S* (\S+) (\S+) (\S+)$", (EXTRACTED / f"{cell}.spice").read_text(), re.M):
        if net in (first, second):
            total += float(value)
    return total


def gate_capacitance(cell, net):
    return sum(COX_F_PER_UM2 * device["w"] * (device["l"] + 2 * OVERLAP_UM)
               for device in devices(cell) if device["gate"] == net)


def typical(cell):
    return liberty.parse((TYPICAL / f"{cell}.lib").read_text())


def pin(library, name):
    return liberty.children(liberty.children(library, "cell")[0], "pin", name)[0]


def operating_point(circuit, control, includes=()):
    """A deck that solves the operating point at tt and 25 C, then runs the control lines."""
    return runner.Deck("hand figure", tuple(runner.models("tt", 25, VDD, KIT)), includes, tuple(circuit), op=True,
                       op_control=tuple(control))


def simulate(folder, circuit, control, wanted):
    values, _ = runner.simulate(operating_point(circuit, control), folder, KIT, wanted, RuntimeError)
    return values


@pytest.fixture(autouse=True)
def needs_the_build():
    assert EXTRACTED.is_dir(), f"no {EXTRACTED}; run make extract"
    assert KIT.is_dir(), f"no kit at {KIT}"


def test_pin_capacitance_against_gates_and_wire():
    """D of hvdff_x1 drives the gates of its input inverter and its own wire."""
    hand = gate_capacitance("hvdff_x1", "D") + wire_capacitance("hvdff_x1", "D")
    stated = float(pin(typical("hvdff_x1"), "D")[2]["capacitance"]) * 1e-15
    print(f"D of hvdff_x1: Liberty {stated * 1e15:.2f} fF, gates and wire {hand * 1e15:.2f} fF")
    assert 0.75 < stated / hand < 1.33


def test_delay_slope_against_drive_current(tmp_path):
    """Q of hvdff_x1 falls through one NFET: the delay per load is VDD/2 over its mean current."""
    library = typical("hvdff_x1")
    timing = liberty.children(pin(library, "Q"), "timing")[0]
    fall = liberty.table_values(liberty.children(timing, "cell_fall")[0])
    template = liberty.children(library, "lu_table_template", "delay_template")[0]
    loads = [float(x) * 1e-15 for x in template[2]["index_2"][0][0].split(",")]
    stated = (fall[2][4] - fall[2][2]) * 1e-9

    driver = [device for device in devices("hvdff_x1")
              if device["kind"] == "sg13_hv_nmos" and "Q" in (device["drain"], device["source"])]
    assert len(driver) == 1, f"expected one NFET on Q, found {len(driver)}"
    values = simulate(tmp_path, [
        f"vfull full 0 {VDD}", f"vhalf half 0 {VDD / 2}",
        f"xa full full 0 0 sg13_hv_nmos {driver[0]['line']}",
        f"xb half full 0 0 sg13_hv_nmos {driver[0]['line']}",
    ], ["let full_a = -i(vfull)", "let half_a = -i(vhalf)", "print full_a", "print half_a"], ["full_a", "half_a"])
    current = (values["full_a"] + values["half_a"]) / 2
    hand = (loads[4] - loads[2]) * VDD / 2 / current
    print(f"Q of hvdff_x1 falling from {loads[2] * 1e15:g} to {loads[4] * 1e15:g} fF: Liberty {stated * 1e12:.0f} ps, "
          f"C VDD/2 over {current * 1e6:.0f} uA {hand * 1e12:.0f} ps")
    assert 0.75 < stated / hand < 1.33


def test_clock_energy_against_switched_nodes():
    """A CK cycle with D = Q swings the two clock phases ckn and ckb of hvdff_x1 once up and once down."""
    library = typical("hvdff_x1")
    group = liberty.children(pin(library, "CK"), "internal_power")[0]
    energy = sum(liberty.table_values(liberty.children(group, f"{edge}_power")[0])[0][2]
                 for edge in ("rise", "fall")) * 1e-15
    nodes = ("ckn", "ckb")
    switched = sum(gate_capacitance("hvdff_x1", net) + wire_capacitance("hvdff_x1", net) for net in nodes)
    hand = switched * VDD ** 2
    print(f"CK of hvdff_x1: Liberty rise plus fall {energy * 1e15:.1f} fJ, C V^2 of ckn and ckb {hand * 1e15:.1f} fJ")
    assert 0.75 < energy / hand < 1.6


def test_leakage_state_against_device_currents(tmp_path):
    """Every device of hvmaj3_x1 at the cell's own operating point in A&B&C: the currents drawn from VDD add up."""
    cell = "hvmaj3_x1"
    stated = next(float(group[2]["value"]) for group in
                  liberty.children(liberty.children(typical(cell), "cell")[0], "leakage_power")
                  if group[2]["when"] == "A&B&C") * 1e-12

    # Read the cell's node voltages to 15 digits: an on device carries a leakage
    # path's current at a drop of picovolts, which 6 digits round to nothing.
    circuit = [f"vsup vdd 0 {VDD}", *(f"v{p} {p} 0 {VDD}" for p in "abc"), f"xdut a b c y vdd 0 {cell}"]
    deck = operating_point(circuit, ["set numdgt=15", "print all"], (EXTRACTED / f"{cell}.spice",))
    printed = runner.run(deck, tmp_path / "cell", KIT, RuntimeError).text
    voltages = {"VDD": VDD, "VSS": 0.0, "A": VDD, "B": VDD, "C": VDD}
    for name, volts in re.findall(rf"^xdut\.(\w+) = ({runner.NUMBER})$", printed, re.M):
        voltages[name] = float(volts)
    voltages["Y"] = float(re.search(rf"^y = ({runner.NUMBER})$", printed, re.M)[1])
    assert {"out", "x", "px", "n1", "p1"} <= set(voltages), f"node voltages missing from {tmp_path / 'cell'}"

    # each device alone between sources at those voltages
    lines, supplies = [], []
    for k, device in enumerate(devices(cell)):
        terminals = [device[part] for part in ("drain", "gate", "source", "bulk")]
        nodes = []
        for t, net in enumerate(terminals):
            node = f"n{k}_{t}"
            lines.append(f"v{node} {node} 0 {voltages[net]:.15g}")
            nodes.append(node)
            if net == "VDD":
                supplies.append(f"v{node}")
        lines.append(f"x{k} {' '.join(nodes)} {device['kind']} {device['line']}")
    control = ["let drawn = " + " + ".join(f"-i({source})" for source in supplies), "print drawn"]
    current = simulate(tmp_path / "devices", lines, control, ["drawn"])["drawn"]
    hand = current * VDD
    print(f"{cell} in A&B&C: Liberty {stated * 1e12:.4f} pW, devices from VDD {hand * 1e12:.4f} pW")
    assert 0.95 < stated / hand < 1.05


def test_strike_width_against_recharge(tmp_path):
    """A strike on hvinv_x1's output, held high, at the max_capacitance that the study gave it at tt.

    In the hand calculation the output peaks where the strike's tail falls to
    the restoring current, then that current recharges the load and the output's
    own wire from the simulated peak to VDD/2 against the rest of the tail. The
    restoring current is the cell's own at its output, from a DC sweep over that
    range, averaged as the recharge weighs it (the range over the sum of
    dV / I).
    """
    cell = "hvinv_x1"
    limit = liberty.capacitance_limits(ROOT / "views" / "max_capacitance.toml")[cell]["tt"]
    with ThreadPoolExecutor(max_workers=1) as pool:
        study = strike.Study(strike.Corner.of("tt", KIT), lambda name: EXTRACTED / f"{name}.spice", KIT,
                             tmp_path / "strike", pool)
        chosen = next(case for case in study.cases(strike.drivers([cell], study.netlist)[0])
                      if case.state.inputs == {"A": 0} and case.net == "Y")
        row = study.run(chosen, limit)

    # restoring current of the output from the peak to VDD/2
    half = VDD / 2
    deck = operating_point([f"vvdd vdd 0 {VDD}", "vy y 0 0", f"xdut 0 y vdd 0 {cell}"],
                           [f"dc vy {row['peak_v']:.4f} {half:.4f} 0.01", "let iy = -i(vy)", "wrdata iv.txt iy"],
                           (EXTRACTED / f"{cell}.spice",))
    result = runner.run(deck, tmp_path / "iv", KIT, RuntimeError)
    points = [[float(x) for x in line.split()] for line in (result.folder / "iv.txt").read_text().splitlines()
              if line.strip()]
    assert len(points) > 100 and all(current < 0 for _, current in points), "no restoring current read"
    spent = sum((second[0] - first[0]) * (1 / -first[1] + 1 / -second[1]) / 2
                for first, second in zip(points, points[1:]))
    current = (half - row["peak_v"]) / spent

    load = limit * 1e-15 + wire_capacitance(cell, "Y")
    hand = strike.recharge_width_ps(load, current, half - row["peak_v"])
    print(f"{cell} Y struck at {limit:g} fF and tt: {row['width_ps']:.0f} ps, peak {row['peak_v']:.2f} V; "
          f"recharge at {current * 1e6:.0f} uA {hand:.0f} ps")
    assert 0.75 < row["width_ps"] / hand < 1.33

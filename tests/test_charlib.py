"""Characteriser checks"""

import re
import shutil
import tomllib
from itertools import product
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gimux.cells import GENERATORS
from gimux.charlib import deck
from gimux.charlib.__main__ import corners, describe, kit_grid, plan
from gimux.charlib.function import arcs, evaluate
from gimux.charlib.liberty import template_grid
from gimux.charlib.measure import MeasureError, WindowError, complete, crossing, edge_figures, read_wrdata, settled
from gimux.charlib.run import THRESHOLDS, pick_slowest, slowest
from gimux.spice import Ngspice
from gimux.views.verilog import LOAD_INDEX, SLEW_INDEX, write

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charlib"
LIMITS = ROOT / "signoff" / "gimux.limits.toml"
CORNERS = ["tt", "ss", "ff"]
MUX_INPUTS = ["A0", "A1", "S"]
MUX_FUNCTION = "(!S&A0)|(S&A1)"
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

# synthetic edge: 1 ps steps over 1 ns, input ramp 100 to 200 ps, output ramp 150 to 350 ps
VDD = 1.2
TIME = np.linspace(0, 1e-9, 1001)
EDGE_START, WINDOW_END = 100e-12, 900e-12
LOAD = 10e-15

# 20 uA for 80 ps plus two 10 ps ramps: 20e-6 * 90e-12 = 1.8 fC
INPUT_CURRENT = 20e-6
INPUT_CHARGE = 1.8e-15

# 100 uA from VDD and 60 uA into VSS for 180 ps plus two 10 ps ramps: 19 fC and 11.4 fC,
# whose mean of 15.2 fC at 1.2 V is 18.24 fJ
SUPPLY_CURRENT = 100e-6
GROUND_CURRENT = 60e-6
SUPPLY_ENERGY = 18.24e-15
LEAKAGE_CURRENT = 1e-9

# A0 gate load by hand, model cards of sg13g2_moslv_parm.lib at pre_layout=0
EPSILON_ZERO = 8.854e-12
EPSILON_OXIDE = 3.9
NMOS_WIDTH, PMOS_WIDTH, GATE_LENGTH = 0.74e-6, 1.12e-6, 0.13e-6
NMOS_OXIDE, PMOS_OXIDE = 2.2404e-9, 1.9704e-9
NMOS_OVERLAP = 29.423e-9 - 9e-9
PMOS_OVERLAP = 25.254e-9 - 8.85e-9


@pytest.fixture(scope="module")
def grid():
    return kit_grid()


@pytest.fixture(scope="module", params=CORNERS)
def library(request):
    return request.param, parse_liberty((ROOT / "lib" / f"gimux_{request.param}.lib").read_text())


def text(value):
    return str(value).strip('"')


def edge_wave(edge, shortfall=0.0):
    """Input and output ramps with trapezoid pulses of source and supply current."""
    start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    reached = end + shortfall * (start - end)
    input_pulse = np.interp(TIME, [100e-12, 110e-12, 190e-12, 200e-12], [0, 1, 1, 0])
    supply_pulse = np.interp(TIME, [150e-12, 160e-12, 340e-12, 350e-12], [0, 1, 1, 0])

    # the source delivers current into the pin on a rise
    sign = -1 if edge == "rise" else 1
    return {
        "time": TIME,
        "vin": np.interp(TIME, [100e-12, 200e-12], [start, end]),
        "vout": np.interp(TIME, [150e-12, 350e-12], [start, reached]),
        "iin": sign * INPUT_CURRENT * input_pulse,
        "ivdd": -(LEAKAGE_CURRENT + SUPPLY_CURRENT * supply_pulse),
        "ivss": LEAKAGE_CURRENT + GROUND_CURRENT * supply_pulse,
    }


def figures_of(edge, shortfall=0.0):
    return edge_figures(edge_wave(edge, shortfall), VDD, edge, edge, EDGE_START, WINDOW_END, LOAD, THRESHOLDS)


def test_crossing_window_end():
    # 1 V per ns in 10 ps steps, crossing 0.4567 V at 456.7 ps
    time = np.linspace(0, 1e-9, 101)
    value = time * 1e9
    measured = crossing(time, value, 0.4567, "rise", 0.0, time[46])
    print(f"crossing at {measured * 1e12:.4f} ps with the window ending at {time[46] * 1e12:.1f} ps")
    assert measured == pytest.approx(456.7e-12, abs=1e-15)

    print("crossing past a window ending at 455 ps")
    with pytest.raises(WindowError):
        crossing(time, value, 0.4567, "rise", 0.0, 455e-12)


def test_settled_tolerance():
    time = np.array([0.0, 1e-9])
    for share in (0.009, -0.009):
        print(f"settled {share:+.1%} of vdd off")
        settled(time, np.full(2, VDD * (1 + share)), VDD, 1e-9, 0.01 * VDD)
    for share in (0.011, -0.011):
        print(f"not settled {share:+.1%} of vdd off")
        with pytest.raises(WindowError):
            settled(time, np.full(2, VDD * (1 + share)), VDD, 1e-9, 0.01 * VDD)

    # edge_figures with its own 1% of vdd
    print("edge_figures with the output 0.9% and 1.1% short")
    figures_of("rise", 0.009)
    figures_of("fall", 0.009)
    with pytest.raises(WindowError):
        figures_of("rise", 0.011)
    with pytest.raises(WindowError):
        figures_of("fall", 0.011)


def test_complete_transient():
    time = np.linspace(0, 1e-9, 101)
    print("a transient that reached its window end")
    complete(time, 1e-9)
    print("a transient that ngspice stopped 10 ps short")
    with pytest.raises(WindowError):
        complete(time[:-1], 1e-9)


BAD_WAVEFORMS = {
    "garbled": "time v(a) v(x)\n0 0 1.2\n1e-12 0.6 x0.6\n2e-12 1.2 0\n",
    "cut": "time v(a) v(x)\n0 0 1.2\n1e-12 0.6 0.6\n2e-12 1.2\n",
    "header only": "time v(a) v(x)\n",
    "wrong header": "time v(x) v(a)\n0 0 1.2\n1e-12 0.6 0.6\n2e-12 1.2 0\n",
    "time back": "time v(a) v(x)\n0 0 1.2\n2e-12 0.6 0.6\n1e-12 1.2 0\n",
}


@pytest.mark.parametrize("name", sorted(BAD_WAVEFORMS))
def test_read_wrdata_refuses(tmp_path, name):
    path = tmp_path / "wave.txt"
    path.write_text(BAD_WAVEFORMS[name])
    print(f"refusing a {name} waveform")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)", "v(x)"])


def test_read_wrdata_missing(tmp_path):
    print("refusing a missing waveform")
    with pytest.raises(MeasureError, match="no waveform file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)", "v(x)"])


def test_read_wrdata_repeated_breakpoint(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(x)\n0 0 1.2\n1e-12 0.6 0.6\n2e-12 1.2 0\n2e-12 1.2 0\n")
    wave = read_wrdata(path, ["v(a)", "v(x)"])
    print(f"repeated last point read as {len(wave['time'])} points")
    assert list(wave) == ["time", "v(a)", "v(x)"]
    assert list(wave["time"]) == [0, 1e-12, 2e-12]
    assert list(wave["v(x)"]) == [1.2, 0.6, 0]


def test_leakage_power():
    print("leakage line with one current short")
    with pytest.raises(ValueError, match="currents"):
        deck.leakage_power(["@@leakage 0 -1e-10"], ["A"], VDD, [{"A": 1}])

    print("leakage line missing for state 1")
    with pytest.raises(ValueError, match="expected 0 to 1"):
        deck.leakage_power(["@@leakage 0 -1e-10 -2e-12"], ["A"], VDD, [{"A": 0}, {"A": 1}])

    # both sources deliver: -V I for the supply and for A held at vdd
    powers = deck.leakage_power(["some other output", "@@leakage 0 -1e-10 -2e-12"], ["A"], VDD, [{"A": 1}])
    print(f"leakage power {powers[0]:.4g} W")
    assert powers == [pytest.approx(1.2 * 1e-10 + 1.2 * 2e-12, rel=1e-12, abs=0)]


def test_subckt_ports(tmp_path):
    print("ports of a missing netlist")
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        deck.subckt_ports(tmp_path / "absent.spice", "gimux_mux2_1")

    # a longer name is another cell
    other = tmp_path / "other.spice"
    other.write_text(".subckt gimux_mux2_10 A B\n.ends\n")
    print("ports of a netlist without the cell")
    with pytest.raises(ValueError, match="no .subckt gimux_mux2_1"):
        deck.subckt_ports(other, "gimux_mux2_1")

    ports = deck.subckt_ports(CASES / "gimux_mux2_1.spice", "gimux_mux2_1")
    print(f"ports over a continuation line: {ports}")
    assert ports == ["A0", "A1", "S", "X", "VDD", "VSS"]


def test_pick_slowest():
    faster, slower = ("fast", [1e-10, 2e-10]), ("slow", [1.5e-10, 2.5e-10])
    for candidates in ([faster, slower], [slower, faster]):
        print(f"picking from {[side for side, _ in candidates]}")
        assert pick_slowest(candidates) == ["slow"]

    # slowest at the first extreme only, and at the second only
    picked = pick_slowest([("first", [2e-10, 2.5e-10]), ("second", [1e-10, 3e-10])])
    print(f"extremes disagree: {picked}")
    assert sorted(picked) == ["first", "second"]

    print("no candidate, and three delays")
    with pytest.raises(ValueError):
        pick_slowest([])
    with pytest.raises(ValueError):
        pick_slowest([("fast", [1e-10, 2e-10]), ("odd", [1e-10, 2e-10, 3e-10])])


def test_slowest():
    short, long = {"delay": 1e-10, "slew": 5e-11}, {"delay": 2e-10, "slew": 4e-11}
    for candidates in ([short, long], [long, short]):
        print(f"slowest of delays {[figures['delay'] for figures in candidates]}")
        assert slowest(candidates) is long
    with pytest.raises(ValueError):
        slowest([])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_figures_by_hand(edge):
    figures = figures_of(edge)

    # 50% points at 150 and 250 ps, 20-80% of a 200 ps ramp is 120 ps
    print(f"{edge}: delay {figures['delay'] * 1e12:.3f} ps, slew {figures['slew'] * 1e12:.3f} ps")
    assert figures["delay"] == pytest.approx(100e-12, abs=1e-15)
    assert figures["slew"] == pytest.approx(120e-12, abs=1e-15)

    # half the load's 10 fF * 1.44 V2 = 7.2 fJ comes off either edge
    energy = SUPPLY_ENERGY - 7.2e-15
    print(f"{edge}: charge {figures['charge'] * 1e15:.4f} fC, energy {figures['energy'] * 1e15:.4f} fJ, by hand {energy * 1e15:.4f} fJ")
    assert figures["charge"] == pytest.approx(INPUT_CHARGE, rel=1e-3, abs=0)
    assert figures["energy"] == pytest.approx(energy, rel=1e-3, abs=0)


def test_arcs_of_mux():
    found = {arc.pin: arc for arc in arcs(MUX_INPUTS, {"X": MUX_FUNCTION})}
    for arc in found.values():
        print(f"{arc.pin} to {arc.output}: {arc.sense} under {arc.sides}")
    assert list(found) == MUX_INPUTS
    assert [found[pin].sense for pin in MUX_INPUTS] == ["positive_unate", "positive_unate", "negative_unate"]
    assert found["A0"].sides == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert found["A1"].sides == [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]
    assert found["S"].sides == [{"A0": 1, "A1": 0}]
    assert found["S"].output_edge({"A0": 1, "A1": 0}, "rise") == "fall"

    inverter, = arcs(["A"], {"Y": "!A"})
    print(f"inverter: {inverter.sense}")
    assert (inverter.pin, inverter.sense, inverter.sides) == ("A", "negative_unate", [{}])

    print("evaluating with S missing")
    with pytest.raises(ValueError, match="S"):
        evaluate(MUX_FUNCTION, {"A0": 1, "A1": 0})


def test_liberty_cells(library):
    corner, group = library
    for name, build in GENERATORS.items():
        cell = group.get_group("cell", name)
        print(f"{corner}: {name} area {cell['area']}")
        assert cell["area"] == pytest.approx(build().area)

    mux = group.get_group("cell", "gimux_mux2_1")
    directions = {pin.args[0]: text(pin["direction"]) for pin in mux.get_groups("pin")}
    output, = GENERATORS["gimux_mux2_1"]().signal_pins("OUTPUT")
    print(f"{corner}: pins {directions}, X is {text(mux.get_group('pin', 'X')['function'])}")
    assert directions == {"A0": "input", "A1": "input", "S": "input", "X": "output"}
    assert text(mux.get_group("pin", "X")["function"]) == output.function


def test_liberty_timing(library, grid):
    corner, group = library
    pin = group.get_group("cell", "gimux_mux2_1").get_group("pin", "X")
    timings = pin.get_groups("timing")
    senses = [(text(timing["related_pin"]), text(timing["timing_sense"])) for timing in timings]
    print(f"{corner}: X timing {senses}")
    assert senses == [("A0", "positive_unate"), ("A1", "positive_unate"), ("S", "positive_unate"), ("S", "negative_unate"), ("S", "non_unate")]

    for timing in timings:
        for name in TABLES:
            table = timing.get_group(name)
            values = table.get_array("values")
            assert values.shape == (7, 7), f"{name} of {text(timing['related_pin'])}"
            assert list(table.get_array("index_1")[0]) == pytest.approx(grid[0])
            assert list(table.get_array("index_2")[0]) == pytest.approx(grid[1])
            assert np.all(values > 0), f"{name} of {text(timing['related_pin'])}"
    print(f"{corner}: max_capacitance {pin['max_capacitance']} pF")
    assert pin["max_capacitance"] == pytest.approx(grid[1][-1])


def test_liberty_leakage_and_header(library):
    corner, group = library
    mux = group.get_group("cell", "gimux_mux2_1")
    found = sorted(text(leakage["when"]) for leakage in mux.get_groups("leakage_power"))
    expected = sorted("&".join(("" if level else "!") + name for name, level in zip(MUX_INPUTS, levels))
                      for levels in product((0, 1), repeat=3))
    print(f"{corner}: {len(found)} leakage states")
    assert found == expected

    limits, = [entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == corner]
    print(f"{corner}: {group['nom_voltage']} V, {group['nom_temperature']} C")
    assert group["nom_voltage"] == pytest.approx(limits["vdd"])
    assert group["nom_temperature"] == pytest.approx(limits["temp"])


def test_verilog_delays():
    typical = parse_liberty((ROOT / "lib" / "gimux_tt.lib").read_text())
    pin = typical.get_group("cell", "gimux_mux2_1").get_group("pin", "X")
    timings = pin.get_groups("timing")
    arrows = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
    entries = re.findall(r"\((\w+) ([+-]?=>) X\) = \(([\d.]+), ([\d.]+)\);", (ROOT / "verilog" / "gimux_mux2_1.v").read_text())
    assert [entry[0] for entry in entries] == [text(timing["related_pin"]) for timing in timings]

    for (related, arrow, rise, fall), timing in zip(entries, timings):
        expected = [float(timing.get_group(name).get_array("values")[SLEW_INDEX][LOAD_INDEX]) for name in ("cell_rise", "cell_fall")]
        print(f"{related} {arrow} X: ({rise}, {fall}) ns, Liberty {expected}")
        assert [float(rise), float(fall)] == pytest.approx(expected, abs=1e-4)
        assert arrow == arrows[text(timing["timing_sense"])]


def test_a0_capacitance_by_hand():
    nmos_oxide = EPSILON_OXIDE * EPSILON_ZERO / NMOS_OXIDE
    pmos_oxide = EPSILON_OXIDE * EPSILON_ZERO / PMOS_OXIDE
    nmos_gate, nmos_overlap = NMOS_WIDTH * GATE_LENGTH * nmos_oxide, 2 * NMOS_WIDTH * NMOS_OVERLAP * nmos_oxide
    pmos_gate, pmos_overlap = PMOS_WIDTH * GATE_LENGTH * pmos_oxide, 2 * PMOS_WIDTH * PMOS_OVERLAP * pmos_oxide
    hand = (nmos_gate + nmos_overlap + pmos_gate + pmos_overlap) * 1e15
    print(f"NMOS {nmos_gate * 1e15:.3f} + {nmos_overlap * 1e15:.3f} fF, PMOS {pmos_gate * 1e15:.3f} + {pmos_overlap * 1e15:.3f} fF, {hand:.3f} fF in all")

    typical = parse_liberty((ROOT / "lib" / "gimux_tt.lib").read_text())
    measured = typical.get_group("cell", "gimux_mux2_1").get_group("pin", "A0")["capacitance"] * 1e3
    print(f"A0 in the typical Liberty {measured:.3f} fF, {measured / hand:.3f} of the hand value")
    assert measured == pytest.approx(hand, rel=0.3)


def test_plan_needs_netlists(tmp_path):
    descriptions = [describe(GENERATORS[name]()) for name in ("gimux_mux2_1", "gimux_tap")]
    corner_list = corners(LIMITS)
    print(f"planning without netlists in {tmp_path}")
    with pytest.raises(SystemExit, match=re.escape(str(tmp_path / "gimux_mux2_1.spice"))):
        plan(descriptions, corner_list, tmp_path)

    # four arcs of the mux (S has one for each side state) and a leakage job of the tap at each corner
    shutil.copy(CASES / "gimux_mux2_1.spice", tmp_path)
    (tmp_path / "gimux_tap.spice").write_text(".subckt gimux_tap VDD VSS\n.ends gimux_tap\n")
    jobs = plan(descriptions, corner_list, tmp_path)
    print(f"{len(jobs)} jobs with both netlists")
    assert len(jobs) == 5 * len(corner_list)
    for corner in corner_list:
        states = [state for job in jobs if job.corner is corner and job.cell == "gimux_mux2_1" for state in job.leakage_states]
        assert len(states) == 8 and len({tuple(state.items()) for state in states}) == 8


def test_template_grid_missing():
    print("a library with no delay template")
    with pytest.raises(ValueError, match="lu_table_template"):
        template_grid(parse_liberty("library (nokit) {\n  time_unit : \"1ns\";\n}\n"), "nokit.lib")


def test_verilog_missing_cell(tmp_path):
    print("a typical Liberty without gimux_mux2_1")
    library = tmp_path / "gimux_tt.lib"
    text = (ROOT / "lib" / "gimux_tt.lib").read_text()
    library.write_text(text.replace("cell (gimux_mux2_1)", "cell (gimux_other)"))
    with pytest.raises(ValueError, match="gimux_mux2_1"):
        write(GENERATORS, library, tmp_path / "verilog")


def test_sweep_of_one_point(tmp_path):
    # a retry can leave a single point, which ngspice must still index as a vector
    netlist = ROOT / "build" / "extracted" / "gimux_inv_2.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist (run make extract first)")
    corner = corners(LIMITS)[0]
    point = {"edge": 20e-12, "ramp": 31e-12, "half": 400e-12, "load": 1e-15, "step": 2e-12}
    with Ngspice(tmp_path) as sim:
        sim.source("circuit.cir", deck.circuit("gimux_inv_2", netlist, corner, ["A"], "Y"))
        sim.source("one.ngs", deck.sweep("one", "A", "Y", {}, corner["vdd"], [point]))
    wave = read_wrdata(tmp_path / "one_0.txt", deck.sweep_columns("A", "Y"))
    print(f"one point swept: {len(wave['time'])} samples to {wave['time'][-1] * 1e12:.0f} ps")
    assert wave["time"][-1] >= 820e-12
    assert not (tmp_path / "one_1.txt").exists()

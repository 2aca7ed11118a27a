"""MCML characterisation checks"""

import csv
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gimux import template
from gimux.charlib import deck, mcml
from gimux.charlib.__main__ import kit_grid
from gimux.charlib.measure import MeasureError, WindowError, swing_crossing, swing_edge_figures
from gimux.charlib.run import THRESHOLDS, sweep_point
from gimux.mcml.bench import header_text
from gimux.mcml.fit import read_corners
from gimux.spice import Ngspice
from gimux.views.verilog import LOAD_INDEX, SLEW_INDEX

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "charlib"
CONFIGURATION = ROOT / "signoff" / "gimux_cml.toml"
LIMITS = ROOT / "signoff" / "gimux_cml.limits.toml"
CORNERS = ["tt", "ss", "ff", "ss_highres"]
MUX = "gimux_cml_mux2"
BIAS = "gimux_cml_bias"
FUNCTION = "(!S&A0)|(S&A1)"
INPUTS = ["A0", "A1", "S"]
COMPLEMENTS = {"A0": "A0_N", "A1": "A1_N", "S": "S_N"}
PORTS = ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "VBN", "Y", "Y_N"]
SCHEMATIC_PORTS = ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N", "VBN"]
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

# the mux until its generator is registered in gimux.cells.BLOCKS
DESCRIPTION = {"name": MUX, "area": 100.0, "ports": PORTS, "inputs": INPUTS, "outputs": {"Y": FUNCTION, "Y_N": f"!({FUNCTION})"},
               "complements": COMPLEMENTS, "output_complements": {"Y": "Y_N"}, "bias_pins": {"VBN": "input"}}

# synthetic pair: Y from 0.85 to 1.2 V and Y_N back, each settling with 50 ps from 100 ps, in 1 ps steps
VDD = 1.2
LOW, HIGH = 0.85, 1.2
TAU, START = 50e-12, 100e-12
TIME = np.linspace(0, 1e-9, 1001)
STEP = TIME[1] - TIME[0]

# A0 gate of the sized data device, model card of sg13g2_lv_nmos_psp (toxo, epsroxo, lov and dlq)
# at pre_layout = 0, as the extracted netlists set it, with the oxide factor of the tt corner
EPSILON_ZERO = 8.854e-12
EPSILON_OXIDE = 3.9
OXIDE = 2.2404e-9
OVERLAP = 2.9423e-8 - 9e-9
CHARGE_LENGTH_SHIFT = -1.3721e-8 - 2e-8
DATA_WIDTH, GATE_LENGTH = 8e-6, 0.13e-6


def text(value):
    return str(value).strip('"')


def pair(edge):
    """Y and Y_N as mirror-image exponential edges, and the time where Y - Y_N crosses zero."""
    settle = np.where(TIME > START, 1 - np.exp(-(TIME - START) / TAU), 0.0)
    rising, falling = LOW + (HIGH - LOW) * settle, HIGH - (HIGH - LOW) * settle
    true, complement = (rising, falling) if edge == "rise" else (falling, rising)
    return true, complement, START + TAU * np.log(2)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_of_a_differential_pair(edge):
    true, complement, expected = pair(edge)
    differential = swing_crossing(TIME, true - complement, LOW - HIGH, HIGH - LOW, edge, 0.0, 1e-9)
    single = swing_crossing(TIME, true, LOW, HIGH, edge, 0.0, 1e-9)
    print(f"{edge}: zero crossing of Y - Y_N at {differential * 1e12:.3f} ps, Y at its mid-swing {single * 1e12:.3f} ps, "
          f"by hand {expected * 1e12:.3f} ps")
    assert abs(differential - expected) <= STEP
    assert abs(single - expected) <= STEP

    # half the supply lies below the whole swing, so it is never crossed
    print(f"{edge}: refusing half the supply, {VDD / 2} V")
    with pytest.raises(WindowError):
        swing_crossing(TIME, true, 0.0, VDD, edge, 0.0, 1e-9)


def test_crossing_short_of_mid_swing_refused():
    true, _, _ = pair("rise")
    short = LOW + 0.49 * (true - LOW)
    print("a wave that reaches 49% of its swing")
    with pytest.raises(WindowError, match="mid-swing"):
        swing_crossing(TIME, short, LOW, HIGH, "rise", 0.0, 1e-9)
    print("a wave that never moves")
    with pytest.raises(WindowError, match="mid-swing"):
        swing_crossing(TIME, np.full(len(TIME), LOW), LOW, HIGH, "rise", 0.0, 1e-9)
    print("a swing that is empty or upside down")
    for low, high in ((HIGH, HIGH), (HIGH, LOW)):
        with pytest.raises(MeasureError, match="no 50% point"):
            swing_crossing(TIME, true, low, high, "rise", 0.0, 1e-9)


def edge_wave(shortfall=0.0):
    """A0 and A0_N mirrored ramps from 100 to 200 ps, Y a ramp from 150 to 350 ps that ends shortfall of its swing short."""
    low, high = 0.82, 1.2
    reached = HIGH - shortfall * (HIGH - LOW)
    return {"time": TIME, "vin": np.interp(TIME, [100e-12, 200e-12], [low, high]),
            "vin_n": np.interp(TIME, [100e-12, 200e-12], [high, low]),
            "vout": np.interp(TIME, [150e-12, 350e-12], [LOW, reached]),
            "iin": np.zeros(len(TIME)), "iin_n": np.zeros(len(TIME)),
            "ivdd": np.full(len(TIME), -1e-4), "ivss": np.full(len(TIME), 1e-4)}


def test_swing_edge_figures_by_hand():
    pins = {"vin": (0.82, 1.2), "vin_n": (0.82, 1.2)}
    figures = swing_edge_figures(edge_wave(), VDD, pins, "rise", "rise", 50e-12, 900e-12, 0.0, THRESHOLDS, (LOW, HIGH))

    # mid-swing of A0 at 150 ps and of Y at 250 ps; 20% to 80% of a 200 ps ramp is 120 ps
    print(f"delay {figures['delay'] * 1e12:.3f} ps, slew {figures['slew'] * 1e12:.3f} ps")
    assert figures["delay"] == pytest.approx(100e-12, abs=STEP / 10)
    assert figures["slew"] == pytest.approx(120e-12, abs=STEP / 10)

    # an output 1.9% of its swing short has settled at 2%, and one 2.1% short has not
    print("an output 1.9% and 2.1% of its swing short of its level")
    swing_edge_figures(edge_wave(0.019), VDD, pins, "rise", "rise", 50e-12, 900e-12, 0.0, THRESHOLDS, (LOW, HIGH), 0.02)
    with pytest.raises(WindowError):
        swing_edge_figures(edge_wave(0.021), VDD, pins, "rise", "rise", 50e-12, 900e-12, 0.0, THRESHOLDS, (LOW, HIGH), 0.02)

    print("an output whose levels say it falls")
    with pytest.raises(MeasureError, match="no rise"):
        swing_edge_figures(edge_wave(), VDD, pins, "rise", "rise", 50e-12, 900e-12, 0.0, THRESHOLDS, (HIGH, LOW))


# Declared levels

def declared(configuration, pin, vdd):
    """A pin's levels read by hand from a configuration, each 'vdd' or 'vdd - X'."""
    cell, = [cell for cell in tomllib.loads(Path(configuration).read_text())["cell"] if cell["name"] == MUX]
    found = []
    for entry in cell["levels"][pin]:
        match = re.fullmatch(r"vdd(?:\s*-\s*([0-9.]+))?", entry.strip())
        assert match, f"{entry!r} is not vdd or vdd - X"
        found.append(vdd - float(match.group(1) or 0))
    return found


def netlists(folder):
    for cell in (MUX, BIAS):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(SCHEMATIC_PORTS) + ' VDD VSS' if cell == MUX else 'IB VBN VDD VSS'}\n.ends\n")


def drive_of(configuration, folder):
    """Levels of each job and the sweep script of the A0 job at each corner, as the characteriser plans them."""
    found = {MUX: mcml.settings(configuration, MUX)}
    jobs = mcml.plan([DESCRIPTION], read_corners(LIMITS), folder, found)
    scripts = {}
    for job in jobs:
        if job.arc.pin == "A0" and job.arc.output == "Y":
            runner = mcml.BlockRunner(job, None, kit_grid())
            point = sweep_point(0.174e-9, 1e-15, 1e-9)
            scripts[job.corner["name"]] = runner.script("s1", job.arc.sides[0], [point])
    return jobs, scripts


def pwl(script, source):
    """Levels of each pwl of a source in a script, the rise's edge then the fall's."""
    found = re.findall(rf"alter @{source}\[pwl\] = \[ ([^\]]*) \]", script)
    assert found, f"no pwl of {source}"
    return [[float(field) for field in values.split() if not field.startswith("$")] for values in found]


def test_drive_levels_are_the_declared_ones(tmp_path):
    netlists(tmp_path)
    jobs, scripts = drive_of(CONFIGURATION, tmp_path)
    print(f"{len(jobs)} jobs at {len(scripts)} corners")
    assert sorted(scripts) == sorted(CORNERS)
    for job in jobs:
        for pin in INPUTS + list(COMPLEMENTS.values()):
            assert list(job.levels[pin]) == pytest.approx(declared(CONFIGURATION, pin, job.corner["vdd"]), abs=1e-9), pin
    for corner, script in scripts.items():
        vdd = next(job.corner["vdd"] for job in jobs if job.corner["name"] == corner)
        low, high = declared(CONFIGURATION, "A0", vdd)
        print(f"{corner}: A0 from {low:.3f} to {high:.3f} V, A0_N the mirror image")
        rise, fall = pwl(script, "va0")
        assert rise == pytest.approx([0, low, low, high], abs=1e-9) and fall == pytest.approx([0, high, high, low], abs=1e-9)
        rise, fall = pwl(script, "va0_n")
        assert rise == pytest.approx([0, high, high, low], abs=1e-9) and fall == pytest.approx([0, low, low, high], abs=1e-9)

        # S held low, so S_N high, at their own levels
        assert pwl(script, "vs") == [pytest.approx([0, declared(CONFIGURATION, "S", vdd)[0], 1, declared(CONFIGURATION, "S", vdd)[0]])]
        assert pwl(script, "vs_n") == [pytest.approx([0, declared(CONFIGURATION, "S_N", vdd)[1], 1, declared(CONFIGURATION, "S_N", vdd)[1]])]


def test_drive_levels_follow_an_edit(tmp_path):
    netlists(tmp_path)
    edited = tmp_path / "gimux_cml.toml"
    original = CONFIGURATION.read_text()
    changed = re.sub(r'A0 = \["vdd - 0\.38"', 'A0 = ["vdd - 0.37"', original, count=1)
    assert changed != original
    edited.write_text(changed)
    before, before_scripts = drive_of(CONFIGURATION, tmp_path)
    after, after_scripts = drive_of(edited, tmp_path)
    for old, new in zip(before, after):
        shift = new.levels["A0"][0] - old.levels["A0"][0]
        assert shift == pytest.approx(0.01, abs=1e-9)
        assert new.levels["A0_N"] == old.levels["A0_N"]
    for corner in CORNERS:
        shift = pwl(after_scripts[corner], "va0")[0][1] - pwl(before_scripts[corner], "va0")[0][1]
        print(f"{corner}: A0's low level moves {shift * 1e3:.1f} mV with the edit")
        assert shift == pytest.approx(0.01, abs=1e-9)


def test_level_expressions():
    assert mcml.level("vdd - 0.38", 1.08) == pytest.approx(0.70)
    assert mcml.level("vdd", 1.32) == 1.32
    assert mcml.level(0.9, 1.2) == 0.9
    assert mcml.level("0.5 * vdd + 0.1", 1.2) == pytest.approx(0.7)
    for bad in ("vdd ** 2", "vss - 0.1", "__import__('os')", "vdd -", "", True):
        print(f"refusing the level {bad!r}")
        with pytest.raises(mcml.ConfigurationError):
            mcml.level(bad, 1.2)


def test_pin_levels_refused():
    base = {"name": MUX, "levels": {"A0": ["vdd - 0.38", "vdd"]}}
    print("a pin with no declared levels")
    with pytest.raises(mcml.ConfigurationError, match="A0_N"):
        mcml.pin_levels(base, ["A0", "A0_N"], 1.2)
    print("levels that fall, and three levels")
    with pytest.raises(mcml.ConfigurationError, match="do not rise"):
        mcml.pin_levels({"name": MUX, "levels": {"A0": ["vdd", "vdd - 0.38"]}}, ["A0"], 1.2)
    with pytest.raises(mcml.ConfigurationError, match="three|3"):
        mcml.pin_levels({"name": MUX, "levels": {"A0": ["0", "vdd - 0.38", "vdd"]}}, ["A0"], 1.2)


def test_settings_refused(tmp_path):
    print("a missing configuration, and a cell it does not hold")
    with pytest.raises(mcml.ConfigurationError, match="no configuration"):
        mcml.settings(tmp_path / "absent.toml", MUX)
    with pytest.raises(mcml.ConfigurationError, match="0 \\[\\[cell\\]\\]"):
        mcml.settings(CONFIGURATION, "gimux_cml_other")


# Description and plan

def layout():
    """A block layout as the generators draw one, pins only."""
    block = template.CellLayout(MUX, 10, None)
    block.pins = [template.Pin(name, "Metal2", [], "OUTPUT" if name.startswith("Y") else "INPUT") for name in PORTS]
    block.pins[PORTS.index("Y")].function = FUNCTION
    block.pins += [template.Pin("VDD", "Metal1", [], "INOUT", "POWER"), template.Pin("VSS", "Metal1", [], "INOUT", "GROUND")]
    block.complements = {**COMPLEMENTS, "Y": "Y_N"}
    return block


def test_describe_a_block():
    found = mcml.describe(layout(), mcml.settings(CONFIGURATION, MUX))
    print(f"described {found['name']}: inputs {found['inputs']}, outputs {found['outputs']}")
    assert {key: value for key, value in found.items() if key != "area"} == {key: value for key, value in DESCRIPTION.items() if key != "area"}
    assert mcml.data_pins(found) == {"A0": ("S", 1), "A1": ("S", 0)}


def test_plan_of_the_mux(tmp_path):
    corner_list = read_corners(LIMITS)
    settings = {MUX: mcml.settings(CONFIGURATION, MUX)}
    print("planning without the bias cell's netlist, which the fixture names")
    (tmp_path / f"{MUX}.spice").write_text(f".subckt {MUX} {' '.join(SCHEMATIC_PORTS)} VDD VSS\n.ends\n")
    with pytest.raises(SystemExit, match=re.escape(str(tmp_path / f"{BIAS}.spice"))):
        mcml.plan([DESCRIPTION], corner_list, tmp_path, settings)

    # A0 and A1 to Y, and S to Y under two conditions, each with its arc to Y_N
    netlists(tmp_path)
    jobs = mcml.plan([DESCRIPTION], corner_list, tmp_path, settings)
    print(f"{len(jobs)} jobs at {len(corner_list)} corners")
    assert len(jobs) == 4 * len(corner_list)
    for job in jobs:
        partner, = job.partners
        assert job.outputs == ["Y", "Y_N"]
        assert (partner.pin, partner.condition) == (job.arc.pin, job.arc.condition)
        assert {job.arc.sense, partner.sense} == {"positive_unate", "negative_unate"}
    for corner in corner_list:
        picked = [job for job in jobs if job.corner is corner]
        leakage = [tuple(state.items()) for job in picked for state in job.leakage_states]
        assert len(leakage) == 8 and len(set(leakage)) == 8
        assert sorted(job.arc.pin for job in picked if job.passive) == ["A0", "A1", "S"]
        assert all(job.includes == (tmp_path / f"{MUX}.spice", tmp_path / f"{BIAS}.spice") for job in picked)


def test_circuit_holds_the_fixture(tmp_path):
    netlists(tmp_path)
    settings = {MUX: mcml.settings(CONFIGURATION, MUX)}
    job = mcml.plan([DESCRIPTION], read_corners(LIMITS)[:1], tmp_path, settings)[0]
    circuit = mcml.circuit(job)
    print(circuit)
    for line in settings[MUX]["fixture"].splitlines():
        assert line in circuit.splitlines()
    assert f"xdut {' '.join(SCHEMATIC_PORTS)} VDD VSS {MUX}" in circuit
    assert ".lib" in circuit and "res_typ" in circuit
    assert all(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" in circuit for pin in PORTS[:6])

    # signoff loads both outputs of the pair, so the characteriser does
    assert "cload Y 0 1e-15" in circuit and "cload_y_n Y_N 0 1e-15" in circuit


def test_settled_levels_refused():
    good = ["noise", "@@settled 0 Y 0.85", "@@settled 0 Y_N 1.199", "@@settled 1 Y 1.199", "@@settled 1 Y_N 0.85"]
    assert mcml.settled_levels(good, ["Y", "Y_N"]) == {"Y": (0.85, 1.199), "Y_N": (1.199, 0.85)}
    for lines in (good[:-1], good[:-1] + ["@@settled 1 Y_N x0.85"], good[:-1] + ["@@settled 1 Y_N 0.85 1"], []):
        print(f"refusing {lines}")
        with pytest.raises(MeasureError):
            mcml.settled_levels(lines, ["Y", "Y_N"])


def test_quiet_output_stays_on_its_side(tmp_path):
    netlists(tmp_path)
    settings = {MUX: mcml.settings(CONFIGURATION, MUX)}
    job, = [job for job in mcml.plan([DESCRIPTION], read_corners(LIMITS)[:1], tmp_path, settings) if job.passive and job.arc.pin == "S"]
    runner = mcml.BlockRunner(job, None, kit_grid())
    side = {"A0": 0, "A1": 0}
    key = tuple(sorted(side.items()))

    # declared output levels at tt: highest low 0.97 V and lowest high 1.12 V, whose middle is 1.045 V
    for low, high, tolerance in ((0.85, 1.19, 0.145), (0.86, 1.20, 0.155)):
        runner.operating[key] = {"Y": (low, low), "Y_N": (high, high)}
        assert runner.quiet_levels({**side, "S": 0}) == {"vout": low, "vout_Y_N": high}
        print(f"outputs at {low} and {high} V may move {runner.quiet_tolerance * 1e3:.0f} mV")
        assert runner.quiet_tolerance == pytest.approx(tolerance, abs=1e-9)
    for level in (0.98, 1.11):
        runner.operating[key] = {"Y": (level, level), "Y_N": (1.19, 1.19)}
        print(f"refusing an output standing at {level} V")
        with pytest.raises(MeasureError, match="inside its declared margins"):
            runner.quiet_levels({**side, "S": 0})


def test_pin_caps_rows():
    cell = {"name": MUX, "capacitance": {}, "quiet_capacitance": {}}
    for number, pin in enumerate(("A0", "A0_N", "A1", "A1_N")):
        cell["capacitance"][pin] = {"rise": (12 + number) * 1e-15, "fall": (13 + number) * 1e-15}
        cell["quiet_capacitance"][pin] = {"rise": (8 + number) * 1e-15, "fall": (9 + number) * 1e-15}
    rows = mcml.pin_caps_rows({"name": "tt"}, cell, DESCRIPTION)
    print("\n".join(",".join(row) for row in rows))
    assert rows[0] == ["tt", MUX, "A0", "!S", "S", "12.500", "8.500"]
    assert rows[2] == ["tt", MUX, "A1", "S", "!S", "14.500", "10.500"]

    del cell["quiet_capacitance"]["A1_N"]
    print("a data pin without its unselected capacitance")
    with pytest.raises(MeasureError, match="A1_N"):
        mcml.pin_caps_rows({"name": "tt"}, cell, DESCRIPTION)


# Committed views

@pytest.fixture(scope="module", params=CORNERS)
def library(request):
    return request.param, parse_liberty((ROOT / "lib" / f"gimux_cml_{request.param}.lib").read_text())


def pin_caps():
    with open(ROOT / "lib" / "gimux_cml_pin_caps.csv") as file:
        return list(csv.DictReader(line for line in file if not line.startswith("#")))


def test_liberty_header(library):
    corner, group = library
    limits, = [entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == corner]
    print(f"{corner}: {group.args[0]} at {group['nom_voltage']} V and {group['nom_temperature']} C")
    assert group.args[0] == f"gimux_cml_{corner}"
    assert group["nom_voltage"] == pytest.approx(limits["vdd"])
    assert group["nom_temperature"] == pytest.approx(limits["temp"])
    for name in ("input_threshold_pct_rise", "output_threshold_pct_fall"):
        assert group[name] == 50
    for name, share in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80)):
        assert group[name] == share
    assert text(group["time_unit"]) == "1ns"


def test_liberty_pins(library):
    corner, group = library
    mux = group.get_group("cell", MUX)
    directions = {pin.args[0]: text(pin["direction"]) for pin in mux.get_groups("pin")}
    print(f"{corner}: {directions}")
    assert directions == {**{pin: "input" for pin in PORTS if not pin.startswith("Y")}, "Y": "output", "Y_N": "output"}
    for pin in PORTS[:6]:
        assert mux.get_group("pin", pin)["capacitance"] > 0, pin
    assert "capacitance" not in mux.get_group("pin", "VBN")
    assert [text(timing["related_pin"]) for timing in mux.get_group("pin", "Y").get_groups("timing")] == ["A0", "A1", "S", "S", "S"]

    bias = group.get_group("cell", BIAS)
    print(f"{corner}: bias cell pins {[pin.args[0] for pin in bias.get_groups('pin')]}")
    assert {pin.args[0]: text(pin["direction"]) for pin in bias.get_groups("pin")} == {"IB": "input", "VBN": "output"}
    assert not [timing for pin in bias.get_groups("pin") for timing in pin.get_groups("timing")]


def test_liberty_carries_the_selected_capacitance(library):
    corner, group = library
    mux = group.get_group("cell", MUX)
    rows = [row for row in pin_caps() if row["corner"] == corner]
    assert sorted(row["pin"] for row in rows) == ["A0", "A0_N", "A1", "A1_N"]
    for row in rows:
        carried = mux.get_group("pin", row["pin"])["capacitance"] * 1e3
        print(f"{corner}: {row['pin']} {carried:.3f} fF in Liberty, {row['selected_ff']} fF selected and {row['unselected_ff']} fF unselected")
        assert carried == pytest.approx(float(row["selected_ff"]), abs=0.001)
        assert float(row["unselected_ff"]) < float(row["selected_ff"])


def hand_capacitance():
    """W L Cox of the data device over its charge length, and its two overlaps, in fF."""
    oxide = EPSILON_OXIDE * EPSILON_ZERO / OXIDE
    channel = DATA_WIDTH * (GATE_LENGTH + CHARGE_LENGTH_SHIFT) * oxide
    overlaps = 2 * DATA_WIDTH * OVERLAP * oxide
    print(f"Cox {oxide * 1e3:.3f} fF/um2, channel {channel * 1e15:.3f} fF, overlaps {overlaps * 1e15:.3f} fF")
    return channel * 1e15, overlaps * 1e15


def committed_a0(state):
    row, = [row for row in pin_caps() if row["corner"] == "tt" and row["pin"] == "A0"]
    return float(row[f"{state}_ff"])


def test_selected_a0_capacitance_by_hand():
    channel, overlaps = hand_capacitance()
    measured = committed_a0("selected")
    print(f"A0 selected {measured:.3f} fF, {measured / (channel + overlaps):.3f} of W L Cox plus overlap")
    assert measured == pytest.approx(channel + overlaps, rel=0.3)


@pytest.mark.xfail(strict=True, reason="with its pair unselected the A0 device forms no channel, so its gate sees little more "
                   "than its overlaps: 10.0 fF at tt against 16.9 fF of W L Cox plus overlap")
def test_unselected_a0_capacitance_by_hand():
    channel, overlaps = hand_capacitance()
    measured = committed_a0("unselected")
    print(f"A0 unselected {measured:.3f} fF, {measured / (channel + overlaps):.3f} of W L Cox plus overlap")
    assert measured == pytest.approx(channel + overlaps, rel=0.3)


def test_unselected_a0_between_overlaps_and_selected():
    _, overlaps = hand_capacitance()
    unselected, selected = committed_a0("unselected"), committed_a0("selected")
    print(f"A0 unselected {unselected:.3f} fF, between its overlaps {overlaps:.3f} fF and selected {selected:.3f} fF")
    assert overlaps < unselected < selected


# Verilog models

def test_verilog_ports_and_delays():
    model = (ROOT / "verilog" / f"{MUX}.v").read_text()
    header = re.search(r"module \w+ \(([^)]*)\);", model)
    print(f"ports {header.group(1)}")
    assert header.group(1).split(", ") == PORTS

    typical = parse_liberty((ROOT / "lib" / "gimux_cml_tt.lib").read_text()).get_group("cell", MUX)
    arrows = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
    for output in ("Y", "Y_N"):
        timings = typical.get_group("pin", output).get_groups("timing")
        entries = re.findall(rf"\((\w+) ([+-]?=>) {output}\) = \(([-\d.]+), ([-\d.]+)\);", model)
        assert [entry[0] for entry in entries] == [text(timing["related_pin"]) for timing in timings]
        for (related, arrow, rise, fall), timing in zip(entries, timings):
            expected = [float(timing.get_group(name).get_array("values")[SLEW_INDEX][LOAD_INDEX]) for name in ("cell_rise", "cell_fall")]
            print(f"{related} {arrow} {output}: ({rise}, {fall}) ns, Liberty {expected}")
            assert [float(rise), float(fall)] == pytest.approx(expected, abs=1e-4)
            assert arrow == arrows[text(timing["timing_sense"])]


def test_iverilog_models(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model test")
    bench = CASES / "cml_models_bench.v"
    for flags in ([], ["-gspecify"]):
        binary = tmp_path / "bench.vvp"
        subprocess.run(["iverilog", *flags, "-o", str(binary), str(bench), str(ROOT / "verilog" / f"{MUX}.v"),
                        str(ROOT / "verilog" / f"{BIAS}.v")], check=True)
        output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
        found = [line.split() for line in output.splitlines() if line.startswith("@@")]
        print(f"iverilog {' '.join(flags) or 'without specify'}: {len(found)} checks")
        assert found, "the bench printed nothing"
        for name, expected, seen in found:
            assert seen == expected, name


# One-stage delay bench on the extracted netlist, a second opinion of the Liberty tables

BENCH_SLEW, BENCH_LOAD = 2, 3


@pytest.mark.ngspice
@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_one_stage_delay_against_liberty(tmp_path, output):
    netlist = ROOT / "build" / "extracted" / f"{MUX}.spice"
    bias = ROOT / "build" / "extracted" / f"{BIAS}.spice"
    for path in (netlist, bias):
        if not path.is_file():
            pytest.fail(f"{path}: no extracted netlist (run make mcml-lib first)")
    corner, = [corner for corner in read_corners(LIMITS) if corner["name"] == "tt"]
    grid = kit_grid()
    slew, load = grid[0][BENCH_SLEW] * 1e-9, grid[1][BENCH_LOAD] * 1e-12
    low, high = declared(CONFIGURATION, "A0", corner["vdd"])
    ramp, start, half = slew / 0.6, 0.2e-9, 2e-9
    rise = f"0 {low} {start} {low} {start + ramp} {high} {start + half} {high} {start + half + ramp} {low}"
    fall = f"0 {high} {start} {high} {start + ramp} {low} {start + half} {low} {start + half + ramp} {high}"
    fixture = mcml.settings(CONFIGURATION, MUX)["fixture"]
    ports = deck.subckt_ports(netlist, MUX)
    circuit = "\n".join([
        f"* {MUX} one stage, A0 to {output}", header_text(corner), f".include {netlist}", f".include {bias}",
        f"xdut {' '.join(ports)} {MUX}", fixture, f"vvdd VDD 0 {corner['vdd']}", "vvss VSS 0 0",
        f"va0 A0 0 pwl({rise})", f"va0_n A0_N 0 pwl({fall})",
        f"va1 A1 0 {low}", f"va1_n A1_N 0 {high}", f"vs S 0 {low}", f"vs_n S_N 0 {high}",
        f"cload {output} 0 {load}", f"cload_other {'Y_N' if output == 'Y' else 'Y'} 0 {load}", ".end", ""])

    # both outputs loaded, as signoff loads them, the output's own levels from operating points, and ngspice's own crossings
    script = ["*ng_script", ".control", "op", f"let first = v({output})", "echo @@level 0 $&first", "destroy all",
              f"alter @va0[pwl] = [ 0 {high} 1 {high} ]", f"alter @va0_n[pwl] = [ 0 {low} 1 {low} ]", "op",
              f"let second = v({output})", "echo @@level 1 $&second", "destroy all", ".endc", ""]
    with Ngspice(tmp_path) as sim:
        sim.source("circuit.cir", circuit)
        levels = dict(line.split()[1:3] for line in sim.source("levels.ngs", "\n".join(script)) if line.startswith("@@level"))
        first, second = float(levels["0"]), float(levels["1"])
        middle_in, middle_out = (low + high) / 2, (first + second) / 2
        edges = ("rise", "fall") if second > first else ("fall", "rise")
        measures = [f"meas tran in_rise when v(a0)={middle_in} rise=1", f"meas tran in_fall when v(a0)={middle_in} fall=1",
                    f"meas tran out_first when v({output})={middle_out} {edges[0]}=1",
                    f"meas tran out_second when v({output})={middle_out} {edges[1]}=1"]
        restore = [f"alter @va0[pwl] = [ {rise} ]", f"alter @va0_n[pwl] = [ {fall} ]"]
        lines = sim.source("delay.ngs", "\n".join(["*ng_script", ".control", *restore, f"tran 1p {start + 2 * half} 0 2p", *measures,
                                                      "echo @@delay $&in_rise $&in_fall $&out_first $&out_second", ".endc", ""]))
    values, = [[float(field) for field in line.split()[1:]] for line in lines if line.startswith("@@delay")]
    in_rise, in_fall, out_first, out_second = values
    simulated = {edges[0]: out_first - in_rise, edges[1]: out_second - in_fall}

    timing, = [timing for timing in parse_liberty((ROOT / "lib" / "gimux_cml_tt.lib").read_text()).get_group("cell", MUX)
               .get_group("pin", output).get_groups("timing") if text(timing["related_pin"]) == "A0"]
    for edge, delay in simulated.items():
        table = float(timing.get_group(f"cell_{edge}").get_array("values")[BENCH_SLEW][BENCH_LOAD]) * 1e-9
        print(f"A0 to {output} {edge}: {delay * 1e12:.2f} ps by the bench, {table * 1e12:.2f} ps in Liberty ({table / delay - 1:+.2%})")
        assert table == pytest.approx(delay, rel=0.05)


# Pin capacitance table against a second simulation

PIN_CAP_TOLERANCE = 0.1


@pytest.mark.ngspice
def test_pin_caps_against_the_bench(tmp_path):
    print("A0 selected and unselected in the committed table against the cml_mux2 bench on the extracted netlists at tt")
    from gimux.mcml import bench
    cells = [ROOT / "build" / "extracted" / f"{name}.spice" for name in (MUX, BIAS)]
    for path in cells:
        if not path.is_file():
            pytest.fail(f"{path}: no extracted netlist (run make mcml-lib first)")
    environment = bench.schematic_environment("tt", tmp_path)
    Path(environment["netlist"]).write_text("".join(path.read_text() for path in cells))
    found = bench.mux_figures(environment, bench.sizing())
    for state in ("selected", "unselected"):
        table = committed_a0(state)
        chain = found[f"cap_a0_{state}_ff"]
        print(f"  {state}: table {table:.3f} fF, bench {chain:.3f} fF ({table / chain - 1:+.1%})")
        assert table == pytest.approx(chain, rel=PIN_CAP_TOLERANCE)

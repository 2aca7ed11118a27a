"""Three-state characterisation checks"""

import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gimux import template as t
from gimux.charlib import deck
from gimux.charlib.function import arcs
from gimux.charlib.liberty import drive_grid, library, template_grid, timing_groups
from gimux.charlib.measure import MeasureError, WindowError, release_figures
from gimux.charlib.run import first_window, largest, precharge_level, release_tables
from gimux.spice import Ngspice
from gimux.views.verilog import module

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
GRID = ([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])
CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}


def by_pin(found):
    return {(arc.pin, arc.kind): arc for arc in found}


def test_buffer_arcs():
    found = by_pin(arcs(["A", "EN"], {"Z": "A"}, {"Z": "!EN"}))
    print(f"arcs: {sorted(found)}")
    assert sorted(found) == [("A", "combinational"), ("EN", "three_state")]
    data, enable = found["A", "combinational"], found["EN", "three_state"]
    assert data.sense == "positive_unate" and data.sides == [{"EN": 1}]
    assert enable.sense == "positive_unate" and enable.sides == [{"A": 0}, {"A": 1}]
    assert enable.enabling_edge == "rise"
    assert enable.output_edge({"A": 1}, "rise") == "rise"
    assert enable.output_edge({"A": 0}, "rise") == "fall"
    assert enable.output_edge({"A": 1}, "fall") is None
    with pytest.raises(ValueError, match="not a three-state"):
        data.enabling_edge


def test_active_low_enable_refused():
    enable = by_pin(arcs(["A", "EN_N"], {"Z": "A"}, {"Z": "EN_N"}))["EN_N", "three_state"]
    assert enable.sense == "negative_unate" and enable.enabling_edge == "fall"
    print("an enable that falls is not characterised")
    with pytest.raises(MeasureError, match="rise"):
        precharge_level(enable, {"A": 1}, VDD)


def test_enable_at_both_levels_refused():
    with pytest.raises(ValueError, match="not unate"):
        arcs(["A", "EN"], {"Z": "A"}, {"Z": "(EN&!A)|(!EN&A)"})


def test_precharge_is_the_other_rail():
    enable = by_pin(arcs(["A", "EN"], {"Z": "A"}, {"Z": "!EN"}))["EN", "three_state"]
    assert precharge_level(enable, {"A": 1}, VDD) == 0.0
    assert precharge_level(enable, {"A": 0}, VDD) == VDD
    data = by_pin(arcs(["A", "EN"], {"Z": "A"}, {"Z": "!EN"}))["A", "combinational"]
    assert precharge_level(data, {"EN": 1}, VDD) is None


def test_tie_has_no_arcs():
    assert arcs([], {"HI": "1", "LO": "0"}) == []


def test_largest_in_both_orders():
    assert largest([12e-15, 15e-15]) == (15e-15, (12e-15, 15e-15))
    assert largest([15e-15, 12e-15]) == (15e-15, (12e-15, 15e-15))
    with pytest.raises(MeasureError):
        largest([])


def test_drive_grid():
    slews, loads = drive_grid(GRID, 8)
    assert slews == GRID[0]
    # the kit's X8 cells: 0.001, 0.1872, ... 2.4 pF
    assert loads[0] == pytest.approx(0.001)
    assert loads[1:] == pytest.approx([0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4])
    assert drive_grid(GRID, 1) == (GRID[0], GRID[1])
    for wrong in (0, 1.5):
        with pytest.raises(ValueError, match="drive"):
            drive_grid(GRID, wrong)


def test_first_window_scales_with_drive():
    # 40 kohm at X1 and 5 kohm at X8 into 2.4 pF and 10 fF
    assert first_window(0.0186e-9, 2.4e-12, 8) - first_window(0.0186e-9, 0, 8) == pytest.approx(5e3 * 2.4e-12)
    assert first_window(0.0186e-9, 0.3e-12) - first_window(0.0186e-9, 0) == pytest.approx(40e3 * 0.3e-12)


def test_sweep_precharge_lines():
    point = {"edge": 20e-12, "ramp": 30e-12, "half": 1e-9, "load": 1e-13, "step": 2e-12}
    script = deck.sweep("s1", "EN", "Z", {"A": 1}, VDD, [point], precharge=0.0, switch=True)
    assert "alter @vprecharge[pwl] = [ 0 0 1 0 ]" in script
    assert "alter @vhold[pwl] = [ 0 1 1e-11 1 1.1e-11 0 ]" in script
    script = deck.sweep("s1", "A", "Z", {"EN": 1}, VDD, [point], switch=True)
    assert "alter @vhold[pwl] = [ 0 0 1 0 ]" in script and "vprecharge" not in script
    with pytest.raises(ValueError, match="switch"):
        deck.sweep("s1", "EN", "Z", {"A": 1}, VDD, [point], precharge=0.0)


def test_circuit_switch(tmp_path):
    assert "sprecharge" not in deck_text(tmp_path, False)
    text = deck_text(tmp_path, True)
    assert "sprecharge Z precharge hold 0 precharge_switch" in text


def deck_text(folder, precharge):
    netlist = folder / "cell.spice"
    netlist.write_text(".subckt gimux_tbuf_8 A EN Z VDD VSS\n.ends\n")
    return deck.circuit("gimux_tbuf_8", netlist, CORNER, ["A", "EN"], "Z", precharge=precharge)


def test_leakage_holds_an_output_that_is_off():
    states = [{"A": 0, "EN": 0}, {"A": 0, "EN": 1}]
    script = deck.leakage(["A", "EN"], VDD, states, off=lambda state: not state["EN"])
    blocks = script.split("op\n")
    assert "alter @vhold[pwl] = [ 0 1 1 1 ]" in blocks[0]
    assert "alter @vhold[pwl] = [ 0 0 1 0 ]" in blocks[1]
    assert "vhold" not in deck.leakage(["A"], VDD, [{"A": 0}])


def test_timing_groups():
    assert timing_groups({"sense": "positive_unate", "tables": "t"}) == [("combinational", "positive_unate", "t")]
    arc = {"kind": "three_state", "sense": "positive_unate", "tables": "on", "disable_tables": "off"}
    assert timing_groups(arc) == [("three_state_enable", "positive_unate", "on"), ("three_state_disable", "negative_unate", "off")]


def constant(value):
    return [[value] * 7 for _ in range(7)]


def buffer_cell():
    tables = {name: constant(value) for name, value in
              (("cell_rise", 100e-12), ("cell_fall", 90e-12), ("rise_transition", 50e-12), ("fall_transition", 40e-12),
               ("rise_power", 1e-15), ("fall_power", 1e-15))}
    disable = {name: constant(value) for name, value in
               (("cell_rise", 30e-12), ("cell_fall", 20e-12), ("rise_transition", 30e-12), ("fall_transition", 20e-12))}
    capacitance = {"rise": 2e-15, "fall": 2e-15, "rise_range": (2e-15, 2e-15), "fall_range": (2e-15, 2e-15)}
    return {
        "name": "gimux_tbuf_8", "area": 48.0, "footprint": "tbuf", "drive": 8, "inputs": ["A", "EN"],
        "outputs": {"Z": "A"}, "three_states": {"Z": "!EN"},
        "arcs": [{"pin": "A", "output": "Z", "sense": "positive_unate", "kind": "combinational", "tables": tables},
                 {"pin": "EN", "output": "Z", "sense": "positive_unate", "kind": "three_state", "tables": tables, "disable_tables": disable}],
        "capacitance": {"A": capacitance, "EN": capacitance},
        "output_capacitance": {"Z": {"rise": (20e-15, (19e-15, 20e-15)), "fall": (21e-15, (20e-15, 21e-15))}},
        "leakage": [({"A": 0, "EN": 0}, 1e-10), ({"A": 0, "EN": 1}, 2e-10), ({"A": 1, "EN": 0}, 3e-10), ({"A": 1, "EN": 1}, 4e-10)],
    }


def test_liberty_and_verilog_of_a_three_state_buffer():
    text = library(CORNER, GRID, [buffer_cell()], "a test")
    cell = parse_liberty(text).get_groups("cell", "gimux_tbuf_8")[0]
    pin = cell.get_group("pin", "Z")
    assert str(pin["three_state"]).strip('"') == "!EN"
    assert float(pin["rise_capacitance"]) == pytest.approx(0.020)
    kinds = sorted(str(timing["timing_type"]) for timing in pin.get_groups("timing"))
    assert kinds == ["combinational", "three_state_disable", "three_state_enable"]
    loads = pin.get_groups("timing")[0].get_groups("cell_rise")[0].get_array("index_2")[0]
    assert loads[-1] == pytest.approx(2.4)

    layout = t.new_cell("gimux_tbuf_8", 3)
    layout.drive = 8
    layout.pin("A", "Metal1", [(0.2, 1.0, 0.4, 1.5)])
    layout.pin("EN", "Metal1", [(0.6, 1.0, 0.8, 1.5)])
    layout.pin("Z", "Metal1", [(1.0, 1.0, 1.2, 1.5)], "OUTPUT", function="A", three_state="!EN")
    verilog = module(layout, cell, GRID)
    print(verilog)
    assert "assign Z = EN ? A : 1'bz;" in verilog
    # 01, 10, 0z, z1, 1z, z0
    assert "(EN => Z) = (0.1000, 0.0900, 0.0300, 0.1000, 0.0200, 0.0900);" in verilog
    assert "(A +=> Z) = (0.1000, 0.0900);" in verilog

    print("a three-state arc without its disable group")
    broken = buffer_cell()
    del broken["arcs"][1]["disable_tables"]
    cell = parse_liberty(library(CORNER, GRID, [broken], "a test")).get_groups("cell", "gimux_tbuf_8")[0]
    with pytest.raises(ValueError, match="disable"):
        module(layout, cell, GRID)


def test_output_capacitance_against_small_signal(tmp_path):
    """Z's capacitance with the driver off, from charge over swing, against an AC run at mid-rail."""
    netlist = ROOT / "build" / "extracted" / "gimux_tbuf_8.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist (run make extract first)")
    cell = parse_liberty((ROOT / "lib" / "gimux_tt.lib").read_text()).get_groups("cell", "gimux_tbuf_8")
    assert len(cell) == 1, "lib/gimux_tt.lib holds no gimux_tbuf_8"
    liberty_value = float(cell[0].get_group("pin", "Z")["capacitance"]) * 1e-12

    # drive Z from a source at half the supply, with EN low and A at each level
    frequency = 1e6
    measured = []
    with Ngspice(tmp_path) as sim:
        circuit = deck.circuit("gimux_tbuf_8", netlist, CORNER, ["A", "EN"], None)
        circuit = circuit.replace(".end\n", f"vz Z 0 dc {VDD / 2:g} ac 1\n.end\n")
        sim.source("circuit.cir", circuit)
        for level in (0, 1):
            lines = sim.source(f"ac{level}.ngs", "\n".join([
                "*ng_script", ".control", deck.level("va", VDD * level), deck.level("ven", 0),
                f"ac lin 1 {frequency:g} {frequency:g}", "let current = imag(vz#branch)",
                f"echo @@ac {level} $&current", "destroy all", ".endc", ""]))
            values = [float(line.split()[2]) for line in lines if line.startswith("@@ac")]
            assert len(values) == 1, f"no AC current printed for A = {level}"
            measured.append(abs(values[0]) / (2 * math.pi * frequency))
    print(f"Z with the driver off: AC {[f'{value * 1e15:.2f}' for value in measured]} fF, Liberty {liberty_value * 1e15:.2f} fF")

    # junction capacitance falls with reverse bias, so the mid-rail figure and the full-swing charge differ a little
    assert liberty_value == pytest.approx(max(measured), rel=0.25)


def release_wave():
    """The input falls 100 to 200 ps; the pull-down gate falls 200 to 300 ps, the pull-up gate rises 210 to 250 ps."""
    time = np.linspace(0, 1e-9, 1001)
    return {
        "time": time,
        "vin": np.interp(time, [100e-12, 200e-12], [VDD, 0.0]),
        "pull_down": np.interp(time, [200e-12, 300e-12], [VDD, 0.0]),
        "pull_up": np.interp(time, [210e-12, 250e-12], [0.0, VDD]),
    }


def test_release_by_hand():
    wave = release_wave()
    # held low: the pull-down gate is at 50% at 250 ps, 100 ps after the input, and takes 60 ps from 80% to 20%
    low = release_figures(wave, VDD, "fall", "fall", 100e-12, 900e-12, (0.2, 0.5, 0.8))
    assert low["released"] == "rise"
    assert low["delay"] == pytest.approx(100e-12, abs=0.5e-12)
    assert low["slew"] == pytest.approx(60e-12, abs=0.5e-12)
    # held high: the pull-up gate is at 50% at 230 ps and takes 24 ps from 20% to 80%
    high = release_figures(wave, VDD, "fall", "rise", 100e-12, 900e-12, (0.2, 0.5, 0.8))
    assert high["released"] == "fall"
    assert high["delay"] == pytest.approx(80e-12, abs=0.5e-12)
    assert high["slew"] == pytest.approx(24e-12, abs=0.5e-12)


def test_release_refuses():
    with pytest.raises(ValueError, match="held"):
        release_figures(release_wave(), VDD, "fall", "z", 100e-12, 900e-12, (0.2, 0.5, 0.8))
    print("a pull-down gate that stops at 30% of the supply")
    wave = release_wave()
    wave["pull_down"] = np.interp(wave["time"], [200e-12, 300e-12], [VDD, 0.3 * VDD])
    with pytest.raises(WindowError):
        release_figures(wave, VDD, "fall", "fall", 100e-12, 900e-12, (0.2, 0.5, 0.8))


def test_release_tables_take_the_slower_side():
    grid = ([0.1], [0.01])
    quick = {"rise": {"output_edge": "rise"}, "fall": {"output_edge": None, "released": "rise", "delay": 10e-12, "slew": 5e-12}}
    slow = {"rise": {"output_edge": "fall"}, "fall": {"output_edge": None, "released": "rise", "delay": 20e-12, "slew": 7e-12}}
    other = {"rise": {"output_edge": "rise"}, "fall": {"output_edge": None, "released": "fall", "delay": 15e-12, "slew": 6e-12}}
    for order in ((quick, slow), (slow, quick)):
        sweeps = {number: {(0, 0): figures} for number, figures in enumerate(order + (other,))}
        tables = release_tables(sweeps, grid)
        assert tables["cell_rise"] == [[20e-12]] and tables["rise_transition"] == [[7e-12]]
        assert tables["cell_fall"] == [[15e-12]]
    with pytest.raises(MeasureError, match="from high"):
        release_tables({0: {(0, 0): quick}}, grid)


def test_disable_against_ngspice_measure(tmp_path):
    """The typical disable tables at one point against ngspice's own .meas on a deck written apart."""
    netlist = ROOT / "build" / "extracted" / "gimux_tbuf_8.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist (run make extract first)")
    liberty = parse_liberty((ROOT / "lib" / "gimux_tt.lib").read_text())
    cells = liberty.get_groups("cell", "gimux_tbuf_8")
    assert len(cells) == 1, "lib/gimux_tt.lib holds no gimux_tbuf_8"
    disable, = [timing for timing in cells[0].get_group("pin", "Z").get_groups("timing") if str(timing["timing_type"]) == "three_state_disable"]
    slews, loads = template_grid(liberty, "lib/gimux_tt.lib")
    slew, load = slews[2], loads[0]
    full = slew / 0.6

    # EN falls from the enabled state; A low leaves Z held low by NG, A high leaves it held high by PG
    found = {}
    with Ngspice(tmp_path) as sim:
        sim.source("circuit.cir", "\n".join([
            "* disable delay",
            f".lib {deck.pdk_root() / deck.KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
            f".include {netlist}", ".temp 25",
            f"xdut {' '.join(deck.subckt_ports(netlist, 'gimux_tbuf_8'))} gimux_tbuf_8",
            f"vvdd VDD 0 {VDD}", "vvss VSS 0 0", "va A 0 0",
            f"ven EN 0 pwl(0 {VDD} 0.2n {VDD} {0.2 + full:.4f}n 0)",
            f"cload Z 0 {load}p", ".end", ""]))
        for level, gate, edge, table in ((0, "ng", "fall", "cell_rise"), (1, "pg", "rise", "cell_fall")):
            lines = sim.source(f"m{level}.ngs", "\n".join([
                "*ng_script", ".control", f"alter va dc = {VDD * level}", "tran 1p 2n",
                f"meas tran released trig v(en) val={VDD / 2} fall=1 targ v(xdut.{gate}) val={VDD / 2} {edge}=1",
                "echo @@released $&released", "destroy all", ".endc", ""]))
            values = [float(line.split()[1]) for line in lines if line.startswith("@@released")]
            assert len(values) == 1, f"no measure for A = {level}"
            expected = float(disable.get_groups(table)[0].get_array("values")[2][0]) * 1e-9
            print(f"A = {level}: {table} Liberty {expected * 1e12:.1f} ps, ngspice .meas {values[0] * 1e12:.1f} ps")
            found[table] = (values[0], expected)
    for table, (measured, expected) in found.items():
        assert expected == pytest.approx(measured, rel=0.02, abs=2e-12), table

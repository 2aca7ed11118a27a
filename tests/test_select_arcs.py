"""Select arcs by side state"""

import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gimux.charlib import deck
from gimux.charlib.__main__ import default_arc, merged_capacitance
from gimux.charlib.function import arcs, cubes, evaluate, passive, sdf_cond, when
from gimux.spice import KIT, Ngspice, pdk_root

ROOT = Path(__file__).resolve().parent.parent
MUX_INPUTS = ["A0", "A1", "S"]
MUX_FUNCTION = "(!S&A0)|(S&A1)"
STATES = {"!A0&A1": {"A0": 0, "A1": 1}, "A0&!A1": {"A0": 1, "A1": 0}}

# the point of the review's case: tt, third input slew of the kit's grid, first load
SLEW_INDEX, LOAD_INDEX = 2, 0
SLEW, LOAD = 0.174e-9, 1e-15
VDD = 1.2


def text(value):
    return str(value).strip('"')


def select_timings(corner="tt"):
    library = parse_liberty((ROOT / "lib" / f"gimux_{corner}.lib").read_text())
    pin = library.get_group("cell", "gimux_mux2_1").get_group("pin", "X")
    return [timing for timing in pin.get_groups("timing") if text(timing["related_pin"]) == "S"]


def test_select_gives_one_arc_per_state():
    found = [arc for arc in arcs(MUX_INPUTS, {"X": MUX_FUNCTION}) if arc.pin == "S"]
    for arc in found:
        print(f"S to X when {when(arc.condition)}: {arc.sense} under {arc.sides}")
    assert [(when(arc.condition), arc.sense) for arc in found] == [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]
    assert [arc.sides for arc in found] == [[{"A0": 0, "A1": 1}], [{"A0": 1, "A1": 0}]]
    assert sdf_cond(found[0].condition) == "A0 == 1'b0 && A1 == 1'b1"

    # the data pins stay unate and unconditional
    data = [arc for arc in arcs(MUX_INPUTS, {"X": MUX_FUNCTION}) if arc.pin != "S"]
    assert all(arc.condition is None and arc.sense == "positive_unate" for arc in data)


def test_cubes_grow_from_each_state():
    # A1 drops from the first state, and the second state keeps both literals
    members = [{"A0": 1, "A1": 0}, {"A0": 1, "A1": 1}, {"A0": 0, "A1": 1}]
    found = cubes(members, ["A0", "A1"])
    print(f"cubes {[cube for cube, _ in found]}")
    assert [cube for cube, _ in found] == [{"A0": 1}, {"A1": 1}]
    assert found[0][1] == members[:2]

    # a lone state keeps every literal
    assert cubes([{"A0": 0, "A1": 0}], ["A0", "A1"]) == [({"A0": 0, "A1": 0}, [{"A0": 0, "A1": 0}])]


def test_quiet_states():
    mux = passive(MUX_INPUTS, {"X": MUX_FUNCTION})
    print(f"mux: {({pin: [cube for cube, _ in groups] for pin, groups in mux.items()})}")
    assert [cube for cube, _ in mux["A0"]] == [{"S": 1}]
    assert [cube for cube, _ in mux["S"]] == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]

    # a disabled three-state buffer's data pin, and no quiet state for an inverter or the enable
    buffer = passive(["A", "EN"], {"Z": "A"}, {"Z": "!EN"})
    print(f"three-state buffer: {buffer}")
    assert [cube for cube, _ in buffer["A"]] == [{"EN": 0}]
    assert "EN" not in buffer
    assert passive(["A"], {"Y": "!A"}) == {}


def arc_result(condition, delay_rise, delay_fall):
    """A measured arc with one value per table, for picking the default."""
    tables = {}
    for edge, delay in (("rise", delay_rise), ("fall", delay_fall)):
        tables[f"cell_{edge}"] = [[delay]]
        tables[f"{edge}_transition"] = [[delay / 4]]
        tables[f"{edge}_power"] = [[delay / 100]]
    return {"pin": "S", "output": "X", "sense": "positive_unate", "kind": "combinational", "condition": condition, "tables": tables}


def test_default_takes_the_slower_state():
    first, second = arc_result({"A0": 0, "A1": 1}, 1.0e-10, 2.0e-10), arc_result({"A0": 1, "A1": 0}, 1.5e-10, 1.0e-10)
    for order in ([first, second], [second, first]):
        merged = default_arc(order)
        print(f"default rise {merged['tables']['cell_rise']}, fall {merged['tables']['cell_fall']}")
        assert merged["sense"] == "non_unate" and merged["condition"] is None
        assert merged["tables"]["cell_rise"] == [[1.5e-10]]
        assert merged["tables"]["rise_transition"] == [[1.5e-10 / 4]]
        assert merged["tables"]["cell_fall"] == [[2.0e-10]]
        assert merged["tables"]["fall_power"] == [[2.0e-12]]


def test_merged_capacitance():
    results = [{"capacitance": {"rise": 2e-15, "fall": 3e-15}, "capacitance_range": {"rise": (1e-15, 2.5e-15), "fall": (2e-15, 3e-15)}},
               {"capacitance": {"rise": 4e-15, "fall": 3e-15}, "capacitance_range": {"rise": (3e-15, 5e-15), "fall": (2.5e-15, 4e-15)}}]
    for order in (results, results[::-1]):
        merged = merged_capacitance(order)
        assert merged["rise"] == pytest.approx(3e-15, rel=1e-9, abs=0)
        assert merged["rise_range"] == (1e-15, 5e-15)
        assert merged["fall_range"] == (2e-15, 4e-15)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_liberty_select_groups(corner):
    found = [(text(timing["timing_sense"]), text(timing["when"]) if "when" in timing else None,
              text(timing["sdf_cond"]) if "sdf_cond" in timing else None) for timing in select_timings(corner)]
    print(f"{corner}: S to X {found}")
    assert found == [("positive_unate", "!A0&A1", "A0 == 1'b0 && A1 == 1'b1"),
                     ("negative_unate", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
                     ("non_unate", None, None)]

    # each conditional sense follows the function in its state
    for sense, condition, _ in found[:2]:
        state = STATES[condition]
        rises = evaluate(MUX_FUNCTION, {**state, "S": 1}) and not evaluate(MUX_FUNCTION, {**state, "S": 0})
        assert sense == ("positive_unate" if rises else "negative_unate")

    # the default is the slower state at every point
    tables = {name: [timing.get_group(name).get_array("values") for timing in select_timings(corner)] for name in ("cell_rise", "cell_fall")}
    for name, (positive, negative, default) in tables.items():
        assert (default == (positive > negative) * positive + (positive <= negative) * negative).all(), name


def measure_select(state, ramp, folder):
    """X's 50% delays and 20-80% slews after S rises and falls, from ngspice's own measurements."""
    netlist = ROOT / "build" / "extracted" / "gimux_mux2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist (run make extract first)")
    ports = deck.subckt_ports(netlist, "gimux_mux2_1")
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    half = 1.5e-9
    rise_at, fall_at = 0.1e-9, 0.1e-9 + half
    circuit = "\n".join([
        "* gimux_mux2_1 select edges",
        f".lib {models} mos_tt",
        f".include {netlist}",
        ".temp 25",
        f"xdut {' '.join(ports)} gimux_mux2_1",
        f"vvdd VDD 0 {VDD}",
        "vvss VSS 0 0",
        f"va0 A0 0 {VDD * state['A0']}",
        f"va1 A1 0 {VDD * state['A1']}",
        f"vs S 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {VDD} {fall_at} {VDD} {fall_at + ramp} 0)",
        f"cload X 0 {LOAD}",
        ".end", ""])
    low, middle, high = 0.2 * VDD, 0.5 * VDD, 0.8 * VDD
    measures = [f"meas tran s_{edge} when v(s)={middle} {edge}=1" for edge in ("rise", "fall")]
    for edge in ("rise", "fall"):
        measures += [f"meas tran x_{edge} when v(x)={middle} {edge}=1",
                     f"meas tran x_{edge}_low when v(x)={low} {edge}=1",
                     f"meas tran x_{edge}_high when v(x)={high} {edge}=1"]
    script = "\n".join(["*ng_script", ".control", f"tran 1p {2 * half + rise_at} 0 5p", *measures,
                        "echo @@select $&s_rise $&s_fall $&x_rise $&x_fall $&x_rise_low $&x_rise_high $&x_fall_low $&x_fall_high",
                        "destroy all", ".endc", ""])
    with Ngspice(folder) as sim:
        sim.source("circuit.cir", circuit)
        lines = sim.source("select.ngs", script)
    values, = [[float(field) for field in line.split()[1:]] for line in lines if line.startswith("@@select")]
    s_rise, s_fall, x_rise, x_fall, rise_low, rise_high, fall_low, fall_high = values

    # X follows S in one state and opposes it in the other
    output_rise, output_fall = (x_rise - s_rise, x_fall - s_fall) if state["A1"] else (x_rise - s_fall, x_fall - s_rise)
    return {"cell_rise": output_rise, "cell_fall": output_fall, "rise_transition": rise_high - rise_low, "fall_transition": fall_low - fall_high}


def test_select_tables_against_ngspice(tmp_path):
    ramp = SLEW / 0.6
    measured = {}
    for timing in select_timings("tt")[:2]:
        condition = text(timing["when"])
        simulated = measure_select(STATES[condition], ramp, tmp_path / condition.replace("&", "_").replace("!", "n"))
        measured[condition] = simulated
        for name, value in simulated.items():
            table = float(timing.get_group(name).get_array("values")[SLEW_INDEX][LOAD_INDEX]) * 1e-9
            print(f"when {condition}: {name} {table * 1e12:.1f} ps in Liberty, {value * 1e12:.1f} ps in ngspice")
            assert abs(table - value) <= max(0.05 * value, 2e-12), f"{name} when {condition}"

    # S falling with A0 high is the slow way to a rising X
    gap = measured["A0&!A1"]["cell_rise"] - measured["!A0&A1"]["cell_rise"]
    print(f"X rising: the two states differ by {gap * 1e12:.1f} ps")
    assert gap > 20e-12


def test_iverilog_select_unknown(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model test")
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg A0, A1, S;",
        "  wire X;",
        "  gimux_mux2_1 dut (.X(X), .A0(A0), .A1(A1), .S(S));",
        "  initial begin",
        "    A0 = 1; A1 = 1; S = 1'bx; #5 $display(\"@@equal %b\", X);",
        "    A0 = 0; A1 = 1; S = 1'bx; #5 $display(\"@@unequal %b\", X);",
        "    A0 = 0; A1 = 1; S = 1; #5 $display(\"@@selected %b\", X);",
        "    $finish;",
        "  end",
        "endmodule", ""]))
    for flags in ([], ["-gspecify"]):
        binary = tmp_path / "bench.vvp"
        subprocess.run(["iverilog", *flags, "-o", str(binary), str(bench), str(ROOT / "verilog" / "gimux_mux2_1.v")], check=True)
        output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
        found = dict(line.split()[0:2] for line in output.splitlines() if line.startswith("@@"))
        print(f"iverilog {' '.join(flags) or 'without specify'}: {found}")
        assert found == {"@@equal": "1", "@@unequal": "x", "@@selected": "1"}


def test_verilog_conditional_paths():
    model = (ROOT / "verilog" / "gimux_mux2_1.v").read_text()
    paths = [line.strip() for line in model.splitlines() if "S " in line and "=> X" in line]
    print("\n".join(paths))
    assert paths[0].startswith("if (A0 == 1'b0 && A1 == 1'b1) (S +=> X)")
    assert paths[1].startswith("if (A0 == 1'b1 && A1 == 1'b0) (S -=> X)")
    assert paths[2].startswith("ifnone (S => X)")

"""Ring bench: crossings, delays, spreads, routing capacitance and the Liberty sum"""

import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gimux.structures import bench, figures, liberty_sum
from gimux.structures.figures import RingError
from gimux.structures.ring import TIE, Instance, Ring, Stage, ring_mux2_1
from gimux.views.delays import LibertyError, read_liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ring"
LIMITS = ROOT / "signoff" / "structures.limits.toml"
VDD = 1.2
RAMP = 40e-12
STEP = 1e-12


def limit(figure):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"] == figure]
    assert len(rows) == 1, f"{LIMITS}: {len(rows)} rows on {figure}"
    return float(rows[0]["max"])


# Synthetic transients of ring_mux2_1

def ring_edges(rise, fall, cycles, start=100e-12):
    """Crossing times of every stage net of a ring whose stage delays are given, with n7 rising first."""
    count = len(rise)
    times = {index: [] for index in range(count)}
    time, edge = start, "rise"
    times[count - 1].append((time, edge))
    for _ in range(2 * cycles):
        for index in range(count):
            # the last stage inverts, so it turns the edge round
            if index == count - 1:
                edge = "fall" if edge == "rise" else "rise"
            time += rise[index] if edge == "rise" else fall[index]
            times[index].append((time, edge))
    return times, time


def waveform(grid, crossings):
    """A net that ramps through mid-supply at each crossing time, low before its first rise."""
    first = crossings[0][1] if crossings else "rise"
    points = [(grid[0], 0.0 if first == "rise" else VDD)]
    for time, edge in crossings:
        low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        points += [(time - RAMP / 2, low), (time + RAMP / 2, high)]
    points.append((grid[-1], points[-1][1]))
    times, values = zip(*points)
    return np.interp(grid, times, values)


def synthetic(folder, rise, fall, cycles=12, drop=None, flat=False, name="ring.txt"):
    """A wrdata file of the eight stage nets, and the columns and stop time that the bench would use."""
    ring = ring_mux2_1()
    times, stop = ring_edges(rise, fall, cycles)
    grid = np.arange(round((stop + 200e-12) / STEP) + 1) * STEP
    stop = grid[-1]
    columns = {net: f"v(xring.{net})" for net in ring.nets}
    waves = {}
    for index, net in enumerate(ring.nets):
        crossings = times[index]
        if drop is not None and drop[0] == net:
            crossings = [crossing for number, crossing in enumerate(crossings) if number not in drop[1]]
        waves[net] = np.zeros_like(grid) if flat else waveform(grid, crossings)
    lines = ["time " + " ".join(columns.values())]
    for row in range(len(grid)):
        lines.append(" ".join(f"{value:.9e}" for value in [grid[row]] + [waves[net][row] for net in ring.nets]))
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return ring, path, columns, stop


INVERTING = {index: index == 7 for index in range(8)}
RISE = [100e-12, 120e-12, 121e-12, 120.5e-12, 120e-12, 122e-12, 125e-12, 45e-12]
FALL = [110e-12, 130e-12, 130e-12, 131e-12, 129e-12, 130e-12, 135e-12, 40e-12]


def measure(ring, path, columns, stop):
    print(f"reading {path.name}")
    wave = figures.read_transient(path, list(columns.values()), stop)
    return bench.transient_figures(ring, wave, columns, VDD, INVERTING)


def test_synthetic_ring_gives_its_period_and_delays(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL)
    period, delays = measure(ring, path, columns, stop)
    assert period == pytest.approx(sum(RISE) + sum(FALL), rel=1e-6)
    for index in range(8):
        assert delays[index]["rise"] == pytest.approx(RISE[index], rel=1e-6), f"stage {index} rise"
        assert delays[index]["fall"] == pytest.approx(FALL[index], rel=1e-6), f"stage {index} fall"


def test_synthetic_spread_over_the_interior_stages_only(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL)
    _, delays = measure(ring, path, columns, stop)
    spreads = figures.delay_spread(delays, [stage.index for stage in ring.interior])
    interior_fall = FALL[1:6]
    expected = (max(interior_fall) - min(interior_fall)) / np.mean(interior_fall) * 100
    assert spreads["fall"] == pytest.approx(expected, rel=1e-6)
    assert spreads["worst"] == max(spreads["rise"], spreads["fall"])


def test_garbled_transient_fails(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RingError, match="not a number"):
        measure(ring, path, columns, stop)


def test_cut_transient_fails(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(RingError, match="fields|short of"):
        measure(ring, path, columns, stop)

    # cut on a line boundary, so only the stop time tells
    lines = text.splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RingError, match="short of"):
        measure(ring, path, columns, stop)


def test_missing_transient_fails(tmp_path):
    ring = ring_mux2_1()
    columns = {net: f"v(xring.{net})" for net in ring.nets}
    with pytest.raises(RingError, match="no waveform file"):
        measure(ring, tmp_path / "ring.txt", columns, 1e-9)


def test_ring_that_does_not_oscillate_fails(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL, flat=True)
    with pytest.raises(RingError, match="does not oscillate"):
        measure(ring, path, columns, stop)


def test_ring_with_too_few_cycles_fails(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL, cycles=bench.SETTLE + bench.MEASURE - 1)
    with pytest.raises(RingError, match="too few"):
        measure(ring, path, columns, stop)


@pytest.mark.parametrize("net", ["n3", "n7"])
def test_stage_with_a_missing_crossing_fails(tmp_path, net):
    # Drop one rise and the fall after it from a net in the measured cycles
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL, drop=(net, (8, 9)))
    with pytest.raises(RingError, match=rf"{net} crosses 0 times"):
        measure(ring, path, columns, stop)


def test_stage_that_never_crosses_fails(tmp_path):
    ring, path, columns, stop = synthetic(tmp_path, RISE, FALL, drop=("n4", range(100)))
    with pytest.raises(RingError, match="n4 never cross"):
        measure(ring, path, columns, stop)


def test_crossings_by_linear_interpolation():
    found = figures.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.9, 0.3, 0.0], 0.6)
    assert found.rise == pytest.approx([2 / 3])
    assert found.fall == pytest.approx([1.5])


# Spreads against the locked rows

@pytest.mark.parametrize("order", [1, -1])
def test_delay_spread_is_the_same_in_both_orders(order):
    rise = [120e-12, 121e-12, 122e-12, 119e-12, 120e-12][::order]
    fall = [130e-12, 128e-12, 131e-12, 130e-12, 130e-12][::order]
    delays = {index: {"rise": rise[index], "fall": fall[index]} for index in range(5)}
    spreads = figures.delay_spread(delays, range(5))
    assert spreads["rise"] == pytest.approx(3 / np.mean(rise) * 1e-12 * 100)
    assert spreads["fall"] == pytest.approx(3 / np.mean(fall) * 1e-12 * 100)
    assert spreads["worst"] == spreads["rise"]


def spread_at(target, count=5, base=120e-12):
    """Values whose spread is the target percentage, the high one first."""
    values = [base] * count
    share = target / 100
    high = base * (1 + share * (count - 1) / count) / (1 - share / count)
    values[0] = high
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_delay_spread_just_past_the_limit_fails_it(order):
    ceiling = limit("ring_mux2_1.stage_delay_spread_pct")
    for target, passes in ((ceiling * 1.01, False), (ceiling * 0.99, True)):
        values = spread_at(target)[::order]
        delays = {index: {"rise": 120e-12, "fall": value} for index, value in enumerate(values)}
        worst = figures.delay_spread(delays, range(5))["worst"]
        print(f"delay spread {worst:.4f}% against {ceiling}%")
        assert worst == pytest.approx(target, rel=1e-9)
        assert (worst <= ceiling) == passes


def flat_netlist(folder, capacitances):
    lines = ["* interior nets", ".subckt ring_mux2_1 EN OUT VDD VSS"]
    for number, (net, value) in enumerate(capacitances.items()):
        lines += [f"Cw{2 * number} {net} VSS {value * 0.7:.9e}", f"Cw{2 * number + 1} VDD {net} {value * 0.3:.9e}"]
    path = Path(folder) / "flat.spice"
    path.write_text("\n".join(lines + [".ends ring_mux2_1", ""]))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_wire_spread_just_past_the_limit_fails_it(tmp_path, order):
    ceiling = limit("ring_mux2_1.wire_cap_spread_pct")
    nets = [f"n{index}" for index in range(1, 6)][::order]
    for target, passes in ((ceiling * 1.01, False), (ceiling * 0.99, True)):
        path = flat_netlist(tmp_path, dict(zip(nets, spread_at(target, base=12e-15))))
        found = figures.capacitors(path, "ring_mux2_1")
        totals = [figures.net_capacitance(found, f"n{index}", path) for index in range(1, 6)]
        spread = figures.spread(totals, "wire capacitance spread")
        print(f"wire spread {spread:.4f}% against {ceiling}%")
        assert spread == pytest.approx(target, rel=1e-6)
        assert (spread <= ceiling) == passes


def test_spread_of_one_value_fails():
    with pytest.raises(RingError, match="too few"):
        figures.spread([1.0], "one stage")


# Capacitance

def case_ring():
    buffer = Instance("u0", "case_buf", {"A": "n1", "Y": "n0", "VDD": "VDD", "VSS": "VSS"})
    inverter = Instance("u1", "case_inv", {"A": "n0", "Y": "n1", "VDD": "VDD", "VSS": "VSS"})
    stages = [Stage(0, buffer, "A", "Y", "closing"), Stage(1, inverter, "A", "Y", "closing")]
    return Ring("ring_case", ["VDD", "VSS"], stages, [], [])


def test_routing_capacitance_by_hand():
    # n0: 3.1 fF flat, less case_buf Y (0.4 + 0.2 + 0.1 = 0.7 fF) and case_inv A (0.5 + 0.25 + 0.15 = 0.9 fF)
    # n1: 2.5 fF flat, less case_inv Y (0.15 + 0.3 + 0.35 = 0.8 fF) and case_buf A (0.3 + 0.1 + 0.2 = 0.6 fF)
    wires = bench.wiring(case_ring(), CASES / "flat.spice", CASES / "cells")
    for net, (flat, routing) in wires.items():
        print(f"{net}: flat {flat * 1e15:.3f} fF, routing {routing * 1e15:.3f} fF")
    assert wires["n0"][0] == pytest.approx(3.1e-15, rel=1e-9)
    assert wires["n0"][1] == pytest.approx(1.5e-15, rel=1e-9)
    assert wires["n1"][0] == pytest.approx(2.5e-15, rel=1e-9)
    assert wires["n1"][1] == pytest.approx(1.1e-15, rel=1e-9)


def test_cell_pin_capacitance_of_the_mux():
    path = ROOT / "build" / "extracted" / "gimux_mux2_1.spice"
    if not path.is_file():
        pytest.fail(f"{path}: not written (run make extract)")
    own = figures.CellCapacitance(path.parent)
    pins = {pin: own.pin("gimux_mux2_1", pin) * 1e15 for pin in ("X", "A0", "S")}
    print(", ".join(f"{pin} {value:.3f} fF" for pin, value in pins.items()))
    assert pins["X"] == pytest.approx(0.75, abs=0.1)
    assert pins["A0"] == pytest.approx(0.98, abs=0.1)
    assert pins["S"] == pytest.approx(1.56, abs=0.1)


def test_routing_capacitance_below_the_cells_fails():
    with pytest.raises(RingError, match="exceeds"):
        figures.routing_capacitance(1.0e-15, "n1", [0.75e-15, 0.98e-15])


def test_garbled_capacitor_line_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt ring_mux2_1 EN OUT VDD VSS\nCw0 n1 VSS 1.2e-16\nCw1 n2 VSS\n.ends\n")
    with pytest.raises(RingError, match="not 'Cname net net value'"):
        figures.capacitors(path, "ring_mux2_1")
    path.write_text(".subckt ring_mux2_1 EN OUT VDD VSS\nCw0 n1 VSS 1.2x-16\n.ends\n")
    with pytest.raises(RingError, match="not a value"):
        figures.capacitors(path, "ring_mux2_1")


def test_net_without_capacitor_fails(tmp_path):
    path = flat_netlist(tmp_path, {"n1": 12e-15, "n2": 12e-15})
    found = figures.capacitors(path, "ring_mux2_1")
    with pytest.raises(RingError, match="no capacitor on net n3"):
        figures.net_capacitance(found, "n3", path)


def test_netlist_without_the_ring_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt other A\nCw0 A 0 1e-16\n.ends\n")
    with pytest.raises(RingError, match="no .subckt ring_mux2_1"):
        figures.capacitors(path, "ring_mux2_1")
    with pytest.raises(RingError, match="no netlist"):
        figures.capacitors(tmp_path / "none.spice", "ring_mux2_1")


# Liberty sum

def case_stages():
    case = read_liberty(CASES / "two_stage.lib", "tt")
    ring = case_ring()
    stages = liberty_sum.ring_stages(ring, case, {"n0": 3e-15, "n1": 2e-15}, {})
    return case, stages


def test_two_stage_sum_by_hand():
    # Loads: n0 = case_inv A 3 fF + 3 fF routing = 6 fF; n1 = case_buf A 1.5 fF + 2 fF = 3.5 fF.
    # Loads 0.001, 0.011, 0.021 pF put 6 fF half way (v = 0.5) and 3.5 fF a quarter way (v = 0.25).
    # Slews vary with the load alone: case_buf at 6 fF rises in 30 ps and falls in 20 ps,
    # case_inv at 3.5 fF rises in 35 ps and falls in 30 ps. Slews 0.01, 0.05, 0.09 ns.
    # case_buf rise at 35 ps (u = 0.625), 6 fF:
    #   0.375*0.5*0.010 + 0.375*0.5*0.020 + 0.625*0.5*0.014 + 0.625*0.5*0.026 = 18.125 ps
    # case_buf fall at 30 ps (u = 0.5), 6 fF: 0.25 * (0.008 + 0.016 + 0.012 + 0.022) = 14.5 ps
    # case_inv rise at 20 ps from the buffer's fall (u = 0.25), 3.5 fF:
    #   0.5625*0.012 + 0.1875*0.024 + 0.1875*0.018 + 0.0625*0.032 = 16.625 ps
    # case_inv fall at 30 ps from the buffer's rise (u = 0.5), 3.5 fF:
    #   0.375*0.010 + 0.125*0.020 + 0.375*0.016 + 0.125*0.028 = 15.75 ps
    case, stages = case_stages()
    timings, period = liberty_sum.ring_sum(case, stages)
    buffer, inverter = timings
    assert [buffer.inverting, inverter.inverting] == [False, True]
    assert buffer.load["rise"] == pytest.approx(6e-15) and inverter.load["fall"] == pytest.approx(3.5e-15)
    assert buffer.slew_in == pytest.approx({"rise": 35e-12, "fall": 30e-12})
    assert inverter.slew_in == pytest.approx({"rise": 20e-12, "fall": 30e-12})
    assert buffer.delay == pytest.approx({"rise": 18.125e-12, "fall": 14.5e-12})
    assert inverter.delay == pytest.approx({"rise": 16.625e-12, "fall": 15.75e-12})
    assert period == pytest.approx(65e-12)


def test_load_off_the_grid_fails():
    case, stages = case_stages()
    stages[0].routing = 30e-15
    with pytest.raises(LibertyError, match="outside the table"):
        liberty_sum.ring_sum(case, stages)


def test_slews_that_do_not_settle_fail():
    liberty = read_liberty(ROOT / "lib" / "gimux_tt.lib", "tt")
    ring = ring_mux2_1()
    stages = liberty_sum.ring_stages(ring, liberty, {net: 2e-15 for net in ring.nets}, {"EN": True})
    with pytest.raises(LibertyError, match="not settled after 1 passes"):
        liberty_sum.ring_sum(liberty, stages, passes=1)


def test_ring_stages_take_their_arcs_and_side_levels():
    liberty = read_liberty(ROOT / "lib" / "gimux_tt.lib", "tt")
    ring = ring_mux2_1()
    stages = liberty_sum.ring_stages(ring, liberty, {net: 0.0 for net in ring.nets}, {"EN": True})
    assert (stages[0].source, stages[0].side) == ("A1", {"A0": False, "S": True})
    assert all((stage.source, stage.side) == ("A0", {"A1": False, "S": False}) for stage in stages[1:7])
    assert (stages[7].cell, stages[7].source, stages[7].side) == ("gimux_inv_2", "A", {})
    assert sorted(stages[6].loads) == [("gimux_inv_2", "A"), ("gimux_inv_2", "A")]
    assert sorted(stages[7].loads) == [("gimux_inv_2", "A"), ("gimux_mux2_1", "A1")]


def test_select_arc_by_its_condition():
    # S to X with A0 high and A1 low holds only the A0&!A1 arc, which falls as S rises
    liberty = read_liberty(ROOT / "lib" / "gimux_tt.lib", "tt")
    cell = liberty.cell("gimux_mux2_1")
    stage = liberty_sum.StageArc(0, "u", "gimux_mux2_1", "S", "X", {"A0": True, "A1": False}, [])
    arc = liberty_sum.select_arc(liberty, cell, stage, "S case")
    assert str(arc.get("when")).strip('"') == "A0&!A1"
    assert liberty_sum.inverting(liberty, cell, arc, stage, "S case")

    # with the side inputs equal, S moves nothing, and the default non-unate arc says so
    stage.side = {"A0": True, "A1": True}
    arc = liberty_sum.select_arc(liberty, cell, stage, "S case")
    with pytest.raises(LibertyError, match="does not follow"):
        liberty_sum.inverting(liberty, cell, arc, stage, "S case")


def test_side_input_without_a_level_fails():
    liberty = read_liberty(ROOT / "lib" / "gimux_tt.lib", "tt")
    ring = ring_mux2_1()
    with pytest.raises(LibertyError, match="S on net EN has no fixed level"):
        liberty_sum.ring_stages(ring, liberty, {net: 0.0 for net in ring.nets}, {})


# OpenSTA's delay calculation of the same arcs

DCALC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")


def chain_verilog(ring, stages):
    """The ring opened at stage 0's input, which a port drives; the closing net leaves on a port.

    Side inputs are Verilog constants, because OpenSTA merges the slew of an arc from a tie cell's
    output into the stage output's slew as if the tie could switch.
    """
    first = ring.stages[0]
    closing = ring.stages[-1].output_net
    sides = {stage.instance: stage.side for stage in stages}
    ports = {"start": "input", closing: "output"}
    nets, body = set(), []
    for instance in ring.instances():
        pins = {pin: net for pin, net in instance.pins.items() if pin not in ("VDD", "VSS")}
        if not pins or instance.cell == TIE:
            continue
        if instance.name == first.gate.name:
            pins[first.input] = "start"
        for pin, level in sides.get(instance.name, {}).items():
            pins[pin] = f"1'b{int(level)}"
        for net in pins.values():
            if net not in ports and not net.startswith("1'b"):
                nets.add(net)
        body.append(f"  {instance.cell} {instance.name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    lines = [f"module chain ({', '.join(ports)});"]
    lines += [f"  {direction} {port};" for port, direction in ports.items()]
    lines += [f"  wire {net};" for net in sorted(nets)]
    return "\n".join(lines + body + ["endmodule", ""])


def opensta(liberty_path, liberty, ring, stages, timings, folder):
    """Delay of every stage edge from report_dcalc along the opened ring, with OpenSTA's own slews."""
    (folder / "chain.v").write_text(chain_verilog(ring, stages))
    first, closing = ring.stages[0], ring.stages[-1].output_net
    script = [f"read_liberty {liberty_path}", f"read_verilog {folder / 'chain.v'}", "link_design chain"]

    # Drive the opened input with the settled slews of the closing stage, and load the closing net
    # with the pin that it drives in the ring.
    for edge in ("rise", "fall"):
        input_edge = liberty_sum.OPPOSITE[edge] if timings[0].inverting else edge
        script.append(f"set_input_transition -{input_edge} {timings[0].slew_in[edge] * 1e9:.9f} [get_ports start]")
    pin = liberty.pin_capacitance(liberty.cell(first.gate.cell), first.input)
    script.append(f"set_load -pin_load {pin:.9f} [get_ports {closing}]")
    for stage in stages:
        script.append(f"set_load {stage.routing * 1e12:.9f} [get_nets {ring.stages[stage.index].output_net}]")

    for stage in stages:
        script.append(f"puts \"-- {stage.instance}\"")
        script.append(f"report_dcalc -from {stage.instance}/{stage.source} -to {stage.instance}/{stage.output} -digits 6")
    (folder / "dcalc.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "dcalc.tcl")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "Error" not in result.stdout and "Warning" not in result.stdout, \
        result.stdout + result.stderr

    found, instance, edge = {}, None, None
    for line in result.stdout.splitlines():
        line = line.strip()
        if line.startswith("-- "):
            instance = line[3:]
        elif DCALC.match(line):
            edge = "rise" if DCALC.match(line).group(4) == "^" else "fall"
        elif line.startswith("Delay = "):
            found[(instance, edge)] = float(line.split("=")[1]) * 1e-9
    return found


def compare(stages, timings, found):
    # OpenSTA loads a net with the top of each pin's capacitance range where the sum takes the edge's
    # nominal capacitance, which moves a mux delay by up to 0.015%; swapped edges differ by 1.5% or more.
    for stage, timing in zip(stages, timings):
        for edge in ("rise", "fall"):
            key = (stage.instance, edge)
            assert key in found, f"OpenSTA gave no {edge} of {stage.instance}"
            print(f"{stage.instance} {edge}: sum {timing.delay[edge] * 1e12:.3f} ps, OpenSTA {found[key] * 1e12:.3f} ps")
            assert timing.delay[edge] == pytest.approx(found[key], rel=5e-4), key


def test_two_stage_sum_against_opensta(tmp_path):
    case, stages = case_stages()
    timings, _ = liberty_sum.ring_sum(case, stages)
    compare(stages, timings, opensta(CASES / "two_stage.lib", case, case_ring(), stages, timings, tmp_path))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ring_sum_against_opensta(tmp_path, corner):
    path = ROOT / "lib" / f"gimux_{corner}.lib"
    liberty = read_liberty(path, corner)
    ring = ring_mux2_1()
    routing = {net: (1.5 + 0.1 * index) * 1e-15 for index, net in enumerate(ring.nets)}
    stages = liberty_sum.ring_stages(ring, liberty, routing, {"EN": True})
    timings, period = liberty_sum.ring_sum(liberty, stages)
    print(f"Liberty period at {corner}: {period * 1e12:.1f} ps")
    compare(stages, timings, opensta(path, liberty, ring, stages, timings, tmp_path))


# Bench parts

def test_high_resistance_corner_takes_the_ss_liberty():
    library = bench.liberty("ss_highres", 1.08, 125)
    assert library.path.name == "gimux_ss.lib"


def test_liberty_at_another_temperature_fails():
    with pytest.raises(bench.BenchError, match="is at 1.08 V and 125 C"):
        bench.liberty("ss", 1.08, 25)


def test_missing_liberty_fails():
    with pytest.raises(bench.BenchError, match="no such Liberty"):
        bench.liberty("nocorner", 1.2, 25)


def test_period_limit_is_the_locked_row():
    assert bench.period_limit("ring_mux2_1") == limit("ring_mux2_1.period_error_pct")
    with pytest.raises(bench.BenchError, match="0 rows"):
        bench.period_limit("ring_none")


def test_misses_name_the_stages_that_differ_most():
    case, stages = case_stages()
    timings, _ = liberty_sum.ring_sum(case, stages)
    delays = {0: {"rise": 18.125e-12, "fall": 20e-12}, 1: {"rise": 16.625e-12 - 3e-12, "fall": 15.75e-12}}
    lines = bench.misses(timings, delays, count=2)
    print("\n".join(lines))
    assert lines[0].startswith("miss: stage 0 (u0) fall") and "+5.5 ps" in lines[0]
    assert lines[1].startswith("miss: stage 1 (u1) rise") and "-3.0 ps" in lines[1]


def test_deck_starts_the_closing_group(tmp_path):
    text = bench.deck(ring_mux2_1(), {"corner": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.2})
    assert ".ic v(xring.n6)=0 v(xring.n7)=1.2 v(xring.n0)=0" in text
    assert "xring EN OUT VDD VSS ring_mux2_1" in text and "ven EN 0 1.2" in text

"""Routed block: the routing gate, the GDS streaming, the block summary and its timing"""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gimux.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "block"
BLOCK = ROOT / "build" / "block"
CASES = ROOT / "tests" / "cases" / "block"
FIXTURES = ROOT / "tests" / "fixtures" / "block"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path}: not written (run make block)")
    return path


def route_gate(violations, folder):
    # Stand in for the routers so that only the gate of route.tcl runs
    script = folder / "gate.tcl"
    script.write_text(
        "proc set_routing_layers args {}\n"
        "proc global_route args {}\n"
        "proc detailed_route args {}\n"
        f"proc detailed_route_num_drvs {{}} {{ return {violations} }}\n"
        f"set out {folder}\n"
        f"source {FLOW / 'route.tcl'}\n"
        "puts routed\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def stream(root):
    return subprocess.run(["klayout", "-zz", "-r", str(FLOW / "stream.py"), "-rd", f"root={root}"],
                          capture_output=True, text=True, timeout=300)


def project(folder):
    # A copy of the committed LEF and a link to the sources, which the stream script reads its layer table from
    shutil.copytree(ROOT / "lef", folder / "lef")
    (folder / "src").symlink_to(ROOT / "src")


def gds_shapes(path, cell, folder):
    # Read the GDS back with KLayout's Python and list the boxes of each layer of one cell, in um
    script = folder / "shapes.py"
    listing = folder / "shapes.json"
    script.write_text(
        "import json\n"
        "import pya\n"
        "layout = pya.Layout()\n"
        "layout.read(gds)\n"
        "top = layout.cell(cell)\n"
        "shapes = {}\n"
        "for index in layout.layer_indexes():\n"
        "    info = layout.get_info(index)\n"
        "    boxes = [shape.bbox().to_dtype(layout.dbu) for shape in top.shapes(index).each() if not shape.is_text()]\n"
        "    shapes[f'{info.layer}/{info.datatype}'] = [[round(value, 4) for value in (box.left, box.bottom, box.right, box.top)] for box in boxes]\n"
        "open(out, 'w').write(json.dumps(shapes))\n")
    result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={path}", "-rd", f"cell={cell}",
                             "-rd", f"out={listing}"], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    if result.returncode != 0 or not listing.is_file():
        pytest.fail(f"{path}: KLayout could not list the shapes of {cell}")
    return json.loads(listing.read_text())


def summary():
    text = built(BLOCK / "summary.txt").read_text()
    core = re.search(r"^core area: ([\d.]+) um2", text, re.M)
    utilisation = re.search(r"^utilisation: ([\d.]+)%", text, re.M)
    counts = {name: int(count) for name, count in re.findall(r"^cells (\S+): (\d+)$", text, re.M)}
    assert core and utilisation and counts, f"summary.txt is not in its format:\n{text}"
    return float(core.group(1)), float(utilisation.group(1)), counts


def test_route_gate_passes_a_clean_route(tmp_path):
    result = route_gate(0, tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "routed" in result.stdout


def test_route_gate_refuses_one_violation(tmp_path):
    result = route_gate(1, tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "left 1 violations" in result.stderr


def test_stream_refuses_a_missing_def(tmp_path):
    project(tmp_path)
    result = stream(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "missing" in result.stdout + result.stderr


def test_stream_refuses_a_layer_without_gds_number(tmp_path):
    # Move one Metal2 wire of the routed DEF onto TopMetal1, which the map leaves out
    definition = built(BLOCK / "gimux_block.def").read_text()
    wire = re.search(r"NEW Metal2 \( \d+ \d+ \) \( \S+ \S+ \)\n", definition)
    assert wire, "no Metal2 wire in the routed DEF"
    (tmp_path / "build" / "block").mkdir(parents=True)
    (tmp_path / "build" / "block" / "gimux_block.def").write_text(
        definition.replace(wire.group(0), wire.group(0).replace("Metal2", "TopMetal1"), 1))
    project(tmp_path)
    shutil.copytree(ROOT / "build" / "gds", tmp_path / "build" / "gds")
    result = stream(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "layer TopMetal1 of the DEF has no GDS layer" in result.stdout + result.stderr


def test_stream_puts_an_uncovered_pin_on_drawn_metal(tmp_path):
    # Stream a DEF whose two block pins no wire covers
    definition = (CASES / "uncovered_pin.def").read_text()
    assert "ROUTED" not in definition and "SPECIALNETS" not in definition
    (tmp_path / "build" / "block").mkdir(parents=True)
    (tmp_path / "build" / "block" / "gimux_block.def").write_text(definition)
    project(tmp_path)
    shutil.copytree(built(ROOT / "build" / "gds" / "gimux_tie.gds").parent, tmp_path / "build" / "gds")
    result = stream(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Find each pin on its drawn metal and on its pin layer
    shapes = gds_shapes(tmp_path / "build" / "block" / "gimux_block.gds", "uncovered_pin", tmp_path)
    pins = {"Metal3": [0.0, 5.15, 0.72, 5.35], "Metal2": [4.46, 9.36, 4.66, 10.08]}
    for name, box in pins.items():
        layer, datatype = LAYERS[name]
        for purpose in (f"{layer}/{datatype}", f"{layer}/{LAYERS[name + '.pin'][1]}"):
            print(f"{name} pin on {purpose}: {shapes.get(purpose, [])}")
            assert box in shapes.get(purpose, []), f"{name} pin {box} is not on {purpose}"


def test_stream_refuses_a_cell_without_layout(tmp_path):
    (tmp_path / "build" / "block").mkdir(parents=True)
    shutil.copy(built(BLOCK / "gimux_block.def"), tmp_path / "build" / "block")
    project(tmp_path)
    shutil.copytree(ROOT / "build" / "gds", tmp_path / "build" / "gds")
    (tmp_path / "build" / "gds" / "gimux_tie.gds").unlink()
    result = stream(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "cell gimux_tie has no geometry" in result.stdout + result.stderr


def test_summary_against_lef_sizes():
    core, utilisation, counts = summary()
    area = 0.0
    for name, count in counts.items():
        lef = (ROOT / "lef" / f"{name}.lef").read_text()
        width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef).groups())
        if "CORE SPACER" not in lef:
            area += count * width * height
    print(f"cells and taps {area:.3f} um2 over {core:.2f} um2")
    assert 100 * area / core == pytest.approx(utilisation, abs=0.05)


def test_summary_by_hand():
    # 8 mux2_1 x 24.192 + 2 tbuf_8 x 43.546 + 3 inv_2 x 12.096 + 1 tie x 12.096
    # + 10 taps x 4.838 = 377.395 um2, over 19.20 x 25.20 = 483.84 um2, is 78.0%
    core, utilisation, counts = summary()
    assert core == pytest.approx(483.84)
    assert utilisation == pytest.approx(78.0, abs=0.05)
    assert counts["gimux_mux2_1"] == 8 and counts["gimux_tap"] == 10


# Timing: the path once round a ring from OpenSTA against the Liberty worked by hand

CORNERS = ("tt", "ss")
TOLERANCE = 0.10
EDGES = {"^": "rise", "v": "fall"}
OPPOSITE = {"rise": "fall", "fall": "rise"}
AXES = ("input_net_transition", "total_output_net_capacitance")
ROW = re.compile(r"\s*(?:(?P<cap>\d+\.\d+)\s+)?(?P<slew>\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+(?P<time>-?\d+\.\d+)"
                 r"\s+(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>\w+)\)")
TOKEN = re.compile(r"\s*(?:(\w+)|([!&|()]))")


@dataclass
class Point:
    pin: str
    edge: str
    slew: float


@dataclass
class Stage:
    instance: str
    arc: str
    edge: str
    slew: float
    load: float
    delay: float


def text(value):
    return str(value).strip().strip('"')


def read_path(report, name):
    """Points of one path section of a timing report, and its data arrival time in ns"""
    if not report.is_file():
        pytest.fail(f"{report}: not written (run make block)")
    parts = re.split(r"^== (\S+)$", report.read_text(), flags=re.M)
    sections = [body for title, body in zip(parts[1::2], parts[2::2]) if title == name]
    if len(sections) != 1:
        pytest.fail(f"{report}: {len(sections)} sections named {name}, expected one")
    lines = sections[0].splitlines()
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"-{20,}", line)]
    if not rules:
        pytest.fail(f"{report}: {name} has no table of points")
    points = []
    for line in lines[rules[0] + 1:]:
        arrival = re.fullmatch(r"\s*(\d+\.\d+)\s+data arrival time", line)
        if arrival and points:
            return points, float(arrival.group(1))
        row = ROW.fullmatch(line)
        if not row:
            pytest.fail(f"{report}: unparsed line in {name}: {line!r}")
        points.append(Point(row["pin"], EDGES[row["edge"]], float(row["slew"])))
    pytest.fail(f"{report}: {name} has no data arrival time")


def read_spef(path):
    """Total capacitance of every net in pF"""
    if not path.is_file():
        pytest.fail(f"{path}: no SPEF (run make block)")
    spef = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)$", spef, re.M)
    if not unit or float(unit.group(1)) != 1.0 or unit.group(2).upper() != "PF":
        pytest.fail(f"{path}: capacitance unit is not 1 PF")
    mapping = re.search(r"^\*NAME_MAP\n(.*?)\n\n", spef, re.M | re.S)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", mapping.group(1), re.M)) if mapping else {}
    totals = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)$", spef, re.M):
        try:
            totals[names.get(key, key)] = float(value)
        except ValueError:
            pytest.fail(f"{path}: net {key} has total capacitance {value!r}")
    if not totals:
        pytest.fail(f"{path}: no net")
    return totals


def read_netlist(path):
    """Cell and connections of every instance"""
    instances = {}
    for cell, name, body in re.findall(r"^\s*(gimux_\w+)\s+(\w+)\s*\((.*?)\);", path.read_text(), re.M | re.S):
        instances[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    if not instances:
        pytest.fail(f"{path}: no instance")
    return instances


class Library:
    def __init__(self, path):
        if not path.is_file():
            pytest.fail(f"{path}: no Liberty file")
        try:
            self.library = parse_liberty(path.read_text())
        except Exception as error:
            pytest.fail(f"{path}: not readable as Liberty ({error})")
        self.path = path
        load_unit = self.library.get("capacitive_load_unit")
        if text(self.library.get("time_unit")) != "1ns" or [text(part).lower() for part in load_unit or []] != ["1", "pf"]:
            pytest.fail(f"{path}: units are not 1ns and (1,pf)")

    def fail(self, message):
        pytest.fail(f"{self.path}: {message}")

    def cell(self, name):
        found = self.library.get_groups("cell", name)
        if len(found) != 1:
            self.fail(f"{len(found)} cells named {name}, expected one")
        return found[0]

    def pin(self, cell, name):
        found = [pin for pin in cell.get_groups("pin") if name in (text(arg) for arg in pin.args)]
        if len(found) != 1:
            self.fail(f"cell {text(cell.args[0])} has {len(found)} pins named {name}, expected one")
        return found[0]

    def load(self, cell, name, edge):
        # Take the top of the edge's range for the latest arrival, as OpenSTA does
        pin = self.pin(cell, name)
        span = pin.get(f"{edge}_capacitance_range")
        if span is not None:
            return max(float(value) for value in span)
        for attribute in (f"{edge}_capacitance", "capacitance"):
            if pin.get(attribute) is not None:
                return float(pin.get(attribute))
        self.fail(f"cell {text(cell.args[0])} pin {name} has no capacitance")

    def look_up(self, arc, name, slew, load, where):
        tables = arc.get_groups(name)
        if len(tables) != 1:
            self.fail(f"{where} has {len(tables)} {name} tables, expected one")
        table = tables[0]
        templates = self.library.get_groups("lu_table_template", text(table.args[0]) if table.args else "")
        if len(templates) != 1:
            self.fail(f"{where} {name} has no template")
        template = templates[0]
        variables = tuple(text(template.get(variable, "")) for variable in ("variable_1", "variable_2"))
        if variables not in (AXES, AXES[::-1]):
            self.fail(f"{where} {name}: axes {variables}")
        first, second = (np.asarray((table if index in table else template).get_array(index)[0], dtype=float)
                         for index in ("index_1", "index_2"))
        values = np.asarray(table.get_array("values"), dtype=float)
        if values.shape != (len(first), len(second)):
            self.fail(f"{where} {name}: {values.shape} values for {len(first)} by {len(second)} indices")
        point = (slew, load) if variables == AXES else (load, slew)
        return bilinear(first, second, values, *point)


def bilinear(first, second, values, x, y):
    # Interpolate in the grid cell round the point, or extrapolate from the edge cell as OpenSTA does
    i = min(max(int(np.searchsorted(first, x, side="right")) - 1, 0), len(first) - 2)
    j = min(max(int(np.searchsorted(second, y, side="right")) - 1, 0), len(second) - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def evaluate(expression, levels, where):
    """Value of a Liberty expression of !, &, | and brackets, with every pin at a known level"""
    python = []
    position = 0
    expression = expression.strip()
    while position < len(expression):
        token = TOKEN.match(expression, position)
        if not token:
            pytest.fail(f"{where}: cannot read {expression!r}")
        name, operator = token.groups()
        if name in ("0", "1"):
            python.append(str(name == "1"))
        elif name:
            if name not in levels:
                pytest.fail(f"{where}: {name} in {expression!r} is at no known level")
            python.append(str(levels[name]))
        else:
            python.append({"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}[operator])
        position = token.end()
    try:
        return bool(eval(" ".join(python), {"__builtins__": {}}))
    except (SyntaxError, NameError, TypeError):
        pytest.fail(f"{where}: cannot read {expression!r}")


def select_arc(library, cell, source, output, levels, where):
    """The one arc that OpenSTA keeps with the side inputs at their levels"""
    # Drop a conditional arc whose condition is false, and the default arc where a condition is true
    arcs = [timing for timing in library.pin(cell, output).get_groups("timing")
            if source in text(timing.get("related_pin", "")).split()
            and text(timing.get("timing_type", "combinational")) == "combinational"]
    held = [timing for timing in arcs if timing.get("when") is not None
            and evaluate(text(timing.get("when")), levels, f"{where} when")]
    kept = held or [timing for timing in arcs if timing.get("when") is None]
    if len(kept) != 1:
        library.fail(f"{where}: {len(kept)} arcs from {source} to {output} hold, expected one")
    return kept[0]


def output_edge(library, cell, arc, source, output, levels, edge, where):
    sense = text(arc.get("timing_sense", ""))
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return OPPOSITE[edge]
    if sense != "non_unate":
        library.fail(f"{where}: timing_sense {sense!r}")

    # Find the sense of a non-unate arc from the function with the side inputs at their levels
    function = text(library.pin(cell, output).get("function", ""))
    low, high = (evaluate(function, {**levels, source: level}, f"{where} function") for level in (False, True))
    if low == high:
        library.fail(f"{where}: {output} does not follow {source} with the side inputs at their levels")
    return edge if high else OPPOSITE[edge]


def ring_by_hand(report, ring, liberty, spef, netlist=FLOW / "gimux_block.v"):
    """OpenSTA's delay once round a ring, and each stage worked from the Liberty at the extracted loads"""
    points, arrival = read_path(report, ring)
    library = Library(liberty)
    totals = read_spef(spef)
    instances = read_netlist(netlist)

    # Find the levels that the tie cells give
    levels = {}
    for cell_name, connections in instances.values():
        cell = library.cell(cell_name)
        for pin, net in connections.items():
            function = text(library.pin(cell, pin).get("function", ""))
            if function in ("0", "1"):
                levels[net] = function == "1"

    # Work each stage from the start point's slew and edge
    slew, edge = points[0].slew, points[0].edge
    steps = points[1:]
    if len(steps) % 2 != 1:
        pytest.fail(f"{report}: {ring} does not end on a stage's input")
    stages = []
    for into, out in zip(steps[0:-1:2], steps[1::2]):
        instance, source = into.pin.split("/")
        driver, output = out.pin.split("/")
        where = f"{ring} {instance}"
        if driver != instance or into.edge != edge:
            pytest.fail(f"{report}: {ring} is not a chain of stages at {into.pin}")
        cell_name, connections = instances[instance]
        cell = library.cell(cell_name)
        inputs = [pin for pin in connections if text(library.pin(cell, pin).get("direction", "")) == "input"]
        if any(connections[pin] not in levels for pin in inputs if pin != source):
            pytest.fail(f"{where}: a side input has no fixed level")
        side = {pin: levels[connections[pin]] for pin in inputs if pin != source}
        arc = select_arc(library, cell, source, output, side, where)
        edge = output_edge(library, cell, arc, source, output, side, edge, where)
        if edge != out.edge:
            pytest.fail(f"{where}: OpenSTA gives a {out.edge} at {out.pin}, the arc {source} to {output} a {edge}")

        # Load the output with its net and the pins on it
        net = connections[output]
        if net not in totals:
            pytest.fail(f"{spef}: no net {net}")
        load = totals[net]
        for name, (load_cell, load_connections) in instances.items():
            for pin, pin_net in load_connections.items():
                if pin_net == net and text(library.pin(library.cell(load_cell), pin).get("direction", "")) == "input":
                    load += library.load(library.cell(load_cell), pin, edge)

        delay = library.look_up(arc, f"cell_{edge}", slew, load, where)
        stages.append(Stage(instance, text(arc.get("when", "")) or "default", edge, slew, load, delay))
        slew = library.look_up(arc, f"{edge}_transition", slew, load, where)
    if steps[-1].edge != edge:
        pytest.fail(f"{report}: {ring} ends on a {steps[-1].edge}, the stages give a {edge}")
    return arrival, stages


def time_block(liberty, spef, folder):
    # Run the flow's timing script in OpenSTA on the routed netlist, with the SPEF if one is given
    script = folder / "time.tcl"
    lines = ["define_corners tt ss"]
    lines += [f"read_liberty -corner {corner} {liberty}" for corner in CORNERS]
    lines += [f"read_verilog {FLOW / 'gimux_block.v'}", "link_design gimux_block"]
    lines += [f"read_spef -corner {corner} {spef}" for corner in CORNERS if spef]
    lines += [f"set flow_dir {FLOW}", f"set out {folder}", f"source {FLOW / 'timing.tcl'}"]
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def agree(opensta, by_hand, where):
    print(f"{where}: OpenSTA {1000 * opensta:.1f} ps, by hand {1000 * by_hand:.1f} ps")
    if not abs(by_hand - opensta) <= TOLERANCE * opensta:
        pytest.fail(f"{where}: the sum by hand, {1000 * by_hand:.1f} ps, is more than "
                    f"{100 * TOLERANCE:.0f}% from OpenSTA's {1000 * opensta:.1f} ps")


def show(stages):
    for stage in stages:
        print(f"  {stage.instance} ({stage.arc}): {stage.edge} {1000 * stage.delay:.1f} ps "
              f"at {1000 * stage.slew:.1f} ps and {1000 * stage.load:.2f} fF")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ring", ["ring_sel", "ring_data"])
def test_ring_against_liberty_by_hand(ring, corner):
    arrival, stages = ring_by_hand(BLOCK / f"timing_{corner}.rpt", ring, ROOT / "lib" / f"gimux_{corner}.lib",
                                   BLOCK / "gimux_block.spef")
    show(stages)
    agree(arrival, sum(stage.delay for stage in stages), f"{ring} at {corner}")


def test_ring_with_select_arcs_split_by_state(tmp_path):
    # Time the routed block with the case Liberty, whose S to X arc has a timing group for each state
    liberty = CASES / "conditional_select.lib"
    result = time_block(liberty, built(BLOCK / "gimux_block.spef"), tmp_path)
    assert result.returncode == 0

    # Sum the A0&!A1 arc, which OpenSTA keeps because the tie cell holds A0 high and A1 low
    arrival, stages = ring_by_hand(tmp_path / "timing_tt.rpt", "ring_sel", liberty, BLOCK / "gimux_block.spef")
    show(stages)
    assert [stage.arc for stage in stages] == ["A0&!A1"] * 4
    agree(arrival, sum(stage.delay for stage in stages), "ring_sel with the case Liberty")


def test_timing_refuses_a_block_without_parasitics(tmp_path):
    result = time_block(ROOT / "lib" / "gimux_tt.lib", None, tmp_path)
    assert result.returncode != 0
    assert "not all annotated with parasitics" in result.stdout + result.stderr
    assert not (tmp_path / "summary.txt").exists()


def test_timing_refuses_a_missing_path(tmp_path):
    # Move the enable arcs of the three-state buffer onto its data input, so no path runs from the enables
    liberty = (CASES / "conditional_select.lib").read_text()
    assert liberty.count('related_pin : "EN";') == 2
    (tmp_path / "no_enable.lib").write_text(liberty.replace('related_pin : "EN";', 'related_pin : "A";'))
    result = time_block(tmp_path / "no_enable.lib", built(BLOCK / "gimux_block.spef"), tmp_path)
    assert result.returncode != 0
    assert "no bus path at tt" in result.stdout + result.stderr


def test_case_state_arc_is_far_from_the_default():
    # Check that a sum on the default arc would miss by much more than the tolerance
    library = Library(CASES / "conditional_select.lib")
    arcs = {text(timing.get("when", "")): timing
            for timing in library.pin(library.cell("gimux_mux2_1"), "X").get_groups("timing")
            if text(timing.get("related_pin")) == "S"}
    for name in ("cell_rise", "cell_fall"):
        state, default = (np.asarray(arcs[when].get_groups(name)[0].get_array("values"), dtype=float)
                          for when in ("A0&!A1", ""))
        print(f"{name}: A0&!A1 over default {np.min(state / default):.3f} to {np.max(state / default):.3f}")
        assert np.all(state <= 0.65 * default)


def test_agreement_refuses_sums_just_past_the_limit():
    for by_hand in (1.101, 0.899):
        with pytest.raises(pytest.fail.Exception):
            agree(1.0, by_hand, "case")


def test_agreement_takes_sums_just_inside_the_limit():
    for by_hand in (1.099, 0.901):
        agree(1.0, by_hand, "case")


def test_ring_by_hand_refuses_a_missing_spef(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no SPEF"):
        ring_by_hand(FIXTURES / "timing_tt.rpt", "ring_sel", ROOT / "lib" / "gimux_tt.lib", tmp_path / "none.spef")


def test_ring_by_hand_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no Liberty"):
        ring_by_hand(FIXTURES / "timing_tt.rpt", "ring_sel", tmp_path / "none.lib", BLOCK / "gimux_block.spef")


def test_read_spef_refuses_another_unit(tmp_path):
    spef = built(BLOCK / "gimux_block.spef").read_text()
    assert "*C_UNIT 1 PF" in spef
    (tmp_path / "ff.spef").write_text(spef.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    with pytest.raises(pytest.fail.Exception, match="unit is not 1 PF"):
        read_spef(tmp_path / "ff.spef")


def test_read_spef_refuses_a_garbled_total(tmp_path):
    spef = built(BLOCK / "gimux_block.spef").read_text()
    (tmp_path / "garbled.spef").write_text(re.sub(r"^(\*D_NET \*5) \S+$", r"\1 O.0006", spef, count=1, flags=re.M))
    with pytest.raises(pytest.fail.Exception, match="total capacitance"):
        read_spef(tmp_path / "garbled.spef")


def test_read_path_refuses_a_garbled_line(tmp_path):
    report = (FIXTURES / "timing_tt.rpt").read_text()
    line = next(line for line in report.splitlines() if "sel_2/S" in line)
    (tmp_path / "ring.rpt").write_text(report.replace(line, line.replace("0.", "O.", 1)))
    with pytest.raises(pytest.fail.Exception, match="unparsed line"):
        read_path(tmp_path / "ring.rpt", "ring_sel")


def test_read_path_refuses_a_missing_section():
    with pytest.raises(pytest.fail.Exception, match="0 sections named ring_data"):
        read_path(FIXTURES / "timing_tt.rpt", "ring_data")


def test_read_path_refuses_a_path_without_arrival(tmp_path):
    report = (FIXTURES / "timing_tt.rpt").read_text()
    (tmp_path / "ring.rpt").write_text(re.sub(r".*data arrival time\n", "", report))
    with pytest.raises(pytest.fail.Exception):
        read_path(tmp_path / "ring.rpt", "ring_sel")


def test_evaluate_refuses_a_pin_at_no_known_level():
    with pytest.raises(pytest.fail.Exception, match="no known level"):
        evaluate("A0&!A1", {"A0": True}, "case")


def test_evaluate_refuses_a_garbled_expression():
    for expression in ("A0&&!A1", "A0 ^ A1", "A0 A1"):
        with pytest.raises(pytest.fail.Exception, match="cannot read"):
            evaluate(expression, {"A0": True, "A1": False}, "case")


def test_evaluate_by_hand():
    assert evaluate("A0&!A1", {"A0": True, "A1": False}, "case")
    assert not evaluate("!A0&A1", {"A0": True, "A1": False}, "case")
    assert evaluate("(!S&A0)|(S&A1)", {"S": False, "A0": True, "A1": False}, "case")


def test_bilinear_inside_and_beyond_the_grid():
    # A 2 by 2 grid of 1, 2, 3 and 5: the middle is 2.75, and one step past the far corner is 11
    first, second = np.array([0.0, 1.0]), np.array([0.0, 1.0])
    values = np.array([[1.0, 2.0], [3.0, 5.0]])
    assert bilinear(first, second, values, 0.5, 0.5) == pytest.approx(2.75)
    assert bilinear(first, second, values, 2.0, 2.0) == pytest.approx(11.0)
    assert bilinear(first, second, values, 0.0, 1.0) == pytest.approx(2.0)

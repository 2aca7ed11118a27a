"""Routed block: the routing gate, the GDS streaming, the block summary and its timing"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gimux.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "block"
BLOCK = ROOT / "build" / "block"
CASES = ROOT / "tests" / "cases" / "block"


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

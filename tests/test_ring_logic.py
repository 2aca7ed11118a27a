"""ring_mux2_1's structural netlist run in iverilog with the library's models"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gimux.structures import ring, verilog

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "ring" / "ring_mux2_1_tb.v"


def specify(cell, arc):
    """Rise and fall delays of one unconditional arc of a model, in ps as the 1 ps precision rounds them."""
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    match = re.search(rf"^\s*\({arc[0]} [+-]?=> {arc[1]}\) = \(([\d.]+), ([\d.]+)\);", text, re.MULTILINE)
    if not match:
        raise AssertionError(f"{cell}: no arc {arc[0]} to {arc[1]} in its model")
    return [round(float(value) * 1000) for value in match.groups()]


def simulate(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the ring's logic simulation")
    structure = ring.ring_mux2_1()
    netlist = tmp_path / "ring_mux2_1.v"
    netlist.write_text(verilog.netlist(structure))
    cells = sorted({instance.cell for instance in structure.instances()})
    models = [str(ROOT / "verilog" / f"{cell}.v") for cell in cells]
    binary = tmp_path / "ring.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(BENCH), str(netlist), *models], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    return result.stdout


def test_ring_runs_at_the_models_sum(tmp_path):
    output = simulate(tmp_path)
    match = re.search(r"^period: ([\d.]+) ns over (\d+) periods", output, re.MULTILINE)
    assert match, "the ring did not oscillate with EN high"
    assert int(match[2]) >= 10

    # by hand: A1 to X of stage 0, A0 to X of six mux stages and the inverter, each edge once per period
    stage0 = specify("gimux_mux2_1", ("A1", "X"))
    interior = specify("gimux_mux2_1", ("A0", "X"))
    inverter = specify("gimux_inv_2", ("A", "Y"))
    period = sum(stage0) + 6 * sum(interior) + sum(inverter)
    print(f"by hand: {sum(stage0)} + 6 x {sum(interior)} + {sum(inverter)} = {period} ps")
    assert float(match[1]) * 1000 == pytest.approx(period, abs=1)


def test_enable_low_holds_every_stage(tmp_path):
    output = simulate(tmp_path)
    # stage 0 passes its tied-low A0, so every mux output is low and the inverter's high
    for state in ("held", "stopped"):
        assert re.search(rf"^{state}: n0=0 n3=0 n6=0 n7=1 OUT=0$", output, re.MULTILINE), f"not {state} as expected"

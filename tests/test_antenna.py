"""Antenna areas in the LEF and the block's antenna check"""

import dataclasses
import math
import os
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from gimux import antenna
from gimux import template as t
from gimux.cells import BLOCKS, GENERATORS, mux2_1
from gimux.devices import RuleError, transistor_row
from gimux.grid import Grid
from gimux.tech import RULES
from gimux.views import lef
from gimux.views.lef import DeviceRecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"
FIXTURES = ROOT / "tests" / "fixtures" / "antenna"
LOG = ("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
       "antenna inputs with gate area: 3\nantenna check done\n")

# each LEF value is written to 4 decimals
ROUNDING = 5e-5


def built(path):
    if not path.is_file():
        pytest.fail(f"{path}: not written (run make build extract block)")
    return path


def pin_statements(text):
    """The statements between USE and PORT of each PIN of a LEF macro."""
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        head = body.split("    PORT\n")[0].splitlines()
        pins[name] = [line for line in head if not re.match(r"    (DIRECTION|USE|SHAPE) ", line)]
    return pins


def committed_areas(name):
    """Gate and diffusion areas of the committed LEF of a cell, read from its text."""
    areas = {}
    for pin, lines in pin_statements((ROOT / "lef" / f"{name}.lef").read_text()).items():
        text = "\n".join(lines)
        gate = re.search(r"ANTENNAGATEAREA ([\d.]+) LAYER Metal1 ;", text)
        diffusion = re.search(r"ANTENNADIFFAREA ([\d.]+) LAYER Metal1 ;", text)
        areas[pin] = (float(gate.group(1)) if gate else 0.0, float(diffusion.group(1)) if diffusion else 0.0)
    return areas


def drawn_area(layout, operation, first, second, points):
    """Area of the polygons of first (and|not) second that hold any of the points."""
    pieces = gdstk.boolean(layout.shapes(first), layout.shapes(second), operation)
    return sum(piece.area() for piece in pieces if piece.contain_any(*points))


@pytest.fixture(scope="module")
def mux():
    return mux2_1.build()


# hand sums on gimux_mux2_1

def test_mux2_1_a0_gate_area_by_hand(mux):
    # A0 drives one finger in each row: (0.74 + 1.12) x 0.13 = 0.2418 um2
    nmos, pmos = mux2_1.NMOS_Y[1] - mux2_1.NMOS_Y[0], mux2_1.PMOS_Y[1] - mux2_1.PMOS_Y[0]
    length = RULES["Gat.a"]
    assert (nmos, pmos, length) == pytest.approx((0.74, 1.12, 0.13))
    hand = (0.74 + 1.12) * 0.13
    assert hand == pytest.approx(0.2418)

    # the drawn GatPoly over Activ in the A0 column
    x = Grid.centred(mux, mux2_1.COLUMNS).gate(mux2_1.DATA0)
    rows = [(x, sum(mux2_1.NMOS_Y) / 2), (x, sum(mux2_1.PMOS_Y) / 2)]
    assert drawn_area(mux, "and", "GatPoly", "Activ", rows) == pytest.approx(hand)
    assert committed_areas("gimux_mux2_1")["A0"] == pytest.approx((hand, 0), abs=ROUNDING)


def test_mux2_1_x_diffusion_by_hand(mux):
    # X is the diffusion from the output gate to the row's end: the half pitch 0.255 less
    # half a gate 0.065, plus half a contact 0.08 and its enclosure 0.07, is 0.34 um long,
    # so 0.34 x (0.74 + 1.12) = 0.6324 um2
    grid = Grid.centred(mux, mux2_1.COLUMNS)
    gate = grid.gate(mux2_1.INNER)
    end = grid.diffusion(mux2_1.OUTPUT) + RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    assert end - gate - RULES["Gat.a"] / 2 == pytest.approx(0.34)
    hand = 0.34 * (0.74 + 1.12)
    assert hand == pytest.approx(0.6324)

    # the drawn Activ beside the gates in the X column, which is apart from the tap ring
    x = grid.diffusion(mux2_1.OUTPUT)
    rows = [(x, sum(mux2_1.NMOS_Y) / 2), (x, sum(mux2_1.PMOS_Y) / 2)]
    assert drawn_area(mux, "not", "Activ", "GatPoly", rows) == pytest.approx(hand)
    assert committed_areas("gimux_mux2_1")["X"] == pytest.approx((0, hand), abs=ROUNDING)


# every cell's LEF

@pytest.fixture(scope="module", params=sorted(GENERATORS))
def cell(request):
    return GENERATORS[request.param]()


def test_inputs_and_outputs_have_areas(cell):
    areas = committed_areas(cell.name)
    print(f"{cell.name}: {areas}")
    for pin in cell.signal_pins("INPUT"):
        assert areas[pin.name][0] > 0 and areas[pin.name][1] == 0, pin.name
    for pin in cell.signal_pins("OUTPUT"):
        assert areas[pin.name][1] > 0 and areas[pin.name][0] == 0, pin.name
    for name in ("VDD", "VSS"):
        assert areas[name] == (0, 0)


def test_statements_in_the_kit_form(cell):
    # the kit writes the diffusion area, then the model and its gate area, between USE and PORT
    for pin, lines in pin_statements((ROOT / "lef" / f"{cell.name}.lef").read_text()).items():
        direction = next(p.direction for p in cell.pins if p.name == pin)
        if pin in ("VDD", "VSS"):
            assert lines == [], pin
        elif direction == "INPUT":
            assert len(lines) == 2 and lines[0] == "    ANTENNAMODEL OXIDE1 ;", pin
            assert re.fullmatch(r"      ANTENNAGATEAREA \d+\.\d{1,4} LAYER Metal1 ;", lines[1]), pin
        else:
            assert len(lines) == 1, pin
            assert re.fullmatch(r"    ANTENNADIFFAREA \d+\.\d{1,4} LAYER Metal1 ;", lines[0]), pin


def test_committed_areas_are_the_record(cell):
    gates, diffusions = lef.antenna_areas(cell)
    areas = committed_areas(cell.name)
    for name, area in gates.items():
        assert areas[name][0] == pytest.approx(area, abs=ROUNDING), name
    for name, area in diffusions.items():
        assert areas[name][1] == pytest.approx(area, abs=ROUNDING), name


def test_record_covers_the_drawn_devices(cell):
    # Activ outside the tap ring is the recorded diffusion and gates, and nothing of the ring is recorded
    frame = t.new_cell(cell.name, cell.sites)
    drawn = sum(piece.area() for piece in gdstk.boolean(cell.shapes("Activ"), frame.shapes("Activ"), "not"))
    recorded = sum(region.area for region in cell.diffusions) + sum(d.width * d.length for d in cell.transistors)
    print(f"{cell.name}: {drawn:.4f} um2 drawn, {recorded:.4f} um2 recorded")
    if cell.name == "gimux_tap":
        assert drawn > 0 and recorded == 0
    else:
        assert recorded == pytest.approx(drawn)


# second sources: the schematics and the extracted netlists

def schematic_devices(path):
    """(kind, gate, W, L, {source, drain}) of each device of a hand-written schematic."""
    devices = Counter()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("M"):
            continue
        drain, gate, source, _, model = fields[1:6]
        sizes = dict(field.split("=") for field in fields[6:])
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        width, length = (round(float(sizes[key].rstrip("u")), 4) for key in ("w", "l"))
        devices[kind, gate, width, length, frozenset((drain, source))] += 1
    return devices


def test_record_matches_schematic(cell):
    schematic = ROOT / "cdl" / f"{cell.name}.cdl"
    record = Counter((d.kind, d.gate, round(d.width, 4), round(d.length, 4), frozenset((d.left.net, d.right.net)))
                     for d in cell.transistors)
    expected = schematic_devices(schematic)
    print(f"{cell.name}: {sum(record.values())} recorded devices, {sum(expected.values())} in the schematic")
    assert record == expected


def extracted_areas(path):
    """Gate area by gate net and diffusion area by net from Magic's ad and as, nets in upper case."""
    gates, diffusions = Counter(), Counter()
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("X") or not fields[5].startswith("sg13_lv_"):
            continue
        drain, gate, source = (net.upper() for net in fields[1:4])
        values = dict(field.split("=") for field in fields[6:])
        width, length = float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))
        gates[gate] += width * length
        diffusions[drain] += float(values["ad"].rstrip("p"))
        diffusions[source] += float(values["as"].rstrip("p"))
    return gates, diffusions


def test_record_matches_extraction(cell):
    gates, diffusions = extracted_areas(built(ROOT / "build" / "extracted" / f"{cell.name}.spice"))
    recorded_gates, recorded_diffusions = Counter(), Counter()
    for device in cell.transistors:
        recorded_gates[device.gate] += device.width * device.length
    for region in cell.diffusions:
        recorded_diffusions[region.net] += region.area
    assert set(recorded_gates) == set(gates) and set(recorded_diffusions) == set(diffusions)
    for net in gates:
        assert recorded_gates[net] == pytest.approx(gates[net], abs=1e-4), net
    for net in diffusions:
        assert recorded_diffusions[net] == pytest.approx(diffusions[net], abs=1e-4), net


# refusals of transistor_row and of the LEF writer

@pytest.fixture
def probe():
    return t.new_cell("probe", 4)


def test_row_net_counts(probe):
    transistor_row(probe, "nmos", 0.35, 1.5, 0.6, 1.2, [0.8, 1.11], ["A", "B"], ["X", "N1", "Y"])
    assert [d.gate for d in probe.transistors] == ["A", "B"]
    assert [region.net for region in probe.diffusions] == ["X", "N1", "Y"]
    for gates, diffusions in ((["A"], ["X", "N1", "Y"]), (["A", "B", "C"], ["X", "N1", "Y"]),
                              (["A", "B"], ["X", "Y"]), (["A", "B"], ["X", "N1", "Y", "Z"])):
        with pytest.raises(RuleError, match="device"):
            transistor_row(probe, "nmos", 0.35, 1.5, 0.6, 1.2, [0.8, 1.11], gates, diffusions)


def test_row_last_gate_inside(probe):
    transistor_row(probe, "nmos", 0.35, 1.5, 0.6, 1.2, [1.43], ["A"], ["X", "Y"])
    assert probe.diffusions[-1].area == pytest.approx(0.005 * 0.6)
    with pytest.raises(RuleError, match="last gate"):
        transistor_row(probe, "nmos", 0.35, 1.5, 0.6, 1.2, [1.435], ["A"], ["X", "Y"])


def test_row_kind(probe):
    with pytest.raises(RuleError, match="nokind"):
        transistor_row(probe, "nokind", 0.35, 1.5, 0.6, 1.2, [0.8], ["A"], ["X", "Y"])


def test_row_regions(probe):
    # 0.35 to 0.735, 0.865 to 1.5, with the finger 0.6 um wide and 0.13 um long
    transistor_row(probe, "pmos", 0.35, 1.5, 0.6, 1.2, [0.8], ["A"], ["X", "Y"])
    left, right = probe.diffusions
    assert (left.x0, left.x1, right.x0, right.x1) == pytest.approx((0.35, 0.735, 0.865, 1.5))
    assert (left.area, right.area) == pytest.approx((0.231, 0.381))
    device, = probe.transistors
    assert (device.width, device.length, device.left, device.right) == (0.6, 0.13, left, right)


def test_missing_record_fails(mux):
    empty = dataclasses.replace(mux, transistors=[], diffusions=[])
    with pytest.raises(DeviceRecordError, match="no recorded devices"):
        lef.macro(empty)


def test_input_without_gate_fails(mux):
    record = [d for d in mux.transistors if d.gate != "A0"]
    with pytest.raises(DeviceRecordError, match="input A0 reaches no recorded gate"):
        lef.macro(dataclasses.replace(mux, transistors=record))


def test_output_without_diffusion_fails(mux):
    kept = [region for region in mux.diffusions if region.net != "X"]
    record = [d for d in mux.transistors if d.left in kept and d.right in kept]
    with pytest.raises(DeviceRecordError, match="output X reaches no recorded diffusion"):
        lef.macro(dataclasses.replace(mux, transistors=record, diffusions=kept))


def garble_device(mux, **changes):
    devices = list(mux.transistors)
    devices[0] = dataclasses.replace(devices[0], **changes)
    return dataclasses.replace(mux, transistors=devices)


@pytest.mark.parametrize("changes, message", [
    ({"width": math.nan}, "width nan"),
    ({"width": 0.0}, "width 0.0"),
    ({"length": -0.13}, "length -0.13"),
    ({"length": 0.13001}, "0.1300 um apart"),
    ({"gate": ""}, "no kind or gate net"),
    ({"gate": None}, "no kind or gate net"),
    ({"kind": "pmos"}, "diffusion of another kind"),
    ({"width": 0.7401}, "unlike its diffusions"),
])
def test_garbled_device_fails(mux, changes, message):
    with pytest.raises(DeviceRecordError, match=re.escape(message)):
        lef.macro(garble_device(mux, **changes))


def test_device_beside_unrecorded_region_fails(mux):
    stray = dataclasses.replace(mux.transistors[0].left, x0=mux.transistors[0].left.x0 - 0.01)
    with pytest.raises(DeviceRecordError, match="not recorded"):
        lef.macro(garble_device(mux, left=stray))


@pytest.mark.parametrize("changes, message", [
    ({"net": ""}, "no kind or net"),
    ({"kind": "nokind"}, "no kind or net"),
    ({"x1": math.inf}, "not a number"),
    ({"y0": "0.51"}, "not a number"),
])
def test_garbled_region_fails(mux, changes, message):
    regions = [dataclasses.replace(region, **changes) if region.net == "X" and region.kind == "nmos" else region
               for region in mux.diffusions]
    with pytest.raises(DeviceRecordError, match=message):
        lef.macro(dataclasses.replace(mux, diffusions=regions))


def test_region_without_area_fails(mux):
    regions = list(mux.diffusions)
    index = next(i for i, region in enumerate(regions) if region.net == "X")
    regions[index] = dataclasses.replace(regions[index], x1=regions[index].x0)
    with pytest.raises(DeviceRecordError, match="no area"):
        lef.macro(dataclasses.replace(mux, diffusions=regions))


def test_record_entry_of_another_type_fails(mux):
    with pytest.raises(DeviceRecordError, match="not a transistor"):
        lef.macro(dataclasses.replace(mux, transistors=mux.transistors + [("nmos", "A0", 0.74, 0.13)]))


def test_area_text():
    assert lef.area_text(0.2418) == "0.2418"
    assert lef.area_text(0.204) == "0.204"
    assert lef.area_text(3.00964) == "3.0096"
    assert lef.area_text(3.00966) == "3.0097"


# OpenROAD

def tech_lef():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def test_openroad_reads_the_areas(tmp_path):
    cells = sorted((ROOT / "lef").glob("gimux_*.lef"))
    areas = antenna.read_lef_areas([tech_lef()] + cells, tmp_path)
    names = {cell for cell, _ in areas}
    assert names == set(GENERATORS) | set(BLOCKS)
    for name in sorted(names):
        for pin, (gate, diffusion) in committed_areas(name).items():
            direction, read_gate, read_diffusion = areas[name, pin]
            print(f"{name} {pin} {direction}: gate {read_gate:.4f}, diffusion {read_diffusion:.4f}")
            assert (read_gate, read_diffusion) == pytest.approx((gate, diffusion), abs=1e-6)


def test_check_antennas_finds_the_gates(tmp_path):
    result = antenna.check_block(built(ROOT / "build" / "block" / "gimux_block.odb"), tmp_path)
    print(f"{len(result.nets)} nets, {len(result.gates)} gate pins, {result.inputs} inputs with gate area, "
          f"{result.net_violations} net and {result.pin_violations} pin violations")
    assert len(result.gates) > 0
    assert antenna.problems(result) == []
    masters = {master for _, _, master in result.gates}
    assert {"gimux_mux2_1", "gimux_tbuf_8", "gimux_inv_2"} <= masters


def test_check_of_a_missing_database_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no routed database"):
        antenna.check_block(tmp_path / "nothing.odb", tmp_path)


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError, match="not installed"):
        antenna.read_lef_areas([tech_lef()], tmp_path)


def test_openroad_refusing_a_lef_fails(tmp_path):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO gimux_broken\n  CLASS CORE ;\n  SIZE nokind BY 5.04 ;\n")
    with pytest.raises(antenna.AntennaError):
        antenna.read_lef_areas([tech_lef(), garbled], tmp_path)


# the report parser

def test_report_case():
    result = antenna.parse_report((CASES / "two_nets.rpt").read_text(), LOG)
    assert result.nets == ["data", "spare", "select"]
    assert result.gates == [("data", "stage_0/A0", "gimux_mux2_1"), ("data", "stage_1/S", "gimux_mux2_1"),
                            ("select", "out_0/A", "gimux_inv_2")]
    assert (result.net_violations, result.pin_violations, result.inputs) == (0, 0, 3)
    assert antenna.problems(result) == []


def test_report_without_gates_fails():
    # OpenROAD's report on the block before the LEF carried antenna areas
    result = antenna.parse_report((FIXTURES / "block_without_gate_areas.rpt").read_text(), LOG)
    assert len(result.nets) == 18 and result.gates == []
    assert "check_antennas found no gate on any net" in antenna.problems(result)


@pytest.mark.parametrize("gates, inputs", [(3, 4), (4, 3)])
def test_gate_count_unequal_to_inputs_fails(gates, inputs):
    result = antenna.CheckResult(nets=["n"], gates=[("n", f"u{k}/A", "gimux_inv_2") for k in range(gates)],
                                 inputs=inputs)
    assert antenna.problems(result) == [f"check_antennas saw {gates} gate pins of {inputs} inputs with gate area"]


@pytest.mark.parametrize("nets, pins", [(1, 0), (0, 1)])
def test_one_violation_fails(nets, pins):
    result = antenna.CheckResult(nets=["n"], gates=[("n", "u0/A", "gimux_inv_2")], inputs=1,
                                 net_violations=nets, pin_violations=pins)
    assert antenna.problems(result) == [f"{nets} net and {pins} pin violations"]


def test_violation_counts_read():
    log = LOG.replace("Found 0 net", "Found 2 net").replace("Found 0 pin", "Found 3 pin")
    result = antenna.parse_report((CASES / "two_nets.rpt").read_text(), log)
    assert (result.net_violations, result.pin_violations) == (2, 3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "names no net"),
    (lambda text: text.replace("    Layer: Metal2", "    Layer Metal2"), "not in check_antennas' format"),
    (lambda text: text.replace("Pin:   stage_1/S", "Pin: stage_1/S"), "not in check_antennas' format"),
    (lambda text: "  Pin:   u0/A (gimux_inv_2)\n" + text, "before any net"),
    (lambda text: text.replace("Net: select\n  Pin:   out_0/A (gimux_inv_2)\n", "Net: select\n"), "before any pin"),
    (lambda text: text.replace("250.00\n", "nan\n"), "not a number"),
])
def test_garbled_report_fails(edit, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse_report(edit((CASES / "two_nets.rpt").read_text()), LOG)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("[INFO ANT-0002] Found 0 net violations.\n", ""), "no count of net violations"),
    (LOG.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""), "no count of pin violations"),
    (LOG + "[INFO ANT-0001] Found 0 pin violations.\n", "pin violations twice"),
    (LOG.replace("antenna inputs with gate area: 3\n", ""), "no single count of inputs"),
    ("", "no count of net violations"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse_report((CASES / "two_nets.rpt").read_text(), log)


# the LEF area reader

def test_lef_area_lines():
    areas = antenna.parse_lef_areas("[INFO ODB-0227] LEF file: x.lef\npin c A INPUT 0.241800 0.000000\n"
                                    "pin c Y OUTPUT 0.000000 0.632400\nlef areas done\n")
    assert areas == {("c", "A"): ("INPUT", 0.2418, 0.0), ("c", "Y"): ("OUTPUT", 0.0, 0.6324)}


@pytest.mark.parametrize("text, message", [
    ("lef areas done\n", "no pin"),
    ("pin c A INPUT 0.2418\n", "unparsed"),
    ("pin c A INPUT 0.2418 zero\n", "not a number"),
    ("pin c A INPUT nan 0.0\n", "not a number"),
    ("pin c A INPUT 0.2418 0.0\npin c A INPUT 0.2418 0.0\n", "given twice"),
])
def test_garbled_lef_areas_fail(text, message):
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse_lef_areas(text)

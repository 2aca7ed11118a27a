"""MCML block layouts"""

import dataclasses
import math
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from gimux import template
from gimux.cells import BLOCKS, GENERATORS, cml_bias, cml_mux2
from gimux.devices import RuleError
from gimux.mcml import schematic
from gimux.tech import GRID, LAYERS, RULES
from gimux.views import lef

ROOT = Path(__file__).resolve().parent.parent
LANDING = RULES["V2.a"] / 2 + RULES["V2.c1"]
PAIRS = {"A0": "A0_N", "A1": "A1_N", "S": "S_N", "Y": "Y_N"}

# the mux is its own mirror image with these nets exchanged
MIRROR = {"Y": "Y_N", "A0": "A1_N", "A1": "A0_N", "S": "S_N", "N0": "N1"}
MIRROR |= {value: key for key, value in MIRROR.items()}


@pytest.fixture(scope="module")
def size():
    return cml_mux2.sizes()


@pytest.fixture(scope="module")
def mux():
    return cml_mux2.build()


@pytest.fixture(scope="module")
def bias():
    return cml_bias.build()


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def block(request):
    return BLOCKS[request.param]()


def by_gate(layout):
    groups = {}
    for device in layout.transistors:
        groups.setdefault(device.gate, []).append(device)
    return groups


def gate_x(device):
    return round((device.left.x1 + device.right.x0) / 2, 4)


def schematic_widths(cell):
    """Total width and length of the schematic's devices on each gate net, from the committed CDL."""
    widths = {}
    for line in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("MN"):
            values = dict(field.split("=") for field in fields[6:])
            width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
            total, _ = widths.get(fields[2], (0, length))
            widths[fields[2]] = (round(total + width, 4), length)
    return widths


# device sizes

def test_mux_devices_have_the_sizing(mux, size):
    groups = by_gate(mux)
    print({gate: len(devices) for gate, devices in groups.items()})
    expected = {name: (size["data_fingers"], size["data_finger_width"], size["length"]) for name in ("A0", "A0_N", "A1", "A1_N")}
    expected |= {name: (size["select_fingers"], size["select_finger_width"], size["length"]) for name in ("S", "S_N")}
    expected["VBN"] = (size["tail_fingers"], size["tail_finger_width"], size["tail_length"])
    for gate, (count, width, length) in expected.items():
        assert [(device.width, device.length) for device in groups[gate]] == [(width, length)] * count, gate
    assert sum(device.width for device in groups["A0"]) == pytest.approx(size["data_width"])
    assert sum(device.width for device in groups["S"]) == pytest.approx(size["select_width"])
    assert sum(device.width for device in groups["VBN"]) == pytest.approx(size["tail_width"])

    # dummies at both ends of each pair, the pair's own size, every terminal on one net
    dummies = {"N0": size["length"], "N1": size["length"], "T": size["length"], "VSS": size["tail_length"]}
    for net, length in dummies.items():
        assert len(groups[net]) == 2, net
        for device in groups[net]:
            assert device.left.net == device.right.net == net
            assert device.length == length
    assert set(groups) == set(expected) | set(dummies)

    loads = sorted((resistor.ends, resistor.width, resistor.length) for resistor in mux.resistors)
    assert loads == [(("Y", "VDD"), size["load_width"], size["load_length"]), (("Y_N", "VDD"), size["load_width"], size["load_length"])]


def test_bias_devices_have_the_sizing(bias, size):
    groups = by_gate(bias)
    reference = [(device.width, device.length) for device in groups["IB"]]
    assert reference == [(size["tail_finger_width"], size["tail_length"])] * size["reference_fingers"]
    assert sum(width for width, _ in reference) == pytest.approx(size["reference_width"])
    capacitor = [(device.width, device.length) for device in groups["VBN"]]
    assert capacitor == [(size["capacitor_finger_width"], size["capacitor_length"])] * size["capacitor_fingers"]
    assert all(device.left.net == device.right.net == "VSS" for device in groups["VBN"] + groups["VSS"])
    assert len(groups["VSS"]) == 2 and set(groups) == {"IB", "VBN", "VSS"}
    filters = [(resistor.ends, resistor.width, resistor.length) for resistor in bias.resistors]
    assert filters == [(("IB", "VBN"), size["filter_width"], size["filter_length"])]


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_record_agrees_with_the_committed_schematic(cell):
    # the layout and the schematic each read the sizing; the committed CDL must say the same
    layout = BLOCKS[cell]()
    drawn = {}
    for device in layout.transistors:
        if device.left.net == device.right.net == device.gate:
            continue
        total, _ = drawn.get(device.gate, (0, device.length))
        drawn[device.gate] = (round(total + device.width, 4), device.length)
    print(cell, drawn)
    assert drawn == schematic_widths(cell)


# symmetry

def test_pair_halves_are_mirror_images(mux):
    groups = by_gate(mux)
    for name, complement in (("A0", "A0_N"), ("A1", "A1_N"), ("S_N", "S")):
        true_x = sorted(gate_x(device) for device in groups[name])
        complement_x = sorted(gate_x(device) for device in groups[complement])
        axis = (min(true_x + complement_x) + max(true_x + complement_x)) / 2
        print(f"{name}/{complement} about x = {axis:.3f}: {true_x} and {complement_x}")
        assert sorted(round(2 * axis - x, 4) for x in true_x) == complement_x
        assert max(true_x) < axis < min(complement_x)

        # a dummy at each outer end, the same distance from the axis
        row = [device for device in mux.transistors if abs(gate_x(device) - axis) <= abs(true_x[0] - axis) + 1.0
               and device.left.y0 == groups[name][0].left.y0]
        ends = sorted(row, key=gate_x)
        assert ends[0].gate == ends[-1].gate not in (name, complement)
        assert gate_x(ends[0]) + gate_x(ends[-1]) == pytest.approx(2 * axis)


def test_drains_mirror_about_each_pair(mux):
    groups = by_gate(mux)
    for name, complement, drains in (("A0", "A0_N", ("Y_N", "Y")), ("A1", "A1_N", ("Y_N", "Y")), ("S_N", "S", ("N0", "N1"))):
        xs = [gate_x(device) for device in groups[name] + groups[complement]]
        axis, reach = (min(xs) + max(xs)) / 2, (max(xs) - min(xs)) / 2
        y0 = groups[name][0].left.y0
        near = [region for region in mux.diffusions if region.y0 == y0 and abs((region.x0 + region.x1) / 2 - axis) < reach]
        true = sorted((region.x0, region.x1) for region in near if region.net == drains[0])
        other = sorted((region.x0, region.x1) for region in near if region.net == drains[1])
        assert true and sorted((round(2 * axis - x1, 4), round(2 * axis - x0, 4)) for x0, x1 in true) == other, name


def test_mux_is_its_own_mirror_image(mux):
    width = mux.width

    def mirrored(device):
        left, right = device.right, device.left
        return (MIRROR.get(device.gate, device.gate), device.width, device.length, round(width - gate_x(device), 4),
                MIRROR.get(left.net, left.net), MIRROR.get(right.net, right.net), left.y0)

    drawn = Counter((d.gate, d.width, d.length, gate_x(d), d.left.net, d.right.net, d.left.y0) for d in mux.transistors)
    assert Counter(mirrored(device) for device in mux.transistors) == drawn
    loads = {(resistor.ends, round(resistor.x, 4), resistor.y0) for resistor in mux.resistors}
    mirrored_loads = {((MIRROR[resistor.ends[0]], "VDD"), round(width - resistor.x, 4), resistor.y0) for resistor in mux.resistors}
    assert loads == mirrored_loads


def test_output_and_input_pins_mirror(mux):
    pins = {pin.name: pin.rects[0] for pin in mux.pins}
    width = mux.width
    for name in ("Y", "A0", "A1", "S"):
        x0, y0, x1, y1 = pins[name]
        assert pins[MIRROR[name]] == pytest.approx((width - x1, y0, width - x0, y1)), name


# outline, rails and ring

def test_outline_is_whole_rows_and_sites(block):
    assert block.block and block.rows % 2 == 1
    assert block.width == pytest.approx(block.sites * template.SITE_WIDTH)
    assert block.height == pytest.approx(block.rows * template.HEIGHT)
    boundary, = block.shapes("prBoundary")
    (x0, y0), (x1, y1) = boundary.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((0, 0, block.width, block.height))
    text = lef.macro(block)
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert f"SIZE {block.width:g} BY {block.height:g} ;" in text


def test_rails_on_the_edges(block):
    rails = {pin.name: pin.rects for pin in block.pins if pin.name in ("VDD", "VSS")}
    for name, y in (("VSS", 0), ("VDD", block.height)):
        (x0, y0, x1, y1), = rails[name]
        assert (x0, x1) == pytest.approx((0, block.width))
        assert (y0 + y1) / 2 == pytest.approx(y) and y1 - y0 == pytest.approx(template.RAIL_WIDTH)


def test_ring_is_closed_and_encloses_every_device(block):
    activ = gdstk.boolean(block.shapes("Activ"), [], "or")
    implant = gdstk.boolean(block.shapes("pSD"), [], "or")
    strips = template.block_ring(block.width, block.height)
    for name, (x0, y0, x1, y1) in strips.items():
        strip = gdstk.rectangle((x0, y0), (x1, y1))
        assert not gdstk.boolean(strip, activ, "not"), name
        assert not gdstk.boolean(strip, implant, "not"), name
    inside = (strips["left"][2], strips["bottom"][3], strips["right"][0], strips["top"][1])
    for region in block.diffusions:
        assert inside[0] < region.x0 and region.x1 < inside[2] and inside[1] < region.y0 and region.y1 < inside[3]
    for resistor in block.resistors:
        assert inside[0] < resistor.x - resistor.width / 2 and resistor.x + resistor.width / 2 < inside[2]
        assert inside[1] < resistor.y0 and resistor.y1 < inside[3]


def test_ring_metal_is_vss(block):
    strips = template.block_ring(block.width, block.height)
    vss = [rect for layer, rect, net in block.metal if layer == "Metal1" and net == "VSS"]
    for name in ("left", "right", "top"):
        x0, y0, x1, y1 = strips[name]
        middle = ((x0 + x1) / 2, (y0 + y1) / 2)
        assert any(r[0] <= middle[0] <= r[2] and r[1] <= middle[1] <= r[3] for r in vss), name


# pins

def on_tracks(value, offset, pitch):
    return abs((value - offset) / pitch - round((value - offset) / pitch)) < 1e-6


def holds_track(y0, y1, offset):
    """True when a Via2 landing on some Metal3 track offset + 0.42 k fits between y0 and y1."""
    first = math.ceil((y0 + LANDING - offset) / template.TRACK_PITCH - 1e-6)
    return offset + first * template.TRACK_PITCH + LANDING <= y1 + 1e-6


def covers(rects, x0, y0, x1, y1):
    return any(r[0] <= x0 + 1e-6 and r[1] <= y0 + 1e-6 and x1 <= r[2] + 1e-6 and y1 <= r[3] + 1e-6 for r in rects)


def test_every_pin_on_its_tracks(block):
    for pin in (pin for pin in block.pins if pin.use in ("SIGNAL", "ANALOG")):
        (x0, y0, x1, y1), = pin.rects
        x = (x0 + x1) / 2
        print(f"{block.name} {pin.name}: x {x:.3f}, y {y0:.3f} to {y1:.3f}")
        assert pin.layer == "Metal2" and x1 - x0 == pytest.approx(RULES["M2.a"])
        assert on_tracks(x, template.m2_track(0), template.SITE_WIDTH), pin.name
        assert y0 == pytest.approx(0) or y1 == pytest.approx(block.height), pin.name
        assert holds_track(y0, y1, template.m1_track(0)) and holds_track(y0, y1, 0), pin.name

        # a tab of the pin's net holds a Via1 landing's Metal2 on the LEF's track beside it, on a LEF Metal3 track
        metal = [rect for layer, rect, net in block.metal if layer == "Metal2" and net == pin.name]
        tabs = [(lef_x, y) for lef_x in (x - template.SITE_WIDTH / 2, x + template.SITE_WIDTH / 2)
                for y in (round(k * template.TRACK_PITCH, 3) for k in range(round(block.height / template.TRACK_PITCH) + 1))
                if covers(metal, lef_x - RULES["M2.a"] / 2, y - LANDING, lef_x + RULES["M2.a"] / 2, y + LANDING)
                and covers(metal, min(x, lef_x) - RULES["M2.a"] / 2, y - LANDING, max(x, lef_x) + RULES["M2.a"] / 2, y + LANDING)]
        assert tabs, pin.name


def test_pairs_on_adjacent_tracks(mux):
    assert mux.complements == PAIRS
    pins = {pin.name: pin.rects[0] for pin in mux.pins}
    for true, complement in PAIRS.items():
        (x0, y0, _, y1), (u0, v0, _, v1) = pins[true], pins[complement]
        assert abs(x0 - u0) == pytest.approx(template.SITE_WIDTH), true
        assert (y0, y1) == pytest.approx((v0, v1)), true


def test_ports_are_labelled_on_metal(block):
    labels = {(label.text, (label.layer, label.texttype)) for label in block.cell.labels}
    for pin in block.pins:
        assert (pin.name, LAYERS[pin.layer + ".text"]) in labels


def test_directions_and_uses(mux, bias):
    kinds = {pin.name: (pin.direction, pin.use) for pin in mux.pins}
    assert kinds["VBN"] == ("INPUT", "ANALOG") and kinds["Y"] == ("OUTPUT", "SIGNAL") and kinds["S_N"] == ("INPUT", "SIGNAL")
    functions = {pin.name: pin.function for pin in mux.pins}
    assert functions["Y"] == "(S&A1)|(!S&A0)" and functions["Y_N"] == "!((S&A1)|(!S&A0))"
    kinds = {pin.name: (pin.direction, pin.use) for pin in bias.pins}
    assert kinds == {"IB": ("INPUT", "ANALOG"), "VBN": ("OUTPUT", "ANALOG"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


# LEF

@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_committed_lef_is_rebuilt(cell):
    assert (ROOT / "lef" / f"{cell}.lef").read_text() == lef.macro(BLOCKS[cell]())


def test_lef_of_the_analog_pins(mux, bias, size):
    text = lef.macro(mux)
    vbn = re.search(r"^  PIN VBN\n(.*?)^  END VBN$", text, re.M | re.S).group(1)
    assert "USE ANALOG ;" in vbn
    assert f"ANTENNAGATEAREA {lef.area_text(size['tail_width'] * size['tail_length'])} LAYER Metal1 ;" in vbn
    text = lef.macro(bias)
    ib = re.search(r"^  PIN IB\n(.*?)^  END IB$", text, re.M | re.S).group(1)
    assert "DIRECTION INPUT ;" in ib and "USE ANALOG ;" in ib
    assert ib.index("ANTENNADIFFAREA") < ib.index("ANTENNAGATEAREA")


def test_lef_obstructs_the_inner_metal(block):
    text = lef.macro(block)
    pins = {pin.name for pin in block.pins}
    inner = {layer for layer, _, net in block.metal if net not in pins}
    print(f"{block.name}: inner metal on {sorted(inner)}")
    obstructions = text.split("  OBS\n")[1].split("  END\n")[0] if inner else ""
    assert ("  OBS\n" in text) == bool(inner)
    for layer, rect, net in block.metal:
        if net not in pins:
            assert f"LAYER {layer} ;" in obstructions
            assert "RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;" in obstructions


def test_analog_pin_reaching_nothing_is_refused(bias):
    broken = dataclasses.replace(bias, transistors=[device for device in bias.transistors if device.gate != "VBN"])
    with pytest.raises(lef.DeviceRecordError, match="analog pin VBN reaches no recorded gate or diffusion"):
        lef.antenna_areas(broken)


def test_blocks_stay_out_of_the_row_cells():
    assert not set(BLOCKS) & set(GENERATORS)


# limits

def largest(build, size, name, high):
    """The widest finger on the 5 nm grid that build holds, between the sizing's and high; at most 20 halvings."""
    low = round(size[name] / GRID)
    top = round(high / GRID)
    for _ in range(20):
        if top - low <= 1:
            break
        middle = (low + top) // 2
        try:
            build(dict(size, **{name: middle * GRID}))
            low = middle
        except RuleError:
            top = middle
    assert top - low == 1, f"{name}: no limit found between {size[name]} and {high} um"
    return round(low * GRID, 3)


@pytest.mark.parametrize("build, name, message", [
    (cml_mux2.build, "data_finger_width", r"gimux_cml_mux2: the loads, .* reach y = .* and the ring's implant allows"),
    (cml_mux2.build, "tail_finger_width", r"gimux_cml_mux2: the loads, .* reach y = .* and the ring's implant allows"),
    (cml_bias.build, "capacitor_finger_width", r"gimux_cml_bias: the capacitor's gate pad reaches y = .*, the ring's top strip allows"),
])
def test_finger_just_past_the_limit_is_refused(build, name, message, size):
    limit = largest(build, size, name, 20.0)
    print(f"{name}: {size[name]} um drawn, {limit} um at most")
    build(dict(size, **{name: limit}))
    with pytest.raises(RuleError, match=message):
        build(dict(size, **{name: round(limit + GRID, 3)}))


def test_more_select_fingers_than_the_width_holds(size):
    count = size["select_fingers"]
    for extra in range(1, 20):
        try:
            cml_mux2.build(dict(size, select_fingers=count + extra))
        except RuleError as error:
            print(f"{count + extra} select fingers: {error}")
            assert re.search(r"the select pair spans x = .* the block holds", str(error))
            break
    else:
        pytest.fail("no select finger count was refused")
    cml_mux2.build(dict(size, select_fingers=count + extra - 1))


# inputs

def test_sizing_with_a_fraction_of_a_finger_is_refused():
    sizing = schematic.load()
    sizing["mux2"] = dict(sizing["mux2"], data_fingers=2.5)
    with pytest.raises(ValueError, match="data_fingers is 2.5, not a whole number of fingers"):
        schematic.sizes(sizing)


def test_sizing_whose_data_width_disagrees_is_refused():
    sizing = schematic.load()
    sizing["mux2"] = dict(sizing["mux2"], data_width=sizing["mux2"]["data_width"] * 1.01)
    with pytest.raises(ValueError, match="data_width .* is not data_fingers times data_finger_width"):
        schematic.sizes(sizing)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(SystemExit, match="no sizing result"):
        schematic.load(tmp_path / "sizing.toml")


def test_block_of_even_rows_is_refused():
    template.new_block("probe", 10, 3)
    with pytest.raises(ValueError, match="odd number of rows"):
        template.new_block("probe", 10, 2)


def test_pin_off_its_track_is_refused():
    layout = template.new_block("probe", 10, 1)
    template.edge_pin(layout, "A", 1.2, 0, 1.0, 1, 0.42)
    with pytest.raises(ValueError, match="not on a template Metal2 track"):
        template.edge_pin(layout, "B", 1.205, 0, 1.0, 1, 0.42)
    with pytest.raises(ValueError, match="reaches neither the bottom nor the top edge"):
        template.edge_pin(layout, "C", 2.16, 0.005, 1.0, 1, 0.42)
    with pytest.raises(ValueError, match="not on a LEF Metal3 track"):
        template.edge_pin(layout, "D", 3.12, 0, 1.0, 1, 0.425)

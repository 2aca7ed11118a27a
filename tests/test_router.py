"""Matched channel router and the ring floorplan"""

import collections
import os
import re
from pathlib import Path

import pytest

from gimux import router
from gimux.structures import layout, ring, schematic

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def routed(muxes=7):
    structure = ring.ring_mux2_1(muxes)
    slots, _, _ = layout.floorplan(structure)
    connections = layout.connections(structure, slots)
    return structure, connections, router.route(connections, hop=layout.HOP)


def test_seven_stage_ring_is_matched():
    structure, connections, wires = routed()
    assert [wire.net for wire in wires] == structure.nets
    for wire in wires:
        print(wire.log())
    first = wires[0]
    for wire in wires:
        assert wire.length == pytest.approx(first.length, abs=1e-6)
        assert wire.metal2_length == pytest.approx(first.metal2_length, abs=1e-6)
        assert wire.metal3_length == pytest.approx(first.metal3_length, abs=1e-6)
        assert (len(wire.via1), len(wire.via2)) == (2, 4)
    # both folds cross the channel, every other wire stays in its row
    assert [connection.across for connection in connections] == [False, False, False, True, False, False, False, True]


def test_fold_with_unequal_distance_is_padded():
    _, connections, wires = routed()
    natural = {connection.net: abs(connection.dx) for connection in connections}
    padded = [wire for wire in wires if natural[wire.net] < wire.metal3_length - 1e-6]
    print({wire.net: (natural[wire.net], wire.metal3_length) for wire in wires})
    assert {wire.net for wire in padded} == {"n3", "n7"}
    for wire in padded:
        # the detour runs away from the load and back past the driver
        (start, turn, _), (_, end, _) = wire.metal3
        assert (turn - start) * (end - start) < 0
        assert wire.metal3_length == pytest.approx(max(natural.values()))


def test_padding_by_hand():
    """One wire within a row 7.68 um long and one across a 7.56 um channel 1.44 um long, legs of 2.09 and 1.47 um."""
    below, above = 5.04, 12.6
    inrow = router.Connection("a", router.Terminal(10.0, 2.95, below), router.Terminal(17.68, 3.57, below), shallow=below + 0.63)
    across = router.Connection("b", router.Terminal(40.0, 2.95, below), router.Terminal(38.56, 14.07, above), first=below + 4.41)
    wires = router.route([inrow, across], hop=0.63)
    # Metal2: legs 2.09 + 1.47, the channel 7.56 and a hop back of 0.63 twice, so 12.38 um for both
    assert [wire.metal2_length for wire in wires] == [pytest.approx(12.38)] * 2
    # Metal3: 7.68 um, the crossing one out 3.12 um and back 4.56 um
    assert [wire.metal3_length for wire in wires] == [pytest.approx(7.68)] * 2
    assert wires[1].metal3[0][:2] == pytest.approx((40.0, 43.12))
    # the wire within its row reaches half of 12.38 - 3.56 into the channel
    assert wires[0].metal3[0][2] == pytest.approx(below + 4.41)


@pytest.mark.parametrize("muxes", [2, 4, 25])
def test_stage_count_refused(muxes):
    with pytest.raises(ValueError, match="stage|mux"):
        routed(muxes)


def test_odd_stage_count_does_not_fold():
    structure = ring.ring_mux2_1()
    structure.stages.pop(3)
    with pytest.raises(ValueError, match="do not fold onto two rows"):
        layout.floorplan(structure)


def test_longest_ring_that_fits():
    structure, _, wires = routed(23)
    assert len(wires) == len(structure.stages) == 24


def test_unequal_wires_refused():
    _, _, wires = routed()
    wires[4].metal3[1] = (wires[4].metal3[1][0], wires[4].metal3[1][1] + 0.01, wires[4].metal3[1][2])
    with pytest.raises(router.RoutingError, match="n4 is not matched"):
        router.check(wires)


@pytest.mark.parametrize("space, refused", [(0.20, True), (0.21, False)])
def test_spacing_between_nets(space, refused):
    first = router.Wire("a", metal3=[(0.0, 5.0, 1.0)])
    # the second run's drawn edge lies space beyond the first's
    offset = 2 * router.VIA_REACH + space
    second = router.Wire("b", metal3=[(5.0 + offset, 10.0 + offset, 1.0)])
    if refused:
        with pytest.raises(router.RoutingError, match="closer than"):
            router.check([first, second])
    else:
        router.check([first, second])


def test_differential_pair_mirrored():
    connection = router.Connection("y", router.Terminal(3.12, 2.95, 5.04), router.Terminal(10.8, 3.57, 5.04), shallow=5.67)
    true, complement = router.pair(connection, 12.0, "y_n")
    assert complement.net == "y_n"
    assert complement.metrics() == true.metrics()
    for (x, y0, y1), (mirror, m0, m1) in zip(true.metal2, complement.metal2):
        assert (x + mirror, y0, y1) == pytest.approx((24.0, m0, m1))


def test_schematic_lists_every_instance():
    structure = ring.ring_mux2_1()
    text = schematic.cdl(structure)
    names = [instance.name for instance in structure.instances()]
    assert len(names) == len(set(names))
    body = text.split(".ENDS")[0]
    assert sorted(line.split()[0] for line in body.splitlines() if line.startswith("x")) == sorted(names)
    assert "m=" not in body


def test_schematic_with_missing_pin_refused():
    structure = ring.ring_mux2_1()
    del structure.stages[2].gate.pins["S"]
    with pytest.raises(ValueError, match="not connected"):
        schematic.cdl(structure)


def kit_coefficients():
    """Area and perimeter capacitance of Metal2 and Metal3 over the substrate, aF/um2 and aF/um, from the kit's Magic rules."""
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    found = {}
    for line in tech.read_text().splitlines():
        match = re.match(r"\s*default(areacap|perimeter)\s+allm([23])\s+metal[23]\s+([\d.]+)\s*$", line)
        if match:
            found[match[1], int(match[2])] = float(match[3])
    assert len(found) == 4, f"{tech}: expected the area and perimeter capacitance of metal2 and metal3, found {found}"
    return found


def net_capacitance(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make structures (signoff extract writes it)")
    total = collections.defaultdict(float)
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) >= 4:
            total[words[1]] += float(words[3])
            total[words[2]] += float(words[3])
    return total


def test_routing_capacitance_against_plates():
    """The routing capacitance of n2 against each drawn segment as a plate over the substrate with its edges' fringe."""
    coefficients = kit_coefficients()
    flat = net_capacitance(EXTRACTED / "ring_mux2_1.spice")
    mux = net_capacitance(EXTRACTED / "gimux_mux2_1.spice")
    inverter = net_capacitance(EXTRACTED / "gimux_inv_2.spice")
    routing = flat["n2"] - mux["X"] - mux["A0"] - inverter["A"]

    # the stage wire, and the branch from the mux output down to the load inverter's input
    _, _, wires = routed()
    wire = next(wire for wire in wires if wire.net == "n2")
    metal2 = wire.metal2_length + (layout.OUTPUT[1] - layout.BRANCH_Y) + (layout.LOAD_INPUT[0] - layout.OUTPUT[0])
    metal3 = wire.metal3_length
    width = 0.2
    plates = (metal2 * width * coefficients["areacap", 2] + metal3 * width * coefficients["areacap", 3]
              + 2 * metal2 * coefficients["perimeter", 2] + 2 * metal3 * coefficients["perimeter", 3]) * 1e-18
    print(f"n2: flat {flat['n2'] * 1e15:.3f} fF, routing {routing * 1e15:.3f} fF, plates {plates * 1e15:.3f} fF "
          f"over {metal2:.2f} um of Metal2 and {metal3:.2f} um of Metal3")
    assert routing > 0
    assert abs(plates - routing) <= 0.3 * routing

"""gimux_cml_bias"""

from .. import template
from ..devices import finger_pitch, fingers, require, rppd, snap, via
from ..tech import RULES
from .cml_mux2 import COLUMN, INSET, LANE, PAD, SPACE, WIRE2, check_fit, column, contact, lane, ring_middles, sizes, tail_row

SITES = 18
ROWS = 3

# IB's tab on the LEF's lowest Metal3 track over the edge; VBN's goes on the highest under the top edge
IB_TAB = 0.42


def build(values=None):
    size = values or sizes()
    layout = template.new_block("gimux_cml_bias", SITES, ROWS)
    middle = layout.width / 2
    left, _, right, _ = layout.interior
    half = PAD / 2
    cut = RULES["Cnt.a"]

    # reference, the tail's finger and orientation, its gates joined below the row by a bar contacted for IB
    reference, diffusion, pad_y = tail_row(layout, size, size["reference_fingers"], "IB", "IB", "the reference")

    # join the drains to the bar in Metal1, which diode-connects the reference, and take IB down to its pin
    reference_top = snap(reference.y1 - INSET)
    ib_lane = snap(reference_top + SPACE)
    drains = [x for x, net in zip(reference.diffusions, diffusion) if net == "IB"]
    pin_x = snap(middle + template.SITE_WIDTH / 2)
    for x in drains:
        contact(layout, x, pad_y, 0)
        column(layout, x, pad_y - half, ib_lane + LANE, "IB")
    # The pad is widened to M1.d, because the IB pin is its only other shape on this side.
    wide = snap(RULES["M1.d"] / PAD / 2 + 0.005)
    layout.rect("Metal1", snap(min(drains) - half), snap(pad_y - half), snap(pin_x + wide), snap(pad_y + half), "IB")
    via(layout, 1, pin_x, pad_y, "IB", below=(wide, half), above=(WIRE2, None))
    template.edge_pin(layout, "IB", pin_x, 0, snap(pad_y + RULES["V1.a"] / 2 + RULES["M2.c1"]), 1, IB_TAB, use="ANALOG")

    # capacitor on the left, its diffusions down to a VSS lane that reaches the ring
    vss_lane = snap(ib_lane + LANE + SPACE)
    capacitor_y = snap(vss_lane + LANE + SPACE - INSET)
    count = size["capacitor_fingers"]
    capacitor_length = size["capacitor_length"]
    pitch = finger_pitch(capacitor_length)
    span = count * pitch + RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    capacitor_x = snap(left + span / 2)
    capacitor = fingers(layout, "nmos", capacitor_x, capacitor_y, size["capacitor_finger_width"], capacitor_length,
                        ["VBN"] * count, ["VSS"] * (count + 1))
    check_fit(layout, "the capacitor", capacitor)
    capacitor_top = snap(capacitor.y1 - INSET)
    for x in capacitor.diffusions:
        column(layout, x, vss_lane, capacitor_top, "VSS")
    left_ring = ring_middles(layout)[0]
    lane(layout, left_ring, capacitor.diffusions[-1], vss_lane, "VSS")

    # join the capacitor's gates over the row, with a pad over its middle
    gate_pad = snap(capacitor_top + SPACE + half)
    ring_metal = ring_middles(layout)[2] - template.RING_METAL / 2
    require(gate_pad + half + SPACE <= ring_metal + 1e-9, "M1.b",
            f"{layout.name}: the capacitor's gate pad reaches y = {gate_pad + half:.3f} um, the ring's top strip allows "
            f"{ring_metal - SPACE:.3f} um")
    layout.rect("GatPoly", capacitor.gates[0] - capacitor_length / 2, snap(capacitor.y1 + RULES["Gat.d"]),
                capacitor.gates[-1] + capacitor_length / 2, snap(gate_pad + cut / 2 + RULES["Cnt.d"]))
    contact(layout, capacitor_x, gate_pad, 0)

    # filter on the right, Sal.d beside the capacitor, from the IB lane up to the VBN lane
    sal = size["filter_width"] / 2 + RULES["Sal.c"]
    filter_x = snap(max(capacitor.x1 + RULES["Sal.d"] + sal, capacitor.x1 + RULES["pSD.d"] + size["filter_width"] / 2 + RULES["Rppd.b"]))
    require(filter_x + size["filter_width"] / 2 + RULES["Rppd.b"] <= right + 1e-9, "pSD.d",
            f"{layout.name}: the filter reaches x = {filter_x + size['filter_width'] / 2 + RULES['Rppd.b']:.3f} um, the block holds {right:.3f} um")
    head = RULES["Rppd.c"] + RULES["Cnt.a"] + RULES["Cnt.d"]
    body = snap(max(reference.y1 + RULES["pSD.j"] + RULES["Rppd.b"], reference.y1 + RULES["Gat.c"] + RULES["Gat.b"]) + head)
    top_limit = ring_middles(layout)[2] - template.RING_WIDTH / 2 - template.RING_PSD - RULES["EXTB.c"]
    require(body + size["filter_length"] + head + RULES["Rppd.d"] <= top_limit + 1e-9, "EXTB.c",
            f"{layout.name}: a filter {size['filter_length']} um long reaches y = {body + size['filter_length'] + head + RULES['Rppd.d']:.3f} um, "
            f"the ring's implant allows {top_limit:.3f} um")
    bottom, top = rppd(layout, filter_x, body, size["filter_width"], size["filter_length"], ("IB", "VBN"))
    lane(layout, min(drains), filter_x, ib_lane, "IB")
    layout.rect("Metal1", bottom[0], ib_lane, bottom[2], bottom[3], "IB")

    # VBN from the capacitor's pad to the filter's top head, and its pin up to the top edge
    layout.rect("Metal1", snap(capacitor_x - half), snap(gate_pad - half), snap(filter_x + COLUMN / 2), snap(gate_pad + half), "VBN")
    column(layout, filter_x, gate_pad - half, top[3], "VBN")
    pin_x = snap(template.m2_track(round((capacitor_x + filter_x) / 2 / template.SITE_WIDTH - 0.5)))
    via(layout, 1, pin_x, gate_pad, "VBN", below=(None, half), above=(WIRE2, None))
    landing = RULES["V2.a"] / 2 + RULES["V2.c1"]
    tab = round((layout.height - landing) // template.TRACK_PITCH * template.TRACK_PITCH, 3)
    template.edge_pin(layout, "VBN", pin_x, snap(gate_pad - RULES["V1.a"] / 2 - RULES["M2.c1"]), layout.height, 1, tab,
                      "OUTPUT", use="ANALOG")
    return layout

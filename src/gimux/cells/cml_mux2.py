"""gimux_cml_mux2"""

from .. import template
from ..devices import finger_pitch, fingers, require, rppd, snap, via
from ..mcml import schematic
from ..tech import RULES

SITES = 30
ROWS = 5

# The block is a mirror image of itself about its middle, with Y and Y_N, A0 and A1_N, A1 and A0_N,
# S and S_N, N0 and N1 exchanged. So the A0 pair sits on the left and the A1 pair on the right,
# each with its true half on its own left, and the select pair has S_N on the left.
DATA_OFFSET = 3.84
LOAD_OFFSET = 0.96
VBN_OFFSET = 2.16

# Metal1 widths
COLUMN = RULES["Cnt.a"]
VIA_COLUMN = round(RULES["V1.a"] + 2 * RULES["V1.c"], 3)
LANE = 0.26
PAD = round(RULES["V1.a"] + 2 * RULES["V1.c1"], 3)
CAP = RULES["M1.c1"]
SPACE = RULES["M1.b"]

# half widths of Metal2 and Metal3 wires
WIRE2 = RULES["M2.a"] / 2
WIRE3 = RULES["M3.a"] / 2

# a contact column's Metal1 ends this far inside its Activ
INSET = RULES["Cnt.c"] - RULES["M1.c1"]

# template Metal3 tracks from the output lane of Y_N up to that of Y
LANE_TRACKS = 3

# Each net of a pair runs on its own Metal2 track, 0.72 from the pair's axis, and turns near the edge
# onto a short pin on the track beside the axis, so that the pins sit on adjacent tracks but run
# side by side over less than a micron. The turn is the pin's tab, on a LEF Metal3 track.
ROUTE = 0.72
VBN_TAB = 0.42
EDGE_TAB = 0.84


def sizes():
    """The sizing's devices in um, as the schematic reads them."""
    values = schematic.sizes(schematic.load())
    return {name: (value if name.endswith("_fingers") else schematic.um(value)) for name, value in values.items()}


def column(layout, x, y0, y1, net, width=COLUMN):
    layout.rect("Metal1", snap(x - width / 2), snap(y0), snap(x + width / 2), snap(y1), net)


def lane(layout, x0, x1, bottom, net):
    """A horizontal Metal1 lane from x0 to x1 over the columns, whose bottom is at y = bottom."""
    layout.rect("Metal1", snap(x0 - COLUMN / 2), snap(bottom), snap(x1 + COLUMN / 2), snap(bottom + LANE), net)


def contact(layout, x, y, poly_half):
    """A Cont at (x, y) in a GatPoly pad poly_half wide each way across x."""
    size, enclosure = RULES["Cnt.a"], RULES["Cnt.d"]
    half = max(size / 2 + enclosure, poly_half)
    layout.rect("GatPoly", snap(x - half), snap(y - size / 2 - enclosure), snap(x + half), snap(y + size / 2 + enclosure))
    layout.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def check_fit(layout, name, row):
    """Refuse a row whose Activ leaves the ring's interior; its gates keep pSD.j from the ring above and below."""
    left, bottom, right, top = layout.interior
    margin = RULES["pSD.j"] - RULES["pSD.d"]
    require(row.x0 >= left - 1e-9 and row.x1 <= right + 1e-9, "pSD.d",
            f"{layout.name}: {name} spans x = {row.x0:.3f} to {row.x1:.3f} um, the block holds {left:.3f} to {right:.3f} um")
    require(row.y0 >= bottom + margin - 1e-9 and row.y1 <= top - margin + 1e-9, "pSD.j",
            f"{layout.name}: {name} spans y = {row.y0:.3f} to {row.y1:.3f} um, the block holds {bottom + margin:.3f} to {top - margin:.3f} um")


def ring_middles(layout):
    """x of the middle of the ring's side strips, and y of its top strip."""
    strips = template.block_ring(layout.width, layout.height)
    return ((strips["left"][0] + strips["left"][2]) / 2, (strips["right"][0] + strips["right"][2]) / 2,
            (strips["top"][1] + strips["top"][3]) / 2)


def shorted_dummies(layout, row, lane_bottom, length):
    """Contact each end dummy's gate in the Metal1 lane below the row, which joins its diffusions.

    With gate, source and drain on one net, LVS drops the dummy as a shorted device; one whose gate
    is on VSS and whose diffusions are on the pair's source is kept as a device of its own.
    """
    y = snap(lane_bottom + LANE / 2)
    for x in (row.gates[0], row.gates[-1]):
        layout.rect("GatPoly", x - length / 2, y, x + length / 2, row.y0)
        contact(layout, x, y, length / 2)


def halves(count, source, true_drain, complement_drain, outer):
    """Diffusion nets of a pair of count fingers each way, a shared source in the middle and a dummy at each end."""
    true_half = [source if index % 2 == 0 else true_drain for index in range(count + 1)]
    complement_half = [source if index % 2 == 0 else complement_drain for index in range(count + 1)]
    return [outer] + true_half + complement_half[1:] + [outer]


def tail_nets(count, gate="VBN", drain="T"):
    gates = ["VSS"] + [gate] * count + ["VSS"]
    diffusion = ["VSS", "VSS"] + [drain if index % 2 else "VSS" for index in range(1, count)] + ["VSS", "VSS"]
    return gates, diffusion


def tail_row(layout, size, count, gate, drain, what):
    """Tail fingers over the VSS rail, as the tail and the bias cell's reference both draw them.

    The row has a dummy at each end, its gates are joined below it by a poly bar, each dummy gate
    is tied to the VSS columns beside it, and every VSS column runs down to the rail. Returns the
    row, its diffusion nets and the height of the bar's contacts.
    """
    middle, half, length = layout.width / 2, PAD / 2, size["tail_length"]
    pad_y = snap(template.RAIL_WIDTH / 2 + SPACE + half)
    bar = (snap(pad_y - RULES["Cnt.a"] / 2 - RULES["Cnt.d"]), snap(pad_y + RULES["Cnt.a"] / 2 + RULES["Cnt.d"]))
    row_y = snap(max(pad_y + RULES["Cnt.a"] / 2 + RULES["Cnt.e"], bar[1] + RULES["Gat.d"]))
    gate_nets, diffusion = tail_nets(count, gate, drain)
    row = fingers(layout, "nmos", middle, row_y, size["tail_finger_width"], length, gate_nets, diffusion)
    check_fit(layout, what, row)
    inner = row.gates[1:-1]
    layout.rect("GatPoly", inner[0] - length / 2, bar[0], inner[-1] + length / 2, bar[1])
    for x in inner:
        layout.rect("GatPoly", x - length / 2, bar[0], x + length / 2, row.y0)

    # tie each dummy gate to the VSS columns beside it, which run down to the rail
    for index in (0, len(row.gates) - 1):
        x = row.gates[index]
        layout.rect("GatPoly", x - length / 2, bar[0], x + length / 2, row.y0)
        contact(layout, x, pad_y, length / 2)
        outer, near = row.diffusions[index], row.diffusions[index + 1]
        layout.rect("Metal1", min(outer, near) - COLUMN / 2, 0, max(outer, near) + COLUMN / 2, snap(pad_y + RULES["Cnt.a"] / 2 + CAP), "VSS")
    for x, net in zip(row.diffusions, diffusion):
        if net == "VSS":
            column(layout, x, 0, snap(row.y1 - INSET), "VSS")
    return row, diffusion, pad_y


def build(values=None):
    size = values or sizes()
    layout = template.new_block("gimux_cml_mux2", SITES, ROWS)
    layout.complements = {"A0": "A0_N", "A1": "A1_N", "S": "S_N", "Y": "Y_N"}
    middle = layout.width / 2
    half = PAD / 2
    length = size["length"]

    # tail, its gates joined below the row by a poly bar with the VBN contact, clear of the VSS rail
    tail, tail_diffusion, pad_y = tail_row(layout, size, size["tail_fingers"], "VBN", "T", "the tail")
    vbn_x = snap(middle + VBN_OFFSET)
    # The VBN pad is widened to M1.d, because nothing else of VBN is on Metal1.
    contact(layout, vbn_x, pad_y, 0)
    wide = snap(RULES["M1.d"] / PAD / 2 + 0.005)
    via(layout, 1, vbn_x, pad_y, "VBN", below=(wide, half), above=(WIRE2, None))
    template.edge_pin(layout, "VBN", vbn_x, 0, snap(pad_y + RULES["V1.a"] / 2 + RULES["M2.c1"]), 1, VBN_TAB, use="ANALOG")

    # T columns up to the tail's T lane
    tail_top = snap(tail.y1 - INSET)
    tail_lane = snap(tail_top + SPACE)
    for x, net in zip(tail.diffusions, tail_diffusion):
        if net == "T":
            column(layout, x, tail.y0 + INSET, tail_lane + LANE, "T")
    tail_t = [x for x, net in zip(tail.diffusions, tail_diffusion) if net == "T"]
    lane(layout, tail_t[0], tail_t[-1], tail_lane, "T")

    # select pair above the tail, its pads between the two T lanes
    select_pad = snap(tail_lane + LANE + SPACE + half)
    select_lane = snap(select_pad + half + SPACE)
    select_y = snap(select_lane + LANE + SPACE - INSET)
    count = size["select_fingers"]
    gate_nets = ["T"] + ["S_N"] * count + ["S"] * count + ["T"]
    select_diffusion = halves(count, "T", "N0", "N1", "T")
    select = fingers(layout, "nmos", middle, select_y, size["select_finger_width"], length, gate_nets, select_diffusion)
    check_fit(layout, "the select pair", select)

    # join each half's gates below the row, with a pad under its innermost drain and a Via1 onto its pin
    bar_top = snap(select.y0 - RULES["Gat.d"])
    bar_bottom = snap(bar_top - RULES["Gat.a"])
    for name, side in (("S_N", -1), ("S", 1)):
        xs = [x for x, net in zip(select.gates, gate_nets) if net == name]
        layout.rect("GatPoly", min(xs) - length / 2, bar_bottom, max(xs) + length / 2, bar_top)
        for x in xs:
            layout.rect("GatPoly", x - length / 2, bar_bottom, x + length / 2, select.y0)
        x = snap(middle + side * finger_pitch(length))
        layout.rect("GatPoly", x - length / 2, select_pad, x + length / 2, bar_top)
        contact(layout, x, select_pad, 0)
        route = snap(middle + side * ROUTE)
        layout.rect("Metal1", snap(min(x, route) - half), snap(select_pad - half), snap(max(x, route) + half), snap(select_pad + half), name)
        via(layout, 1, route, select_pad, name, below=(half, half), above=(WIRE2, None))
        layout.rect("Metal2", route - WIRE2, EDGE_TAB, route + WIRE2, snap(select_pad + RULES["V1.a"] / 2 + RULES["M2.c1"]), name)
        edge_stub(layout, name, snap(middle + side * template.SITE_WIDTH / 2), route, side, EDGE_TAB, 0)

    # T columns down to the select's T lane, joined to the tail's lane at its ends
    select_top = snap(select.y1 - INSET)
    select_t = [x for x, net in zip(select.diffusions, select_diffusion) if net == "T"]
    for x in select_t:
        column(layout, x, select_lane, select_top, "T")
    lane(layout, select_t[0], select_t[-1], select_lane, "T")
    for x in (tail_t[0], tail_t[-1]):
        column(layout, x, tail_lane, select_lane + LANE, "T")

    # N0 and N1 columns up to their lanes over the row
    n_lane = snap(select_top + SPACE)
    for name in ("N0", "N1"):
        xs = [x for x, net in zip(select.diffusions, select_diffusion) if net == name]
        for x in xs:
            column(layout, x, select.y0 + INSET, n_lane + LANE, name)
        lane(layout, min(xs), max(xs), n_lane, name)

    shorted_dummies(layout, select, select_lane, length)

    # data pairs above, each source lane meeting the select's lane at its outer end
    data_lane = snap(n_lane + LANE + SPACE)
    data_y = snap(data_lane + LANE + SPACE - INSET)
    count = size["data_fingers"]
    outputs = {"Y_N": [], "Y": []}
    top_tab = round(round((layout.height - EDGE_TAB) / template.TRACK_PITCH) * template.TRACK_PITCH, 3)

    # output lanes on template Metal3 tracks about the middle of the data fingers, with their Via1 on the drains
    track = round((data_y + size["data_finger_width"] / 2 - template.m1_track(0)) / template.TRACK_PITCH - LANE_TRACKS / 2)
    y_n_lane, y_lane = round(template.m1_track(track), 3), round(template.m1_track(track + LANE_TRACKS), 3)
    landing = RULES["V1.a"] / 2 + RULES["V1.c1"]
    require(y_n_lane - landing >= data_y + INSET - 1e-9 and y_lane + landing <= data_y + size["data_finger_width"] - INSET + 1e-9,
            "V1.c1", f"{layout.name}: data fingers {size['data_finger_width']} um wide hold no Via1 on both output lanes, "
            f"{LANE_TRACKS} tracks apart")
    for name, complement, source, side in (("A0", "A0_N", "N0", -1), ("A1", "A1_N", "N1", 1)):
        axis = snap(middle + side * DATA_OFFSET)
        gate_nets = [source] + [name] * count + [complement] * count + [source]
        diffusion = halves(count, source, "Y_N", "Y", source)
        row = fingers(layout, "nmos", axis, data_y, size["data_finger_width"], length, gate_nets, diffusion)
        check_fit(layout, f"the {name} pair", row)
        data_top = snap(row.y1 - INSET)
        sources = [x for x, net in zip(row.diffusions, diffusion) if net == source]
        for x in sources:
            column(layout, x, data_lane, data_top, source)
        lane(layout, min(sources), max(sources), data_lane, source)
        shorted_dummies(layout, row, data_lane, length)
        outer = max((x for x, net in zip(select.diffusions, select_diffusion) if net == source), key=lambda x: abs(x - middle))
        column(layout, outer, n_lane, data_lane + LANE, source)

        # drains, each with a Via1 at both lane heights and Metal2 up to its Metal3 lane
        for x, net in zip(row.diffusions, diffusion):
            if net in ("Y", "Y_N"):
                column(layout, x, row.y0 + INSET, data_top, net, VIA_COLUMN)
                drop(layout, x, (y_n_lane, y_lane), net, outputs)

        # gates joined in a bar over the row, a pad over each drain and a Via1 onto each pin
        bar_bottom = snap(row.y1 + RULES["Gat.d"])
        gate_pad = snap(data_top + SPACE + half)
        for net, pin_side in ((name, -1), (complement, 1)):
            xs = [x for x, gate in zip(row.gates, gate_nets) if gate == net]
            layout.rect("GatPoly", min(xs) - length / 2, bar_bottom, max(xs) + length / 2, snap(bar_bottom + RULES["Gat.a"]))
            for x in xs:
                layout.rect("GatPoly", x - length / 2, row.y1, x + length / 2, bar_bottom)
            x = snap(sum(xs) / len(xs))
            layout.rect("GatPoly", x - length / 2, bar_bottom, x + length / 2, gate_pad)
            contact(layout, x, gate_pad, 0)
            route = snap(axis + pin_side * ROUTE)
            layout.rect("Metal1", snap(min(x, route) - half), snap(gate_pad - half), snap(max(x, route) + half), snap(gate_pad + half), net)
            via(layout, 1, route, gate_pad, net, below=(half, half), above=(WIRE2, None))
            pad_top = gate_pad + RULES["V1.a"] / 2 + RULES["M2.c1"]
            require(pad_top + RULES["M2.b"] <= top_tab - RULES["V2.a"] / 2 - RULES["V2.c1"] + 1e-9, "M2.b",
                    f"{layout.name}: the {net} pad's Metal2 reaches y = {pad_top:.3f} um, too near the pins' tabs at {top_tab} um")
            layout.rect("Metal2", route - WIRE2, snap(gate_pad - RULES["V1.a"] / 2 - RULES["M2.c1"]), route + WIRE2, top_tab, net)
            edge_stub(layout, net, snap(axis + pin_side * template.SITE_WIDTH / 2), route, pin_side, top_tab, layout.height)

    # matched loads side by side, their bottom heads on the Y_N lane's height
    body = snap(y_n_lane + RULES["Rppd.c"] + RULES["Cnt.a"] / 2)
    top_limit = ring_middles(layout)[2] - template.RING_WIDTH / 2 - template.RING_PSD - RULES["EXTB.c"]
    head = RULES["Rppd.c"] + RULES["Cnt.a"] + RULES["Cnt.d"] + RULES["Rppd.d"]
    require(body + size["load_length"] + head <= top_limit + 1e-9, "EXTB.c",
            f"{layout.name}: the loads, {size['load_length']} um long over the output lanes, reach y = "
            f"{body + size['load_length'] + head:.3f} um, and the ring's implant allows {top_limit:.3f} um")
    # The VDD via sits on a Metal1 stub below the rail, M1.b over the ring's top strip, so its Metal2 stays inside the outline.
    vdd_via = snap(ring_middles(layout)[2] + template.RING_METAL / 2 + SPACE + half)
    for net, side in (("Y_N", -1), ("Y", 1)):
        x = snap(middle + side * LOAD_OFFSET)
        bottom, top = rppd(layout, x, body, size["load_width"], size["load_length"], (net, "VDD"))

        # the output's own track from the bottom head, with its Via2 onto the output's lane
        route = snap(middle + side * ROUTE)
        require(bottom[0] + half <= route <= bottom[2] - half, "V1.c1",
                f"{layout.name}: the head of a load {size['load_width']} um wide holds no Via1 at x = {route}")
        layout.rect("Via1", route - RULES["V1.a"] / 2, y_n_lane - RULES["V1.a"] / 2, route + RULES["V1.a"] / 2, y_n_lane + RULES["V1.a"] / 2)
        lane_y = y_n_lane if net == "Y_N" else y_lane
        layout.rect("Via2", route - RULES["V2.a"] / 2, lane_y - RULES["V2.a"] / 2, route + RULES["V2.a"] / 2, lane_y + RULES["V2.a"] / 2)
        layout.rect("Metal2", route - WIRE2, snap(y_n_lane - RULES["V1.a"] / 2 - RULES["M2.c1"]), route + WIRE2, top_tab, net)
        outputs[net].append(route)
        function = "(S&A1)|(!S&A0)" if net == "Y" else "!((S&A1)|(!S&A0))"
        edge_stub(layout, net, snap(middle + side * template.SITE_WIDTH / 2), route, side, top_tab, layout.height,
                  "OUTPUT", function)

        # reach the VDD rail in Metal2 from the outer end of the top head, over the ring's top strip
        vdd_x = snap(top[0] + half if side < 0 else top[2] - half)
        vdd_y = (top[1] + top[3]) / 2
        via(layout, 1, vdd_x, vdd_y, "VDD", below=(half, (top[3] - top[1]) / 2))
        layout.rect("Metal1", snap(vdd_x - half), vdd_via - half, snap(vdd_x + half), layout.height, "VDD")
        via(layout, 1, vdd_x, vdd_via, "VDD", below=(half, half))
        layout.rect("Metal2", snap(vdd_x - WIRE2), snap(vdd_y - RULES["V1.a"] / 2 - RULES["M2.c1"]),
                    snap(vdd_x + WIRE2), snap(vdd_via + RULES["V1.a"] / 2 + RULES["M2.c1"]), "VDD")

    # Metal3 lanes of the outputs across both pairs
    reach = RULES["V2.a"] / 2 + RULES["M3.c1"]
    for net, y in (("Y_N", y_n_lane), ("Y", y_lane)):
        xs = outputs[net]
        layout.rect("Metal3", snap(min(xs) - reach), snap(y - WIRE3), snap(max(xs) + reach), snap(y + WIRE3), net)

    return layout


def drop(layout, x, heights, net, outputs):
    """Via1 at each lane height on a drain, Metal2 over them, and a Via2 onto the net's Metal3 lane."""
    size = RULES["V1.a"]
    for y in heights:
        layout.rect("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    reach = size / 2 + RULES["M2.c1"]
    layout.rect("Metal2", snap(x - WIRE2), snap(min(heights) - reach), snap(x + WIRE2), snap(max(heights) + reach), net)
    y = heights[0] if net == "Y_N" else heights[-1]
    layout.rect("Via2", x - RULES["V2.a"] / 2, y - RULES["V2.a"] / 2, x + RULES["V2.a"] / 2, y + RULES["V2.a"] / 2)
    outputs[net].append(x)


def edge_stub(layout, name, x, route, side, tab_y, edge, direction="INPUT", function=""):
    """A short pin at x from the edge at y = edge to its tab at tab_y, the tab running on to the net's own track at route."""
    landing = RULES["V2.a"] / 2 + RULES["V2.c1"]
    y0, y1 = (edge, snap(tab_y + landing)) if edge < tab_y else (snap(tab_y - landing), edge)
    template.edge_pin(layout, name, x, y0, y1, side, tab_y, direction, function=function, reach=route)

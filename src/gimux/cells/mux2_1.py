"""gimux_mux2_1"""

from .. import template as t
from ..tech import RULES
from ..devices import contact_column, metal1, poly_pad, transistor_row, via1

SITES = 11

# gate columns: N gates S Sb A0 A1 S NET6, P gates S S A0 A1 SB NET6
GATES = [0.89, 1.68, 2.16, 3.12, 3.60, 4.11]
NMOS_NETS = ["S", "SB", "A0", "A1", "S", "NET6"]
PMOS_NETS = ["S", "S", "A0", "A1", "SB", "NET6"]

# diffusion columns with contacts
SB_DRAIN, RAIL_LEFT, NET6_DRAIN, RAIL_RIGHT, OUTPUT = 0.50, 1.285, 2.64, 3.855, 4.50
ACTIV_X = (0.35, 4.65)

NMOS_Y = (0.51, 1.25)
PMOS_Y = (2.93, 4.05)
NMOS_PAD_Y = 1.47
PMOS_PAD_Y = 2.71
NMOS_LANE = (0.97, 1.13)
PMOS_LANE = (3.41, 3.57)
SELECT_TRACK = (2.21, 2.37)


def build():
    layout = t.new_cell("gimux_mux2_1", SITES)
    layout.footprint = "mux2"
    width = layout.width
    low, high = 0.08, 0.13

    # transistor rows
    transistor_row(layout, "nmos", *ACTIV_X, *NMOS_Y, GATES)
    transistor_row(layout, "pmos", *ACTIV_X, *PMOS_Y, GATES)
    layout.rect("pSD", t.SIDE_PSD, t.PMOS_PSD[0], width - t.SIDE_PSD, t.PMOS_PSD[1])

    # gate pads
    for x, net in zip(GATES, NMOS_NETS):
        poly_pad(layout, x, NMOS_PAD_Y, net)
    for x, net in zip(GATES, PMOS_NETS):
        poly_pad(layout, x, PMOS_PAD_Y, net)

    # NMOS diffusion contacts
    for x in (SB_DRAIN, NET6_DRAIN, OUTPUT):
        contact_column(layout, x, NMOS_Y[0] + 0.07, NMOS_Y[1] - 0.07)
    for x in (RAIL_LEFT, RAIL_RIGHT):
        contact_column(layout, x, NMOS_Y[0] + 0.07, NMOS_Y[0] + 0.23)
        metal1(layout, x - low, 0, x + low, NMOS_Y[0] + 0.28, "VSS")

    # PMOS diffusion contacts
    for x in (SB_DRAIN, OUTPUT):
        contact_column(layout, x, PMOS_Y[0] + 0.07, PMOS_Y[1] - 0.07)
    contact_column(layout, NET6_DRAIN, PMOS_Y[0] + 0.07, PMOS_Y[0] + 0.23)
    for x in (RAIL_LEFT, RAIL_RIGHT):
        contact_column(layout, x, PMOS_Y[1] - 0.25, PMOS_Y[1] - 0.09)
        metal1(layout, x - low, PMOS_Y[1] - 0.30, x + low, t.HEIGHT, "VDD")

    # select inverter output, both drains and both gates
    metal1(layout, SB_DRAIN - low, NMOS_Y[0] + 0.02, SB_DRAIN + low, PMOS_Y[1] - 0.02, "SB")
    metal1(layout, SB_DRAIN - low, NMOS_LANE[0], GATES[1] + low, NMOS_LANE[1], "SB")
    metal1(layout, GATES[1] - low, NMOS_LANE[0], GATES[1] + low, NMOS_PAD_Y + high, "SB")
    metal1(layout, SB_DRAIN - low, PMOS_LANE[0], GATES[4] + low, PMOS_LANE[1], "SB")
    metal1(layout, GATES[4] - low, PMOS_PAD_Y - high, GATES[4] + low, PMOS_LANE[1], "SB")

    # select input
    metal1(layout, GATES[0] - low, NMOS_PAD_Y - high, GATES[0] + low, PMOS_PAD_Y + high, "S")
    metal1(layout, GATES[0] - low, SELECT_TRACK[0], GATES[4] + low, SELECT_TRACK[1], "S")
    metal1(layout, GATES[4] - low, NMOS_PAD_Y - high, GATES[4] + low, SELECT_TRACK[1], "S")
    metal1(layout, GATES[0], PMOS_PAD_Y - high, GATES[1], PMOS_PAD_Y + high, "S")

    # inner node, to the output inverter gates
    # the drain strap is as wide as the via landing, so that no notch is left between them
    strap = RULES["V1.a"] / 2 + RULES["V1.c1"]
    metal1(layout, NET6_DRAIN - strap, NMOS_Y[0] + 0.02, NET6_DRAIN + strap, NMOS_Y[1] - 0.02, "NET6")
    metal1(layout, NET6_DRAIN - strap, NMOS_LANE[0], GATES[5] + low, NMOS_LANE[1], "NET6")
    metal1(layout, GATES[5] - low, NMOS_LANE[0], GATES[5] + low, NMOS_PAD_Y + high, "NET6")
    metal1(layout, GATES[5] - low, NMOS_PAD_Y - high, GATES[5] + low, PMOS_PAD_Y + high, "NET6")
    net6_low, net6_high = 0.78, PMOS_Y[0] + 0.15
    via1(layout, NET6_DRAIN, net6_low, "NET6", widen=0)
    via1(layout, NET6_DRAIN, net6_high, "NET6", widen=0)
    layout.rect("Metal2", NET6_DRAIN - 0.10, net6_low, NET6_DRAIN + 0.10, net6_high, "NET6")
    # The upper landing sits between the A0 and A1 pads, so it can't widen there (M1.b);
    # a shelf above the pads brings it to M1.d.
    pad_top = PMOS_PAD_Y + strap
    layout.rect("Metal1", NET6_DRAIN - strap, pad_top + RULES["M1.b"], NET6_DRAIN + strap + 0.05, net6_high + strap, "NET6")

    # data inputs on Metal2
    for x, name in ((GATES[2], "A0"), (GATES[3], "A1")):
        via1(layout, x, NMOS_PAD_Y, name)
        via1(layout, x, PMOS_PAD_Y, name)
        layout.rect("Metal2", x - 0.10, NMOS_PAD_Y, x + 0.10, PMOS_PAD_Y, name)
        layout.pin(name, "Metal2", [(x - 0.10, NMOS_PAD_Y - 0.145, x + 0.10, PMOS_PAD_Y + 0.145)])

    # output
    metal1(layout, OUTPUT - low, NMOS_Y[0] + 0.02, OUTPUT + low, PMOS_Y[1] - 0.02, "X")
    metal1(layout, OUTPUT - low, 1.80, OUTPUT + 0.205, 2.40, "X")

    # pins on Metal1
    layout.pin("S", "Metal1", [(GATES[0] - low, SELECT_TRACK[0], GATES[4] + low, SELECT_TRACK[1])])
    layout.pin("X", "Metal1", [(OUTPUT - low, 1.80, OUTPUT + 0.205, 2.40)], "OUTPUT", function="(!S&A0)|(S&A1)")
    return layout

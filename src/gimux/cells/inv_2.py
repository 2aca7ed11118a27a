"""gimux_inv_2"""

from .. import template
from ..devices import contact_column, metal1, poly_pad, transistor_row
from ..grid import Grid
from ..tech import RULES

SITES = 5
COLUMNS = 5
NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.12

# place each row's gate pads between the row and its inner tap strip
PAD_HALF = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
NMOS_Y = (template.NMOS_BOTTOM, round(template.NMOS_BOTTOM + NMOS_WIDTH, 3))
NMOS_PAD_Y = round(NMOS_Y[1] + RULES["Gat.d"] + PAD_HALF, 3)
PMOS_PAD_Y = round(template.NTAP_INNER[1] + RULES["Gat.d"] + PAD_HALF, 3)
PMOS_BOTTOM = round(PMOS_PAD_Y + PAD_HALF + RULES["Gat.d"], 3)
PMOS_Y = (PMOS_BOTTOM, round(PMOS_BOTTOM + PMOS_WIDTH, 3))

# Metal1 straps are as wide as a pad's Metal1
STRAP = RULES["Cnt.a"] / 2 + RULES["M1.c1"]

# the output's Via1 landings sit on this Metal1 lane in the middle band
OUTPUT_LANE = 5

# A source or drain column below or above a pad stops its contacts where the Metal1 keeps M1.b from the pad.
CLEAR = STRAP + RULES["M1.b"] + RULES["M1.c1"]


def contacts(layout, x, y0, y1):
    """Contacts from y0 to y1 on Activ, and their Metal1 end caps."""
    contact_column(layout, x, y0, y1)
    return y0 - RULES["M1.c1"], y1 + RULES["M1.c1"]


def build():
    layout = template.new_cell("gimux_inv_2", SITES)
    layout.footprint = "inv"
    layout.drive = 2
    grid = Grid.centred(layout, COLUMNS)
    left, drain, right = (grid.diffusion(index) for index in range(3))
    gates = [grid.gate(index) for index in range(grid.gates)]
    edge = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    activ = (left - edge, right + edge)
    inset = RULES["Cnt.c"]

    # draw two fingers in each row around a shared drain
    transistor_row(layout, "nmos", *activ, *NMOS_Y, gates, ["A", "A"], ["VSS", "Y", "VSS"])
    transistor_row(layout, "pmos", *activ, *PMOS_Y, gates, ["A", "A"], ["VDD", "Y", "VDD"])
    layout.rect("pSD", template.SIDE_PSD, template.PMOS_PSD[0], layout.width - template.SIDE_PSD, template.PMOS_PSD[1])

    # join the fingers in poly, with one pad per row over the left source column
    # The pad is widened to the first finger, because the gap between them would be a Gat.b notch.
    bar = RULES["Gat.a"] / 2
    for y in (NMOS_PAD_Y, PMOS_PAD_Y):
        layout.rect("GatPoly", left, y - bar, gates[-1] + bar, y + bar)
        layout.rect("GatPoly", left, y - PAD_HALF, gates[0] + bar, y + PAD_HALF)
        poly_pad(layout, left, y, "A")

    # tie the sources to the rails
    _, top = contacts(layout, left, NMOS_Y[0] + inset, NMOS_PAD_Y - CLEAR)
    metal1(layout, left - STRAP, 0, left + STRAP, top, "VSS")
    _, top = contacts(layout, right, NMOS_Y[0] + inset, NMOS_Y[1] - inset)
    metal1(layout, right - STRAP, 0, right + STRAP, top, "VSS")
    bottom, _ = contacts(layout, left, PMOS_PAD_Y + CLEAR, PMOS_Y[1] - inset)
    metal1(layout, left - STRAP, bottom, left + STRAP, template.HEIGHT, "VDD")
    bottom, _ = contacts(layout, right, PMOS_Y[0] + inset, PMOS_Y[1] - inset)
    metal1(layout, right - STRAP, bottom, right + STRAP, template.HEIGHT, "VDD")

    # join the shared drains into the output
    low, _ = contacts(layout, drain, NMOS_Y[0] + inset, NMOS_Y[1] - inset)
    _, high = contacts(layout, drain, PMOS_Y[0] + inset, PMOS_Y[1] - inset)
    output = (drain - STRAP, low, drain + STRAP, high)
    metal1(layout, *output, "Y")

    # join both pads into the input over the left column
    wire = (left - STRAP, NMOS_PAD_Y - STRAP, left + STRAP, PMOS_PAD_Y + STRAP)
    metal1(layout, *wire, "A")

    # reach a Metal2 track of both grids from the input's NMOS pad and from the output in the middle band
    x0, x1 = template.landing_reach(template.both_tracks(left, -1))
    metal1(layout, x0, NMOS_PAD_Y - STRAP, x1, NMOS_PAD_Y + STRAP, "A")
    x0, x1 = template.landing_reach(template.both_tracks(drain, 1))
    y = Grid.lane(OUTPUT_LANE)
    metal1(layout, x0, y - STRAP, x1, y + STRAP, "Y")

    # add the pins on Metal1
    layout.pin("A", "Metal1", [wire])
    layout.pin("Y", "Metal1", [output], "OUTPUT", function="!A")
    return layout

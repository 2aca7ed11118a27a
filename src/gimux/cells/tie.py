"""gimux_tie"""

from .. import template
from ..devices import metal1, poly_pad, transistor_row
from ..grid import Grid
from ..tech import RULES
from .inv_2 import CLEAR, NMOS_PAD_Y, NMOS_Y, PMOS_PAD_Y, PMOS_Y, STRAP, contacts

SITES = 5
COLUMNS = 5


def build():
    layout = template.new_cell("gimux_tie", SITES)
    layout.footprint = "tie"
    grid = Grid.centred(layout, COLUMNS)
    left, middle, right = (grid.diffusion(index) for index in range(3))
    low_gate, high_gate = grid.gate(0), grid.gate(1)
    edge = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    activ = (left - edge, right + edge)
    inset = RULES["Cnt.c"]
    wire = RULES["M1.a"] / 2

    # draw the left gates on the low node and the right gates on the high node
    transistor_row(layout, "nmos", *activ, *NMOS_Y, [low_gate, high_gate], ["NL", "PH"], ["NL", "VSS", "LO"])
    transistor_row(layout, "pmos", *activ, *PMOS_Y, [low_gate, high_gate], ["NL", "PH"], ["HI", "VDD", "PH"])
    layout.rect("pSD", template.SIDE_PSD, template.PMOS_PSD[0], layout.width - template.SIDE_PSD, template.PMOS_PSD[1])
    for y in (NMOS_PAD_Y, PMOS_PAD_Y):
        poly_pad(layout, low_gate, y, "NL")
        poly_pad(layout, high_gate, y, "PH")

    # tie the shared sources to the rails, clear of the pads
    _, top = contacts(layout, middle, NMOS_Y[0] + inset, NMOS_PAD_Y - CLEAR)
    metal1(layout, middle - STRAP, 0, middle + STRAP, top, "VSS")
    bottom, _ = contacts(layout, middle, PMOS_PAD_Y + CLEAR, PMOS_Y[1] - inset)
    metal1(layout, middle - STRAP, bottom, middle + STRAP, template.HEIGHT, "VDD")

    # join the diode NMOS drain and gate, the low node, to the HI PMOS gate
    bottom, _ = contacts(layout, left, NMOS_Y[0] + inset, NMOS_Y[1] - inset)
    metal1(layout, left - STRAP, bottom, left + STRAP, NMOS_PAD_Y + STRAP, "NL")
    metal1(layout, left - STRAP, NMOS_PAD_Y - STRAP, low_gate, NMOS_PAD_Y + STRAP, "NL")
    metal1(layout, low_gate - wire, NMOS_PAD_Y, low_gate + wire, PMOS_PAD_Y, "NL")

    # join the diode PMOS drain and gate, the high node, to the LO NMOS gate
    _, top = contacts(layout, right, PMOS_Y[0] + inset, PMOS_Y[1] - inset)
    metal1(layout, right - STRAP, PMOS_PAD_Y - STRAP, right + STRAP, top, "PH")
    metal1(layout, high_gate, PMOS_PAD_Y - STRAP, right + STRAP, PMOS_PAD_Y + STRAP, "PH")
    metal1(layout, high_gate - wire, NMOS_PAD_Y, high_gate + wire, PMOS_PAD_Y, "PH")

    # strap the outputs, clear of the pads
    bottom, top = contacts(layout, left, PMOS_PAD_Y + CLEAR, PMOS_Y[1] - inset)
    high = (left - STRAP, bottom, left + STRAP, top)
    metal1(layout, *high, "HI")
    bottom, top = contacts(layout, right, NMOS_Y[0] + inset, NMOS_PAD_Y - CLEAR)
    low = (right - STRAP, bottom, right + STRAP, top)
    metal1(layout, *low, "LO")

    # reach a Metal2 track of both grids from each output strap
    for net, x, side, strap in (("HI", left, -1, high), ("LO", right, 1, low)):
        x0, x1 = template.landing_reach(template.both_tracks(x, side))
        y = (strap[1] + strap[3]) / 2
        metal1(layout, x0, round(y - STRAP, 3), x1, round(y + STRAP, 3), net)

    # add the pins on Metal1
    layout.pin("HI", "Metal1", [high], "OUTPUT", function="1")
    layout.pin("LO", "Metal1", [low], "OUTPUT", function="0")
    return layout

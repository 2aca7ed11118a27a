"""gimux_tbuf_8"""

from .. import template
from ..devices import contact_column, metal1, poly_pad, transistor_row, via1
from ..grid import HALF_PITCH, Grid
from ..tech import RULES

SITES = 18
COLUMNS = 31
FINGERS = 8

# Gate and diffusion columns, counted from the left. The N and P gates of a predriver
# column share their input; the break column holds no gate and separates two Activ strips.
INVERTER, NAND_EN, NAND_A, BREAK, NOR_A, NOR_ENB, BARS = range(7)
OUTPUT_RAIL = 7
ACTIV_STRIPS = [(0, 3), (4, 6), (OUTPUT_RAIL, OUTPUT_RAIL + FINGERS)]

# gate and diffusion nets of each strip, NMOS then PMOS; the output rails and Z alternate
STRIP_NETS = [
    ((["EN", "EN", "A"], ["ENB", "VSS", "N1", "PG"]), (["EN", "EN", "A"], ["ENB", "VDD", "PG", "VDD"])),
    ((["A", "ENB"], ["VSS", "NG", "VSS"]), (["A", "ENB"], ["VDD", "P1", "NG"])),
    ((["NG"] * FINGERS, ["Z" if finger % 2 else "VSS" for finger in range(FINGERS + 1)]),
     (["PG"] * FINGERS, ["Z" if finger % 2 else "VDD" for finger in range(FINGERS + 1)])),
]

CONTACT = RULES["Cnt.a"]
ENCLOSE = RULES["Cnt.c"]
CAP = RULES["M1.c1"]
SPACE = RULES["M1.b"]
WIRE = RULES["M1.a"]
HALF = WIRE / 2
PAD = CONTACT / 2 + CAP
LANDING = RULES["V1.a"] / 2 + RULES["V1.c1"]
M2_HALF = RULES["M2.a"] / 2
POLY_PAD = CONTACT / 2 + RULES["Cnt.d"]

# Both rows end Cnt.e from the pad contacts. The PMOS row is taller than the mux's so
# that the PG lane fits between the landings at its foot and the contacts at its head.
N_PAD = Grid.lane(3)
P_PAD = Grid.lane(6)
NMOS_Y = (template.NMOS_BOTTOM, N_PAD - CONTACT / 2 - RULES["Cnt.e"])
PMOS_Y = (P_PAD + CONTACT / 2 + RULES["Cnt.e"], 4.19)

# contact spans in the NMOS row: full, below a pad or landing, and one contact at the foot
N_FULL = (NMOS_Y[0] + ENCLOSE, NMOS_Y[1] - ENCLOSE)
N_LOW = (N_FULL[0], N_FULL[0] + CONTACT)
N_LOW_TOP = N_LOW[1] + CAP
N_UNDER_PAD = (N_FULL[0], N_PAD - LANDING - SPACE - CAP)

# contact spans in the PMOS row: full, above a pad or landing, and one contact at the head
P_FULL = (PMOS_Y[0] + ENCLOSE, PMOS_Y[1] - ENCLOSE)
P_OVER_PAD = (P_PAD + LANDING + SPACE + CAP, P_FULL[1])
P_HIGH = (P_FULL[1] - CONTACT, P_FULL[1])
P_HIGH_BOTTOM = P_HIGH[0] - CAP

# the ENB lane runs under the NMOS pads, the PG lane over the low PMOS landings
ENB_LANE = (N_LOW_TOP + SPACE, N_PAD - PAD - SPACE)
P_LANDING = P_OVER_PAD[0] - CAP + LANDING
PG_LANE = (P_LANDING + LANDING + SPACE, P_LANDING + LANDING + SPACE + WIRE)
N_LANDING = N_LOW_TOP - LANDING

# ENB turns into the inverter's PMOS drain just above the pads
ENB_JOG = (P_PAD + PAD + SPACE, P_PAD + PAD + SPACE + WIRE)

# Z block between the output rails, over the GatPoly bars
Z_BLOCK = (N_FULL[1] + CAP + SPACE, P_FULL[0] - CAP - SPACE)

# Metal2 hops cross the middle band here, clear of each other
HOP = (1.90, 2.10)

# side growth that brings a lone via landing to M1.d
WIDEN = 0.015


def column_metal(layout, x, y0, y1, net):
    return metal1(layout, x - HALF, y0, x + HALF, y1, net)


def nmos_contacts(layout, x, span, net, to_rail=False):
    contact_column(layout, x, *span)
    if to_rail:
        return column_metal(layout, x, 0, span[1] + CAP, net)
    return column_metal(layout, x, span[0] - CAP, span[1] + CAP, net)


def pmos_contacts(layout, x, span, net, to_rail=False):
    contact_column(layout, x, *span)
    if to_rail:
        return column_metal(layout, x, span[0] - CAP, template.HEIGHT, net)
    return column_metal(layout, x, span[0] - CAP, span[1] + CAP, net)


def build():
    layout = template.new_cell("gimux_tbuf_8", SITES)
    layout.footprint = "tbuf"
    layout.drive = 8
    layout.drivers = {"Z": ("PG", "NG")}
    width = layout.width
    grid = Grid.centred(layout, COLUMNS)
    gate, diffusion = grid.gate, grid.diffusion
    # outside the first diffusion column, where ENB crosses between the halves
    edge = round(diffusion(0) - HALF_PITCH, 3)
    output_gates = [gate(BARS + 1 + finger) for finger in range(FINGERS)]

    # transistor rows, one Activ strip per block
    for (first, last), (nmos, pmos) in zip(ACTIV_STRIPS, STRIP_NETS):
        x0, x1 = diffusion(first) - CONTACT / 2 - ENCLOSE, diffusion(last) + CONTACT / 2 + ENCLOSE
        gates = [gate(index) for index in range(first, last)]
        transistor_row(layout, "nmos", x0, x1, *NMOS_Y, gates, *nmos)
        transistor_row(layout, "pmos", x0, x1, *PMOS_Y, gates, *pmos)
    layout.rect("pSD", template.SIDE_PSD, template.PMOS_PSD[0], width - template.SIDE_PSD, template.PMOS_PSD[1])

    # predriver gate pads
    nets = {INVERTER: "EN", NAND_EN: "EN", NAND_A: "A", NOR_A: "A", NOR_ENB: "ENB"}
    for index, net in nets.items():
        poly_pad(layout, gate(index), N_PAD, net)
        poly_pad(layout, gate(index), P_PAD, net)

    # output gates joined in GatPoly bars, contacted in the bar column
    for y in (N_PAD, P_PAD):
        layout.rect("GatPoly", gate(BARS) - POLY_PAD, y - POLY_PAD, output_gates[-1] + RULES["Gat.a"] / 2, y + POLY_PAD)
    poly_pad(layout, gate(BARS), N_PAD, "NG")
    poly_pad(layout, gate(BARS), P_PAD, "PG")

    # enable inverter: EN to ENB
    nmos_contacts(layout, diffusion(0), N_UNDER_PAD, "ENB")
    pmos_contacts(layout, diffusion(0), (ENB_JOG[0] + CAP, P_FULL[1]), "ENB")
    nmos_contacts(layout, diffusion(1), N_LOW, "VSS", to_rail=True)
    pmos_contacts(layout, diffusion(1), (ENB_JOG[0] + CAP, P_FULL[1]), "VDD", to_rail=True)

    # NAND2: PG from A and EN
    pmos_contacts(layout, diffusion(2), P_OVER_PAD, "PG")
    contact_column(layout, diffusion(3), *N_LOW)
    via1(layout, diffusion(3), N_LANDING, "PG", widen=WIDEN)
    pmos_contacts(layout, diffusion(3), P_HIGH, "VDD", to_rail=True)

    # NOR2: NG from A and ENB
    nmos_contacts(layout, diffusion(4), N_LOW, "VSS", to_rail=True)
    pmos_contacts(layout, diffusion(4), P_HIGH, "VDD", to_rail=True)
    contact_column(layout, diffusion(5), *N_LOW)
    via1(layout, diffusion(5), N_LANDING, "NG", widen=WIDEN)
    nmos_contacts(layout, diffusion(6), N_LOW, "VSS", to_rail=True)
    contact_column(layout, diffusion(6), *P_HIGH)
    ng_top = (P_HIGH[0] + P_HIGH[1]) / 2
    via1(layout, diffusion(6), ng_top, "NG", widen=WIDEN)

    # output stage: rails and Z alternate, the Z columns cross the cell
    for finger in range(FINGERS + 1):
        x = diffusion(OUTPUT_RAIL + finger)
        if finger % 2:
            nmos_contacts(layout, x, N_FULL, "Z")
            pmos_contacts(layout, x, P_FULL, "Z")
            column_metal(layout, x, N_FULL[0] - CAP, P_FULL[1] + CAP, "Z")
        else:
            first = finger == 0
            nmos_contacts(layout, x, N_UNDER_PAD if first else N_FULL, "VSS", to_rail=True)
            pmos_contacts(layout, x, P_HIGH if first else P_FULL, "VDD", to_rail=True)

    # ENB: down the left edge, under the NMOS pads, up into the NOR2 gate column
    metal1(layout, edge - HALF, ENB_LANE[0], gate(NOR_ENB) + HALF, ENB_LANE[1], "ENB")
    metal1(layout, edge - HALF, ENB_LANE[0], edge + HALF, ENB_JOG[1], "ENB")
    layout.rect("Metal1", edge - HALF, ENB_JOG[0], diffusion(0), ENB_JOG[1], "ENB")
    column_metal(layout, gate(NOR_ENB), ENB_LANE[0], P_PAD, "ENB")

    # EN and A: pad straps in both rows, joined across the middle band
    for left, right, join, net in ((INVERTER, NAND_EN, INVERTER, "EN"), (NAND_A, NOR_A, BREAK, "A")):
        for y in (N_PAD, P_PAD):
            metal1(layout, gate(left) - PAD, y - PAD, gate(right) + PAD, y + PAD, net)
        column_metal(layout, gate(join), N_PAD, P_PAD, net)

    # PG: NAND2 drain over to the bar column in the PG lane, down to the bar
    metal1(layout, diffusion(2) - HALF, PG_LANE[0], gate(BARS) + HALF, PG_LANE[1], "PG")
    column_metal(layout, gate(BARS), P_PAD, PG_LANE[1], "PG")
    via1(layout, diffusion(2), P_LANDING, "PG", widen=0)
    hop(layout, [(diffusion(3), N_LANDING), (diffusion(2), P_LANDING)], "PG")

    # NG: both NOR2 drains to the bar contact by a Metal2 hop
    layout.rect("Metal1", gate(BARS) - HALF, N_PAD, gate(BARS) + HALF, N_PAD + 0.33, "NG")
    via1(layout, gate(BARS), N_PAD, "NG", widen=0)
    hop(layout, [(diffusion(5), N_LANDING), (diffusion(6), ng_top), (gate(BARS), N_PAD)], "NG")

    # Z: a block over the bars joins the crossing columns
    z_left, z_right = diffusion(OUTPUT_RAIL + 1) - HALF, diffusion(OUTPUT_RAIL + FINGERS - 1) + HALF
    z_block = (z_left, Z_BLOCK[0], z_right, Z_BLOCK[1])
    metal1(layout, *z_block, "Z")

    # pins
    layout.pin("EN", "Metal1", [(gate(INVERTER) - PAD, N_PAD - PAD, gate(NAND_EN) + PAD, N_PAD + PAD)])
    layout.pin("A", "Metal1", [(gate(NAND_A) - PAD, N_PAD - PAD, gate(NOR_A) + PAD, N_PAD + PAD)])
    layout.pin("Z", "Metal1", [z_block], "OUTPUT", function="A", three_state="!EN")
    return layout


def hop(layout, landings, net):
    """Metal2 from each landing to a common band in the middle of the cell."""
    xs = [x for x, _ in landings]
    layout.rect("Metal2", min(xs) - M2_HALF, HOP[0], max(xs) + M2_HALF, HOP[1], net)
    for x, y in landings:
        end = y - LANDING if y < HOP[0] else y + LANDING
        layout.rect("Metal2", x - M2_HALF, min(end, HOP[0]), x + M2_HALF, max(end, HOP[1]), net)

"""gimux_mux2_1"""

from .. import template
from ..devices import contact_column, poly_pad, require, transistor_row, via1
from ..grid import Grid
from ..tech import RULES

SITES = 10
COLUMNS = 13

# gate columns: select inverter, SB or S with A0, A0, A1, S or SB with A1, output inverter
NMOS_NETS = ["S", "SB", "A0", "A1", "S", "NET6"]
PMOS_NETS = ["S", "S", "A0", "A1", "SB", "NET6"]
SELECT, LEFT_STACK, DATA0, DATA1, RIGHT_STACK, INNER = range(6)

# diffusion nets from left to right
NMOS_DIFFUSION = ["SB", "VSS", "N1", "NET6", "N3", "VSS", "X"]
PMOS_DIFFUSION = ["SB", "VDD", "P4", "NET6", "P5", "VDD", "X"]

# diffusion columns with contacts; 2 and 4 are the stack nodes N1/P4 and N3/P5
SB_DRAIN, RAIL_LEFT, NET6_DRAIN, RAIL_RIGHT, OUTPUT = 0, 1, 3, 5, 6

NMOS_Y = (0.51, 1.25)
PMOS_Y = (2.93, 4.05)
NMOS_PAD_Y = 1.47
PMOS_PAD_Y = 2.71

# Metal1 lanes
NMOS_LANE = 2
SELECT_LANE = 4
PMOS_LANE = 7
HOP_LANE = 8

# half a lane wire, half a via landing, and the space from a wire to the next contact
LANE_HALF = RULES["M1.a"] / 2
LANDING = RULES["V1.a"] / 2 + RULES["V1.c1"]
CLEAR = RULES["M1.b"] + RULES["M1.c1"]

# contact windows, bottom and top of the contacts
# Drain contacts in the NMOS row end under the lane, so that their metal stays M1.b clear of the pads.
NMOS_DRAIN = (NMOS_Y[0] + RULES["Cnt.c"], round(Grid.lane(NMOS_LANE) + LANE_HALF - RULES["M1.c1"], 3))
NMOS_TIE = (NMOS_Y[0] + RULES["Cnt.c"], NMOS_Y[0] + RULES["Cnt.c"] + RULES["Cnt.a"])
PMOS_DRAIN = (round(PMOS_PAD_Y + LANDING + CLEAR, 3), PMOS_Y[1] - RULES["Cnt.c"])
# NET6 and the VDD ties keep their contacts above the PMOS lane, which passes beneath them.
PMOS_INNER = (round(Grid.lane(PMOS_LANE) + LANE_HALF + CLEAR, 3), PMOS_Y[1] - 0.09)
PMOS_TIE = (PMOS_Y[1] - 0.25, PMOS_Y[1] - 0.09)

# Metal1 added beside each data via landing, which alone is below M1.d
DATA_WIDEN = 0.03

# Metal1 strips that hold a Via1 landing on a Metal2 track of each grid
ACCESS_HEIGHT = 0.26

# Metal2 tabs of A0 and A1 on the LEF's tracks, centred on its Metal3 track at 2.10
TAB_Y = 2.10
TAB_HALF = round(RULES["V2.a"] / 2 + RULES["V2.c1"], 3)


def contacts(layout, x, window, net, reach=None):
    """A contact column with end-capped Metal1, widened sideways to a wire centred on reach."""
    contact_column(layout, x, *window)
    x0, x1 = x - RULES["Cnt.a"] / 2, x + RULES["Cnt.a"] / 2
    if reach is not None:
        x0, x1 = min(x0, reach - LANE_HALF), max(x1, reach + LANE_HALF)
    cap = RULES["M1.c1"]
    return wire(layout, (x0, window[0] - cap, x1, window[1] + cap), net)


def wire(layout, rect, net):
    """A Metal1 piece of a longer wire, so its own area may fall below M1.d."""
    x0, y0, x1, y1 = rect
    require(min(x1 - x0, y1 - y0) >= RULES["M1.a"] - 1e-9, "M1.a", f"Metal1 width {min(x1 - x0, y1 - y0):.3f} um")
    return layout.rect("Metal1", *rect, net)


def build():
    layout = template.new_cell("gimux_mux2_1", SITES)
    layout.footprint = "mux2"
    width = layout.width
    grid = Grid.centred(layout, COLUMNS)
    gates = [grid.gate(index) for index in range(grid.gates)]
    diffusion = [grid.diffusion(index) for index in range(grid.gates + 1)]
    lane = Grid.lane
    pad = RULES["Cnt.a"] / 2 + RULES["M1.c1"]

    # pick the Metal2 track positions where SB and X pass the end pads
    select_bar_x = grid.m2(grid.m2_beside(SELECT, -1))
    output_x = grid.m2(grid.m2_beside(INNER, 1))

    # draw both transistor rows
    enclosure = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    activ = (diffusion[0] - enclosure, diffusion[-1] + enclosure)
    transistor_row(layout, "nmos", *activ, *NMOS_Y, gates, NMOS_NETS, NMOS_DIFFUSION)
    transistor_row(layout, "pmos", *activ, *PMOS_Y, gates, PMOS_NETS, PMOS_DIFFUSION)
    layout.rect("pSD", template.SIDE_PSD, template.PMOS_PSD[0], width - template.SIDE_PSD, template.PMOS_PSD[1])

    # give every gate a contacted pad on the side of its row that faces the wells' boundary
    for x, net in zip(gates, NMOS_NETS):
        poly_pad(layout, x, NMOS_PAD_Y, net)
    for x, net in zip(gates, PMOS_NETS):
        poly_pad(layout, x, PMOS_PAD_Y, net)

    # tie both rail columns to the rails
    for index in (RAIL_LEFT, RAIL_RIGHT):
        x = diffusion[index]
        contact_column(layout, x, *NMOS_TIE)
        wire(layout, Grid.along_column(x, 0, NMOS_TIE[1] + RULES["M1.c1"]), "VSS")
        contact_column(layout, x, *PMOS_TIE)
        wire(layout, Grid.along_column(x, PMOS_TIE[0] - RULES["M1.c1"], template.HEIGHT), "VDD")

    # route SB to its NMOS gate under the pads and to its PMOS gate over them
    sb = diffusion[SB_DRAIN]
    contacts(layout, sb, NMOS_DRAIN, "SB", select_bar_x)
    contacts(layout, sb, PMOS_DRAIN, "SB", select_bar_x)
    wire(layout, Grid.along_column(select_bar_x, NMOS_DRAIN[0] - RULES["M1.c1"], PMOS_DRAIN[1] + RULES["M1.c1"]), "SB")
    wire(layout, Grid.along_lane(NMOS_LANE, select_bar_x - LANE_HALF, gates[LEFT_STACK] + LANE_HALF), "SB")
    wire(layout, Grid.along_column(gates[LEFT_STACK], lane(NMOS_LANE), NMOS_PAD_Y), "SB")
    wire(layout, Grid.along_lane(PMOS_LANE, select_bar_x - LANE_HALF, gates[RIGHT_STACK] + LANE_HALF), "SB")
    wire(layout, Grid.along_column(gates[RIGHT_STACK], PMOS_PAD_Y, lane(PMOS_LANE)), "SB")

    # join the S gates across the middle band
    wire(layout, Grid.along_column(gates[SELECT], NMOS_PAD_Y, PMOS_PAD_Y), "S")
    wire(layout, (gates[SELECT], PMOS_PAD_Y - LANE_HALF, gates[LEFT_STACK], PMOS_PAD_Y + LANE_HALF), "S")
    select = Grid.along_lane(SELECT_LANE, gates[SELECT] - LANE_HALF, gates[RIGHT_STACK] + LANE_HALF)
    wire(layout, select, "S")
    wire(layout, Grid.along_column(gates[RIGHT_STACK], NMOS_PAD_Y, lane(SELECT_LANE)), "S")

    # widen the S lane upwards over a Metal2 track of each grid, to the left of A0
    x0, x1 = template.landing_reach(template.both_tracks(gates[SELECT], 1))
    wire(layout, (x0, select[1], x1, round(select[1] + ACCESS_HEIGHT, 3)), "S")

    # bring NET6 to the output gates, from the PMOS drain on Metal2 over the VDD tie
    net6 = diffusion[NET6_DRAIN]
    inner = gates[INNER]
    contacts(layout, net6, NMOS_DRAIN, "NET6")
    contacts(layout, net6, PMOS_INNER, "NET6")
    wire(layout, Grid.along_lane(NMOS_LANE, net6 - LANE_HALF, inner + LANE_HALF), "NET6")
    wire(layout, Grid.along_column(inner, lane(NMOS_LANE), PMOS_PAD_Y), "NET6")
    via1(layout, inner, PMOS_PAD_Y, "NET6", widen=0)
    via1(layout, net6, lane(HOP_LANE), "NET6", widen=0)
    m2_half = RULES["M2.a"] / 2
    hop = lane(HOP_LANE)
    layout.rect("Metal2", inner - m2_half, PMOS_PAD_Y, inner + m2_half, hop + m2_half, "NET6")
    layout.rect("Metal2", net6 - m2_half, hop - m2_half, inner + m2_half, hop + m2_half, "NET6")

    # land A0 and A1 on the Metal2 tracks nearest their gates, widening each landing away from the other
    data = {"A0": (DATA0, -1), "A1": (DATA1, 1)}
    for name, (index, outward) in data.items():
        track = grid.m2_near(gates[index])
        x = grid.m2(track)
        edge = x + outward * (LANDING + DATA_WIDEN)
        clearance = abs(gates[index + outward] - edge) - pad
        require(clearance >= RULES["M1.b"] - 1e-9, "M1.b", f"{name} landing {clearance:.3f} um from the next pad")
        for y in (NMOS_PAD_Y, PMOS_PAD_Y):
            via1(layout, x, y, name, widen=0)
            layout.rect("Metal1", x - outward * LANDING, y - LANDING, edge, y + LANDING, name)
        layout.rect("Metal2", *grid.along_track(track, NMOS_PAD_Y, PMOS_PAD_Y), name)
        layout.pin(name, "Metal2", [grid.along_track(track, NMOS_PAD_Y - LANDING, PMOS_PAD_Y + LANDING)])

        # add a Metal2 tab over the LEF's track beside it, one Via2 landing tall on a LEF Metal3 track
        _, lef_x = template.both_tracks(x, outward)
        tab = (min(x, lef_x) - m2_half, TAB_Y - TAB_HALF, max(x, lef_x) + m2_half, TAB_Y + TAB_HALF)
        layout.rect("Metal2", *(round(value, 3) for value in tab), name)

    # run X up beside the output gate's pads
    out = diffusion[OUTPUT]
    contacts(layout, out, NMOS_TIE, "X", output_x)
    contacts(layout, out, PMOS_DRAIN, "X", output_x)
    wire(layout, Grid.along_column(output_x, NMOS_TIE[0] - RULES["M1.c1"], PMOS_DRAIN[1] + RULES["M1.c1"]), "X")

    # widen X in the middle band to take a Via1 on its Metal2 track
    space = RULES["M1.b"]
    output = (output_x - LANDING, NMOS_PAD_Y + pad + space, output_x + LANDING, PMOS_PAD_Y - pad - space)
    wire(layout, output, "X")

    # reach the LEF's Metal2 track to the right of it, away from NET6
    x0, x1 = template.landing_reach(template.both_tracks(output_x, 1))
    middle = (output[1] + output[3]) / 2
    wire(layout, (x0, round(middle - ACCESS_HEIGHT / 2, 3), x1, round(middle + ACCESS_HEIGHT / 2, 3)), "X")

    # label the Metal1 pins
    layout.pin("S", "Metal1", [select])
    layout.pin("X", "Metal1", [output], "OUTPUT", function="(!S&A0)|(S&A1)")
    return layout

"""Row template"""

from dataclasses import dataclass, field

import gdstk

from .tech import LAYERS, RULES

SITE_WIDTH = 0.48
HEIGHT = 5.04
TRACK_PITCH = 0.42
RAIL_WIDTH = 0.48

# outer strips, centred on the horizontal edges
PTAP_OUTER = (-0.15, 0.15)
NTAP_OUTER = (HEIGHT - 0.15, HEIGHT + 0.15)

# inner strips along the well boundary
PTAP_INNER = (1.69, 1.85)
NTAP_INNER = (2.33, 2.49)
NWELL_BOTTOM = 2.09
NWELL_TOP = NTAP_OUTER[1] + RULES["NW.e"]

# implant of the tap ring in the NMOS half
PSD_OUTER = (-0.18, 0.18)
PSD_INNER = (1.62, 1.93)
SIDE_ACTIV = 0.12
SIDE_PSD = 0.155
NWELL_SIDE = SIDE_ACTIV + RULES["NW.e"]

# device windows inside the rings
NMOS_BOTTOM = PSD_OUTER[1] + RULES["pSD.j"] + 0.03
NMOS_TOP_LIMIT = PSD_INNER[0] - RULES["pSD.j"]
PMOS_PSD = (NTAP_INNER[1] + RULES["pSD.d1"], NTAP_OUTER[0] - RULES["pSD.d1"])
PMOS_TOP_LIMIT = PMOS_PSD[1] - RULES["pSD.i"]
GATE_KEEPOUT = SIDE_PSD + RULES["pSD.j"]
DIFFUSION_KEEPOUT = SIDE_PSD + RULES["pSD.d"]

# ring of a block, whose bottom strip is a row cell's outer strip and whose other strips lie inside the outline
# The side and top strips keep NW.f from the NWell that a row cell beside or above reaches past its edge.
RING_WIDTH = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 3)
RING_METAL = round(RULES["Cnt.a"] + 2 * RULES["M1.c1"], 3)
RING_SIDE = round(NWELL_SIDE + RULES["NW.f"], 3)
RING_TOP = round(NWELL_TOP - HEIGHT + RULES["NW.f"], 3)
RING_PSD = RULES["pSD.c1"]


def m1_track(index):
    return 0.21 + TRACK_PITCH * index


def m2_track(index):
    return 0.24 + SITE_WIDTH * index


# The kit's technology LEF puts its Metal2 tracks at offset 0, half a site from the template's.
def lef_m2_track(index):
    return SITE_WIDTH * index


def both_tracks(x, side):
    """The template's Metal2 track nearest x, and the LEF's track half a site beside it; side is -1 (left) or 1 (right)."""
    if side not in (-1, 1):
        raise ValueError(f"side must be -1 or 1, not {side}")
    track = m2_track(round((x - m2_track(0)) / SITE_WIDTH))
    return round(track, 3), round(track + side * SITE_WIDTH / 2, 3)


def landing_reach(tracks):
    """x extent of Metal1 that holds a Via1 landing, end caps left and right, centred on each track."""
    half = RULES["V1.a"] / 2 + RULES["V1.c1"]
    return round(min(tracks) - half, 3), round(max(tracks) + half, 3)


@dataclass
class Pin:
    name: str
    layer: str
    rects: list
    direction: str = "INPUT"
    use: str = "SIGNAL"
    function: str = ""
    three_state: str = ""


@dataclass(frozen=True)
class Diffusion:
    kind: str
    net: str
    x0: float
    x1: float
    y0: float
    y1: float

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


@dataclass(frozen=True)
class Transistor:
    kind: str
    gate: str
    width: float
    length: float
    left: Diffusion
    right: Diffusion


@dataclass(frozen=True)
class Resistor:
    kind: str
    ends: tuple
    width: float
    length: float
    x: float
    y0: float
    y1: float


@dataclass
class CellLayout:
    name: str
    sites: int
    cell: gdstk.Cell
    rows: int = 1
    block: bool = False
    pins: list = field(default_factory=list)
    metal: list = field(default_factory=list)
    footprint: str = ""
    liberty: list = field(default_factory=list)
    drive: int = 1
    # gate nets of the pull-up and pull-down devices of each three-state output
    drivers: dict = field(default_factory=dict)
    # devices drawn by transistor_row, which the LEF's antenna areas are summed from
    transistors: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    # each true input or output and its complement, which a characteriser drives together
    complements: dict = field(default_factory=dict)
    # the device region inside a block's ring, x0 y0 x1 y1
    interior: tuple = ()

    @property
    def width(self):
        return round(self.sites * SITE_WIDTH, 3)

    @property
    def height(self):
        return round(self.rows * HEIGHT, 3)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        number, datatype = LAYERS[layer]
        if layer in ("Metal1", "Metal2", "Metal3"):
            self.metal.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net))
        box = gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number, datatype=datatype)
        self.cell.add(box)
        return box

    def pin(self, name, layer, rects, direction="INPUT", use="SIGNAL", function="", three_state=""):
        for rect in rects:
            self.rect(layer + ".pin", *rect)
        x0, y0, x1, y1 = rects[0]
        number, datatype = LAYERS[layer + ".text"]
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))
        self.pins.append(Pin(name, layer, list(rects), direction, use, function, three_state))

    @property
    def area(self):
        return round(self.width * self.height, 4)

    def signal_pins(self, direction):
        return [pin for pin in self.pins if pin.use == "SIGNAL" and pin.direction == direction]

    def shapes(self, layer):
        number, datatype = LAYERS[layer]
        return [polygon for polygon in self.cell.polygons if polygon.layer == number and polygon.datatype == datatype]


def new_cell(name, sites):
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"{name}: width must be a whole number of sites, not {sites}")
    layout = CellLayout(name, int(sites), gdstk.Cell(name))
    draw_frame(layout)
    return layout


def draw_rails(layout, height, top_contacts):
    """VSS and VDD rails on the bottom and top edges with their pins, contacted to the strips under them."""
    width = layout.width
    layout.rect("Metal1", 0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2, "VSS")
    layout.rect("Metal1", 0, height - RAIL_WIDTH / 2, width, height + RAIL_WIDTH / 2, "VDD")
    half = RULES["Cnt.a"] / 2
    for index in range(layout.sites):
        x = m2_track(index)
        layout.rect("Cont", x - half, -half, x + half, half)
        if top_contacts:
            layout.rect("Cont", x - half, height - half, x + half, height + half)
    layout.pin("VSS", "Metal1", [(0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2)], "INOUT", "GROUND")
    layout.pin("VDD", "Metal1", [(0, height - RAIL_WIDTH / 2, width, height + RAIL_WIDTH / 2)], "INOUT", "POWER")


def draw_frame(layout):
    """Rails, wells, implants and both closed tap rings."""
    width = layout.width

    # boundary
    layout.rect("prBoundary", 0, 0, width, HEIGHT)

    # rails with contacts to the outer strips
    draw_rails(layout, HEIGHT, top_contacts=True)

    # ptap ring around the NMOS half
    layout.rect("Activ", -SIDE_ACTIV, PTAP_OUTER[0], width + SIDE_ACTIV, PTAP_OUTER[1])
    layout.rect("Activ", -SIDE_ACTIV, PTAP_INNER[0], width + SIDE_ACTIV, PTAP_INNER[1])
    for x in (0, width):
        layout.rect("Activ", x - SIDE_ACTIV, PTAP_OUTER[0], x + SIDE_ACTIV, PTAP_INNER[1])
        layout.rect("pSD", x - SIDE_PSD, PSD_OUTER[0], x + SIDE_PSD, PSD_INNER[1])
    layout.rect("pSD", -SIDE_PSD, PSD_OUTER[0], width + SIDE_PSD, PSD_OUTER[1])
    layout.rect("pSD", -SIDE_PSD, PSD_INNER[0], width + SIDE_PSD, PSD_INNER[1])

    # ntap ring around the PMOS half
    layout.rect("Activ", -SIDE_ACTIV, NTAP_OUTER[0], width + SIDE_ACTIV, NTAP_OUTER[1])
    layout.rect("Activ", -SIDE_ACTIV, NTAP_INNER[0], width + SIDE_ACTIV, NTAP_INNER[1])
    for x in (0, width):
        layout.rect("Activ", x - SIDE_ACTIV, NTAP_INNER[0], x + SIDE_ACTIV, NTAP_OUTER[1])
    layout.rect("NWell", -NWELL_SIDE, NWELL_BOTTOM, width + NWELL_SIDE, NWELL_TOP)


def new_block(name, sites, rows):
    """A block outline of whole sites and an odd number of rows, with its rails and a closed ptap ring."""
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"{name}: width must be a whole number of sites, not {sites}")
    if rows < 1 or int(rows) != rows or rows % 2 == 0:
        raise ValueError(f"{name}: height must be an odd number of rows, so VSS is at the bottom and VDD at the top, not {rows}")
    layout = CellLayout(name, int(sites), gdstk.Cell(name), rows=int(rows), block=True)
    draw_block_frame(layout)
    return layout


def block_ring(width, height):
    """Activ of the ring's bottom, side and top strips, x0 y0 x1 y1 each."""
    top = height - RING_TOP
    return {
        "bottom": (-SIDE_ACTIV, PTAP_OUTER[0], width + SIDE_ACTIV, PTAP_OUTER[1]),
        "left": (RING_SIDE, PTAP_OUTER[0], RING_SIDE + RING_WIDTH, top),
        "right": (width - RING_SIDE - RING_WIDTH, PTAP_OUTER[0], width - RING_SIDE, top),
        "top": (RING_SIDE, top - RING_WIDTH, width - RING_SIDE, top),
    }


def draw_block_frame(layout):
    """Boundary, rails and the ring, with the region left for devices in layout.interior."""
    # imported here, because devices imports this module
    from .devices import contact_column, contact_row

    width, height = layout.width, layout.height
    layout.rect("prBoundary", 0, 0, width, height)

    # rails, the VSS rail over the bottom strip as in a row cell; no strip lies under the VDD rail
    draw_rails(layout, height, top_contacts=False)

    # ptap strips, with the bottom one's implant as in a row cell
    strips = block_ring(width, height)
    for x0, y0, x1, y1 in strips.values():
        layout.rect("Activ", x0, y0, x1, y1)
    layout.rect("pSD", -SIDE_PSD, PSD_OUTER[0], width + SIDE_PSD, PSD_OUTER[1])
    for name in ("left", "right"):
        x0, _, x1, y1 = strips[name]
        layout.rect("pSD", x0 - RING_PSD, PSD_OUTER[0], x1 + RING_PSD, y1 + RING_PSD)
    x0, y0, x1, y1 = strips["top"]
    layout.rect("pSD", x0 - RING_PSD, y0 - RING_PSD, x1 + RING_PSD, y1 + RING_PSD)

    # contacts along the side and top strips, under VSS Metal1 that meets the rail
    inset, cap = RULES["Cnt.c"], RULES["M1.c1"]
    top = strips["top"]
    for name in ("left", "right"):
        x0, _, x1, _ = strips[name]
        middle = (x0 + x1) / 2
        contact_column(layout, middle, RULES["Cnt.a"] / 2 + RULES["Cnt.b"], top[3] - inset)
        layout.rect("Metal1", middle - RING_METAL / 2, 0, middle + RING_METAL / 2, top[3] - inset + cap, "VSS")
    middle = (top[1] + top[3]) / 2
    contact_row(layout, top[0] + RING_WIDTH + RULES["Cnt.b"], top[2] - RING_WIDTH - RULES["Cnt.b"], middle)
    layout.rect("Metal1", top[0] + RING_WIDTH / 2 - RING_METAL / 2, middle - RING_METAL / 2,
                top[2] - RING_WIDTH / 2 + RING_METAL / 2, middle + RING_METAL / 2, "VSS")

    # leave pSD.d between the ring's implant and any N+ Activ inside it
    clear = RING_PSD + RULES["pSD.d"]
    layout.interior = (round(strips["left"][2] + clear, 3), round(PSD_OUTER[1] + RULES["pSD.d"], 3),
                       round(strips["right"][0] - clear, 3), round(top[1] - clear, 3))


def edge_pin(layout, name, x, y0, y1, side, tab_y, direction="INPUT", use="SIGNAL", function="", reach=None):
    """A Metal2 pin on a template track from y0 to y1, reaching the bottom or top edge, with a tab to the LEF's track beside it.

    The tab is one Via2 landing tall, centred on the LEF's Metal3 track tab_y; side is -1 (left) or 1 (right).
    With reach the tab runs on to x = reach, where the net's own wire meets it.
    """
    half = RULES["M2.a"] / 2
    if abs(x - m2_track(round((x - m2_track(0)) / SITE_WIDTH))) > 1e-6:
        raise ValueError(f"{layout.name} {name}: x = {x} is not on a template Metal2 track")
    if y0 > 1e-9 and y1 < layout.height - 1e-9:
        raise ValueError(f"{layout.name} {name}: from {y0} to {y1} reaches neither the bottom nor the top edge")
    if abs(tab_y / TRACK_PITCH - round(tab_y / TRACK_PITCH)) > 1e-6:
        raise ValueError(f"{layout.name} {name}: the tab at y = {tab_y} is not on a LEF Metal3 track")
    landing = RULES["V2.a"] / 2 + RULES["V2.c1"]
    if not y0 + landing - 1e-9 <= tab_y <= y1 - landing + 1e-9:
        raise ValueError(f"{layout.name} {name}: the tab at y = {tab_y} is off the pin")
    _, lef_x = both_tracks(x, side)
    end = lef_x if reach is None else reach
    if (end - lef_x) * side < -1e-9:
        raise ValueError(f"{layout.name} {name}: the tab's reach {reach} stops short of the LEF's track at {lef_x}")
    strip = (round(x - half, 3), y0, round(x + half, 3), y1)
    tab = (round(min(x, end) - half, 3), round(tab_y - landing, 3), round(max(x, end) + half, 3), round(tab_y + landing, 3))
    layout.rect("Metal2", *strip, name)
    layout.rect("Metal2", *tab, name)
    layout.pin(name, "Metal2", [strip], direction, use, function)
    return strip

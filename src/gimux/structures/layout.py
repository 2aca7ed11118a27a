"""Ring floorplan and layout"""

import math
from dataclasses import dataclass

import gdstk

from .. import router, template
from ..cells import GENERATORS
from ..tech import LAYERS, RULES
from .ring import INVERTER, MUX, TAP, TIE

ROW = template.HEIGHT
# The channel's height sets how much the wire across the fold couples to the rows against a wire within a row,
# and this height makes them agree (the sweep is in doc/structures.rst).
CHANNEL = 7.56
SLOT_SITES = 20
SLOT = round(SLOT_SITES * template.SITE_WIDTH, 3)
TAP_WIDTH = 0.96
MAX_COLUMNS = 12

# slot offsets of the cells
TIE_AT, MUX_AT, LOAD_AT = 0.0, 2.4, 7.2
CLOSE_AT = 3.84

# Via1 access points in slot coordinates, each on a template Metal2 track
LOW = (1.68, 0.845)
SELECT = (3.6, 1.94)
DATA0 = (4.56, 1.47)
DATA1 = (5.04, 1.47)
OUTPUT = (6.48, 2.09)
LOAD_INPUT = (7.92, 1.47)
CLOSE_INPUT = (4.56, 1.47)
CLOSE_OUTPUT = (5.04, 2.09)
READOUT = (8.4, 2.31)
BRANCH_Y = 1.47
# the tie's Metal3 runs at the select's height and lands on the A0 and A1 bars
TIE_Y = 1.94
PAD = 0.26

# channel lanes: each row's wires return one and a half tracks from its edge, and a wire across hops back as far
LANE = 0.63
HOP = 0.63
FIRST = round(CHANNEL / 2 + HOP, 3)

HALF = RULES["M2.a"] / 2
REACH = router.VIA_REACH


@dataclass
class Slot:
    """A stage's cells at a column of a row."""

    row: int
    column: int

    @property
    def x(self):
        return round(TAP_WIDTH + self.column * SLOT, 3)

    def at(self, u, v):
        """Absolute coordinates of a point given in the slot's own.

        Both rows turn their VSS side to the channel: the lower row is flipped and the upper one mirrored,
        so the signal runs left to right below the channel and back above it.
        """
        if self.row == 0:
            return round(self.x + u, 3), round(ROW - v, 3)
        return round(self.x + SLOT - u, 3), round(ROW + CHANNEL + v, 3)

    @property
    def edge(self):
        return ROW if self.row == 0 else ROW + CHANNEL

    def terminal(self, point):
        x, y = self.at(*point)
        return router.Terminal(x, y, self.edge)


def floorplan(ring):
    """Slots of the ring's stages in folded order: the first half left to right on the lower row, the rest back on the upper."""
    count = len(ring.stages)
    if count % 2:
        raise ValueError(f"{ring.name}: {count} stages do not fold onto two rows")
    columns = count // 2
    if columns < 2 or columns > MAX_COLUMNS:
        raise ValueError(f"{ring.name}: {count} stages need {columns} columns; the floorplan holds 2 to {MAX_COLUMNS}")
    slots = {}
    for index, stage in enumerate(ring.stages):
        if index < columns:
            slots[stage.index] = Slot(0, 1 + index)
        else:
            slots[stage.index] = Slot(1, count - index)
    dummies = [Slot(0, 0), Slot(0, columns + 1), Slot(1, 0), Slot(1, columns + 1)]
    return slots, dummies, columns + 2


class Drawing:
    def __init__(self, name, width, height):
        self.cell = gdstk.Cell(name)
        self.width, self.height = width, height
        self.cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number, datatype=datatype))

    def via(self, layer, x, y):
        half = RULES["V1.a"] / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def vertical(self, x, y0, y1, layer="Metal2"):
        low, high = sorted((y0, y1))
        self.rect(layer, x - HALF, low - REACH, x + HALF, high + REACH)

    def horizontal(self, x0, x1, y, layer="Metal2"):
        low, high = sorted((x0, x1))
        self.rect(layer, low - REACH, y - HALF, high + REACH, y + HALF)

    def place(self, name, slot, u):
        """A library cell at offset u of a slot."""
        if name not in self.cells:
            self.cells[name] = GENERATORS[name]()
        layout = self.cells[name]
        if slot.row == 0:
            reference = gdstk.Reference(layout.cell, (slot.x + u, ROW), x_reflection=True)
        else:
            reference = gdstk.Reference(layout.cell, (slot.x + SLOT - u, ROW + CHANNEL), rotation=math.pi, x_reflection=True)
        self.cell.add(reference)
        return layout.width

    def label(self, name, layer, x0, y0, x1, y1):
        self.rect(layer + ".pin", x0, y0, x1, y1)
        number, datatype = LAYERS[layer + ".text"]
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))


def mux_slot(drawing, slot, tied):
    """A tie cell, the mux and its load inverter, with the tie's low output on the tied inputs and the output's branch."""
    drawing.place(TIE, slot, TIE_AT)
    drawing.place(MUX, slot, MUX_AT)
    drawing.place(INVERTER, slot, LOAD_AT)
    at = slot.at

    # lift the low output to Metal3, clear of the legs that leave through the NMOS half
    drawing.via("Via1", *at(*LOW))
    drawing.vertical(at(*LOW)[0], at(*LOW)[1], at(0, TIE_Y)[1])
    drawing.via("Via2", *at(LOW[0], TIE_Y))
    points = {"S": SELECT, "A0": DATA0, "A1": DATA1}
    right = max(points[pin][0] for pin in tied)
    drawing.horizontal(at(LOW[0], TIE_Y)[0], at(right, TIE_Y)[0], at(0, TIE_Y)[1], "Metal3")

    # drop onto each tied input: the data bars directly, the select through a pad
    for pin in tied:
        x, y = at(points[pin][0], TIE_Y)
        drawing.via("Via2", x, y)
        if pin == "S":
            drawing.via("Via1", *at(*SELECT))
            drawing.vertical(x, at(0, SELECT[1] - PAD)[1], at(0, SELECT[1] + PAD)[1])

    # branch the output to the load inverter
    output_branch(drawing, slot, OUTPUT, LOAD_INPUT)


def output_branch(drawing, slot, output, load):
    at = slot.at
    drawing.via("Via1", *at(*output))
    drawing.via("Via1", *at(*load))
    drawing.vertical(at(*output)[0], at(*output)[1], at(0, BRANCH_Y)[1])
    drawing.horizontal(at(*output)[0], at(*load)[0], at(0, BRANCH_Y)[1])


def closing_slot(drawing, slot):
    """The closing inverter and the readout inverter on its output, filled out to a slot."""
    for name, u in (("gimux_fill_4", 0.0), ("gimux_fill_4", 1.92), (INVERTER, CLOSE_AT), ("gimux_fill_2", 6.24), (INVERTER, LOAD_AT)):
        drawing.place(name, slot, u)
    output_branch(drawing, slot, CLOSE_OUTPUT, LOAD_INPUT)


def box(first, second):
    return min(first[0], second[0]), min(first[1], second[1]), max(first[0], second[0]), max(first[1], second[1])


def connections(ring, slots):
    """The stage wires, each from its driver's output to the next stage's input."""
    found = []
    points = {("gimux_mux2_1", "X"): OUTPUT, ("gimux_mux2_1", "A0"): DATA0, ("gimux_mux2_1", "A1"): DATA1,
              ("gimux_inv_2", "Y"): CLOSE_OUTPUT, ("gimux_inv_2", "A"): CLOSE_INPUT}
    count = len(ring.stages)
    for position, stage in enumerate(ring.stages):
        load = ring.stages[(position + 1) % count]
        driver, receiver = slots[stage.index], slots[load.index]
        start = driver.terminal(points[stage.gate.cell, stage.output])
        end = receiver.terminal(points[load.gate.cell, load.input])
        if driver.row == receiver.row:
            lane = driver.edge + LANE if driver.row == 0 else driver.edge - LANE
            found.append(router.Connection(stage.output_net, start, end, shallow=round(lane, 3)))
        else:
            first = driver.edge + FIRST if driver.row == 0 else driver.edge - FIRST
            found.append(router.Connection(stage.output_net, start, end, first=round(first, 3)))
    return found


def build(ring):
    """The ring's layout and its routed stage wires."""
    slots, dummies, columns = floorplan(ring)
    width = round(2 * TAP_WIDTH + columns * SLOT, 3)
    height = round(2 * ROW + CHANNEL, 3)
    drawing = Drawing(ring.name, width, height)
    drawing.rect("prBoundary", 0, 0, width, height)

    # stages, dummies and the taps that end each row
    for stage in ring.stages:
        slot = slots[stage.index]
        if stage.gate.cell == MUX:
            tied = [pin for pin in ("A0", "A1", "S") if stage.gate.pins[pin].startswith("lo")]
            mux_slot(drawing, slot, tied)
        else:
            closing_slot(drawing, slot)
    for slot in dummies:
        mux_slot(drawing, slot, ["A0", "A1", "S"])
    for row in (0, 1):
        for x in (0, width - TAP_WIDTH):
            drawing.place(TAP, Slot(row, 0), x - TAP_WIDTH if row == 0 else TAP_WIDTH + SLOT - x - TAP_WIDTH)

    # stage wires
    wires = router.route(connections(ring, slots), hop=HOP)
    for wire in wires:
        for layer, *rect in wire.rects():
            drawing.rect(layer, *rect)
        for x, y in wire.via1:
            drawing.via("Via1", x, y)
        for x, y in wire.via2:
            drawing.via("Via2", x, y)

    # enable into stage 0's select from the bottom edge, readout to the top edge
    first = ring.stages[0]
    x, y = slots[first.index].at(*SELECT)
    drawing.via("Via1", x, y)
    drawing.vertical(x, 0, y)
    drawing.label(first.gate.pins["S"], "Metal2", x - HALF, 0, x + HALF, y)
    closing = slots[ring.stages[-1].index]
    x, y = closing.at(*READOUT)
    drawing.via("Via1", x, y)
    drawing.vertical(x, y, height)
    drawing.label("OUT", "Metal2", x - HALF, y, x + HALF, height)

    # supply straps over the taps, joining the rails of both rows
    rails = {"VDD": (0, height), "VSS": (ROW, ROW + CHANNEL)}
    for net, xs in (("VSS", (0.24, width - 0.24)), ("VDD", (0.72, width - 0.72))):
        low, high = rails[net]
        for x in xs:
            drawing.vertical(x, low, high)
            drawing.via("Via1", x, low)
            drawing.via("Via1", x, high)
        drawing.label(net, "Metal2", xs[0] - HALF, low, xs[0] + HALF, high)
    return drawing, wires

"""Matched channel router"""

from dataclasses import dataclass, field, replace

from .tech import RULES

# Metal2 and Metal3 beyond a via's centre: half the via and the end cap
VIA_REACH = round(RULES["V2.a"] / 2 + RULES["V2.c1"], 3)
HALF_WIDTH = round(max(RULES["M2.a"], RULES["M3.a"]) / 2, 3)
SPACING = max(RULES["M2.b"], RULES["M3.b"])
EPSILON = 1e-6


class RoutingError(Exception):
    pass


@dataclass(frozen=True)
class Terminal:
    """A pin's Via1 at (x, pin) on a Metal2 track, whose leg leaves its row into the channel at y = edge."""

    x: float
    pin: float
    edge: float

    @property
    def side(self):
        """1 where the row lies below the channel, -1 where it lies above."""
        return 1 if self.edge > self.pin else -1


@dataclass(frozen=True)
class Connection:
    """One stage wire from a driver's terminal to a load's.

    A wire within a row runs out on its deep track, hops back towards the row and returns on its shallow
    track (shallow, the row's lane), so its Metal2 in the channel is twice the deep track's depth. A wire
    across the channel starts on the track first and hops back towards its own row before it crosses.
    reach is how far the deep run goes before the hop where no padding moves it.
    """

    net: str
    start: Terminal
    end: Terminal
    shallow: float = 0.0
    first: float = 0.0
    reach: float = 0.96

    @property
    def across(self):
        return self.start.side != self.end.side

    @property
    def dx(self):
        return self.end.x - self.start.x


@dataclass
class Wire:
    """A routed wire as centrelines: Metal2 runs are vertical, Metal3 runs horizontal."""

    net: str
    metal2: list = field(default_factory=list)
    metal3: list = field(default_factory=list)
    via1: list = field(default_factory=list)
    via2: list = field(default_factory=list)

    @property
    def metal2_length(self):
        return round(sum(abs(y1 - y0) for _, y0, y1 in self.metal2), 4)

    @property
    def metal3_length(self):
        return round(sum(abs(x1 - x0) for x0, x1, _ in self.metal3), 4)

    @property
    def length(self):
        return round(self.metal2_length + self.metal3_length, 4)

    @property
    def vias(self):
        return len(self.via1) + len(self.via2)

    def metrics(self):
        return (self.length, self.metal2_length, self.metal3_length, len(self.via1), len(self.via2))

    def rects(self):
        """(layer, x0, y0, x1, y1) of every drawn shape."""
        shapes = []
        for x, y0, y1 in self.metal2:
            low, high = sorted((y0, y1))
            shapes.append(("Metal2", x - HALF_WIDTH, low - VIA_REACH, x + HALF_WIDTH, high + VIA_REACH))
        for x0, x1, y in self.metal3:
            low, high = sorted((x0, x1))
            shapes.append(("Metal3", low - VIA_REACH, y - HALF_WIDTH, high + VIA_REACH, y + HALF_WIDTH))
        return [(layer, *(round(value, 3) for value in box)) for layer, *box in shapes]

    def mirrored(self, axis, net=None):
        """The wire reflected about the vertical line x = axis, as the other wire of a differential pair."""
        flip = lambda x: round(2 * axis - x, 4)
        return Wire(net or self.net,
                    [(flip(x), y0, y1) for x, y0, y1 in self.metal2],
                    [(flip(x0), flip(x1), y) for x0, x1, y in self.metal3],
                    [(flip(x), y) for x, y in self.via1],
                    [(flip(x), y) for x, y in self.via2])

    def log(self):
        return (f"wire {self.net}: length {self.length:.3f} um, Metal2 {self.metal2_length:.3f} um, "
                f"Metal3 {self.metal3_length:.3f} um, {len(self.via1)} Via1 and {len(self.via2)} Via2")


def natural_metal2(connection):
    """Least Metal2 of a connection: its legs, and the channel crossed or its row's lane and back."""
    start, end = connection.start, connection.end
    legs = abs(start.edge - start.pin) + abs(end.edge - end.pin)
    if connection.across:
        return legs + abs(end.edge - start.edge)
    return legs + 2 * (abs(connection.shallow - start.edge) + SPACING + 2 * HALF_WIDTH)


def shape(connection, metal2, metal3):
    """Draw a connection with exactly the given Metal2 and Metal3 lengths."""
    start, end = connection.start, connection.end
    legs = abs(start.edge - start.pin) + abs(end.edge - end.pin)
    channel = metal2 - legs
    toward = 1 if connection.dx >= 0 else -1
    distance = abs(connection.dx)

    if connection.across:
        # hop back towards the start's row by half the Metal2 still to be spent
        hop = (channel - abs(end.edge - start.edge)) / 2
        if hop < SPACING + 2 * HALF_WIDTH - EPSILON:
            raise RoutingError(f"{connection.net}: a hop of {hop:.3f} um across the channel is too short to draw")
        first = connection.first
        second = first - start.side * hop
        # run away from the end and back, spending the Metal3 still to be spent
        out = -toward
        turn = start.x + out * (metal3 - distance) / 2
    else:
        # the deep track's depth is half the channel Metal2, so every wire in a row reaches it
        depth = channel / 2
        first = start.edge + start.side * depth
        second = connection.shallow
        if (first - second) * start.side < SPACING + 2 * HALF_WIDTH - EPSILON:
            raise RoutingError(f"{connection.net}: the deep track at {first:.3f} is too close to the lane at {second:.3f}")
        if metal3 - distance < EPSILON:
            turn = start.x + toward * connection.reach
        else:
            turn = start.x + toward * (metal3 + distance) / 2
        out = toward

    wire = Wire(connection.net)
    wire.via1 += [(start.x, start.pin), (end.x, end.pin)]
    wire.via2 += [(start.x, first), (turn, first), (turn, second), (end.x, second)]
    wire.metal2 += [(start.x, start.pin, first), (turn, first, second), (end.x, second, end.pin)]
    wire.metal3 += [(start.x, turn, first), (turn, end.x, second)]
    if out == toward and connection.across:
        raise RoutingError(f"{connection.net}: no detour drawn")
    return wire


def route(connections, hop=SPACING + 2 * HALF_WIDTH):
    """Wires of equal length, layer lengths and via counts, each padded up to the longest connection's.

    A wire across the channel hops back by at least hop.
    """
    if not connections:
        raise RoutingError("nothing to route")
    metal2 = max(natural_metal2(connection) for connection in connections)
    metal3 = max(abs(connection.dx) for connection in connections)
    if any(connection.across for connection in connections):
        metal2 = max(metal2, max(natural_metal2(connection) for connection in connections if connection.across) + 2 * hop)
    metal2 = round(metal2, 3)
    wires = [shape(connection, metal2, metal3) for connection in connections]
    check(wires)
    return wires


def check(wires):
    """Refuse wires that differ in length, layer lengths or via count, or come too close to another net."""
    reference = wires[0].metrics()
    for wire in wires[1:]:
        if any(abs(a - b) > EPSILON for a, b in zip(wire.metrics(), reference)):
            raise RoutingError(f"{wire.net} is not matched: {wire.log()}, against {wires[0].log()}")
    shapes = [(wire.net, rect) for wire in wires for rect in wire.rects()]
    for index, (net, (layer, *box)) in enumerate(shapes):
        for other, (other_layer, *other_box) in shapes[index + 1:]:
            if other != net and other_layer == layer and gap(box, other_box) < SPACING - EPSILON:
                raise RoutingError(f"{net} and {other} come closer than {SPACING} um on {layer}")


def gap(first, second):
    """Distance between two rectangles, 0 where they touch or overlap."""
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def pair(connection, axis, complement):
    """A differential pair: the connection's wire and its mirror image about x = axis on the complement net."""
    wire = shape(connection, natural_metal2(connection), abs(connection.dx))
    return wire, wire.mirrored(axis, complement)


def shifted(connection, dx):
    """The same connection moved along the row by dx."""
    move = lambda terminal: replace(terminal, x=round(terminal.x + dx, 4))
    return replace(connection, start=move(connection.start), end=move(connection.end))

"""Device primitives"""

from dataclasses import dataclass

from .tech import GRID, RULES
from .template import Diffusion, Resistor, Transistor

GATE_LENGTH = 0.13


class RuleError(ValueError):
    pass


def require(condition, rule, message):
    if not condition:
        raise RuleError(f"{rule}: {message}")


def contact_column(layout, x, y0, y1, layer_below="Activ"):
    """Contacts in a column between y0 and y1 on existing Activ or GatPoly; the caller draws the Metal1 over them."""
    size, space = RULES["Cnt.a"], RULES["Cnt.b"]
    require(y1 - y0 >= size - 1e-9, "Cnt.a", f"a contact needs {size} um, the column has {y1 - y0:.3f} um")
    count = int(round(y1 - y0 - size, 6) // (size + space)) + 1
    pitch = (y1 - y0 - size) / (count - 1) if count > 1 else 0
    require(count == 1 or pitch - size >= space - 1e-9, "Cnt.b", f"contact space {pitch - size:.3f} um")
    for index in range(count):
        bottom = round((y0 + index * pitch) / GRID) * GRID
        layout.rect("Cont", x - size / 2, bottom, x + size / 2, bottom + size)
    return count


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def contact_row(layout, x0, x1, y):
    """Contacts in a row between x0 and x1 centred on y, on existing Activ or GatPoly; the caller draws the Metal1 over them."""
    size, space = RULES["Cnt.a"], RULES["Cnt.b"]
    require(x1 - x0 >= size - 1e-9, "Cnt.a", f"a contact needs {size} um, the row has {x1 - x0:.3f} um")
    count = int(round(x1 - x0 - size, 6) // (size + space)) + 1
    pitch = (x1 - x0 - size) / (count - 1) if count > 1 else 0
    first = x0 if count > 1 else (x0 + x1 - size) / 2
    for index in range(count):
        left = snap(first + index * pitch)
        layout.rect("Cont", left, y - size / 2, left + size, y + size / 2)
    return count


def metal1(layout, x0, y0, x1, y1, net=None):
    require(min(abs(x1 - x0), abs(y1 - y0)) >= RULES["M1.a"] - 1e-9, "M1.a", f"Metal1 width {min(abs(x1 - x0), abs(y1 - y0)):.3f} um")
    require(abs((x1 - x0) * (y1 - y0)) >= RULES["M1.d"] - 1e-9, "M1.d", "Metal1 area below the minimum")
    return layout.rect("Metal1", x0, y0, x1, y1, net)


def gate(layout, x, y0, y1, length=GATE_LENGTH):
    """A gate finger over Activ from y0 to y1, with its end caps."""
    require(length >= RULES["Gat.a"] - 1e-9, "Gat.a", f"gate length {length} um")
    require(y1 - y0 >= RULES["Act.a"] - 1e-9, "Act.a", f"width {y1 - y0:.3f} um")
    cap = RULES["Gat.c"]
    layout.rect("GatPoly", x - length / 2, y0 - cap, x + length / 2, y1 + cap)


def poly_pad(layout, x, y, net, length=GATE_LENGTH, reach=None):
    """A contacted GatPoly pad centred at (x, y), joined to a gate of the given length by a neck that ends at reach."""
    size, enclosure = RULES["Cnt.a"], RULES["Cnt.d"]
    half = size / 2 + enclosure
    layout.rect("GatPoly", x - half, y - half, x + half, y + half)
    if reach is not None:
        layout.rect("GatPoly", x - length / 2, min(y, reach), x + length / 2, max(y, reach))
    layout.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    # The pad metal is smaller than M1.d, so every pad must join a wire.
    cap = size / 2 + RULES["M1.c1"]
    layout.rect("Metal1", x - cap, y - cap, x + cap, y + cap, net)


def via1(layout, x, y, net, widen=0.02):
    """Via1 with end-cap enclosure in Metal1 on every side, and in Metal2 along a vertical wire."""
    size = RULES["V1.a"]
    m1 = size / 2 + RULES["V1.c1"]
    m2 = size / 2 + RULES["M2.c1"]
    side = RULES["M2.a"] / 2
    layout.rect("Via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    # With widen of 0.0105 or more the landing reaches M1.d on its own; a narrower one must join a wire.
    layout.rect("Metal1", x - m1 - widen, y - m1, x + m1 + widen, y + m1, net)
    layout.rect("Metal2", x - side, y - m2, x + side, y + m2, net)


def transistor_row(layout, kind, x0, x1, y0, y1, gates, gate_nets, diffusion_nets, length=GATE_LENGTH):
    """One Activ strip from x0 to x1 with gate fingers of the given length at the given x, recorded in the layout's device list.

    gate_nets names the net of each finger, and diffusion_nets the net of each diffusion
    region from left to right, one more than the fingers.
    """
    require(kind in ("nmos", "pmos"), "device", f"kind {kind!r} is neither nmos nor pmos")
    require(y1 - y0 >= RULES["Act.a"] - 1e-9, "Act.a", f"Activ width {y1 - y0:.3f} um")
    require(len(gates) >= 1, "device", "a row needs at least one gate")
    require(len(gate_nets) == len(gates), "device", f"{len(gate_nets)} gate nets for {len(gates)} fingers")
    require(len(diffusion_nets) == len(gates) + 1, "device",
            f"{len(diffusion_nets)} diffusion nets for {len(gates)} fingers, which need {len(gates) + 1}")
    size = RULES["Cnt.a"]
    for left, right in zip(gates, gates[1:]):
        require(right - left - length >= RULES["Gat.b"] - 1e-9, "Gat.b", f"gates at {left} and {right} are too close")
    require(gates[0] - length / 2 - x0 >= RULES["Cnt.c"] + size + RULES["Cnt.f"] - 1e-9, "Cnt.f",
            "the first gate leaves no room for a source contact")
    require(x1 - gates[-1] - length / 2 > 1e-9, "device", "the last gate reaches the end of the Activ strip")
    layout.rect("Activ", x0, y0, x1, y1)
    for x in gates:
        gate(layout, x, y0, y1, length)

    # record the diffusion regions and the fingers between them
    edges = [x0] + [edge for x in gates for edge in (x - length / 2, x + length / 2)] + [x1]
    regions = [Diffusion(kind, net, round(edges[2 * index], 4), round(edges[2 * index + 1], 4), y0, y1)
               for index, net in enumerate(diffusion_nets)]
    layout.diffusions.extend(regions)
    for index, net in enumerate(gate_nets):
        layout.transistors.append(Transistor(kind, net, round(y1 - y0, 4), length, regions[index], regions[index + 1]))


def via(layout, cut, x, y, net, below=(None, None), above=(None, None)):
    """A Via1 or Via2 at (x, y) with its landings below and above, each given as half sizes (x, y); None takes an end cap both ways."""
    size = RULES[f"V{cut}.a"]
    lower, upper = ("Metal1", "Metal2") if cut == 1 else ("Metal2", "Metal3")
    cap = {"Metal1": RULES["V1.c1"], "Metal2": RULES["M2.c1"] if cut == 1 else RULES["V2.c1"], "Metal3": RULES["M3.c1"]}
    layout.rect(f"Via{cut}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer, halves in ((lower, below), (upper, above)):
        half_x, half_y = (value if value is not None else size / 2 + cap[layer] for value in halves)
        layout.rect(layer, round(x - half_x, 3), round(y - half_y, 3), round(x + half_x, 3), round(y + half_y, 3), net)


def rppd(layout, x, y, width, length, ends):
    """A straight vertical rppd centred on x, its body from y to y + length, with a contacted head at each end.

    ends names the nets of the bottom and top heads. The head Metal1 rectangles are returned, bottom first;
    one contact's Metal1 is below M1.d, so the caller joins each head to a wire.
    """
    require(width >= RULES["Rppd.a"] - 1e-9, "Rppd.a", f"rppd width {width} um")
    require(length >= RULES["Rppd.e"] - 1e-9, "Rppd.e", f"rppd length {length} um")
    size, enclosure, cap = RULES["Cnt.a"], RULES["Cnt.d"], RULES["M1.c1"]
    head = RULES["Rppd.c"] + size + enclosure
    half = width / 2
    top = y + length

    # body and heads, with the marker, silicide block and implants around them
    layout.rect("GatPoly", x - half, y - head, x + half, top + head)
    layout.rect("PolyRes", x - half, y, x + half, top)
    layout.rect("SalBlock", x - half - RULES["Sal.c"], y, x + half + RULES["Sal.c"], top)
    for layer, rule in (("EXTBlock", "Rppd.d"), ("pSD", "Rppd.b")):
        layout.rect(layer, x - half - RULES[rule], y - head - RULES[rule], x + half + RULES[rule], top + head + RULES[rule])

    # a row of contacts on each head, Rppd.c from the silicide block
    heads = []
    for middle in (y - RULES["Rppd.c"] - size / 2, top + RULES["Rppd.c"] + size / 2):
        contact_row(layout, x - half + enclosure, x + half - enclosure, middle)
        heads.append((round(x - half + enclosure - cap, 3), round(middle - size / 2 - cap, 3),
                      round(x + half - enclosure + cap, 3), round(middle + size / 2 + cap, 3)))
    for rect, net in zip(heads, ends):
        layout.rect("Metal1", *rect, net)
    layout.resistors.append(Resistor("rppd", tuple(ends), width, length, x, y, top))
    return heads


@dataclass(frozen=True)
class Fingers:
    """Gate and diffusion column centres of a row of equal fingers, and its Activ."""

    gates: tuple
    diffusions: tuple
    x0: float
    y0: float
    x1: float
    y1: float
    length: float


def finger_pitch(length):
    """Gate pitch with one contact column between neighbouring gates, Cnt.f from each."""
    return round(length + 2 * RULES["Cnt.f"] + RULES["Cnt.a"], 3)


def fingers(layout, kind, centre, y0, width, length, gate_nets, diffusion_nets):
    """A row of equal fingers centred on x = centre, with a contact column on every diffusion, recorded as transistor_row records it."""
    pitch = finger_pitch(length)
    count = len(gate_nets)
    gates = tuple(snap(centre + (index - (count - 1) / 2) * pitch) for index in range(count))
    diffusions = tuple(snap(centre + (index - count / 2) * pitch) for index in range(count + 1))
    edge = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    x0, x1, y1 = snap(diffusions[0] - edge), snap(diffusions[-1] + edge), snap(y0 + width)
    transistor_row(layout, kind, x0, x1, y0, y1, gates, gate_nets, diffusion_nets, length)
    for x in diffusions:
        contact_column(layout, x, y0 + RULES["Cnt.c"], y1 - RULES["Cnt.c"])
    return Fingers(gates, diffusions, x0, y0, x1, y1, length)

"""Device primitives"""

from .tech import GRID, RULES
from .template import Diffusion, Transistor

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


def transistor_row(layout, kind, x0, x1, y0, y1, gates, gate_nets, diffusion_nets):
    """One Activ strip from x0 to x1 with gate fingers at the given x, recorded in the layout's device list.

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
        require(right - left - GATE_LENGTH >= RULES["Gat.b"] - 1e-9, "Gat.b", f"gates at {left} and {right} are too close")
    require(gates[0] - GATE_LENGTH / 2 - x0 >= RULES["Cnt.c"] + size + RULES["Cnt.f"] - 1e-9, "Cnt.f",
            "the first gate leaves no room for a source contact")
    require(x1 - gates[-1] - GATE_LENGTH / 2 > 1e-9, "device", "the last gate reaches the end of the Activ strip")
    layout.rect("Activ", x0, y0, x1, y1)
    for x in gates:
        gate(layout, x, y0, y1)

    # record the diffusion regions and the fingers between them
    edges = [x0] + [edge for x in gates for edge in (x - GATE_LENGTH / 2, x + GATE_LENGTH / 2)] + [x1]
    regions = [Diffusion(kind, net, round(edges[2 * index], 4), round(edges[2 * index + 1], 4), y0, y1)
               for index, net in enumerate(diffusion_nets)]
    layout.diffusions.extend(regions)
    for index, net in enumerate(gate_nets):
        layout.transistors.append(Transistor(kind, net, round(y1 - y0, 4), GATE_LENGTH, regions[index], regions[index + 1]))

"""Device primitives"""

from .tech import GRID, RULES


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


def gate(layout, x, y0, y1, length=0.13):
    """A gate finger over Activ from y0 to y1, with its end caps."""
    require(length >= RULES["Gat.a"] - 1e-9, "Gat.a", f"gate length {length} um")
    require(y1 - y0 >= RULES["Act.a"] - 1e-9, "Act.a", f"width {y1 - y0:.3f} um")
    cap = RULES["Gat.c"]
    layout.rect("GatPoly", x - length / 2, y0 - cap, x + length / 2, y1 + cap)


def poly_pad(layout, x, y, net, length=0.13, reach=None):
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


def transistor_row(layout, kind, x0, x1, y0, y1, gates):
    """One Activ strip from x0 to x1 with gate fingers at the given x; pSD for PMOS."""
    require(y1 - y0 >= RULES["Act.a"] - 1e-9, "Act.a", f"Activ width {y1 - y0:.3f} um")
    size = RULES["Cnt.a"]
    for left, right in zip(gates, gates[1:]):
        require(right - left - 0.13 >= RULES["Gat.b"] - 1e-9, "Gat.b", f"gates at {left} and {right} are too close")
    require(gates[0] - 0.065 - x0 >= RULES["Cnt.c"] + size + RULES["Cnt.f"] - 1e-9, "Cnt.f",
            "the first gate leaves no room for a source contact")
    layout.rect("Activ", x0, y0, x1, y1)
    for x in gates:
        gate(layout, x, y0, y1)

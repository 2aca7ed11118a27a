"""Structure schematics from their netlists"""

from .ring import ROOT


def ports(cell):
    """The port order of a library cell, from the .SUBCKT line of its schematic."""
    path = ROOT / "cdl" / f"{cell}.cdl"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no schematic of {cell}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            return words[2:]
    raise ValueError(f"{path}: no .SUBCKT line for {cell}")


def cdl(ring):
    """The ring's CDL, with the library cells' own schematics appended below it."""
    cells = sorted({instance.cell for instance in ring.instances()})
    lines = [
        f"* {ring.name} schematic",
        "* Written by src/gimux/structures/schematic.py from the ring's netlist in src/gimux/structures/ring.py",
        "* (make structures); the library cells' schematics follow it unchanged.",
        f".SUBCKT {ring.name} {' '.join(ring.ports)}",
    ]
    for instance in ring.instances():
        order = ports(instance.cell)
        missing = set(order) - set(instance.pins)
        if missing:
            raise ValueError(f"{instance.name}: pins {sorted(missing)} of {instance.cell} are not connected")
        lines.append(f"{instance.name} {' '.join(instance.pins[pin] for pin in order)} {instance.cell}")
    lines.append(".ENDS")
    for cell in cells:
        lines += ["", (ROOT / "cdl" / f"{cell}.cdl").read_text().rstrip()]
    return "\n".join(lines) + "\n"

"""Access points of a pin access run"""

# OpenROAD runs this file after pin_access.tcl, as openroad -python -exit pin_access_dump.py ODB REPORT

import ctypes
import sys

import odb

TYPES = ("OnGrid", "HalfGrid", "Center", "EncOpt", "NearbyGrid")
PLANAR = ("NORTH", "SOUTH", "EAST", "WEST")

# sizes in bytes on this 64-bit build, where libstdc++ keeps a std::vector as begin, end and end of storage
POINTER = 8
VECTOR = 3 * POINTER


def type_name(value):
    # Neither binding of this OpenROAD wraps dbAccessType, so read the int8 value in the copy that SWIG hands back.
    code = ctypes.c_int8.from_address(int(value)).value
    if not 0 <= code < len(TYPES):
        raise SystemExit(f"access type {code} is not one of odb's {len(TYPES)}")
    return TYPES[code]


def pointers(address, size):
    """The begin and end of a std::vector at address, as the element addresses between them."""
    begin, end = (ctypes.c_void_p.from_address(address + offset).value or 0 for offset in (0, POINTER))
    if (end - begin) % size:
        raise SystemExit(f"a vector at {address:#x} spans {end - begin} bytes, not whole elements of {size}")
    return range(begin, end, size)


def block_points(iterm, known):
    """Every access point that the router made for the instance of a block on this terminal.

    The router keeps no preferred points on a block's terminals, only each master pin's points for
    each pin access index, and neither binding wraps the vector of vectors of dbMPin.getPinAccess.
    So read the pointers in the copy that SWIG hands back, and take only those that name a point of the block.
    """
    index = iterm.getInst().getPinAccessIdx()
    points = []
    for pin in iterm.getMTerm().getMPins():
        groups = pointers(int(pin.getPinAccess()), VECTOR)
        if not 0 <= index < len(groups):
            raise SystemExit(f"{iterm.getName()}: pin access index {index} of {len(groups)}")
        for element in pointers(groups[index], POINTER):
            address = ctypes.c_void_p.from_address(element).value
            if address not in known:
                raise SystemExit(f"{iterm.getName()}: the pin access of its master pin holds {address:#x}, not a point of the block")
            points.append(known[address])
    return points


def cell_frame(point, orient, width, height):
    """A point relative to the placed instance, in the cell's own coordinates."""
    x, y = point
    if orient in ("MY", "R180"):
        x = width - x
    if orient in ("MX", "R180"):
        y = height - y
    return x, y


def main(database, report):
    db = odb.dbDatabase.create()
    odb.read_db(db, database)
    block = db.getChip().getBlock()
    lines = []

    # write the tracks that the run made
    for grid in block.getTrackGrids():
        layer = grid.getTechLayer().getName()
        for axis, values in (("x", grid.getGridX()), ("y", grid.getGridY())):
            if len(values) >= 2:
                lines.append(f"tracks {layer} {axis} {values[0]} {values[1] - values[0]} {len(values)}")

    # write every signal and analog terminal with its preferred access points, or a block's every point, in the cell's frame
    known = {int(point.this): point for point in block.getAccessPoints()}
    count = 0
    for inst in sorted(block.getInsts(), key=lambda inst: inst.getName()):
        master = inst.getMaster()
        width, height = master.getWidth(), master.getHeight()
        orient = inst.getOrient()
        location = inst.getLocation()
        lines.append(f"instance {inst.getName()} {master.getName()} {orient} {location[0]} {location[1]}")
        for iterm in inst.getITerms():
            term = iterm.getMTerm()
            if term.getSigType() not in ("SIGNAL", "ANALOG"):
                continue
            points = block_points(iterm, known) if master.isBlock() else iterm.getPrefAccessPoints()
            if not points:
                lines.append(f"none {inst.getName()} {term.getName()}")
            for point in points:
                x, y = cell_frame(point.getPoint(), orient, width, height)
                planar = ",".join(way for way in PLANAR if point.hasAccess(way)) or "-"
                up = "up" if point.hasAccess("UP") else "-"
                lines.append(f"ap {inst.getName()} {term.getName()} {point.getLayer().getName()} {x} {y} "
                             f"{type_name(point.getLowType())} {type_name(point.getHighType())} {up} {planar}")
                count += 1
    lines.append(f"end {count}")
    with open(report, "w") as file:
        file.write("\n".join(lines) + "\n")
    print(f"wrote {count} access points to {report}")


if __name__ == "__main__":
    main(*sys.argv[1:])

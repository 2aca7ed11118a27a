"""Access points of a pin access run"""

# OpenROAD runs this file after pin_access.tcl, as openroad -python -exit pin_access_dump.py ODB REPORT

import ctypes
import sys

import odb

TYPES = ("OnGrid", "HalfGrid", "Center", "EncOpt", "NearbyGrid")
PLANAR = ("NORTH", "SOUTH", "EAST", "WEST")


def type_name(value):
    # Neither binding of this OpenROAD wraps dbAccessType, so read the int8 value in the copy that SWIG hands back.
    code = ctypes.c_int8.from_address(int(value)).value
    if not 0 <= code < len(TYPES):
        raise SystemExit(f"access type {code} is not one of odb's {len(TYPES)}")
    return TYPES[code]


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

    # write every signal terminal with its preferred access points, in the cell's frame
    count = 0
    for inst in sorted(block.getInsts(), key=lambda inst: inst.getName()):
        master = inst.getMaster()
        width, height = master.getWidth(), master.getHeight()
        orient = inst.getOrient()
        location = inst.getLocation()
        lines.append(f"instance {inst.getName()} {master.getName()} {orient} {location[0]} {location[1]}")
        for iterm in inst.getITerms():
            term = iterm.getMTerm()
            if term.getSigType() != "SIGNAL":
                continue
            points = iterm.getPrefAccessPoints()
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

"""Build the test structures"""

import sys
import time
from pathlib import Path

import gdstk

from . import layout, schematic, verilog
from .ring import STRUCTURES


def main(out="build"):
    start = time.time()
    gds_folder, folder = Path(out) / "gds", Path(out) / "structures"
    gds_folder.mkdir(parents=True, exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    for name, describe in STRUCTURES.items():
        ring = describe()
        (folder / f"{name}.cdl").write_text(schematic.cdl(ring))
        (folder / f"{name}.v").write_text(verilog.netlist(ring))
        drawing, wires = layout.build(ring)
        library = gdstk.Library("gimux", unit=1e-6, precision=1e-9)
        library.add(drawing.cell, *(cell.cell for cell in drawing.cells.values()))
        library.write_gds(gds_folder / f"{name}.gds")

        # log every stage wire's drawn lengths and vias
        lines = [wire.log() for wire in wires]
        (folder / f"{name}.wires").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        print(f"built {name}: {drawing.width:g} x {drawing.height:g} um, {len(ring.stages)} stages, {len(wires)} stage wires")
    print(f"built {len(STRUCTURES)} structures in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main(*sys.argv[1:])

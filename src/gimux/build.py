"""Build every cell view"""

import sys
import time
from pathlib import Path

import gdstk

from .cells import BLOCKS, GENERATORS
from .views import lef


def main(out="build"):
    start = time.time()
    gds_folder, lef_folder = Path(out) / "gds", Path(out) / "lef"
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    (lef_folder / "gimux_site.lef").write_text(lef.site())
    cells = GENERATORS | BLOCKS
    for name, build in cells.items():
        layout = build()
        library = gdstk.Library("gimux", unit=1e-6, precision=1e-9)
        library.add(layout.cell)
        library.write_gds(gds_folder / f"{name}.gds")
        (lef_folder / f"{name}.lef").write_text(lef.macro(layout))
        print(f"built {name}: {layout.width:g} x {layout.height:g} um")
    print(f"built {len(GENERATORS)} cells and {len(BLOCKS)} blocks in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main(*sys.argv[1:])

"""Block GDS from DEF"""

# KLayout runs this file in batch mode and sets root from its -rd option:
# klayout -zz -r flow/block/stream.py -rd root=.

import glob
import os
import sys

import pya

# Read the project's layer table, which KLayout's Python finds under src
root = os.path.abspath(root)
sys.path.insert(0, os.path.join(root, "src"))
from gimux.tech import LAYERS  # noqa: E402

# routing and cut layers that the block may use
ROUTING = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def gds(name):
    return " ".join(str(number) for number in LAYERS[name])


build = os.path.join(root, "build")
block = os.path.join(build, "block")
if "PDK_ROOT" not in os.environ:
    raise RuntimeError("PDK_ROOT is not set")
tech_lef = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
cell_lefs = sorted(glob.glob(os.path.join(root, "lef", "gimux_*.lef")))
cell_gds = sorted(glob.glob(os.path.join(build, "gds", "gimux_*.gds")))
for path in [tech_lef, os.path.join(block, "gimux_block.def")] + cell_lefs + cell_gds:
    if not os.path.isfile(path):
        raise RuntimeError(f"missing {path}")
if not cell_lefs or not cell_gds:
    raise RuntimeError("no cell LEF under lef or no cell GDS under build/gds")

# list the DEF's own layers, read alone, and refuse one that has no GDS layer here
alone = pya.LoadLayoutOptions()
alone.lefdef_config.lef_files = [tech_lef] + cell_lefs
alone.lefdef_config.read_lef_with_def = False
alone.lefdef_config.macro_resolution_mode = 2
listing = pya.Layout()
listing.read(os.path.join(block, "gimux_block.def"), alone)
known = set(ROUTING) | {f"{name}.{kind}" for name in ROUTING for kind in ("PIN", "LABEL")} | {"OUTLINE"}
for index in listing.layer_indexes():
    name = listing.get_info(index).name
    if name not in known:
        raise RuntimeError(f"layer {name} of the DEF has no GDS layer here")

# write the LEF/DEF layer map
# Stream every block pin on drawn metal as well as on its pin layer. The kit's
# rule Pin.f wants drawn metal to enclose each pin shape, and the minimum area
# is measured on drawn metal, so a pin that no wire covers would fail both.
map_path = os.path.join(block, "gimux_block.map")
with open(map_path, "w") as out:
    for name in ROUTING:
        if name.startswith("Via"):
            out.write(f"{name} VIA,PIN {gds(name)}\n")
        else:
            out.write(f"{name} NET,SPNET,VIA,PIN {gds(name)}\n")
            out.write(f"{name} PIN {gds(name + '.pin')}\n")
            out.write(f"NAME {name}/PIN {gds(name + '.text')}\n")
    out.write(f"DIEAREA ALL {gds('prBoundary')}\n")

# load the drawn cells, which replace the LEF views of the macros
cells = pya.Layout()
for path in cell_gds:
    cells.read(path)

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = map_path
config.lef_files = [tech_lef] + cell_lefs
config.read_lef_with_def = False
config.macro_resolution_mode = 2
config.macro_layouts = [cells]

layout = pya.Layout()
layout.read(os.path.join(block, "gimux_block.def"), options)

# refuse a macro with no drawn cell
top = layout.top_cell()
for instance in top.each_inst():
    if instance.cell.is_empty():
        raise RuntimeError(f"cell {instance.cell.name} has no geometry")

layout.write(os.path.join(block, "gimux_block.gds"))
drawn = {cell.name for cell in cells.each_cell()}
placed = sum(1 for instance in top.each_inst() if instance.cell.name in drawn)
print(f"streamed {top.name}: {placed} cells placed from {len(cell_gds)} cell layouts")

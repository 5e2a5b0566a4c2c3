# ============================================================================
# stream.py  GDS of the routed block with the cells' own layouts
# ============================================================================

import os
import sys

import klayout.db as db

root = os.environ["ROOT"]
out = os.environ["BLOCK_DIR"]
design = os.environ["DESIGN"]
cells = os.path.join(root, "build", "cells")

options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = os.path.join(out, "kit", "sky130A.map")
config.lef_files = [os.environ["TECH_LEF"], os.path.join(cells, "lu_site.lef")] + sorted(
    os.path.join(cells, f) for f in os.listdir(cells) if f.endswith(".lef") and f != "lu_site.lef"
)
config.produce_cell_outlines = False

layout = db.Layout()
layout.read(os.path.join(out, design + ".def"), options)

# each cell's GDS takes the place of the abstract that its LEF gave
merge = db.LoadLayoutOptions()
merge.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.OverwriteCell
used = {layout.cell(i).name for i in range(layout.cells())}
for name in sorted(used):
    gds = os.path.join(cells, name + ".gds")
    if os.path.exists(gds):
        layout.read(gds, merge)
    elif name.startswith("lu_"):
        sys.exit(f"no GDS for the cell {name} at {gds}")

layout.write(os.path.join(out, design + ".gds"))
print(f"{design}.gds written with {len(used)} cells")

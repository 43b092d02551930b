"""Writes a small GDS layout of the rule tests from its JSON description (draw_gds.py layout.json out.gds)."""
import json
import sys

import klayout.db as db

description = json.load(open(sys.argv[1]))
layout = db.Layout()
layout.dbu = 0.001

# cells and their boxes (layer, datatype, x1, y1, x2, y2 in um)
cells = {name: layout.create_cell(name) for name in description["cells"]}
for name, boxes in description["cells"].items():
    for layer, datatype, *corners in boxes:
        index = layout.layer(layer, datatype)
        cells[name].shapes(index).insert(db.DBox(*corners))

# placements (parent, child, x, y in um)
for parent, child, x, y in description.get("places", []):
    cells[parent].insert(db.DCellInstArray(cells[child].cell_index(), db.DTrans(db.DVector(x, y))))

layout.write(sys.argv[2])

# ============================================================================
# make_case.py  -  GDS of a kit-rule test case
# ============================================================================
import sys

import klayout.db as db

# Drawing layers of the kit used by the cases
NUMBERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for line in open(source):
    words = line.split()
    if not words or words[0].startswith("#") or words[0] == "expect":
        continue
    name, corners = words[0], [float(word) for word in words[1:5]]
    cell.shapes(layout.layer(*NUMBERS[name])).insert(db.DBox(*corners))
layout.write(target)

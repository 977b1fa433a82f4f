# ------------------------------------------------------------------------
# load_library.py   Instantiates every signed-off Ogbal parameter set
# ------------------------------------------------------------------------

import sys

import klayout.db as db

import ogbal.pcells
from ogbal import cells

library = ogbal.pcells.register()
layout = db.Layout()
failures = 0
for spec in cells.SIGNED_OFF:
    cell = layout.create_cell(f"ogbal_{spec.kind}", ogbal.pcells.LIBRARY, {"drive": spec.drive})
    if cell is None:
        print(f"{spec.name}: not instantiated")
        failures += 1
        continue
    width = cell.bbox_per_layer(layout.layer(189, 4)).width()
    if spec.kind == "tap":
        expected = 480
    else:
        expected = cells.load_solution(spec.name)["placement"]["width"]
    status = "ok" if width == expected else f"width {width} nm, expected {expected} nm"
    if width != expected:
        failures += 1
    print(f"{spec.name}: {status}")

print(f"{len(cells.SIGNED_OFF) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)

# ------------------------------------------------------------------------
# bad_drive.py   Asks an Ogbal PCell for one drive
# ------------------------------------------------------------------------

import os

import klayout.db as db

import ogbal.pcells

library = ogbal.pcells.register()
layout = db.Layout()
kind = os.environ["OGBAL_KIND"]
drive = int(os.environ["OGBAL_DRIVE"])
cell = layout.create_cell(f"ogbal_{kind}", ogbal.pcells.LIBRARY, {"drive": drive})

# KLayout keeps a refused variant as an empty cell with the exception text
# on the error layer, so both are reported.
drawn = sum(cell.shapes(index).size() for index in layout.layer_indexes())
print(f"shapes drawn: {drawn}")
for shape in cell.shapes(layout.error_layer()).each():
    print(f"error: {shape.text_string.splitlines()[0]}")

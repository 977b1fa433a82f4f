# ------------------------------------------------------------------------
# pcells.py   KLayout PCell library Ogbal
# ------------------------------------------------------------------------

import klayout.db as db

from ogbal import cells
from ogbal import draw
from ogbal import template as t

LIBRARY = "Ogbal"


def copy_into(target_layout, target_cell, source_layout, source_cell):
    """Copy drawn shapes layer by layer into a PCell's own cell."""
    for index in source_layout.layer_indexes():
        info = source_layout.get_info(index)
        target = target_layout.layer(info.layer, info.datatype)
        target_cell.shapes(target).insert(source_cell.shapes(index))


class StoredCell(db.PCellDeclarationHelper):
    """A cell drawn from its committed solver solution."""

    kind = ""

    def __init__(self):
        super().__init__()
        drives = cells.DRIVES[self.kind]
        self.param("drive", self.TypeInt, "Drive", default=drives[0],
                   choices=[(str(drive), drive) for drive in drives])

    def display_text_impl(self):
        return f"ogbal_{self.kind}_{self.drive}"

    def coerce_parameters_impl(self):
        # Raise instead of falling back. KLayout keeps the asked drive on the
        # instance, and a float or bool equal to a drive names no solution.
        drives = cells.DRIVES[self.kind]
        if type(self.drive) is not int or self.drive not in drives:
            raise ValueError(f"ogbal_{self.kind}: drive {self.drive!r} is not signed off; "
                             f"signed-off drives are {', '.join(map(str, drives))}")

    def produce_impl(self):
        name = f"ogbal_{self.kind}_{self.drive}"
        if self.kind == "tap":
            layout, cell, _ = draw.draw_tap(name)
        else:
            layout, cell, _ = cells.draw_solution(cells.load_solution(name))
        copy_into(self.layout, self.cell, layout, cell)


class Celem2(StoredCell):
    kind = "celem2"


class Drread(StoredCell):
    kind = "drread"


class Drbit(StoredCell):
    kind = "drbit"


class Tap(StoredCell):
    kind = "tap"


class OgbalLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "Ogbal dual-rail QDI cells for SG13G2"
        self.layout().dbu = t.DBU_UM
        self.layout().register_pcell("ogbal_celem2", Celem2())
        self.layout().register_pcell("ogbal_drread", Drread())
        self.layout().register_pcell("ogbal_drbit", Drbit())
        self.layout().register_pcell("ogbal_tap", Tap())
        self.register(LIBRARY)


def register():
    return OgbalLibrary()

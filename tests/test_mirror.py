# ------------------------------------------------------------------------
# test_mirror.py   Mirror check on small synthetic twin cells
# ------------------------------------------------------------------------

import klayout.db as db

from ogbal import template as t
from ogbal.mirror import problems

WIDTH = 8 * t.SITE_WIDTH


def crossing(left, right, y):
    """Metal2 run with a Via1 cut and landings at both ends."""
    half = t.M2_WIDTH // 2
    shapes = [("Metal2", (left, y - half, right, y + half))]
    for end in (left + t.V1_M2_ENDCAP, right - t.V1_M2_ENDCAP - t.V1_SIZE):
        cut = (end, y - t.V1_SIZE // 2, end + t.V1_SIZE, y + t.V1_SIZE // 2)
        shapes.append(("Via1", cut))
        shapes.append(("Metal1", (cut[0] - 10, cut[1] - 10, cut[2] + 10, cut[3] + 10)))
        shapes.append(("Metal2", (cut[0] - 5, cut[1] - 5, cut[2] + 5, cut[3] + 5)))
    return shapes


def twin_cell(width=WIDTH, boundary=True, false_run=(940, 2640), metal1=False):
    layout = db.Layout()
    layout.dbu = t.DBU_UM
    cell = layout.create_cell("twin")

    def draw(name, box):
        cell.shapes(layout.layer(*t.LAYERS[name])).insert(db.Box(*box))

    def text(name, string, x, y):
        cell.shapes(layout.layer(*t.LAYERS[name])).insert(db.Text(string, db.Trans(x, y)))

    if boundary:
        draw("prBoundary", (0, 0, width, t.CELL_HEIGHT))

    # mirrored pairs
    for name, (left, bottom, right, top) in (("Activ", (300, 480, 1200, 1440)),
                                            ("GatPoly", (600, 300, 730, 1620)),
                                            ("Metal1", (400, 1180, 560, 2180)),
                                            ("Metal1.pin", (400, 1180, 560, 2180))):
        draw(name, (left, bottom, right, top))
        draw(name, (width - right, bottom, width - left, top))
    text("Metal1.text", "A_T", 480, 1680)
    text("Metal1.text", "A_F", width - 480, 1680)

    # shared word line on the axis
    draw("Metal1", (0, 760, width, 920))
    text("Metal1.text", "SEL", width // 2, 840)

    crossover = {"Q_T": crossing(1200, 2900, 1260), "Q_F": crossing(*false_run, 2100)}
    if metal1:
        # runs on Metal1 either side of the pad track, with a line above
        # the pair as SEL is below it, so both runs see the same spaces
        draw("Metal1", (0, 2440, width, 2600))
        half = t.M1_WIDTH // 2
        crossover = {"Q_T": [("Metal1", (1700, 2100 - half, 3300, 2100 + half))],
                     "Q_F": [("Metal1", (width - 3300, 1260 - half, width - 1700, 1260 + half))]}
        for shapes in crossover.values():
            draw("Metal1.pin", shapes[0][1])
    for shapes in crossover.values():
        for name, box in shapes:
            draw(name, box)
    return layout, cell, crossover


def test_mirrored_cell_passes():
    assert problems(*twin_cell()) == []


def test_moved_shape_names_its_layer():
    layout, cell, crossover = twin_cell()
    poly = cell.shapes(layout.layer(*t.LAYERS["GatPoly"]))
    shape = next(shape for shape in poly.each() if shape.box.left > WIDTH // 2)
    shape.box = shape.box.moved(5, 0)
    found = problems(layout, cell, crossover)
    assert len(found) == 1 and found[0].startswith("GatPoly")


def test_shorter_crossing_run_fails():
    found = problems(*twin_cell(false_run=(945, 2640)))
    assert any("Q_F/Q_T" in line and "differ" in line for line in found)


def test_uneven_crossing_neighbours_fail():
    layout, cell, crossover = twin_cell()
    metal2 = cell.shapes(layout.layer(*t.LAYERS["Metal2"]))
    metal2.insert(db.Box(2700, 1500, 2900, 1700))
    metal2.insert(db.Box(WIDTH - 2900, 1500, WIDTH - 2700, 1700))
    found = problems(layout, cell, crossover)
    assert len(found) == 1 and "spaced differently" in found[0]


def test_label_without_partner_fails():
    layout, cell, crossover = twin_cell()
    cell.shapes(layout.layer(*t.LAYERS["Metal1.text"])).insert(db.Text("B_T", db.Trans(480, 2520)))
    found = problems(layout, cell, crossover)
    assert found == ["Metal1.text: label B_T at (0.480, 2.520) um has no mirrored partner"]


def test_missing_boundary_fails():
    assert problems(*twin_cell(boundary=False)) == ["no prBoundary"]


def test_axis_off_grid_fails():
    found = problems(*twin_cell(width=WIDTH + 5))
    assert len(found) == 1 and "off the 5 nm grid" in found[0]


def test_crossing_net_without_partner_fails():
    layout, cell, crossover = twin_cell()
    del crossover["Q_F"]
    found = problems(layout, cell, crossover)
    assert "Q_T: crosses the axis without its partner" in found


def test_unknown_crossover_layer_fails():
    layout, cell, crossover = twin_cell()
    crossover["Q_T"].append(("Metal3", (1200, 1160, 2900, 1360)))
    found = problems(layout, cell, crossover)
    assert found == ["Q_T: crossover box on unknown layer 'Metal3'"]


def test_crossover_box_must_be_drawn():
    layout, cell, crossover = twin_cell()
    crossover["Q_T"].append(("Metal2", (1200, 1500, 2900, 1700)))
    found = problems(layout, cell, crossover)
    assert any(line.startswith("Q_T: crossover box") for line in found)



def test_metal1_crossover_pin_passes():
    assert problems(*twin_cell(metal1=True)) == []


def test_metal1_pin_outside_crossover_fails():
    layout, cell, crossover = twin_cell(metal1=True)
    cell.shapes(layout.layer(*t.LAYERS["Metal1.pin"])).insert(db.Box(1700, 2440, 1860, 2600))
    found = problems(layout, cell, crossover)
    assert len(found) == 1 and found[0].startswith("Metal1.pin: not mirrored")

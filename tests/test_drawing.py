# ------------------------------------------------------------------------
# test_drawing.py   Drawn cells on the grid, wiring refusals
# ------------------------------------------------------------------------

import klayout.db as db
import pytest

from ogbal import build
from ogbal import cells
from ogbal import draw
from ogbal import template as t


def shapes_of(name):
    if name == "ogbal_tap_1":
        return draw.draw_tap(name)
    return cells.draw_solution(cells.load_solution(name))


@pytest.mark.parametrize("name", [spec.name for spec in cells.SIGNED_OFF])
def test_every_point_on_grid(name):
    layout, cell, _ = shapes_of(name)
    off = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                if point.x % t.GRID or point.y % t.GRID:
                    off.append((layout.get_info(index).to_s(), point.x, point.y))
    assert not off, off[:5]


@pytest.mark.parametrize("name", [spec.name for spec in cells.SIGNED_OFF])
def test_boundary_in_whole_sites(name):
    layout, cell, _ = shapes_of(name)
    boundary = cell.bbox_per_layer(draw.layer(layout, "prBoundary"))
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.height() == t.CELL_HEIGHT
    assert boundary.width() % t.SITE_WIDTH == 0


def metal(layer_name, *boxes):
    return {"net": {layer_name: db.Region([db.Box(*box) for box in boxes])}}


def test_metal1_area_at_limit():
    assert build.wiring_problems(metal("Metal1", (0, 0, 200, 450))) == []


def test_metal1_area_under_limit():
    assert build.wiring_problems(metal("Metal1", (0, 0, 200, 445))) == [
        "Metal1 area 0.0890 um2 on net net"]


def test_metal1_space_at_limit():
    nets = metal("Metal1", (0, 0, 200, 600), (380, 0, 580, 600))
    assert build.wiring_problems(nets) == []


def test_metal1_space_under_limit():
    nets = metal("Metal1", (0, 0, 200, 600), (375, 0, 575, 600))
    assert build.wiring_problems(nets)


def test_metal2_area_at_and_under_limit():
    assert build.wiring_problems(metal("Metal2", (0, 0, 720, 200))) == []
    assert build.wiring_problems(metal("Metal2", (0, 0, 715, 200)))


def test_metal2_space_at_and_under_limit():
    assert build.wiring_problems(metal("Metal2", (0, 0, 800, 200), (0, 410, 800, 610))) == []
    assert build.wiring_problems(metal("Metal2", (0, 0, 800, 200), (0, 405, 800, 605)))

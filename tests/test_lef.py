# ------------------------------------------------------------------------
# test_lef.py   LEF pin rectangles against the drawn pin layer
# ------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from ogbal import cells
from ogbal import lef

ROOT       = Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
CELL       = "ogbal_celem2_1"
SCHEMATIC  = ROOT / "cells" / CELL / f"{CELL}.cdl"
PORTS      = ["A", "B", "Q", "VDD", "VSS"]
PIN_LAYER  = (8, 2)
METAL1     = (8, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
TEXT_LAYER = (8, 25)


def read_pins(lines):
    """Metal1 RECTs of every PIN of a LEF macro, as a region per pin."""
    pins = {}
    pin = layer = None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
            pins[pin] = db.Region()
        elif words == ["END", pin]:
            pin = None
        elif pin and words[:1] == ["LAYER"]:
            layer = words[1]
        elif pin and layer == "Metal1" and words[:1] == ["RECT"]:
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            pins[pin].insert(db.Box(left, bottom, right, top))
    return pins


def drawn_pins(layout, cell):
    """Pin-layer shapes per net, traced from its label through the metals."""
    def shapes(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    pins, metal1, via1, metal2 = (shapes(layer) for layer in
                                  (PIN_LAYER, METAL1, VIA1, METAL2))
    result = {}
    for text in db.Texts(cell.begin_shapes_rec(layout.layer(*TEXT_LAYER))).each():
        label = db.Texts()
        label.insert(text)
        net = metal1.interacting(label)
        while True:
            upper = metal2.interacting(via1.interacting(net))
            grown = metal1.interacting(via1.interacting(upper)) + net
            if grown.merged().area() == net.merged().area():
                break
            net = grown
        result.setdefault(text.string, db.Region())
        result[text.string] += pins & net
    return result


@pytest.fixture(scope="module")
def views():
    solution = cells.load_solution(CELL)
    layout, cell, nets = cells.draw_solution(solution)
    directions = lef.pin_directions(SCHEMATIC, CELL)
    lines = lef.macro(CELL, solution["placement"]["width"], nets, directions)
    return read_pins(lines), drawn_pins(layout, cell)


# ------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------

def test_pin_names(views):
    written, drawn = views
    assert sorted(written) == sorted(drawn) == PORTS


@pytest.mark.parametrize("net", PORTS)
def test_pin_shapes(views, net):
    written, drawn = views
    assert not drawn[net].is_empty()
    assert (written[net] ^ drawn[net]).is_empty()


def test_garbled_direction():
    with pytest.raises(ValueError, match="pin Y has direction 'Q'"):
        lef.pin_directions(CASES / "pininfo_garbled.cdl", "inv")

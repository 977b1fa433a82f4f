# ------------------------------------------------------------------------
# test_mirror.py   Mirror and half-turn check on small cells
# ------------------------------------------------------------------------

import klayout.db as db
import pytest

from ogbal import mirror
from ogbal import motif
from ogbal import template as t
from ogbal.netlist import twin

WIDTH = 8 * t.SITE_WIDTH
P     = 405

# ------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------

ACTIV      = (300, 480, 1200, 1440)
GATE       = (600, 300, 730, 1620)
INNER_GATE = (1600, 1000, 1730, 1900)
A_WIRE     = (400, 1180, 560, 2180)
WORD_LINE  = (0, 760, WIDTH, 920)

# in line with the end of the Q_T run, and its turned partner beyond the
# start of the Q_F run, both M2.b from the run
NEIGHBOUR  = (2635, 1160, 2835, 1360)
PARTNER    = (1005, 2000, 1205, 2200)


def image(box):
    left, bottom, right, top = box
    return (WIDTH - right, bottom, WIDTH - left, top)


class Sketch:
    """A mirrored twin cell with the Q_T/Q_F motif at its axis."""

    def __init__(self, width=WIDTH, boundary=True):
        self.layout = db.Layout()
        self.layout.dbu = t.DBU_UM
        self.cell = self.layout.create_cell("twin")
        self.crossover = motif.Motif(WIDTH, P, "Q_T", "Q_F")
        self.nets = {}
        if boundary:
            self.draw("prBoundary", (0, 0, width, t.CELL_HEIGHT))

        # mirrored pairs
        self.pair("Activ", ACTIV)
        self.pair("GatPoly", GATE)
        self.pair("GatPoly", INNER_GATE)
        self.pair("Metal1", A_WIRE, "A_T")
        self.pair("Metal1.pin", A_WIRE)
        self.label("A_T", 480, 1680)
        self.label("A_F", WIDTH - 480, 1680)

        # shared word line
        self.draw("Metal1", WORD_LINE, "SEL")
        self.label("SEL", WIDTH // 2, 840)

        # motif
        for net, shapes in self.crossover.shapes().items():
            for name, box in shapes:
                self.draw(name, box, net)

    def layer(self, name):
        return self.cell.shapes(self.layout.layer(*t.LAYERS[name]))

    def draw(self, name, box, net=None):
        self.layer(name).insert(db.Box(*box))
        if net is not None and name in mirror.NET_LAYERS:
            layers = self.nets.setdefault(net, {})
            layers.setdefault(name, db.Region()).insert(db.Box(*box))

    def pair(self, name, box, net=None):
        self.draw(name, box, net)
        self.draw(name, image(box), twin(net) if net else None)

    def label(self, string, x, y):
        self.layer("Metal1.text").insert(db.Text(string, db.Trans(x, y)))

    def find(self, name, box):
        return next(shape for shape in self.layer(name).each() if shape.box == db.Box(*box))

    def move(self, name, box, dx):
        shape = self.find(name, box)
        shape.box = shape.box.moved(dx, 0)

    def erase(self, name, box):
        self.layer(name).erase(self.find(name, box))

    def check(self, nets=False, crossover=None):
        return mirror.problems(self.layout, self.cell, crossover or self.crossover,
                               self.nets if nets else None)


# ------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------

@pytest.mark.parametrize("nets", [False, True])
def test_mirrored_cell_passes(nets):
    assert Sketch().check(nets) == []


def test_window_clears_outer_wiring():
    left, bottom, right, top = Sketch().crossover.window
    assert (left, bottom, right, top) == (655, 920, 3185, 2440)
    assert left > A_WIRE[2] and WORD_LINE[3] <= bottom


@pytest.mark.parametrize("longer", [0, 40])
def test_unequal_neighbours_fail(longer):
    sketch = Sketch()
    sketch.draw("Metal2", NEIGHBOUR)
    left, bottom, right, top = PARTNER
    sketch.draw("Metal2", (left - longer, bottom, right, top))
    found = sketch.check()
    if longer:
        assert len(found) == 1 and found[0].startswith("Metal2: not turned in the window at")
    else:
        assert found == []


def test_moved_shape_in_window_fails():
    sketch = Sketch()
    sketch.draw("Metal2", NEIGHBOUR)
    sketch.draw("Metal2", PARTNER)
    sketch.move("Metal2", PARTNER, 5)
    found = sketch.check()
    assert len(found) == 1 and found[0].startswith("Metal2: not turned in the window at")


def test_moved_shape_outside_window_fails():
    sketch = Sketch()
    sketch.move("Metal1", image(A_WIRE), 5)
    found = sketch.check()
    assert len(found) == 1 and found[0].startswith("Metal1: not mirrored at")


def test_moved_gate_in_window_names_gatpoly():
    # the gate lies inside the window, where poly is mirrored and not turned
    sketch = Sketch()
    sketch.move("GatPoly", image(INNER_GATE), 5)
    found = sketch.check()
    assert len(found) == 1 and found[0].startswith("GatPoly: not mirrored at")


# ------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------

def test_twins_not_exchanged_fail():
    sketch = Sketch()
    sketch.nets["A_T"]["Metal1"] += sketch.nets.pop("A_F")["Metal1"]
    assert sketch.check() == []
    found = sketch.check(nets=True)
    assert len(found) == 1 and found[0].startswith("A_T: Metal1 not mirrored onto A_F at")


def test_plain_nets_turn_onto_each_other():
    half = t.M1_WIDTH // 2
    low, high = t.M1_TRACKS[1], t.M1_TRACKS[3]
    sketch = Sketch()
    sketch.draw("Metal1", (0, low - half, WIDTH, low + half), "SEL")
    sketch.draw("Metal1", (0, high - half, WIDTH, high + half), "RACK")
    assert sketch.check(nets=True) == []


def test_twin_net_turned_onto_itself_fails():
    sketch = Sketch()
    sketch.nets["Q_T"]["Metal2"] += sketch.nets["Q_F"].pop("Metal2")
    found = sketch.check(nets=True)
    assert len(found) == 1
    assert found[0].startswith("Q_T: Metal2 not turned onto Q_F in the window at")


# ------------------------------------------------------------------------
# Motif, labels and boundary
# ------------------------------------------------------------------------

def test_missing_motif_box_fails():
    sketch = Sketch()
    vias = sketch.crossover.vias()
    cuts = {net: motif.box(*vias[net][1], motif.CUT, motif.CUT) for net in vias}
    for box in cuts.values():
        sketch.erase("Via1", box)
    found = sketch.check()
    assert found == [f"{net}: crossover box {mirror.um(db.Box(*cuts[net]))} not drawn on Via1"
                     for net in ("Q_F", "Q_T")]


def test_motif_off_axis_fails():
    sketch = Sketch()
    found = sketch.check(crossover=motif.Motif(WIDTH - 10, P, "Q_T", "Q_F"))
    assert any(line.startswith("crossover window") and "is not centred on the axis" in line
               for line in found)


def test_label_without_partner_fails():
    sketch = Sketch()
    sketch.label("B_T", 480, 2520)
    assert sketch.check() == ["Metal1.text: label B_T at (0.480, 2.520) um has no mirrored partner"]


def test_missing_boundary_fails():
    assert Sketch(boundary=False).check() == ["no prBoundary"]


def test_axis_off_grid_fails():
    found = Sketch(width=WIDTH + 5).check()
    assert len(found) == 1 and "off the 5 nm grid" in found[0]


def test_motif_below_least_p_is_refused():
    motif.Motif(WIDTH, motif.LEAST_P, "Q_T", "Q_F")
    with pytest.raises(motif.MotifError):
        motif.Motif(WIDTH, motif.LEAST_P - t.GRID, "Q_T", "Q_F")

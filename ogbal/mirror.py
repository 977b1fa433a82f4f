# ------------------------------------------------------------------------
# mirror.py   True/False mirror and crossover half-turn check
# ------------------------------------------------------------------------

import klayout.db as db

from ogbal import template as t
from ogbal.netlist import pair_name, twin

FRONT_LAYERS  = ("Activ", "GatPoly", "Cont")
WIRING_LAYERS = ("Metal1", "Via1", "Metal2", "Metal1.pin", "Metal2.pin")
NET_LAYERS    = ("Metal1", "Via1", "Metal2")
TEXT_LAYERS   = ("Metal1.text", "Metal2.text")


def um(box):
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(
        *(value / 1000 for value in (box.left, box.bottom, box.right, box.top)))


def flat(layout, cell, name):
    index = layout.find_layer(*t.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def first(region):
    """The lowest, then leftmost, box of a region, for the report."""
    return min((polygon.bbox() for polygon in region.each()),
               key=lambda item: (item.bottom, item.left))


def unmatched(shapes, image):
    """Where a region and its image differ, or None."""
    difference = shapes.merged() ^ image.merged()
    return None if difference.is_empty() else first(difference)


def problems(layout, cell, crossover=None, nets=None):
    """Every way the drawn cell fails its mirror, and the window its half turn.

    Outside the crossover's window every shape has its mirror image about
    the axis, and inside it every wiring shape has its image under a half
    turn about the pad track on the axis. Diffusion, poly and contacts are
    mirrored throughout, because the placement is. Given the drawn shapes
    by net, a twin net's shapes must also map onto its twin's, and those of
    nets without a twin onto nets without one.
    """
    boundary = flat(layout, cell, "prBoundary")
    if boundary.is_empty():
        return ["no prBoundary"]
    box = boundary.bbox()
    if (box.left + box.right) % (2 * t.GRID):
        return [f"prBoundary {um(box)} puts the axis off the {t.GRID} nm grid"]
    span = box.left + box.right
    mirror = db.Trans(db.Vector(span, 0)) * db.Trans.M90
    turn = db.Trans(2, False, db.Vector(span, 2 * t.PAD_CONTACT_Y))
    window = db.Region()
    found = []
    if crossover is not None:
        window = db.Region(db.Box(*crossover.window))
        if not (window ^ window.transformed(mirror)).is_empty() \
                or not (window ^ window.transformed(turn)).is_empty():
            found.append(f"crossover window {um(window.bbox())} is not centred on the axis"
                         " and the pad track")

    # shapes
    regions = {}
    for name in FRONT_LAYERS + WIRING_LAYERS:
        shapes = regions[name] = flat(layout, cell, name)
        outside = shapes if name in FRONT_LAYERS else shapes - window
        place = unmatched(outside, outside.transformed(mirror))
        if place is not None:
            found.append(f"{name}: not mirrored at {um(place)}")
        if name in WIRING_LAYERS and not window.is_empty():
            inside = shapes & window
            place = unmatched(inside, inside.transformed(turn))
            if place is not None:
                found.append(f"{name}: not turned in the window at {um(place)}")

    # the motif as the solution gives it
    if crossover is not None:
        for net, shapes in sorted(crossover.shapes().items()):
            for name, shape in shapes:
                piece = db.Region(db.Box(*shape))
                if not (piece - regions[name]).is_empty():
                    found.append(f"{net}: crossover box {um(piece.bbox())} not drawn on {name}")

    # shapes by net
    if nets is not None:
        found += net_problems(nets, mirror, turn, window)

    # labels
    for name in TEXT_LAYERS:
        index = layout.find_layer(*t.LAYERS[name])
        if index is None:
            continue
        texts = {(text.string, text.x, text.y)
                 for text in db.Texts(cell.begin_shapes_rec(index)).each()}
        for string, x, y in sorted(texts):
            if (twin(string), span - x, y) not in texts:
                found.append(f"{name}: label {string} at ({x / 1000:.3f}, {y / 1000:.3f}) um"
                             " has no mirrored partner")
    return found


def net_problems(nets, mirror, turn, window):
    """Twin nets map onto their twins, other nets onto nets without one."""
    found = []
    for name in NET_LAYERS:
        shapes = {net: layers[name].merged() for net, layers in nets.items() if name in layers}
        plain = db.Region()
        for net, region in sorted(shapes.items()):
            image = shapes.get(twin(net), db.Region())
            place = unmatched(region - window, (image - window).transformed(mirror))
            if place is not None:
                found.append(f"{net}: {name} not mirrored onto {twin(net)} at {um(place)}")
            if not pair_name(net):
                plain += region & window
            elif not window.is_empty():
                place = unmatched(region & window, (image & window).transformed(turn))
                if place is not None:
                    found.append(f"{net}: {name} not turned onto {twin(net)} in the window"
                                 f" at {um(place)}")
        if not window.is_empty():
            place = unmatched(plain, plain.transformed(turn))
            if place is not None:
                found.append(f"nets without twins: {name} not turned in the window at "
                             f"{um(place)}")
    return found

# ------------------------------------------------------------------------
# mirror.py   True/False mirror check about the cell axis
# ------------------------------------------------------------------------

import klayout.db as db

from ogbal import template as t
from ogbal.netlist import pair_name, twin

SHAPE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2",
                "Metal1.pin", "Metal2.pin")
TEXT_LAYERS  = ("Metal1.text", "Metal2.text")
RUN_LAYERS   = ("Metal1", "Metal2")
REACH        = 2000


def um(box):
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(
        *(value / 1000 for value in (box.left, box.bottom, box.right, box.top)))


def flat(layout, cell, name):
    index = layout.find_layer(*t.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def spaces(shapes, segment):
    """Space up and down to the nearest other shape over the segment."""
    others = shapes.not_interacting(db.Region(segment))
    left, bottom, right, top = segment.left, segment.bottom, segment.right, segment.top
    above = others & db.Region(db.Box(left, top, right, top + REACH))
    below = others & db.Region(db.Box(left, bottom - REACH, right, bottom))
    up = [polygon.bbox().bottom - top for polygon in above.each()]
    down = [bottom - polygon.bbox().top for polygon in below.each()]
    return {min(up) if up else None, min(down) if down else None}


def problems(layout, cell, crossover):
    """Every way the drawn cell fails to mirror its True and False legs."""
    boundary = flat(layout, cell, "prBoundary")
    if boundary.is_empty():
        return ["no prBoundary"]
    box = boundary.bbox()
    if (box.left + box.right) % (2 * t.GRID):
        return [f"prBoundary {um(box)} puts the axis off the {t.GRID} nm grid"]
    mirror = db.Trans(db.Vector(box.left + box.right, 0)) * db.Trans.M90
    regions = {name: flat(layout, cell, name) for name in SHAPE_LAYERS}
    found = []

    # crossover boxes by layer
    exempt = {name: db.Region() for name in SHAPE_LAYERS}
    for net, shapes in sorted(crossover.items()):
        for name, (left, bottom, right, top) in shapes:
            if name not in exempt:
                found.append(f"{net}: crossover box on unknown layer {name!r}")
                continue
            piece = db.Region(db.Box(left, bottom, right, top))
            exempt[name] |= piece | piece.transformed(mirror)
            # a port's pin shape repeats its metal, crossover included
            if f"{name}.pin" in exempt:
                exempt[f"{name}.pin"] |= piece | piece.transformed(mirror)
            if not (piece - regions[name]).is_empty():
                found.append(f"{net}: crossover box {um(piece.bbox())} not drawn on {name}")

    # shapes
    for name, shapes in regions.items():
        difference = (shapes ^ shapes.transformed(mirror)) - exempt[name]
        if not difference.is_empty():
            first = min((polygon.bbox() for polygon in difference.each()),
                        key=lambda item: (item.bottom, item.left))
            found.append(f"{name}: not mirrored at {um(first)}")

    # crossing segments
    segments = {}
    for net, shapes in crossover.items():
        runs = [(right - left, name, db.Box(left, bottom, right, top))
                for name, (left, bottom, right, top) in shapes if name in RUN_LAYERS]
        if runs:
            _, name, segment = max(runs, key=lambda run: run[0])
            segments[net] = (name, segment, spaces(regions[name], segment))
    for net in sorted(crossover):
        partner = pair_name(net)
        if partner not in crossover:
            found.append(f"{net}: crosses the axis without its partner")
            continue
        if net > partner:
            continue
        if net not in segments or partner not in segments:
            found.append(f"{net}/{partner}: no crossing run on Metal1 or Metal2")
            continue
        name, segment, space = segments[net]
        other_name, other, other_space = segments[partner]
        if (name, segment.width(), segment.height()) != (
                other_name, other.width(), other.height()):
            found.append(f"{net}/{partner}: crossing runs differ, {name} {um(segment)}"
                         f" against {other_name} {um(other)}")
        elif space != other_space:
            found.append(f"{net}/{partner}: crossing runs spaced differently,"
                         f" {sorted(space, key=str)} against {sorted(other_space, key=str)} nm")

    # labels
    for name in TEXT_LAYERS:
        index = layout.find_layer(*t.LAYERS[name])
        if index is None:
            continue
        texts = {(text.string, text.x, text.y)
                 for text in db.Texts(cell.begin_shapes_rec(index)).each()}
        for string, x, y in sorted(texts):
            if (twin(string), box.left + box.right - x, y) not in texts:
                found.append(f"{name}: label {string} at ({x / 1000:.3f}, {y / 1000:.3f}) um"
                             " has no mirrored partner")
    return found

# ------------------------------------------------------------------------
# draw.py   klayout.db drawing of cells on the slice template
# ------------------------------------------------------------------------

import klayout.db as db

from ogbal import netlist
from ogbal import template as t


def layer(layout, name):
    number, datatype = t.LAYERS[name]
    return layout.layer(number, datatype)


def region(boxes):
    result = db.Region()
    for left, bottom, right, top in boxes:
        result.insert(db.Box(left, bottom, right, top))
    return result.merged()


def closed(shapes, space):
    """Fill same-net gaps narrower than the spacing rule."""
    half = space // 2
    return shapes.sized(half).sized(-half).merged() | shapes


def draw_slice(layout, cell, width):
    """Boundary, wells and implants shared by every cell of a row."""
    cell.shapes(layer(layout, "prBoundary")).insert(db.Box(0, 0, width, t.CELL_HEIGHT))
    cell.shapes(layer(layout, "NWell")).insert(
        db.Box(-t.NWELL_OVERHANG, t.NWELL_Y[0], width + t.NWELL_OVERHANG, t.NWELL_Y[1]))
    for low, high in (t.PSD_PMOS_Y, t.PSD_TIE_Y):
        cell.shapes(layer(layout, "pSD")).insert(
            db.Box(-t.PSD_OVERHANG, low, width + t.PSD_OVERHANG, high))


def rails(width):
    half = t.RAIL_WIDTH // 2
    return {"VSS": (0, t.VSS_Y - half, width, t.VSS_Y + half),
            "VDD": (0, t.VDD_Y - half, width, t.VDD_Y + half)}


def label(layout, cell, net, shapes, anchor=None, image=None, metal="Metal1"):
    cell.shapes(layer(layout, f"{metal}.pin")).insert(shapes)
    if anchor is None:
        anchor = next(shapes.each()).bbox().center()
    for point in (anchor, image):
        if point is not None:
            cell.shapes(layer(layout, f"{metal}.text")).insert(db.Text(net, db.Trans(point)))


def mirrored_anchor(net, access, width):
    """Label point of a net in a mirrored cell, and its image for an unpaired net.

    A False net takes the image of its True twin's point, and a net with
    no twin is labelled at both points, so the labels mirror too.
    """
    axis = width // 2
    side = -1 if netlist.rail(net) == "F" else 1
    x, y = min(access, key=lambda point: (point[1], -abs(point[0] - axis), side * point[0]))
    image = None
    if not netlist.pair_name(net) and x != width - x:
        image = db.Point(width - x, y)
    return db.Point(x, y), image


def draw_cell(name, placement, frame, routes, ports):
    """Draw one placed and routed cell; returns (layout, cell, nets)."""
    layout = db.Layout()
    layout.dbu = t.DBU_UM
    cell = layout.create_cell(name)
    width = placement.width
    draw_slice(layout, cell, width)

    cell.shapes(layer(layout, "Activ")).insert(region(box for _, box in frame.activ))

    # gates and pads
    pads = []
    for column, pad in zip(placement.columns, routes.pads):
        half = t.PAD_WIDTH // 2
        pads.append((pad - half, t.PAD_BOTTOM, pad + half, t.PAD_TOP))
    cell.shapes(layer(layout, "GatPoly")).insert(region(list(frame.poly) + pads))
    contacts = frame.contacts(routes.straps)
    for pad in routes.pads:
        half = t.CNT_SIZE // 2
        contacts.append((pad - half, t.PAD_CONTACT_Y - half, pad + half, t.PAD_CONTACT_Y + half))
    cell.shapes(layer(layout, "Cont")).insert(region(contacts))

    # first metal by net
    metal1 = {}
    for net, box in rails(width).items():
        metal1.setdefault(net, []).append(box)
    for strap, choice in zip(frame.straps, routes.straps):
        metal1.setdefault(strap.net, []).append(strap.options[choice].box)
    for net, boxes in routes.metal1.items():
        metal1.setdefault(net, []).extend(boxes)
    nets = {}
    for net, boxes in metal1.items():
        nets[net] = {"Metal1": closed(region(boxes), t.M1_SPACE)}
    for net, boxes in routes.metal2.items():
        nets.setdefault(net, {})["Metal2"] = closed(region(boxes), t.M2_SPACE)
    for net, boxes in routes.vias.items():
        nets.setdefault(net, {})["Via1"] = region(boxes)

    for net, shapes in nets.items():
        for name_, shape in shapes.items():
            cell.shapes(layer(layout, name_)).insert(shape)

    # pins and labels
    runs = getattr(routes, "runs", None) or {}
    for net in ports:
        if net in ("VDD", "VSS"):
            centre = db.Point(width // 2, db.Box(*rails(width)[net]).center().y)
            label(layout, cell, net, nets[net]["Metal1"], centre)
            continue
        if net in runs:
            run = db.Box(*runs[net])
            label(layout, cell, net, db.Region(run), db.Point(width // 2, run.center().y),
                  metal="Metal2")
            continue
        if net not in nets:
            raise ValueError(f"{name}: port {net} has no metal")
        access = routes.access.get(net) or []
        anchor, image = (db.Point(*access[0]) if access else None), None
        if access and getattr(placement, "mirrored", False):
            anchor, image = mirrored_anchor(net, access, width)
        label(layout, cell, net, nets[net]["Metal1"], anchor, image)
    return layout, cell, nets


def draw_tap(name, width=t.SITE_WIDTH):
    """End-of-slice cell: ntap and ptap strips under the rails."""
    layout = db.Layout()
    layout.dbu = t.DBU_UM
    cell = layout.create_cell(name)
    draw_slice(layout, cell, width)
    activ = db.Region()
    contacts = db.Region()
    half = t.CNT_SIZE // 2
    for low, high in (t.NTAP_Y, t.PTAP_Y):
        activ.insert(db.Box(0, low, width, high))
        centre = (low + high) // 2
        x = t.SITE_WIDTH // 2
        while x + half + t.CNT_IN_ACTIV <= width:
            contacts.insert(db.Box(x - half, centre - half, x + half, centre + half))
            x += t.SITE_WIDTH
    cell.shapes(layer(layout, "Activ")).insert(activ)
    cell.shapes(layer(layout, "Cont")).insert(contacts)
    nets = {}
    for net, box in rails(width).items():
        shape = db.Region(db.Box(*box))
        cell.shapes(layer(layout, "Metal1")).insert(shape)
        nets[net] = {"Metal1": shape}
        label(layout, cell, net, shape, db.Point(width // 2, shape.bbox().center().y))
    return layout, cell, nets

# ------------------------------------------------------------------------
# placement.py   CP-SAT column placement of a cell's fingers
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ogbal import cpsat
from ogbal import geometry
from ogbal import motif
from ogbal import netlist
from ogbal import template as t

UNIT = t.GRID
DETERMINISTIC_LIMIT = 120.0
ROWS = ("P", "N")
RAILS = ("VDD", "VSS")


class PlacementError(Exception):
    pass


@dataclass
class Placement:
    cell: str
    width: int
    sites: int
    breaks: int
    status: str
    columns: list
    counts: dict = field(default_factory=dict)
    mirrored: bool = False

    def as_json(self):
        result = {"cell": self.cell, "width": self.width, "sites": self.sites,
                  "breaks": self.breaks, "status": self.status,
                  "columns": self.columns}
        if self.mirrored:
            result["mirrored"] = True
        return result


def scaled(value):
    if value % UNIT:
        raise PlacementError(f"{value} nm is off the grid")
    return value // UNIT


def mirror_column(column, width):
    """The False image of a True column about the cell's axis."""
    image = {"x": width - column["x"], "pad": width - column["pad"],
             "length": column["length"], "P": None, "N": None}
    for row in ROWS:
        entry = column[row]
        if entry:
            image[row] = {"finger": netlist.pair_name(entry["finger"]),
                          "flip": not entry["flip"],
                          "nets": [netlist.twin(entry["nets"][1]),
                                   netlist.twin(entry["nets"][0])],
                          "width": entry["width"], "gate": netlist.twin(entry["gate"])}
    return image


class PlacementModel:
    """Slots left to right, each holding at most one finger of each row.

    Where every finger has a twin, the model holds the True fingers of the
    left half only, and the False half is their mirror image.
    """

    def __init__(self, cell, fingers, internal, mirror=True, most_sites=None, pinned=None,
                 crossing=()):
        self.cell = cell
        self.crossing = list(crossing)
        # gates of the crossing net's True side, and of its twin
        self.own_gates = {net for net in self.crossing if netlist.rail(net) == "T"}
        self.twin_gates = {netlist.twin(net) for net in self.own_gates}
        self.internal = internal
        self.cuts = []
        self.mirror = mirror
        self.most_sites = most_sites
        self.pinned = pinned or {}
        self.half = mirror and bool(fingers) and all(f.partner for f in fingers)
        self.fingers = [f for f in fingers if netlist.rail(f.name) == "T"] if self.half \
            else fingers

    def build(self):
        model = cp_model.CpModel()
        fingers = self.fingers
        if self.half:
            # the larger row fills every slot of the half
            slots = max(sum(1 for f in fingers if f.row == row) for row in ROWS)
        else:
            slots = len(fingers)
        self.slots = slots
        by_row = {row: [f for f, finger in enumerate(fingers) if finger.row == row]
                  for row in ROWS}
        for finger in fingers:
            if finger.length % (2 * UNIT):
                raise PlacementError(f"{self.cell}: {finger.name} length "
                                     f"{finger.length} nm has no centre on the grid")
        # a loose bound: every slot broken, plus both cell edges
        most_width = slots * scaled(geometry.GAP_BREAK + 2 * t.GATE_LENGTH
                                    + max(f.length for f in fingers)) + 400
        if self.half:
            most_width *= 2
        most_sites = -(-most_width * UNIT // t.SITE_WIDTH)

        # assignment
        place = [[model.NewBoolVar(f"a{f}_{k}") for k in range(slots)]
                 for f in range(len(fingers))]
        flip = [model.NewBoolVar(f"flip{f}") for f in range(len(fingers))]
        active = [model.NewBoolVar(f"active{k}") for k in range(slots)]
        for f in range(len(fingers)):
            model.AddExactlyOne(place[f])
        for k in range(slots):
            for row in ROWS:
                model.Add(sum(place[f][k] for f in by_row[row]) <= 1)
            model.Add(sum(place[f][k] for f in range(len(fingers))) >= 1).OnlyEnforceIf(active[k])
            model.Add(sum(place[f][k] for f in range(len(fingers))) == 0).OnlyEnforceIf(active[k].Not())
            if k + 1 < slots:
                model.AddImplication(active[k + 1], active[k])
        for p in by_row["P"]:
            for n in by_row["N"]:
                if (fingers[p].gate != fingers[n].gate
                        or fingers[p].length != fingers[n].length):
                    for k in range(slots):
                        model.AddBoolOr([place[p][k].Not(), place[n][k].Not()])

        present = {row: [sum(place[f][k] for f in by_row[row]) for k in range(slots)]
                   for row in ROWS}

        # slot geometry, in grid units
        high = most_sites * t.SITE_WIDTH // UNIT
        sites = model.NewIntVar(1, most_sites, "sites")
        width = model.NewIntVar(0, high, "width")
        model.Add(width * UNIT == sites * t.SITE_WIDTH)
        x = [model.NewIntVar(0, high, f"x{k}") for k in range(slots)]
        pad = [model.NewIntVar(0, high, f"pad{k}") for k in range(slots)]
        lengths = sorted({scaled(f.length) for f in fingers})
        length = [model.NewIntVarFromDomain(cp_model.Domain.FromValues(lengths), f"len{k}")
                  for k in range(slots)]
        for f, finger in enumerate(fingers):
            for k in range(slots):
                model.Add(length[k] == scaled(finger.length)).OnlyEnforceIf(place[f][k])

        edge = scaled(geometry.GAP_EDGE)
        pad_half = scaled(geometry.PAD_HALF)
        pad_clear = scaled(geometry.PAD_CLEAR)
        poly_edge = scaled(t.POLY_EDGE)
        for k in range(slots):
            on = active[k]
            model.Add(2 * x[k] - length[k] >= 2 * edge).OnlyEnforceIf(on)
            model.Add(2 * (pad[k] - x[k]) <= 2 * pad_half + length[k]).OnlyEnforceIf(on)
            model.Add(2 * (x[k] - pad[k]) <= 2 * pad_half + length[k]).OnlyEnforceIf(on)
            model.Add(pad[k] >= pad_half + poly_edge).OnlyEnforceIf(on)
            if self.half:
                model.Add(on == 1)
            else:
                model.Add(2 * x[k] + length[k] + 2 * edge <= 2 * width).OnlyEnforceIf(on)
                model.Add(pad[k] + pad_half + poly_edge <= width).OnlyEnforceIf(on)
            if k + 1 < slots:
                nxt = active[k + 1]
                model.Add(2 * (x[k + 1] - x[k]) >= 2 * scaled(geometry.GAP_SHARED)
                          + length[k] + length[k + 1]).OnlyEnforceIf(nxt)
                model.Add(2 * (x[k + 1] - pad[k]) >= 2 * (pad_half + pad_clear)
                          + length[k + 1]).OnlyEnforceIf(nxt)
                model.Add(2 * (pad[k + 1] - x[k]) >= 2 * (pad_half + pad_clear)
                          + length[k]).OnlyEnforceIf(nxt)
                model.Add(pad[k + 1] - pad[k] >= 2 * pad_half + pad_clear).OnlyEnforceIf(nxt)

        # finger widths by slot and row
        widths = {}
        for row in ROWS:
            values = sorted({scaled(fingers[f].width) for f in by_row[row]} | {0})
            widths[row] = []
            for k in range(slots):
                value = model.NewIntVarFromDomain(cp_model.Domain.FromValues(values),
                                                  f"w{row}{k}")
                model.Add(value == sum(scaled(fingers[f].width) * place[f][k]
                                       for f in by_row[row]))
                widths[row].append(value)

        # facing nets
        nets = sorted({net for finger in fingers for net in finger.nets})
        left = {}
        right = {}
        side = {}
        for f, finger in enumerate(fingers):
            for k in range(slots):
                plain = model.NewBoolVar(f"y{f}_{k}_0")
                turned = model.NewBoolVar(f"y{f}_{k}_1")
                model.AddBoolAnd([place[f][k], flip[f].Not()]).OnlyEnforceIf(plain)
                model.AddBoolOr([place[f][k].Not(), flip[f]]).OnlyEnforceIf(plain.Not())
                model.AddBoolAnd([place[f][k], flip[f]]).OnlyEnforceIf(turned)
                model.AddBoolOr([place[f][k].Not(), flip[f].Not()]).OnlyEnforceIf(turned.Not())
                side[f, k] = (plain, turned)
        for row in ROWS:
            for k in range(slots):
                for net in nets:
                    left[row, k, net] = sum(
                        side[f, k][0] * (fingers[f].nets[0] == net)
                        + side[f, k][1] * (fingers[f].nets[1] == net)
                        for f in by_row[row])
                    right[row, k, net] = sum(
                        side[f, k][0] * (fingers[f].nets[1] == net)
                        + side[f, k][1] * (fingers[f].nets[0] == net)
                        for f in by_row[row])

        # junctions of neighbouring slots
        breaks = []
        self.shared = {}
        for row in ROWS:
            for k in range(slots - 1):
                both = model.NewBoolVar(f"both{row}{k}")
                model.Add(present[row][k] + present[row][k + 1] == 2).OnlyEnforceIf(both)
                model.Add(present[row][k] + present[row][k + 1] <= 1).OnlyEnforceIf(both.Not())
                shared = model.NewBoolVar(f"shared{row}{k}")
                model.AddImplication(shared, both)
                for net in nets:
                    model.Add(right[row, k, net] == left[row, k + 1, net]).OnlyEnforceIf(shared)
                    model.Add(right[row, k, net] + left[row, k + 1, net] <= 1).OnlyEnforceIf(
                        [both, shared.Not()])
                quiet = model.NewBoolVar(f"quiet{row}{k}")
                inside = sum(right[row, k, net] for net in nets if net in self.internal)
                model.AddImplication(quiet, shared)
                model.Add(inside >= 1).OnlyEnforceIf(quiet)
                model.Add(widths[row][k] == widths[row][k + 1]).OnlyEnforceIf(quiet)
                halves = length[k] + length[k + 1]
                step = 2 * (x[k + 1] - x[k])
                model.Add(step >= 2 * scaled(geometry.GAP_CONTACTED) + halves).OnlyEnforceIf(
                    [shared, quiet.Not()])
                model.Add(step >= 2 * scaled(geometry.GAP_BREAK) + halves).OnlyEnforceIf(
                    [both, shared.Not()])
                broken = model.NewBoolVar(f"break{row}{k}")
                model.AddBoolAnd([both, shared.Not()]).OnlyEnforceIf(broken)
                model.AddBoolOr([both.Not(), shared]).OnlyEnforceIf(broken.Not())
                breaks.append(broken)
                self.shared[row, k] = (shared, quiet)

            # gaps in a row break its diffusion
            for k in range(slots):
                for j in range(k + 2, slots):
                    between = sum(present[row][m] for m in range(k + 1, j))
                    gap = model.NewBoolVar(f"gap{row}{k}_{j}")
                    model.Add(present[row][k] + present[row][j] - between <= 1 + gap)
                    breaks.append(gap)
                    model.Add(2 * (x[j] - x[k]) >= 2 * scaled(geometry.GAP_BREAK)
                              + length[k] + length[j]).OnlyEnforceIf(gap)

        # the last slot faces its own image across the axis
        half_breaks = len(breaks)
        if self.half:
            breaks.extend(self.axis(model, present, right, nets, x, pad, length, width))

        # mirror pairs about the slice centre
        position = [sum(k * place[f][k] for k in range(slots)) for f in range(len(fingers))]
        centre = [model.NewIntVar(0, high, f"xf{f}") for f in range(len(fingers))]
        pad_of = [model.NewIntVar(0, high, f"pf{f}") for f in range(len(fingers))]
        for f in range(len(fingers)):
            for k in range(slots):
                model.Add(centre[f] == x[k]).OnlyEnforceIf(place[f][k])
                model.Add(pad_of[f] == pad[k]).OnlyEnforceIf(place[f][k])
        names = {finger.name: f for f, finger in enumerate(fingers)}
        pairs = [] if self.half else [(f, names[finger.partner])
                                      for f, finger in enumerate(fingers)
                                      if finger.partner and "_T" in finger.name]
        if pairs and self.mirror:
            used = sum(active)
            for a, b in pairs:
                model.Add(position[a] + position[b] == used - 1)
                model.Add(flip[a] != flip[b])
                model.Add(centre[a] + centre[b] == width)
                model.Add(pad_of[a] + pad_of[b] == width)
            lonely = [f for f, finger in enumerate(fingers) if not finger.partner]
            for u in lonely:
                for a, _ in pairs:
                    model.Add(position[u] > position[a])

        # fingers of one device are interchangeable
        for f in range(len(fingers) - 1):
            same = (fingers[f].device == fingers[f + 1].device
                    and fingers[f].row == fingers[f + 1].row)
            if same and (self.half or not fingers[f].partner):
                model.Add(position[f] < position[f + 1])

        # a slice of fixed width, and fingers held at given gate centres
        if self.most_sites is not None:
            model.Add(sites <= self.most_sites)
        for name, centre_x in self.pinned.items():
            model.Add(centre[names[name]] == scaled(centre_x))

        # placements refused by the track model. The half model has few
        # orders, so it cuts one at its width or less and the same order may
        # come back wider; elsewhere the reified width slowed the proof, and
        # an order is cut at every width.
        for index, (cut, refused_sites) in enumerate(self.cuts):
            literals = []
            if self.half:
                wider = model.NewBoolVar(f"wider{index}")
                model.Add(sites > refused_sites).OnlyEnforceIf(wider)
                model.Add(sites <= refused_sites).OnlyEnforceIf(wider.Not())
                literals.append(wider)
            for f, (slot, turned) in enumerate(cut):
                literals.append(place[f][slot].Not())
                literals.append(flip[f].Not() if turned else flip[f])
            model.AddBoolOr(literals)

        # a break of the half model is drawn twice
        if self.half:
            self.risers(model, right, left, x, pad, length)
            if self.crossing:
                self.crossing_slots(model, position, pad, place)
            mirrored = sum(breaks[:half_breaks])
            aligned = self.aligned(model, right, left)
            spread = self.spread(model, position)
            near = self.near_axis(model, position)
            model.Minimize(sites * 100000 + 1000 * (sum(breaks) + mirrored)
                           + 10 * sum(spread) - 20 * sum(near) - sum(aligned))
        else:
            model.Minimize(sites * 1000 + sum(breaks))
        self.model = model
        self.vars = dict(place=place, flip=flip, active=active, sites=sites, width=width,
                         x=x, pad=pad, length=length, breaks=breaks,
                         half_breaks=half_breaks)
        return model

    def drain_nets(self):
        """Nets with diffusion in both rows, rails aside, in name order."""
        rows = {}
        for finger in self.fingers:
            for net in finger.nets:
                rows.setdefault(net, set()).add(finger.row)
        return sorted(net for net, found in rows.items()
                      if len(found) == 2 and net not in RAILS)

    def risers(self, model, right, left, x, pad, length):
        """One contact column per drain net of both rows, clear of pads.

        Pads stand every half micrometre in the pad band, so a drain net of
        both rows, such as a latch's state node, its output or the
        completion output, gets one column where both rows face it at the
        same x and the pads either side keep a Metal1 wire and its spacing
        from it. That wire joins the two rows without Metal2.
        """
        needed = self.drain_nets()
        if self.crossing:
            # the twin's gates stand at the axis, inside the motif window, so
            # nets of theirs join outside it without a column of both rows
            beside = {net for finger in self.fingers if finger.gate in self.twin_gates
                      for net in finger.nets}
            needed = [net for net in needed if net not in beside]
            edge = self.window_reach(pad) - scaled(t.M1_WIDTH)
        clear = scaled(t.M1_WIDTH + t.M1_SPACE)
        reach = scaled(t.CONTACT_REACH)
        # a wider finger's Act.c may move a shared junction's column this far
        shift = scaled(t.ACT_EXTENSION - t.CONTACT_REACH)
        last = self.slots - 1
        shared = {key: value[0] for key, value in self.shared.items()}
        halves = []
        for k in range(self.slots):
            half = model.NewIntVar(0, max(scaled(f.length) for f in self.fingers), f"half{k}")
            model.Add(2 * half == length[k])
            halves.append(half)
        for net in needed:
            options = []
            for k in range(self.slots):
                for side, other in (("right", k + 1), ("left", k - 1)):
                    if side == "right" and k == last:
                        continue
                    faces = right if side == "right" else left
                    riser = model.NewBoolVar(f"riser{net}{k}{side}")
                    for row in ROWS:
                        model.Add(faces[row, k, net] == 1).OnlyEnforceIf(riser)
                    # the contact column, doubled, and how far it may move
                    column = model.NewIntVar(-10 ** 7, 10 ** 7, f"riserx{net}{k}{side}")
                    margin = model.NewIntVar(0, 2 * shift + 1, f"riserm{net}{k}{side}")
                    sign = 1 if side == "right" else -1
                    end = 2 * x[k] + sign * (length[k] + 2 * reach)
                    if 0 <= other < self.slots:
                        junction = min(k, other)
                        joined = model.NewBoolVar(f"riserjoined{net}{k}{side}")
                        model.Add(shared["P", junction] + shared["N", junction] == 2
                                  ).OnlyEnforceIf(joined)
                        model.Add(shared["P", junction] + shared["N", junction] == 0
                                  ).OnlyEnforceIf([riser, joined.Not()])
                        lower, upper = sorted((k, other))
                        middle = x[lower] + halves[lower] + x[upper] - halves[upper]
                        model.Add(column == middle).OnlyEnforceIf(joined)
                        model.Add(margin == 2 * shift + 1).OnlyEnforceIf(joined)
                        model.Add(column == end).OnlyEnforceIf(joined.Not())
                        model.Add(margin == 0).OnlyEnforceIf(joined.Not())
                    else:
                        model.Add(column == end)
                        model.Add(margin == 0)
                    before, after = (k, other) if side == "right" else (other, k)
                    if 0 <= before < self.slots:
                        model.Add(2 * (pad[before] + clear) <= column - margin
                                  ).OnlyEnforceIf(riser)
                    if 0 <= after < self.slots:
                        model.Add(2 * (pad[after] - clear) >= column + margin
                                  ).OnlyEnforceIf(riser)
                    if self.crossing:
                        model.Add(column + margin <= edge).OnlyEnforceIf(riser)
                    options.append(riser)
            if not options:
                raise PlacementError(f"{self.cell}: net {net} has no contact column")
            model.AddBoolOr(options)

    def crossing_slots(self, model, position, pad, place):
        """The crossover's pads: the twin's gates last, the net's own beside them.

        The last slot holds only fingers gated by the twin of a crossing
        net, whose pad is the near landing of the twin's run. The slot
        before it holds only fingers gated by the crossing net itself, with
        its pad one motif step further out, where the net's own run starts.
        A half with no such fingers keeps that slot's pad clear of the far
        landing instead. The pad further out is the net's own, or stands far
        enough off for the net to leave the pad track by Via1 outside the
        window, since the runs through the window may take the tracks either
        side.
        """
        last = self.slots - 1
        own, twins = self.own_gates, self.twin_gates
        gated = [f for f, finger in enumerate(self.fingers) if finger.gate in own]
        for f, finger in enumerate(self.fingers):
            if finger.gate in twins:
                model.Add(position[f] == last)
            else:
                model.Add(position[f] <= last - 1)
                if gated and finger.gate not in own:
                    model.Add(position[f] <= last - 2)
        # the window, with its Metal2 clearance, lies inside the cell
        model.Add(self.window_reach(pad) >= 0)
        if last < 1:
            return
        pad_clear = motif.M1_LANDING_X + t.M1_SPACE + t.M1_WIDTH // 2
        if gated:
            model.Add(pad[last] - pad[last - 1] == scaled(motif.STEP))
        else:
            model.Add(pad[last] - pad[last - 1] >= scaled(motif.STEP + pad_clear))
        if not gated or last < 2:
            return
        leave = motif.MARGIN + motif.M2_LANDING_X + pad_clear
        for f, finger in enumerate(self.fingers):
            if finger.gate not in own:
                model.Add(pad[last - 1] - pad[last - 2] >= scaled(leave)
                          ).OnlyEnforceIf(place[f][last - 2])

    def window_reach(self, pad):
        """Doubled distance from the cell edge to the motif window's left side."""
        return 2 * pad[self.slots - 1] - scaled(2 * (motif.STEP + motif.MARGIN))

    def near_axis(self, model, position):
        """Slot of each crossing net's terminal nearest the axis.

        The crossover runs from there to the image of its twin's, so a
        terminal near the axis keeps both runs short and leaves the Metal2
        tracks free elsewhere for jogs over the pad band.
        """
        slots = []
        for net in self.crossing:
            # the motif ends on the gates, so the net's driver is what moves
            touched = [position[f] for f, finger in enumerate(self.fingers)
                       if net in finger.nets]
            if not touched:
                touched = [position[f] for f, finger in enumerate(self.fingers)
                           if net == finger.gate]
            if touched:
                nearest = model.NewIntVar(0, self.slots - 1, f"near{net}")
                model.AddMaxEquality(nearest, touched)
                slots.append(nearest)
        return slots

    def spread(self, model, position):
        """Slots each signal net spans, a stand-in for its wire length."""
        touched = {}
        for f, finger in enumerate(self.fingers):
            for net in (finger.gate,) + tuple(finger.nets):
                if net not in ("VDD", "VSS"):
                    touched.setdefault(net, set()).add(f)
        spans = []
        for net, found in sorted(touched.items()):
            if len(found) < 2:
                continue
            low = model.NewIntVar(0, self.slots - 1, f"low{net}")
            high = model.NewIntVar(0, self.slots - 1, f"high{net}")
            for f in found:
                model.Add(low <= position[f])
                model.Add(high >= position[f])
            spans.append(high - low)
        return spans

    def aligned(self, model, right, left):
        """Junction sides where both rows face the same drain net.

        A drain net of both rows, such as the completion output, can then
        pass the pad band in one contact column, which the wiring needs
        where pads stand every half micrometre.
        """
        gates = {finger.gate for finger in self.fingers}
        shared = [net for net in self.drain_nets() if net not in gates]
        literals = []
        for net in shared:
            for k in range(self.slots):
                for side in (right, left):
                    literal = model.NewBoolVar(f"aligned{net}{k}")
                    model.Add(side["P", k, net] == 1).OnlyEnforceIf(literal)
                    model.Add(side["N", k, net] == 1).OnlyEnforceIf(literal)
                    literals.append(literal)
        return literals

    def axis(self, model, present, right, nets, x, pad, length, width):
        """Junctions of the last slots with their images; returns the breaks."""
        last = self.slots - 1
        pad_half = scaled(geometry.PAD_HALF)
        pad_clear = scaled(geometry.PAD_CLEAR)
        step = width - 2 * x[last]
        model.Add(step >= scaled(geometry.GAP_SHARED) + length[last])
        model.Add(width - 2 * pad[last] >= 2 * pad_half + pad_clear)
        if self.crossing:
            # vias of the crossover on the last pad and its image keep M2.b
            landing = t.V1_SIZE + 2 * t.V1_M2_ENDCAP
            model.Add(width - 2 * pad[last] >= scaled(landing + t.M2_SPACE))
        model.Add(2 * (width - x[last] - pad[last]) >= 2 * (pad_half + pad_clear)
                  + length[last])

        # Only the rails share a contact column on the axis. A signal's
        # column there would block the Metal1 tracks that the nets crossing
        # the axis need, such as the word lines and the crossover.
        rails = [net for net in nets if net in ("VDD", "VSS")]

        breaks = []
        for row in ROWS:
            for k in range(self.slots):
                # the row's last finger, and its image next across the axis
                later = sum(present[row][m] for m in range(k + 1, self.slots))
                final = model.NewBoolVar(f"final{row}{k}")
                model.Add(present[row][k] - later >= 1).OnlyEnforceIf(final)
                model.Add(present[row][k] - later <= 0).OnlyEnforceIf(final.Not())
                gap = width - 2 * x[k]
                if k < last:
                    model.Add(gap >= scaled(geometry.GAP_BREAK) + length[k]).OnlyEnforceIf(final)
                    breaks.append(final)
                    continue
                joined = model.NewBoolVar(f"axis{row}")
                model.Add(sum(right[row, k, net] for net in rails) >= 1).OnlyEnforceIf(joined)
                model.AddImplication(joined, final)
                model.Add(gap >= scaled(geometry.GAP_CONTACTED) + length[k]).OnlyEnforceIf(joined)
                broken = model.NewBoolVar(f"axisbreak{row}")
                model.AddBoolOr([final.Not(), joined, broken])
                model.Add(gap >= scaled(geometry.GAP_BREAK) + length[k]).OnlyEnforceIf(broken)
                breaks.append(broken)
        return breaks

    def solve(self):
        model = self.build()
        solver, name, counts = cpsat.run(model, DETERMINISTIC_LIMIT)
        if name != "OPTIMAL":
            raise PlacementError(f"{self.cell}: placement status {name}")
        return self.extract(solver, name, counts)

    def extract(self, solver, status, counts):
        v = self.vars
        fingers = self.fingers
        columns = []
        for k in range(self.slots):
            if not solver.Value(v["active"][k]):
                continue
            column = {"x": solver.Value(v["x"][k]) * UNIT,
                      "pad": solver.Value(v["pad"][k]) * UNIT,
                      "length": solver.Value(v["length"][k]) * UNIT,
                      "P": None, "N": None}
            for f, finger in enumerate(fingers):
                if solver.Value(v["place"][f][k]):
                    turned = bool(solver.Value(v["flip"][f]))
                    nets = finger.nets[::-1] if turned else finger.nets
                    column[finger.row] = {"finger": finger.name, "flip": turned,
                                          "nets": list(nets), "width": finger.width,
                                          "gate": finger.gate}
            columns.append(column)
        breaks = sum(solver.Value(b) for b in v["breaks"])
        width = solver.Value(v["width"]) * UNIT
        if self.half:
            breaks += sum(solver.Value(b) for b in v["breaks"][:v["half_breaks"]])
            columns += [mirror_column(column, width) for column in reversed(columns)]
        self.last = ([(next(k for k in range(self.slots) if solver.Value(v["place"][f][k])),
                       bool(solver.Value(v["flip"][f]))) for f in range(len(fingers))],
                     solver.Value(v["sites"]))
        return Placement(self.cell, width, solver.Value(v["sites"]), breaks, status,
                         columns, counts, self.half)

    def cut_last(self):
        self.cuts.append(self.last)

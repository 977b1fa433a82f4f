# ------------------------------------------------------------------------
# tracks.py   CP-SAT track model for a cell's inner wiring
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ogbal import cpsat
from ogbal import template as t

DETERMINISTIC_LIMIT = 5.0
PAD_CHOICES = 3
VIA_COST = 600
M2_COST = 2
SPAN_MARGIN = 700

RESERVED = "~reserved"


class TrackError(Exception):
    pass


@dataclass
class Routes:
    status: str
    pads: list
    metal1: dict = field(default_factory=dict)
    metal2: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)


def gap(a, b):
    """Chebyshev gap between two boxes; zero or less when they touch."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def use_of(element, net):
    if element.fixed is not None:
        return 1 if element.fixed == net else 0
    return element.uses.get(net, 0)


def total_use(element):
    """One where any net uses the element."""
    if element.fixed is not None:
        return 1
    return sum(element.uses.values())


def key_span(element):
    """Leftmost and rightmost column of an element's grid key."""
    key = element.key
    if element.kind in ("h", "m2h"):
        return key[0], key[1]
    return key[0], key[0]


def box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


class Element:
    __slots__ = ("layer", "box", "kind", "key", "fixed", "uses")

    def __init__(self, layer, shape, kind, key, fixed=None):
        self.layer = layer
        self.box = shape
        self.kind = kind
        self.key = key
        self.fixed = fixed
        self.uses = {}


class TrackModel:
    """Grid of contact and pad columns over the inner tracks."""

    def __init__(self, cell, placement, frame, circuit):
        self.cell = cell
        self.placement = placement
        self.frame = frame
        self.circuit = circuit

    # --------------------------------------------------------------------
    # Grid
    # --------------------------------------------------------------------

    def pad_candidates(self, low, high):
        if high - low < t.GRID * PAD_CHOICES:
            points = {low, high}
        else:
            step = (high - low) / (PAD_CHOICES - 1)
            points = {low + int(round(i * step / t.GRID)) * t.GRID
                      for i in range(PAD_CHOICES)}
        return sorted(points)

    def grid(self):
        columns = self.placement.columns
        xs = set()
        self.pads = []
        for k, column in enumerate(columns):
            low, high = self.frame.pad_ranges[k]
            choices = self.pad_candidates(low, high)
            gate = (column["N"] or column["P"])["gate"]
            self.pads.append((gate, choices))
            xs.update(choices)
        for strap in self.frame.straps:
            xs.add(strap.x)
        self.xs = sorted(xs)
        self.ys = list(t.M1_TRACKS)

    def nets(self):
        names = set()
        for strap in self.frame.straps:
            if strap.tracks:
                names.add(strap.net)
        for gate, _ in self.pads:
            names.add(gate)
        for port in self.circuit.ports:
            if port not in ("VDD", "VSS") and port in self.circuit.nets():
                names.add(port)
        return sorted(names)

    # --------------------------------------------------------------------
    # Model
    # --------------------------------------------------------------------

    def build(self):
        self.grid()
        model = cp_model.CpModel()
        nets = self.nets()
        xs, ys = self.xs, self.ys
        half = t.M1_WIDTH // 2
        elements = []
        self.elements = elements

        def add(layer, shape, kind, key, fixed=None):
            element = Element(layer, shape, kind, key, fixed)
            elements.append(element)
            return element

        # fixed metal
        fixed_nodes = {}
        self.strap_nodes = []
        for strap in self.frame.straps:
            add("M1", strap.box, "strap", strap.x, fixed=strap.net)
            keys = [(strap.x, y) for y in strap.tracks]
            for key in keys:
                if key in fixed_nodes:
                    raise TrackError(f"{self.cell}: two straps meet at {key}")
                fixed_nodes[key] = strap.net
            if keys:
                self.strap_nodes.append((strap.net, keys))
        width = self.frame.width
        add("M1", (0, t.VSS_Y - t.RAIL_WIDTH // 2, width, t.VSS_Y + t.RAIL_WIDTH // 2),
            "rail", "VSS", fixed="VSS")
        add("M1", (0, t.VDD_Y - t.RAIL_WIDTH // 2, width, t.VDD_Y + t.RAIL_WIDTH // 2),
            "rail", "VDD", fixed="VDD")
        for name, y in t.WORD_LINES.items():
            add("M2", (-t.M2_SPACE, y - t.M2_WIDTH // 2, width + t.M2_SPACE,
                       y + t.M2_WIDTH // 2), "reserved", name, fixed=RESERVED)

        # candidate metal
        pad_x = {}
        for k, (gate, choices) in enumerate(self.pads):
            for x in choices:
                pad_x.setdefault(x, []).append(k)
        node = {}
        for x in xs:
            for y in ys:
                if (x, y) in fixed_nodes:
                    continue
                if y == t.PAD_CONTACT_Y and x in pad_x:
                    shape = box(x, y, half, t.CNT_SIZE // 2 + t.M1_ENDCAP)
                else:
                    shape = box(x, y, half, half)
                node[x, y] = add("M1", shape, "node", (x, y))
        hedge = {}
        for y in ys:
            for a, b in zip(xs, xs[1:]):
                hedge[a, b, y] = add("M1", (a, y - half, b, y + half), "h", (a, b, y))
        vedge = {}
        for x in xs:
            for a, b in zip(ys, ys[1:]):
                vedge[x, a, b] = add("M1", (x - half, a, x + half, b), "v", (x, a, b))
        via = {}
        m2node = {}
        m2edge = {}
        for y in t.M2_CELL_TRACKS:
            for x in xs:
                land1 = box(x, y, t.V1_SIZE // 2 + t.V1_M1_ENDCAP,
                            t.V1_SIZE // 2 + t.V1_IN_M1)
                land2 = box(x, y, t.V1_SIZE // 2 + t.V1_M2_ENDCAP,
                            t.V1_SIZE // 2 + t.V1_IN_M2)
                via[x, y] = (add("M1", land1, "land1", (x, y)),
                             add("V1", box(x, y, t.V1_SIZE // 2, t.V1_SIZE // 2), "via", (x, y)),
                             add("M2", land2, "land2", (x, y)))
                m2node[x, y] = add("M2", box(x, y, t.M2_WIDTH // 2, t.M2_WIDTH // 2),
                                   "m2node", (x, y))
            for a, b in zip(xs, xs[1:]):
                m2edge[a, b, y] = add("M2", (a, y - t.M2_WIDTH // 2, b, y + t.M2_WIDTH // 2),
                                      "m2h", (a, b, y))

        # usage booleans per net, near the net's own terminals only
        spans = self.spans(nets)
        for element in elements:
            if element.fixed is not None:
                continue
            low, high = key_span(element)
            for net in nets:
                if spans[net][0] <= low and high <= spans[net][1]:
                    element.uses[net] = model.NewBoolVar(f"{element.kind}{element.key}{net}")
            if element.uses:
                model.AddAtMostOne(element.uses.values())

        # a via needs both landings and the cut on one net
        for key, (land1, cut, land2) in via.items():
            for net in cut.uses:
                model.Add(land1.uses[net] == cut.uses[net])
                model.Add(land2.uses[net] == cut.uses[net])
                self.require(model, cut.uses[net], node, fixed_nodes, key, net)
                model.AddImplication(cut.uses[net], m2node[key].uses[net])

        # edges need their end nodes
        for (a, b, y), element in hedge.items():
            for net in element.uses:
                for end in ((a, y), (b, y)):
                    self.require(model, element.uses[net], node, fixed_nodes, end, net)
        for (x, a, b), element in vedge.items():
            for net in element.uses:
                for end in ((x, a), (x, b)):
                    self.require(model, element.uses[net], node, fixed_nodes, end, net)
        for (a, b, y), element in m2edge.items():
            for net in element.uses:
                model.AddImplication(element.uses[net], m2node[a, y].uses[net])
                model.AddImplication(element.uses[net], m2node[b, y].uses[net])

        # no metal without a wire, via or pad to hold it
        anchors = {}
        for (a, b, y), element in hedge.items():
            for end in ((a, y), (b, y)):
                anchors.setdefault(("M1", end), []).append(element)
        for (x, a, b), element in vedge.items():
            for end in ((x, a), (x, b)):
                anchors.setdefault(("M1", end), []).append(element)
        for key, (_, cut, _) in via.items():
            anchors.setdefault(("M1", key), []).append(cut)
            anchors.setdefault(("M2", key), []).append(cut)
        for (a, b, y), element in m2edge.items():
            for end in ((a, y), (b, y)):
                anchors.setdefault(("M2", end), []).append(element)

        # pads: one contact position per gate
        self.choice = []
        for k, (gate, choices) in enumerate(self.pads):
            picks = {x: model.NewBoolVar(f"pad{k}_{x}") for x in choices}
            model.AddExactlyOne(picks.values())
            for x, pick in picks.items():
                self.require(model, pick, node, fixed_nodes, (x, t.PAD_CONTACT_Y), gate)
            self.choice.append(picks)

        # lone pads and via landings are under the Metal1 area rule, so each
        # takes a vertical wire of one track pitch
        def vertical(x, y, net):
            return [vedge[x, a, b].uses[net] for a, b in zip(ys, ys[1:])
                    if (x, a, b) in vedge and y in (a, b) and net in vedge[x, a, b].uses]

        for k, (gate, choices) in enumerate(self.pads):
            for x, pick in self.choice[k].items():
                if (x, t.PAD_CONTACT_Y) not in fixed_nodes:
                    model.AddBoolOr(vertical(x, t.PAD_CONTACT_Y, gate)).OnlyEnforceIf(pick)
        for key, (_, cut, _) in via.items():
            if key in fixed_nodes:
                continue
            for net, use in cut.uses.items():
                model.AddBoolOr(vertical(key[0], key[1], net)).OnlyEnforceIf(use)

        for key, element in node.items():
            for net in element.uses:
                holders = [e.uses.get(net, 0) for e in anchors.get(("M1", key), [])]
                holders += [self.choice[k][key[0]] for k, (gate, choices) in enumerate(self.pads)
                            if gate == net and key[1] == t.PAD_CONTACT_Y and key[0] in choices]
                model.Add(element.uses[net] <= sum(holders))
        for key, element in m2node.items():
            for net in element.uses:
                holders = [e.uses.get(net, 0) for e in anchors.get(("M2", key), [])]
                model.Add(element.uses[net] <= sum(holders))
        pitch = t.PAD_WIDTH + t.GAT_SPACE
        for k in range(len(self.pads) - 1):
            for x, pick in self.choice[k].items():
                for other, next_pick in self.choice[k + 1].items():
                    if other - x < pitch:
                        model.AddBoolOr([pick.Not(), next_pick.Not()])

        self.hedge, self.vedge, self.m2edge = hedge, vedge, m2edge

        # spacing and shorts
        spaces = {"M1": t.M1_SPACE, "M2": t.M2_SPACE, "V1": t.V1_SPACE}
        self.spacing(model, elements, spaces, nets)

        # connectivity by flow
        self.flow(model, nets, node, fixed_nodes, hedge, vedge, via, m2node, m2edge)

        # pins offer two via positions
        self.pins(model, nets, node, fixed_nodes, via, elements)

        # minimum metal2 length
        for net in nets:
            for y in t.M2_CELL_TRACKS:
                cuts = [via[x, y][1].uses[net] for x in xs if net in via[x, y][1].uses]
                length = sum((b - a) * m2edge[a, b, y].uses.get(net, 0)
                             for a, b in zip(xs, xs[1:]))
                need = -(-t.M2_AREA // t.M2_WIDTH) - (t.V1_SIZE + 2 * t.V1_M2_ENDCAP)
                for cut in cuts:
                    model.Add(length >= need).OnlyEnforceIf(cut)

        cost = []
        for element in elements:
            if element.fixed is not None:
                continue
            size = element.box[2] - element.box[0] + element.box[3] - element.box[1]
            weight = {"h": size, "v": size, "m2h": M2_COST * size, "via": VIA_COST}.get(
                element.kind, 0)
            if weight:
                cost.extend(weight * use for use in element.uses.values())
        model.Minimize(sum(cost))
        self.model = model
        self.node = node
        self.fixed_nodes = fixed_nodes
        self.hedge, self.vedge, self.via, self.m2edge = hedge, vedge, via, m2edge
        return model

    def node_use(self, node, fixed_nodes, key, net):
        if key in fixed_nodes:
            return 1 if fixed_nodes[key] == net else 0
        return node[key].uses.get(net, 0)

    def spans(self, nets):
        """Columns each net may use: its terminals and a margin."""
        places = {net: [] for net in nets}
        for strap in self.frame.straps:
            if strap.net in places:
                places[strap.net].append(strap.x)
        for gate, choices in self.pads:
            places[gate].extend(choices)
        spans = {}
        for net, xs in places.items():
            if not xs:
                raise TrackError(f"{self.cell}: net {net} has no terminal")
            spans[net] = (min(xs) - SPAN_MARGIN, max(xs) + SPAN_MARGIN)
        return spans

    def require(self, model, literal, node, fixed_nodes, key, net):
        target = self.node_use(node, fixed_nodes, key, net)
        if isinstance(target, int):
            if target == 0:
                model.Add(literal == 0)
        else:
            model.AddImplication(literal, target)

    def spacing(self, model, elements, spaces, nets):
        by_layer = {}
        for element in elements:
            by_layer.setdefault(element.layer, []).append(element)
        for layer, group in by_layer.items():
            space = spaces[layer]
            group.sort(key=lambda element: element.box[0])
            for i, first in enumerate(group):
                for second in group[i + 1:]:
                    if second.box[0] - first.box[2] >= space:
                        break
                    distance = gap(first.box, second.box)
                    if distance >= space:
                        continue
                    if first.fixed is not None and second.fixed is not None:
                        continue
                    if layer == "V1":
                        model.Add(total_use(first) + total_use(second) <= 1)
                        continue
                    # too close or touching: one net only; the drawing closes
                    # same-net gaps under the spacing rule
                    owners = sorted(set(nets) | {e.fixed for e in (first, second) if e.fixed})
                    for net in owners:
                        a, b = use_of(first, net), use_of(second, net)
                        if isinstance(a, int) and a == 0:
                            continue
                        model.Add(a + total_use(second) - b <= 1)

    def flow(self, model, nets, node, fixed_nodes, hedge, vedge, via, m2node, m2edge):
        for net in nets:
            terminals = []
            straps = [keys for owner, keys in self.strap_nodes if owner == net]
            for keys in straps:
                terminals.append([("M1", key, 1) for key in keys])
            for k, (gate, choices) in enumerate(self.pads):
                if gate == net:
                    terminals.append([("M1", (x, t.PAD_CONTACT_Y), self.choice[k][x])
                                      for x in choices])
            if len(terminals) < 2:
                continue
            supply = len(terminals) - 1
            balance = {}
            arcs = []

            def arc(a, b, literal):
                forward = model.NewIntVar(0, supply, "")
                backward = model.NewIntVar(0, supply, "")
                if isinstance(literal, int):
                    if literal == 0:
                        model.Add(forward == 0)
                        model.Add(backward == 0)
                else:
                    model.Add(forward <= supply * literal)
                    model.Add(backward <= supply * literal)
                balance.setdefault(a, []).append(backward - forward)
                balance.setdefault(b, []).append(forward - backward)
                arcs.append((forward, backward))

            for (a, b, y), element in hedge.items():
                if net in element.uses:
                    arc(("M1", (a, y)), ("M1", (b, y)), element.uses[net])
            for (x, a, b), element in vedge.items():
                if net in element.uses:
                    arc(("M1", (x, a)), ("M1", (x, b)), element.uses[net])
            for (a, b, y), element in m2edge.items():
                if net in element.uses:
                    arc(("M2", (a, y)), ("M2", (b, y)), element.uses[net])
            for key, (_, cut, _) in via.items():
                if net in cut.uses:
                    arc(("M1", key), ("M2", key), cut.uses[net])
            # strap nodes of one column are joined by the strap itself
            for keys in straps:
                for a, b in zip(keys, keys[1:]):
                    arc(("M1", a), ("M1", b), 1)
            for index, terminal in enumerate(terminals):
                hub = ("T", index)
                for layer, key, literal in terminal:
                    arc(hub, (layer, key), literal)
                demand = -supply if index == 0 else 1
                model.Add(sum(balance.get(hub, [])) == demand)
            for place, terms in balance.items():
                if place[0] != "T":
                    model.Add(sum(terms) == 0)

    def pins(self, model, nets, node, fixed_nodes, via, elements):
        ports = [net for net in nets if net in self.circuit.ports]
        self.access = {}
        for net in ports:
            options = []
            for (x, y), (land1, _, _) in via.items():
                here = self.node_use(node, fixed_nodes, (x, y), net)
                if isinstance(here, int) and here == 0:
                    continue
                option = model.NewBoolVar(f"pin{net}{x}_{y}")
                if not isinstance(here, int):
                    model.AddImplication(option, here)
                for element in elements:
                    if element.layer != "M1" or element is land1:
                        continue
                    if gap(element.box, land1.box) >= t.M1_SPACE:
                        continue
                    other = total_use(element) - use_of(element, net)
                    if isinstance(other, int):
                        if other > 0:
                            model.Add(option == 0)
                        continue
                    model.Add(option + other <= 1)
                options.append(((x, y), option))
            self.access[net] = options
            model.Add(sum(option for _, option in options) >= 2)

    # --------------------------------------------------------------------
    # Solve
    # --------------------------------------------------------------------

    def solve(self):
        model = self.build()
        solver, name, counts = cpsat.run(model, DETERMINISTIC_LIMIT)
        if name == "INFEASIBLE":
            return None, name, counts
        if name not in ("OPTIMAL", "FEASIBLE"):
            raise TrackError(f"{self.cell}: track status {name}")
        return self.extract(solver, name, counts), name, counts

    def extract(self, solver, status, counts):
        pads = [next(x for x, pick in picks.items() if solver.Value(pick))
                for picks in self.choice]
        routes = Routes(status, pads, counts=counts)
        for element in self.elements:
            if element.fixed is not None:
                continue
            for net, use in element.uses.items():
                if solver.Value(use):
                    target = {"M1": routes.metal1, "M2": routes.metal2,
                              "V1": routes.vias}[element.layer]
                    target.setdefault(net, []).append(element.box)
        routes.access = {net: [key for key, option in options if solver.Value(option)]
                         for net, options in self.access.items()}
        return routes

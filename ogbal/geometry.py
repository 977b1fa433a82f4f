# ------------------------------------------------------------------------
# geometry.py   Column pitches and least cell width
# ------------------------------------------------------------------------

from ogbal import template as t

# gate edge to gate edge across a junction
GAP_SHARED = t.GAT_SPACE
GAP_CONTACTED = 2 * t.CNT_TO_GATE + t.CNT_SIZE
GAP_BREAK = 2 * t.ISLAND_END + t.ACT_SPACE

# gate edge to the cell boundary
GAP_EDGE = t.ISLAND_END + t.EDGE_MARGIN

PAD_HALF = t.PAD_WIDTH // 2
PAD_CLEAR = t.GAT_SPACE

GAPS = {"shared": GAP_SHARED, "contacted": GAP_CONTACTED, "break": GAP_BREAK}


def internal_nets(circuit, fingers):
    """Nets that two diffusions alone join, which may share without a contact."""
    terminals = {}
    gates = set()
    for finger in fingers:
        gates.add(finger.gate)
        for net in finger.nets:
            terminals.setdefault(net, []).append(finger.row)
    return {net for net, rows in terminals.items()
            if len(rows) == 2 and rows[0] == rows[1]
            and net not in gates and net not in circuit.ports}


def junction(left, right, internal, widths=(0, 0)):
    """Kind of junction between two row neighbours, given as (net, net).

    Fingers of unequal width keep the contacted pitch even where they share
    an inner net, because the wider one needs Act.c beyond its gate.
    """
    if left != right:
        return "break"
    if left in internal and widths[0] == widths[1]:
        return "shared"
    return "contacted"


def least_width(columns, internal):
    """Least width in nm of a column sequence, by longest path.

    Each column is a dict with 'length' and, per row 'P' and 'N', either None
    or a (left net, right net) tuple. Gate centres and pad centres are the
    variables, and every rule is a difference constraint between them.
    """
    count = len(columns)
    # node 0 is the left boundary, gate k is 1 + 2k, pad k is 2 + 2k
    nodes = 2 + 2 * count
    right = nodes - 1
    edges = []

    def gate(k):
        return 1 + 2 * k

    def pad(k):
        return 2 + 2 * k

    def at_least(a, b, distance):
        edges.append((a, b, distance))

    for k, column in enumerate(columns):
        half = column["length"] // 2
        at_least(0, gate(k), GAP_EDGE + half if any(column[r] for r in "PN") else 0)
        at_least(gate(k), right, GAP_EDGE + half)
        reach = PAD_HALF + half
        at_least(gate(k), pad(k), -reach)
        at_least(pad(k), gate(k), -reach)
        at_least(0, pad(k), PAD_HALF + t.POLY_EDGE)
        at_least(pad(k), right, PAD_HALF + t.POLY_EDGE)

    for k in range(count - 1):
        here, there = columns[k], columns[k + 1]
        halves = here["length"] // 2 + there["length"] // 2
        at_least(gate(k), gate(k + 1), GAP_SHARED + halves)
        at_least(pad(k), gate(k + 1), PAD_HALF + PAD_CLEAR + there["length"] // 2)
        at_least(gate(k), pad(k + 1), here["length"] // 2 + PAD_CLEAR + PAD_HALF)
        at_least(pad(k), pad(k + 1), 2 * PAD_HALF + PAD_CLEAR)

    for row in "PN":
        present = [k for k, column in enumerate(columns) if column[row]]
        for a, b in zip(present, present[1:]):
            halves = columns[a]["length"] // 2 + columns[b]["length"] // 2
            if b == a + 1:
                kind = junction(columns[a][row][1], columns[b][row][0], internal,
                                (columns[a]["widths"][row], columns[b]["widths"][row]))
            else:
                kind = "break"
            at_least(gate(a), gate(b), GAPS[kind] + halves)

    distance = [None] * nodes
    distance[0] = 0
    for _ in range(nodes):
        changed = False
        for a, b, length in edges:
            if distance[a] is not None and (distance[b] is None
                                            or distance[a] + length > distance[b]):
                distance[b] = distance[a] + length
                changed = True
        if not changed:
            return distance[right]
    raise ValueError("column sequence has no legal spacing")


def sites(width):
    return -(-width // t.SITE_WIDTH)

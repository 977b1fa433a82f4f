# ------------------------------------------------------------------------
# exhaustive.py   Least cell width by enumeration, apart from CP-SAT
# ------------------------------------------------------------------------

from ogbal import geometry


def column_sets(fingers):
    """Every way to pair P and N fingers that may share a gate line."""
    p_side = [f for f in fingers if f.row == "P"]
    n_side = [f for f in fingers if f.row == "N"]

    def match(index, free):
        if index == len(p_side):
            yield [(None, n) for n in free]
            return
        p = p_side[index]
        for n in free:
            if n.gate == p.gate and n.length == p.length:
                others = [m for m in free if m is not n]
                for rest in match(index + 1, others):
                    yield [(p, n)] + rest
        for rest in match(index + 1, free):
            yield [(p, None)] + rest

    yield from match(0, n_side)


def least_sites(fingers, internal):
    """Least width in sites over every column order and flip."""
    best = [None]

    def column(pair, flips):
        p, n = pair
        entry = {"length": (p or n).length, "P": None, "N": None,
                 "widths": {"P": p.width if p else 0, "N": n.width if n else 0}}
        for finger, turned in zip((p, n), flips):
            if finger is not None:
                nets = finger.nets[::-1] if turned else finger.nets
                entry[finger.row] = nets
        return entry

    def flip_choices(pair):
        p, n = pair
        for a in ((False, True) if p else (False,)):
            for b in ((False, True) if n else (False,)):
                yield (a, b)

    def extend(prefix, remaining):
        if prefix:
            sites = geometry.sites(geometry.least_width(prefix, internal))
            if best[0] is not None and sites >= best[0]:
                return
            if not remaining:
                best[0] = sites
                return
        seen = set()
        for index, pair in enumerate(remaining):
            # fingers of one device are interchangeable
            key = tuple((f.device, f.row) if f else None for f in pair)
            if key in seen:
                continue
            seen.add(key)
            rest = remaining[:index] + remaining[index + 1:]
            for flips in flip_choices(pair):
                extend(prefix + [column(pair, flips)], rest)

    for pairs in column_sets(fingers):
        extend([], pairs)
    return best[0]

# ------------------------------------------------------------------------
# twins_bench.py   Extracted capacitance of dual-rail twin nets
# ------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from ogbal import cells
from ogbal import netlist

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "cells/{cell}/{cell}.cdl"

RELATIVE = 0.02
FLOOR    = 0.05e-15
FEMTO    = 1e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}

# As in SPICE, the letter after the number is a scale factor, so 1F is 1 fF
VALUE   = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)f?")
COMMENT = re.compile(r"\s+[$;].*$")
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------

def farads(text):
    match = VALUE.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


def element_nodes(words):
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word.lower())
    kind = words[0][0].lower()
    if kind in "crl":
        return positional[:2]
    if kind == "m":
        return positional[:4]
    return positional[:-1]


def read_capacitance(text, cell, source):
    """Nets of one subcircuit and the capacitance on each, in farads."""
    try:
        lines = netlist.logical_lines(text, source)
    except netlist.CdlError as error:
        raise BenchError(str(error)) from None

    nets = set()
    totals = {}
    found = inside = False
    for number, line in lines:
        words = COMMENT.sub("", line).split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            if inside:
                if found:
                    raise BenchError(f"{source}:{number}: a second subcircuit {cell}")
                found = True
                nets.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue

        if not head.startswith("c"):
            nets.update(element_nodes(words))
            continue
        value = farads(words[3]) if len(words) == 4 else None
        if value is None:
            raise BenchError(f"{source}:{number}: cannot read capacitor '{line}'")
        first, second = words[1].lower(), words[2].lower()
        nets.update((first, second))
        if first != second:
            totals[first] = totals.get(first, 0.0) + value
            totals[second] = totals.get(second, 0.0) + value

    if not found:
        raise BenchError(f"{source} holds no subcircuit {cell}")
    return nets, totals


# ------------------------------------------------------------------------
# Twin pairs of a schematic
# ------------------------------------------------------------------------

def twin_pairs(circuit):
    """(_T net, _F net) for every net whose partner is also a net."""
    names = circuit.nets()
    pairs = []
    for name in sorted(names):
        partner = netlist.pair_name(name)
        if partner in names and netlist.rail(name) == "T":
            pairs.append((name, partner))
    return pairs


def schematic_pairs(cell, pattern):
    path = Path(pattern.format(cell=cell))
    if not path.is_absolute():
        path = ROOT / path
    try:
        circuits = netlist.read_cdl(path)
    except (OSError, netlist.CdlError) as error:
        raise BenchError(f"cannot read the schematic of {cell}: {error}") from None
    if cell not in circuits:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    return twin_pairs(circuits[cell])


# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

def target(true_total, false_total):
    return max(RELATIVE * max(true_total, false_total), FLOOR)


def compare(cell, pairs, nets, totals, source):
    rows = []
    for true_net, false_net in pairs:
        for name in (true_net, false_net):
            if name.lower() not in nets:
                raise BenchError(f"{source}: net {name} of {cell} is missing")
        true_total = totals.get(true_net.lower(), 0.0)
        false_total = totals.get(false_net.lower(), 0.0)
        limit = target(true_total, false_total)
        over = abs(true_total - false_total) > limit
        rows.append((cell, true_net, true_total, false_net, false_total, limit, over))
    return rows


def report(rows):
    cell_width = max(len(row[0]) for row in rows)
    net_width = max(len(name) for row in rows for name in (row[1], row[3]))
    for cell, true_net, true_total, false_net, false_total, limit, over in rows:
        print(f"{cell:<{cell_width}}  "
              f"{true_net:<{net_width}} {true_total / FEMTO:8.4f} fF  "
              f"{false_net:<{net_width}} {false_total / FEMTO:8.4f} fF  "
              f"difference {abs(true_total - false_total) / FEMTO:7.4f} fF  "
              f"target {limit / FEMTO:7.4f} fF  {'OVER' if over else 'within'}")
    print(f"pairs_over_target = {sum(row[-1] for row in rows)}")


# ------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------

def read_text(path, cell):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist of {cell}: {error}") from None


def run(args):
    names = args.cells or [spec.name for spec in cells.SIGNED_OFF if spec.kind != "tap"]
    twins = {}
    for name in names:
        pairs = schematic_pairs(name, args.schematic)
        if pairs:
            twins[name] = pairs
    if not twins:
        raise BenchError(f"no twin pair in the schematics of {', '.join(names)}")

    # the own cell comes from signoff's netlist, the others from the build
    given = os.environ.get("SIGNOFF_NETLIST")
    own = set()
    given_text = ""
    if given:
        given_text = read_text(given, "the bench")
        held = {name.lower() for name in SUBCKT.findall(given_text)}
        own = {args.own} if args.own else {name for name in twins if name.lower() in held}
        if not own:
            raise BenchError(f"{given} holds none of {', '.join(twins)}")
        if not own <= set(twins):
            raise BenchError(f"own cell {args.own} has no twin pair or is not listed")

    rows = []
    for name, pairs in twins.items():
        if name in own:
            source, text = given, given_text
        else:
            source = Path(args.build) / "extracted" / f"{name}.spice"
            text = read_text(source, name)
        nets, totals = read_capacitance(text, name, source)
        rows.extend(compare(name, pairs, nets, totals, source))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ogbal.twins_bench",
        description="Compare the extracted capacitance of every _T net with its _F twin. "
                    "A pair is over target when the two differ by more than 2 % of the "
                    "larger or 0.05 fF, whichever is more.")
    parser.add_argument("--build", default="build",
                        help="build folder, whose extracted/NAME.spice holds each cell's netlist")
    parser.add_argument("--cells", nargs="+", metavar="NAME",
                        help="cells to check (default: every signed-off cell but the tap); "
                             "those without a twin pair are left out")
    parser.add_argument("--own", metavar="NAME",
                        help="the cell whose netlist $SIGNOFF_NETLIST is (default: every "
                             "listed cell that it holds a subcircuit of)")
    parser.add_argument("--schematic", default=SCHEMATIC, metavar="PATTERN",
                        help="schematic of {cell}, from the project's root (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        rows = run(args)
    except BenchError as error:
        print(f"twins_bench: {error}", file=sys.stderr)
        return 1
    report(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------
# test_exhaustive.py   Enumerated least width against CP-SAT and hand sums
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogbal import exhaustive
from ogbal import geometry
from ogbal import netlist
from ogbal.placement import PlacementModel

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(path, name):
    circuit = netlist.read_cdl(path)[name]
    fingers = circuit.fingers()
    return fingers, geometry.internal_nets(circuit, fingers)


def as_columns(placement, turned=None):
    """Placement columns in the form least_width takes, one finger flipped if asked."""
    columns = []
    for column in placement.columns:
        entry = {"length": column["length"], "P": None, "N": None,
                 "widths": {"P": 0, "N": 0}}
        for row in ("P", "N"):
            finger = column[row]
            if finger:
                nets = tuple(finger["nets"])
                entry[row] = nets[::-1] if finger["finger"] == turned else nets
                entry["widths"][row] = finger["width"]
        columns.append(entry)
    return columns


# ------------------------------------------------------------------------
# CP-SAT against enumeration
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def celem():
    path = ROOT / "cells" / "ogbal_celem2_1" / "ogbal_celem2_1.cdl"
    fingers, internal = load(path, "ogbal_celem2_1")
    solved = PlacementModel("ogbal_celem2_1", fingers, internal).solve()
    return solved, exhaustive.least_sites(fingers, internal)


@pytest.fixture(scope="module")
def nand():
    fingers, internal = load(CASES / "nand2_inv.cdl", "nand2_inv")
    solved = PlacementModel("nand2_inv", fingers, internal).solve()
    return solved, internal, exhaustive.least_sites(fingers, internal)


def test_celem2_1_enumeration(celem):
    solved, enumerated = celem
    assert solved.status == "OPTIMAL"
    assert enumerated == solved.sites


def test_nand2_inv_enumeration(nand):
    solved, internal, enumerated = nand
    assert solved.status == "OPTIMAL"
    assert enumerated == solved.sites


def test_nand2_inv_flip_costs(nand):
    solved, internal, enumerated = nand
    columns = as_columns(solved)
    assert geometry.sites(geometry.least_width(columns, internal)) == solved.sites

    names = [column[row]["finger"] for column in solved.columns
             for row in ("P", "N") if column[row]]
    costs = [geometry.sites(geometry.least_width(as_columns(solved, name), internal))
             for name in names]
    assert min(costs) >= solved.sites
    assert max(costs) > solved.sites


# ------------------------------------------------------------------------
# Longest path by hand
# ------------------------------------------------------------------------

# edge 445 = island end 340 + half of Act.b 105; break 890 = 2 x 340 + Act.b 210
HAND = [
    # case        P row, left and right           N row, left and right             N widths
    ("contacted", (("y", "VDD"), ("VDD", "y")),  (("y", "mid"), ("mid", "VSS")),  (800, 800),
     445 + 130 + 380 + 130 + 445),
    ("shared",    (("a", "mid"), ("mid", "b")),  (("c", "low"), ("low", "d")),    (800, 800),
     445 + 130 + 180 + 130 + 445),
    ("unequal",   (("a", "mid"), ("mid", "b")),  (("c", "low"), ("low", "d")),    (800, 500),
     445 + 130 + 380 + 130 + 445),
    ("break",     (None, None),                  (("y1", "s1"), ("y2", "s2")),    (500, 500),
     445 + 130 + 890 + 130 + 445),
]


@pytest.mark.parametrize("case, p_row, n_row, n_widths, width", HAND,
                         ids=[row[0] for row in HAND])
def test_least_width_by_hand(case, p_row, n_row, n_widths, width):
    columns = [{"length": 130, "P": p_row[k], "N": n_row[k],
                "widths": {"P": 1000, "N": n_widths[k]}} for k in (0, 1)]
    assert geometry.least_width(columns, {"mid", "low"}) == width

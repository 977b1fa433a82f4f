# ------------------------------------------------------------------------
# test_placement.py   CP-SAT placement: mirror, width cap, island gap
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from ogbal import frame as frames
from ogbal import geometry
from ogbal import netlist
from ogbal import template as t
from ogbal.placement import PlacementError, PlacementModel

CASES = Path(__file__).parent / "cases"
PAIR  = "placement_pair"
GAP   = "placement_gap"


def load(name):
    circuit = netlist.read_cdl(CASES / f"{name}.cdl")[name]
    fingers = circuit.fingers()
    return fingers, geometry.internal_nets(circuit, fingers)


def placed_fingers(placement):
    """Finger name to (gate centre, pad centre, flip)."""
    result = {}
    for column in placement.columns:
        for row in ("P", "N"):
            if column[row]:
                result[column[row]["finger"]] = (column["x"], column["pad"],
                                                 column[row]["flip"])
    return result


# ------------------------------------------------------------------------
# True/False pair and an unpaired inverter
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair():
    fingers, internal = load(PAIR)
    return fingers, internal, PlacementModel(PAIR, fingers, internal).solve()


def test_pair_optimal(pair):
    assert pair[2].status == "OPTIMAL"


def test_pair_mirror(pair):
    placement = pair[2]
    where = placed_fingers(placement)
    for true_name, false_name in (("MP_T", "MP_F"), ("MN_T", "MN_F")):
        true_x, true_pad, true_flip = where[true_name]
        false_x, false_pad, false_flip = where[false_name]
        assert true_x + false_x == placement.width
        assert true_pad + false_pad == placement.width
        assert true_flip != false_flip


def test_pair_unpaired_between_legs(pair):
    where = placed_fingers(pair[2])
    for row in ("P", "N"):
        legs = sorted((where[f"M{row}_T"][0], where[f"M{row}_F"][0]))
        assert legs[0] < where[f"M{row}E"][0] < legs[1]


def test_pair_too_narrow(pair):
    fingers, internal, placement = pair
    model = PlacementModel(PAIR, fingers, internal, most_sites=placement.sites - 1)
    with pytest.raises(PlacementError, match=rf"{PAIR}.*INFEASIBLE"):
        model.solve()


# ------------------------------------------------------------------------
# Island gap between two unrelated pull-downs
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gap():
    fingers, internal = load(GAP)
    placement = PlacementModel(GAP, fingers, internal).solve()
    first, second = (column["N"]["finger"] for column in placement.columns)
    centres = {column["N"]["finger"]: column["x"] for column in placement.columns}
    return fingers, internal, placement, first, second, centres


def test_gap_one_break(gap):
    placement = gap[2]
    assert placement.status == "OPTIMAL"
    assert placement.breaks == 1


def test_gap_islands_at_act_space(gap):
    fingers, internal, placement = gap[:3]
    islands = sorted(box for row, box in frames.build_frame(placement, internal).activ)
    assert len(islands) == 2
    assert islands[1][0] - islands[0][2] == t.ACT_SPACE == 210


# Both centres are pinned: with the first finger free the solver simply slides it
# left, because the cell width leaves slack.
def test_gap_refuses_closer(gap):
    fingers, internal, placement, first, second, centres = gap
    pinned = {first: centres[first], second: centres[second] - 5}
    model = PlacementModel(GAP, fingers, internal, pinned=pinned)
    with pytest.raises(PlacementError, match=rf"{GAP}.*INFEASIBLE"):
        model.solve()


def test_gap_accepts_solved(gap):
    fingers, internal, placement, first, second, centres = gap
    pinned = {first: centres[first], second: centres[second]}
    again = PlacementModel(GAP, fingers, internal, pinned=pinned).solve()
    assert again.status == "OPTIMAL"
    assert again.sites == placement.sites

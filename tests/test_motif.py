# ------------------------------------------------------------------------
# test_motif.py   Crossover motif numbers and stored form
# ------------------------------------------------------------------------

import json
import math

import klayout.db as db
import pytest

from ogbal import motif
from ogbal import template as t

WIDTH  = 8 * t.SITE_WIDTH
AXIS   = WIDTH // 2
PADS   = [motif.LEAST_P, 405, 470]


def build(p):
    return motif.Motif(WIDTH, p, "Q_T", "Q_F")


def boxes(crossover, net, name):
    return [box for layer, box in crossover.shapes()[net] if layer == name]


def landing(crossover, offset):
    """The Metal2 landing of whichever net has a via at axis + offset."""
    x = AXIS + offset
    for net, points in crossover.vias().items():
        if (x, t.PAD_CONTACT_Y) in points:
            return next(box for box in boxes(crossover, net, "Metal2")
                        if (box[0] + box[2]) // 2 == x and (box[1] + box[3]) // 2 == t.PAD_CONTACT_Y)
    raise AssertionError(f"no via at axis {offset:+d}")


def gap(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def region(crossover, net, name):
    return db.Region([db.Box(*box) for box in boxes(crossover, net, name)]).merged()


# ------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------

def test_least_p():
    assert motif.LEAST_P == 250


@pytest.mark.parametrize("p", PADS)
def test_runs_have_equal_length(p):
    crossover = build(p)
    assert crossover.q == p + 500
    for net in ("Q_T", "Q_F"):
        assert crossover.run_length(net) == p + crossover.q + 200


@pytest.mark.parametrize("p", PADS)
def test_vias_on_pad_track(p):
    crossover = build(p)
    q = crossover.q
    y = t.PAD_CONTACT_Y
    assert crossover.vias() == {"Q_T": [(AXIS - q, y), (AXIS + p, y)],
                                "Q_F": [(AXIS + q, y), (AXIS - p, y)]}
    for net, points in crossover.vias().items():
        cuts = [((left + right) // 2, (bottom + top) // 2)
                for left, bottom, right, top in boxes(crossover, net, "Via1")]
        assert cuts == points


@pytest.mark.parametrize("p", PADS)
def test_landings_meet_m2_space(p):
    crossover = build(p)
    q = crossover.q
    for first, second in ((-q, -p), (p, q), (-p, p)):
        assert gap(landing(crossover, first), landing(crossover, second)) >= t.M2_SPACE


@pytest.mark.parametrize("p", PADS)
def test_nets_meet_m2_space(p):
    crossover = build(p)
    true_metal2 = region(crossover, "Q_T", "Metal2")
    false_metal2 = region(crossover, "Q_F", "Metal2")
    assert true_metal2.separation_check(false_metal2, t.M2_SPACE).is_empty()
    least = min(gap(first, second) for first in boxes(crossover, "Q_T", "Metal2")
                for second in boxes(crossover, "Q_F", "Metal2"))
    assert least >= t.M2_SPACE


def test_least_p_sits_on_m2_space():
    crossover = build(motif.LEAST_P)
    assert gap(landing(crossover, -motif.LEAST_P), landing(crossover, motif.LEAST_P)) \
        == t.M2_SPACE


@pytest.mark.parametrize("p", PADS)
def test_metal1_landings_meet_m1_area(p):
    crossover = build(p)
    for net in ("Q_T", "Q_F"):
        pieces = list(region(crossover, net, "Metal1").each())
        assert len(pieces) == 2
        assert all(piece.area() >= t.M1_AREA for piece in pieces)


# ------------------------------------------------------------------------
# Symmetry and window
# ------------------------------------------------------------------------

@pytest.mark.parametrize("p", PADS)
def test_half_turn_exchanges_nets(p):
    crossover = build(p)
    shapes = crossover.shapes()
    for net, other in (("Q_T", "Q_F"), ("Q_F", "Q_T")):
        turned = sorted((name, crossover.half_turn(box)) for name, box in shapes[net])
        assert turned == sorted(shapes[other])


@pytest.mark.parametrize("p", PADS)
def test_window_centred_and_holds_motif(p):
    crossover = build(p)
    left, bottom, right, top = crossover.window
    assert left + right == 2 * AXIS
    assert bottom + top == 2 * t.PAD_CONTACT_Y
    window = db.Box(left, bottom, right, top)
    for shapes in crossover.shapes().values():
        assert all(db.Box(*box).inside(window) for _, box in shapes)


# ------------------------------------------------------------------------
# Stored form
# ------------------------------------------------------------------------

def stored(p):
    return json.loads(json.dumps(build(p).as_json()))


@pytest.mark.parametrize("p", PADS)
def test_json_round_trip(p):
    assert motif.from_json(stored(p), WIDTH) == build(p)


# far Metal1 landing, near Metal1 landing, run
@pytest.mark.parametrize("net, index, side", [("Q_T", 0, 0), ("Q_F", 4, 3), ("Q_T", 8, 1)])
def test_moved_stored_box_is_refused(net, index, side):
    data = stored(405)
    data["shapes"][net][index][1][side] += 5
    with pytest.raises(motif.MotifError):
        motif.from_json(data, WIDTH)


def test_moved_stored_window_is_refused():
    data = stored(405)
    data["window"][0] -= 5
    with pytest.raises(motif.MotifError):
        motif.from_json(data, WIDTH)


def test_garbled_stored_q_is_refused():
    data = stored(405)
    data["q"] += 5
    with pytest.raises(motif.MotifError):
        motif.from_json(data, WIDTH)


def test_p_off_grid_is_refused():
    with pytest.raises(motif.MotifError):
        build(407)

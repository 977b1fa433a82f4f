# ------------------------------------------------------------------------
# frame.py   Diffusion, poly, contacts and straps of a placement
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from ogbal import geometry
from ogbal import netlist
from ogbal import template as t

RAIL_NET = {"N": "VSS", "P": "VDD"}


@dataclass
class StrapOption:
    contacts: list
    box: tuple
    tracks: list = field(default_factory=list)


@dataclass
class Strap:
    """Contact column of one junction, with its choice of contact runs."""
    net: str
    row: str
    x: int
    options: list = field(default_factory=list)

    @property
    def rail(self):
        return self.net == RAIL_NET[self.row]


@dataclass
class Frame:
    width: int
    activ: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    pad_ranges: list = field(default_factory=list)
    mirrored: bool = False

    def contacts(self, choices):
        """Contact boxes of the chosen strap options."""
        half = t.CNT_SIZE // 2
        boxes = []
        for strap, choice in zip(self.straps, choices):
            for y in strap.options[choice].contacts:
                boxes.append((strap.x - half, y - half, strap.x + half, y + half))
        return boxes


def half_grid(value):
    """Round a midpoint down onto the manufacturing grid."""
    return value - value % t.GRID


def finger_span(row, width):
    if row == "N":
        return (t.NMOS_WINDOW[0], t.NMOS_WINDOW[0] + width)
    return (t.PMOS_WINDOW[1] - width, t.PMOS_WINDOW[1])


def contact_rows(row, span):
    """Contact centres in y across a diffusion span, from the rail side."""
    low, high = span[0] + t.CNT_IN_ACTIV, span[1] - t.CNT_IN_ACTIV
    pitch = t.CNT_SIZE + t.CNT_SPACE
    centres = []
    if row == "N":
        y = low
        while y + t.CNT_SIZE <= high:
            centres.append(y + t.CNT_SIZE // 2)
            y += pitch
    else:
        y = high
        while y - t.CNT_SIZE >= low:
            centres.append(y - t.CNT_SIZE // 2)
            y -= pitch
    return sorted(centres)


def strap_option(net, row, x, centres):
    half = t.CNT_SIZE // 2
    low = centres[0] - half - t.M1_ENDCAP
    high = centres[-1] + half + t.M1_ENDCAP
    if net == RAIL_NET[row]:
        if row == "N":
            low = t.VSS_Y
        else:
            high = t.VDD_Y
        return StrapOption(list(centres), (x - t.M1_WIDTH // 2, low, x + t.M1_WIDTH // 2, high))
    node = t.M1_WIDTH // 2
    # take in every track node too close to stand apart from the strap
    reach = node + t.M1_SPACE
    tracks = [y for y in t.M1_TRACKS if low < y + reach and high > y - reach]
    if not tracks:
        nearest = min(t.M1_TRACKS, key=lambda y: abs(y - (low + high) // 2))
        tracks = [nearest]
    low = min(low, tracks[0] - node)
    high = max(high, tracks[-1] + node)
    return StrapOption(list(centres), (x - t.M1_WIDTH // 2, low, x + t.M1_WIDTH // 2, high),
                       tracks)


def make_strap(net, row, x, centres):
    """Every contiguous run of contacts; a rail strap keeps its rail end.

    Fewer contacts on a wide diffusion free the tracks that a full strap
    would block. The track model picks the run.
    """
    strap = Strap(net, row, x)
    count = len(centres)
    runs = [(first, last) for first in range(count) for last in range(first, count)]
    if strap.rail:
        rail_end = 0 if row == "N" else count - 1
        runs = [(first, last) for first, last in runs if first <= rail_end <= last]
    runs.sort(key=lambda run: (run[0] - run[1], run))
    for first, last in runs:
        strap.options.append(strap_option(net, row, x, centres[first:last + 1]))
    return strap


def build_frame(placement, internal):
    columns = placement.columns
    width = placement.width
    frame = Frame(width)

    for row in ("N", "P"):
        present = [k for k, column in enumerate(columns) if column[row]]
        for index, k in enumerate(present):
            column = columns[k]
            finger = column[row]
            half = column["length"] // 2
            span = finger_span(row, finger["width"])

            # left and right ends of this finger's diffusion
            ends = []
            for side, neighbour in ((0, index - 1), (1, index + 1)):
                other = present[neighbour] if 0 <= neighbour < len(present) else None
                joined = (other is not None and abs(other - k) == 1
                          and (columns[other][row]["nets"][0 if side else 1]
                               == finger["nets"][side]))
                if joined:
                    near = column["x"] + (half if side else -half)
                    far_half = columns[other]["length"] // 2
                    far = columns[other]["x"] + (-far_half if side else far_half)
                    middle = half_grid((near + far) // 2)
                    # a wider finger keeps Act.c beyond its own gate
                    if finger["width"] > columns[other][row]["width"]:
                        reach = near + (t.ACT_EXTENSION if side else -t.ACT_EXTENSION)
                        middle = max(middle, reach) if side else min(middle, reach)
                    ends.append(("joined", middle, other))
                else:
                    reach = t.ISLAND_END + half
                    ends.append(("end", column["x"] + (reach if side else -reach), None))
            frame.activ.append((row, (ends[0][1], span[0], ends[1][1], span[1])))

            # contacts on every island end and contacted junction left of here
            for side in (0, 1):
                kind, position, other = ends[side]
                net = finger["nets"][side]
                if kind == "joined":
                    if side == 1 or geometry.junction(net, net, internal) == "shared":
                        continue
                    other_span = finger_span(row, columns[other][row]["width"])
                    common = (max(span[0], other_span[0]), min(span[1], other_span[1]))
                    before = columns[other]
                    centre = half_grid((column["x"] - half + before["x"]
                                        + before["length"] // 2) // 2)
                else:
                    common = span
                    reach = t.CNT_TO_GATE + t.CNT_SIZE // 2 + half
                    centre = column["x"] + (reach if side else -reach)
                rows = contact_rows(row, common)
                if not rows:
                    raise ValueError(f"no contact fits at x={centre} on {net}")
                frame.straps.append(make_strap(net, row, centre, rows))

    # gate lines, from the lowest to the highest diffusion they cross
    for k, column in enumerate(columns):
        half = column["length"] // 2
        spans = [finger_span(row, column[row]["width"]) for row in ("N", "P") if column[row]]
        low = min(span[0] for span in spans) - t.GAT_ENDCAP
        high = max(span[1] for span in spans) + t.GAT_ENDCAP
        if not column["N"]:
            low = t.PAD_BOTTOM
        if not column["P"]:
            high = t.PAD_TOP
        frame.poly.append((column["x"] - half, low, column["x"] + half, high))

        # legal pad contact centres for this gate
        reach = geometry.PAD_HALF + half
        low_pad = max(column["x"] - reach, geometry.PAD_HALF + t.POLY_EDGE)
        high_pad = min(column["x"] + reach, width - geometry.PAD_HALF - t.POLY_EDGE)
        if k > 0:
            before = columns[k - 1]
            low_pad = max(low_pad, before["x"] + before["length"] // 2
                          + geometry.PAD_CLEAR + geometry.PAD_HALF)
        if k + 1 < len(columns):
            after = columns[k + 1]
            high_pad = min(high_pad, after["x"] - after["length"] // 2
                           - geometry.PAD_CLEAR - geometry.PAD_HALF)
        if low_pad > high_pad:
            raise ValueError(f"gate {k} has no legal pad position")
        frame.pad_ranges.append((low_pad, high_pad))
    if getattr(placement, "mirrored", False):
        return mirror_frame(frame)
    return frame


def mirror_box(box, width):
    return (width - box[2], box[1], width - box[0], box[3])


def mirror_frame(frame):
    """Rebuild the right half as the image of the left half.

    Midpoints rounded down onto the grid on each side on their own would
    leave columns 5 nm apart that have no image.
    """
    width = frame.width
    axis = width // 2
    if width % (2 * t.GRID):
        raise ValueError(f"cell width {width} has no axis on the grid")

    def mirrored(left, right, middle, image):
        if len(left) != len(right):
            raise ValueError(f"halves differ: {len(left)} against {len(right)} items")
        return left + middle + [image(item) for item in reversed(left)]

    # contact straps
    left = sorted((strap for strap in frame.straps if strap.x < axis),
                  key=lambda strap: (strap.x, strap.row))
    right = sorted((strap for strap in frame.straps if strap.x > axis),
                   key=lambda strap: (-strap.x, strap.row))
    middle = [strap for strap in frame.straps if strap.x == axis]
    for strap, other in zip(left, right):
        if (netlist.twin(strap.net), strap.row) != (other.net, other.row) \
                or abs(width - strap.x - other.x) > t.GRID:
            raise ValueError(f"strap {strap.net} at {strap.x} has no image")

    def strap_image(strap):
        options = [StrapOption(list(option.contacts), mirror_box(option.box, width),
                               list(option.tracks)) for option in strap.options]
        return Strap(netlist.twin(strap.net), strap.row, width - strap.x, options)

    straps = mirrored(left, right, middle, strap_image)

    # diffusion, one island may span the axis
    activ = []
    for row in ("N", "P"):
        boxes = sorted(box for box_row, box in frame.activ if box_row == row)
        left = [box for box in boxes if box[2] <= axis]
        right = [box for box in boxes if box[0] >= axis]
        middle = [(box[0], box[1], width - box[0], box[3]) for box in boxes
                  if box[0] < axis < box[2]]
        activ += [(row, box) for box in mirrored(left, right, middle,
                                                 lambda box: mirror_box(box, width))]

    # gate lines and pad ranges by column
    count = len(frame.poly)
    if count % 2:
        raise ValueError("a mirrored placement has an even number of columns")
    half = count // 2
    poly = frame.poly[:half] + [mirror_box(box, width) for box in reversed(frame.poly[:half])]
    pads = frame.pad_ranges[:half] + [(width - high, width - low)
                                      for low, high in reversed(frame.pad_ranges[:half])]
    return Frame(width, activ, poly, straps, pads, mirrored=True)

# ------------------------------------------------------------------------
# arcs.py   Timing arcs, side states and leakage states
# ------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import product


@dataclass(frozen=True)
class Stimulus:
    """One input edge from an operating point, and the output edge it makes."""
    start: tuple
    pin: str
    edge: str
    held: tuple = ()

    def start_level(self, pin):
        return dict(self.start)[pin]

    @property
    def rising(self):
        return self.start_level(self.pin) == 0

    def label(self):
        return "".join(f"{pin}{level}" for pin, level in self.start)


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    when: str | None
    stimuli: tuple
    sense: str = "positive_unate"

    @property
    def name(self):
        return f"{self.related}_{self.output}"


@dataclass(frozen=True)
class Leakage:
    inputs: tuple
    outputs: tuple
    when: str


@dataclass(frozen=True)
class Cell:
    name: str
    drive: int
    inputs: tuple
    outputs: tuple
    arcs: tuple
    leakage: tuple
    functions: dict | None = None
    statetable: tuple | None = None
    state: str | None = None
    legal: str | None = None
    held: tuple = ()
    inner: tuple = ()


# ------------------------------------------------------------------------
# Muller C-element
# ------------------------------------------------------------------------

CELEMENT_TABLE = (
    ("L L", "-", "L"),
    ("H H", "-", "H"),
    ("L H", "-", "N"),
    ("H L", "-", "N"),
)


# Q follows A when B already agrees, so each arc has one side state for
# each edge and no `when`; Q starts held at the other level
def celement_arc(related, side):
    rise = Stimulus(tuple(sorted(((related, 0), (side, 1)))), related, "rise", (("Q", 0),))
    fall = Stimulus(tuple(sorted(((related, 1), (side, 0)))), related, "fall", (("Q", 1),))
    return Arc(related, "Q", None, (rise, fall))


def celement(name, drive):
    leakage = []
    for a, b, state in product((0, 1), repeat=3):
        if a == b and state != a:
            continue
        levels = (("A", a), ("B", b))
        leakage.append(Leakage(levels, (("Q", state),), when_text(levels + (("Q", state),))))
    return Cell(name, drive, ("A", "B"), ("Q",),
                (celement_arc("A", "B"), celement_arc("B", "A")),
                tuple(leakage), statetable=CELEMENT_TABLE, state="IQ", held=("Q",),
                inner=(("state", "Q", True),))


# ------------------------------------------------------------------------
# Dual-rail read buffer
# ------------------------------------------------------------------------

READ_INPUTS = ("Q_T", "Q_F", "RSEL", "RI_T", "RI_F")


def read_function(rail):
    return f"(RI_{rail} | (Q_{rail} & RSEL))"


def read_legal(levels):
    return not (levels["Q_T"] and levels["Q_F"]) and not (levels["RI_T"] and levels["RI_F"])


def read_output(levels, rail):
    return int(levels[f"RI_{rail}"] or (levels[f"Q_{rail}"] and levels["RSEL"]))


def read_arc(related, rail, when):
    """Every legal side state that lets RELATED switch RO_rail."""
    output = f"RO_{rail}"
    others = [pin for pin in READ_INPUTS if pin != related]
    stimuli = []
    for values in product((0, 1), repeat=len(others)):
        low = dict(zip(others, values), **{related: 0})
        high = dict(low, **{related: 1})
        if not (read_legal(low) and read_legal(high)):
            continue
        if read_output(low, rail) == read_output(high, rail):
            continue
        stimuli.append(Stimulus(tuple((pin, low[pin]) for pin in READ_INPUTS), related, "rise"))
        stimuli.append(Stimulus(tuple((pin, high[pin]) for pin in READ_INPUTS), related, "fall"))
    return Arc(related, output, when, tuple(stimuli))


def read_buffer(name, drive):
    arcs = []
    for rail in ("T", "F"):
        arcs += [read_arc(f"RI_{rail}", rail, f"!(Q_{rail} & RSEL)"),
                 read_arc(f"Q_{rail}", rail, f"RSEL & !RI_{rail}"),
                 read_arc("RSEL", rail, f"Q_{rail} & !RI_{rail}")]
    leakage = []
    for values in product((0, 1), repeat=len(READ_INPUTS)):
        levels = dict(zip(READ_INPUTS, values))
        if read_legal(levels):
            pairs = tuple(levels.items())
            outputs = tuple((f"RO_{rail}", read_output(levels, rail)) for rail in ("T", "F"))
            leakage.append(Leakage(pairs, outputs, when_text(pairs)))
    functions = {f"RO_{rail}": read_function(rail) for rail in ("T", "F")}
    return Cell(name, drive, READ_INPUTS, ("RO_T", "RO_F"), tuple(arcs),
                tuple(leakage), functions=functions,
                legal="!(Q_T & Q_F) & !(RI_T & RI_F)")


# ------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------

def when_text(pairs):
    return " & ".join(pin if level else f"!{pin}" for pin, level in pairs)


FAMILIES = {"celem2": celement, "drread": read_buffer}


class ArcError(Exception):
    pass


def describe(name, family, drive):
    if family not in FAMILIES:
        raise ArcError(f"{name}: no arcs are described for the family {family}")
    return FAMILIES[family](name, drive)

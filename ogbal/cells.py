# ------------------------------------------------------------------------
# cells.py   Signed-off cells and drawing from stored solutions
# ------------------------------------------------------------------------

import json
from dataclasses import dataclass
from pathlib import Path

from ogbal import draw
from ogbal import frame as frames
from ogbal import motif

SOLUTIONS = Path(__file__).resolve().parent / "solutions"


@dataclass
class CellSpec:
    name: str
    kind: str
    drive: int


SIGNED_OFF = [
    CellSpec("ogbal_celem2_1", "celem2", 1),
    CellSpec("ogbal_celem2_2", "celem2", 2),
    CellSpec("ogbal_celem2_4", "celem2", 4),
    CellSpec("ogbal_drread_1", "drread", 1),
    CellSpec("ogbal_drread_2", "drread", 2),
    CellSpec("ogbal_drread_4", "drread", 4),
    CellSpec("ogbal_drbit_1", "drbit", 1),
    CellSpec("ogbal_drbit_2", "drbit", 2),
    CellSpec("ogbal_drbit_4", "drbit", 4),
    CellSpec("ogbal_tap_1", "tap", 1),
]

DRIVES = {"celem2": (1, 2, 4), "drread": (1, 2, 4), "drbit": (1, 2, 4), "tap": (1,)}


class Stored:
    """Attribute view of a stored placement or routing."""

    def __init__(self, data):
        self.__dict__.update(data)


def draw_solution(solution):
    """Draw a cell from its solver solution, without OR-Tools."""
    placed = Stored(solution["placement"])
    frame = frames.build_frame(placed, set(solution["internal"]))
    routes = Stored(solution["routes"])
    return draw.draw_cell(solution["cell"], placed, frame, routes, solution["ports"])


def crossover(solution):
    """The crossover motif of a stored solution, or None."""
    stored = solution["routes"].get("crossover")
    if not stored:
        return None
    return motif.from_json(stored, solution["placement"]["width"])


def load_solution(name):
    path = SOLUTIONS / f"{name}.json"
    if not path.exists():
        raise FileNotFoundError(f"no stored solution for {name} in {SOLUTIONS}")
    return json.loads(path.read_text())

# ------------------------------------------------------------------------
# __main__.py   Liberty at the locked corners
# ------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from ogbal import cells as library_cells
from ogbal.characterise.arcs import FAMILIES
from ogbal.characterise.library import characterise
from ogbal.characterise.simulate import CORNERS, CharacteriseError


def select(names):
    """Cells to characterise, and the cells of families with no arcs left out.

    A whole-library run leaves out a family that has no arcs yet, and its
    Liberty items stay on the pending list. A cell named alone is kept, so
    that the run stops on it.
    """
    chosen = [(spec.name, spec.kind, spec.drive) for spec in library_cells.SIGNED_OFF
              if not names or spec.name in names]
    unknown = set(names) - {name for name, _, _ in chosen}
    if unknown:
        raise CharacteriseError(f"not signed off: {' '.join(sorted(unknown))}")
    if names:
        return chosen, []
    left_out = [name for name, kind, _ in chosen if kind != "tap" and kind not in FAMILIES]
    return [cell for cell in chosen if cell[0] not in left_out], left_out


def main():
    parser = argparse.ArgumentParser(prog="python -m ogbal.characterise")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("cells", nargs="*")
    options = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    pdk_root = str(Path(pdk_root) / "ihp-sg13g2")

    try:
        chosen, left_out = select(options.cells)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if left_out:
        print(f"characterise: no arcs described yet, left out: {' '.join(left_out)}",
              flush=True)

    output = Path(options.build) / "lib"
    output.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    for corner in options.corner or sorted(CORNERS):
        started = time.monotonic()
        try:
            name, text, runs = characterise(chosen, corner, options.build, options.lef,
                                            pdk_root, options.jobs)
        except CharacteriseError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        (output / f"{name}.lib").write_text(text)
        print(f"characterise: {name}.lib, {len(chosen)} cells, {runs} ngspice runs, "
              f"{time.monotonic() - started:.0f} s on {options.jobs} workers", flush=True)
    print(f"characterise: all corners in {time.monotonic() - began:.0f} s on {options.jobs} workers",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

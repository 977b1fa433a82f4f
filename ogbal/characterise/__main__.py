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

    chosen = [(spec.name, spec.kind, spec.drive) for spec in library_cells.SIGNED_OFF
              if not options.cells or spec.name in options.cells]
    unknown = set(options.cells) - {name for name, _, _ in chosen}
    if unknown:
        print(f"error: not signed off: {' '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    # A family with no arcs yet is named and left out of a whole-library
    # run; its Liberty items stay on the pending list. Named alone, it stops.
    if not options.cells:
        left_out = [name for name, kind, _ in chosen if kind != "tap" and kind not in FAMILIES]
        if left_out:
            print(f"characterise: no arcs described yet, left out: {' '.join(left_out)}",
                  flush=True)
        chosen = [cell for cell in chosen if cell[0] not in left_out]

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

# ------------------------------------------------------------------------
# characterise_cases.py   Characteriser runs on netlist copies for tests
# ------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

from ogbal.characterise.library import characterise

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PDK   = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def build_with(tmp_path, netlist, cell):
    """A build folder whose extracted netlist of CELL is the case NETLIST, or none."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    if netlist:
        shutil.copy(CASES / netlist, build / "extracted" / f"{cell}.spice")
    return build


def run_case(build, cell, family, drive):
    return characterise([(cell, family, drive)], "tt", build, ROOT / "lef", str(PDK), 1)


def leakage_values(cell, vdd):
    """Printed values of a leakage run: 100 pA from VDD, 10 pA from each input."""
    values = {}
    for index, state in enumerate(cell.leakage):
        values[(str(index), "leakage")] = -100e-12
        for pin in cell.inputs:
            values[(str(index), f"current_{pin}")] = -10e-12
        for pin, level in state.outputs:
            values[(str(index), pin)] = level * vdd
    return values

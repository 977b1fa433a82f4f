# ------------------------------------------------------------------------
# test_read_buffer.py   Read buffer model and placement
# ------------------------------------------------------------------------

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogbal import geometry
from ogbal import netlist
from ogbal.placement import PlacementModel

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DRIVES = (1, 2, 4)
INPUTS = ("Q_T", "Q_F", "RSEL", "RI_T", "RI_F")
OUTPUTS = ("RO_T", "RO_F")


def expected(values):
    """RO_x = RI_x OR (Q_x AND RSEL) on each rail."""
    return {"RO_T": values["RI_T"] | (values["Q_T"] & values["RSEL"]),
            "RO_F": values["RI_F"] | (values["Q_F"] & values["RSEL"])}


def model_table(path, module):
    """Every input combination and the model's outputs, by Yosys eval."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = (f"read_verilog {path}; prep -top {module}; "
              f"eval -table {','.join(INPUTS)} -show {','.join(OUTPUTS)}")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(r"\s*\\\S+(\s+\\\S+)*\s*\|(\s+\\\S+)+\s*$", line)]
    assert len(starts) == 1, "no single table in the Yosys output"
    header = [name.lstrip("\\") for name in lines[starts[0]].replace("|", " ").split()]
    rows = []
    for line in lines[starts[0] + 2:]:
        if not line.strip():
            break
        words = line.replace("|", " ").split()
        bits = [re.fullmatch(r"1'([01])", word) for word in words]
        assert len(words) == len(header) and all(bits), f"unparsed row: {line}"
        rows.append(dict(zip(header, (int(bit.group(1)) for bit in bits))))
    return rows


def mismatches(rows):
    found = []
    for row in rows:
        values = {name: row[name] for name in INPUTS}
        for name, value in expected(values).items():
            if row[name] != value:
                found.append((values, name, row[name]))
    return found


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_model_follows_read_chain(drive):
    name = f"ogbal_drread_{drive}"
    rows = model_table(ROOT / "cells" / name / f"{name}.v", name)
    combinations = {tuple(row[name] for name in INPUTS) for row in rows}
    assert combinations == set(itertools.product((0, 1), repeat=len(INPUTS)))
    assert mismatches(rows) == []


def test_wrong_model_is_caught():
    # RSEL left out of the False rail's AND
    rows = model_table(CASES / "drread_wrong.v", "ogbal_drread_1")
    found = mismatches(rows)
    assert found
    assert {name for _, name, _ in found} == {"RO_F"}


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------

def test_half_placement_without_crossing():
    # the crossover's slot rules apply only where the CDL names crossing nets
    name = "ogbal_drread_1"
    circuit = netlist.read_cdl(ROOT / "cells" / name / f"{name}.cdl")[name]
    fingers = circuit.fingers()
    assert circuit.crossing == []
    model = PlacementModel(name, fingers, geometry.internal_nets(circuit, fingers))
    placed = model.solve()
    assert placed.status == "OPTIMAL" and placed.mirrored
    assert placed.sites == 12

# ------------------------------------------------------------------------
# solver_bench.py   Placement proof and enumeration figures
# ------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

from ogbal import exhaustive
from ogbal import geometry
from ogbal import netlist

ROOT = Path(__file__).resolve().parent.parent
ENUMERATED = "ogbal_celem2_1"


def figures(reports, enumerated_sites):
    solved = [report for report in reports if report["status"] != "drawn"]
    if not solved:
        raise ValueError("the solver report holds no solved cell")
    unproven = sum(1 for report in solved if report["status"] != "OPTIMAL")
    solver_sites = {report["cell"]: report["sites"] for report in solved}
    if ENUMERATED not in solver_sites:
        raise ValueError(f"the solver report has no {ENUMERATED}")
    penalty = 0
    for report in solved:
        if report["sites"] - report["least_sites"] != report["penalty"]:
            raise ValueError(f"{report['cell']}: penalty does not match its widths")
        penalty += report["penalty"]
    return {"unproven_cells": unproven,
            "celem2_gap_sites": enumerated_sites - solver_sites[ENUMERATED],
            "penalty_sites": penalty}


def drawn_devices(text, cell):
    """Total width by model and length of the transistors of one subcircuit."""
    totals = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xm":
            continue
        model = next((word for word in words if word in netlist.MODELS), None)
        if model is None:
            continue
        sizes = dict(re.findall(r"\b(w|l)=([0-9.e+-]+[a-z]?)", line.lower()))
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"cannot read the size of '{line.strip()}'")
        width = netlist.parse_value(sizes["w"], "netlist", 0, "w")
        length = netlist.parse_value(sizes["l"], "netlist", 0, "l")
        key = (model, round(length * 1000))
        totals[key] = totals.get(key, 0) + round(width * 1000)
    if not totals:
        raise ValueError(f"no transistor of {cell} in the extracted netlist")
    return totals


def placed_devices(fingers):
    totals = {}
    models = {row: model for model, row in netlist.MODELS.items()}
    for finger in fingers:
        key = (models[finger.row], finger.length)
        totals[key] = totals.get(key, 0) + finger.width
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogbal.solver_bench")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    report_path = Path(args.build) / "solver" / "report.json"
    reports = json.loads(report_path.read_text())["cells"]

    schematic = ROOT / "cells" / ENUMERATED / f"{ENUMERATED}.cdl"
    circuit = netlist.read_cdl(schematic)[ENUMERATED]
    fingers = circuit.fingers()

    # the drawn transistors are the ones that were placed
    extracted = os.environ.get("SIGNOFF_NETLIST")
    if extracted:
        drawn = drawn_devices(Path(extracted).read_text(), ENUMERATED)
        placed = placed_devices(fingers)
        if drawn != placed:
            print(f"extracted {drawn} differs from placed {placed}", file=sys.stderr)
            return 1
    sites = exhaustive.least_sites(fingers, geometry.internal_nets(circuit, fingers))

    for name, value in figures(reports, sites).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------
# solver_bench.py   Placement proof and enumeration figures
# ------------------------------------------------------------------------

import argparse
import json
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
    return {"unproven_cells": unproven,
            "celem2_gap_sites": enumerated_sites - solver_sites[ENUMERATED]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogbal.solver_bench")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    report_path = Path(args.build) / "solver" / "report.json"
    reports = json.loads(report_path.read_text())

    schematic = ROOT / "cells" / ENUMERATED / f"{ENUMERATED}.cdl"
    circuit = netlist.read_cdl(schematic)[ENUMERATED]
    fingers = circuit.fingers()
    sites = exhaustive.least_sites(fingers, geometry.internal_nets(circuit, fingers))

    for name, value in figures(reports, sites).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------
# drbit_sizing.py   Storage-bit sizing run at tt and ss
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "drbit_sizing.sp"
DRIVES = (1, 2, 4)
LEAST_MARGIN = 0.100

# corner: model section, temperature, supply
CORNERS = {
    "tt": ("mos_tt", "25", "1.20"),
    "ss": ("mos_ss", "125", "1.08"),
}


def spice_netlist(drive):
    """The cell's CDL with X lines for the kit's device subcircuits, and
    its output inverter again as trip_N."""
    name = f"ogbal_drbit_{drive}"
    lines = (ROOT / "cells" / name / f"{name}.cdl").read_text().splitlines()
    devices = [line for line in lines if line[:1].upper() == "M"]
    netlist = ["X" + line if line in devices else line for line in lines]

    inverter = {"Q_T": "out", "state_T": "in"}
    trip = [f".SUBCKT trip_{drive} in out VDD VSS"]
    for line in devices:
        words = line.split()
        if words[0] in ("MPI_T", "MNI_T"):
            nodes = [inverter.get(node, node) for node in words[1:5]]
            trip.append(" ".join(["X" + words[0], *nodes, *words[5:]]))
    trip.append(".ENDS")
    return "\n".join(netlist + [""] + trip) + "\n"


def corner_deck(corner):
    section, temperature, supply = CORNERS[corner]
    text = DECK.read_text()
    for old, new in ((" mos_tt", f" {section}"), (".temp 25", f".temp {temperature}"),
                     (".param supply=1.20", f".param supply={supply}")):
        if text.count(old) != 1:
            sys.exit(f"drbit_sizing: '{old}' is not in {DECK.name} exactly once")
        text = text.replace(old, new)
    return text


def run(corner, folder):
    folder.mkdir()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    for drive in DRIVES:
        (folder / f"ogbal_drbit_{drive}.spice").write_text(spice_netlist(drive))
    (folder / DECK.name).write_text(corner_deck(corner))

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    states, trips = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "state":
            states[int(words[1])] = [float(word) for word in words[2:]]
        elif len(words) == 3 and words[0] == "trip":
            trips[int(words[1])] = float(words[2])
    if result.returncode or set(states) != set(DRIVES) or set(trips) != set(DRIVES):
        sys.exit(f"drbit_sizing: ngspice failed at {corner}, see {folder}/ngspice.log")
    return states, trips


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("drbit_sizing: PDK_ROOT is not set")
    runs = Path(tempfile.mkdtemp(prefix="drbit_sizing_", dir="/tmp"))
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    print(next(line.strip("* ") for line in version.splitlines() if "ngspice-" in line))
    print(f"run folders in {runs}")
    print()

    # state node voltages in V, margins to the trip point in mV
    print(f"{'corner':6} {'drive':>5} {'up T':>7} {'up F':>7} {'down T':>7} {'down F':>7} "
          f"{'trip':>7} {'up mV':>6} {'down mV':>7}")
    short = []
    for corner in CORNERS:
        states, trips = run(corner, runs / corner)
        for drive in DRIVES:
            up_true, up_false, down_true, down_false = states[drive]
            trip = trips[drive]
            up_margin = min(up_true, up_false) - trip
            down_margin = trip - max(down_true, down_false)
            print(f"{corner:6} {drive:5} {up_true:7.3f} {up_false:7.3f} {down_true:7.3f} "
                  f"{down_false:7.3f} {trip:7.3f} {up_margin * 1e3:6.0f} "
                  f"{down_margin * 1e3:7.0f}")
            if min(up_margin, down_margin) < LEAST_MARGIN:
                short.append(f"{corner} drive {drive}")

    if short:
        print(f"margin under {LEAST_MARGIN * 1e3:.0f} mV: " + ", ".join(short))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

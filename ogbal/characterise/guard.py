# ------------------------------------------------------------------------
# guard.py   Characterisation settings against a tighter reference
# ------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ogbal.characterise import arcs as arc_model
from ogbal.characterise.library import Job, run_jobs, switching_energy
from ogbal.characterise.simulate import (CHARACTERISE, CORNERS, LOADS, REFERENCE,
                                         CharacteriseError, arc_deck)

# One arc of each family, and the storage bit's path through Q_T to LACK,
# at the table's corners and middle
ARCS = (
    ("ogbal_celem2_1", "celem2", 1, "A_Q"),
    ("ogbal_drread_1", "drread", 1, "RI_T_RO_T"),
    ("ogbal_drbit_1",  "drbit",  1, "D_T_Q_T"),
    ("ogbal_drbit_1",  "drbit",  1, "D_T_LACK"),
)
POINTS = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3))

# Tolerances
TIME_SHARE   = 0.01
TIME_FLOOR   = 1e-12     # s
ENERGY_SHARE = 0.02


@dataclass(frozen=True)
class Finding:
    quantity: str
    point: tuple
    value: float
    reference: float
    limit: float

    @property
    def error(self):
        return abs(self.value - self.reference)

    @property
    def score(self):
        """Error over its limit; above 1 fails."""
        return self.error / self.limit if self.limit > 0 else math.inf


# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

def figure(values, point, quantity, what):
    key = (str(point[0]), str(point[1]), quantity)
    if key not in values:
        raise CharacteriseError(f"{what}: measurement {' '.join(key)} is missing")
    value = values[key]
    if not math.isfinite(value):
        raise CharacteriseError(f"{what}: measurement {' '.join(key)} is {value}")
    return value


def point_energy(values, point, edge, vdd, what):
    return switching_energy(edge, figure(values, point, "supply", what), LOADS[point[1]],
                            figure(values, point, "begin", what),
                            figure(values, point, "end", what), vdd)


def compare(measured, reference, points, edge, vdd, what):
    """Every delay, transition and energy of MEASURED against REFERENCE."""
    findings = []
    for point in points:
        for quantity in ("delay", "transition"):
            value = figure(measured, point, quantity, what)
            truth = figure(reference, point, quantity, what)
            limit = max(TIME_SHARE * abs(truth), TIME_FLOOR)
            findings.append(Finding(quantity, point, value, truth, limit))
        value = point_energy(measured, point, edge, vdd, what)
        truth = point_energy(reference, point, edge, vdd, what)
        findings.append(Finding("energy", point, value, truth, ENERGY_SHARE * abs(truth)))
    return findings


def worst(findings):
    """Finding of the greatest score for each quantity."""
    chosen = {}
    for finding in findings:
        greatest = chosen.get(finding.quantity)
        if greatest is None or finding.score > greatest.score:
            chosen[finding.quantity] = finding
    return chosen


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def guard_jobs(build, corners):
    """(label, edge, vdd, job under the settings, job under the reference)."""
    pairs = []
    for name, family, drive, arc_name in ARCS:
        cell = arc_model.describe(name, family, drive)
        arc = next((arc for arc in cell.arcs if arc.name == arc_name), None)
        if arc is None:
            raise CharacteriseError(f"{name}: no arc {arc_name}")
        netlist = (Path(build) / "extracted" / f"{name}.spice").resolve()
        for corner_name in corners:
            corner = CORNERS[corner_name]
            for edge in ("rise", "fall"):
                stimulus = next(stimulus for stimulus in arc.stimuli if stimulus.edge == edge)
                folder = Path(build) / "guard" / corner.name / name / f"{arc.name}_{edge}"
                jobs = []
                for settings, label in ((CHARACTERISE, "settings"), (REFERENCE, "reference")):
                    writer = (lambda root, cell=cell, arc=arc, stimulus=stimulus, corner=corner,
                              settings=settings, netlist=netlist:
                              arc_deck(cell, arc, stimulus, corner, root, netlist, POINTS, settings))
                    jobs.append(Job(cell, corner, arc, stimulus, folder / label, writer))
                pairs.append((f"{name} {arc.name} {edge} at {corner.name}", edge, corner.vdd,
                              *jobs))
    return pairs


def run_guard(build, pdk_root, workers, corners=("tt", "ss")):
    pairs = guard_jobs(build, corners)
    jobs = [job for pair in pairs for job in pair[3:]]
    results = dict(zip(map(id, jobs), run_jobs(jobs, pdk_root, workers)))
    report = []
    for label, edge, vdd, measured, reference in pairs:
        findings = compare(results[id(measured)], results[id(reference)], POINTS, edge, vdd,
                           label)
        report.append((label, worst(findings)))
    return report


def report_lines(report):
    lines = [f"{'arc':<40} {'quantity':<11} {'point':<7} {'value':>12} {'reference':>12} "
             f"{'error/limit':>11}"]
    for label, chosen in report:
        for quantity in ("delay", "transition", "energy"):
            finding = chosen[quantity]
            lines.append(f"{label:<40} {quantity:<11} {str(finding.point):<7} "
                         f"{finding.value:>12.5g} {finding.reference:>12.5g} {finding.score:>11.3f}")
    return lines


def failures(report):
    return [(label, finding) for label, chosen in report for finding in chosen.values()
            if not finding.score <= 1]


def main():
    parser = argparse.ArgumentParser(prog="python -m ogbal.characterise.guard")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    options = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        report = run_guard(options.build, str(Path(pdk_root) / "ihp-sg13g2"), options.jobs,
                           options.corner or ("tt", "ss"))
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(report)))
    failed = failures(report)
    for label, finding in failed:
        print(f"error: {label}: {finding.quantity} at {finding.point} is {finding.value:.5g} "
              f"against {finding.reference:.5g}, {finding.score:.2f} times its tolerance",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

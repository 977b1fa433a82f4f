# ------------------------------------------------------------------------
# build.py   Solve, draw and write every signed-off cell
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from ogbal import cells
from ogbal import draw
from ogbal import frame as frames
from ogbal import geometry
from ogbal import lef
from ogbal import netlist
from ogbal import template as t

ROOT = Path(__file__).resolve().parent.parent
MOST_CUTS = 200


class BuildError(Exception):
    pass


def wiring_problems(nets):
    """Area and spacing faults of the wiring metal; any refuses the wiring."""
    problems = []
    for layer_name, space, area in (("Metal1", t.M1_SPACE, t.M1_AREA),
                                    ("Metal2", t.M2_SPACE, t.M2_AREA)):
        every = db.Region()
        for shapes in nets.values():
            if layer_name in shapes:
                for polygon in shapes[layer_name].each():
                    if polygon.area() < area:
                        problems.append(f"{layer_name} area {polygon.area() / 1e6:.4f} um2")
                every += shapes[layer_name]
        if every.merged().space_check(space).count():
            problems.append(f"{layer_name} spacing under {space} nm")
    return problems


def solve_cell(name, circuit):
    """Placement, then tracks; a placement that cannot be wired is cut."""
    from ogbal import placement as placements
    from ogbal import tracks

    fingers = circuit.fingers()
    internal = geometry.internal_nets(circuit, fingers)
    model = placements.PlacementModel(name, fingers, internal)
    first = None
    refused = []
    while True:
        placed = model.solve()
        first = first or placed.sites
        frame = frames.build_frame(placed, internal)
        router = tracks.TrackModel(name, placed, frame, circuit)
        routes, status, counts = router.solve()
        if routes is not None:
            layout, cell, nets = draw.draw_cell(name, placed, frame, routes, circuit.ports)
            problems = wiring_problems(nets)
            if not problems:
                break
            status = "; ".join(problems)
        refused.append(f"{placed.sites} sites: {status}")
        if len(refused) > MOST_CUTS:
            raise BuildError(f"{name}: no wired placement after {MOST_CUTS} cuts")
        model.cut_last()
    solution = {
        "generator": "ogbal.build from the cell's CDL; do not edit",
        "cell": name,
        "placement": placed.as_json(),
        "internal": sorted(internal),
        "routes": {"pads": routes.pads, "metal1": routes.metal1, "metal2": routes.metal2,
                   "vias": routes.vias, "access": routes.access},
        "ports": circuit.ports,
    }
    report = {
        "cell": name, "sites": placed.sites, "width_um": placed.width / 1000,
        "breaks": placed.breaks, "status": placed.status,
        "track_status": routes.status, "cuts": len(refused), "refused": refused,
        "grew": placed.sites > first,
        "placement_counts": placed.counts, "track_counts": routes.counts,
        "fingers": len(fingers), "columns": len(placed.columns),
    }
    return solution, report


def write_views(out, name, layout, cell, nets, width, schematic):
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{name}.gds"))
    directions = lef.pin_directions(schematic, name)
    lef.write_lef(out / "lef" / f"{name}.lef", name, width, nets, directions)


def report_text(reports):
    lines = ["Solver report, written by ogbal.build", ""]
    lines.append(f"{'cell':<16}{'sites':>6}{'width':>7}{'area':>9}{'ratio':>7}{'breaks':>7}"
                 f"  {'placement':<10}{'tracks':<9}{'cuts':>5}{'grew':>5}"
                 f"{'booleans':>9}{'branches':>9}{'conflicts':>10}")
    for report in reports:
        area = report["width_um"] * t.CELL_HEIGHT / 1000
        counts = report.get("placement_counts", {})
        grew = "yes" if report.get("grew") else "no"
        lines.append(f"{report['cell']:<16}{report['sites']:>6}{report['width_um']:>7.2f}"
                     f"{area:>9.4f}{area / t.REFERENCE_AREA:>7.3f}{report['breaks']:>7}"
                     f"  {report['status']:<10}{report.get('track_status', '-'):<9}"
                     f"{report.get('cuts', 0):>5}{grew:>5}"
                     f"{counts.get('booleans', '-'):>9}{counts.get('branches', '-'):>9}"
                     f"{counts.get('conflicts', '-'):>10}")
    lines.append("")
    lines.append(f"Area in um2; ratio to {t.REFERENCE_CELL} ({t.REFERENCE_AREA} um2). "
                 "Cuts count placements whose wiring was refused:")
    for report in reports:
        for reason in report.get("refused", []):
            lines.append(f"  {report['cell']}, {reason}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogbal.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = Path(args.out)
    (out / "solver").mkdir(parents=True, exist_ok=True)
    reports = []
    chosen = args.cells or [spec.name for spec in cells.SIGNED_OFF]
    for spec in cells.SIGNED_OFF:
        if spec.name not in chosen:
            continue
        schematic = ROOT / "cells" / spec.name / f"{spec.name}.cdl"
        if spec.kind == "tap":
            layout, cell, nets = draw.draw_tap(spec.name)
            width = cell.bbox_per_layer(draw.layer(layout, "prBoundary")).width()
            write_views(out, spec.name, layout, cell, nets, width, schematic)
            reports.append({"cell": spec.name, "sites": width // t.SITE_WIDTH,
                            "width_um": width / 1000, "breaks": 0, "status": "drawn",
                            "track_status": "-"})
            continue
        circuit = netlist.read_cdl(schematic)[spec.name]
        solution, report = solve_cell(spec.name, circuit)
        (out / "solver" / f"{spec.name}.json").write_text(
            json.dumps(solution, indent=1, sort_keys=True) + "\n")
        layout, cell, nets = cells.draw_solution(solution)
        write_views(out, spec.name, layout, cell, nets, solution["placement"]["width"],
                    schematic)
        reports.append(report)
        print(f"{spec.name}: {report['sites']} sites, {report['breaks']} breaks, "
              f"placement {report['status']}, tracks {report['track_status']}, "
              f"{report['cuts']} cuts", flush=True)
    (out / "solver" / "report.json").write_text(json.dumps(reports, indent=1) + "\n")
    text = report_text(reports)
    (out / "solver" / "report.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

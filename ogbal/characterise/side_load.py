# ------------------------------------------------------------------------
# side_load.py   Storage-bit LACK delays with Q_T and Q_F loaded
# ------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from ogbal import cells as library_cells
from ogbal.characterise import arcs as arc_model
from ogbal.characterise.library import Job, run_jobs
from ogbal.characterise.simulate import (CORNERS, LOADS, SETTLED_SHARE, SUBCKT, TRANSITIONS,
                                         CharacteriseError, arc_deck)
from ogbal.characterise.specify import (LOAD, TRANSITION, LibertyError, parse_liberty,
                                        table_value)

# Table point of the comparison, the point of the specify delays
POINT = (TRANSITIONS.index(float(TRANSITION)), LOADS.index(float(LOAD)))

# Loads on Q_T and Q_F, in pF; None stands for the read buffer's Q_x pin
SIDE_LOADS = (0.0, None, 0.0234, 0.3)

# Re-simulation rule of the Liberty
RELATIVE = 0.05
FLOOR    = 0.002

EDGES = {"rise": "cell_rise", "fall": "cell_fall"}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------

def read_library(path):
    if not path.exists():
        raise BenchError(f"no Liberty {path}")
    try:
        return parse_liberty(path.read_text())
    except LibertyError as error:
        raise BenchError(f"{path}: {error}") from None


def find_cell(library, name):
    found = [cell for cell in library.children("cell") if cell.arguments[0] == name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} cells named {name} in the Liberty, one expected")
    return found[0]


def point_value(table, what):
    """Table value at POINT in ns, checked against the index."""
    try:
        text = table_value(table, what)
    except LibertyError as error:
        raise BenchError(str(error)) from None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what}: unreadable value '{text}'") from None


def lack_tables(library, name):
    """{(related, edge): ns} of the LACK arcs of one storage bit."""
    cell = find_cell(library, name)
    pins = [pin for pin in cell.children("pin") if pin.arguments[0] == "LACK"]
    if len(pins) != 1:
        raise BenchError(f"{name}: {len(pins)} LACK pins in the Liberty, one expected")
    tables = {}
    for timing in pins[0].children("timing"):
        related = timing.attributes.get("related_pin")
        for edge, kind in EDGES.items():
            what = f"{name} {related} to LACK {kind}"
            found = timing.children(kind)
            if len(found) != 1:
                raise BenchError(f"{what}: {len(found)} tables, one expected")
            if (related, edge) in tables:
                raise BenchError(f"{what}: two timing groups for one arc")
            tables[(related, edge)] = point_value(found[0], what)
    return tables


def read_buffer_load(library):
    """Largest Q_T or Q_F pin capacitance of the read buffers, in pF."""
    found = []
    for cell in library.children("cell"):
        if not cell.arguments[0].startswith("ogbal_drread_"):
            continue
        for pin in cell.children("pin"):
            if pin.arguments[0] in ("Q_T", "Q_F"):
                text = pin.attributes.get("capacitance")
                if text is None:
                    raise BenchError(f"{cell.arguments[0]} {pin.arguments[0]} has no capacitance")
                try:
                    found.append(float(text))
                except ValueError:
                    raise BenchError(f"{cell.arguments[0]} {pin.arguments[0]}: "
                                     f"unreadable capacitance '{text}'") from None
    if not found:
        raise BenchError("no read buffer Q_x pin in the Liberty")
    return max(found)


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def storage_bits():
    return [(spec.name, spec.drive) for spec in library_cells.SIGNED_OFF if spec.kind == "drbit"]


def lack_jobs(name, drive, corner, netlist, folder, loads):
    cell = arc_model.storage_bit(name, drive)
    jobs = []
    for arc in cell.arcs:
        if arc.output != "LACK":
            continue
        for number, stimulus in enumerate(arc.stimuli):
            writer = (lambda root, arc=arc, stimulus=stimulus:
                      arc_deck(cell, arc, stimulus, corner, root, netlist, points=[POINT],
                               side_loads=loads))
            jobs.append(Job(cell, corner, arc, stimulus, folder / f"{arc.name}_{number}", writer))
    return jobs


def run_delay(values, index, stimulus, vdd, what):
    """Delay in ns of one side load of a run, with the output's rails checked."""
    row, column = POINT
    key = (str(row), str(column), str(index))
    found = {}
    for quantity in ("delay", "begin", "end"):
        if key + (quantity,) not in values:
            raise BenchError(f"{what}: measurement {quantity} is missing")
        found[quantity] = values[key + (quantity,)]
    before, after = (0, vdd) if stimulus.edge == "rise" else (vdd, 0)
    for quantity, rail in (("begin", before), ("end", after)):
        if abs(found[quantity] - rail) > SETTLED_SHARE * vdd:
            raise BenchError(f"{what}: LACK at the {quantity} of the window is "
                             f"{found[quantity]:.4g} V, off its rail")
    return found["delay"] * 1e9


def slowest(runs, count):
    """{(related, edge, index): ns}, the slowest side state of each arc edge."""
    delays = {}
    for related, edge, measured in runs:
        if len(measured) != count:
            raise BenchError(f"{related} {edge}: {len(measured)} loads measured, {count} expected")
        for index, delay in enumerate(measured):
            key = (related, edge, index)
            delays[key] = max(delays.get(key, delay), delay)
    return delays


def off_table(table, measured):
    """True where MEASURED leaves TABLE by more than the re-simulation rule."""
    return abs(measured - table) > max(RELATIVE * table, FLOOR)


def compare(name, tables, delays, loads):
    rows = []
    arcs = {(related, edge) for related, edge, _ in delays}
    missing = sorted(arcs - set(tables))
    if missing:
        raise BenchError(f"{name}: no LACK table for {' '.join(f'{r} {e}' for r, e in missing)}")
    unmeasured = sorted(set(tables) - arcs)
    if unmeasured:
        raise BenchError(f"{name}: LACK tables not measured: "
                         f"{' '.join(f'{r} {e}' for r, e in unmeasured)}")
    for (related, edge, index), delay in sorted(delays.items()):
        table = tables[(related, edge)]
        rows.append((name, related, edge, loads[index], table, delay, off_table(table, delay)))
    return rows


def given_cells(path):
    """Storage bits that sign-off's netlist holds; the others come from the build."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read sign-off's netlist {path}: {error}") from None
    held = {match.group(1).lower() for match in SUBCKT.finditer(text)}
    own = {name for name, _ in storage_bits() if name.lower() in held}
    if not own:
        raise BenchError(f"{path} holds no storage bit")
    return own


def measure(build, liberty_folder, corner_name, pdk_root, workers):
    corner = CORNERS[corner_name]
    library = read_library(Path(liberty_folder) / f"{corner.library}.lib")
    loads = tuple(read_buffer_load(library) if load is None else load for load in SIDE_LOADS)

    given = os.environ.get("SIGNOFF_NETLIST")
    own = given_cells(given) if given else set()

    jobs, owners = [], []
    for name, drive in storage_bits():
        if name in own:
            netlist = Path(given).resolve()
        else:
            netlist = (Path(build) / "extracted" / f"{name}.spice").resolve()
        if not netlist.exists():
            raise BenchError(f"no extracted netlist {netlist}")
        folder = Path(build) / "side_load" / corner.name / name
        for job in lack_jobs(name, drive, corner, netlist, folder, loads):
            jobs.append(job)
            owners.append(name)
    try:
        results = run_jobs(jobs, pdk_root, workers)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None

    runs = {name: [] for name, _ in storage_bits()}
    for name, job, values in zip(owners, jobs, results):
        measured = [run_delay(values, index, job.stimulus, corner.vdd, job.what())
                    for index in range(len(loads))]
        runs[name].append((job.arc.related, job.stimulus.edge, measured))

    rows = []
    for name, _ in storage_bits():
        rows += compare(name, lack_tables(library, name), slowest(runs[name], len(loads)), loads)
    return rows


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------

def report(rows, corner_name):
    print(f"LACK delays at {TRANSITION} ns and {LOAD} pF on LACK, corner {corner_name}, "
          f"against the Liberty within {RELATIVE:.0%} or {FLOOR * 1e3:g} ps")
    print(f"{'cell':<14} {'arc':<10} {'edge':<4} {'Q_x load (pF)':>13} {'table (ps)':>10} "
          f"{'run (ps)':>9} {'off (%)':>8}")
    for name, related, edge, load, table, delay, off in rows:
        print(f"{name:<14} {related + ' LACK':<10} {edge:<4} {load:13.5f} {table * 1e3:10.1f} "
              f"{delay * 1e3:9.1f} {100 * (delay - table) / table:8.1f}{'  off' if off else ''}")
    worst = max(abs(delay - table) / table for *_, table, delay, _ in rows)
    print(f"points_off_table = {sum(row[-1] for row in rows)}")
    print(f"worst_off_pct = {100 * worst:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogbal.characterise.side_load")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty to compare with")
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="corner when $SIGNOFF_CORNER is not set")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    corner_name = os.environ.get("SIGNOFF_CORNER") or options.corner
    try:
        if corner_name not in CORNERS:
            raise BenchError(f"no corner given, or one the characteriser lacks: {corner_name}")
        corner = CORNERS[corner_name]
        for key, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
            given = os.environ.get(key)
            if given is not None and abs(float(given) - value) > 1e-9:
                raise BenchError(f"{key} is {given}, the characteriser's {corner_name} has {value}")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        rows = measure(options.build, options.lib, corner_name,
                       str(Path(pdk_root) / "ihp-sg13g2"), options.jobs)
    except (BenchError, ValueError) as error:
        print(f"side_load: {error}", file=sys.stderr)
        return 1
    report(rows, corner_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------
# library.py   Characterise every signed-off cell into Liberty
# ------------------------------------------------------------------------

import re
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from ogbal.characterise import arcs as arc_model
from ogbal.characterise import liberty
from ogbal.characterise.simulate import (CORNERS, LOADS, OUTPUT_SHARE, SETTLED_SHARE,
                                         TRANSITIONS, CharacteriseError, arc_deck, leakage_deck,
                                         leakage_groups, run_deck)

GENERATOR = "ogbal.characterise"
LEF_SIZE  = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


# ------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------

class Job:
    def __init__(self, cell, corner, arc, stimulus, folder, deck_writer):
        self.cell = cell
        self.corner = corner
        self.arc = arc
        self.stimulus = stimulus
        self.folder = folder
        self.deck_writer = deck_writer

    def what(self):
        if self.arc is None:
            return f"{self.cell.name} at {self.corner.name}, leakage"
        return (f"{self.cell.name} at {self.corner.name}, arc {self.arc.name} "
                f"{self.stimulus.edge} from {self.stimulus.label()}")

    def run(self, pdk_root):
        try:
            deck = self.deck_writer(pdk_root)
            return run_deck(deck, self.folder, pdk_root, self.what())
        except CharacteriseError as error:
            if str(error).startswith(self.what()):
                raise
            raise CharacteriseError(f"{self.what()}: {error}") from None
        except Exception as error:
            raise CharacteriseError(f"{self.what()}: {type(error).__name__}: {error}") from None


def cell_jobs(cell, corner, netlist, folder):
    jobs = []
    for arc in cell.arcs:
        for number, stimulus in enumerate(arc.stimuli):
            writer = (lambda root, arc=arc, stimulus=stimulus:
                      arc_deck(cell, arc, stimulus, corner, root, netlist))
            jobs.append(Job(cell, corner, arc, stimulus, folder / f"{arc.name}_{number}", writer))
    for number, (held, indices) in enumerate(leakage_groups(cell).items()):
        writer = (lambda root, held=held, indices=indices:
                  leakage_deck(cell, corner, root, netlist, held, indices))
        jobs.append(Job(cell, corner, None, None, folder / f"leakage_{number}", writer))
    return jobs


def run_jobs(jobs, pdk_root, workers):
    """Every job on a pool of WORKERS; the first failure stops the rest."""
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(job.run, pdk_root) for job in jobs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            raise failed[0].exception()
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# ------------------------------------------------------------------------
# Tables from runs
# ------------------------------------------------------------------------

def lookup(values, key, what):
    if key not in values:
        raise CharacteriseError(f"{what}: measurement {' '.join(key)} is missing")
    return values[key]


def point_table(values, quantity, what):
    return [[lookup(values, (str(row), str(column), quantity), what)
             for column in range(len(LOADS))] for row in range(len(TRANSITIONS))]


def stimulus_tables(stimulus, values, corner, what):
    """Delay, transition, energy and input capacitance of one run."""
    vdd = corner.vdd
    before, after = (0, vdd) if stimulus.edge == "rise" else (vdd, 0)
    begin, end = (point_table(values, quantity, what) for quantity in ("begin", "end"))
    for quantity, levels, rail in (("begin", begin, before), ("end", end, after)):
        for row, transition in enumerate(TRANSITIONS):
            for column, load in enumerate(LOADS):
                if abs(levels[row][column] - rail) > SETTLED_SHARE * vdd:
                    raise CharacteriseError(
                        f"{what}: output at the {quantity} of the window at {transition} ns and "
                        f"{load} pF is {levels[row][column]:.4g} V, off its rail")
    charge = point_table(values, "charge", what)
    supply = point_table(values, "supply", what)
    sign = -1 if stimulus.rising else 1
    energy, capacitance = [], []
    for row in range(len(TRANSITIONS)):
        energy_row = []
        for column, load in enumerate(LOADS):
            drawn = switching_energy(stimulus.edge, supply[row][column], load,
                                     begin[row][column], end[row][column], vdd)
            energy_row.append(drawn * liberty.PICO)
            capacitance.append(sign * charge[row][column] / vdd * liberty.PICO)
        energy.append(energy_row)
    return {
        "delay": nano(point_table(values, "delay", what)),
        "transition": nano(point_table(values, "transition", what)),
        "energy": energy,
        "input_edge": "rise" if stimulus.rising else "fall",
        "capacitance": capacitance,
    }


def switching_energy(edge, supply, load, begin, end, vdd):
    """Internal energy of one edge in J, from the supply charge in C and the load in pF.

    A rising output's load takes the charge of its own swing in the window,
    so the energy does not depend on how near its rail the window ends.
    """
    drawn = -vdd * supply
    if edge == "rise":
        drawn -= load * 1e-12 * vdd * (end - begin)
    return drawn


def nano(table):
    return [[value * liberty.NANO for value in row] for row in table]


def arc_view(arc, runs, corner, what):
    edges = {"rise": [], "fall": []}
    for stimulus, values in runs:
        label = f"{what} {stimulus.edge} from {stimulus.label()}"
        edges[stimulus.edge].append(stimulus_tables(stimulus, values, corner, label))
    for edge, found in edges.items():
        if not found:
            raise CharacteriseError(f"{what}: no side state gives an output {edge}")
    tables = {
        "cell_rise": liberty.slowest([tables["delay"] for tables in edges["rise"]]),
        "rise_transition": liberty.slowest([tables["transition"] for tables in edges["rise"]]),
        "cell_fall": liberty.slowest([tables["delay"] for tables in edges["fall"]]),
        "fall_transition": liberty.slowest([tables["transition"] for tables in edges["fall"]]),
    }
    when = liberty_expression(arc.when) if arc.when else None
    timing = liberty.Timing(arc.related, when, arc.sense, tables)
    power = liberty.Power(arc.related,
                          liberty.mean([tables["energy"] for tables in edges["rise"]]),
                          liberty.mean([tables["energy"] for tables in edges["fall"]]))
    charges = {"rise": [], "fall": []}
    for found in edges["rise"] + edges["fall"]:
        charges[found["input_edge"]] += found["capacitance"]
    return timing, power, charges


def cell_view(cell, corner, arc_runs, leakage_values, area):
    outputs = {name: liberty.Pin(name, "output") for name in cell.outputs}
    charges = {name: {"rise": [], "fall": []} for name in cell.inputs}
    for arc in cell.arcs:
        timing, power, arc_charges = arc_view(arc, arc_runs[arc.name], corner,
                                               f"{cell.name} at {corner.name}, arc {arc.name}")
        outputs[arc.output].timing.append(timing)
        outputs[arc.output].power.append(power)
        for edge in ("rise", "fall"):
            charges[arc.related][edge] += arc_charges[edge]
    for name, pin in outputs.items():
        expression = liberty_expression(cell.functions[name])
        if cell.statetable:
            pin.state_function = expression
        else:
            pin.function = expression
    inputs = []
    for name in cell.inputs:
        if not charges[name]["rise"] or not charges[name]["fall"]:
            raise CharacteriseError(f"{cell.name} at {corner.name}: pin {name} relates to no arc")
        capacitance = (liberty.median(charges[name]["rise"]), liberty.median(charges[name]["fall"]))
        inputs.append(liberty.Pin(name, "input", capacitance=capacitance))
    leakage = leakage_view(cell, corner, leakage_values)
    statetable = None
    if cell.statetable:
        statetable = (" ".join(cell.inputs), cell.statetable)
    return liberty.CellView(cell.name, area, leakage, list(outputs.values()) + inputs,
                            statetable, cell.states)


def leakage_view(cell, corner, values):
    """(when, pW) of every leakage state, with its outputs checked."""
    leakage = []
    what = f"{cell.name} at {corner.name}, leakage"
    for index, state in enumerate(cell.leakage):
        # Every source counts, because gate current flows from the input drivers.
        levels = dict(state.inputs)
        power = -corner.vdd * lookup(values, (str(index), "leakage"), what)
        for pin in cell.inputs:
            current = lookup(values, (str(index), f"current_{pin}"), what)
            power -= levels[pin] * corner.vdd * current
        for pin, level in state.outputs:
            found = lookup(values, (str(index), pin), what)
            if abs(found - level * corner.vdd) > OUTPUT_SHARE * corner.vdd:
                raise CharacteriseError(f"{what}: {pin} is {found:.3g} V in state {state.when}")
        leakage.append((liberty_expression(state.when), power * liberty.PICO))
    return leakage


def liberty_expression(text):
    return text.replace(" & ", "*").replace(" | ", "+").replace("&", "*").replace("|", "+")


def lef_area(path, cell):
    if not path.exists():
        raise CharacteriseError(f"{cell}: no LEF {path}")
    match = LEF_SIZE.search(path.read_text())
    if not match:
        raise CharacteriseError(f"{cell}: {path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


# ------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------

def characterise(cells, corner_name, build, lef_folder, pdk_root, workers):
    """Liberty text for CELLS, given as (name, family, drive), at one corner."""
    corner = CORNERS[corner_name]
    described, jobs = [], []
    for name, family, drive in cells:
        area = lef_area(Path(lef_folder) / f"{name}.lef", name)
        if family == "tap":
            described.append((None, name, area, []))
            continue
        try:
            cell = arc_model.describe(name, family, drive)
        except arc_model.ArcError as error:
            raise CharacteriseError(str(error)) from None
        netlist = (Path(build) / "extracted" / f"{name}.spice").resolve()
        folder = Path(build) / "characterise" / corner.name / name
        own = cell_jobs(cell, corner, netlist, folder)
        described.append((cell, name, area, own))
        jobs += own
    results = dict(zip(map(id, jobs), run_jobs(jobs, pdk_root, workers)))

    views = []
    for cell, name, area, own in described:
        if cell is None:
            views.append(liberty.CellView(name, area, [], [], physical_only=True))
            continue
        arc_runs = {arc.name: [] for arc in cell.arcs}
        leakage_values = {}
        for job in own:
            if job.arc is None:
                leakage_values.update(results[id(job)])
            else:
                arc_runs[job.arc.name].append((job.stimulus, results[id(job)]))
        views.append(cell_view(cell, corner, arc_runs, leakage_values, area))
    library = liberty.LibraryView(corner.library, corner.vdd, corner.temp, GENERATOR, views)
    return corner.library, liberty.write_liberty(library), len(jobs)

# ------------------------------------------------------------------------
# simulate.py   ngspice decks and runs for characterisation
# ------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODELS     = "libs.tech/ngspice/models"
OSDI       = "libs.tech/ngspice/osdi"
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Kit model libraries and the devices each holds. A deck reads only those
# of its netlist's devices: the other four added 0.09 s, about 5 %, to a
# C-element's table run.
MODEL_LIBRARIES = (
    ("cornerMOSlv.lib", "mos", ("sg13_lv_nmos", "sg13_lv_pmos")),
    ("cornerMOShv.lib", "mos", ("sg13_hv_nmos", "sg13_hv_pmos")),
    ("cornerRES.lib",   "res", ("rsil", "rhigh", "rppd")),
    ("cornerCAP.lib",   "cap", ("cap_cmim", "cap_rfcmim")),
    ("cornerDIO.lib",   "dio", ("dantenna", "dpantenna")),
)

# Kit table index (ns, pF)
TRANSITIONS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS       = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Kit thresholds
DELAY_SHARE = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8

# Timeline, in ns
FIRST_EDGE  = 0.05     # from the operating point
SETTLE      = 0.6      # after a measured edge, plus the load term

# The load term is about five time constants of a drive-1 output over the
# drive of the output's stage, and SETTLE covers the inner stage of a
# drive-4 C-element at ss. The window ends there, or earlier once the
# input ramp is over and the output is within STOP_SHARE of the supply
# from its new rail; at 0.1 % inner nodes still drew up to 2.7 % of an
# edge's energy. An output more than SETTLED_SHARE off its rail at the
# start or the end of the window stops the characteriser.
SETTLE_OHMS   = {"tt": 18e3, "ss": 24e3}
STOP_SHARE    = 1e-4
SETTLED_SHARE = 0.01
OUTPUT_SHARE  = 0.1      # outputs of a leakage state, from their rails

# Largest time step of a table point, a sixth of the output edge that it
# makes: the least 20 to 80 % transition per pF at drive 1 in the
# committed Liberty, the read buffer's, times the load, or the input ramp
# over RAMP_GAIN for an output whose edge slows with the input. The least
# step serves the fastest edges, 15 to 28 ps.
EDGE_OHMS      = {"tt": 3.0e3, "ss": 5.0e3}
RAMP_GAIN      = 53
STEPS_PER_EDGE = 6
LEAST_STEP     = 0.007

# ngspice takes a small step after each corner of a PWL source, so corners
# on the straight ramp around the switching threshold resolve the fast
# inner edge there while the largest step follows the output. A ramp
# shorter than BREAK_RAMP has its start and end only.
BREAK_SHARES = (0.3, 0.4, 0.5, 0.6, 0.7)
BREAK_RAMP   = 0.1

# Simulator tolerances, written out so that the reference can tighten
# them. chgtol is 1e-17, not ngspice's 1e-14, because a small device holds
# a few fC, so at 1e-14 the truncation check never shortens a step, and the
# fast edge of an unloaded inner output, such as Q_x on the way to LACK,
# fell between steps sized for the loaded output.
RELTOL = 1e-3
ABSTOL = 1e-12
VNTOL  = 1e-6
CHGTOL = 1e-17

# A hung ngspice stops the characteriser; a table run takes under a minute
RUN_SECONDS = 1800

MEASURED = ("delay", "transition", "charge", "supply", "begin", "end")

# Charge integrators: a current-controlled source into 1 pF, with a 1 G
# path to ground for the operating point. The charge is read from the
# node, so that it is integrated as ngspice integrates the circuit, because
# the measure's own integral of a source current errs after each
# breakpoint. The path carries the source's current at the operating
# point, so the charge leaves out the start state's leakage. A far larger
# path puts the node at thousands of volts and spoils the charge.
INTEGRATOR_FARADS = 1e-12
INTEGRATOR_OHMS   = 1e9


@dataclass(frozen=True)
class Settings:
    step_scale: float = 1.0
    tolerance_scale: float = 1.0

    def options(self):
        scale = self.tolerance_scale
        return (f".options reltol={RELTOL * scale:g} abstol={ABSTOL * scale:g} "
                f"vntol={VNTOL * scale:g} chgtol={CHGTOL * scale:g}")


CHARACTERISE = Settings()
REFERENCE    = Settings(step_scale=0.5, tolerance_scale=0.1)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str

    def sections(self, models):
        """Kit library sections that hold MODELS, in the kit's order."""
        known = {model for _, _, held in MODEL_LIBRARIES for model in held}
        strange = sorted(set(models) - known)
        if strange:
            raise CharacteriseError(f"no kit model library holds {' '.join(strange)}")
        names = {"mos": f"mos_{self.process}", "res": "res_typ", "cap": "cap_typ",
                 "dio": f"dio_{self.process}"}
        return tuple((library, names[kind]) for library, kind, held in MODEL_LIBRARIES
                     if set(held) & set(models))


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25, "ogbal_tt_1p20V_25C"),
    "ss": Corner("ss", "ss", 1.08, 125, "ogbal_ss_1p08V_125C"),
}


# ------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


ENDS   = re.compile(r"^\s*\.ends\b", re.IGNORECASE | re.MULTILINE)

# Elements that name no model
PLAIN_ELEMENTS = ("c", "r", "l", "v", "i")


def subckt_text(path, cell):
    """Ports and body lines of CELL's subcircuit."""
    if not path.exists():
        raise CharacteriseError(f"no extracted netlist {path}")
    text = path.read_text()
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() == cell.lower():
            end = ENDS.search(text, match.end())
            if end is None:
                raise CharacteriseError(f"{path}: subcircuit {cell} has no .ends")
            return match.group(2).split(), text[match.end():end.start()].splitlines()
    raise CharacteriseError(f"{path} holds no subcircuit {cell}")


def subckt_ports(path, cell):
    return subckt_text(path, cell)[0]


def subckt_models(path, cell):
    """Model names of the devices in CELL's subcircuit."""
    models = set()
    for line in subckt_text(path, cell)[1]:
        words = line.split()
        if not words or words[0][0] in "*+." or words[0][0].lower() in PLAIN_ELEMENTS:
            continue
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise CharacteriseError(f"{path}: unreadable device line '{line.strip()}'")
        models.add(names[-1].lower())
    return models


def node(pin):
    return f"n_{pin.lower()}"


def instance(cell, ports):
    names = {"VDD": "supply", "VSS": "0"}
    known = set(cell.inputs) | set(cell.outputs) | set(names)
    strange = [port for port in ports if port not in known]
    if strange:
        raise CharacteriseError(f"extracted ports {' '.join(strange)} are not in the arcs")
    nodes = [names.get(port, node(port)) for port in ports]
    return f"XDUT {' '.join(nodes)} {cell.name}"


def header(title, corner, pdk_root, netlist, cell):
    lines = [f"* {title}"]
    for library, section in corner.sections(subckt_models(netlist, cell)):
        lines.append(f".lib {pdk_root}/{MODELS}/{library} {section}")
    lines += [f".temp {corner.temp}",
              f".include {netlist}",
              f"VSUPPLY supply 0 {corner.vdd}"]
    return lines


def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk_root}/{OSDI}/{name}" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Arc decks
# ------------------------------------------------------------------------

def ramp_time(transition):
    """Rail-to-rail time of an input edge whose 20 to 80 % time is TRANSITION."""
    return transition / (SLEW_HIGH - SLEW_LOW)


def window_end(transition, load, drive, corner, inner_settle=0.0):
    """End of the measured window, which opens at FIRST_EDGE, in ns."""
    return (FIRST_EDGE + ramp_time(transition) + inner_settle + SETTLE
            + SETTLE_OHMS[corner] / drive * load * 1e-3)


def largest_step(transition, load, drive, corner, settings=CHARACTERISE, follows_ramp=True):
    """Largest time step of one table point, in ns."""
    edge = EDGE_OHMS[corner] / drive * load * 1e-3
    if follows_ramp:
        edge = max(edge, ramp_time(transition) / RAMP_GAIN)
    return max(LEAST_STEP, edge / STEPS_PER_EDGE) * settings.step_scale


def ramp_wave(level, transition, vdd):
    """PWL pairs of the input edge, with corners around the threshold."""
    ramp = ramp_time(transition)
    start, finish = level * vdd, (1 - level) * vdd
    shares = BREAK_SHARES if ramp >= BREAK_RAMP else ()
    pairs = [(0, start), (FIRST_EDGE, start)]
    pairs += [(FIRST_EDGE + share * ramp, start + share * (finish - start)) for share in shares]
    pairs.append((FIRST_EDGE + ramp, finish))
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in pairs)


def nodeset_line(cell, held, vdd):
    # Q alone did not hold ogbal_celem2_4 at ss, so its inner node is set too
    levels = dict(held)
    nodesets = [f"v({node(pin)})={level * vdd:g}" for pin, level in held]
    nodesets += [f"v(xdut.{net})={(1 - levels[pin] if inverted else levels[pin]) * vdd:g}"
                 for net, pin, inverted in cell.inner if pin in levels]
    return [f".nodeset {' '.join(nodesets)}"] if nodesets else []


def source_lines(cell, stimulus, vdd):
    lines = []
    for pin in cell.inputs:
        level = stimulus.start_level(pin)
        if pin == stimulus.pin:
            wave = f"PWL({ramp_wave(level, TRANSITIONS[0], vdd)})"
        else:
            wave = f"{level * vdd:g}"
        lines.append(f"V_{pin} {node(pin)} 0 {wave}")
    return lines


def integrator_lines(name, source):
    return [f"F_{name} 0 q_{name} {source} 1",
            f"C_{name} q_{name} 0 {INTEGRATOR_FARADS:g}",
            f"R_{name} q_{name} 0 {INTEGRATOR_OHMS:g}"]


def settled_lines(stimulus, output, vdd):
    """A node that goes high once the ramp is over and the output has settled.

    It stays low from one step before the window's end, because a run that
    stops on its last point is taken as still running, and the next tran
    then returns at once.
    """
    target = node(output)
    if stimulus.edge == "rise":
        near = f"v({target}) - {(1 - STOP_SHARE) * vdd:.6g}"
    else:
        near = f"{STOP_SHARE * vdd:.6g} - v({target})"
    return [f"V_RAMP_END ramp_end 0 {FIRST_EDGE + ramp_time(TRANSITIONS[0]):.6g}",
            "V_WINDOW_END window_end 0 1",
            "V_LAST_STEP last_step 0 0.001",
            "B_SETTLED settled 0 V = u(time - 1e-9 * v(ramp_end))"
            " * u(1e-9 * (v(window_end) - v(last_step)) - time)"
            f" * u({near})"]


def measure_lines(stimulus, start, vdd, label, output):
    """Measures over the window from START to the run's last point."""
    half, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    related, target = node(stimulus.pin), node(output)
    input_edge = "rise" if stimulus.rising else "fall"
    edge = stimulus.edge
    first, second = (low, high) if edge == "rise" else (high, low)
    lines = [
        f"meas tran delay trig v({related}) val={half:.6g} td={start:.6g}n {input_edge}=1"
        f" targ v({target}) val={half:.6g} td={start:.6g}n {edge}=1",
        f"meas tran transition trig v({target}) val={first:.6g} td={start:.6g}n {edge}=1"
        f" targ v({target}) val={second:.6g} td={start:.6g}n {edge}=1",
        f"meas tran begin find v({target}) at={start:.6g}n",
        f"meas tran charge_begin find v(q_charge) at={start:.6g}n",
        f"meas tran supply_begin find v(q_supply) at={start:.6g}n",
        "let last = length(time) - 1",
        f"let finish = v({target})[last]",
        f"let charge_window = {INTEGRATOR_FARADS:g} * (v(q_charge)[last] - charge_begin)",
        f"let supply_window = {INTEGRATOR_FARADS:g} * (v(q_supply)[last] - supply_begin)",
    ]
    names = {"end": "finish", "charge": "charge_window", "supply": "supply_window"}
    lines += [f"echo {label} {quantity} $&{names.get(quantity, quantity)}" for quantity in MEASURED]
    return lines


def table_points():
    return [(row, column) for row in range(len(TRANSITIONS)) for column in range(len(LOADS))]


def side_term(cell, side_load, corner):
    """Window added for a load in pF on the cell's other outputs, in ns."""
    return SETTLE_OHMS[corner] / cell.drive * side_load * 1e-3


def arc_deck(cell, arc, stimulus, corner, pdk_root, netlist, points=None, settings=CHARACTERISE,
             side_loads=()):
    """One run over table points, the whole 7 by 7 table unless POINTS.

    With SIDE_LOADS, in pF, every other output of the cell carries each of
    them in turn at every point, and the values are labelled by its index.
    """
    ports = subckt_ports(netlist, cell.name)
    title = f"{cell.name} {arc.name} {stimulus.edge} from {stimulus.label()} at {corner.name}"
    lines = header(title, corner, pdk_root, netlist, cell.name)
    lines.insert(-1, settings.options())
    lines += source_lines(cell, stimulus, corner.vdd)
    lines += [instance(cell, ports), f"CLOAD {node(arc.output)} 0 {LOADS[0]}p"]
    sides = [pin for pin in cell.outputs if pin != arc.output] if side_loads else []
    lines += [f"CSIDE_{pin} {node(pin)} 0 {side_loads[0]}p" for pin in sides]
    lines += integrator_lines("charge", f"V_{stimulus.pin}") + integrator_lines("supply", "VSUPPLY")
    lines += settled_lines(stimulus, arc.output, corner.vdd)
    lines += nodeset_line(cell, stimulus.held, corner.vdd)
    lines += [".control", "set noaskquit"]

    # alter changes the load and the edge in place, so that no reset
    # parses the circuit again at each point
    level = stimulus.start_level(stimulus.pin)
    stage = cell.stage(arc.output)
    runs = [(row, column, index, side) for row, column in points or table_points()
            for index, side in (enumerate(side_loads) if side_loads else [(None, 0.0)])]
    for row, column, index, side in runs:
        transition, load = TRANSITIONS[row], LOADS[column]
        end = window_end(transition, load, stage.settle_drive, corner.name, stage.inner_settle)
        end += side_term(cell, side, corner.name)
        step = largest_step(transition, load, stage.edge_drive, corner.name, settings,
                            stage.follows_ramp)
        lines += [f"alter CLOAD = {load}p"]
        lines += [f"alter CSIDE_{pin} = {side}p" for pin in sides]
        lines += [f"alter @V_{stimulus.pin}[pwl] = [ {ramp_wave(level, transition, corner.vdd)} ]",
                  f"alter V_RAMP_END dc = {FIRST_EDGE + ramp_time(transition):.6g}",
                  f"alter V_WINDOW_END dc = {end:.6g}",
                  f"alter V_LAST_STEP dc = {step:.6g}",
                  "stop when v(settled) > 0.5",
                  f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n",
                  "delete all"]
        label = f"value {row} {column}" if index is None else f"value {row} {column} {index}"
        lines += measure_lines(stimulus, FIRST_EDGE, corner.vdd, label, arc.output)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Leakage decks
# ------------------------------------------------------------------------

def leakage_groups(cell):
    groups = {}
    for index, state in enumerate(cell.leakage):
        outputs = dict(state.outputs)
        key = tuple((pin, outputs[pin]) for pin in cell.held)
        groups.setdefault(key, []).append(index)
    return groups


def leakage_deck(cell, corner, pdk_root, netlist, held, indices):
    """Operating points of some states; a held output is steered by .nodeset."""
    ports = subckt_ports(netlist, cell.name)
    lines = header(f"{cell.name} leakage at {corner.name}", corner, pdk_root, netlist,
                   cell.name)
    lines += [f"V_{pin} {node(pin)} 0 0" for pin in cell.inputs]
    lines.append(instance(cell, ports))
    lines += nodeset_line(cell, held, corner.vdd)
    lines += [".control", "set noaskquit"]
    for index in indices:
        state = cell.leakage[index]
        lines += [f"alter V_{pin} dc = {level * corner.vdd:g}" for pin, level in state.inputs]
        lines += ["op", f"echo value {index} leakage $&i(VSUPPLY)"]
        lines += [f"echo value {index} current_{pin} $&i(V_{pin})" for pin in cell.inputs]
        lines += [f"echo value {index} {pin} $&v({node(pin)})" for pin, _ in state.outputs]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^value((?:\s+\S+)+?)\s+({NUMBER})\s*$")


def run_deck(deck, folder, pdk_root, what):
    """Run one deck in its own folder; return its printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace",
                                timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise CharacteriseError(f"{what}: ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{what}: ngspice ran over {RUN_SECONDS} s")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # A warning counts as an error: the decks give ngspice nothing to warn of
    errors = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "warning"))]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        failed = "a measurement failed" if "measure" in first.lower() else "ngspice failed"
        raise CharacteriseError(f"{what}: {failed} ({first}); see {folder / 'run.log'}")
    return parse_values(log, what)


def parse_values(log, what):
    values = {}
    for line in log.splitlines():
        if not line.startswith("value"):
            continue
        match = VALUE.match(line)
        if not match:
            raise CharacteriseError(f"{what}: unreadable value line '{line.strip()}'")
        key = tuple(match.group(1).split())
        if key in values:
            raise CharacteriseError(f"{what}: value {' '.join(key)} printed twice")
        values[key] = float(match.group(2))
    return values

# ------------------------------------------------------------------------
# netlist.py   CDL reader for hand-written cell schematics
# ------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ogbal import template

MODELS = {template.NMOS_MODEL: "N", template.PMOS_MODEL: "P"}
RAILS = {"N": "VSS", "P": "VDD"}
WINDOWS = {"N": template.NMOS_WINDOW, "P": template.PMOS_WINDOW}

# suffix to micrometres; a bare number is in metres, as in SPICE
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
COUNTS = ("ng", "m", "nf")

# nets that cross the cell's axis, a comment to other readers
CROSSING = "*.CROSSING"


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    row: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    fingers: int
    multiplier: int
    line: int


@dataclass
class Finger:
    name: str
    device: str
    row: str
    gate: str
    nets: tuple
    width: int
    length: int
    partner: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""
    crossing: list = field(default_factory=list)

    def fingers(self):
        """Split every device into fingers that fit its row's window."""
        result = []
        for device in self.devices:
            window = WINDOWS[device.row][1] - WINDOWS[device.row][0]
            count = device.fingers * device.multiplier
            per_gate = device.width // device.fingers
            split = max(1, math.ceil(per_gate / window))
            count *= split
            total = device.width * device.multiplier
            if total % count or (total // count) % template.GRID:
                raise CdlError(f"{self.path}:{device.line}: {device.name} width "
                               f"{total} nm does not split into {count} fingers on the grid")
            width = total // count
            if width < template.MIN_FINGER:
                raise CdlError(f"{self.path}:{device.line}: {device.name} finger "
                               f"{width} nm is narrower than a contacted finger "
                               f"({template.MIN_FINGER} nm)")
            for index in range(count):
                name = device.name if count == 1 else f"{device.name}.{index}"
                result.append(Finger(name, device.name, device.row, device.gate,
                                     (device.drain, device.source), width,
                                     device.length))
        pair_fingers(result)
        return result

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.bulk))
        return names


def split_rail(name):
    """(head, 'T' or 'F', tail) of a name with a True/False suffix, else None."""
    for suffix in ("_T", "_F"):
        if suffix in name:
            head, tail = name.rsplit(suffix, 1)
            if tail == "" or tail.startswith("."):
                return head, suffix[1], tail
    return None


def pair_name(name):
    """The True/False partner of a name, or '' when it has none."""
    parts = split_rail(name)
    if parts is None:
        return ""
    head, side, tail = parts
    return head + ("_F" if side == "T" else "_T") + tail


def rail(name):
    """'T' or 'F' for a name with a True/False suffix, else ''."""
    parts = split_rail(name)
    return parts[1] if parts else ""


def twin(name):
    """The partner of a name, or the name itself when it has none."""
    return pair_name(name) or name


def pair_fingers(fingers):
    names = {finger.name for finger in fingers}
    for finger in fingers:
        partner = pair_name(finger.name)
        finger.partner = partner if partner in names else ""


def parse_value(text, path, line, key):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.lower())
    if not match or match.group(2) not in SCALE:
        raise CdlError(f"{path}:{line}: cannot read {key}={text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text, path):
    """Join continuation lines, keeping the number of each first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.upper().startswith(CROSSING):
            joined.append((number, stripped))
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CdlError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def read_cdl(path):
    """Read every subcircuit of a CDL file into a dict by name."""
    path = str(path)
    text = Path(path).read_text()
    circuits = {}
    current = None
    for number, line in logical_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CdlError(f"{path}:{number}: misplaced .SUBCKT")
            current = Subcircuit(words[1], words[2:], path=path)
            continue
        if keyword == ".ends":
            if current is None:
                raise CdlError(f"{path}:{number}: .ENDS with no .SUBCKT")
            check(current, number)
            circuits[current.name] = current
            current = None
            continue
        if keyword == CROSSING.lower():
            if current is None or current.crossing or len(words) < 3:
                raise CdlError(f"{path}:{number}: misplaced or empty {CROSSING}")
            current.crossing = words[1:]
            continue
        if keyword.startswith("m"):
            if current is None:
                raise CdlError(f"{path}:{number}: device outside a subcircuit")
            current.devices.append(read_device(words, path, number))
            continue
        raise CdlError(f"{path}:{number}: cannot read '{line}'")

    if current is not None:
        raise CdlError(f"{path}: subcircuit {current.name} has no .ENDS")
    if not circuits:
        raise CdlError(f"{path}: no subcircuit")
    return circuits


def read_device(words, path, number):
    if len(words) < 6:
        raise CdlError(f"{path}:{number}: a MOS line needs four nodes and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{path}:{number}: unknown model {model}")
    params = {}
    for item in words[6:]:
        if "=" not in item:
            raise CdlError(f"{path}:{number}: cannot read parameter '{item}'")
        key, value = item.split("=", 1)
        key = key.lower()
        if not value:
            raise CdlError(f"{path}:{number}: {key} has no value")
        if key in COUNTS:
            try:
                params[key] = float(value)
            except ValueError:
                raise CdlError(f"{path}:{number}: cannot read {key}={value}") from None
        else:
            params[key] = parse_value(value, path, number, key)
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{path}:{number}: {name} has no {key}")
    try:
        width = template.um(params["w"])
        length = template.um(params["l"])
    except ValueError as error:
        raise CdlError(f"{path}:{number}: {name}: {error}") from None
    counts = []
    for key in ("ng", "m"):
        value = params.get(key, 1.0)
        if value != int(value):
            raise CdlError(f"{path}:{number}: {name} has {key}={value}, not a whole number")
        counts.append(int(value))
    fingers, multiplier = counts
    if fingers < 1 or multiplier < 1 or width <= 0 or length <= 0:
        raise CdlError(f"{path}:{number}: {name} has a size of zero or less")
    return Device(name, MODELS[model], drain, gate, source, bulk, width, length,
                  fingers, multiplier, number)


def check(circuit, number):
    """Every node is a port or joins at least two device terminals."""
    counts = {}
    for device in circuit.devices:
        for node in (device.drain, device.gate, device.source):
            counts[node] = counts.get(node, 0) + 1
        if device.bulk not in circuit.ports:
            raise CdlError(f"{circuit.path}:{device.line}: {device.name} bulk "
                           f"{device.bulk} is not a port")
        if device.bulk != RAILS[device.row]:
            raise CdlError(f"{circuit.path}:{device.line}: {device.name} bulk "
                           f"{device.bulk} is not {RAILS[device.row]}")
    for device in circuit.devices:
        for node in (device.drain, device.gate, device.source):
            if node not in circuit.ports and counts[node] < 2:
                raise CdlError(f"{circuit.path}:{device.line}: {device.name} node "
                               f"{node} is not a port and joins nothing else")
    nets = circuit.nets()
    for net in circuit.crossing:
        if net not in nets or pair_name(net) not in circuit.crossing:
            raise CdlError(f"{circuit.path}:{number}: crossing net {net} is not a net "
                           "or has no twin among the crossing nets")
    if len(set(circuit.ports)) != len(circuit.ports):
        raise CdlError(f"{circuit.path}:{number}: {circuit.name} repeats a port")

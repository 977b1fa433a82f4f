# ------------------------------------------------------------------------
# specify.py   Verilog specify delays from the typical Liberty
# ------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# Table point of every specify delay (input transition ns, load pF)
TRANSITION = "0.0966"
LOAD       = "0.0234"

TRAILING = re.compile(r"\s*\Z")
TOKEN    = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


class LibertyError(Exception):
    pass


# ------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------

class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    text = text.replace("\\\n", " ")
    position = 0
    found = []
    while position < len(text):
        if TRAILING.match(text, position):
            break
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LibertyError(f"unreadable Liberty near '{text[position:position + 30].strip()}'")
        position = match.end()
        if match.group(1):
            continue
        found.append(match.group(2) or match.group(3) or match.group(4))
    return found


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text):
    items = tokens(text)
    position = 0

    def current():
        if position >= len(items):
            raise LibertyError("Liberty ends inside a group")
        return items[position]

    def expect(token):
        nonlocal position
        if position >= len(items) or items[position] != token:
            seen = items[position] if position < len(items) else "end of file"
            raise LibertyError(f"expected '{token}', found '{seen}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while current() != ")":
            if items[position] != ",":
                values.append(unquote(items[position]))
            position += 1
        expect(")")
        return values

    def group_body(group):
        nonlocal position
        while position < len(items) and items[position] != "}":
            name = items[position]
            position += 1
            if position < len(items) and items[position] == ":":
                position += 1
                group.attributes[name] = unquote(current())
                position += 1
                expect(";")
            elif position < len(items) and items[position] == "(":
                values = arguments()
                if position < len(items) and items[position] == "{":
                    position += 1
                    child = Group(name, values)
                    group_body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.complex[name] = values
            else:
                raise LibertyError(f"unexpected '{name}'")

    top = Group("file", [])
    group_body(top)
    if position != len(items):
        raise LibertyError("unbalanced '}'")
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, one expected")
    return libraries[0]


# ------------------------------------------------------------------------
# Table point
# ------------------------------------------------------------------------

def split_values(text):
    return [value.strip() for value in text.split(",")]


def table_value(table, what):
    """The value printed at TRANSITION and LOAD, as its text."""
    for name in ("index_1", "index_2", "values"):
        if not table.complex.get(name):
            raise LibertyError(f"{what}: table has no {name}")
    rows = split_values(table.complex["index_1"][0])
    columns = split_values(table.complex["index_2"][0])
    if TRANSITION not in rows or LOAD not in columns:
        raise LibertyError(f"{what}: no table point at {TRANSITION} ns and {LOAD} pF")
    values = [split_values(row) for row in table.complex["values"]]
    if len(values) != len(rows) or any(len(row) != len(columns) for row in values):
        raise LibertyError(f"{what}: table is not {len(rows)} by {len(columns)}")
    return values[rows.index(TRANSITION)][columns.index(LOAD)]


def cell_paths(cell):
    """(related, output, rise, fall) for every timing group of a cell."""
    paths = []
    seen = set()
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            output = pin.arguments[0]
            what = f"{cell.arguments[0]} {related} to {output}"
            if (related, output) in seen:
                raise LibertyError(f"{what}: two timing groups for one path")
            seen.add((related, output))
            delays = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.children(kind)
                if len(tables) != 1:
                    raise LibertyError(f"{what}: {len(tables)} {kind} tables")
                delays[kind] = table_value(tables[0], f"{what} {kind}")
            paths.append((related, output, delays["cell_rise"], delays["cell_fall"]))
    return paths


# ------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------

SPECIFY = re.compile(r"\n\t// delays at .*?\tendspecify\n", re.DOTALL)


def specify_block(paths, source):
    lines = [f"\t// delays at {TRANSITION} ns and {LOAD} pF in {Path(source).name}, "
             "written by ogbal.characterise.specify", "\tspecify"]
    lines += [f"\t\t({related} => {output}) = ({rise}, {fall});"
              for related, output, rise, fall in paths]
    lines.append("\tendspecify")
    return "\n".join(lines) + "\n"


def with_specify(verilog, block):
    if SPECIFY.search(verilog):
        return SPECIFY.sub(lambda _: "\n" + block, verilog, count=1)
    if "\nendmodule" not in verilog:
        raise LibertyError("no endmodule")
    return verilog.replace("\nendmodule", "\n" + block + "\nendmodule", 1)


def write_models(liberty_path, verilog_pattern):
    """Specify blocks for every cell with arcs; nothing is written on an error."""
    library = parse_liberty(Path(liberty_path).read_text())
    models = {}
    for cell in library.children("cell"):
        paths = cell_paths(cell)
        if not paths:
            continue
        name = cell.arguments[0]
        path = Path(verilog_pattern.format(cell=name))
        if not path.exists():
            raise LibertyError(f"{name}: no Verilog model {path}")
        models[path] = with_specify(path.read_text(), specify_block(paths, liberty_path))
    for path, text in models.items():
        path.write_text(text)
    return list(models)


def main():
    parser = argparse.ArgumentParser(prog="python -m ogbal.characterise.specify")
    parser.add_argument("liberty")
    parser.add_argument("--verilog", default="cells/{cell}/{cell}.v")
    options = parser.parse_args()
    try:
        written = write_models(options.liberty, options.verilog)
    except (LibertyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"specify: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

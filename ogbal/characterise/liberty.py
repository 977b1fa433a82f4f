# ------------------------------------------------------------------------
# liberty.py   Characterisation tables and the Liberty writer
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from ogbal.characterise.simulate import LOADS, TRANSITIONS

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
MAX_TRANSITION = TRANSITIONS[-1]
MAX_LOAD       = LOADS[-1]
MIN_LOAD       = LOADS[0]

NANO = 1e9
PICO = 1e12


@dataclass
class Timing:
    related: str
    when: str | None
    sense: str
    tables: dict


@dataclass
class Power:
    related: str
    rise: list
    fall: list


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    state_function: str | None = None
    capacitance: tuple | None = None
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)


@dataclass
class CellView:
    name: str
    area: float
    leakage: list
    pins: list
    statetable: tuple | None = None
    states: tuple = ()
    physical_only: bool = False


@dataclass
class LibraryView:
    name: str
    vdd: float
    temp: float
    generator: str
    cells: list


# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

def slowest(tables):
    if not tables:
        raise ValueError("no side state to choose from")
    shapes = {(len(table), tuple(len(row) for row in table)) for table in tables}
    if len(shapes) != 1:
        raise ValueError("side-state tables differ in shape")
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[max(table[row][column] for table in tables) for column in range(columns)]
            for row in range(rows)]


def mean(tables):
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[sum(table[row][column] for table in tables) / len(tables) for column in range(columns)]
            for row in range(rows)]


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


# ------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def index_line(name, values):
    return f'{name} ("{", ".join(number(value) for value in values)}");'


def table_lines(kind, template, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  {index_line('index_1', TRANSITIONS)}",
             f"{pad}  {index_line('index_2', LOADS)}",
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{", ".join(number(value) for value in row)}"' for row in values]
    lines += [row + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def banner_lines(library):
    rule = "-" * 72
    return [f"/* {rule}",
            f"   {library.name}.lib   Ogbal cells at {number(library.vdd)} V and {number(library.temp)} C",
            f"   {rule} */", ""]


def header_lines(library):
    lines = banner_lines(library) + [
        f"library ({library.name}) {{",
        f'  comment : "Written by {library.generator} from ngspice runs on extracted netlists; do not edit";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {MAX_LOAD};",
        f"  default_max_transition : {MAX_TRANSITION};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(library.temp)};",
        f"  nom_voltage : {number(library.vdd)};",
        f"  operating_conditions ({library.name}) {{",
        "    process : 1;",
        f"    temperature : {number(library.temp)};",
        f"    voltage : {number(library.vdd)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
    ]
    for kind, template, variables in (
            ("lu_table_template", DELAY_TEMPLATE, ("input_net_transition", "total_output_net_capacitance")),
            ("power_lut_template", POWER_TEMPLATE, ("input_transition_time", "total_output_net_capacitance"))):
        lines += [f"  {kind} ({template}) {{",
                  f"    variable_1 : {variables[0]};",
                  f"    variable_2 : {variables[1]};",
                  f"    {index_line('index_1', TRANSITIONS)}",
                  f"    {index_line('index_2', LOADS)}",
                  "  }"]
    return lines


def statetable_lines(inputs, states, rows):
    lines = [f'    statetable ("{inputs}", "{" ".join(states)}") {{']
    texts = [f"{row[0]} : {row[1]} : {row[2]}" for row in rows]
    for index, text in enumerate(texts):
        opening = '      table : "' if index == 0 else "               "
        closing = ' ,\\' if index < len(texts) - 1 else ' ";'
        lines.append(f"{opening}{text}{closing}")
    lines.append("    }")
    for state in states:
        lines += [f"    pin ({state}) {{",
                  '      direction : "internal";',
                  f'      internal_node : "{state}";',
                  "    }"]
    return lines


def pin_lines(pin):
    lines = [f"    pin ({pin.name}) {{", f'      direction : "{pin.direction}";']
    if pin.direction == "input":
        rise, fall = pin.capacitance
        lines += [f"      max_transition : {MAX_TRANSITION};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
    else:
        if pin.function:
            lines.append(f'      function : "{pin.function}";')
        if pin.state_function:
            lines.append(f'      state_function : "{pin.state_function}";')
        lines += [f"      min_capacitance : {MIN_LOAD};", f"      max_capacitance : {MAX_LOAD};"]
    for timing in pin.timing:
        lines += ["      timing () {", f'        related_pin : "{timing.related}";']
        if timing.when:
            lines.append(f'        when : "{timing.when}";')
        lines += [f"        timing_sense : {timing.sense};", "        timing_type : combinational;"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table_lines(kind, DELAY_TEMPLATE, timing.tables[kind], 8)
        lines.append("      }")
    for power in pin.power:
        lines += ["      internal_power () {", f'        related_pin : "{power.related}";']
        lines += table_lines("rise_power", POWER_TEMPLATE, power.rise, 8)
        lines += table_lines("fall_power", POWER_TEMPLATE, power.fall, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def cell_lines(cell):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.physical_only:
        lines += ["    dont_touch : true;", "    dont_use : true;", "  }"]
        return lines
    total = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {number(total)};")
    for when, value in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {number(value)};",
                  f'      when : "{when}";', "    }"]
    if cell.statetable:
        inputs, rows = cell.statetable
        lines += statetable_lines(inputs, cell.states, rows)
    for pin in cell.pins:
        lines += pin_lines(pin)
    lines.append("  }")
    return lines


def write_liberty(library):
    lines = header_lines(library)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------
# writer.py  Liberty writer
# ----------------------------------------------------------------------

import os
from dataclasses import dataclass, field
from pathlib import Path

from .cells import when

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Measured tables of each timing type. A disable arc is measured for its
# delays only. Its transitions are written as a scalar zero, because the
# output is left undriven and OpenSTA warns when they are missing.
TYPE_TABLES = {
    "combinational":       TABLES,
    "three_state_enable":  TABLES,
    "three_state_disable": ("cell_rise", "cell_fall"),
}
TYPE_TABLES["rising_edge"] = TABLES
UNDRIVEN = {"three_state_disable": ("rise_transition", "fall_transition")}


class WriterError(RuntimeError):
    pass


@dataclass
class Timing:
    """Tables of one arc, in seconds, indexed by input slew (s) and load (F)."""
    input: str
    output: str
    sense: str
    slews: list
    loads: list
    tables: dict        # name in TABLES -> rows over slews, columns over loads
    timing_type: str = "combinational"
    powers: list = field(default_factory=list)     # [Power], on the same index


@dataclass
class Power:
    """Internal energy of one arc in one side state, in joules, on the
    arc's index. WHEN is empty where the arc's table stands for every
    state."""
    when: str
    tables: dict        # rise_power and fall_power -> rows over slews, columns over loads
    states: list = field(default_factory=list)     # side states the group covers


@dataclass
class Constraint:
    """Setup, hold or pulse width of one pin, in seconds. Rows run over
    the clock's slews and columns over the pin's own (none for a pulse
    width)."""
    pin: str
    timing_type: str    # setup_rising, hold_rising or min_pulse_width
    related: str
    index_1: list
    index_2: list       # None for min_pulse_width
    tables: dict        # rise_constraint and fall_constraint
    states: list = field(default_factory=list)


@dataclass
class CellModel:
    cell: object
    area: float                                     # um2
    leakage: list                                   # [(state, watts)]
    capacitance: dict                               # pin -> (rise, fall) in farads
    max_capacitance: dict                           # output -> farads
    timings: list = field(default_factory=list)
    note: str = ""                                  # comment lines at the top of the cell
    constraints: list = field(default_factory=list)
    hidden: list = field(default_factory=list)      # HiddenPower of input pins
    shared: list = field(default_factory=list)      # [shared.SharedPower], events of two outputs


# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

def fixed(value, places=7):
    """A number in fixed point, trimmed, so that every reader takes it."""
    if value != value or value in (float("inf"), float("-inf")):
        raise WriterError(f"value {value} cannot be written")
    text = f"{value:.{places}f}".rstrip("0")
    text = text + "0" if text.endswith(".") else text
    return "0.0" if text in ("-0.0", "0.0") else text


def row(values, header, convert, places=7):
    return ", ".join(fixed(convert(value), places) for value in values)


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

def library_text(name, header, models, comment=""):
    """The whole Liberty file for MODELS (CellModel list), below a
    comment block of the lines of COMMENT."""
    if not models:
        raise WriterError(f"library {name} has no cell to write")
    lines = []
    put = lines.append
    if comment:
        put("/*")
        lines += [f" * {line}".rstrip() for line in comment.splitlines()]
        put(" */")
    put(f"library ({name}) {{")
    put('  technology (cmos);')
    put('  delay_model : table_lookup;')
    put('  revision : 1.0;')
    for unit in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                 "leakage_power_unit"):
        put(f'  {unit} : "{header.units[unit]}";')
    amount, unit = header.capacitive_load_unit
    put(f"  capacitive_load_unit ({fixed(amount)}, {unit});")
    for attribute, value in header.thresholds.items():
        put(f"  {attribute} : {fixed(value, 4)};")
    put("  slew_derate_from_library : 1.0;")
    for attribute, value in header.nominal.items():
        put(f"  {attribute} : {fixed(value, 4)};")
    put(f'  default_operating_conditions : "{header.operating_conditions}";')
    put(f'  operating_conditions ("{header.operating_conditions}") {{')
    for attribute in ("process", "temperature", "voltage"):
        put(f"    {attribute} : {fixed(header.conditions[attribute], 4)};")
    if "tree_type" in header.conditions:
        put(f'    tree_type : "{header.conditions["tree_type"]}";')
    put("  }")

    supplies = []
    for model in models:
        supplies += [pin for pin in model.cell.supplies if pin not in supplies]
    for pin in supplies:
        if pin not in header.voltage_map:
            raise WriterError(f"supply {pin} has no voltage_map entry in {header.path}")
        put(f"  voltage_map ({pin}, {fixed(header.voltage_map[pin], 4)});")

    shapes = sorted({(len(timing.slews), len(timing.loads))
                     for model in models for timing in model.timings})
    checks = sorted({(len(item.index_1), len(item.index_2 or ()))
                     for model in models for item in model.constraints})
    for clocks, datas in checks:
        put(f"  lu_table_template ({constraint_template(clocks, datas)}) {{")
        put("    variable_1 : related_pin_transition;")
        if datas:
            put("    variable_2 : constrained_pin_transition;")
        put(f'    index_1 ("{", ".join(str(k + 1) for k in range(clocks))}");')
        if datas:
            put(f'    index_2 ("{", ".join(str(k + 1) for k in range(datas))}");')
        put("  }")
    energies = sorted({(len(timing.slews), len(timing.loads))
                       for model in models for timing in model.timings if timing.powers})
    for slews, loads in energies:
        put(f"  power_lut_template ({energy_template(slews, loads)}) {{")
        put("    variable_1 : input_transition_time;")
        put("    variable_2 : total_output_net_capacitance;")
        put(f'    index_1 ("{", ".join(str(k + 1) for k in range(slews))}");')
        put(f'    index_2 ("{", ".join(str(k + 1) for k in range(loads))}");')
        put("  }")
    lines += shared_templates(models)
    for slews, loads in shapes:
        put(f"  lu_table_template ({template(slews, loads)}) {{")
        put("    variable_1 : input_net_transition;")
        put("    variable_2 : total_output_net_capacitance;")
        put(f'    index_1 ("{", ".join(str(k + 1) for k in range(slews))}");')
        put(f'    index_2 ("{", ".join(str(k + 1) for k in range(loads))}");')
        put("  }")
    lines += power_templates(models)

    for model in models:
        lines += cell_lines(model, header)
    put("}")
    return "\n".join(lines) + "\n"


def template(slews, loads):
    return f"delay_{slews}_{loads}"


def energy_template(slews, loads):
    return f"energy_{slews}_{loads}"


def constraint_template(clocks, datas):
    return f"constraint_{clocks}_{datas}" if datas else f"width_{clocks}"


def constraint_lines(item, header):
    lines = []
    put = lines.append
    put("      timing () {")
    put(f'        related_pin : "{item.related}";')
    put(f"        timing_type : {item.timing_type};")
    name = constraint_template(len(item.index_1), len(item.index_2 or ()))
    for table in ("rise_constraint", "fall_constraint"):
        values = item.tables.get(table)
        if values is None:
            raise WriterError(f"{item.pin} {item.timing_type}: no {table} table")
        width = len(item.index_2) if item.index_2 else len(item.index_1)
        height = len(item.index_1) if item.index_2 else 1
        if len(values) != height or any(len(line) != width for line in values):
            raise WriterError(f"{item.pin} {item.timing_type}: {table} does not fit its index")
        put(f"        {table} ({name}) {{")
        put(f'          index_1 ("{row(item.index_1, header, header.time)}");')
        if item.index_2:
            put(f'          index_2 ("{row(item.index_2, header, header.time)}");')
        body = ", \\\n                  ".join(f'"{row(line, header, header.time)}"' for line in values)
        put(f"          values ({body});")
        put("        }")
    put("      }")
    return lines


def cell_lines(model, header):
    cell = model.cell
    lines = []
    put = lines.append
    put("")
    put(f'  cell ("{cell.full}") {{')
    if model.note:
        put("    /*")
        lines += [f"     * {line}".rstrip() for line in model.note.splitlines()]
        put("     */")
    put(f"    area : {fixed(model.area, 4)};")

    if not model.leakage:
        raise WriterError(f"{cell.full}: no leakage measured")
    if cell.ff:
        first, second = cell.ff["state"]
        put(f'    ff ("{first}", "{second}") {{')
        put(f'      clocked_on : "{cell.ff["clocked_on"]}";')
        put(f'      next_state : "{cell.ff["next_state"]}";')
        put("    }")
    for state, watts in model.leakage:
        put("    leakage_power () {")
        put(f"      value : {fixed(header.power(watts), 10)};")
        condition = when(state)
        if condition:
            put(f'      when : "{condition}";')
        put("    }")
    mean = sum(watts for _, watts in model.leakage) / len(model.leakage)
    put(f"    cell_leakage_power : {fixed(header.power(mean), 10)};")

    for pin, pg_type in cell.supplies.items():
        put(f'    pg_pin ("{pin}") {{')
        put(f'      pg_type : "{pg_type}";')
        put(f'      voltage_name : "{pin}";')
        put("    }")

    power = _role(cell, "primary_power")
    ground = _role(cell, "primary_ground")
    inputs = {pin.name for pin in cell.inputs}
    stray = [item.pin for item in model.constraints if item.pin not in inputs]
    if stray:
        raise WriterError(f"{cell.full}: constraint on {stray[0]}, which is not an input")
    if cell.ff:
        present = {(item.pin, item.timing_type) for item in model.constraints}
        wanted = [(pin.name, kind) for pin in cell.data_inputs
                  for kind in ("setup_rising", "hold_rising")]
        wanted.append((cell.clock, "min_pulse_width"))
        absent = [f"{kind} of {pin}" for pin, kind in wanted if (pin, kind) not in present]
        if absent:
            raise WriterError(f"{cell.full}: no {absent[0]} measured")
    for pin in cell.inputs:
        if pin.name not in model.capacitance:
            raise WriterError(f"{cell.full}: no capacitance measured on {pin.name}")
        put(f'    pin ("{pin.name}") {{')
        put('      direction : "input";')
        if cell.ff and pin.name == cell.clock:
            put("      clock : true;")
        lines += capacitance_lines(model.capacitance[pin.name], header)
        put(f'      related_power_pin : "{power}";')
        put(f'      related_ground_pin : "{ground}";')
        for item in model.constraints:
            if item.pin == pin.name:
                lines += constraint_lines(item, header)
        lines += hidden_lines(model, pin.name, header)
        put("    }")

    for pin in cell.outputs:
        if pin.name not in model.max_capacitance:
            raise WriterError(f"{cell.full}: no max_capacitance measured on {pin.name}")
        put(f'    pin ("{pin.name}") {{')
        put('      direction : "output";')
        put(f'      function : "{pin.function}";')
        if pin.three_state:
            if pin.name not in model.capacitance:
                raise WriterError(f"{cell.full}: no capacitance measured on {pin.name} "
                                  f"with its driver off")
            put(f'      three_state : "{pin.three_state}";')
        if pin.name in model.capacitance:
            lines += capacitance_lines(model.capacitance[pin.name], header)
        put(f"      max_capacitance : {fixed(header.capacitance(model.max_capacitance[pin.name]))};")
        put(f'      related_power_pin : "{power}";')
        put(f'      related_ground_pin : "{ground}";')
        for timing in model.timings:
            if timing.output == pin.name:
                for item in timing.powers:
                    lines += power_lines(timing, item, header, power)
        lines += shared_power_lines(model, pin.name, header, power)
        for timing in model.timings:
            if timing.output == pin.name:
                lines += timing_lines(timing, header)
        put("    }")
    put("  }")
    return lines


def timing_lines(timing, header):
    lines = []
    put = lines.append
    put("      timing () {")
    put(f'        related_pin : "{timing.input}";')
    if timing.timing_type not in TYPE_TABLES:
        raise WriterError(f"{timing.input} to {timing.output}: timing type "
                          f"'{timing.timing_type}' is not written")
    put(f"        timing_sense : {timing.sense};")
    put(f"        timing_type : {timing.timing_type};")
    name = template(len(timing.slews), len(timing.loads))
    for table in TYPE_TABLES[timing.timing_type]:
        lines += table_lines(table, name, timing, timing.tables.get(table), header, header.time, 7)
    for table in UNDRIVEN.get(timing.timing_type, ()):
        put(f"        {table} (scalar) {{")
        put('          values ("0.0");')
        put("        }")
    put("      }")
    return lines


def power_lines(timing, item, header, power_pin):
    lines = []
    put = lines.append
    put("      internal_power () {")
    put(f'        related_pin : "{timing.input}";')
    put(f'        related_pg_pin : "{power_pin}";')
    if item.when:
        put(f'        when : "{item.when}";')
    name = energy_template(len(timing.slews), len(timing.loads))
    for table in ("rise_power", "fall_power"):
        lines += table_lines(table, name, timing, item.tables.get(table), header, header.energy, 9)
    put("      }")
    return lines


def table_lines(table, name, timing, values, header, convert, places):
    """One table of TIMING's index, its values through CONVERT. A table
    that is missing or does not fit the index fails."""
    if values is None:
        raise WriterError(f"{timing.input} to {timing.output}: no {table} table")
    if len(values) != len(timing.slews) or any(len(line) != len(timing.loads) for line in values):
        raise WriterError(f"{timing.input} to {timing.output}: {table} does not fit its index")
    body = ", \\\n                  ".join(f'"{row(line, header, convert, places)}"' for line in values)
    return [f"        {table} ({name}) {{",
            f'          index_1 ("{row(timing.slews, header, header.time)}");',
            f'          index_2 ("{row(timing.loads, header, header.capacitance)}");',
            f"          values ({body});",
            "        }"]


def capacitance_lines(pair, header):
    rise, fall = pair
    return [f"      capacitance : {fixed(header.capacitance((rise + fall) / 2))};",
            f"      rise_capacitance : {fixed(header.capacitance(rise))};",
            f"      fall_capacitance : {fixed(header.capacitance(fall))};"]


def _role(cell, pg_type):
    for pin, role in cell.supplies.items():
        if role == pg_type:
            return pin
    raise WriterError(f"{cell.full}: no {pg_type} pin")


# ----------------------------------------------------------------------
# Hidden power
# ----------------------------------------------------------------------

@dataclass
class HiddenPower:
    """Internal energy in joules of toggles of an input pin that leave
    every output unchanged, over the input slews (s). RISE holds the
    energy of the input's rising edge."""
    pin: str
    when: str           # empty where every state holds
    slews: list
    rise: list
    fall: list


def power_template(slews):
    return f"hidden_{slews}"


def power_templates(models):
    """One power_lut_template of input transition for each length of
    hidden power table."""
    lengths = set()
    for model in models:
        inputs = {pin.name for pin in model.cell.inputs}
        for item in model.hidden:
            if item.pin not in inputs:
                raise WriterError(f"{model.cell.full}: hidden power on {item.pin}, which is not "
                                  f"an input")
            lengths.add(len(item.slews))
    lines = []
    for length in sorted(lengths):
        lines.append(f"  power_lut_template ({power_template(length)}) {{")
        lines.append("    variable_1 : input_transition_time;")
        lines.append(f'    index_1 ("{", ".join(str(k + 1) for k in range(length))}");')
        lines.append("  }")
    return lines


def hidden_lines(model, pin, header):
    """internal_power groups of the input PIN, one for each `when`."""
    lines = []
    put = lines.append
    for item in model.hidden:
        if item.pin != pin:
            continue
        where = f"{model.cell.full} {pin} hidden power when {item.when or 'always'}"
        if not item.slews or any(len(table) != len(item.slews) for table in (item.rise, item.fall)):
            raise WriterError(f"{where}: tables do not fit their {len(item.slews)} slews")
        put("      internal_power () {")
        put(f'        related_pg_pin : "{_role(model.cell, "primary_power")}";')
        if item.when:
            put(f'        when : "{item.when}";')
        for table, values in (("rise_power", item.rise), ("fall_power", item.fall)):
            put(f"        {table} ({power_template(len(item.slews))}) {{")
            put(f'          index_1 ("{row(item.slews, header, header.time)}");')
            put(f'          values ("{row(values, header, header.energy, 9)}");')
            put("        }")
        put("      }")
    return lines


# ----------------------------------------------------------------------
# Events of two outputs
# ----------------------------------------------------------------------

def shared_template(slews, loads, others):
    return f"shared_energy_{slews}_{loads}_{others}"


def shared_templates(models):
    """power_lut_template groups of every shape of event table."""
    lines = []
    put = lines.append
    shapes = sorted({(len(item.slews), len(item.loads), len(item.others))
                     for model in models for item in model.shared})
    for shape in shapes:
        put(f"  power_lut_template ({shared_template(*shape)}) {{")
        put("    variable_1 : input_transition_time;")
        put("    variable_2 : total_output_net_capacitance;")
        put("    variable_3 : equal_or_opposite_output_net_capacitance;")
        for number, size in enumerate(shape, 1):
            put(f'    index_{number} ("{", ".join(str(k + 1) for k in range(size))}");')
        put("  }")
    return lines


def shared_power_lines(model, pin, header, power_pin):
    """internal_power groups of the events held on output PIN. Each
    string of values runs over the other output's loads, and the strings
    run over own loads within each slew."""
    lines = []
    put = lines.append
    for item in model.shared:
        event = item.event
        if event.output != pin:
            continue
        put("      internal_power () {")
        put(f'        related_pin : "{event.input}";')
        put(f'        related_pg_pin : "{power_pin}";')
        put(f'        when : "{event.when}";')
        put(f'        equal_or_opposite_output : "{event.other}";')
        name = shared_template(len(item.slews), len(item.loads), len(item.others))
        for table in ("rise_power", "fall_power"):
            values = item.tables.get(table)
            if values is None:
                raise WriterError(f"{model.cell.full} {event.name}: no {table} table")
            if (len(values) != len(item.slews)
                    or any(len(plane) != len(item.loads) for plane in values)
                    or any(len(line) != len(item.others) for plane in values for line in plane)):
                raise WriterError(f"{model.cell.full} {event.name}: {table} does not fit its index")
            put(f"        {table} ({name}) {{")
            put(f'          index_1 ("{row(item.slews, header, header.time)}");')
            put(f'          index_2 ("{row(item.loads, header, header.capacitance)}");')
            put(f'          index_3 ("{row(item.others, header, header.capacitance)}");')
            strings = [f'"{row(line, header, header.energy, 9)}"' for plane in values for line in plane]
            body = ", \\\n                  ".join(strings)
            put(f"          values ({body});")
            put("        }")
        put("      }")
    return lines


# ----------------------------------------------------------------------
# File
# ----------------------------------------------------------------------

def write(path, name, header, models, comment=""):
    """Write to a temporary name beside PATH, then rename."""
    path = Path(path)
    text = library_text(name, header, models, comment)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".part{os.getpid()}")
    partial.write_text(text)
    partial.replace(path)
    return path

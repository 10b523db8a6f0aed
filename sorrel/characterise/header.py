# ----------------------------------------------------------------------
# header.py  Reader of a Liberty library header
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .. import kit


class HeaderError(RuntimeError):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit")

NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")

PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BASE   = {"time_unit": "s", "voltage_unit": "v", "current_unit": "a",
          "pulling_resistance_unit": "ohm", "leakage_power_unit": "w"}


@dataclass
class Header:
    path: Path
    name: str
    units: dict                 # attribute -> text as written, e.g. "1ns"
    scale: dict                 # attribute -> SI value of one unit
    capacitive_load_unit: tuple # (1.0, "pf")
    capacitance_scale: float    # farad of one unit
    thresholds: dict            # attribute -> percent
    nominal: dict
    operating_conditions: str
    conditions: dict            # process, temperature, voltage, tree_type
    voltage_map: dict = field(default_factory=dict)

    # SI values to library units
    def time(self, seconds):
        return seconds / self.scale["time_unit"]

    def capacitance(self, farads):
        return farads / self.capacitance_scale

    def power(self, watts):
        return watts / self.scale["leakage_power_unit"]

    def energy(self, joules):
        """Energy in the unit of internal_power tables, the capacitive load
        unit times the voltage unit squared."""
        return joules / (self.capacitance_scale * self.scale["voltage_unit"] ** 2)

    def fraction(self, attribute):
        return self.thresholds[attribute] / 100.0

    @property
    def voltage(self):
        """Supply of the operating conditions, in volts."""
        return self.conditions["voltage"] * self.scale["voltage_unit"]

    def supply(self, pin):
        """Voltage of a voltage_map entry, in volts."""
        if pin not in self.voltage_map:
            raise HeaderError(f"{self.path}: no voltage_map entry for {pin}")
        return self.voltage_map[pin] * self.scale["voltage_unit"]

    @property
    def temperature(self):
        return self.conditions["temperature"]


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def header_text(path):
    """The library group up to its first cell, closed."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"Liberty file not found: {path}")
    lines = []
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.match(r"^\s*cell\s*\(", line):
                break
            lines.append(line)
    text = "".join(lines)
    if not re.search(r"\blibrary\s*\(", text):
        raise HeaderError(f"{path}: no library group")
    # A file of no cell closes the library here, and the close goes once
    text = text.rstrip()
    if text.count("{") == text.count("}") and text.endswith("}"):
        text = text[:-1].rstrip()
    return text + "\n}\n"


def read_header(path):
    path = Path(path)
    text = header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{path}: header does not parse: {error}") from None

    def attribute(group, name, where):
        value = group.get(name)
        if value is None:
            raise HeaderError(f"{path}: {where} has no {name}")
        return value

    units = {name: _text(attribute(library, name, "library")) for name in UNITS}
    scale = {name: _unit(units[name], BASE[name], path, name) for name in UNITS}

    load = attribute(library, "capacitive_load_unit", "library")
    if not isinstance(load, list) or len(load) != 2:
        raise HeaderError(f"{path}: capacitive_load_unit is garbled: {load}")
    amount, unit = float(load[0]), _text(load[1]).lower()
    if unit not in ("ff", "pf"):
        raise HeaderError(f"{path}: capacitive_load_unit '{unit}' is neither ff nor pf")
    load_unit = (amount, unit)
    load_scale = amount * (1e-15 if unit == "ff" else 1e-12)

    thresholds = {name: _float(attribute(library, name, "library"), path, name)
                  for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 < value < 100.0:
            raise HeaderError(f"{path}: {name} is {value}, not a percentage")
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"{path}: slew thresholds of the {edge} edge are not in order")
    nominal = {name: _float(attribute(library, name, "library"), path, name) for name in NOMINAL}

    default = _text(attribute(library, "default_operating_conditions", "library"))
    groups = [group for group in library.get_groups("operating_conditions")
              if group.args and _text(group.args[0]) == default]
    if not groups:
        raise HeaderError(f"{path}: no operating_conditions group named {default}")
    group = groups[0]
    where = f"operating_conditions {default}"
    conditions = {name: _float(attribute(group, name, where), path, name)
                  for name in ("process", "temperature", "voltage")}
    tree = group.get("tree_type")
    if tree is not None:
        conditions["tree_type"] = _text(tree)

    voltage_map = {}
    for item in library.attributes:
        if item.name == "voltage_map":
            if not isinstance(item.value, list) or len(item.value) != 2:
                raise HeaderError(f"{path}: voltage_map is garbled: {item.value}")
            voltage_map[_text(item.value[0])] = _float(item.value[1], path, "voltage_map")
    if not voltage_map:
        raise HeaderError(f"{path}: no voltage_map")

    name = _text(library.args[0]) if library.args else ""
    return Header(path, name, units, scale, load_unit, load_scale, thresholds,
                  nominal, default, conditions, voltage_map)


def corner_header(corner_name):
    """Header of the kit's Liberty of a corner, checked against the
    corner that is simulated."""
    header = read_header(kit.liberty_file(corner_name))
    check_corner(header, kit.corner(corner_name))
    return header


def check_corner(header, corner):
    """The header must describe the corner that is simulated."""
    if abs(header.voltage - corner.vdd) > 1e-9:
        raise HeaderError(f"{header.path}: voltage {header.voltage:g} V, corner "
                          f"{corner.name} is {corner.vdd} V")
    if abs(header.temperature - corner.temp) > 1e-9:
        raise HeaderError(f"{header.path}: temperature {header.temperature} C, corner "
                          f"{corner.name} is {corner.temp} C")


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def _float(value, path, name):
    try:
        return float(_text(value))
    except ValueError:
        raise HeaderError(f"{path}: {name} is not a number: {value}") from None


def _unit(text, base, path, name):
    match = re.fullmatch(r"([0-9.]+)\s*([kmunpf]?)" + base, text.strip().lower())
    if not match:
        raise HeaderError(f"{path}: {name} '{text}' is not a unit of {base}")
    return float(match.group(1)) * PREFIX[match.group(2)]


# ----------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------

def cell_group(path, cell):
    """The parsed cell group of one cell of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"Liberty file not found: {path}")
    text = path.read_text(errors="replace")
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if not match:
        raise HeaderError(f"{path}: no cell {cell}")
    depth, end = 0, None
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                end = position + 1
                break
    if end is None:
        raise HeaderError(f"{path}: cell {cell} is not closed")
    try:
        library = parse_liberty("library (cells) {\n" + text[match.start():end] + "\n}\n")
    except Exception as error:
        raise HeaderError(f"{path}: cell {cell} does not parse: {error}") from None
    return library.get_groups("cell")[0]


def cell_functions(path, cell, attribute="function"):
    """{output pin: function} of one cell group of a Liberty file, or of
    another attribute of its pins (three_state). Only these are taken, for
    comparison with the cell descriptions."""
    functions = {}
    for pin in cell_group(path, cell).get_groups("pin"):
        function = pin.get(attribute)
        if function is not None:
            functions[_text(pin.args[0])] = _text(function)
    return functions


def cell_ff(path, cell):
    """The ff group of one cell as {"state": [names], "clocked_on": ...,
    "next_state": ...}, or None for a cell without one."""
    groups = cell_group(path, cell).get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise HeaderError(f"{path}: cell {cell} has {len(groups)} ff groups")
    group = groups[0]
    found = {"state": [_text(name) for name in group.args]}
    for name in ("clocked_on", "next_state"):
        value = group.get(name)
        if value is None:
            raise HeaderError(f"{path}: ff group of {cell} has no {name}")
        found[name] = _text(value)
    return found

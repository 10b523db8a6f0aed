# ----------------------------------------------------------------------
# cells.py  Cell descriptions, functions and arcs
# ----------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import files, kit

CELLS_FILE = Path(__file__).resolve().parent.parent / "cells.toml"

PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
SUFFIX   = {"positive_unate": ".pos", "negative_unate": ".neg"}


class CellError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""   # high impedance while this is true


@dataclass
class Arc:
    input: str
    output: str
    sense: str          # positive_unate or negative_unate
    states: list        # side states {pin: 0 or 1} in which the input toggles the output
    suffix: str = ""    # of the two arcs of an input and output with both senses
    timing_type: str = "combinational"

    @property
    def name(self):
        return f"{self.input}->{self.output}{self.suffix}"


@dataclass
class Cell:
    name: str           # short name, e.g. inv_1
    full: str           # subcircuit name
    ports: list         # subcircuit port order
    pins: dict          # signal pins by name
    supplies: dict      # supply pin -> pg_type
    arcs: list = field(default_factory=list)
    ff: dict = None     # state names, clocked_on and next_state of a flip-flop

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def evaluate(self, output, levels):
        return evaluate(self.pins[output].function, levels)

    def states(self):
        """Every input state, as {pin: 0 or 1}."""
        names = [pin.name for pin in self.inputs]
        return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]

    @property
    def clock(self):
        return self.ff["clocked_on"] if self.ff else None

    @property
    def data_inputs(self):
        """Inputs of a flip-flop other than its clock."""
        return [pin for pin in self.inputs if pin.name != self.clock]

    def next_state(self, levels):
        return evaluate(self.ff["next_state"], levels)


# ----------------------------------------------------------------------
# Description file
# ----------------------------------------------------------------------

def load(path=CELLS_FILE):
    path = Path(path)
    data = files.read_toml(path, CellError, "cell descriptions")
    for key in ("supply", "cell"):
        if key not in data:
            raise CellError(f"{path}: no [{key}] table")
    for pin, pg_type in data["supply"].items():
        if pg_type not in PG_TYPES:
            raise CellError(f"{path}: supply {pin} has pg_type '{pg_type}'")
    return data


def cell(name, ports=None, path=CELLS_FILE, library=kit.LIBRARY):
    """The description of one cell, with its arcs. PORTS defaults to the
    kit's port order."""
    data = load(path)
    short = name.split("__", 1)[1] if "__" in name else name
    if "__" in name and not name.startswith(library + "__"):
        raise CellError(f"cell '{name}' is not of the library {library}")
    if short not in data["cell"]:
        raise CellError(f"cell '{name}' is not described in {path}")
    entry = data["cell"][short]
    if "pin" not in entry:
        raise CellError(f"{path}: cell {short} has no pins")

    pins = {}
    for pin_name, fields in entry["pin"].items():
        direction = fields.get("direction")
        if direction not in ("input", "output"):
            raise CellError(f"{path}: {short} pin {pin_name} has direction '{direction}'")
        function = fields.get("function", "")
        if direction == "output" and not function:
            raise CellError(f"{path}: {short} output {pin_name} has no function")
        three_state = fields.get("three_state", "")
        if three_state and direction != "output":
            raise CellError(f"{path}: {short} input {pin_name} has a three_state condition")
        pins[pin_name] = Pin(pin_name, direction, function, three_state)

    ff = None
    if "ff" in entry:
        ff = dict(entry["ff"])
        for key in ("state", "clocked_on", "next_state"):
            if key not in ff:
                raise CellError(f"{path}: {short} ff group has no {key}")
        if len(ff["state"]) != 2:
            raise CellError(f"{path}: {short} ff state names {ff['state']} are not a pair")
        clock = pins.get(ff["clocked_on"])
        if clock is None or clock.direction != "input":
            raise CellError(f"{path}: {short} is clocked on {ff['clocked_on']}, not an input")
        strange = [name for name in variables(ff["next_state"])
                   if name not in pins or pins[name].direction != "input" or name == clock.name]
        if strange:
            raise CellError(f"{path}: {short} next_state reads {', '.join(strange)}, "
                            f"not data inputs")

    full = kit.full_name(short, library)
    ports = list(ports) if ports is not None else kit.kit_ports(short, library)
    supplies = {port: data["supply"][port] for port in ports if port in data["supply"]}
    unknown = [port for port in ports if port not in pins and port not in supplies]
    if unknown:
        raise CellError(f"{full}: ports {', '.join(unknown)} are neither pins nor supplies")
    absent = [pin for pin in pins if pin not in ports]
    if absent:
        raise CellError(f"{full}: pins {', '.join(absent)} are not ports of the netlist")

    result = Cell(short, full, ports, pins, supplies, ff=ff)
    stored = list(ff["state"]) if ff else []
    for output in result.outputs:
        names = variables(output.function) + variables(output.three_state or "0")
        strange = [name for name in names
                   if name not in stored and (name not in pins or pins[name].direction != "input")]
        if strange:
            raise CellError(f"{full}: function of {output.name} reads {', '.join(strange)}, not inputs")
    result.arcs = arcs(result)
    return result


def arcs(cell):
    """Every input to output arc, one for each timing sense, with the side
    states in which a toggle of the input toggles the output. A three-state
    output counts only in states where it is driven. An input and output
    with both senses give two arcs, named with .pos and .neg."""
    found = []
    for output in cell.outputs:
        if cell.ff and set(variables(output.function)) & set(cell.ff["state"]):
            found.append(clock_arc(cell, output))
            continue
        for pin in cell.inputs:
            others = [other.name for other in cell.inputs if other.name != pin.name]
            by_sense = {}
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                if output.three_state and any(
                        evaluate(output.three_state, {**side, pin.name: level}) for level in (0, 1)):
                    continue
                low = evaluate(output.function, {**side, pin.name: 0})
                high = evaluate(output.function, {**side, pin.name: 1})
                if low != high:
                    by_sense.setdefault("positive_unate" if high else "negative_unate", []).append(side)
            for sense in ("positive_unate", "negative_unate"):
                if sense in by_sense:
                    suffix = "" if len(by_sense) == 1 else SUFFIX[sense]
                    found.append(Arc(pin.name, output.name, sense, by_sense[sense], suffix))
    return found


def clock_arc(cell, output):
    """The rising_edge arc from the clock to a stored output. Each side
    state holds every data input but one, which carries the data, so the
    state's `when` names the path that the capture takes."""
    if cell.pins[output.name].function not in cell.ff["state"]:
        raise CellError(f"{cell.full}: output {output.name} is {output.function}; only a stored "
                        f"state itself can be timed")
    if output.function != cell.ff["state"][0]:
        raise CellError(f"{cell.full}: inverted output {output.name} is not timed yet")
    states = []
    for pin in cell.data_inputs:
        for side in data_states(cell, pin.name):
            states.append(side)
    if not states:
        raise CellError(f"{cell.full}: no data input moves next_state")
    return Arc(cell.clock, output.name, "non_unate", states, "", "rising_edge")


def data_states(cell, pin):
    """Levels of the other data inputs in which PIN moves next_state."""
    others = [other.name for other in cell.data_inputs if other.name != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if cell.next_state({**side, pin: 0}) != cell.next_state({**side, pin: 1}):
            found.append(side)
    return found


def data_pin(cell, state):
    """The data input that a clock arc's side state leaves free."""
    free = [pin.name for pin in cell.data_inputs if pin.name not in state]
    if len(free) != 1:
        raise CellError(f"{cell.full}: side state {when(state) or 'none'} leaves "
                        f"{', '.join(free) or 'no input'} free, not one data input")
    return free[0]


# ----------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def _tokens(text):
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*|+^()":
                raise CellError(f"function '{text}': unexpected '{symbol}'")
            tokens.append(("op", symbol))
        position = match.end()
    return tokens


def parse(text):
    """A callable of {pin: 0 or 1} for a Liberty function. Precedence,
    highest first: ' and !, ^, & and * and juxtaposition, | and +."""
    tokens = _tokens(text)
    if not tokens:
        raise CellError(f"function '{text}' is empty")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            inner = primary()
            return lambda levels: 1 - inner(levels)
        if kind == "op" and value == "(":
            take()
            inner = disjunction()
            if peek() != ("op", ")"):
                raise CellError(f"function '{text}': missing ')'")
            take()
            term = inner
        elif kind == "name":
            take()
            term = lambda levels, name=value: _level(levels, name, text)
        elif kind == "const":
            take()
            term = lambda levels, value=value: value
        else:
            raise CellError(f"function '{text}': unexpected {value or 'end'}")
        while peek() == ("op", "'"):
            take()
            term = (lambda inner: lambda levels: 1 - inner(levels))(term)
        return term

    def exclusive():
        term = primary()
        while peek() == ("op", "^"):
            take()
            right = primary()
            term = (lambda a, b: lambda levels: a(levels) ^ b(levels))(term, right)
        return term

    def conjunction():
        term = exclusive()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif not (kind in ("name", "const") or (kind == "op" and value in "!(")):
                return term
            right = exclusive()
            term = (lambda a, b: lambda levels: a(levels) & b(levels))(term, right)

    def disjunction():
        term = conjunction()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            right = conjunction()
            term = (lambda a, b: lambda levels: a(levels) | b(levels))(term, right)
        return term

    result = disjunction()
    if position != len(tokens):
        raise CellError(f"function '{text}': unexpected {tokens[position][1]}")
    return result


def _level(levels, name, text):
    if name not in levels:
        raise CellError(f"function '{text}' reads {name}, which has no level")
    return levels[name]


def evaluate(text, levels):
    return parse(text)(levels)


def variables(text):
    return sorted({value for kind, value in _tokens(text) if kind == "name"})


def same_function(first, second, pins):
    """True when two functions agree on every level of PINS."""
    one, other = parse(first), parse(second)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, bits))
        if one(levels) != other(levels):
            return False
    return True


def when(levels):
    """Liberty `when` text of an input state."""
    return " & ".join(name if level else f"!{name}" for name, level in levels.items())

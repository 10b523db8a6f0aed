# ----------------------------------------------------------------------
# netlist.py  Reader for extracted cell netlists
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(RuntimeError):
    pass


SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)


def value(text, where=""):
    """SPICE number with scale suffix, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


@dataclass
class Element:
    name: str
    nodes: tuple
    value: float        # ohm or farad; 0 for devices
    line: int
    text: str = ""      # whole card, for devices kept as they are


@dataclass
class Subckt:
    name: str
    ports: list
    path: Path
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    zero: list = field(default_factory=list)     # zero capacitors, dropped

    def nodes(self):
        found = set(self.ports)
        for element in self.resistors + self.capacitors + self.devices:
            found.update(element.nodes)
        return found

    def device_terminals(self):
        terminals = set()
        for device in self.devices:
            terminals.update(device.nodes)
        return terminals


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def _cards(path):
    """(line number, text) of each card, continuation lines joined."""
    cards = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        cards.append((number, line))
    return cards


def read(path, cell=None):
    """Read one .subckt (the named one, or the only one) from a file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    circuits, current = {}, None
    for number, card in _cards(path):
        words = card.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt line has no name")
            current = Subckt(words[1], words[2:], path)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            circuits[current.name] = current
            current = None
        elif head.startswith("."):
            if head not in (".end", ".option", ".options", ".param"):
                raise NetlistError(f"{where}: unexpected control card '{words[0]}'")
        elif current is None:
            raise NetlistError(f"{where}: element '{words[0]}' outside any .subckt")
        elif head[0] == "r":
            current.resistors.append(_two_terminal(words, number, where))
        elif head[0] == "c":
            # Magic writes couplings below its precision as 0 under
            # cthresh 0, and now and then a small negative one where its
            # fringe correction overshoots. Zeros are dropped; negatives
            # are kept and judged by the passivity checks.
            element = _two_terminal(words, number, where, signed=True)
            if element.value != 0.0:
                current.capacitors.append(element)
            else:
                current.zero.append(element)
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 5:
                raise NetlistError(f"{where}: device '{words[0]}' needs four terminals and a model")
            current.devices.append(Element(words[0], tuple(nodes[:4]), 0.0, number, card))
        else:
            raise NetlistError(f"{where}: unsupported element '{words[0]}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not circuits:
        raise NetlistError(f"{path}: no .subckt found")
    if cell is None:
        if len(circuits) > 1:
            raise NetlistError(f"{path}: {len(circuits)} subcircuits, name the cell")
        return next(iter(circuits.values()))
    if cell not in circuits:
        raise NetlistError(f"{path}: no .subckt named {cell}")
    return circuits[cell]


def _two_terminal(words, number, where, signed=False):
    if len(words) < 4:
        raise NetlistError(f"{where}: '{words[0]}' needs two nodes and a value")
    amount = value(words[3], where)
    if words[1] == words[2]:
        raise NetlistError(f"{where}: '{words[0]}' has both ends on {words[1]}")
    if not (amount > 0.0 or (signed and abs(amount) < float("inf"))):
        raise NetlistError(f"{where}: '{words[0]}' has a value of {words[3]}, not positive")
    return Element(words[0], (words[1], words[2]), amount, number)

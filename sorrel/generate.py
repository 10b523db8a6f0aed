# ----------------------------------------------------------------------
# generate.py  Routed-looking RC nets from the kit's layer values
# ----------------------------------------------------------------------

import math
import random
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

STYLE   = "ngspice"
SECTION = 2.0           # um, longest pi section
OUT     = Path("tests/cases/nets")
COMMAND = "sorrel generate"

# Magic's type names of the routing layers, and the contact type
# between each layer and the one above it
TYPES = {
    "li1":  "allli",
    "met1": "allm1",
    "met2": "allm2",
    "met3": "allm3",
    "met4": "allm4",
    "met5": "allm5",
}
CONTACTS = {
    ("li1", "met1"):  "mcon",
    ("met1", "met2"): "m2c",
    ("met2", "met3"): "m3c",
    ("met3", "met4"): "via3",
    ("met4", "met5"): "via4",
}
ORDER = list(TYPES)


class TechError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    sheet: float        # ohm per square
    area: float         # aF/um^2 to the substrate
    fringe: float       # aF/um of edge to the substrate
    sidewall: float     # aF/um of parallel edge at 1 um of separation
    offset: float       # um added to the separation

    def coupling(self, spacing):
        """aF/um between parallel wires SPACING um apart, as Magic's
        sidewall rule gives it."""
        return self.sidewall / (spacing + self.offset)


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    ohms: float         # one cut


@dataclass
class Tech:
    path: Path
    layers: dict
    vias: dict          # (lower, upper) -> Via


# ----------------------------------------------------------------------
# Tech file
# ----------------------------------------------------------------------

def _style_lines(path, style):
    """Lines of the extract style STYLE that hold for its default
    variant, with comments removed."""
    lines = path.read_text(errors="replace").splitlines()
    inside_extract = False
    inside_style = False
    applies = True
    found = []
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not inside_extract:
            inside_extract = line == "extract"
            continue
        if line == "end":
            break
        if words[0] == "style":
            if inside_style:
                break
            inside_style = len(words) > 1 and words[1] == style
            applies = True
            continue
        if not inside_style:
            continue
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            applies = listed == ["*"] or "()" in listed
            continue
        if applies:
            found.append((number, words))
    if not inside_extract:
        raise TechError(f"{path}: no extract section")
    if not found:
        raise TechError(f"{path}: no extract style '{style}'")
    return found


def _types(word):
    """Type names of a Magic type list such as (allm1)/metal1."""
    return word.split("/")[0].strip("()").split(",")


def _number(text, path, number):
    try:
        return float(text)
    except ValueError:
        raise TechError(f"{path}:{number}: cannot read the value '{text}'") from None


def read_tech(path=None, style=STYLE):
    """Sheet, contact and via resistance and area, fringe and sidewall
    capacitance of li1 and met1 to met5, from the extract style STYLE
    of a Magic tech file."""
    path = Path(path) if path else kit.magic_tech()
    if not path.is_file():
        raise TechError(f"Magic tech file not found: {path}")
    values = {"resist": {}, "contact": {}, "defaultareacap": {},
              "defaultperimeter": {}, "defaultsidewall": {}}
    microns = False
    for number, words in _style_lines(path, style):
        keyword = words[0]
        if keyword == "units" and words[1:] == ["microns"]:
            microns = True
        if keyword not in values or len(words) < 3:
            continue
        # Values are read when a layer needs them, because lines such
        # as 'resist blocktypes None' hold no number and are not used.
        amount = words[2:3] if keyword in ("resist", "contact") else words[3:5]
        for name in _types(words[1]):
            values[keyword][name] = (amount, number)
    if not microns:
        raise TechError(f"{path}: extract style '{style}' does not set 'units microns'")

    def need(keyword, type_name, layer):
        if type_name not in values[keyword]:
            raise TechError(f"{path}: extract style '{style}' has no {keyword} "
                            f"for layer {layer} ({type_name})")
        amount, number = values[keyword][type_name]
        if not amount:
            raise TechError(f"{path}:{number}: {keyword} for layer {layer} has no value")
        return [_number(word, path, number) for word in amount]

    layers = {}
    for layer, type_name in TYPES.items():
        sidewall = need("defaultsidewall", type_name, layer)
        layers[layer] = Layer(
            name=layer,
            sheet=need("resist", type_name, layer)[0] * 1e-3,
            area=need("defaultareacap", type_name, layer)[0],
            fringe=need("defaultperimeter", type_name, layer)[0],
            sidewall=sidewall[0],
            offset=sidewall[1] if len(sidewall) > 1 else 0.0)
    vias = {}
    for (lower, upper), contact in CONTACTS.items():
        name = f"{lower}-{upper}"
        vias[(lower, upper)] = Via(contact, lower, upper,
                                   need("contact", contact, name)[0] * 1e-3)
    return Tech(path, layers, vias)


# ----------------------------------------------------------------------
# Net builder
# ----------------------------------------------------------------------

@dataclass
class Port:
    node: str
    spef: str           # instance pin in the SPEF form
    role: str           # driver, sink, feed or load


@dataclass
class Net:
    name: str
    ports: list = field(default_factory=list)
    internal: int = 0

    def new_node(self):
        self.internal += 1
        return f"{self.name}.n{self.internal}"

    def add_port(self, spef, role):
        node = f"{self.name}.t{len(self.ports)}"
        self.ports.append(Port(node, spef, role))
        return node


class Builder:
    """Resistors and grounded capacitors of one or more nets, with
    wires cut into pi sections."""

    def __init__(self, tech, section=SECTION):
        self.tech = tech
        self.section = section
        self.nets = {}
        self.resistors = []         # (a, b, ohms)
        self.ground = {}            # node -> fF
        self.coupling = {}          # (a, b) -> fF
        self.net_of = {}
        self.used = set()

    def net(self, name):
        self.nets[name] = Net(name)
        return self.nets[name]

    def node(self, net):
        name = net.new_node()
        self.net_of[name] = net.name
        return name

    def port(self, net, spef, role):
        name = net.add_port(spef, role)
        self.net_of[name] = net.name
        return name

    def sections(self, length):
        return max(1, math.ceil(round(length / self.section, 9)))

    def wire(self, net, start, end, length, layer, width, edges=2, nodes=None):
        """Wire of LENGTH um from node START to node END, in pi sections.
        EDGES is the number of its edges that fringe to the substrate.
        Returns the nodes along it, ends included."""
        material = self.tech.layers[layer]
        self.used.add(layer)
        count = self.sections(length)
        piece = length / count
        ohms = material.sheet * piece / width
        farads = (material.area * width + material.fringe * edges) * piece * 1e-3
        path = [start] + (nodes or [self.node(net) for _ in range(count - 1)]) + [end]
        for a, b in zip(path, path[1:]):
            self.resistors.append((a, b, ohms))
            self.ground[a] = self.ground.get(a, 0.0) + farads / 2
            self.ground[b] = self.ground.get(b, 0.0) + farads / 2
        return path

    def via(self, lower_node, upper_node, lower, upper, cuts=1):
        step = ORDER.index(upper) - ORDER.index(lower)
        if step != 1:
            raise TechError(f"a via joins adjacent layers, not {lower} and {upper}")
        self.resistors.append((lower_node, upper_node, self.tech.vias[(lower, upper)].ohms / cuts))

    def couple(self, a, b, farads):
        key = (a, b) if a < b else (b, a)
        self.coupling[key] = self.coupling.get(key, 0.0) + farads


# ----------------------------------------------------------------------
# Routed trees
# ----------------------------------------------------------------------

@dataclass
class Tree:
    """Axis-aligned tree: points and edges between them. Horizontal
    edges run on the lower layer and vertical ones on the upper."""
    points: list = field(default_factory=list)
    edges: list = field(default_factory=list)       # (i, j)

    def add(self, point):
        if point in self.points:
            return self.points.index(point)
        self.points.append(point)
        return len(self.points) - 1

    def nearest(self, target):
        """Nearest point of any edge to TARGET, Manhattan, and its edge."""
        best = None
        for number, (i, j) in enumerate(self.edges):
            (x1, y1), (x2, y2) = self.points[i], self.points[j]
            x = min(max(target[0], min(x1, x2)), max(x1, x2))
            y = min(max(target[1], min(y1, y2)), max(y1, y2))
            distance = abs(x - target[0]) + abs(y - target[1])
            if best is None or distance < best[0]:
                best = (distance, (x, y), number)
        return best

    def split(self, number, point):
        i, j = self.edges[number]
        k = self.add(point)
        if k in (i, j):
            return k
        self.edges[number] = (i, k)
        self.edges.append((k, j))
        return k

    def route(self, start, point):
        """L route from tree point START to POINT, horizontal first."""
        x0, y0 = self.points[start]
        corner = self.add((point[0], y0))
        end = self.add(point)
        for a, b in ((start, corner), (corner, end)):
            if a != b:
                self.edges.append((a, b))
        return end


def steiner_tree(driver, sinks):
    """Rectilinear tree grown from the driver: each sink in turn, nearest
    first, is joined to the nearest point of the tree so far."""
    tree = Tree()
    root = tree.add(driver)
    left = list(sinks)
    first = min(left, key=lambda s: abs(s[0] - driver[0]) + abs(s[1] - driver[1]))
    tree.route(root, first)
    left.remove(first)
    while left:
        choice = min(left, key=lambda s: (tree.nearest(s)[0], s))
        _, point, number = tree.nearest(choice)
        tree.route(tree.split(number, point), choice)
        left.remove(choice)
    return tree


def build_tree(builder, net, tree, terminals, lower, upper, width):
    """Wires of TREE on two layers. TERMINALS maps a point to its port
    (spef name, role); a terminal's pin is on the lower layer."""
    horizontal, vertical = {}, {}
    for i, j in tree.edges:
        kind = horizontal if tree.points[i][1] == tree.points[j][1] else vertical
        kind.setdefault(i, []).append((i, j))
        kind.setdefault(j, []).append((i, j))

    # one node per point and layer, joined by a via where both meet
    nodes = {}
    for index, point in enumerate(tree.points):
        on_lower = index in horizontal or point in terminals
        on_upper = index in vertical
        if point in terminals:
            spef, role = terminals[point]
            nodes[(index, lower)] = builder.port(net, spef, role)
        elif on_lower:
            nodes[(index, lower)] = builder.node(net)
        if on_upper:
            nodes[(index, upper)] = builder.node(net)
        if on_lower and on_upper:
            builder.via(nodes[(index, lower)], nodes[(index, upper)], lower, upper, cuts=2)

    for i, j in tree.edges:
        (x1, y1), (x2, y2) = tree.points[i], tree.points[j]
        layer = lower if y1 == y2 else upper
        builder.wire(net, nodes[(i, layer)], nodes[(j, layer)], abs(x2 - x1) + abs(y2 - y1), layer, width)


def random_points(rng, count, size, step=2):
    """COUNT distinct points on a STEP um grid inside a square of SIZE
    um, drawn on a fixed grid of 1000 and scaled, so that SIZE scales a
    case without moving its points about."""
    points = set()
    while len(points) < count:
        x, y = rng.randrange(1001), rng.randrange(1001)
        points.add((round(x * size / 1000 / step) * step, round(y * size / 1000 / step) * step))
    return sorted(points)


def tree_case(tech, name, seed, sinks, size, lower, upper, width):
    rng = random.Random(seed)
    points = random_points(rng, sinks + 1, size)
    driver = points.pop(rng.randrange(len(points)))
    tree = steiner_tree(driver, points)
    builder = Builder(tech)
    net = builder.net(name)
    terminals = {driver: (f"{name}_drv:X", "driver")}
    for number, point in enumerate(points, 1):
        terminals[point] = (f"{name}_s{number}:A", "sink")
    build_tree(builder, net, tree, terminals, lower, upper, width)
    return builder


def htree_case(tech, name, seed, size, levels, lower, upper, width):
    """Symmetric H-tree driven at its centre. Each level is an H whose
    four corners are the centres of the next, at half the size."""
    tree = Tree()
    centre = (size, size)
    root = tree.add(centre)

    def grow(index, half):
        x, y = tree.points[index]
        corners = []
        for side in (-1, 1):
            end = tree.add((x + side * half, y))
            tree.edges.append((index, end) if side > 0 else (end, index))
            for up in (-1, 1):
                corner = tree.add((x + side * half, y + up * half))
                tree.edges.append((end, corner))
                corners.append(corner)
        return corners

    level, half = [root], size // 2
    for _ in range(levels):
        level = [corner for index in level for corner in grow(index, half)]
        half //= 2
    builder = Builder(tech)
    net = builder.net(name)
    terminals = {centre: (f"{name}_drv:X", "driver")}
    for number, index in enumerate(level, 1):
        terminals[tree.points[index]] = (f"{name}_s{number}:CLK", "sink")
    build_tree(builder, net, tree, terminals, lower, upper, width)
    return builder


def bus_case(tech, name, seed, lines, length, layer, width, spacing):
    """Parallel lines at SPACING, coupled edge to edge. An edge that faces
    a neighbour couples to it in place of fringing to the substrate."""
    builder = Builder(tech)
    material = tech.layers[layer]
    count = builder.sections(length)
    rows = []
    for number in range(lines):
        net = builder.net(f"{name}_{chr(ord('a') + number)}")
        start = builder.port(net, f"{net.name}_drv:X", "driver")
        end = builder.port(net, f"{net.name}_rcv:A", "sink")
        inside = [builder.node(net) for _ in range(count - 1)]
        edges = (number == 0) + (number == lines - 1)
        rows.append(builder.wire(net, start, end, length, layer, width, edges=edges, nodes=inside))
    piece = length / count * material.coupling(spacing) * 1e-3
    for upper, lower in zip(rows, rows[1:]):
        for k, (a, b) in enumerate(zip(upper, lower)):
            share = 0.5 if k in (0, count) else 1.0
            builder.couple(a, b, piece * share)
    return builder


def mesh_case(tech, name, seed, straps, pitch, lower, upper, width, cuts):
    """Supply mesh section: STRAPS horizontal straps on the lower layer
    and as many vertical on the upper, joined by via arrays at every
    crossing. Feeds are at the top ends of alternate vertical straps and
    loads at crossings of alternate horizontal straps."""
    builder = Builder(tech)
    net = builder.net(name)
    rng = random.Random(seed)
    span = pitch * straps
    offsets = [pitch // 2 + pitch * k for k in range(straps)]
    feeds = {(x, span) for x in offsets[::2]}
    loads = set()
    for y in offsets[1::2]:
        loads.add((rng.choice(offsets), y))

    # crossings and strap ends
    nodes = {}
    count = {"feed": 0, "load": 0}

    def node_at(point, layer):
        if (point, layer) not in nodes:
            role = "feed" if (layer == upper and point in feeds) else \
                   "load" if (layer == lower and point in loads) else None
            if role:
                count[role] += 1
                nodes[(point, layer)] = builder.port(net, f"{name}_{role}{count[role]}:VPWR", role)
            else:
                nodes[(point, layer)] = builder.node(net)
        return nodes[(point, layer)]

    for y in offsets:
        stops = [0] + offsets + [span]
        for a, b in zip(stops, stops[1:]):
            builder.wire(net, node_at((a, y), lower), node_at((b, y), lower), b - a, lower, width[0])
    for x in offsets:
        stops = [0] + offsets + [span]
        for a, b in zip(stops, stops[1:]):
            builder.wire(net, node_at((x, a), upper), node_at((x, b), upper), b - a, upper, width[1])
    for x in offsets:
        for y in offsets:
            builder.via(node_at((x, y), lower), node_at((x, y), upper), lower, upper, cuts)
    return builder


def line_case(tech, name, seed, length, layer, width):
    builder = Builder(tech)
    net = builder.net(name)
    start = builder.port(net, f"{name}_drv:X", "driver")
    end = builder.port(net, f"{name}_rcv:A", "sink")
    builder.wire(net, start, end, length, layer, width)
    return builder


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    name: str
    title: str
    seed: int
    make: object
    options: dict


CASES = {case.name: case for case in (
    Case("tree_300", "random Steiner tree, 6 sinks, met1 and met2", 300, tree_case,
         dict(sinks=6, size=290, lower="met1", upper="met2", width=0.14)),
    Case("tree_1000", "random Steiner tree, 16 sinks, met2 and met3", 1000, tree_case,
         dict(sinks=16, size=690, lower="met2", upper="met3", width=0.14)),
    Case("htree_2000", "clock H-tree, 16 sinks, symmetric, met3 and met4", 2000, htree_case,
         dict(size=448, levels=2, lower="met3", upper="met4", width=0.3)),
    Case("bus_2400", "three parallel met2 lines with coupling", 2400, bus_case,
         dict(lines=3, length=1600, layer="met2", width=0.14, spacing=0.14)),
    Case("mesh_4000", "supply mesh section, 8 taps, met4 and met5", 4000, mesh_case,
         dict(straps=8, pitch=62, lower="met4", upper="met5", width=(1.6, 1.6), cuts=4)),
    Case("line_5000", "single long met1 line", 5000, line_case,
         dict(length=9998, layer="met1", width=0.14)),
)}


def build(case, tech):
    return case.make(tech, case.name, case.seed, **case.options)


# ----------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------

def _value(value):
    return f"{value:.9g}"


def nodes_of(builder):
    """Every node: ports of each net in order, then internal ones."""
    ports = [port.node for net in builder.nets.values() for port in net.ports]
    seen = set(ports)
    internal = []
    for a, b, _ in builder.resistors:
        for node in (a, b):
            if node not in seen:
                seen.add(node)
                internal.append(node)
    return ports, internal


def spice_text(case, builder):
    ports, _ = nodes_of(builder)
    lines = [f"* {case.name}: {case.title}",
             f"* Generated by `{COMMAND}` from {builder.tech.path.name}, "
             f"extract style {STYLE}, seed {case.seed}. Do not edit.",
             f".subckt {case.name}"]
    for start in range(0, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    for number, (a, b, ohms) in enumerate(builder.resistors, 1):
        lines.append(f"R{number} {a} {b} {_value(ohms)}")
    number = 0
    for node, farads in builder.ground.items():
        number += 1
        lines.append(f"C{number} {node} 0 {_value(farads)}f")
    for (a, b), farads in builder.coupling.items():
        number += 1
        lines.append(f"C{number} {a} {b} {_value(farads)}f")
    lines.append(f".ends {case.name}")
    return "\n".join(lines) + "\n"


def spef_names(builder):
    """SPICE node -> SPEF node: a port is its instance pin, an internal
    node NET.nK becomes NET:K."""
    names = {}
    for net in builder.nets.values():
        for port in net.ports:
            names[port.node] = port.spef
    pattern = re.compile(r"^(.*)\.n(\d+)$")
    for node in builder.net_of:
        if node not in names:
            match = pattern.match(node)
            names[node] = f"{match.group(1)}:{match.group(2)}"
    return names


def spef_text(case, builder):
    names = spef_names(builder)
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{case.name}"', '*DATE ""',
             '*VENDOR "SORREL"', f'*PROGRAM "{COMMAND}"', '*VERSION "1"',
             '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    for net in builder.nets.values():
        mine = [node for node, owner in builder.net_of.items() if owner == net.name]
        own = set(mine)
        grounded = [(node, builder.ground[node]) for node in mine if node in builder.ground]
        coupled = [(a, b, farads) for (a, b), farads in builder.coupling.items()
                   if a in own or b in own]
        total = sum(farads for _, farads in grounded) + sum(farads for _, _, farads in coupled)
        lines += [f"*D_NET {net.name} {_value(total)}", "*CONN"]
        for port in net.ports:
            direction = "O" if port.role in ("driver", "feed") else "I"
            lines.append(f"*I {port.spef} {direction}")
        lines.append("*CAP")
        number = 0
        for node, farads in grounded:
            number += 1
            lines.append(f"{number} {names[node]} {_value(farads)}")
        for a, b, farads in coupled:
            number += 1
            first, second = (a, b) if a in own else (b, a)
            lines.append(f"{number} {names[first]} {names[second]} {_value(farads)}")
        lines.append("*RES")
        number = 0
        for a, b, ohms in builder.resistors:
            if a in own:
                number += 1
                lines.append(f"{number} {names[a]} {names[b]} {_value(ohms)}")
        lines += ["*END", ""]
    return "\n".join(lines)


def sidecar_text(case, builder):
    ports, internal = nodes_of(builder)
    tech = builder.tech
    lines = [f"# {case.name}: {case.title}",
             f"# Generated by `{COMMAND}` from {tech.path.name}, extract style {STYLE}. Do not edit.",
             "",
             f'name     = "{case.name}"',
             f"seed     = {case.seed}",
             f'datum    = "0"',
             f"nodes    = {len(ports) + len(internal)}",
             f"section  = {SECTION}        # um, longest pi section",
             "",
             "[geometry]"]
    for key, value in case.options.items():
        text = f'"{value}"' if isinstance(value, str) else \
               "[" + ", ".join(map(str, value)) + "]" if isinstance(value, tuple) else str(value)
        lines.append(f"{key:<8} = {text}")
    for net in builder.nets.values():
        for port in net.ports:
            lines += ["", "[[port]]", f'node = "{port.node}"', f'spef = "{port.spef}"',
                      f'role = "{port.role}"']
    for name in ORDER:
        if name not in builder.used:
            continue
        layer = tech.layers[name]
        lines += ["", "[[layer]]", f'name     = "{name}"',
                  f"sheet    = {layer.sheet:g}      # ohm/sq",
                  f"area     = {layer.area:g}      # aF/um^2",
                  f"fringe   = {layer.fringe:g}      # aF/um",
                  f"sidewall = {layer.sidewall:g}      # aF/um at 1 um",
                  f"offset   = {layer.offset:g}      # um"]
    for (lower, upper), via in tech.vias.items():
        if lower in builder.used and upper in builder.used:
            lines += ["", "[[via]]", f'name  = "{via.name}"', f'lower = "{lower}"',
                      f'upper = "{upper}"', f"ohms  = {via.ohms:g}      # one cut"]
    return "\n".join(lines) + "\n"


def write(case_names=None, out=OUT, tech_path=None):
    """Write CASE.sp, CASE.spef and CASE.toml of each case. Returns the
    node count of each."""
    tech = read_tech(tech_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    counts = {}
    for name in case_names or CASES:
        if name not in CASES:
            raise TechError(f"unknown case '{name}' (known: {', '.join(CASES)})")
        case = CASES[name]
        builder = build(case, tech)
        for suffix, text in ((".sp", spice_text), (".spef", spef_text), (".toml", sidecar_text)):
            path = out / f"{name}{suffix}"
            partial = path.with_name(path.name + ".part")
            partial.write_text(text(case, builder))
            partial.replace(path)
        ports, internal = nodes_of(builder)
        counts[name] = (len(ports) + len(internal), len(ports))
    return counts

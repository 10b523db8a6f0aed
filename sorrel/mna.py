# ----------------------------------------------------------------------
# mna.py  Partition into reducible networks and MNA
# ----------------------------------------------------------------------

import re
from collections import Counter
from dataclasses import dataclass, field

import networkx as nx
import numpy as np
import scipy.sparse as sp

from .netlist import Element

KOHM_PER_OHM = 1e-3
FF_PER_FARAD = 1e15

FLOATING     = "floating node"
BETWEEN      = "between ports"
NO_INTERNAL  = "no internal node"
NO_PORT      = "no port"

# Longest network name, well inside the 255 bytes of a file name
NAME_LIMIT   = 96


class PartitionError(RuntimeError):
    pass


@dataclass
class KeptElement(Element):
    reason: str = ""


# ----------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------

@dataclass
class Network:
    name: str
    ports: list
    internal: list
    datum: str
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    nets: list = field(default_factory=list)

    @property
    def n(self):
        return len(self.ports) + len(self.internal)

    @property
    def p(self):
        return len(self.ports)

    def index(self):
        return {node: i for i, node in enumerate(self.ports + self.internal)}

    def node_matrices(self):
        """Sparse nodal G (mS) and C (fF), ports first, datum removed."""
        index = self.index()
        size = self.n
        G = _stamp(self.resistors, index, self.datum, size,
                   lambda ohm: 1.0 / (ohm * KOHM_PER_OHM), self.name)
        C = _stamp(self.capacitors, index, self.datum, size,
                   lambda farad: farad * FF_PER_FARAD, self.name)
        return G, C

    def mna(self):
        """Sparse G, C, B with x = [v_P; v_I; i_P]."""
        G, C = self.node_matrices()
        return mna_form(G, C, self.p)


def _stamp(elements, index, datum, size, convert, where):
    rows, cols, values = [], [], []
    for element in elements:
        a, b = element.nodes
        amount = convert(element.value)
        ends = [index.get(node) for node in (a, b)]
        for node, end in zip((a, b), ends):
            if end is None and node != datum:
                raise PartitionError(
                    f"network {where}: {element.name} (line {element.line}) "
                    f"touches {node}, which is not one of its nodes")
        i, j = ends
        if i is not None:
            rows.append(i), cols.append(i), values.append(amount)
        if j is not None:
            rows.append(j), cols.append(j), values.append(amount)
        if i is not None and j is not None:
            rows += [i, j]
            cols += [j, i]
            values += [-amount, -amount]
    return sp.csr_matrix((values, (rows, cols)), shape=(size, size))


def mna_form(G_node, C_node, p):
    """MNA matrices from nodal ones: port currents appended as unknowns.
    Sparse input gives sparse csc output, dense gives dense."""
    size = G_node.shape[0]
    if sp.issparse(G_node):
        E = sp.eye(size, p, format="csr")
        G = sp.bmat([[G_node, -E], [E.T, None]], format="csc")
        C = sp.bmat([[C_node, None], [None, sp.csr_matrix((p, p))]], format="csc")
        B = sp.vstack([sp.csr_matrix((size, p)), sp.eye(p)], format="csc")
        return G, C, B
    E = np.eye(size, p)
    G = np.block([[G_node, -E], [E.T, np.zeros((p, p))]])
    C = np.zeros_like(G)
    C[:size, :size] = C_node
    B = np.vstack([np.zeros((size, p)), np.eye(p)])
    return G, C, B


# ----------------------------------------------------------------------
# Partition
# ----------------------------------------------------------------------

@dataclass
class Partition:
    cell: str
    datum: str
    ports: list
    networks: list
    kept: list
    counts: dict


def net_of(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def network_name(nets, index):
    """The first net, and the count of the others joined to it. A name
    past NAME_LIMIT is cut and takes the network's index instead."""
    name = nets[0] if len(nets) == 1 else f"{nets[0]}+{len(nets) - 1}"
    if len(name) > NAME_LIMIT:
        name = f"{name[:NAME_LIMIT - 12]}~{index}"
    return name


def partition(subckt, datum="VNB"):
    ports = (set(subckt.ports) | subckt.device_terminals()) - {datum}
    nodes = subckt.nodes()
    if datum not in nodes and datum != "0":
        raise PartitionError(f"{subckt.path}: datum {datum} is not a node of {subckt.name}")
    pin_rank = {pin: i for i, pin in enumerate(subckt.ports)}

    def port_key(node):
        return (pin_rank.get(node, len(pin_rank)), natural(node))

    # floating nodes; a resistive path to the datum also keeps G nonsingular
    resistive = nx.Graph()
    resistive.add_nodes_from(nodes)
    resistive.add_edges_from(element.nodes for element in subckt.resistors)
    anchored = set()
    for group in nx.connected_components(resistive):
        if group & ports or datum in group:
            anchored |= group
    floating = nodes - anchored
    kept = []

    def keep(element, reason):
        kept.append(KeptElement(**vars(element), reason=reason))

    resistors, capacitors = [], []
    for element in subckt.resistors:
        if set(element.nodes) & floating:
            keep(element, FLOATING)
        else:
            resistors.append(element)
    for element in subckt.capacitors:
        if set(element.nodes) & floating:
            keep(element, FLOATING)
        else:
            capacitors.append(element)
    internal = anchored - ports - {datum}

    # components of resistors and internal couplings
    graph = nx.Graph()
    for element in resistors:
        ends = [node for node in element.nodes if node != datum]
        graph.add_nodes_from(ends)
        if len(ends) == 2:
            graph.add_edge(*ends)
    coupling_ports = {}
    assigned = {}
    for number, element in enumerate(capacitors):
        a, b = element.nodes
        inside = [node for node in (a, b) if node in internal]
        if len(inside) == 2:
            graph.add_edge(a, b)
        elif len(inside) == 1:
            graph.add_node(inside[0])
            other = b if inside[0] == a else a
            if other != datum:
                coupling_ports.setdefault(inside[0], set()).add(other)
        else:
            keep(element, BETWEEN)
            continue
        assigned[number] = inside[0]

    component_of = {}
    for number, group in enumerate(nx.connected_components(graph)):
        for node in group:
            component_of[node] = number
    groups = {}
    for node, number in component_of.items():
        groups.setdefault(number, set()).add(node)

    members = {number: ([], []) for number in groups}
    for element in resistors:
        anchor = next(node for node in element.nodes if node != datum)
        members[component_of[anchor]][0].append(element)
    for number, anchor in assigned.items():
        members[component_of[anchor]][1].append(capacitors[number])

    # networks
    networks, used, kept_networks = [], Counter(), Counter()
    for number in sorted(groups, key=lambda k: min(natural(node) for node in groups[k])):
        group = groups[number]
        inner = sorted(group & internal, key=natural)
        own_ports = group & ports
        for node in inner:
            own_ports |= coupling_ports.get(node, set())
        own_ports = sorted(own_ports, key=port_key)
        group_resistors, group_capacitors = members[number]
        if not inner or not own_ports:
            reason = NO_PORT if inner else NO_INTERNAL
            kept_networks[reason] += 1
            for element in group_resistors + group_capacitors:
                keep(element, reason)
            continue
        nets = sorted({net_of(node) for node in group}, key=natural)
        name = network_name(nets, len(networks) + 1)
        used[name] += 1
        if used[name] > 1:
            name = f"{name}#{used[name]}"
        networks.append(Network(name, own_ports, inner, datum,
                                group_resistors, group_capacitors, nets))

    kept.sort(key=lambda element: element.line)
    reasons = Counter(element.reason for element in kept)
    counts = {
        "devices": len(subckt.devices),
        "resistors": len(subckt.resistors),
        "capacitors": len(subckt.capacitors),
        "negative capacitors": sum(element.value < 0 for element in subckt.capacitors),
        "ports": len(ports),
        "floating nodes": len(floating),
        "networks": len(networks),
        "internal nodes": sum(len(network.internal) for network in networks),
        "kept networks": dict(sorted(kept_networks.items())),
        "kept": dict(sorted(reasons.items())),
    }
    return Partition(subckt.name, datum, sorted(ports, key=port_key), networks, kept, counts)

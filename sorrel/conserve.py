# ----------------------------------------------------------------------
# conserve.py  RC netlist capacitance set to the C-only extraction
# ----------------------------------------------------------------------

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import limits as limits_file
from .netlist import NetlistError, read

LIMITS = limits_file.LIMITS

# Magic's tracker holds the open report on the double count under this
# title, quoted in the header of every corrected netlist
REPORT = ("`extresist` converts coupling capacitance to substrate capacitance "
          "and can double-count preserved coupling caps")

SUFFIX = re.compile(r"\.[tn]\d+$")


class ConserveError(RuntimeError):
    pass


def limits(path=LIMITS):
    """(relative, absolute in farad) of the conservation check."""
    try:
        values = limits_file.section("extract", ("conserved_pct", "conserved_af"), path)
    except limits_file.LimitsError as error:
        raise ConserveError(str(error)) from None
    return values["conserved_pct"] / 100.0, values["conserved_af"] * 1e-18


def net_of(node):
    """Net of a node: Magic's RC nodes Y.t0 and Y.n1 and the C-only
    a_27_47# belong to nets Y and a_27_47."""
    return SUFFIX.sub("", node).rstrip("#")


def substrate_of(ext_path):
    """Name of the substrate net in Magic's .ext file."""
    ext_path = Path(ext_path)
    if not ext_path.is_file():
        raise ConserveError(f"{ext_path}: no .ext file to name the substrate")
    for line in ext_path.read_text(errors="replace").splitlines():
        match = re.match(r'substrate\s+"([^"]+)"', line)
        if match:
            return net_of(match.group(1))
    raise ConserveError(f"{ext_path}: no substrate line")


# ----------------------------------------------------------------------
# Capacitance by net
# ----------------------------------------------------------------------

@dataclass
class Nets:
    substrate: dict     # net -> farad to the substrate net
    coupling: dict      # (net, net), sorted -> farad
    names: set          # every net with a node in the netlist

    def total_coupling(self, net):
        return sum(amount for pair, amount in self.coupling.items() if net in pair)


def _subckt(path):
    try:
        return read(path)
    except NetlistError as error:
        raise ConserveError(str(error)) from None


def by_net(subckt, substrate):
    """Capacitance of SUBCKT summed by net. A capacitor with both ends on
    one net has no C-only counterpart and fails."""
    if substrate not in {net_of(node) for node in subckt.nodes()}:
        raise ConserveError(f"{subckt.path}: no node of the substrate net {substrate}")
    ground, coupling = defaultdict(float), defaultdict(float)
    for element in subckt.capacitors:
        first, second = (net_of(node) for node in element.nodes)
        if first == second:
            raise ConserveError(f"{subckt.path}:{element.line}: {element.name} joins two nodes "
                                f"of net {first}")
        if substrate in (first, second):
            ground[second if first == substrate else first] += element.value
        else:
            coupling[tuple(sorted((first, second)))] += element.value
    return Nets(dict(ground), dict(coupling), {net_of(node) for node in subckt.nodes()})


def _same_nets(rc, c_only, rc_path, c_path):
    only_rc = sorted(rc.names - c_only.names)
    only_c = sorted(c_only.names - rc.names)
    if only_rc:
        raise ConserveError(f"net {only_rc[0]} is in {rc_path} and not in {c_path}")
    if only_c:
        raise ConserveError(f"net {only_c[0]} is in {c_path} and not in {rc_path}")


# ----------------------------------------------------------------------
# Correction
# ----------------------------------------------------------------------

def _format(farad):
    return f"{farad * 1e15:.9g}f"


def correct(rc_path, c_path, substrate):
    """Capacitor cards [(node, node, farad)] that give the RC netlist
    RC_PATH the C-only capacitance of C_PATH, net by net and pair by pair.
    Magic's nodes are kept: a coupling that the RC netlist holds is scaled
    where it stands, and one that extresist moved to the substrate goes
    back between the two nets' nodes of most substrate capacitance. Each
    net's substrate capacitance is spread in proportion to Magic's own,
    a negative capacitor weighing zero."""
    rc = _subckt(rc_path)
    c_only = by_net(_subckt(c_path), substrate)
    _same_nets(by_net(rc, substrate), c_only, rc_path, c_path)

    nodes = defaultdict(set)
    for node in rc.nodes():
        nodes[net_of(node)].add(node)

    # Magic's substrate capacitance of each node, and its largest card
    weight, ground_node = defaultdict(float), {}
    pairs = defaultdict(list)
    for element in rc.capacitors:
        first, second = element.nodes
        nets = (net_of(first), net_of(second))
        if substrate in nets:
            node, other = (second, first) if nets[0] == substrate else (first, second)
            amount = max(element.value, 0.0)
            weight[node] += amount
            best = ground_node.get(node)
            if best is None or amount > best[0]:
                ground_node[node] = (amount, other)
        else:
            pairs[tuple(sorted(nets))].append(element)

    def main_node(net):
        """Node of NET with the most substrate capacitance; the node named
        as the net where Magic gave none."""
        candidates = sorted(nodes[net])
        best = max(candidates, key=lambda node: (weight[node], node == net))
        return best

    substrate_node = main_node(substrate)
    cards = []

    for net in sorted(c_only.substrate):
        target = c_only.substrate[net]
        if target == 0.0:
            continue
        members = sorted(nodes[net])
        total = sum(weight[node] for node in members)
        if total > 0.0:
            for node in members:
                if weight[node] > 0.0:
                    cards.append((node, ground_node[node][1], target * weight[node] / total))
        else:
            cards.append((main_node(net), substrate_node, target))

    for pair in sorted(c_only.coupling):
        target = c_only.coupling[pair]
        if target == 0.0:
            continue
        kept = [element for element in pairs.get(pair, []) if element.value > 0.0]
        held = sum(element.value for element in kept)
        if held > 0.0:
            for element in kept:
                cards.append((*element.nodes, target * element.value / held))
        else:
            cards.append((main_node(pair[0]), main_node(pair[1]), target))
    return rc, cards


def corrected_text(rc_text, cards, rc_name, c_name, source):
    """RC_TEXT with its capacitor cards replaced by CARDS and a header
    that says why."""
    lines = [line for line in rc_text.splitlines() if not line.startswith("* Extracted by")]
    kept = [line for line in lines if line[:1].upper() != "C"]
    at = next((number for number, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if at is None:
        raise ConserveError(f"{source}: no .ends line")
    written = [f"C{number} {first} {second} {_format(amount)}"
               for number, (first, second, amount) in enumerate(cards)]
    header = [
        "* Extracted by sorrel extract with Magic (RC, extresist), capacitance corrected",
        "* Magic's extresist counts every coupling capacitor twice, once to the substrate of",
        "* each node, and grounds the couplings of the nets it replaces. Open report on",
        f"* Magic's tracker: \"{REPORT}\".",
        f"* Transistors and resistors are those of the RC extraction {rc_name}.",
        f"* Each net's and each pair's capacitance is that of the C-only extraction {c_name}.",
    ]
    return "\n".join(header + kept[:at] + written + kept[at:]) + "\n"


# ----------------------------------------------------------------------
# Conservation check
# ----------------------------------------------------------------------

def misses(corrected_path, c_path, substrate, relative, absolute):
    """[text] of every net whose substrate or total coupling capacitance,
    and every pair whose coupling, differs from the C-only figure by more
    than RELATIVE of it or ABSOLUTE farad, whichever is larger."""
    corrected = by_net(_subckt(corrected_path), substrate)
    c_only = by_net(_subckt(c_path), substrate)
    _same_nets(corrected, c_only, corrected_path, c_path)

    found = []

    def compare(what, own, reference):
        bound = max(relative * abs(reference), absolute)
        if abs(own - reference) > bound:
            found.append(f"{what}: {own * 1e15:.6g} fF against {reference * 1e15:.6g} fF C-only "
                         f"(bound {bound * 1e18:.3g} aF)")

    for net in sorted(c_only.names - {substrate}):
        compare(f"net {net} to {substrate}", corrected.substrate.get(net, 0.0),
                c_only.substrate.get(net, 0.0))
        compare(f"net {net} coupling", corrected.total_coupling(net), c_only.total_coupling(net))
    for pair in sorted(set(corrected.coupling) | set(c_only.coupling)):
        compare(f"nets {pair[0]} and {pair[1]}", corrected.coupling.get(pair, 0.0),
                c_only.coupling.get(pair, 0.0))
    return found


def totals(path):
    """Sum of every capacitor of a netlist, farad."""
    return sum(element.value for element in _subckt(path).capacitors)

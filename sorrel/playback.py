# ----------------------------------------------------------------------
# playback.py  Reduced RC models as ngspice subcircuits
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import scipy.linalg
from spicelib import RawRead

from . import runner


class PlaybackError(RuntimeError):
    pass


BLOCKS = ("G_pp", "C_pp", "G_pi", "C_pi", "G_ip", "C_ip", "G_ii", "C_ii")

# Asymmetry allowed in the blocks of a model before it is refused. This
# is the rounding left by a congruence in double precision, not a figure.
ROUNDING = 1e-12

# Frequency grid of the network checks, rad/ps
OMEGA_MIN = 1e-6
OMEGA_MAX = 2.0

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_.$]*$")


# ----------------------------------------------------------------------
# Model blocks
# ----------------------------------------------------------------------

def _blocks(reduced):
    """The eight blocks as float arrays, checked for shape, finiteness
    and symmetry. Fails with the network's name."""
    name = getattr(reduced, "name", None)
    if not name:
        raise PlaybackError("reduced model has no name")
    for field in ("ports", "datum") + BLOCKS:
        if getattr(reduced, field, None) is None:
            raise PlaybackError(f"reduced model {name}: field {field} missing")

    ports = list(reduced.ports)
    datum = str(reduced.datum)
    if not ports:
        raise PlaybackError(f"reduced model {name}: no ports")
    if len(set(ports)) != len(ports):
        raise PlaybackError(f"reduced model {name}: a port is listed twice in {ports}")
    if datum in ports:
        raise PlaybackError(f"reduced model {name}: datum {datum} is also a port")

    blocks = {}
    for field in BLOCKS:
        try:
            blocks[field] = np.atleast_2d(np.asarray(getattr(reduced, field), dtype=float))
        except (TypeError, ValueError) as error:
            raise PlaybackError(f"reduced model {name}: {field} is not a real matrix ({error})")
        if not np.all(np.isfinite(blocks[field])):
            raise PlaybackError(f"reduced model {name}: {field} holds a value that is not finite")

    p = len(ports)
    q = blocks["G_ii"].shape[0] if blocks["G_ii"].size else 0
    for field in BLOCKS:
        if blocks[field].size == 0:
            blocks[field] = blocks[field].reshape(_shape(field, p, q))
    for field in BLOCKS:
        if blocks[field].shape != _shape(field, p, q):
            raise PlaybackError(
                f"reduced model {name}: {field} is {blocks[field].shape}, "
                f"expected {_shape(field, p, q)} for {p} ports and {q} states")

    q2 = getattr(reduced, "q2", None)
    if q2 is not None and int(q2) != q:
        raise PlaybackError(f"reduced model {name}: q2 = {q2} but G_ii is {q} by {q}")

    pairs = [("G_pp", "G_pp"), ("C_pp", "C_pp"), ("G_ii", "G_ii"),
             ("C_ii", "C_ii"), ("G_pi", "G_ip"), ("C_pi", "C_ip")]
    for upper, lower in pairs:
        a, b = blocks[upper], blocks[lower].T
        scale = max(np.abs(a).max(initial=0.0), np.abs(b).max(initial=0.0))
        if np.abs(a - b).max(initial=0.0) > ROUNDING * scale:
            raise PlaybackError(
                f"reduced model {name}: {lower} is not the transpose of {upper} "
                f"(differs by {np.abs(a - b).max():.3g} of {scale:.3g})")
    return ports, datum, blocks


def _shape(field, p, q):
    rows = p if field[2] == "p" else q
    columns = p if field[3] == "p" else q
    return (rows, columns)


def admittance(reduced, omega):
    """Port admittance Y(j omega) in mS, shape (points, p, p), omega in
    rad/ps."""
    ports, _, b = _blocks(reduced)
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    result = np.empty((len(omega), len(ports), len(ports)), dtype=complex)
    for k, w in enumerate(omega):
        s = 1j * w
        y = b["G_pp"] + s * b["C_pp"]
        if b["G_ii"].size:
            y = y - (b["G_pi"] + s * b["C_pi"]) @ np.linalg.solve(
                b["G_ii"] + s * b["C_ii"], b["G_ip"] + s * b["C_ip"])
        result[k] = y
    return result


def _state_space(reduced, blocks):
    """Split the model into its DC part and its dynamic states by the
    congruence T = [I 0; Z0 I], Z0 = -G_ii^-1 G_ip, which leaves G
    block diagonal, then take the eigenbasis of the internal pencil.
    Returns the DC port conductance y_dc, the port capacitance c_pp, the
    state eigenvalues lam (fF at 1 mS) and the port-to-state capacitive
    coupling c_ps."""
    q = blocks["G_ii"].shape[0]
    p = blocks["G_pp"].shape[0]
    y_dc, c_pp = blocks["G_pp"].copy(), blocks["C_pp"].copy()
    lam, c_ps = np.zeros(0), np.zeros((p, 0))
    if q:
        try:
            factor = scipy.linalg.cho_factor(blocks["G_ii"])
            lam, basis = scipy.linalg.eigh(blocks["C_ii"], blocks["G_ii"])
        except (np.linalg.LinAlgError, ValueError) as error:
            raise PlaybackError(
                f"reduced model {reduced.name}: internal pencil cannot be decomposed, "
                f"G_ii is not positive definite ({error})")
        static = -scipy.linalg.cho_solve(factor, blocks["G_ip"])
        y_dc = blocks["G_pp"] + blocks["G_pi"] @ static
        c_pp = (blocks["C_pp"] + blocks["C_pi"] @ static + static.T @ blocks["C_ip"]
                + static.T @ blocks["C_ii"] @ static)
        coupling = blocks["C_pi"] + static.T @ blocks["C_ii"]
        order = np.argsort(-lam, kind="stable")
        lam, basis = lam[order], basis[:, order]
        c_ps = coupling @ basis
    return (y_dc + y_dc.T) / 2, (c_pp + c_pp.T) / 2, lam, c_ps


# ----------------------------------------------------------------------
# Macromodel cards
# ----------------------------------------------------------------------

def _number(value):
    return f"{value:.17g}"


def _branches(matrix, to_datum=True):
    """Two-terminal branches (a, b, value) of a symmetric nodal matrix,
    b = None for the branch to the datum. Values may be negative."""
    n = matrix.shape[0]
    branches = []
    for a in range(n):
        for b in range(a + 1, n):
            if matrix[a, b] != 0.0:
                branches.append((a, b, -matrix[a, b]))
        total = matrix[a].sum()
        if to_datum and total != 0.0:
            branches.append((a, None, total))
    return branches


def _branch_cards(letter, nodes, datum, matrix, convert, to_datum=True):
    cards = []
    for a, b, amount in _branches(matrix, to_datum):
        far = datum if b is None else nodes[b]
        cards.append(f"{letter}{nodes[a]}_{far} {nodes[a]} {far} {_number(convert(amount))}")
    return cards


def write_macromodel(reduced, subckt_name, grounded=True):
    """ngspice .subckt of one reduced network. Pins are the ports in
    order, then the datum."""
    return _macromodel(reduced, subckt_name, grounded)[0]


def _macromodel(reduced, subckt_name, grounded=True):
    if not isinstance(subckt_name, str) or not NAME.match(subckt_name):
        raise PlaybackError(f"'{subckt_name}' is not a legal subcircuit name")
    ports, datum, blocks = _blocks(reduced)
    y_dc, c_pp, lam, c_ps = _state_space(reduced, blocks)

    pins = [f"p{k + 1}" for k in range(len(ports))]
    states = [f"s{i + 1}" for i in range(len(lam))]
    ref = "ref"

    # DC conductance among the ports
    # The DC rows of a network with no resistor to the datum sum to zero
    # by topology. What is left of them is rounding, which on a supply net
    # of a few ohms would be picoamps of false leakage, so no branch to
    # the datum is written.
    cards = _branch_cards("R", pins, ref, y_dc, lambda g: 1e3 / g, to_datum=grounded)

    # Capacitance of ports and states
    # The whole symmetric C of ports and states is stamped as capacitors,
    # so the port-to-state coupling appears as capacitors that may be
    # negative. B sources with ddt() are not used because ngspice gives
    # them no AC stamp, which would drop the coupling from an AC run.
    capacitance = np.block([[c_pp, c_ps], [c_ps.T, np.diag(lam)]])
    cards += _branch_cards("C", pins + states, ref, capacitance, lambda c: 1e-15 * c)

    # States, 1 kOhm each, coupled to the ports through capacitance only
    cards += [f"R{state}_ref {state} {ref} 1000" for state in states]

    head = [f"* {reduced.name}: {len(ports)} ports, {len(states)} states, datum {datum}"]
    head += [f"* {pin} {port}" for pin, port in zip(pins, ports)]
    text = "\n".join(head + [f".subckt {subckt_name} {' '.join(pins)} {ref}"]
                      + cards + [f".ends {subckt_name}", ""])
    return text, len(states)


def element_count(text):
    """Element cards in a netlist text."""
    return sum(1 for line in text.splitlines()
               if line and line[0].upper() in "RCGEFHBLVIXM")


# ----------------------------------------------------------------------
# Reduced cell netlist
# ----------------------------------------------------------------------

def _partition_view(partition):
    """(networks, kept) of a partition of sorrel.mna."""
    try:
        return list(partition.networks), list(partition.kept)
    except (AttributeError, TypeError) as error:
        raise PlaybackError(f"partition lacks a field: {error}")


def grounded(network):
    """True when a resistor of the network ends on its datum."""
    return any(network.datum in element.nodes for element in network.resistors)


def replaced(network, reduced):
    """True when the reduced model has fewer states than the network has
    internal nodes."""
    if reduced is None:
        return False
    if getattr(reduced, "q2", None) is None:
        raise PlaybackError(f"reduced model of network {network.name}: field q2 missing")
    return int(reduced.q2) < len(network.internal)


def _card(element):
    return f"{element.name} {element.nodes[0]} {element.nodes[1]} {_number(element.value)}"


def _check_cover(subckt, networks, kept):
    """Every R and C of the full netlist is in exactly one place."""
    seen = {}
    for network in networks:
        for element in network.resistors + network.capacitors:
            seen.setdefault(element.name, []).append(f"network {network.name}")
    for element in kept:
        seen.setdefault(element.name, []).append("kept")
    for element in subckt.resistors + subckt.capacitors:
        places = seen.pop(element.name, [])
        if len(places) != 1:
            where = ", ".join(places) if places else "nowhere"
            raise PlaybackError(f"{subckt.name}: element {element.name} is placed {where}")
    if seen:
        raise PlaybackError(f"{subckt.name}: partition holds elements not in the netlist: "
                            f"{', '.join(sorted(seen))}")


def write_cell(subckt, partition, reduced_by_network, path, replace_all=False):
    """Write the reduced cell netlist; return its counts. A network is
    replaced when its reduced model has fewer states than it has internal
    nodes, or always with replace_all."""
    networks, kept = _partition_view(partition)
    _check_cover(subckt, networks, kept)
    unknown = set(reduced_by_network) - {network.name for network in networks}
    if unknown:
        raise PlaybackError(f"{subckt.name}: models given for no network of the partition: "
                            f"{', '.join(sorted(map(str, unknown)))}")
    device_names = {device.name.lower() for device in subckt.devices}

    models, body, state_count, model_elements = [], [], 0, 0
    reduced_names, kept_names = [], []
    for index, network in enumerate(networks, 1):
        if network.name not in reduced_by_network:
            raise PlaybackError(f"{subckt.name}: no reduced model given for network {network.name}")
        reduced = reduced_by_network[network.name]
        if reduced is not None:
            ports = list(getattr(reduced, "ports", None) or [])
            datum = str(getattr(reduced, "datum", None))
            if ports != network.ports or datum != network.datum:
                raise PlaybackError(
                    f"{subckt.name}: network {network.name} has ports {network.ports} "
                    f"and datum {network.datum}, its model {ports} and {datum}")
        if reduced is not None and (replace_all or replaced(network, reduced)):
            label = re.sub(r"[^A-Za-z0-9_]", "_", str(network.name))
            model_name = f"{subckt.name}__rc{index}_{label}"
            instance = f"Xrc{index}"
            if instance.lower() in device_names:
                raise PlaybackError(f"{subckt.name}: instance name {instance} is taken by a device")
            text, states = _macromodel(reduced, model_name, grounded(network))
            models.append(text)
            model_elements += element_count(text)
            state_count += states
            body.append(f"{instance} {' '.join(network.ports)} {network.datum} {model_name}")
            reduced_names.append(network.name)
        else:
            body += [_card(element) for element in network.resistors + network.capacitors]
            kept_names.append(network.name)

    lines = [f"* {subckt.name} with reduced RC networks", ""]
    lines += models
    lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
    lines += [device.text for device in subckt.devices]
    lines += [_card(element) for element in kept]
    lines += body
    lines += [f".ends {subckt.name}", ""]
    text = "\n".join(lines)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    partial.replace(path)

    top_nodes = set(subckt.ports)
    for device in subckt.devices:
        top_nodes.update(device.nodes)
    for element in kept:
        top_nodes.update(element.nodes)
    for network in networks:
        top_nodes.update(network.ports)
        if network.name in reduced_names:
            top_nodes.add(network.datum)
        else:
            for element in network.resistors + network.capacitors:
                top_nodes.update(element.nodes)
    top_elements = (len(subckt.devices) + len(kept)
                    + sum(len(n.resistors) + len(n.capacitors) for n in networks
                          if n.name in kept_names))
    return {
        "cell":              subckt.name,
        "path":              str(path),
        "networks_reduced":  reduced_names,
        "networks_kept":     kept_names,
        "full_nodes":        len(subckt.nodes()),
        "full_elements":     len(subckt.resistors) + len(subckt.capacitors) + len(subckt.devices),
        "reduced_nodes":     len(top_nodes) + state_count,
        "reduced_elements":  top_elements + model_elements,
    }


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

ABORT = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def simulate(deck, run_root, name, label, expect=(), raw="out.raw"):
    """Run one ngspice deck in the fresh folder RUN_ROOT/NAME; return the
    vectors of the raw file that the deck writes, by lower-case name.
    Every name in EXPECT must be among them."""
    path = runner.folder(run_root, name)
    runner.run(deck, path, label)
    log = path / runner.LOG
    aborted = [line for line in log.read_text(errors="replace").splitlines() if ABORT.search(line)]
    if aborted:
        raise PlaybackError(f"{label}: {aborted[0].strip()} (see {log})")
    return read_raw(path / raw, label, expect, log)


def read_raw(output, label, expect=(), log=None):
    """Vectors of an ngspice raw file by lower-case name; every name in
    EXPECT must be among them."""
    output = Path(output)
    see = f" (see {log})" if log else ""
    if not output.is_file():
        raise PlaybackError(f"{label}: ngspice wrote no {output}{see}")

    # spicelib reads a garbled file as one with no vectors, so the
    # vectors are counted here.
    try:
        data = RawRead(str(output), traces_to_read="*", verbose=False)
        vectors = {trace.lower(): np.asarray(data.get_trace(trace).get_wave())
                   for trace in data.get_trace_names()}
    except Exception as error:
        raise PlaybackError(f"{label}: cannot read {output}: {error}")
    if not vectors or any(len(wave) == 0 for wave in vectors.values()):
        raise PlaybackError(f"{label}: {output} holds no points")
    lengths = {len(wave) for wave in vectors.values()}
    if len(lengths) > 1:
        raise PlaybackError(f"{label}: {output} holds vectors of unequal length")
    missing = [vector for vector in expect if vector.lower() not in vectors]
    if missing:
        raise PlaybackError(f"{label}: {output} lacks {', '.join(missing)}")
    return vectors


def ngspice_admittance(macromodel, subckt_name, port_count, run_root, name, per_decade=3):
    """Port admittance of a written macromodel from an ngspice AC run over
    OMEGA_MIN to OMEGA_MAX. Returns (omega in rad/ps, Y in mS)."""
    lines = ["ngspice admittance of a macromodel", macromodel]
    # One copy of the model for each driven port, so a single AC run
    # gives every column.
    for j in range(port_count):
        nodes = [f"n{j + 1}_{k + 1}" for k in range(port_count)]
        lines.append(f"X{j + 1} {' '.join(nodes)} 0 {subckt_name}")
        for k, node in enumerate(nodes):
            lines.append(f"V{j + 1}_{k + 1} {node} 0 dc 0 ac {1 if k == j else 0}")
    start, stop = (OMEGA_MIN * 1e12 / (2 * np.pi), OMEGA_MAX * 1e12 / (2 * np.pi))
    lines += [".control", f"ac dec {per_decade} {_number(start)} {_number(stop)}",
              "write out.raw all", ".endc", ".end", ""]
    label = f"AC run of {subckt_name}"
    currents = [f"i(v{j + 1}_{k + 1})" for j in range(port_count) for k in range(port_count)]
    vectors = simulate("\n".join(lines), run_root, name, label, ["frequency"] + currents)

    omega = vectors["frequency"].real * 2 * np.pi * 1e-12
    y = np.empty((len(omega), port_count, port_count), dtype=complex)
    for j in range(port_count):
        for k in range(port_count):
            trace = f"i(v{j + 1}_{k + 1})"
            # The branch current runs into the source's + node, so the
            # current into the model is its negative.
            y[:, k, j] = -vectors[trace] * 1e3
    return omega, y


# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

def worst_relative(reference, value):
    """Worst entry-wise relative error and its index. An entry whose
    reference is exactly zero counts as infinite unless it matches."""
    reference = np.asarray(reference)
    value = np.asarray(value)
    if reference.shape != value.shape or reference.size == 0:
        raise PlaybackError(f"cannot compare shapes {reference.shape} and {value.shape}")
    difference = np.abs(value - reference)
    size = np.abs(reference)
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.where(difference == 0.0, 0.0, difference / size)
    if not np.all(np.isfinite(value)):
        raise PlaybackError("compared values hold a value that is not finite")
    index = np.unravel_index(np.argmax(error), error.shape)
    return float(error[index]), index


def worst_difference(time, wave, other_time, other_wave):
    """Worst |wave - other| over the time points of the first waveform,
    the second interpolated linearly; returns (difference, time)."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    other_time, other_wave = np.asarray(other_time, float), np.asarray(other_wave, float)
    for t, v in ((time, wave), (other_time, other_wave)):
        if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)):
            raise PlaybackError("waveform is empty, ragged or not finite")
        if np.any(np.diff(t) < 0.0):
            raise PlaybackError("waveform time is not increasing")
    if time[0] < other_time[0] or time[-1] > other_time[-1]:
        raise PlaybackError(
            f"waveforms cover {time[0]:.4g} to {time[-1]:.4g} and "
            f"{other_time[0]:.4g} to {other_time[-1]:.4g}")
    difference = np.abs(wave - np.interp(time, other_time, other_wave))
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(time[worst])


def crossing(time, wave, level, rising, after=None):
    """Time of the first crossing of level in the given sense, linear
    between points."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    for k in range(start + 1, len(time)):
        a, b = wave[k - 1], wave[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]))
    sense = "rising" if rising else "falling"
    raise PlaybackError(f"no {sense} crossing of {level:.4g}"
                        + ("" if after is None else f" after {after:.4g}"))

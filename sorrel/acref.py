# ----------------------------------------------------------------------
# acref.py  Network admittance against an ngspice AC run
# ----------------------------------------------------------------------

import time
from pathlib import Path

import numpy as np

from . import claims, files, mna, netlist, pending, playback
from . import limits as limits_file
from . import reduce as reducer

LIMITS = limits_file.LIMITS
RUNS   = Path("build/runs/acref")

# Points of the comparison besides DC, rad/ps
OMEGAS = (0.02, 0.2, 2.0)

# Currents of one .save line of the reference deck
SAVE_LINE = 40


class ReferenceError(RuntimeError):
    pass


def load_limits(path=LIMITS):
    try:
        return limits_file.section("admittance", ("ngspice_relative",), path)
    except limits_file.LimitsError as error:
        raise ReferenceError(str(error)) from None


def largest(networks):
    """The network with the most internal nodes, the first in name order
    among equals."""
    if not networks:
        raise ReferenceError("no network to pick from")
    return min(networks, key=lambda network: (-len(network.internal), mna.natural(network.name)))


# ----------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------

def original_cards(path, network):
    """The network's resistor and capacitor cards as the netlist file
    holds them, so that the reference does not go through the stamping
    of the MNA."""
    lines = Path(path).read_text().splitlines()
    cards = []
    for element in network.resistors + network.capacitors:
        if not 1 <= element.line <= len(lines):
            raise ReferenceError(f"{path}: {element.name} is on line {element.line}, past the end")
        card = lines[element.line - 1].strip()
        words = card.split()
        if not words or words[0] != element.name or len(words) < 4:
            raise ReferenceError(f"{path}:{element.line}: expected the card of {element.name}, "
                                 f"found '{card}'")
        cards.append(" ".join(words[:4]))
    return cards


def deck(title, network, cards):
    """One copy of the network for each driven port, so that the DC point
    and one AC sweep give every column of Y."""
    pins = list(network.ports) + ([] if network.datum == "0" else [network.datum])
    lines = [f"* admittance reference of {title}", f".subckt ref {' '.join(pins)}"]
    lines += cards + [".ends ref"]
    p = network.p
    currents = []
    for j in range(p):
        nodes = [f"n{j + 1}_{k + 1}" for k in range(p)]
        ground = [] if network.datum == "0" else ["0"]
        lines.append(f"x{j + 1} {' '.join(nodes + ground)} ref")
        for k, node in enumerate(nodes):
            level = 1 if k == j else 0
            lines.append(f"v{j + 1}_{k + 1} {node} 0 dc {level} ac {level}")
            currents.append(f"i(v{j + 1}_{k + 1})")
    hertz = [omega * 1e12 / (2.0 * np.pi) for omega in OMEGAS]

    # ngspice's write takes a limited number of vectors (a 43-port network
    # has 1849 currents), so they are saved in short lines and written whole
    lines += [f".save {' '.join(currents[k:k + SAVE_LINE])}"
              for k in range(0, len(currents), SAVE_LINE)]
    lines += [".control", "op", "write dc.raw",
              f"ac dec 1 {hertz[0]:.12g} {hertz[-1]:.12g}",
              "write ac.raw", ".endc", ".end", ""]
    return "\n".join(lines), currents


def ngspice_admittance(title, network, cards, run_root=RUNS):
    """Y (mS) at DC and at each AC point, and the AC points in rad/ps."""
    text, currents = deck(title, network, cards)
    label = f"admittance reference of {title}"
    folder = title.replace("/", "_")
    dc = playback.simulate(text, run_root, folder, label, currents, raw="dc.raw")
    path = Path(run_root) / folder
    ac = playback.read_raw(path / "ac.raw", label, ["frequency"] + currents)
    omegas = np.real(ac["frequency"]) * 2.0 * np.pi * 1e-12
    if len(omegas) != len(OMEGAS):
        raise ReferenceError(f"{label}: {len(omegas)} AC points, expected {len(OMEGAS)}")

    # The source current runs into its + node, so the current into the
    # network is its negative.
    p = network.p
    result = np.empty((1 + len(omegas), p, p), dtype=complex)
    for j in range(p):
        for k in range(p):
            name = f"i(v{j + 1}_{k + 1})"
            result[0, k, j] = -np.real(dc[name][0]) * 1e3
            result[1:, k, j] = -ac[name] * 1e3
    return np.concatenate([[0.0], omegas]), result


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(omegas, reference, model):
    """Worst ||model - reference||_F / ||reference||_F over the points,
    and the point where it falls."""
    errors = claims.relative_errors(model, reference)
    return claims.worst_point(errors, omegas)


def check_network(title, path, network, run_root=RUNS):
    cards = original_cards(path, network)
    omegas, reference = ngspice_admittance(title, network, cards, run_root)
    G, C = network.node_matrices()
    model = reducer.node_admittance(G, C, network.p, 1j * omegas, title)
    return compare(omegas, reference, model)


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

def passes(error, bound):
    return bool(np.isfinite(error) and error <= bound)


def run(cells=(), cases=(), extracted_dir="build/extracted", out_dir="build", run_root=RUNS,
        pending_path=pending.PENDING, limits_path=LIMITS, cases_dir=claims.CASES_DIR):
    """The largest network of every cell and case against ngspice.
    Returns True when every network ran, nothing unlisted misses and no
    row is stale."""
    started = time.perf_counter()
    bound = load_limits(limits_path)["ngspice_relative"]
    listed = pending.load(pending_path)
    misses, errors, records = {}, {}, []
    for name, path, datum, _ in claims.sources(cells, cases, extracted_dir, cases_dir):
        try:
            network = largest(mna.partition(netlist.read(path), datum).networks)
        except (netlist.NetlistError, mna.PartitionError, ReferenceError) as error:
            errors[f"{name}:netlist"] = str(error)
            continue
        item = f"{name}/{network.name}"
        try:
            error, omega = check_network(item, path, network, run_root)
        except Exception as failure:  # a reference that can't run fails, named
            errors[f"{item}:run"] = f"{type(failure).__name__}: {failure}"
            continue
        passed = passes(error, bound)
        if not passed:
            misses[f"{item}:admittance"] = (f"{error:.3g} relative at {omega:.3g} rad/ps "
                                            f"(bound {bound:g})")
        records.append({"cell": name, "network": network.name, "p": network.p,
                        "n_internal": len(network.internal), "error": error,
                        "omega": omega, "pass": passed})

    elapsed = time.perf_counter() - started
    files.write_json(Path(out_dir) / "reports" / "acref.json",
                     {"bound": bound, "omegas": [0.0, *OMEGAS], "seconds": elapsed,
                      "networks": records, "misses": misses, "errors": errors})
    lines = [[record["cell"], record["network"], str(record["p"]), str(record["n_internal"]),
              f"{record['error']:.2e}", f"{record['omega']:.3g}",
              "pass" if record["pass"] else "MISS"] for record in records]
    text = (f"MNA admittance against ngspice AC (bound {bound:g})\n"
            + claims.text_table(["cell", "network", "p", "internal", "error", "at rad/ps",
                                 "verdict"], lines)
            + f"{len(records)} networks in {elapsed:.1f} s\n")
    files.write(Path(out_dir) / "reports" / "acref.txt", text)
    print(text, end="")
    return pending.report("acref", misses, listed, errors=errors)

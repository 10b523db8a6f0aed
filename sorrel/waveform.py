# ----------------------------------------------------------------------
# waveform.py  Own solver against ngspice on every linear net
# ----------------------------------------------------------------------

import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import claims, files, kit, mna, netlist, pending, playback, runner, transient
from . import limits as limits_file
from . import reduce as reducer

LIMITS   = limits_file.LIMITS
REPORTS  = Path("build/reports")
REDUCED  = Path("build/reduced")
RUNS     = Path("build/runs/transient")

# Source of the check, ps
RAMP     = 20.0
# Tail after the ramp, in slowest time constants of the closed circuit:
# a single pole has settled to 0.1% after 7 of them.
SETTLE   = 7.0
TAIL_MIN = 20.0

# ngspice settings of the reference run
RELTOL   = 1e-6
MAX_STEP = 0.1          # ps

# Own solver steps, ps. Backward Euler lags a ramp by half a step, so it
# runs at half the trapezoidal step to keep its own error near 2 mV.
STEPS = {"backward-euler": 0.05, "trapezoidal": 0.1}
MODELS = ("full", "reduced")

# Roles of a generated case's port that may drive it, in order of choice
DRIVING = ("driver", "feed")


class WaveformError(RuntimeError):
    pass


def load_limits(path=LIMITS):
    try:
        return limits_file.section("transient", ("waveform_pct",), path)
    except limits_file.LimitsError as error:
        raise WaveformError(str(error)) from None


def bound_volts(limits, vdd):
    return limits["waveform_pct"] / 100.0 * vdd


# ----------------------------------------------------------------------
# Nets and their drivers
# ----------------------------------------------------------------------

@dataclass
class Net:
    source: str             # cell or case
    network: mna.Network
    driver: str
    model_path: Path
    port_capacitors: list = field(default_factory=list)

    @property
    def item(self):
        return f"{self.source}/{self.network.name}"


def case_driver(toml_path, network):
    """The first port of the case whose role is a driver (or, on a supply
    mesh, a feed) and which is a port of the network."""
    path = Path(toml_path)
    if not path.is_file():
        raise WaveformError(f"case description not found: {path}")
    try:
        ports = tomllib.loads(path.read_text()).get("port", [])
    except tomllib.TOMLDecodeError as error:
        raise WaveformError(f"{path}: {error}") from None
    for role in DRIVING:
        for port in ports:
            if port.get("role") == role and port.get("node") in network.ports:
                return port["node"]
    raise WaveformError(f"{path}: no port of network {network.name} has the role "
                        f"{' or '.join(DRIVING)}")


def nets_of(cells=(), cases=(), extracted_dir="build/extracted", cases_dir=claims.CASES_DIR,
            reduced_dir=REDUCED):
    """Every reducible network of the cells and cases with its driver
    port: the declared driver of a case, and in a cell network its pin
    or else its first terminal in name order, which is the first port.
    Capacitors from a port to the datum belong to no network, so each
    net takes those at its own ports as loads. A capacitor between two
    ports is left out."""
    found, failures = [], {}
    for name, path, datum, kind in claims.sources(cells, cases, extracted_dir, cases_dir):
        try:
            part = mna.partition(netlist.read(path), datum)
            at_port = {}
            for element in part.kept:
                ends = set(element.nodes) - {datum}
                if element.name[0].lower() == "c" and datum in element.nodes and len(ends) == 1:
                    at_port.setdefault(ends.pop(), []).append(element)
            for network in part.networks:
                if kind == "case":
                    driver = case_driver(Path(cases_dir) / f"{name}.toml", network)
                else:
                    driver = network.ports[0]
                model = reducer.model_path(reduced_dir, name, network.name)
                capacitors = [element for port in network.ports for element in at_port.get(port, [])]
                found.append(Net(name, network, driver, model, capacitors))
        except (netlist.NetlistError, mna.PartitionError, WaveformError) as error:
            failures[f"{name}:netlist"] = str(error)
    return found, failures


# ----------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------

def stop_time(tau):
    return RAMP + max(SETTLE * tau, TAIL_MIN)


def window(net, vdd):
    """Stop time of one net, from the slowest time constant of its
    reduced model closed by the source at the driver."""
    model = _reduced(net)
    tau = transient.slowest_time_constant(
        model, [transient.Ramp(net.driver, 0.0, RAMP, 0.0, vdd)] + loads(net))
    return stop_time(tau), tau


def _reduced(net):
    reduced = reducer.load(net.model_path)
    if list(reduced.ports) != list(net.network.ports):
        raise WaveformError(f"{net.item}: model {net.model_path} has ports {reduced.ports}, "
                            f"the network {net.network.ports}")
    return transient.reduced_model(reduced, net.network.internal)


# ----------------------------------------------------------------------
# ngspice reference
# ----------------------------------------------------------------------

def _card(element):
    return f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.value:.17g}"


def reference_deck(title, nets, vdd, stop):
    """One deck holding every net of a cell or case, each on nodes of its
    own, driven by the same ramp. Returns the deck and the vector of each
    (net, port)."""
    lines = [f"* transient reference of {title}", ".options reltol=1e-6"]
    body, vectors = [], {}
    for number, net in enumerate(nets, 1):
        network = net.network
        pins = list(network.ports) + ([] if network.datum == "0" else [network.datum])
        lines.append(f".subckt net{number} {' '.join(pins)}")
        lines += [_card(element) for element in
                  network.resistors + network.capacitors + net.port_capacitors]
        lines.append(f".ends net{number}")
        nodes = [f"n{number}_{k + 1}" for k in range(network.p)]
        ground = [] if network.datum == "0" else ["0"]
        body.append(f"x{number} {' '.join(nodes + ground)} net{number}")
        driven = nodes[network.ports.index(net.driver)]
        body.append(f"v{number} {driven} 0 pwl(0 0 {RAMP:g}p {vdd:.9g})")
        for port, node in zip(network.ports, nodes):
            vectors[(net.item, port)] = f"v({node})"
    lines += body
    # Only the port voltages are kept: line_5000 holds 5000 nodes over
    # 215,000 points, 6 GB when every vector is saved.
    lines += [".control", f"save {' '.join(vectors.values())}",
              f"tran {MAX_STEP:g}p {stop:.6g}p 0 {MAX_STEP:g}p uic",
              f"write out.raw {' '.join(vectors.values())}", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def run_reference(task):
    """ngspice run of one cell or case; waveforms in ps and V by (item, port)."""
    title, nets, vdd, stop, run_root = task
    deck, vectors = reference_deck(title, nets, vdd, stop)
    started = time.perf_counter()
    found = playback.simulate(deck, run_root, title, f"transient reference of {title}",
                              ["time"] + list(vectors.values()))
    seconds = time.perf_counter() - started
    time_ps = np.real(found["time"]) * 1e12
    waves = {key: np.real(found[vector.lower()]) for key, vector in vectors.items()}
    return time_ps, waves, seconds


# ----------------------------------------------------------------------
# Own solver
# ----------------------------------------------------------------------

def loads(net):
    return [transient.Load(next(node for node in element.nodes if node != net.network.datum),
                           element.value * mna.FF_PER_FARAD) for element in net.port_capacitors]


def run_own(task):
    """Both models of one net by both methods; port waveforms by run."""
    net, vdd, stop = task
    source = [transient.Ramp(net.driver, 0.0, RAMP, 0.0, vdd)] + loads(net)
    models = {"full": transient.full_model(net.network), "reduced": _reduced(net)}
    results = {}
    for kind in MODELS:
        for method in transient.METHODS:
            started = time.perf_counter()
            waves = transient.run(models[kind], source, stop + STEPS[method], STEPS[method], method)
            results[(kind, method)] = (waves, time.perf_counter() - started)
    return results


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def worst_port(reference_time, reference, own):
    """Worst difference over the ports and the ngspice time points, the
    own waveform interpolated onto them. Returns (volts, port, ps)."""
    worst = None
    for port, wave in reference.items():
        if port not in own.voltages:
            raise WaveformError(f"own run has no waveform at {port}")
        difference, at = playback.worst_difference(reference_time, wave, own.time, own.voltages[port])
        if worst is None or difference > worst[0]:
            worst = (difference, port, at)
    if worst is None:
        raise WaveformError("no port to compare")
    return worst


def compare(net, reference_time, reference, own_results, bound):
    """Figures of the four own runs of one net against ngspice."""
    figures = {}
    for (kind, method), (waves, seconds) in own_results.items():
        volts, port, at = worst_port(reference_time, reference, waves)
        figures[f"{kind}-{method}"] = {"volts": volts, "port": port, "time_ps": at,
                                       "pass": bool(volts <= bound), "seconds": seconds}
    return figures


def miss_text(figure, bound, vdd):
    return (f"{figure['volts'] * 1e3:.3g} mV ({100.0 * figure['volts'] / vdd:.3g}% of VDD, bound "
            f"{bound * 1e3:.3g} mV) at {figure['port']}, {figure['time_ps']:.4g} ps")


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

def run(cells=(), cases=(), corner_name="tt", jobs=2, out_dir="build", run_root=RUNS,
        pending_path=pending.PENDING, limits_path=LIMITS, extracted_dir="build/extracted",
        cases_dir=claims.CASES_DIR, reduced_dir=REDUCED):
    """The transient check on every network of the cells and cases.
    Returns True when every network was compared, nothing unlisted misses
    and no row is stale. A netlist, model, ngspice, own or compare
    failure could not run, and fails whatever the list says."""
    started = time.perf_counter()
    limits = load_limits(limits_path)
    vdd = kit.corner(corner_name).vdd
    bound = bound_volts(limits, vdd)
    listed = pending.load(pending_path)
    nets, errors = nets_of(cells, cases, extracted_dir, cases_dir, reduced_dir)
    misses = {}

    # windows, from the reduced models
    stops, usable = {}, []
    for net in nets:
        try:
            stops[net.item], _ = window(net, vdd)
            usable.append(net)
        except (reducer.ReductionError, transient.TransientError, WaveformError) as error:
            errors[f"{net.item}:model"] = str(error)

    # ngspice, one deck a cell or case, and the own runs, one task a net
    groups = {}
    for net in usable:
        groups.setdefault(net.source, []).append(net)
    references = [(source, members, vdd, max(stops[net.item] for net in members), str(run_root))
                  for source, members in groups.items()]
    owns = [(net, vdd, max(stops[other.item] for other in groups[net.source])) for net in usable]
    tasks = [(run_reference, task) for task in references] + [(run_own, task) for task in owns]
    names = ([f"ngspice {task[0]}" for task in references]
             + [f"own {task[0].item}" for task in owns])
    # longest first, so that the pool ends together
    order = sorted(range(len(tasks)), key=lambda k: -_weight(tasks[k]))
    results = runner.run_all(_call, [tasks[k] for k in order], jobs,
                             [names[k] for k in order], strict=False)
    results = dict(zip(order, results))

    reference_of, own_of = {}, {}
    for k, task in enumerate(references):
        result = results[k]
        if isinstance(result, Exception):
            for net in groups[task[0]]:
                errors[f"{net.item}:ngspice"] = str(result)
        else:
            reference_of[task[0]] = result
    for k, task in enumerate(owns, len(references)):
        result = results[k]
        if isinstance(result, Exception):
            errors[f"{task[0].item}:own"] = f"{type(result).__name__}: {result}"
        else:
            own_of[task[0].item] = result

    # compare
    records = []
    for net in usable:
        if net.source not in reference_of or net.item not in own_of:
            continue
        reference_time, waves, seconds = reference_of[net.source]
        reference = {port: waves[(net.item, port)] for port in net.network.ports}
        try:
            figures = compare(net, reference_time, reference, own_of[net.item], bound)
        except (playback.PlaybackError, WaveformError) as error:
            errors[f"{net.item}:compare"] = str(error)
            continue
        for run_name, figure in figures.items():
            if not figure["pass"]:
                misses[f"{net.item}:{run_name}"] = miss_text(figure, bound, vdd)
        records.append({"source": net.source, "network": net.network.name,
                        "nets": list(net.network.nets), "driver": net.driver,
                        "port_capacitors": len(net.port_capacitors),
                        "n": net.network.n, "p": net.network.p, "stop_ps": stops[net.item],
                        "ngspice_points": len(reference_time), "ngspice_seconds": seconds,
                        "runs": figures})

    elapsed = time.perf_counter() - started
    report = {"corner": corner_name, "vdd": vdd, "limits": limits, "bound_volts": bound,
              "ramp_ps": RAMP, "steps_ps": STEPS, "reltol": RELTOL, "max_step_ps": MAX_STEP,
              "seconds": elapsed, "jobs": jobs, "networks": records,
              "misses": dict(sorted(misses.items())), "errors": dict(sorted(errors.items()))}
    files.write_json(Path(out_dir) / "reports" / "transient.json", report)
    text = table(records, bound) + f"\n{len(records)} networks in {elapsed:.1f} s on {jobs} workers\n"
    files.write(Path(out_dir) / "reports" / "transient.txt", text)
    print(text, end="")
    return pending.report("transient", misses, listed, errors=errors)


def _call(task):
    function, argument = task
    return function(argument)


def _weight(task):
    """Rough cost of a task, for ordering."""
    function, argument = task
    if function is run_reference:
        return sum(net.network.n for net in argument[1]) * argument[3] * 4
    return argument[0].network.n * argument[2]


def table(records, bound):
    headings = ["source", "network", "n", "p", "stop ps"] + [f"{kind} {method}" for kind in MODELS
                                                              for method in transient.METHODS]
    lines = []
    worst = {}
    for record in records:
        line = [record["source"], record["network"], str(record["n"]), str(record["p"]),
                f"{record['stop_ps']:.4g}"]
        for kind in MODELS:
            for method in transient.METHODS:
                figure = record["runs"][f"{kind}-{method}"]
                mark = "" if figure["pass"] else " MISS"
                line.append(f"{figure['volts'] * 1e3:.3f} mV{mark}")
                worst[(kind, method)] = max(worst.get((kind, method), 0.0), figure["volts"])
        lines.append(line)
    lines.append(["worst", "", "", "", ""] + [f"{worst.get((kind, method), 0.0) * 1e3:.3f} mV"
                                              for kind in MODELS for method in transient.METHODS])
    return (f"worst port difference against ngspice (bound {bound * 1e3:.3g} mV)\n"
            + claims.text_table(headings, lines))

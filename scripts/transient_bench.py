#!/usr/bin/env python3
# ----------------------------------------------------------------------
# transient_bench.py  Transient run times, own solver against ngspice
# ----------------------------------------------------------------------

import argparse
import json
import os
import queue
import shlex
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sorrel import kit, playback, transient, waveform
from sorrel import reduce as reducer

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ("tree_300", "tree_1000", "htree_2000", "bus_2400", "mesh_4000", "line_5000")
CORNER    = "tt"
RUN_ROOT  = Path("build/runs/transient_bench")
CHECK     = Path("build/reports/transient.json")
DRIVER    = Path("build/reports/driver.json")
SINGLE    = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

# The numerical example of the first reference
PAPER_NODES   = 1448
PAPER_ORDER   = 50
PAPER_SPEEDUP = 77

# Runs shorter than this (s) are repeated, and the median kept
SHORT_RUN = 1.0
REPEATS   = 5

OWN_RUNS  = [(kind, method) for kind in waveform.MODELS for method in transient.METHODS]
COMPARED  = ["ngspice macromodel"] + [f"own {kind} {method}" for kind, method in OWN_RUNS]
SHORT     = {"backward-euler": "BE", "trapezoidal": "trap"}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# One case, in its own process
# ----------------------------------------------------------------------

def macromodel_deck(net, reduced, vdd, stop):
    """Deck of the played-back model with the settings of the reference
    deck. Returns the deck, the vector of each port and the model's
    element count."""
    network = net.network
    subckt = playback.write_macromodel(reduced, "macro", playback.grounded(network))
    nodes = [f"n1_{k + 1}" for k in range(network.p)]
    node_of = dict(zip(network.ports, nodes))
    node_of[network.datum] = "0"
    loads = [f"{element.name}_port {node_of[element.nodes[0]]} {node_of[element.nodes[1]]} "
             f"{element.value:.17g}" for element in net.port_capacitors]
    driven = node_of[net.driver]
    vectors = {port: f"v({node_of[port]})" for port in network.ports}
    lines = [f"* macromodel transient of {net.item}", f".options reltol={waveform.RELTOL:g}",
             subckt, f"x1 {' '.join(nodes)} 0 macro", *loads,
             f"v1 {driven} 0 pwl(0 0 {waveform.RAMP:g}p {vdd:.9g})",
             ".control", f"save {' '.join(vectors.values())}",
             f"tran {waveform.MAX_STEP:g}p {stop:.6g}p 0 {waveform.MAX_STEP:g}p uic",
             f"write out.raw {' '.join(vectors.values())}", ".endc", ".end", ""]
    return "\n".join(lines), vectors, playback.element_count(subckt)


def startup(run_root):
    """Wall time of ngspice on a one-resistor deck, the cost of start-up."""
    deck = "\n".join(["* ngspice start-up", "v1 a 0 pwl(0 0 1p 1)", "r1 a 0 1k", ".control",
                      "tran 0.1p 1p", "write out.raw v(a)", ".endc", ".end", ""])
    started = time.perf_counter()
    playback.simulate(deck, run_root, "startup", "ngspice start-up", ["time", "v(a)"])
    return time.perf_counter() - started


def timed(call):
    """Result and wall time of CALL. A call shorter than SHORT_RUN is
    made REPEATS times in all and the median time is kept."""
    started = time.perf_counter()
    result = call()
    times = [time.perf_counter() - started]
    if times[0] < SHORT_RUN:
        for _ in range(REPEATS - 1):
            started = time.perf_counter()
            call()
            times.append(time.perf_counter() - started)
    return result, statistics.median(times), len(times)


def measure(case, run_root):
    nets, failures = waveform.nets_of(cases=[case])
    if failures:
        raise BenchError(f"{case}: {'; '.join(failures.values())}")
    if len(nets) != 1:
        raise BenchError(f"{case}: expected one network, found {len(nets)}")
    net = nets[0]
    network = net.network
    vdd = kit.corner(CORNER).vdd
    bound = waveform.bound_volts(waveform.load_limits(), vdd)
    stop, tau = waveform.window(net, vdd)
    reduced = reducer.load(net.model_path)
    models = {"full": transient.full_model(network),
              "reduced": transient.reduced_model(reduced, network.internal)}
    source = [transient.Ramp(net.driver, 0.0, waveform.RAMP, 0.0, vdd)] + waveform.loads(net)
    root = Path(run_root) / case
    runs = {}

    # ngspice on the full netlist, the reference
    lag = startup(root)
    (reference_time, waves, _), seconds, count = timed(
        lambda: waveform.run_reference((case, [net], vdd, stop, str(root))))
    reference = {port: waves[(net.item, port)] for port in network.ports}
    runs["ngspice full"] = {"seconds": seconds, "repeats": count, "points": len(reference_time),
                            "volts": 0.0}

    # ngspice on the played-back macromodel
    deck, vectors, elements = macromodel_deck(net, reduced, vdd, stop)
    found, seconds, count = timed(lambda: playback.simulate(
        deck, root, "macromodel", f"macromodel transient of {case}",
        ["time"] + list(vectors.values())))
    played = transient.Waveforms(np.real(found["time"]) * 1e12,
                                 {port: np.real(found[vector.lower()])
                                  for port, vector in vectors.items()},
                                 "ngspice", waveform.MAX_STEP)
    volts, port, at = waveform.worst_port(reference_time, reference, played)
    runs["ngspice macromodel"] = {"seconds": seconds, "repeats": count, "points": len(played.time),
                                  "volts": volts, "port": port, "time_ps": at}

    # own solver, both models by both methods
    for kind, method in OWN_RUNS:
        step = waveform.STEPS[method]
        own, seconds, count = timed(
            lambda: transient.run(models[kind], source, stop + step, step, method))
        volts, port, at = waveform.worst_port(reference_time, reference, own)
        runs[f"own {kind} {method}"] = {"seconds": seconds, "repeats": count,
                                        "points": len(own.time), "volts": volts, "port": port,
                                        "time_ps": at}

    return {"case": case, "network": network.name, "n": network.n, "p": network.p,
            "q2": int(reduced.q2), "stop_ps": stop, "tau_ps": tau, "vdd": vdd,
            "bound_volts": bound, "full_elements": len(network.resistors)
            + len(network.capacitors) + len(net.port_capacitors),
            "macromodel_elements": elements + len(net.port_capacitors),
            "grounded": playback.grounded(network), "startup_seconds": lag, "core": sorted(os.sched_getaffinity(0)), "runs": runs}


def worker(case, core, run_root):
    """Entry of the child process: pinned to CORE, result on stdout."""
    os.sched_setaffinity(0, {core})
    try:
        result = measure(case, run_root)
    except Exception as error:
        print(f"{case}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    print(json.dumps(result))


# ----------------------------------------------------------------------
# Pool of pinned processes
# ----------------------------------------------------------------------

def weight(case):
    """Rough cost of a case, for running the longest first."""
    nets, failures = waveform.nets_of(cases=[case])
    if failures or len(nets) != 1:
        raise BenchError(f"{case}: cannot read the net ({'; '.join(failures.values())})")
    stop, _ = waveform.window(nets[0], kit.corner(CORNER).vdd)
    return nets[0].network.n * stop


def run_cases(cases, jobs, run_root):
    cores = sorted(os.sched_getaffinity(0))
    if not 1 <= jobs <= len(cores):
        raise BenchError(f"--jobs must be from 1 to {len(cores)}, not {jobs}")
    free = queue.Queue()
    for core in cores[:jobs]:
        free.put(core)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **SINGLE)

    def one(case):
        core = free.get()
        try:
            started = time.perf_counter()
            result = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--worker", case,
                                     "--core", str(core), "--run-root", str(run_root)],
                                    capture_output=True, text=True, env=environment, cwd=ROOT)
            wall = time.perf_counter() - started
        finally:
            free.put(core)
        if result.returncode != 0:
            lines = result.stderr.strip().splitlines() or ["no message"]
            raise BenchError(f"{case}: benchmark run failed: {lines[-1]}")
        print(f"  {case} on core {core}: {wall:.1f} s", flush=True)
        return json.loads(result.stdout)

    order = sorted(cases, key=weight, reverse=True)
    with ThreadPoolExecutor(jobs) as executor:
        futures = {case: executor.submit(one, case) for case in order}
        failures, rows = [], {}
        for case in order:
            try:
                rows[case] = futures[case].result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return {case: rows[case] for case in cases}


# ----------------------------------------------------------------------
# Inputs from other stages
# ----------------------------------------------------------------------

def read_json(path, maker):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found; make it with {maker}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise BenchError(f"{where}: field '{key}' missing")
    return data[key]


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def millivolts(volts):
    return "< 0.001" if volts < 0.5e-6 else f"{volts * 1e3:.3f}"


def sentence_list(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def machine():
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    model = "unknown"
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.is_file():
        for line in cpuinfo.read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* ").split(":")[0].strip() for line in version.splitlines()
                    if "ngspice-" in line), "ngspice")
    return cores, model, version


def over_bound(rows):
    return [f"{run} on {case} ({row['runs'][run]['volts'] * 1e3:.3f} mV)"
            for case, row in rows.items() for run in COMPARED
            if row["runs"][run]["volts"] > row["bound_volts"]]


def grounding(rows):
    """How the macromodels treat DC branches to the datum."""
    floating = [case for case, row in rows.items() if not row["grounded"]]
    if len(floating) == len(rows):
        return ("It is written without DC branches to the datum, as the reduced cell netlists "
                "are for a network with no resistor to the datum, which holds for every case.")
    if not floating:
        return "Every case has a resistor to the datum, so its DC branches to the datum are kept."
    return (f"It is written without DC branches to the datum for {sentence_list(floating)}, "
            "which have no resistor to the datum, as the reduced cell netlists are.")


def bench_sections(rows, command, wall, jobs, load_before, load_after):
    cores, model, version = machine()
    first = next(iter(rows.values()))
    vdd, bound = first["vdd"], first["bound_volts"]
    startups = [row["startup_seconds"] for row in rows.values()]
    text = []

    text.append(
        "# Transient benchmark\n\n"
        "## 1. Scope\n\n"
        "This datasheet gives the run time of a transient analysis of each generated RC case "
        "on the full network and on its reduced model, with the project's own solver and with "
        "ngspice, together with the accuracy at which each run was made. The figures of "
        f"sections 3 to 7 were made by `{command}`, which took {wall:.0f} s of wall time on a machine with "
        f"{cores} cores (`nproc`), CPU model {model}, and {version}. The one-minute load "
        f"average was {load_before:.2f} when the run began and {load_after:.2f} when it ended.\n")

    text.append(
        "## 2. Method\n\n"
        "Each case runs in a fresh Python process pinned to one core, with one BLAS thread, "
        f"and every ngspice run of that case is started from it on the same core with "
        f"`num_threads=1`. The run used {jobs} such processes at once, one case each, longest "
        "case first. The runs of a case follow one another in its process. The settings are "
        "those of the transient check, listed below. In the tables BE stands for backward "
        "Euler and trap for the trapezoidal rule.\n\n"
        + table(["Setting", "Value"], [
            ["Source at the driver port", f"ramp from 0 to {vdd:g} V in {waveform.RAMP:g} ps"],
            ["Other ports", "open, with the port capacitors of the case"],
            ["ngspice options", f"reltol {waveform.RELTOL:g}, max step "
                                f"{waveform.MAX_STEP:g} ps, `uic`"],
            ["Own solver step, trapezoidal", f"{waveform.STEPS['trapezoidal']:g} ps"],
            ["Own solver step, backward Euler", f"{waveform.STEPS['backward-euler']:g} ps"],
            ["Stop time", f"ramp plus {waveform.SETTLE:g} slowest time constants, at least "
                          f"{waveform.TAIL_MIN:g} ps"],
            ["Waveform bound", f"{bound * 1e3:.3g} mV ({100 * bound / vdd:.3g}% of VDD)"],
        ]) + "\n\n"
        "The own solver is timed over `transient.run`, which assembles the closed circuit, "
        "factors it once and takes every step. An ngspice time is the wall time of the "
        "process, start-up included, together with the writing of its deck and the reading "
        "of its raw file. Start-up "
        f"alone, measured on a one-resistor deck in each case's process, took a median of "
        f"{statistics.median(startups):.3f} s (from {min(startups):.3f} to "
        f"{max(startups):.3f} s). The macromodel is the ngspice subcircuit that "
        "`playback.write_macromodel` writes from the reduced model, with its reference pin "
        f"tied to ground. {grounding(rows)} A run that took less than "
        f"{SHORT_RUN:g} s was made {REPEATS} times in all, and the median time is given.\n")

    text.append(
        "## 3. Cases\n\n"
        "The cases and the size of each run are given below. Points are the time points of "
        "each ngspice run and the steps of each own run.\n\n"
        + table(["Case", "n", "p", "q2", "Stop (ps)", "Slowest tau (ps)", "Full elements",
                 "Macromodel elements", "ngspice full points", "ngspice macromodel points",
                 "Own trap points", "Own BE points"],
                [[case, str(row["n"]), str(row["p"]), str(row["q2"]), f"{row['stop_ps']:.1f}",
                  f"{row['tau_ps']:.2f}", str(row["full_elements"]),
                  str(row["macromodel_elements"]),
                  str(row["runs"]["ngspice full"]["points"]),
                  str(row["runs"]["ngspice macromodel"]["points"]),
                  str(row["runs"]["own full trapezoidal"]["points"]),
                  str(row["runs"]["own full backward-euler"]["points"])]
                 for case, row in rows.items()]) + "\n")

    names = ["ngspice full", "ngspice macromodel"] + [f"own {kind} {method}"
                                                      for kind, method in OWN_RUNS]
    headings = ["ngspice full", "ngspice macromodel"] + [f"Own {kind} {SHORT[method]}"
                                                         for kind, method in OWN_RUNS]
    text.append(
        "## 4. Run times\n\n"
        "The run time of each case in seconds is given below.\n\n"
        + table(["Case"] + headings,
                [[case] + [f"{row['runs'][name]['seconds']:.3f}" for name in names]
                 for case, row in rows.items()]) + "\n")

    def ratio(row, upper, lower):
        return row["runs"][upper]["seconds"] / row["runs"][lower]["seconds"]

    ratios = {case: {"own trap": ratio(row, "own full trapezoidal", "own reduced trapezoidal"),
                     "own BE": ratio(row, "own full backward-euler", "own reduced backward-euler"),
                     "ngspice": ratio(row, "ngspice full", "ngspice macromodel"),
                     "cross": ratio(row, "ngspice full", "own reduced trapezoidal")}
              for case, row in rows.items()}
    text.append(
        "## 5. Speed-up\n\n"
        "The ratios of the run times are given below. A ratio above one means that the "
        "reduced model ran faster.\n\n"
        + table(["Case", "Own full / own reduced, trap", "Own full / own reduced, BE",
                 "ngspice full / ngspice macromodel", "ngspice full / own reduced, trap"],
                [[case, f"{value['own trap']:.2f}", f"{value['own BE']:.2f}",
                  f"{value['ngspice']:.2f}", f"{value['cross']:.2f}"]
                 for case, value in ratios.items()]) + "\n")

    misses = over_bound(rows)
    if misses:
        verdict = ("The following runs exceed the bound, so their times were not taken at the "
                   f"accuracy of the check: {sentence_list(misses)}.")
    else:
        verdict = ("Every run is within the bound, so all the times above were taken at the "
                   "accuracy of the check.")
    worst = max(row["runs"][run]["volts"] for row in rows.values() for run in COMPARED)
    text.append(
        "## 6. Accuracy\n\n"
        "The worst port difference of each run against ngspice on the full netlist, over "
        "the ngspice time points, is given below in millivolts. The other waveform is "
        f"interpolated linearly onto those points. The bound is {bound * 1e3:.3g} mV.\n\n"
        + table(["Case", "ngspice macromodel"] + [f"Own {kind} {SHORT[method]}"
                                                  for kind, method in OWN_RUNS],
                [[case] + [millivolts(row["runs"][run]["volts"]) for run in COMPARED]
                 for case, row in rows.items()]) + "\n\n"
        f"The worst of these is {worst * 1e3:.3f} mV. {verdict}\n")

    # the measured cases around the paper's network in size
    nearest = min(rows, key=lambda case: abs(rows[case]["n"] - PAPER_NODES))
    row, value = rows[nearest], ratios[nearest]
    smaller = [case for case in rows if rows[case]["n"] < PAPER_NODES]
    larger = [case for case in rows if rows[case]["n"] > PAPER_NODES]
    around = [case for case in (max(smaller, key=lambda case: rows[case]["n"], default=None),
                                min(larger, key=lambda case: rows[case]["n"], default=None))
              if case and case != nearest]
    macro_points = row["runs"]["ngspice macromodel"]["points"]
    full_points = row["runs"]["ngspice full"]["points"]
    points = f"the ngspice runs took {full_points} and {macro_points} points"
    if macro_points >= full_points:
        points += ", so the macromodel saved no steps"
    lowest = min(ratios, key=lambda case: ratios[case]["ngspice"])
    highest = max(ratios, key=lambda case: ratios[case]["ngspice"])
    top = rows[highest]
    others = "".join(f" On {case} (n = {rows[case]['n']}, q2 = {rows[case]['q2']}) the two "
                     f"ratios are {ratios[case]['ngspice']:.2f} and {ratios[case]['own trap']:.2f}."
                     for case in around)
    text.append(
        "## 7. Comparison with the reference\n\n"
        "*Multi-level Passive Order Reduction of Interconnect Networks* (Section VI, "
        f"Numerical Example) reduces an interconnect network of {PAPER_NODES} nodes to a "
        f"macromodel of order {PAPER_ORDER} and reports its transient simulation, with "
        f"nonlinear terminations, as {PAPER_SPEEDUP} times faster than that of the original "
        "network. The case nearest in size here is "
        f"{nearest} (n = {row['n']}, q2 = {row['q2']}). On it ngspice ran the macromodel "
        f"{value['ngspice']:.2f} times faster than the full netlist, and the own solver "
        f"ran the reduced model {value['own trap']:.2f} times faster than the full network "
        f"with the trapezoidal rule.{others} Over the {len(rows)} cases measured the ngspice "
        f"ratio ranges from {ratios[lowest]['ngspice']:.2f} on {lowest} to "
        f"{ratios[highest]['ngspice']:.2f} on {highest}. The highest ratio belongs to a "
        f"network of {top['n']} nodes whose model has {top['p'] + top['q2']} nodes and "
        f"states, over a run of {top['runs']['ngspice full']['points']} points, so "
        "start-up is a negligible share of it.\n\n"
        "The two figures do not measure the same thing, for the following reasons.\n\n"
        f"- The cases here are RC only and have at most {max(row['n'] for row in rows.values())} "
        "nodes. The paper's formulation (Section II) covers lumped and distributed "
        "components, with inductor currents among its unknowns, and its "
        "introduction motivates the method with large lumped RLC networks. The text of the "
        "paper does not list the elements of its example.\n"
        "- The paper's figure is that of a simulation with nonlinear terminations, and it "
        "names the number of states as what keeps such a simulation slow (Section I). The "
        "terminations here are an ideal ramp and capacitors, so both simulators solve a "
        "linear circuit, and the own solver factors it once for all steps.\n"
        "- The paper notes (Section I) that poles far from the imaginary axis can force "
        f"smaller steps. Here the step is capped at {waveform.MAX_STEP:g} ps in both ngspice "
        f"runs, and on {nearest} {points}.\n"
        "- The played-back macromodel couples every port to every state through "
        f"capacitors, so on {nearest} it holds {row['macromodel_elements']} elements "
        f"against {row['full_elements']} in the full netlist, in a dense matrix of "
        f"{row['p'] + row['q2']} nodes.\n"
        "- Every ngspice time includes start-up, which is a large share of the shorter "
        "runs.\n"
        "- The paper does not name its simulator and gives no run times, no step and no "
        "accuracy figure beyond almost no loss of accuracy.\n")
    return "\n".join(text)


def check_section(path, cases_dir):
    report = read_json(path, "`sorrel check transient`")
    where = str(path)
    bound = field(report, "bound_volts", where)
    vdd = field(report, "vdd", where)
    records = field(report, "networks", where)
    if not records:
        raise BenchError(f"{where}: no network was checked")
    known_cases = {toml.stem for toml in Path(cases_dir).glob("*.toml")}
    kinds = [f"{kind}-{method}" for kind, method in OWN_RUNS]

    def volts(record, kind):
        runs = field(record, "runs", f"{where} {record.get('source')}")
        return field(field(runs, kind, f"{where} {record.get('source')}"), "volts",
                     f"{where} {record.get('source')} {kind}")

    case_rows, cell_worst, cells, cell_count = [], {kind: 0.0 for kind in kinds}, set(), 0
    for record in records:
        source = field(record, "source", where)
        if source in known_cases:
            case_rows.append([source, str(field(record, "n", where)),
                              str(field(record, "p", where)),
                              f"{field(record, 'stop_ps', where):.1f}"]
                             + [millivolts(volts(record, kind)) for kind in kinds])
        else:
            cells.add(source)
            cell_count += 1
            for kind in kinds:
                cell_worst[kind] = max(cell_worst[kind], volts(record, kind))
    rows = list(case_rows)
    if cells:
        rows.append([f"worst over {len(cells)} cells ({cell_count} networks)", "", "", ""]
                    + [millivolts(cell_worst[kind]) for kind in kinds])
    covered = sorted({row[0] for row in case_rows})
    absent = [case for case in CASES if case not in covered]
    misses = field(report, "misses", where)
    text = (
        "## 8. Transient check\n\n"
        "The transient check compares the own solver with ngspice on the full netlist for "
        "every network of the cells and cases it is given. Its summary below is read from "
        f"`{path}`, written by the latest run of `sorrel check transient`. That run checked "
        f"{len(records)} networks on "
        f"{field(report, 'jobs', where)} workers in {field(report, 'seconds', where):.0f} s "
        f"at corner {field(report, 'corner', where)}. The figures are worst port differences "
        f"in millivolts, and the bound is {bound * 1e3:.3g} mV ({100 * bound / vdd:.3g}% of "
        "VDD).\n\n"
        + table(["Source", "n", "p", "Stop (ps)"] + [f"{kind.split('-')[0].capitalize()} "
                                                     f"{SHORT[kind.split('-', 1)[1]]}"
                                                     for kind in kinds], rows) + "\n\n")
    if cells:
        text += f"The cells of that run are {sentence_list(sorted(cells))}. "
    else:
        text += "That run checked no cell. "
    if absent:
        text += f"That run did not cover {sentence_list(absent)}. "
    if misses:
        text += ("The check listed these misses: "
                 + sentence_list(f"{name} ({reason})" for name, reason in misses.items()) + ".\n")
    else:
        text += "The check listed no miss.\n"
    return text


def driver_section(path):
    report = read_json(path, "`sorrel.driver.run`")
    where = str(path)
    records = field(report, "records", where)
    if not records:
        raise BenchError(f"{where}: no record")
    rows, failed = [], []
    for record in records:
        name = f"{field(record, 'cell', where)} {field(record, 'arc', where)} " \
               f"{field(record, 'edge', where)}"
        if record.get("error"):
            failed.append(record["error"])
            continue
        fitted = field(record, "fit", f"{where} {name}")
        found = field(record, "net", f"{where} {name}")

        def value(group, key, label=name):
            return field(group, key, f"{where} {label}")

        rows.append([kit.short_name(record["cell"]), record["arc"], record["edge"],
                     f"{value(fitted, 'start_ps'):.2f}", f"{value(fitted, 'rise_ps'):.2f}",
                     f"{value(fitted, 'resistance_kohm'):.3f}", f"{value(fitted, 'rms_mv'):.2f}",
                     f"{value(found, 'worst_mv'):.2f}", f"{value(found, 'worst_pct'):.2f}",
                     value(found, "sink"), f"{value(found, 'delay_ps'):.2f}",
                     f"{value(found, 'delay_error_ps'):+.2f}", f"{value(found, 'slew_ps'):.2f}",
                     f"{value(found, 'slew_error_ps'):+.2f}"])
    text = (
        "## 9. Driver model\n\n"
        "Each arc's output edge is fitted, on a lumped load equal to the whole capacitance "
        "of the net, with a ramp behind a resistance. The fitted driver then drives the full "
        "net in the own solver, and the result is compared with ngspice running the "
        "transistor-level cell into the same net. The table below is read from "
        f"`{path}`, written by the latest run of `sorrel.driver.run`. That run used the net "
        f"{field(report, 'case', where)} ({field(report, 'load_ff', where):.2f} fF) at corner "
        f"{field(report, 'corner', where)} with an input slew of "
        f"{field(report, 'input_slew_ps', where):.2f} ps and took "
        f"{field(report, 'seconds', where):.0f} s on {field(report, 'jobs', where)} workers. "
        "The worst difference is taken over the ports of the net, and the delay and slew "
        "errors are those at the far sink. The project's limits set no bound for these "
        "figures, and the run passes when every edge is fitted and compared.\n\n"
        + table(["Cell", "Arc", "Edge", "Start (ps)", "Rise (ps)", "R (kOhm)", "Fit rms (mV)",
                 "Worst (mV)", "Worst (% VDD)", "Far sink", "Delay (ps)", "Delay error (ps)",
                 "Slew (ps)", "Slew error (ps)"], rows) + "\n\n")
    if failed:
        text += "These edges failed: " + sentence_list(failed) + ".\n"
    else:
        text += f"Every one of the {len(rows)} edges was fitted and compared.\n"
    return text


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Transient run times, own solver against ngspice")
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    parser.add_argument("--jobs", type=int, default=1, help="cases measured at once, one core each")
    parser.add_argument("--run-root", default=str(RUN_ROOT))
    parser.add_argument("--check", default=str(CHECK), help="report of the transient check")
    parser.add_argument("--driver", default=str(DRIVER), help="report of the driver run")
    parser.add_argument("--out", default=None, help="markdown file for the datasheet")
    parser.add_argument("--worker", default=None, help=argparse.SUPPRESS)
    parser.add_argument("--core", type=int, default=None, help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    if arguments.worker:
        worker(arguments.worker, arguments.core, arguments.run_root)
        return

    # paths as given from the caller's folder, shown from the project's
    for name in ("run_root", "check", "driver", "out"):
        if getattr(arguments, name):
            setattr(arguments, name, os.path.relpath(Path(getattr(arguments, name)).resolve(), ROOT))
    os.chdir(ROOT)
    started = time.perf_counter()
    load_before = os.getloadavg()[0]
    command = " ".join([".venv/bin/python", "scripts/transient_bench.py"]
                       + [shlex.quote(word) for word in sys.argv[1:]])
    try:
        # inputs of the later sections, read first so that a missing file fails early
        check_text = check_section(arguments.check, waveform.claims.CASES_DIR)
        driver_text = driver_section(arguments.driver)
        rows = run_cases(arguments.cases, arguments.jobs, arguments.run_root)
    except (BenchError, waveform.WaveformError, reducer.ReductionError) as error:
        raise SystemExit(f"transient_bench: {error}")
    wall = time.perf_counter() - started

    raw = Path(arguments.run_root) / "bench.json"
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.write_text(json.dumps(rows, indent=1) + "\n")
    text = "\n".join([bench_sections(rows, command, wall, arguments.jobs, load_before,
                                     os.getloadavg()[0]), check_text, driver_text])
    print(text, end="")
    if arguments.out:
        Path(arguments.out).write_text(text)
    if over_bound(rows):
        raise SystemExit("transient_bench: a run exceeds the waveform bound, see section 6")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------
# driver.py  Ramp-behind-resistance driver fitted to each cell arc
# ----------------------------------------------------------------------

import math
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import files, kit, mna, netlist, playback, runner, transient
from .characterise import cells as cells_module, decks, grid, measure, scout, sequential
from .characterise.header import corner_header
from .claims import text_table

ROOT      = Path(__file__).resolve().parent.parent
NETS      = ROOT / "tests" / "cases" / "nets"
EXTRACTED = ROOT / "build" / "extracted"
RUN_ROOT  = Path("build/runs/driver")
REPORT    = Path("build/reports/driver.json")

# Input slew (between the slew thresholds) of every run: the middle
# point of the characterisation index before refinement, 86.6 ps. The
# lumped load of the fit is the net's whole capacitance to the datum.
SLEW = grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)[grid.POINTS // 2]

# Fit window, as shares of the output swing
FIT_LOW  = 0.1
FIT_HIGH = 0.9

# Fit effort, in residual evaluations, and the fewest points in the
# window, twice the unknowns
EVALUATIONS = 2000
FEWEST      = 6

# Even samples of the fit window
SAMPLES = 401

# Largest ngspice step, in parts of the input ramp
RESOLUTION = 100

# Own solver step, ps
STEP = 0.1

PS_PER_SECOND = 1e12
FF_PER_FARAD  = 1e15


class DriverError(RuntimeError):
    pass


class Records(list):
    """Records of every arc and output edge; false when any failed."""

    def __bool__(self):
        return len(self) > 0 and not any(record["error"] for record in self)


# ----------------------------------------------------------------------
# Generated net
# ----------------------------------------------------------------------

@dataclass
class Net:
    name: str
    path: Path
    subckt: str
    ports: list
    driver: str
    sinks: list
    capacitance: float      # fF to the datum, every capacitor
    model: object           # transient.Model of the full network
    loads: list             # transient.Load of capacitors the partition keeps at ports


def read_net(case, folder=NETS):
    """A generated net, its port roles from the sidecar and its full model."""
    folder = Path(folder)
    spice, sidecar = folder / f"{case}.sp", folder / f"{case}.toml"
    for path in (spice, sidecar):
        if not path.is_file():
            raise DriverError(f"net {case}: {path} not found")
    data = files.read_toml(sidecar, DriverError, f"net {case} sidecar")
    datum = data.get("datum")
    if datum != "0":
        # The net's subcircuit has no datum pin, so its capacitors can
        # only return to the global ground of the deck.
        raise DriverError(f"{sidecar}: datum is {datum!r}, not the global ground 0")
    roles = {entry.get("node"): entry.get("role") for entry in data.get("port", [])}
    drivers = [node for node, role in roles.items() if role == "driver"]
    sinks = [node for node, role in roles.items() if role == "sink"]
    if len(drivers) != 1 or not sinks:
        raise DriverError(f"{sidecar}: {len(drivers)} driver ports and {len(sinks)} sinks; "
                          f"one driver and at least one sink are needed")

    subckt = netlist.read(spice)
    if set(roles) != set(subckt.ports):
        raise DriverError(f"{sidecar}: ports {sorted(roles)} are not those of "
                          f"{subckt.name} ({', '.join(subckt.ports)})")
    division = mna.partition(subckt, datum)
    if len(division.networks) != 1 or set(division.networks[0].ports) != set(subckt.ports):
        raise DriverError(f"{spice}: expected one network reaching every port, found "
                          f"{len(division.networks)}")

    # Capacitors from a port to the datum belong to no network, so they
    # terminate the model as loads.
    loads = []
    for element in division.kept:
        ends = set(element.nodes)
        if element.name[0].lower() == "c" and datum in ends and len(ends - {datum}) == 1:
            loads.append(transient.Load((ends - {datum}).pop(), element.value * FF_PER_FARAD))
        else:
            raise DriverError(f"{spice}: {element.name} kept by the partition "
                              f"({element.reason}) has no place in the model")
    capacitance = sum(element.value for element in subckt.capacitors
                      if datum in element.nodes) * FF_PER_FARAD
    return Net(case, spice, subckt.name, list(subckt.ports), drivers[0], sinks, capacitance,
               transient.full_model(division.networks[0]), loads)


# ----------------------------------------------------------------------
# Ramp response
# ----------------------------------------------------------------------

def _fraction(time, rise, tau):
    """Response to a unit ramp of RISE starting at time 0 through a
    single pole TAU, written so that it stays accurate as either reaches 0."""
    time = np.asarray(time, dtype=float)
    if tau <= 0.0:
        if rise <= 0.0:
            return (time >= 0.0).astype(float)
        return np.clip(time / rise, 0.0, 1.0)
    if rise <= 0.0:
        return np.where(time <= 0.0, 0.0, -np.expm1(-np.maximum(time, 0.0) / tau))
    inside = np.clip(time, 0.0, rise)
    ramp = (inside + tau * np.expm1(-inside / tau)) / rise
    lag = (tau / rise) * -np.expm1(-rise / tau)
    tail = 1.0 - np.exp(-np.maximum(time - rise, 0.0) / tau) * lag
    return np.where(time <= rise, ramp, tail)


def response(time, ramp, capacitance):
    """Voltage (V) of CAPACITANCE (fF) charged by RAMP through its
    resistance, against time (ps)."""
    tau = ramp.resistance * capacitance
    return ramp.low + (ramp.high - ramp.low) * _fraction(np.asarray(time) - ramp.start,
                                                         ramp.rise, tau)


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def fit(time, wave, capacitance, low, high, name, after=None, before=None, port="out"):
    """Ramp from LOW to HIGH behind a resistance whose response into
    CAPACITANCE (fF) fits WAVE (V against ps) by least squares between
    its 10% and 90% crossings, looked for from AFTER to BEFORE. Returns
    the Ramp at PORT and the rms residual (V)."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not capacitance > 0.0:
        raise DriverError(f"{name}: load of {capacitance} fF cannot be fitted")
    rising = high > low
    first_level = low + FIT_LOW * (high - low)
    last_level = low + FIT_HIGH * (high - low)
    try:
        first = playback.crossing(time, wave, first_level, rising, after)
        last = playback.crossing(time, wave, last_level, rising, first)
    except playback.PlaybackError as error:
        raise DriverError(f"{name}: output never crosses 10% and 90% of its swing "
                          f"({error})") from None
    if before is not None and last > before:
        raise DriverError(f"{name}: output never crosses 10% and 90% of its swing "
                          f"before {before:.4g} ps")
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < FEWEST:
        raise DriverError(f"{name}: {np.count_nonzero(inside)} points between 10% and 90%, "
                          f"too few to fit")
    # Resampled evenly, so that ngspice's step control does not weight
    # the fit towards the parts of the edge where it happened to step
    # finely.
    points = np.linspace(first, last, SAMPLES)
    target = np.interp(points, time, wave)

    # start guess: ramp and pole share the 10-90% time
    span = last - first
    guess = [0.5 * (first + last) - 0.25 * span - 0.25 * span * math.log(2.0),
             0.5 * span, 0.25 * span]

    def residual(x):
        return low + (high - low) * _fraction(points - x[0], x[1], x[2]) - target

    result = least_squares(residual, guess, jac="3-point",
                           bounds=([-np.inf, 0.0, 0.0], [np.inf, np.inf, np.inf]),
                           x_scale=[span, span, span], xtol=1e-12, ftol=1e-12, gtol=1e-12,
                           max_nfev=EVALUATIONS)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise DriverError(f"{name}: fit did not converge after {result.nfev} evaluations "
                          f"({result.message})")
    start, rise, tau = (float(value) for value in result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return transient.Ramp(port, start, rise, low, high, tau / capacitance), rms


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def largest(values, what):
    """Key of the largest value of a mapping."""
    if not values:
        raise DriverError(f"no {what} to pick from")
    return max(values, key=values.get)


def own_waveforms(net, ramp, begin, end):
    """Own solver run of RAMP at the net's driver over BEGIN to END (ps).
    The solver starts every node at 0 V, so the ramp is run from 0 and
    its LOW added to every waveform after. This holds because the net
    has no path to the datum but through the driver."""
    shifted = transient.Ramp(net.driver, ramp.start - begin, ramp.rise, 0.0,
                             ramp.high - ramp.low, ramp.resistance)
    waves = transient.run(net.model, [shifted] + net.loads, end - begin + STEP, STEP)
    return waves.time + begin, {port: wave + ramp.low for port, wave in waves.voltages.items()}


def compare(net, ramp, time, waves, input_wave, begin, end, levels):
    """Own solver against ngspice over one edge window. WAVES holds the
    ngspice waveforms by port. LEVELS gives the input threshold, the
    output threshold and the slew thresholds, in volts."""
    inside = (time >= begin) & (time <= end)
    own_time, own = own_waveforms(net, ramp, begin, end)
    differences, when = {}, {}
    for port in net.ports:
        differences[port], when[port] = playback.worst_difference(
            time[inside], waves[port][inside], own_time, own[port])
    worst = largest(differences, "port")

    rising = ramp.high > ramp.low
    input_rising = levels["input_rising"]
    reference = playback.crossing(time, input_wave, levels["input"], input_rising, begin)
    delays = {sink: playback.crossing(time, waves[sink], levels["output"], rising, begin)
              - reference for sink in net.sinks}
    sink = largest(delays, "sink")
    own_delay = playback.crossing(own_time, own[sink], levels["output"], rising, begin) - reference

    def slew(times, wave):
        start = playback.crossing(times, wave, levels["slew_from"], rising, begin)
        return playback.crossing(times, wave, levels["slew_to"], rising, start) - start

    ngspice_slew, own_slew = slew(time, waves[sink]), slew(own_time, own[sink])
    return {
        "worst_mv":       differences[worst] * 1e3,
        "worst_port":     worst,
        "worst_time_ps":  when[worst],
        "sink":           sink,
        "delay_ps":       delays[sink],
        "delay_error_ps": own_delay - delays[sink],
        "slew_ps":        ngspice_slew,
        "slew_error_ps":  own_slew - ngspice_slew,
    }


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

@dataclass
class RunJob:
    deck: str
    run_root: Path
    name: str
    label: str
    vectors: dict       # ngspice vector -> name in the result


def simulate(job):
    """Waveforms of one run by name, time in ps."""
    found = playback.simulate(job.deck, job.run_root, job.name, job.label,
                              ["time"] + list(job.vectors))
    waves = {"time": np.real(found["time"]) * PS_PER_SECOND}
    for vector, name in job.vectors.items():
        waves[name] = np.real(found[vector.lower()])
    if np.any(np.diff(waves["time"]) < 0.0):
        raise DriverError(f"{job.label}: time of {job.run_root}/{job.name}/out.raw "
                          f"runs backwards")
    return waves


def deck(cell, arc, state, netlist_path, corner_name, header, window, load, vectors):
    stimulus = (f"vin {arc.input} 0 pulse(0 {decks.number(header.voltage)} "
                + " ".join(decks.number(value) for value in (window.start, window.rise, window.fall,
                                                              window.width, 2 * window.stop))
                + ")")
    return _render(cell, arc, state, netlist_path, corner_name, header, stimulus, window.step,
                   window.stop, min(window.limit, window.rise / RESOLUTION), load, vectors)


def clock_deck(cell, arc, state, netlist_path, corner_name, header, probe, ramp, load, vectors):
    """Deck of a clock arc from the waves of its clock probe."""
    stimulus = "\n".join(f"vin_{pin.lower()} {pin} 0 pwl({wave.text(probe.stop)})"
                         for pin, wave in probe.waves.items())
    return _render(cell, arc, state, netlist_path, corner_name, header, stimulus,
                   probe.stop / decks.STEPS, probe.stop, min(probe.limit, ramp / RESOLUTION),
                   load, vectors)


def _render(cell, arc, state, netlist_path, corner_name, header, stimulus, step, stop, limit,
            load, vectors):
    values = decks.common(cell, netlist_path, corner_name, header, held=state)
    values.update({
        "ARC":      f"{arc.input} to {arc.output}",
        "STIMULUS": stimulus,
        "STEP":     decks.number(step),
        "STOP":     decks.number(stop),
        "LIMIT":    decks.number(limit),
        "LOAD":     load,
        "VECTORS":  " ".join(vectors),
    })
    return decks.render("driver.sp", values)


def net_nodes(net, output):
    """Top-level node of each port of the net, the driver on OUTPUT."""
    return {port: output if port == net.driver else f"net_{k}" for k, port in enumerate(net.ports)}


# ----------------------------------------------------------------------
# Edge analysis
# ----------------------------------------------------------------------

@dataclass
class EdgeJob:
    name: str           # cell, arc and edge, for messages
    edge: str           # output edge, rise or fall
    input_rising: bool
    begin: float        # window, ps
    end: float
    lumped: dict        # waveforms of the lumped run
    spread: dict        # waveforms of the net run, by port
    net: Net
    header: object


def analyse(job):
    """Fit of one output edge on the lumped load, and its comparison on
    the net."""
    try:
        return _analyse(job)
    except DriverError:
        raise
    except Exception as error:
        raise DriverError(f"{job.name}: {error}") from error


def _analyse(job):
    header, vdd = job.header, job.header.voltage
    low, high = (0.0, vdd) if job.edge == "rise" else (vdd, 0.0)
    _settled(job, job.lumped, ["output"], low, high, "lumped load")
    _settled(job, job.spread, job.net.ports, low, high, job.net.name)

    ramp, rms = fit(job.lumped["time"], job.lumped["output"], job.net.capacitance, low, high,
                    job.name, job.begin, job.end, job.net.driver)
    input_edge = "rise" if job.input_rising else "fall"
    lower = header.fraction(f"slew_lower_threshold_pct_{job.edge}") * vdd
    upper = header.fraction(f"slew_upper_threshold_pct_{job.edge}") * vdd
    slew_from, slew_to = (lower, upper) if job.edge == "rise" else (upper, lower)
    levels = {
        "input":        header.fraction(f"input_threshold_pct_{input_edge}") * vdd,
        "input_rising": job.input_rising,
        "output":       header.fraction(f"output_threshold_pct_{job.edge}") * vdd,
        "slew_from":    slew_from,
        "slew_to":      slew_to,
    }
    waves = {port: job.spread[port] for port in job.net.ports}
    found = compare(job.net, ramp, job.spread["time"], waves, job.spread["input"],
                    job.begin, job.end, levels)
    found["worst_pct"] = 100.0 * found["worst_mv"] * 1e-3 / vdd
    return {
        "fit": {"start_ps": ramp.start, "rise_ps": ramp.rise,
                "resistance_kohm": ramp.resistance, "rms_mv": rms * 1e3},
        "net": found,
    }


def _settled(job, waves, names, low, high, where):
    """Every waveform must rest at LOW at the start of the window and at
    HIGH at its end."""
    limit = measure.SETTLED * job.header.voltage
    for name in names:
        for moment, rail in ((job.begin, low), (job.end, high)):
            level = float(np.interp(moment, waves["time"], waves[name]))
            if abs(level - rail) > limit:
                raise DriverError(f"{job.name}: {name} on the {where} is at {level:.4g} V "
                                  f"at {moment:.4g} ps, not settled at {rail:.4g} V")


# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

@dataclass
class ArcPlan:
    cell: object
    arc: object
    label: str
    edges: list             # (output edge, input rising, begin ps, end ps)
    error: str = None
    runs: tuple = ()        # indices of the lumped and net runs


def run(cells, case="tree_300", corner="tt", jobs=1, run_root=RUN_ROOT, out=REPORT,
        extracted=EXTRACTED, nets=NETS):
    """Fit a driver to both output edges of every arc of CELLS (names)
    and compare it with ngspice on the net CASE. Writes OUT, prints a
    table and returns the Records, false when any edge failed."""
    started = clock.time()
    corner_data = kit.corner(corner)
    header = corner_header(corner)
    net = read_net(case, nets)
    run_root = Path(run_root)
    described = [cells_module.cell(name) for name in cells]
    netlists = {cell.full: Path(extracted) / f"{cell.full}.spice" for cell in described}
    for cell in described:
        if not netlists[cell.full].is_file():
            raise DriverError(f"{cell.full}: netlist not found: {netlists[cell.full]}")
        if not cell.arcs:
            raise DriverError(f"{cell.full}: no arcs")

    # drive scouts
    outputs = [(cell, output) for cell in described
               for output in sorted({arc.output for arc in cell.arcs})]
    scouts = [scout.LoadJob(cell, output, netlists[cell.full], corner, header,
                            run_root / f"{cell.name}_{output}_drive", grid.SLEW_HIGH)
              for cell, output in outputs]
    print(f"driver {corner_data.name}: drive scouts of {len(scouts)} outputs")
    results = runner.run_all(scout.scout, scouts, jobs,
                             [f"{cell.full} {output} drive" for cell, output in outputs],
                             strict=False)
    drives = {(cell.full, output): result for (cell, output), result in zip(outputs, results)}

    # ngspice runs, two for each arc
    plans, run_jobs = [], []
    for cell in described:
        for arc in cell.arcs:
            label = f"{cell.full} {arc.input} to {arc.output}{arc.suffix}"
            edges = [(edge, None, None, None) for edge in
                     (("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall"))]
            plan = ArcPlan(cell, arc, label, edges)
            try:
                lumped, spread, plan.edges = _arc_runs(
                    cell, arc, label, netlists[cell.full], corner, header, net,
                    drives[(cell.full, arc.output)], run_root)
            except (DriverError, measure.MeasureError, decks.DeckError) as error:
                plan.error = str(error)
            else:
                plan.runs = (len(run_jobs), len(run_jobs) + 1)
                run_jobs += [lumped, spread]
            plans.append(plan)
    print(f"driver {corner_data.name}: {len(run_jobs)} ngspice runs on {case}")
    waves = runner.run_all(simulate, run_jobs, jobs,
                           [f"{job.label} {job.name}" for job in run_jobs], strict=False)

    # fit and comparison of each edge
    records, edge_jobs = Records(), []
    for plan in plans:
        for edge, input_rising, begin, end in plan.edges:
            name = f"{plan.label}, output {edge}"
            record = {"cell": plan.cell.full, "arc": plan.arc.name, "edge": edge,
                      "state": cells_module.when(plan.arc.states[0]), "error": None}
            broken = [waves[k] for k in plan.runs if isinstance(waves[k], Exception)]
            if plan.error or broken:
                reason = plan.error or str(broken[0]).removeprefix(f"{plan.label}: ")
                record["error"] = f"{name}: {reason}"
            else:
                lumped, spread = (waves[k] for k in plan.runs)
                edge_jobs.append((record, EdgeJob(name, edge, input_rising, begin, end,
                                                  lumped, spread, net, header)))
            records.append(record)
    print(f"driver {corner_data.name}: fit and own solver on {len(edge_jobs)} edges")
    results = runner.run_all(analyse, [job for _, job in edge_jobs], jobs,
                             [job.name for _, job in edge_jobs], strict=False)
    for (record, _), result in zip(edge_jobs, results):
        if isinstance(result, Exception):
            record["error"] = str(result)
        else:
            record.update(_rounded(result))

    report = {
        "case":          case,
        "corner":        corner_data.name,
        "input_slew_ps": round(SLEW * PS_PER_SECOND, 4),
        "load_ff":       round(net.capacitance, 4),
        "jobs":          jobs,
        "seconds":       round(clock.time() - started, 1),
        "passed":        bool(records),
        "records":       list(records),
    }
    files.write_json(out, report, indent=2)
    print(table(records, report), end="")
    return records


def _arc_runs(cell, arc, label, netlist_path, corner, header, net, drive, run_root):
    """The lumped and net runs of one arc, and the window of each output
    edge as (edge, input rising, begin, end) in ps."""
    if isinstance(drive, Exception):
        raise DriverError(f"drive scout failed: {drive}")
    # An arc with side states is fitted in its first one, which the
    # record names.
    state = arc.states[0]
    load = net.capacitance / FF_PER_FARAD
    if arc.timing_type == "rising_edge":
        # Q is loaded low, rises at the second clock edge and falls at the third
        probe = sequential.clock_probe(cell, arc, state, header, SLEW, load, drive.slew(load))
        second, third = (mark * PS_PER_SECOND for mark in probe.marks[1:])
        edges = [("rise", True, second, third), ("fall", True, third, probe.stop * PS_PER_SECOND)]
        ramp = sequential.ramps(header, SLEW)[0]

        def made(load_text, vectors):
            return clock_deck(cell, arc, state, netlist_path, corner, header, probe, ramp,
                              load_text, vectors)
    else:
        sense = measure.sense_of(cell, arc, state)
        window = decks.timing(SLEW, load, drive.slew(load), header)
        first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        turn, stop = window.turn * PS_PER_SECOND, window.stop * PS_PER_SECOND
        edges = [(first, True, 0.0, turn), (second, False, turn, stop)]

        def made(load_text, vectors):
            return deck(cell, arc, state, netlist_path, corner, header, window, load_text, vectors)

    base = f"{cell.name}_{arc.input}_{arc.output}{arc.suffix.replace('.', '_')}"
    lumped = made(f"cload {arc.output} 0 {decks.number(load)}",
                  [f"v({arc.input})", f"v({arc.output})"])
    nodes = net_nodes(net, arc.output)
    spread = made(f".include {net.path}\n"
                  f"xnet {' '.join(nodes[port] for port in net.ports)} {net.subckt}",
                  [f"v({arc.input})"] + [f"v({nodes[port]})" for port in net.ports])
    names = {f"v({arc.input})": "input"}
    return (RunJob(lumped, run_root, f"{base}_lumped", label,
                   {**names, f"v({arc.output})": "output"}),
            RunJob(spread, run_root, f"{base}_{net.name}", label,
                   {**names, **{f"v({nodes[port]})": port for port in net.ports}}),
            edges)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

HEADINGS = ["cell", "arc", "edge", "start ps", "rise ps", "R kOhm", "rms mV", "worst mV",
            "worst %", "at port", "sink", "delay ps", "delay err ps", "slew ps", "slew err ps"]


def _rounded(result):
    return {group: {key: round(value, 6) if isinstance(value, float) else value
                    for key, value in fields.items()}
            for group, fields in result.items()}


def table(records, report):
    """Text table of the fitted drivers and their errors on the net."""
    text = (f"driver model on {report['case']} ({report['load_ff']:.2f} fF), corner "
            f"{report['corner']}, input slew {report['input_slew_ps']:.2f} ps, "
            f"{report['seconds']} s\n")
    checked = [record for record in records if not record["error"]]
    lines = []
    for record in checked:
        fitted, found = record["fit"], record["net"]
        lines.append([kit.short_name(record["cell"]), record["arc"], record["edge"],
                      f"{fitted['start_ps']:.2f}", f"{fitted['rise_ps']:.2f}",
                      f"{fitted['resistance_kohm']:.4f}", f"{fitted['rms_mv']:.2f}",
                      f"{found['worst_mv']:.2f}", f"{found['worst_pct']:.3f}",
                      found["worst_port"], found["sink"], f"{found['delay_ps']:.2f}",
                      f"{found['delay_error_ps']:+.2f}", f"{found['slew_ps']:.2f}",
                      f"{found['slew_error_ps']:+.2f}"])
    if lines:
        text += text_table(HEADINGS, lines)
        worst = checked[largest({k: record["net"]["worst_mv"] for k, record in enumerate(checked)},
                                "record")]
        text += (f"worst waveform difference {worst['net']['worst_mv']:.2f} mV "
                 f"({worst['net']['worst_pct']:.3f} % of VDD), "
                 f"{kit.short_name(worst['cell'])} {worst['arc']} {worst['edge']} "
                 f"at {worst['net']['worst_port']}\n")
    for record in records:
        if record["error"]:
            text += f"FAILED {record['error']}\n"
    return text

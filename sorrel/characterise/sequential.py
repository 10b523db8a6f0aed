# ----------------------------------------------------------------------
# sequential.py  Flip-flops: clock arcs, constraints and leakage
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from .. import power, runner
from . import decks, grid, writer
from .measure import LeakageJob, balance, event_window, settled_edge
from .cells import data_pin, data_states, when

# Constraint search
STEPS        = 12            # bisection steps
DEGRADE      = 0.10          # CLK to Q push-out that marks a constraint
BRACKET      = (-2e-9, 2e-9) # data offset from the clock edge, setup and hold
WIDTH_SPAN   = 2e-9          # widest clock pulse tried, beyond its own ramps
TABLE_POINTS = 3             # clock and data slews of a constraint table
PROBE_LOAD   = grid.LOAD_LOW
CAPTURED     = 0.1           # share of VDD from the rail that counts as captured

# Times of a clock run
CLOCK_TO_Q   = 1e-9          # allowance for CLK to Q ahead of the output's settling
DATA_SLEW    = grid.SLEW_LOW # data edges that are not the constrained one
GUARD        = 0.2e-9
SETUP_ROOM   = 1e-9          # data settled ahead of an edge that must capture it
AFTER        = 1.5e-9        # run time after the last edge of a probe

# Tolerance of the runs. Constraint probes judge a 10% push-out of CLK to
# Q, which a tenfold looser tolerance moves by far less than one
# bisection step.
RELTOL            = 1e-4
CONSTRAINT_RELTOL = 1e-3


# Edges closer than this in time are taken to touch
TOUCH        = 1e-16


class SequentialError(RuntimeError):
    pass


def slews():
    return grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH, TABLE_POINTS)


# ----------------------------------------------------------------------
# Waves and probes
# ----------------------------------------------------------------------

class Wave:
    """Piecewise-linear wave of one input, from a level held at zero."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def ramp(self, start, level, full):
        last = self.points[-1][0]
        if start < last - TOUCH:
            raise SequentialError(f"wave edge at {start:g} s comes before {last:g} s")
        if level != self.level:
            # an edge that starts where the last one ended needs no hold point
            if start <= last + TOUCH:
                start = last
            else:
                self.points.append((start, self.level))
            self.points.append((start + full, level))
        return start + full

    def text(self, stop):
        points = self.points + ([(stop, self.level)] if stop > self.points[-1][0] else [])
        return " ".join(f"{decks.number(time)} {decks.number(value)}" for time, value in points)


@dataclass
class Probe:
    """One transient of a run: input waves, load and measures."""
    waves: dict                     # pin -> Wave
    load: float
    stop: float
    limit: float
    measures: list                  # meas lines, each ending in its name
    checks: list = field(default_factory=list)  # (condition, meas lines) run only when it holds
    commands: list = field(default_factory=list)
    marks: list = field(default_factory=list)   # start of each clock edge of a clock run
    times: dict = field(default_factory=dict)   # .control time variable -> s
    energy: str = ""                            # energy_lines, after the measures


def ramps(header, slew):
    """Full 0-100% ramp of a rising and of a falling edge of SLEW (the
    library's slew thresholds)."""
    span = {edge: header.fraction(f"slew_upper_threshold_pct_{edge}")
            - header.fraction(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    return slew / span["rise"], slew / span["fall"]


def probe_lines(number, probe):
    lines = [f'echo "sorrel {number} point"']
    for pin, wave in probe.waves.items():
        lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {wave.text(probe.stop)} ]")
    lines.append(f"alter cload = {decks.number(probe.load)}")
    step = probe.stop / decks.STEPS
    lines.append(f"tran {decks.number(step)} {decks.number(probe.stop + step)} 0 "
                 f"{decks.number(probe.limit)}")

    def measured(line):
        name = line.split()[2]
        return [line, f'echo "sorrel {number} {name} $&{name}"']

    for line in probe.measures:
        lines += measured(line)
    for condition, checks in probe.checks:
        lines.append(f"if {condition}")
        for line in checks:
            lines += ["  " + text for text in measured(line)]
        lines.append("end")
    if probe.energy:
        lines.append(f"let k = {number}")
        lines += [f"let {name} = {decks.number(time)}" for name, time in probe.times.items()]
        lines += [line.strip() for line in probe.energy.splitlines()]
    lines += probe.commands
    lines.append("destroy all")
    return lines


def run_probes(cell, netlist, corner_name, header, held, pins, output, probes, folder, label,
               names, expect, what, reltol=RELTOL):
    values = decks.common(cell, netlist, corner_name, header, held=held)
    values.update({
        "RELTOL": decks.number(reltol),
        "WHAT":   what,
        "INPUTS": "\n".join(f"vin_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in pins),
        "OUTPUT": output,
        "PROBES": "\n".join(line for number, probe in enumerate(probes)
                            for line in probe_lines(number, probe)),
    })
    deck = decks.render("sequential.sp", values)
    return runner.run(deck, runner.folder(folder.parent, folder.name), label, names, expect)


def crossing(name, pin, level, edge, after):
    return f"{name} when v({pin})={decks.number(level)} {edge}=1 td={decks.number(after)}"


def delay_line(name, clock, output, header, edge, after, crossing="1"):
    vdd = header.voltage
    return (f"meas tran {name} trig v({clock}) val="
            f"{decks.number(header.fraction('input_threshold_pct_rise') * vdd)} rise=1 "
            f"td={decks.number(after)} targ v({output}) val="
            f"{decks.number(header.fraction(f'output_threshold_pct_{edge}') * vdd)} "
            f"{edge}={crossing} td={decks.number(after)}")


def slew_line(name, output, header, edge, after):
    vdd = header.voltage
    low = header.fraction(f"slew_lower_threshold_pct_{edge}") * vdd
    high = header.fraction(f"slew_upper_threshold_pct_{edge}") * vdd
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {name} trig v({output}) val={decks.number(start)} {edge}=1 "
            f"td={decks.number(after)} targ v({output}) val={decks.number(end)} {edge}=1 "
            f"td={decks.number(after)}")


def levels_of(cell, pin, state):
    """Levels of PIN that give next_state 0 and 1 in STATE."""
    low = cell.next_state({**state, pin: 0})
    return (1, 0) if low else (0, 1)


# ----------------------------------------------------------------------
# Clock arcs
# ----------------------------------------------------------------------

# Energy windows of a clock run. Each opens as the clock starts to rise
# and closes before it falls, so the falling clock edge, which moves no
# output, is no part of the CLK to Q event and is left to the clock pin's
# own power.
CLOCK_ENERGY = [decks.EnergyWindow(order, f"{order}_start", f"{order}_stop",
                                   (f"{order}_back", f"{order}_middle", f"{order}_stop"))
                for order in ("first", "second")]


def clock_probe(cell, arc, state, header, slew, load, estimate):
    """Clock edges at the start (loads 0), at RISE_AT (Q rises) and at
    FALL_AT (Q falls), with the data pin moved between them. The energy
    window of each Q edge runs from its clock edge to the end of the
    clock's high time."""
    vdd = header.voltage
    pin = data_pin(cell, state)
    zero, one = levels_of(cell, pin, state)
    clock_rise, clock_fall = ramps(header, slew)
    data_rise, data_fall = ramps(header, DATA_SLEW)
    settle = decks.QUIET + decks.SETTLE * estimate
    clock, data = Wave(0.0), Wave(zero * vdd)
    edges, ends = [], []
    time = decks.LEAD
    for level in (one, zero, None):
        edges.append(time)
        high_end = clock.ramp(time, vdd, clock_rise) + CLOCK_TO_Q + settle
        ends.append(high_end)
        if level is None:
            stop = high_end
            break
        # The clock falls GUARD after the window, because a tail sample
        # taken where the ramp starts already sees its current.
        low_start = clock.ramp(high_end + GUARD, 0.0, clock_fall) + GUARD
        data_end = data.ramp(low_start, level * vdd, data_rise if level else data_fall)
        time = data_end + SETUP_ROOM
    limit = max(clock_rise, clock_fall, settle / 10.0) / 5.0
    output = arc.output
    measures = [
        f"meas tran loaded find v({output}) at={decks.number(edges[1])}",
        delay_line("delay_first", arc.input, output, header, "rise", edges[1]),
        slew_line("slew_first", output, header, "rise", edges[1]),
        f"meas tran rest_first find v({output}) at={decks.number(ends[1])}",
        delay_line("delay_second", arc.input, output, header, "fall", edges[2]),
        slew_line("slew_second", output, header, "fall", edges[2]),
        f"meas tran rest_second find v({output}) at={decks.number(stop)}",
    ]
    spacing = decks.TAIL * settle
    times = {}
    for order, start, end in (("first", edges[1], ends[1]), ("second", edges[2], ends[2])):
        times.update({f"{order}_start": start, f"{order}_back": end - 2 * spacing,
                      f"{order}_middle": end - spacing, f"{order}_stop": end})
    energy = decks.energy_lines(cell, header, CLOCK_ENERGY, {output: "vload"})
    return Probe({arc.input: clock, pin: data}, load, stop, limit, measures, marks=edges,
                 times=times, energy=energy)


def run_clock(job):
    """{point number: {"rise": (delay, slew, energy), "fall": ...}} of a
    rising_edge arc (measure.ArcJob) in seconds and joules, Q loaded low
    before each point. Each energy is that of the clock edge which
    launches the Q edge."""
    cell, arc, header = job.cell, job.arc, job.header
    pin = data_pin(cell, job.state)
    probes = [clock_probe(cell, arc, job.state, header, slew, load, estimate)
              for slew, load, estimate in job.points]
    names = {k: f"clock slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
             for k, (slew, load, _) in enumerate(job.points)}
    expect = ("loaded", "delay_first", "slew_first", "rest_first",
              "delay_second", "slew_second", "rest_second",
              *decks.energy_names(cell, header, CLOCK_ENERGY, [arc.output], quiet=False))
    result = run_probes(cell, job.netlist, job.corner_name, header, job.state, [arc.input, pin],
                        arc.output, probes, job.folder, job.label, names, expect,
                        f"clock arc {arc.input} to {arc.output}")
    vdd = header.voltage
    returned = power.load_limits()[2]
    measured = {}
    for k, probe in enumerate(probes):
        record, times = result.records[str(k)], probe.times
        where = f"{job.label} at {names[k]}"
        if abs(record["loaded"]) > CAPTURED * vdd:
            raise SequentialError(f"{where}: {arc.output} was not loaded low ahead of the rising "
                                  f"capture ({record['loaded']:.4g} V)")
        point = {}
        for order, edge in (("first", "rise"), ("second", "fall")):
            delay, slew = settled_edge(where, edge, vdd, record[f"rest_{order}"],
                                       record[f"delay_{order}"], record[f"slew_{order}"])
            if delay <= 0.0:
                raise SequentialError(f"{where}: {edge} delay is not positive")
            # The run holds neither end state quiet ahead of its window,
            # so each leakage is the limit that its tail decays to.
            window = event_window(cell, header, record, order,
                                  times[f"{order}_stop"] - times[f"{order}_start"],
                                  times[f"{order}_stop"] - times[f"{order}_middle"],
                                  {arc.output: edge})
            energy = power.internal_energy(window, vdd, f"{where}, output {edge}", returned)
            point[edge] = (delay, slew, energy)
        measured[k] = point
    return measured


# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

# Liberty timing type, and the table that each edge fills
KINDS = {"setup": "setup_rising", "hold": "hold_rising", "width": "min_pulse_width"}


@dataclass
class ConstraintJob:
    """One bisection stream: a constrained pin, its kind, one side state
    and one edge, at every point of the table. A width job's edge is the
    clock pulse (rise: high, fall: low) and its pin the clock."""
    cell: object
    pin: str
    kind: str
    state: dict
    edge: str
    points: list            # (clock slew, data slew or None)
    netlist: Path
    corner_name: str
    header: object
    folder: Path
    label: str
    stored: int = 1         # level a pulse-width probe clocks in


def constraint_keys(cell):
    """(pin, timing type) of every constraint table of a flip-flop."""
    keys = [(pin.name, KINDS[kind]) for pin in cell.data_inputs for kind in ("setup", "hold")]
    return keys + [(cell.clock, KINDS["width"])]


def constraint_jobs(cell, netlist, corner_name, header, run_root, tag="", grids=None):
    """Every stream of a flip-flop: setup and hold of each data input on
    both edges, one side state of each sense, and the clock's high and
    low pulse widths. GRIDS {(pin, timing type): (clock slews, data
    slews)} replaces the index of each table."""
    if not cell.ff:
        raise SequentialError(f"{cell.full} has no ff group")

    def points(pin, kind):
        if grids is None:
            clocks = datas = slews()
        elif (pin, KINDS[kind]) in grids:
            clocks, datas = grids[(pin, KINDS[kind])]
        else:
            raise SequentialError(f"{cell.full}: no grid for {KINDS[kind]} of {pin}")
        if kind == "width":
            return [(a, None) for a in clocks]
        return [(a, b) for a in clocks for b in datas]

    jobs = []
    for pin in cell.data_inputs:
        for kind in ("setup", "hold"):
            for number, state in enumerate(constraint_states(cell, pin.name)):
                for edge in ("rise", "fall"):
                    name = f"{cell.name}_{kind}_{pin.name}_s{number}_{edge}{tag}"
                    label = f"{cell.full} {kind} of {pin.name} {edge}"
                    if state:
                        label += f" when {when(state)}"
                    jobs.append(ConstraintJob(cell, pin.name, kind, state, edge,
                                              points(pin.name, kind), Path(netlist),
                                              corner_name, header, Path(run_root) / name, label))
    # A pulse can be wide enough to store one level and not the other.
    state = clock_arc(cell).states[0]
    for edge, what in (("rise", "high"), ("fall", "low")):
        for stored in (1, 0):
            jobs.append(ConstraintJob(cell, cell.clock, "width", state, edge,
                                      points(cell.clock, "width"), Path(netlist), corner_name,
                                      header, Path(run_root) / f"{cell.name}_width_{what}{stored}{tag}",
                                      f"{cell.full} {cell.clock} {what} pulse width storing {stored}",
                                      stored))
    return jobs


def clock_arc(cell):
    for arc in cell.arcs:
        if arc.timing_type == "rising_edge":
            return arc
    raise SequentialError(f"{cell.full} has no clock arc")


def constraint_states(cell, pin):
    """The first side state of each sense in which PIN moves next_state,
    so that a select pin is taken storing either level."""
    chosen, senses = [], set()
    for state in data_states(cell, pin):
        sense = levels_of(cell, pin, state)
        if sense not in senses:
            senses.add(sense)
            chosen.append(state)
    if not chosen:
        raise SequentialError(f"{cell.full}: {pin} never moves next_state")
    return chosen


def constraint_probe(job, point, offset):
    """Probe of JOB at POINT with the data OFFSET (setup: data edge before
    the clock edge; hold: data edge after it) or the pulse width. OFFSET
    None is the reference, with the data long settled or the pulse wide.
    Returns the probe and the level that Q must reach."""
    cell, header = job.cell, job.header
    vdd = header.voltage
    clock_slew, data_slew = point
    clock_rise, clock_fall = ramps(header, clock_slew)
    clock = Wave(0.0)
    if job.kind == "width":
        pin = data_pin(cell, job.state)
        zero, one = levels_of(cell, pin, job.state)
        if not job.stored:
            zero, one = one, zero
        data_rise, _ = ramps(header, DATA_SLEW)
        floor = (clock_rise + clock_fall) / 2.0
        width = floor + 2 * WIDTH_SPAN if offset is None else offset
        data = Wave(zero * vdd)
        held = clock.ramp(decks.LEAD, vdd, clock_rise) + CLOCK_TO_Q
        if job.edge == "rise":
            settled = data.ramp(clock.ramp(held, 0.0, clock_fall) + GUARD, one * vdd, data_rise)
            edge = settled + SETUP_ROOM
            clock.ramp(edge, vdd, clock_rise)
            end = clock.ramp(edge + clock_rise / 2.0 + width - clock_fall / 2.0, 0.0, clock_fall)
        else:
            settled = data.ramp(held, one * vdd, data_rise)
            fall = settled + SETUP_ROOM
            clock.ramp(fall, 0.0, clock_fall)
            edge = fall + clock_fall / 2.0 + width - clock_rise / 2.0
            end = clock.ramp(edge, vdd, clock_rise)
        waves, target = {job.pin: clock, pin: data}, job.stored
    else:
        zero, one = levels_of(cell, job.pin, job.state)
        data_rise, data_fall = ramps(header, data_slew)
        before, after = (0, 1) if job.edge == "rise" else (1, 0)
        full = data_rise if job.edge == "rise" else data_fall
        fast_rise, fast_fall = ramps(header, DATA_SLEW)
        if job.kind == "setup":
            data = Wave(before * vdd)
            target = cell.next_state({**job.state, job.pin: after})
            low = clock.ramp(clock.ramp(decks.LEAD, vdd, clock_rise) + CLOCK_TO_Q, 0.0, clock_fall)
            shift = 2 * WIDTH_SPAN + full if offset is None else offset
            middle = low + GUARD + max(shift + full / 2.0, clock_rise / 2.0)
            edge = middle - clock_rise / 2.0
            clock.ramp(edge, vdd, clock_rise)
            end = data.ramp(middle - shift - full / 2.0, after * vdd, full)
        else:
            data = Wave(after * vdd)
            target = cell.next_state({**job.state, job.pin: before})
            low = clock.ramp(clock.ramp(decks.LEAD, vdd, clock_rise) + CLOCK_TO_Q, 0.0, clock_fall)
            settled = data.ramp(low + GUARD, before * vdd, fast_rise if before else fast_fall)
            middle = settled + max(SETUP_ROOM + clock_rise / 2.0,
                                   GUARD + full / 2.0 - (offset or 0.0))
            edge = middle - clock_rise / 2.0
            end = clock.ramp(edge, vdd, clock_rise)
            if offset is not None:
                end = max(end, data.ramp(middle + offset - full / 2.0, after * vdd, full))
        waves = {cell.clock: clock, job.pin: data}
    stop = max(end, edge + clock_rise) + AFTER
    limit = max(clock_rise, clock_fall, AFTER / 10.0) / 5.0
    output = next(pin.name for pin in cell.outputs)
    edge_name = "rise" if target else "fall"
    measures = [f"meas tran loaded find v({output}) at={decks.number(edge)}",
                f"meas tran final find v({output}) at={decks.number(stop)}"]
    middle_level = decks.number(header.fraction(f"output_threshold_pct_{edge_name}") * vdd)
    condition = f"final {'>' if target else '<'} {middle_level}"
    # The last crossing counts, so that a glitch toward the new level that
    # turns back before the real move does not pass as an early capture.
    checks = [(condition, [delay_line("delay", cell.clock, output, header, edge_name, edge,
                                      "last")])]
    return Probe(waves, PROBE_LOAD, stop, limit, measures, checks), target


def probe_outcomes(job, probes, tag):
    """Run PROBES [(point, offset)] of JOB in one ngspice run. Returns,
    for each, the delay when Q reached its new level, else None (a
    failed capture)."""
    built = [constraint_probe(job, point, offset) for point, offset in probes]
    names = {}
    for k, (point, offset) in enumerate(probes):
        text = f"clock slew {point[0] * 1e12:.4g} ps"
        if point[1] is not None:
            text += f", data slew {point[1] * 1e12:.4g} ps"
        what = "width" if job.kind == "width" else "offset"
        text += ", reference" if offset is None else f", {what} {offset * 1e12:.4g} ps"
        names[k] = text
    folder = job.folder.parent / f"{job.folder.name}_{tag}"
    result = run_probes(job.cell, job.netlist, job.corner_name, job.header,
                        job.state,
                        list(built[0][0].waves), next(pin.name for pin in job.cell.outputs),
                        [probe for probe, _ in built], folder, job.label, names,
                        ("loaded", "final"), f"{job.kind} of {job.pin}",
                        reltol=CONSTRAINT_RELTOL)
    vdd = job.header.voltage
    outcomes = []
    for k, (probe, target) in enumerate(built):
        record = result.records[str(k)]
        old = (1 - target) * vdd
        if abs(record["loaded"] - old) > CAPTURED * vdd:
            raise SequentialError(f"{job.label} at {names[k]}: Q was not loaded to "
                                  f"{old:g} V ahead of the capture ({record['loaded']:.4g} V)")
        reached = abs(record["final"] - target * vdd) <= CAPTURED * vdd
        if reached and "delay" not in record:
            raise SequentialError(f"{job.label} at {names[k]}: Q reached its level with no "
                                  f"delay measured")
        outcomes.append(record["delay"] if reached else None)
    return outcomes


def passes(delay, reference):
    return delay is not None and delay <= (1.0 + DEGRADE) * reference


def bisect(probe, low, high, steps=STEPS):
    """Least passing value of PROBE (values -> outcomes, one list per
    call) between LOW (fails) and HIGH (passes), point by point. PROBE
    takes a list of values, one per point, and returns True or False for
    each. Returns the passing ends after STEPS halvings."""
    low, high = list(low), list(high)
    for _ in range(steps):
        middle = [(a + b) / 2.0 for a, b in zip(low, high)]
        for k, ok in enumerate(probe(middle)):
            if ok:
                high[k] = middle[k]
            else:
                low[k] = middle[k]
    return high


def run_constraint(job):
    """{"values": [seconds per point], "references": [...], "floors":
    [point numbers held at the pulse floor]} of one stream."""
    points = job.points
    if job.kind == "width":
        floors = [sum(ramps(job.header, point[0])) / 2.0 for point in points]
        low = floors
        high = [floor + WIDTH_SPAN for floor in floors]
    else:
        low = [BRACKET[0]] * len(points)
        high = [BRACKET[1]] * len(points)
    first = probe_outcomes(job, [(point, None) for point in points]
                           + list(zip(points, low)) + list(zip(points, high)), "ends")
    count = len(points)
    references = first[:count]
    for k, reference in enumerate(references):
        if reference is None:
            raise SequentialError(f"{job.label}: no capture at the reference of point {k}")
    low_pass = [passes(delay, reference) for delay, reference in zip(first[count:2 * count], references)]
    high_pass = [passes(delay, reference) for delay, reference in zip(first[2 * count:], references)]
    held = [job.kind == "width" and ok for ok in low_pass]
    for k in range(count):
        if not high_pass[k] or (low_pass[k] and not held[k]):
            raise SequentialError(
                f"{job.label}: bracket ends {low[k] * 1e12:.4g} ps and {high[k] * 1e12:.4g} ps "
                f"fall on the same side at clock slew {points[k][0] * 1e12:.4g} ps"
                + ("" if points[k][1] is None else f", data slew {points[k][1] * 1e12:.4g} ps")
                + f" (pass at low end {low_pass[k]}, "
                f"at high end {high_pass[k]})")
    live = [k for k in range(count) if not held[k]]
    values = list(low)
    if live:
        steps = itertools.count()

        def probe(middle):
            outcomes = probe_outcomes(job, [(points[k], value) for k, value in zip(live, middle)],
                                      f"step{next(steps)}")
            return [passes(delay, references[k]) for k, delay in zip(live, outcomes)]

        found = bisect(probe, [low[k] for k in live], [high[k] for k in live])
        for k, value in zip(live, found):
            values[k] = value
    return {"values": values, "references": references,
            "floors": [k for k in range(count) if held[k]]}


def worst(tables):
    """Point by point, the largest of the constraint tables of several
    side states (lists of equal length)."""
    if not tables:
        raise SequentialError("no constraint table to take the worst of")
    if len({len(table) for table in tables}) != 1:
        raise SequentialError(f"constraint tables of {[len(table) for table in tables]} points "
                              f"cannot be merged")
    return [max(values) for values in zip(*tables)]


def tables(pairs):
    """Constraint groups of one cell from its finished streams [(job,
    result)]: the worst side state at each point, rows over the clock
    slews and columns over the data slews."""
    groups = {}
    for job, result in pairs:
        key = (job.pin, job.kind)
        groups.setdefault(key, {"jobs": [], "edges": {}})
        groups[key]["jobs"].append(job)
        groups[key]["edges"].setdefault(job.edge, []).append(result["values"])
    found = []
    for (pin, kind), group in groups.items():
        first = group["jobs"][0]
        strays = [job.label for job in group["jobs"] if job.points != first.points]
        if strays:
            raise SequentialError(f"{strays[0]}: points differ from those of {first.label}")
        clocks = sorted({point[0] for point in first.points})
        datas = None if kind == "width" else sorted({point[1] for point in first.points})
        missing = [edge for edge in ("rise", "fall") if edge not in group["edges"]]
        if missing:
            raise SequentialError(f"{first.cell.full}: {kind} of {pin} has no {missing[0]} search")
        built = {}
        for edge, values in group["edges"].items():
            merged = worst(values)
            at = dict(zip(first.points, merged))
            if datas is None:
                built[f"{edge}_constraint"] = [[at[(clock, None)] for clock in clocks]]
            else:
                built[f"{edge}_constraint"] = [[at[(clock, data)] for data in datas]
                                               for clock in clocks]
        states = sorted({when(job.state) for job in group["jobs"]})
        found.append(writer.Constraint(pin, KINDS[kind], first.cell.clock, clocks, datas, built,
                                       states))
    return found


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

def leakage_states(cell):
    """Input states with the stored level, as {pin: level, Q: level}."""
    output = next(pin.name for pin in cell.outputs)
    return [{**state, output: stored} for state in cell.states() for stored in (0, 1)]


def store_probe(cell, state, header):
    """Probe that clocks the stored level of STATE in through the first
    data path and then moves every input to its level in STATE."""
    vdd = header.voltage
    output = next(pin.name for pin in cell.outputs)
    path = clock_arc(cell).states[0]
    pin = data_pin(cell, path)
    zero, one = levels_of(cell, pin, path)
    rise, fall = ramps(header, DATA_SLEW)
    start = {**path, pin: one if state[output] else zero}
    waves = {name.name: Wave(start[name.name] * vdd if name.name in start else 0.0)
             for name in cell.inputs}
    clock = waves[cell.clock]
    time = clock.ramp(decks.LEAD, vdd, rise) + CLOCK_TO_Q
    if not state[cell.clock]:
        time = clock.ramp(time, 0.0, fall) + CLOCK_TO_Q
    for name in cell.data_inputs:
        waves[name.name].ramp(time, state[name.name] * vdd, rise if state[name.name] else fall)
    stop = time + max(rise, fall) + AFTER
    measures = [f"meas tran stored find v({output}) at={decks.number(stop)}"]
    return Probe(waves, PROBE_LOAD, stop, max(rise, fall, AFTER / 10.0) / 5.0, measures)


def run_leakage(job):
    """[(state with Q, watts)]. A transient stores each state and saves
    every node; an operating point started from those nodes (nodeset)
    then gives the currents, because the floating nodes of the stacks
    take far longer than any transient to settle."""
    cell, header = job.cell, job.header
    output = next(pin.name for pin in cell.outputs)
    states = leakage_states(cell)
    probes = [store_probe(cell, state, header) for state in states]
    for number, probe in enumerate(probes):
        probe.commands.append(f"write stored{number}.raw")
    names = {k: f"state {when(state)}" for k, state in enumerate(states)}
    label = f"{cell.full} leakage"
    folder = runner.folder(job.folder.parent, job.folder.name)
    result = run_probes(cell, job.netlist, job.corner_name, header, {}, [pin.name for pin in cell.inputs],
                        output, probes, folder, label, names, ("stored",), "stored states")
    vdd = header.voltage
    found = []
    for k, state in enumerate(states):
        stored = result.records[str(k)]["stored"]
        if abs(stored - state[output] * vdd) > CAPTURED * vdd:
            raise SequentialError(f"{label} at {names[k]}: {output} holds {stored:.4g} V")
        nodes = stored_nodes(folder / f"stored{k}.raw", f"{label} at {names[k]}")
        inputs = {pin.name: state[pin.name] for pin in cell.inputs}
        loads = {output: PROBE_LOAD}
        # the deck walks a vector of states, and ngspice cannot index a
        # vector of one value, so the state is given twice
        deck = decks.leakage_deck(cell, [inputs, inputs], job.netlist, job.corner_name, header, loads)
        deck = deck.replace("\n.control", "\n" + "\n".join(
            f".nodeset v({node})={decks.number(value)}" for node, value in nodes.items())
            + "\n.control", 1)
        # the operating point must hold the stored level, not the other one
        deck = deck.replace("  destroy all", f"  let held = v({output})\n"
                            f'  echo "sorrel $&k held $&held"\n  destroy all', 1)
        point = runner.folder(folder.parent, f"{folder.name}_op{k}")
        expect = ([f"current_{pin.lower()}" for pin in cell.supplies]
                  + [f"input_{pin.name.lower()}" for pin in cell.inputs])
        record = runner.run(deck, point, label, {0: names[k]}, expect + ["held"]).records["0"]
        if abs(record["held"] - state[output] * vdd) > CAPTURED * vdd:
            raise SequentialError(f"{label} at {names[k]}: the operating point holds {output} at "
                                  f"{record['held']:.4g} V")
        balance([record[name] for name in expect], f"{label} at {names[k]}")
        power = sum(-header.supply(pin) * record[f"current_{pin.lower()}"] for pin in cell.supplies)
        found.append((state, power))
    return found


def stored_nodes(path, where):
    """Last value of every node inside the cell's instance in a raw file."""
    from spicelib import RawRead
    if not Path(path).is_file():
        raise SequentialError(f"{where}: raw file not written: {path}")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise SequentialError(f"{where}: raw file {path} does not read: {error}") from None
    # Magic ends the names of the nets it makes up with #, as in the C-only
    # and the kit's netlists, and these are kept. A # inside a name marks a
    # node of a device model, which is left out.
    nodes = {}
    for name in raw.get_trace_names():
        lower = name.lower()
        if lower.startswith("v(xdut.") and "#" not in lower[:-1].rstrip("#"):
            nodes[name[2:-1]] = float(raw.get_trace(name).get_wave()[-1])
    if not nodes:
        raise SequentialError(f"{where}: raw file {path} holds no node of the cell")
    return nodes

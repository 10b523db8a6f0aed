# ----------------------------------------------------------------------
# shared.py  Energy of two outputs switching in one event
# ----------------------------------------------------------------------

import itertools
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import files, power, runner
from . import decks, grid
from .cells import SUFFIX, evaluate, variables, when
from .measure import SETTLED, energy_window

# Points of each axis of an event's table
POINTS = 3


class SharedError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------

@dataclass
class Event:
    """An input whose toggle, in each of STATES, toggles both OUTPUT and
    OTHER. SENSE and OTHER_SENSE are those of the two outputs to the
    input. The event is written on OUTPUT."""
    input: str
    output: str
    other: str
    sense: str
    other_sense: str
    states: list
    suffix: str = ""

    @property
    def name(self):
        return f"{self.input}->{self.output}+{self.other}{self.suffix}"

    def edges(self, order):
        """{output: edge} of the FIRST (input rising) or SECOND window."""
        rising = order == "first"
        return {pin: "rise" if (sense == "positive_unate") == rising else "fall"
                for pin, sense in ((self.output, self.sense), (self.other, self.other_sense))}

    @property
    def when(self):
        return " | ".join(f"({when(state)})" for state in self.states)


def _sense(cell, output, pin, side):
    low = cell.evaluate(output.name, {**side, pin: 0})
    high = cell.evaluate(output.name, {**side, pin: 1})
    if low == high:
        return None
    return "positive_unate" if high else "negative_unate"


def events(cell):
    """Every event of CELL in which a toggle of one input toggles two
    outputs, from the outputs' functions. A three-state output counts
    only where it is driven at both input levels, and an output that
    reads a stored state never counts. The first output of each pair, in
    the cell's pin order, holds the event. A state that toggles three
    outputs fails, because Liberty's equal_or_opposite_output names one
    other output only."""
    inputs = {pin.name for pin in cell.inputs}
    outputs = [pin for pin in cell.outputs if set(variables(pin.function)) <= inputs]
    found = []
    for pin in cell.inputs:
        names = [other.name for other in cell.inputs if other.name != pin.name]
        groups = {}
        for bits in itertools.product((0, 1), repeat=len(names)):
            side = dict(zip(names, bits))
            senses = {}
            for output in outputs:
                if output.three_state and any(
                        evaluate(output.three_state, {**side, pin.name: level}) for level in (0, 1)):
                    continue
                sense = _sense(cell, output, pin.name, side)
                if sense is not None:
                    senses[output.name] = sense
            if len(senses) > 2:
                raise SharedError(f"{cell.full}: {pin.name} toggles {', '.join(senses)} together "
                                  f"when {when(side)}; an event of three outputs is not written")
            if len(senses) == 2:
                (first, sense), (second, other_sense) = senses.items()
                groups.setdefault((first, second, sense, other_sense), []).append(side)
        pairs = Counter((first, second) for first, second, _, _ in groups)
        for (first, second, sense, other_sense), states in groups.items():
            suffix = SUFFIX[sense] + SUFFIX[other_sense] if pairs[(first, second)] > 1 else ""
            found.append(Event(pin.name, first, second, sense, other_sense, states, suffix))
    return found


def pick_state(event, characterised):
    """State in which EVENT is measured. It is the first of CHARACTERISED
    (the kept side states of the arc from the event's input to its own
    output, slowest first) that the event holds, so that the energy table
    and the timing table describe the same transition. Without one, it is
    the event's first state."""
    for state in characterised or ():
        if state in event.states:
            return state
    return event.states[0]


# ----------------------------------------------------------------------
# Index and interpolation
# ----------------------------------------------------------------------

def index(top_own, top_other):
    """(slews, own loads, other loads) of an event's table, geometric."""
    return (grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH, POINTS),
            grid.geometric(grid.LOAD_LOW, top_own, POINTS),
            grid.geometric(grid.LOAD_LOW, top_other, POINTS))


def trilinear(slews, loads, others, values, x, y, z):
    """Table value at (slew x, own load y, other load z), linear in each
    index between the eight points around it."""
    if len(values) != len(slews):
        raise grid.GridError(f"table of {len(values)} planes does not fit its "
                             f"{len(slews)} slews")
    i, u = grid._interval(slews, x, "index_1")
    low = grid.bilinear(loads, others, values[i], y, z)
    high = grid.bilinear(loads, others, values[i + 1], y, z)
    return (1 - u) * low + u * high


def corners(slews, loads, others):
    """The eight corners of an event's table, by name."""
    found = {}
    for (slew, a), (load, b), (other, c) in itertools.product(
            ((slews[0], "fast"), (slews[-1], "slow")),
            ((loads[0], "light"), (loads[-1], "heavy")),
            ((others[0], "light"), (others[-1], "heavy"))):
        found[f"{a}_{b}_{c}"] = (slew, load, other)
    return found


def inside(slews, loads, others):
    """One point off the grid in all three axes, with unequal loads: the
    geometric middle of the first slew interval, of the last own-load
    interval and of the first other-load interval."""
    return (math.sqrt(slews[0] * slews[1]), math.sqrt(loads[-2] * loads[-1]),
            math.sqrt(others[0] * others[1]))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass
class EventJob:
    cell: object
    event: Event
    state: dict
    netlist: Path
    corner_name: str
    header: object
    points: list        # (input slew, own load, other load, output slew estimate)
    folder: Path
    label: str


def event_job(cell, event, state, netlist, corner_name, header, points, drives, run_root, tag):
    """One run of EVENT in STATE over POINTS [(slew, own load, other
    load)]. DRIVES holds the Drive of both outputs, and each window is
    sized for the slower of them."""
    if state not in event.states:
        raise SharedError(f"{cell.full} {event.name}: {when(state)} is not a state of the event")
    for pin in (event.output, event.other):
        if pin not in drives:
            raise SharedError(f"{cell.full} {event.name}: no drive of {pin}")
    estimates = [(slew, load, other, max(drives[event.output].slew(load),
                                         drives[event.other].slew(other)))
                 for slew, load, other in points]
    name = f"{cell.name}_{event.input}_{event.output}_{event.other}{event.suffix.replace('.', '_')}"
    label = f"{cell.full} {event.input} to {event.output} and {event.other} when {when(state)}"
    return EventJob(cell, event, state, Path(netlist), corner_name, header, estimates,
                    Path(run_root) / f"{name}_{tag}", label)


def event_deck(job, windows):
    cell, event, header = job.cell, job.event, job.header
    values = decks.common(cell, job.netlist, job.corner_name, header, held=job.state)
    loads = {event.output: "vload_own", event.other: "vload_other"}
    values.update({
        "EVENT":  event.name,
        "ENERGY": decks.energy_lines(cell, header, decks.ARC_ENERGY, loads, "quiet"),
        "RESTS":  decks.rest_lines([event.output, event.other], decks.ARC_ENERGY),
        "INPUT":  event.input,
        "OUTPUT": event.output,
        "OTHER":  event.other,
        "VDD":    decks.number(header.voltage),
    })
    columns = {"LOADS": [window.load for window in windows],
               "OTHERS": [other for _, _, other, _ in job.points]}
    for name, attribute in (("STARTS", "start"), ("RISES", "rise"), ("FALLS", "fall"),
                            ("WIDTHS", "width"), ("TURNS", "turn"), ("STOPS", "stop"),
                            ("STEPS", "step"), ("LIMITS", "limit")):
        columns[name] = [getattr(window, attribute) for window in windows]
    for name, column in columns.items():
        values[name] = " ".join(decks.number(value) for value in column + column[-1:])
    values["COUNT"] = str(len(windows))
    return decks.render("shared.sp", values)


def expected(job):
    """Record names that every point of an event run must echo."""
    event = job.event
    pins = [event.output, event.other]
    return (decks.energy_names(job.cell, job.header, decks.ARC_ENERGY, pins)
            + [f"rest_{window.name}_{pin.lower()}" for pin in pins for window in decks.ARC_ENERGY])


def describe(point):
    slew, load, other = point[:3]
    return f"input slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF, other load {other * 1e15:.4g} fF"


def run_event(job):
    """{point number: {"rise": joules, "fall": joules}}, keyed by the
    edge of the event's own output."""
    windows = [decks.timing(slew, load, estimate, job.header)
               for slew, load, _, estimate in job.points]
    deck = event_deck(job, windows)
    names = {k: describe(point) for k, point in enumerate(job.points)}
    folder = runner.folder(job.folder.parent, job.folder.name)
    result = runner.run(deck, folder, job.label, names, expected(job))
    return energies(job, result.records, windows)


def energies(job, records, windows):
    """Energies of each point from the echoed RECORDS {point: {name:
    value}}. Both outputs must have settled at their new rails at the end
    of each window, or the event did not happen as named."""
    event, header = job.event, job.header
    vdd = header.voltage
    returned = power.load_limits()[2]
    wanted = expected(job)
    found = {}
    for k, window in enumerate(windows):
        where = f"{job.label} at {describe(job.points[k])}"
        record = records.get(str(k))
        if record is None:
            raise SharedError(f"{where}: no records")
        missing = [name for name in wanted if name not in record]
        if missing:
            raise SharedError(f"{where}: no result for {', '.join(missing)}")
        point = {}
        for order in ("first", "second"):
            edges = event.edges(order)
            for pin, edge in edges.items():
                rest = record[f"rest_{order}_{pin.lower()}"]
                rail = vdd if edge == "rise" else 0.0
                if abs(rest - rail) > SETTLED * vdd:
                    raise SharedError(f"{where}: {pin} {edge} had not settled at the end of its "
                                      f"window ({rest:.4g} V)")
            measured = energy_window(job.cell, header, record, order, window, edges)
            point[edges[event.output]] = power.internal_energy(
                measured, vdd, f"{where}, {event.output} {edges[event.output]}", returned)
        found[k] = point
    return found


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

@dataclass
class SharedPower:
    """Internal energy of one event in joules, rise_power and fall_power
    by the edge of OUTPUT, rows over slews, then own loads, then other
    loads."""
    event: Event
    state: dict
    slews: list
    loads: list
    others: list
    tables: dict = field(default_factory=dict)


def table_points(slews, loads, others):
    return list(itertools.product(slews, loads, others))


def tables(measured, slews, loads, others):
    """rise_power and fall_power of MEASURED {(slew, load, other): {edge:
    joules}}. A point that was not measured fails."""
    absent = [point for point in table_points(slews, loads, others) if point not in measured]
    if absent:
        raise SharedError(f"no energy measured at {describe(absent[0])}")
    return {f"{edge}_power": [[[measured[(slew, load, other)][edge] for other in others]
                               for load in loads] for slew in slews]
            for edge in ("rise", "fall")}


def characterised(works, cell, event):
    """Kept side states of the arc from the event's input to its own
    output, of the work items of the flow."""
    for work in works:
        arc = work.arc
        if (work.cell.full == cell.full and arc.input == event.input and arc.output == event.output
                and arc.sense == event.sense):
            return work.states or list(arc.states)
    return []


def fixed_index(path, cell, event):
    """(slews, loads, others) of EVENT of CELL in the characterisation
    report at PATH, in seconds and farads."""
    report = files.read_json(path, SharedError, "characterisation report")
    entry = report.get("cells", {}).get(cell.full, {}).get("shared", {}).get(event.name)
    if not isinstance(entry, dict):
        raise SharedError(f"{path}: no grid for {cell.full} event {event.name}")
    found = []
    for key, scale in (("slews_ps", 1e-12), ("loads_ff", 1e-15), ("others_ff", 1e-15)):
        values = entry.get(key)
        if (not isinstance(values, list) or len(values) < 2
                or not all(isinstance(value, (int, float)) and value > 0 for value in values)
                or any(b <= a for a, b in zip(values, values[1:]))):
            raise SharedError(f"{path}: {cell.full} {event.name} {key} is not an increasing "
                              f"list of positive numbers: {values!r}")
        found.append([value * scale for value in values])
    return tuple(found)


def run_cells(cells, works, netlists, models, drives, corner_name, header, run_root, jobs,
              grids=None, tally=None):
    """({cell: [SharedPower]}, {cell: error}) of every event of CELLS, one
    run per event over its whole table. GRIDS, the report of another
    characterisation, gives each table's index."""
    tasks, owners, failed = [], [], {}
    for cell in cells:
        try:
            for event in events(cell):
                if grids is None:
                    top = models[cell.full].max_capacitance
                    axes = index(top[event.output], top[event.other])
                else:
                    axes = fixed_index(grids, cell, event)
                state = pick_state(event, characterised(works, cell, event))
                drive = {pin: drives[(cell.full, pin)] for pin in (event.output, event.other)}
                tasks.append(event_job(cell, event, state, netlists[cell.full], corner_name, header,
                                       table_points(*axes), drive, run_root, "grid"))
                owners.append((cell, event, state, axes))
        except (SharedError, grid.GridError) as error:
            failed[cell.full] = str(error)
    tasks = [task for task, owner in zip(tasks, owners) if owner[0].full not in failed]
    owners = [owner for owner in owners if owner[0].full not in failed]
    if tally is not None:
        tally["runs"] = tally.get("runs", 0) + len(tasks)
        tally["points"] = tally.get("points", 0) + sum(len(task.points) for task in tasks)
    results = runner.run_all(run_event, tasks, jobs, [task.label for task in tasks], strict=False)
    found = {}
    for (cell, event, state, axes), result in zip(owners, results):
        if isinstance(result, Exception):
            failed.setdefault(cell.full, f"{event.name}: {result}")
            continue
        points = table_points(*axes)
        measured = {point: result[k] for k, point in enumerate(points)}
        found.setdefault(cell.full, []).append(
            SharedPower(event, state, *axes, tables(measured, *axes)))
    return {name: items for name, items in found.items() if name not in failed}, failed


def summary(items):
    """Report entry of a cell's events: state, index and `when`."""
    return {item.event.name: {"state": when(item.state), "when": item.event.when,
                              "slews_ps": [round(value * 1e12, 4) for value in item.slews],
                              "loads_ff": [round(value * 1e15, 4) for value in item.loads],
                              "others_ff": [round(value * 1e15, 4) for value in item.others]}
            for item in items}


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def trim(model):
    """Write every event once. The event's group on its own output
    carries the event's states. The ordinary internal_power groups of
    the same input on both outputs keep only their states outside the
    event, with a `when` of those, and a group with none left is dropped.
    A group that does not list the states it covers fails."""
    for item in model.shared:
        event = item.event
        for timing in model.timings:
            if timing.input != event.input or timing.output not in (event.output, event.other):
                continue
            kept = []
            for group in timing.powers:
                if not group.states:
                    raise SharedError(f"{model.cell.full}: internal_power of {timing.input} to "
                                      f"{timing.output} lists no side states")
                left = [state for state in group.states if state not in event.states]
                if not left:
                    continue
                if len(left) < len(group.states):
                    group.states = left
                    group.when = " | ".join(f"({when(state)})" for state in left)
                kept.append(group)
            timing.powers = kept


# ----------------------------------------------------------------------
# Full against reduced
# ----------------------------------------------------------------------

def check_points(slews, loads, others):
    """The table's corners and one point inside it, by name."""
    return {**corners(slews, loads, others), "inside": inside(slews, loads, others)}


def compare_rows(name, points, full, reduced, percent, floor):
    """(rows, misses) of one event: the energy of each point and edge of
    the own output, FULL and REDUCED {label: {edge: joules}}, compared
    with power.compare."""
    rows, misses = [], {}
    for label, (slew, load, other) in points.items():
        for edge in ("rise", "fall"):
            values = []
            for measured, which in ((full, "full"), (reduced, "reduced")):
                value = measured.get(label, {}).get(edge)
                if value is None:
                    raise SharedError(f"{name}/{edge}/{label}: no energy measured on the "
                                      f"{which} netlist")
                values.append(value)
            error, allowed, passed = power.compare(*values, percent, floor)
            row = {"full_fj": values[0] * 1e15, "reduced_fj": values[1] * 1e15,
                   "error_fj": error * 1e15, "bound_fj": allowed * 1e15, "pass": passed,
                   "point": label, "slew_ps": slew * 1e12, "load_ff": load * 1e15,
                   "other_load_ff": other * 1e15, "edge": edge}
            rows.append(row)
            if not passed:
                misses[f"{name}/{edge}/{label}:energy"] = (
                    f"{row['error_fj']:+.3f} fJ against a bound of {row['bound_fj']:.3f} fJ "
                    f"({row['full_fj']:.3f} fJ full)")
    return rows, misses


def check_cell(cell, netlists, corner_name, grid_report, run_root, jobs):
    """({event name: rows}, misses) of every event of CELL at its table's
    corners and one point inside, full against reduced. NETLISTS holds
    the "full" and "reduced" netlist paths."""
    from .header import read_header
    from .scout import LoadJob, scout
    from .. import kit
    events_found = events(cell)
    if not events_found:
        return {}, {}
    header = read_header(kit.liberty_file(corner_name))
    report = files.read_json(grid_report, SharedError, "characterisation report")
    entries = report.get("cells", {}).get(cell.full, {}).get("shared")
    if not isinstance(entries, dict):
        raise SharedError(f"{grid_report}: no shared events of {cell.full}")
    percent, floor, _ = power.load_limits()
    plans = []
    for event in events_found:
        entry = entries.get(event.name)
        if not isinstance(entry, dict):
            raise SharedError(f"{grid_report}: no grid for {cell.full} event {event.name}")
        known = {when(state): state for state in event.states}
        if entry.get("state") not in known:
            raise SharedError(f"{grid_report}: {cell.full} {event.name} state "
                              f"{entry.get('state')!r} is not one of the event")
        points = check_points(*fixed_index(grid_report, cell, event))
        plans.append((event, known[entry["state"]], points))

    measured = {}
    pins = sorted({pin for event, _, _ in plans for pin in (event.output, event.other)})
    for which in ("full", "reduced"):
        folder = Path(run_root) / f"shared_{cell.name}_{which}"
        scouts = [LoadJob(cell, pin, netlists[which], corner_name, header,
                          folder / f"{pin}_drive", grid.SLEW_HIGH) for pin in pins]
        drives = dict(zip(pins, runner.run_all(scout, scouts, jobs,
                                               [f"{cell.full} {pin} drive" for pin in pins])))
        tasks = [event_job(cell, event, state, netlists[which], corner_name, header,
                           list(points.values()), drives, folder, "check")
                 for event, state, points in plans]
        results = runner.run_all(run_event, tasks, jobs, [task.label for task in tasks])
        for (event, _, points), result in zip(plans, results):
            measured.setdefault(event.name, {})[which] = {
                label: result[k] for k, label in enumerate(points)}

    rows, misses = {}, {}
    for event, _, points in plans:
        found = measured[event.name]
        rows[event.name], missed = compare_rows(f"{cell.name}/{event.name}", points,
                                                found["full"], found["reduced"], percent, floor)
        misses.update(missed)
    return rows, misses

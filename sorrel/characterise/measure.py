# ----------------------------------------------------------------------
# measure.py  ngspice measurements of arcs, capacitance and leakage
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .. import power, runner
from . import decks, grid
from .cells import when

# Output level at the end of each edge's window, as a share of VDD from
# its rail, that counts as settled
SETTLED = 1e-3

# Output slew assumed for the windows of runs with no drive known yet
SCOUT_SLEW = 3e-9

# Input slew of the pin capacitance runs, the middle of the index
CAPACITANCE_SLEW = (grid.SLEW_LOW * grid.SLEW_HIGH) ** 0.5


class MeasureError(RuntimeError):
    pass


@dataclass
class Drive:
    """Output slew against load, s = offset + slope * load, at the
    largest index slew; the larger edge at each load."""
    offset: float
    slope: float

    def slew(self, load):
        return self.offset + self.slope * load


# ----------------------------------------------------------------------
# Timing arcs
# ----------------------------------------------------------------------

@dataclass
class ArcJob:
    cell: object
    arc: object
    state: dict
    netlist: Path
    corner_name: str
    header: object
    points: list        # (input slew, load, output slew estimate)
    folder: Path
    label: str
    klu: bool = True


def sense_of(cell, arc, state):
    """Sense of ARC in one side state, from the function."""
    low = cell.evaluate(arc.output, {**state, arc.input: 0})
    high = cell.evaluate(arc.output, {**state, arc.input: 1})
    if low == high:
        raise MeasureError(f"{cell.full} {arc.name}: the output does not follow "
                           f"{arc.input} in state {state}")
    return "positive_unate" if high else "negative_unate"


# A point whose supply current has not returned by the end of its window
# is run again with the least settling time STRETCH times longer, at most
# STRETCHES times. Some supply currents of mux4_2 decay from a few nA for
# longer than any window that its other points need.
STRETCH   = 4
STRETCHES = 2


def run_arc(job):
    """{point number: {"rise": (delay, slew, energy), "fall": ...}} in
    seconds and joules, output edges."""
    measured, left = {}, list(range(len(job.points)))
    for attempt in range(STRETCHES + 1):
        quiet = decks.QUIET * STRETCH ** attempt
        found = _arc_points(job, left, quiet, attempt, final=attempt == STRETCHES)
        measured.update({k: point for k, point in found.items() if point is not None})
        left = [k for k, point in found.items() if point is None]
        if not left:
            break
    return measured


def _arc_points(job, numbers, quiet, attempt, final):
    """{point number: measured point, or None where a supply current had
    not returned and FINAL is false} of the points NUMBERS of JOB, run
    with the least settling time QUIET."""
    sense = sense_of(job.cell, job.arc, job.state)
    points = [job.points[k] for k in numbers]
    windows = [decks.timing(slew, load, estimate, job.header, quiet) for slew, load, estimate in points]
    deck, first, second = decks.arc_deck(job.cell, job.arc, job.state, sense, job.netlist,
                                         job.corner_name, job.header, windows, job.klu)
    names = {k: f"input slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
             for k, (slew, load, _) in enumerate(points)}
    others = [pin.name for pin in job.cell.outputs if pin.name != job.arc.output]
    expect = ("delay_first", "slew_first", "rest_first",
              "delay_second", "slew_second", "rest_second",
              *decks.energy_names(job.cell, job.header, decks.ARC_ENERGY, [job.arc.output]),
              *[f"rest_{window.name}_{pin.lower()}" for pin in others for window in decks.ARC_ENERGY])
    name = job.folder.name if attempt == 0 else f"{job.folder.name}_stretch{attempt}"
    folder = runner.folder(job.folder.parent, name)
    result = runner.run(deck, folder, job.label, names, expect)

    vdd = job.header.voltage
    returned = power.load_limits()[2]
    measured = {}
    for k, window in enumerate(windows):
        record = result.records[str(k)]
        where = f"{job.label} at {names[k]}"
        point = {}
        for order, edge in (("first", first), ("second", second)):
            delay, slew = settled_edge(where, edge, vdd, record[f"rest_{order}"],
                                       record[f"delay_{order}"], record[f"slew_{order}"])
            for pin in others:
                settled_rail(where, pin, vdd, record[f"rest_{order}_{pin.lower()}"])
            event = energy_window(job.cell, job.header, record, order, window,
                                  {job.arc.output: edge})
            try:
                energy = power.internal_energy(event, vdd, f"{where}, output {edge}", returned)
            except power.Unreturned:
                if final:
                    raise
                point = None
                break
            point[edge] = (delay, slew, energy)
        measured[numbers[k]] = point
    return measured


def energy_window(cell, header, record, order, window, edges):
    """power.Window of the FIRST or SECOND edge of an arc run. The first
    ends in the state between the edges, whose leakage is the limit its
    tail decays to. The second ends in the state before the first edge,
    sampled ahead of it."""
    length = window.turn - window.start if order == "first" else window.stop - window.turn
    return event_window(cell, header, record, order, length, 0.2 * window.width, edges,
                        None if order == "first" else "i_quiet")


def event_window(cell, header, record, name, length, spacing, edges, quiet=None):
    """power.Window of the energy window NAME of a run (decks.energy_lines),
    LENGTH seconds long with tail samples SPACING apart. QUIET is the
    name, less its supply, of the records that hold the leakage of the
    state the window ends in, where the run sampled one."""
    supplies = decks.powered(cell, header)
    # ngspice gives a source's current into its + node, so a cell that
    # draws from a supply gives a negative value
    leakage = {} if quiet is None else {pin: -record[f"{quiet}_{pin.lower()}"] for pin in supplies}
    return power.Window(
        length=length,
        volts={pin: header.supply(pin) for pin in supplies},
        charges={pin: -record[f"q_{name}_{pin.lower()}"] for pin in supplies},
        tail={pin: tuple(-record[f"i_{name}{number}_{pin.lower()}"] for number in range(3))
              for pin in supplies},
        spacing=spacing, leakage=leakage,
        loads={output: record[f"q_{name}_load_{output.lower()}"]
               for output, edge in edges.items() if edge is not None},
        edges=edges)


def settled_edge(where, edge, vdd, rest, delay, slew):
    """(delay, slew) of an output edge whose level REST at the end of its
    window lies within SETTLED of its rail, and whose slew is positive."""
    rail = vdd if edge == "rise" else 0.0
    if abs(rest - rail) > SETTLED * vdd:
        raise MeasureError(f"{where}: output {edge} had not settled at the end of its window "
                           f"({rest:.4g} V)")
    if slew <= 0.0:
        raise MeasureError(f"{where}: {edge} slew is {slew:g} s")
    return delay, slew


def settled_rail(where, pin, vdd, rest):
    """An output outside the arc must rest within SETTLED of a rail at the
    end of each window, whichever rail it holds."""
    if min(abs(rest), abs(rest - vdd)) > SETTLED * vdd:
        raise MeasureError(f"{where}: output {pin} had not settled at the end of the window "
                           f"({rest:.4g} V)")


def arc_jobs(cell, arc, netlist, corner_name, header, points, drive, run_root, tag, state=None):
    """One job for ARC in one side state (its only one by default) over
    POINTS [(slew, load)]."""
    if state is None:
        if len(arc.states) != 1:
            raise MeasureError(f"{cell.full} {arc.name}: {len(arc.states)} side states; "
                               f"name the one to run")
        state = arc.states[0]
    if state not in arc.states:
        raise MeasureError(f"{cell.full} {arc.name}: {when(state)} is not a side state of the arc")
    estimates = [(slew, load, drive.slew(load)) for slew, load in points]
    number = arc.states.index(state)
    suffix = arc.suffix.replace(".", "_")
    name = f"{cell.name}_{arc.input}_{arc.output}{suffix}_s{number}_{tag}"
    label = f"{cell.full} {arc.input} to {arc.output}{arc.suffix}"
    if len(arc.states) > 1:
        label += f" when {when(state)}"
    return ArcJob(cell, arc, state, Path(netlist), corner_name, header,
                  estimates, Path(run_root) / name, label)


# ----------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------

@dataclass
class CapacitanceJob:
    cell: object
    pin: str
    netlist: Path
    corner_name: str
    header: object
    folder: Path


def sensitive_state(cell, pin):
    """Side state of the first arc from PIN, else every other input low.
    A flip-flop's inputs are all taken with the others low."""
    for arc in ([] if cell.ff else cell.arcs):
        if arc.input == pin:
            return arc.states[0]
    return {other.name: 0 for other in cell.inputs if other.name != pin}


def run_capacitance(job):
    """(rise, fall) capacitance in farads: charge into the pin over each
    input edge, over the swing."""
    loads = {pin.name: grid.LOAD_LOW for pin in job.cell.outputs}
    return pin_capacitance(job, sensitive_state(job.cell, job.pin), loads,
                           f"{job.cell.full} pin {job.pin} capacitance")


def pin_capacitance(job, state, loads, label):
    """(rise, fall) charge over swing of the pin of JOB, driven by a ramp
    with the other inputs held in STATE."""
    cell, header = job.cell, job.header
    window = decks.timing(CAPACITANCE_SLEW, grid.LOAD_LOW, SCOUT_SLEW, header)
    deck = decks.capacitance_deck(cell, job.pin, state, job.netlist, job.corner_name, header,
                                  window, loads)
    folder = runner.folder(job.folder.parent, job.folder.name)
    result = runner.run(deck, folder, label, {0: f"input slew {CAPACITANCE_SLEW * 1e12:.4g} ps"},
                        ("charge_rise", "charge_fall"))
    record = result.records["0"]
    swing = header.voltage
    # The source current is positive into its + node, so the charge that
    # the source pushes into the pin on a rising edge is negative.
    rise, fall = -record["charge_rise"] / swing, record["charge_fall"] / swing
    for edge, value in (("rise", rise), ("fall", fall)):
        if value <= 0.0:
            raise MeasureError(f"{label}: {edge} capacitance {value:g} F is not positive")
    return rise, fall


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

@dataclass
class LeakageJob:
    cell: object
    netlist: Path
    corner_name: str
    header: object
    folder: Path


# Share of the source currents by which they may fail to sum to zero, and
# a floor. ngspice's branch currents carry a few fA of noise at reltol
# 1e-6 (nand2_1 with both inputs low sums to -1.4 fA over 21 fA), while a
# transient operating point misses by tens of nA.
BALANCE = 0.01
BALANCE_FLOOR = 10e-15  # A


def balance(currents, where):
    """The currents of every source of an operating point (supplies and
    held inputs) must sum to zero. When ngspice falls back to its
    transient operating point, they need not, and the point is refused."""
    total = sum(currents)
    if abs(total) > BALANCE * sum(abs(value) for value in currents) + BALANCE_FLOOR:
        raise MeasureError(f"{where}: source currents sum to {total:.3g} A, not zero, so the "
                           f"operating point did not converge")


def run_leakage(job):
    """[(state, watts)]: the sum of V times I drawn over every supply."""
    cell, header = job.cell, job.header
    states = cell.states()
    loads = {pin.name: grid.LOAD_LOW for pin in cell.outputs}
    deck = decks.leakage_deck(cell, states, job.netlist, job.corner_name, header, loads)
    folder = runner.folder(job.folder.parent, job.folder.name)
    label = f"{cell.full} leakage"
    names = {k: f"state {when(state) or 'none'}" for k, state in enumerate(states)}
    expect = ([f"current_{pin.lower()}" for pin in cell.supplies]
              + [f"input_{pin.name.lower()}" for pin in cell.inputs])
    result = runner.run(deck, folder, label, names, expect)
    found = []
    for k, state in enumerate(states):
        record = result.records[str(k)]
        balance([record[name] for name in expect], f"{label} at {names[k]}")
        # A source's current is positive into its + node, so the power
        # it delivers is -V I.
        power = sum(-header.supply(pin) * record[f"current_{pin.lower()}"]
                    for pin in cell.supplies)
        found.append((state, power))
    return found

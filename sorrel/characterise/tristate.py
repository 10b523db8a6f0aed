# ----------------------------------------------------------------------
# tristate.py  Three-state enable, disable and off-state capacitance
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import power, runner
from . import decks, grid
from .cells import evaluate, variables, when
from .measure import (SETTLED, CapacitanceJob, MeasureError, event_window, pin_capacitance,
                      settled_edge)

# Disable convention. A disabled output is pulled toward the other rail
# through PULL ohms, and its delay ends when it has moved SHARE of VDD
# from the level it held just before the control edge. That level must
# lie within SHARE of VDD of its rail, or the driver's sag against the
# pull is as large as the movement that marks the disable. Against the
# plan's 10 kOhm, ebufn_2 holds only 0.895 V driven high and 0.333 V
# driven low, so the pull is 100 kOhm (1.702 V and 0.036 V).
PULL  = 100e3
SHARE = 0.10

# Enable hold. Until the enable edge the output is held at the other rail
# through HOLD times the driver's slew slope (ohms), several times
# stronger than the driver, so that the charge which the output stack's
# inner nodes pass on while the data inputs move does not lift it off
# the rail.
HOLD = 0.1

KINDS = ("three_state_enable", "three_state_disable")
EDGES = ("rise", "fall")


@dataclass
class TristateJob:
    cell: object
    output: str
    control: str
    kind: str           # three_state_enable or three_state_disable
    before: int         # control level ahead of the edge
    states: dict        # output edge -> levels of the other inputs
    netlist: Path
    corner_name: str
    header: object
    points: list        # (input slew, load, output slew estimate)
    folder: Path
    label: str
    pull: float = None  # ohms, the hold of an enable or the pull of a disable


# ----------------------------------------------------------------------
# Pins, states and senses
# ----------------------------------------------------------------------

def three_state_outputs(cell):
    return [pin for pin in cell.outputs if pin.three_state]


def control_of(cell, output):
    """(control pin, level at which it disables OUTPUT)."""
    pin = cell.pins.get(output)
    if pin is None or not pin.three_state:
        raise MeasureError(f"{cell.full}: {output} is not a three-state output")
    names = variables(pin.three_state)
    if len(names) != 1:
        raise MeasureError(f"{cell.full} {output}: three_state '{pin.three_state}' reads "
                           f"{len(names)} pins; one control pin is handled")
    control = names[0]
    return control, evaluate(pin.three_state, {control: 1})


def driven_states(cell, output, control):
    """{driven level of OUTPUT: levels of the other inputs}, one state for
    each level."""
    others = [pin.name for pin in cell.inputs if pin.name != control]
    found = {0: [], 1: []}
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        found[cell.evaluate(output, side)].append(side)
    for level in (0, 1):
        if len(found[level]) != 1:
            raise MeasureError(f"{cell.full} {output}: {len(found[level])} states drive "
                               f"it to {level}; one is handled")
    return {level: found[level][0] for level in (0, 1)}


def sense_of(kind, disabling):
    """Timing sense of a three-state arc whose control disables at level
    DISABLING."""
    rises_to_disable = disabling == 1
    if kind == "three_state_disable":
        return "positive_unate" if rises_to_disable else "negative_unate"
    return "negative_unate" if rises_to_disable else "positive_unate"


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

def _jobs(kind, cell, netlist, corner_name, header, points, drives, run_root, tag, pull):
    jobs = []
    for pin in three_state_outputs(cell):
        control, disabling = control_of(cell, pin.name)
        driven = driven_states(cell, pin.name, control)
        if pin.name not in drives:
            raise MeasureError(f"{cell.full} {pin.name}: no drive estimate")
        drive = drives[pin.name]
        if kind == "three_state_enable":
            if not drive.slope > 0.0:
                raise MeasureError(f"{cell.full} {pin.name}: drive slope {drive.slope:g} ohm "
                                   f"gives no hold")
            before = disabling
            states = {"rise": driven[1], "fall": driven[0]}
            estimates = [(slew, load, drive.slew(load)) for slew, load in points]
            pull = HOLD * drive.slope
        else:
            before = 1 - disabling
            states = {"rise": driven[0], "fall": driven[1]}
            # The run ends one pull time constant of the load after the
            # driver's settling time, well past the movement it times.
            estimates = [(slew, load, drive.slew(load) + pull * load / decks.SETTLE)
                         for slew, load in points]
        name = f"{cell.name}_{control}_{pin.name}_{kind}_{tag}"
        label = f"{cell.full} {control} to {pin.name} {kind}"
        jobs.append(TristateJob(cell, pin.name, control, kind, before, states, Path(netlist),
                                corner_name, header, list(estimates), Path(run_root) / name,
                                label, pull))
    if not jobs:
        raise MeasureError(f"{cell.full}: no three-state output")
    return jobs


def enable_jobs(cell, netlist, corner_name, header, points, drives, run_root, tag):
    """One enable job for each three-state output of CELL over POINTS
    [(input slew, load)]. DRIVES maps each output to its measure.Drive,
    whose slope sets the hold."""
    return _jobs("three_state_enable", cell, netlist, corner_name, header, points, drives,
                 run_root, tag, None)


def disable_jobs(cell, netlist, corner_name, header, points, drives, run_root, tag, pull=PULL):
    """One disable job for each three-state output of CELL over POINTS,
    pulled through PULL ohms."""
    return _jobs("three_state_disable", cell, netlist, corner_name, header, points, drives,
                 run_root, tag, pull)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def _run(job, kind, expect):
    if job.kind != kind:
        raise MeasureError(f"{job.label}: not a {kind} job")
    edge = "rise" if job.before == 0 else "fall"
    if kind == "three_state_enable":
        windows = [decks.enable_window(slew, load, estimate, job.header, edge)
                   for slew, load, estimate in job.points]
        deck = decks.three_state_deck("enable", job.cell, job.output, job.control, job.before,
                                      job.states, job.netlist, job.corner_name, job.header, windows,
                                      job.pull)
    else:
        windows = [decks.three_state_window(slew, load, estimate, job.header, edge)
                   for slew, load, estimate in job.points]
        deck = decks.three_state_deck("disable", job.cell, job.output, job.control, job.before,
                                      job.states, job.netlist, job.corner_name, job.header, windows,
                                      job.pull, SHARE * job.header.voltage)
    names = {k: f"input slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
             for k, (slew, load, _) in enumerate(job.points)}
    loaded = [job.output] if kind == "three_state_enable" else []
    expect = [*expect, *decks.energy_names(job.cell, job.header, decks.THREE_STATE_ENERGY, loaded,
                                           quiet=False)]
    folder = runner.folder(job.folder.parent, job.folder.name)
    result = runner.run(deck, folder, job.label, names, expect)
    return result, names, windows


def _walk(job, kind, expect, figures):
    """{point number: {edge: FIGURES(record, edge, where, window)}} of one
    run."""
    result, names, windows = _run(job, kind, expect)
    return {k: {edge: figures(result.records[str(k)], edge, f"{job.label} at {names[k]}",
                              windows[k])
                for edge in EDGES}
            for k in range(len(job.points))}


def edge_energy(job, record, edge, where, window, moves):
    """Internal energy in joules of the output EDGE of a three-state run,
    over the supplies of its own instance from the control edge to the
    end of the point. The load charge is taken off where the output
    MOVES with the supply's drive. Neither end state is held quiet earlier
    in the run, so the leakage is the limit that the tail decays to."""
    event = event_window(job.cell, job.header, record, edge, window.stop - window.start,
                         decks.TAIL * window.settle, {job.output: edge if moves else None})
    return power.internal_energy(event, job.header.voltage, f"{where}, output {edge}",
                                 power.load_limits()[2])


def run_enable(job):
    """{point number: {"rise": (delay, slew, energy), "fall": ...}} in
    seconds and joules, output edges. Each output must be at the other
    rail when the enable edge begins, after its driver has held it there,
    been disabled and been released by the hold."""
    vdd = job.header.voltage

    def figures(record, edge, where, window):
        other = 0.0 if edge == "rise" else vdd
        begin = record[f"begin_{edge}"]
        if abs(begin - other) > SETTLED * vdd:
            raise MeasureError(f"{where}: output {edge} did not start at the other rail "
                               f"({begin:.4g} V)")
        delay, slew = settled_edge(where, edge, vdd, record[f"rest_{edge}"], record[f"delay_{edge}"],
                                   record[f"slew_{edge}"])
        return delay, slew, edge_energy(job, record, edge, where, window, True)

    expect = [f"{name}_{edge}" for edge in EDGES for name in ("delay", "slew", "begin", "rest")]
    return _walk(job, "three_state_enable", expect, figures)


def run_disable(job):
    """{point number: {"rise": (delay, None, energy), "fall": ...}} in
    seconds and joules, output edges. A disable has no slew of its own.
    The delay comes from the pulled pair of instances, the energy from
    the unpulled pair, whose outputs must be at their rails when the
    control edge begins."""
    vdd = job.header.voltage

    def figures(record, edge, where, window):
        rail = 0.0 if edge == "rise" else vdd
        level = "low" if edge == "rise" else "high"
        held = record[f"held_{edge}"]
        if abs(held - rail) >= SHARE * vdd:
            raise MeasureError(f"{where}: output driven {level} holds {held:.4g} V against the "
                               f"{job.pull:g} ohm pull, not within {SHARE:.0%} of VDD of its rail")
        floating = record[f"held_float_{edge}"]
        if abs(floating - rail) > SETTLED * vdd:
            raise MeasureError(f"{where}: unpulled output driven {level} holds {floating:.4g} V, "
                               f"not its rail")
        return record[f"delay_{edge}"], None, edge_energy(job, record, edge, where, window, False)

    expect = [f"{name}_{edge}" for edge in EDGES for name in ("held", "delay", "held_float")]
    return _walk(job, "three_state_disable", expect, figures)


# ----------------------------------------------------------------------
# Output capacitance with the driver off
# ----------------------------------------------------------------------

def capacitance_jobs(cell, netlist, corner_name, header, run_root):
    return [CapacitanceJob(cell, pin.name, Path(netlist), corner_name, header,
                           Path(run_root) / f"{cell.name}_{pin.name}_off_capacitance")
            for pin in three_state_outputs(cell)]


def run_z_capacitance(job):
    """(rise, fall) capacitance in farads of a three-state output with
    its driver off and every other input low: charge over swing."""
    cell = job.cell
    control, disabling = control_of(cell, job.pin)
    state = {pin.name: 0 for pin in cell.inputs}
    state[control] = disabling
    loads = {pin.name: grid.LOAD_LOW for pin in cell.outputs if pin.name != job.pin}
    return pin_capacitance(job, state, loads,
                           f"{cell.full} pin {job.pin} capacitance with {when(state)}")


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def note(pull=PULL):
    """Liberty comment that states the disable convention."""
    return (f"Three-state disable delays run from the control crossing its input threshold\n"
            f"until the output has moved {SHARE * 100:g}% of VDD from its driven level, while a\n"
            f"{pull / 1e3:g} kOhm resistor pulls it toward the other rail. Their transitions are\n"
            f"written as zero, because the output is then undriven.")

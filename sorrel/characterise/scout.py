# ----------------------------------------------------------------------
# scout.py  Drive scout and max_capacitance of each output
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import grid
from .measure import SCOUT_SLEW, ArcJob, Drive, MeasureError, run_arc
from .sequential import run_clock

# Loads of the drive scout
SCOUT_LOADS = (2e-15, 20e-15)


@dataclass
class LoadJob:
    cell: object
    output: str
    netlist: Path
    corner_name: str
    header: object
    folder: Path
    target: float


def _arc_to(cell, output):
    for arc in cell.arcs:
        if arc.output == output:
            return arc
    raise MeasureError(f"{cell.full}: no arc drives {output}")


def _worst_slew(job, arc, loads, estimates, tag):
    points = [(grid.SLEW_HIGH, load, estimate) for load, estimate in zip(loads, estimates)]
    arc_job = ArcJob(job.cell, arc, arc.states[0], job.netlist, job.corner_name, job.header,
                     points, job.folder.parent / f"{job.folder.name}_{tag}",
                     f"{job.cell.full} {arc.input} to {arc.output}")
    run = run_clock if arc.timing_type == "rising_edge" else run_arc
    measured = run(arc_job)
    return [max(measured[k]["rise"][1], measured[k]["fall"][1]) for k in range(len(loads))]


def scout(job):
    """Drive of one output from two runs at the largest index slew."""
    arc = _arc_to(job.cell, job.output)
    low, high = _worst_slew(job, arc, SCOUT_LOADS, [SCOUT_SLEW] * 2, "scout")
    slope = (high - low) / (SCOUT_LOADS[1] - SCOUT_LOADS[0])
    if slope <= 0.0:
        raise MeasureError(f"{job.cell.full} {job.output}: output slew does not grow "
                           f"with load ({low:g} s at {SCOUT_LOADS[0]:g} F, {high:g} s at "
                           f"{SCOUT_LOADS[1]:g} F)")
    return Drive(low - slope * SCOUT_LOADS[0], slope)


def run_max_capacitance(job):
    """(max_capacitance, Drive) of one output: the load at which the
    slower output edge reaches the target slew at the largest index
    slew, bisected in a bracket of a factor of two about the scout's
    estimate."""
    drive = scout(job)
    guess = (job.target - drive.offset) / drive.slope
    if guess <= grid.LOAD_LOW:
        raise MeasureError(f"{job.cell.full} {job.output}: output slew reaches "
                           f"{job.target:g} s below {grid.LOAD_LOW:g} F")
    arc = _arc_to(job.cell, job.output)
    count = itertools.count()

    def slew_at(load):
        estimate = 2.0 * drive.slew(load)
        return _worst_slew(job, arc, [load], [estimate], f"probe{next(count)}")[0]

    try:
        load = grid.search_load(slew_at, guess / 2.0, guess * 2.0, job.target)
    except grid.GridError as error:
        raise MeasureError(f"{job.cell.full} {job.output}: {error}") from None
    return load, drive

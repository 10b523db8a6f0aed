# ----------------------------------------------------------------------
# flow.py  Characterisation of cells into one Liberty
# ----------------------------------------------------------------------

import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import files, kit, runner
from .. import limits as limits_file
from . import cells as cells_module, grid, lef, measure, writer
from .header import check_corner, read_header

LIMITS    = limits_file.LIMITS
RUN_ROOT  = Path("build/runs")

# Points of one arc that one ngspice process walks
CHUNK = 25

class CharacteriseError(RuntimeError):
    pass


def limits(path=LIMITS):
    try:
        values = limits_file.section("characterise", ("between_pct", "between_ps", "refine_margin"),
                                     path)
    except limits_file.LimitsError as error:
        raise CharacteriseError(str(error)) from None
    return values["between_pct"] / 100.0, values["between_ps"] * 1e-12, values["refine_margin"]


def library_name(corner_name):
    return f"sorrel_{kit.corner(corner_name).name}"


def _describe(cell, ports=None):
    if isinstance(cell, cells_module.Cell):
        return cell
    return cells_module.cell(cell, ports)


# ----------------------------------------------------------------------
# Point runs
# ----------------------------------------------------------------------

@dataclass
class ArcWork:
    """Tables of one arc as they are built: measured points by (slew, load)."""
    cell: object
    arc: object
    netlist: Path
    drive: object
    slews: list
    loads: list
    measured: dict = field(default_factory=dict)
    checked: dict = field(default_factory=dict)     # (slew, load) -> worst share of the bound
    added: list = field(default_factory=list)        # (round, axis, value)
    rounds: list = field(default_factory=list)       # misses of each round, by table and kind of point
    worst: tuple = None
    done: bool = False


def _chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def run_points(works, wanted, corner_name, header, run_root, jobs, tag):
    """Measure WANTED[k] (list of (slew, load)) of each work item, chunked
    over the pool. Stores results in each work's `measured`."""
    jobs_list, owners = [], []
    for k, (work, points) in enumerate(zip(works, wanted)):
        points = [point for point in points if point not in work.measured]
        for n, chunk in enumerate(_chunks(points, CHUNK)):
            job = measure.arc_jobs(work.cell, work.arc, work.netlist, corner_name, header,
                                   chunk, work.drive, run_root, f"{tag}{n}")
            jobs_list.append(job)
            owners.append((work, chunk))
    names = [f"{job.label} {job.folder.name}" for job in jobs_list]
    results = runner.run_all(measure.run_arc, jobs_list, jobs, names, strict=False)
    failures = {}
    for (work, chunk), result in zip(owners, results):
        if isinstance(result, Exception):
            failures.setdefault(work.cell.full, result)
            continue
        for k, point in enumerate(chunk):
            work.measured[point] = result[k]
    return failures


# ----------------------------------------------------------------------
# Tables and the between-point check
# ----------------------------------------------------------------------

QUANTITIES = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1),
              "cell_fall": ("fall", 0), "fall_transition": ("fall", 1)}


def tables(work):
    found = {}
    for name, (edge, position) in QUANTITIES.items():
        found[name] = [[work.measured[(slew, load)][edge][position] for load in work.loads]
                       for slew in work.slews]
    return found


def check_between(work, share, floor, margin):
    """Intervals of each index to split where interpolation misses a
    direct run by more than MARGIN of the bound. Keeps the worst miss as
    (share of the bound, table, slew, load, simulated, interpolated)."""
    values = tables(work)
    ratios, worst = {}, work.worst
    tally = {"points": 0, "missed": 0}
    for x, y, kind, i, j in grid.between_points(work.slews, work.loads):
        direct = work.measured[(x, y)]
        ratio = 0.0
        for name, (edge, position) in QUANTITIES.items():
            simulated = direct[edge][position]
            interpolated = grid.bilinear(work.slews, work.loads, values[name], x, y)
            part = abs(interpolated - simulated) / max(share * abs(simulated), floor)
            ratio = max(ratio, part)
            if worst is None or part > worst[0]:
                worst = (part, name, x, y, simulated, interpolated)
            if part > margin:
                tally[name] = tally.get(name, 0) + 1
        ratios[(kind, i, j)] = ratio
        work.checked[(x, y)] = ratio
        tally["points"] += 1
        if ratio > margin:
            tally["missed"] += 1
            tally[kind] = tally.get(kind, 0) + 1
    work.worst = worst
    work.rounds.append(tally)
    return grid.refinement(ratios, margin)


def between_wanted(work):
    return [(x, y) for x, y, *_ in grid.between_points(work.slews, work.loads)]


def grid_wanted(work):
    return [(slew, load) for slew in work.slews for load in work.loads]


# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

def characterise(cells, netlist_for, corner_name, out_path, jobs, run_root=RUN_ROOT,
                 leave_out=None, comment=""):
    """Characterise CELLS (names, or Cell) from the netlists that
    NETLIST_FOR(name) gives, and write the Liberty of the corner to
    OUT_PATH, with a JSON report beside it. A cell that fails is left out
    and named in the returned report under "failed"."""
    started = time.time()
    corner = kit.corner(corner_name)
    header = read_header(kit.liberty_file(corner_name))
    check_corner(header, corner)
    share, floor, margin = limits()
    run_root = Path(run_root) / f"characterise_{corner.name}"
    cells = list(cells)
    described = [_describe(cell) for cell in cells]
    netlists = {cell.full: Path(netlist_for(item if isinstance(item, str) else cell.name))
                for item, cell in zip(cells, described)}
    for cell in described:
        if not netlists[cell.full].is_file():
            raise CharacteriseError(f"{cell.full}: netlist not found: {netlists[cell.full]}")
    failed = {}

    # Loads, capacitance and leakage
    tasks, names, kinds = [], [], []
    for cell in described:
        netlist = netlists[cell.full]
        for pin in cell.outputs:
            tasks.append(measure.LoadJob(cell, pin.name, netlist, corner_name, header,
                                         run_root / f"{cell.name}_{pin.name}_load", grid.SLEW_HIGH))
            names.append(f"{cell.full} {pin.name} max_capacitance")
            kinds.append(("load", cell, pin.name))
        for pin in cell.inputs:
            tasks.append(measure.CapacitanceJob(cell, pin.name, netlist, corner_name, header,
                                                run_root / f"{cell.name}_{pin.name}_capacitance"))
            names.append(f"{cell.full} {pin.name} capacitance")
            kinds.append(("capacitance", cell, pin.name))
        tasks.append(measure.LeakageJob(cell, netlist, corner_name, header,
                                        run_root / f"{cell.name}_leakage"))
        names.append(f"{cell.full} leakage")
        kinds.append(("leakage", cell, None))
    print(f"characterise {corner.name}: loads, capacitance and leakage of {len(described)} cells")
    results = runner.run_all(_dispatch, tasks, jobs, names, strict=False)

    models = {cell.full: writer.CellModel(cell, lef.area(cell.full), [], {}, {}) for cell in described}
    drives = {}
    for (kind, cell, pin), result in zip(kinds, results):
        if isinstance(result, Exception):
            failed.setdefault(cell.full, str(result))
            continue
        model = models[cell.full]
        if kind == "load":
            model.max_capacitance[pin], drives[(cell.full, pin)] = result
        elif kind == "capacitance":
            model.capacitance[pin] = result
        else:
            model.leakage = result

    # Grids
    works = []
    for cell in described:
        if cell.full in failed:
            continue
        for arc in cell.arcs:
            top = models[cell.full].max_capacitance[arc.output]
            works.append(ArcWork(cell, arc, netlists[cell.full], drives[(cell.full, arc.output)],
                                 grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH),
                                 grid.geometric(grid.LOAD_LOW, top)))
    rounds = 0
    while True:
        live = [work for work in works if work.cell.full not in failed and not work.done]
        if not live:
            break
        print(f"characterise {corner.name}: round {rounds}, grids and between points of {len(live)} arcs")
        wanted = [grid_wanted(work) + between_wanted(work) for work in live]
        for name, error in run_points(live, wanted, corner_name, header, run_root, jobs,
                                      f"r{rounds}_").items():
            failed.setdefault(name, str(error))
        growing = False
        for work in live:
            if work.cell.full in failed:
                continue
            refine_1, refine_2 = check_between(work, share, floor, margin)
            if not refine_1 and not refine_2:
                work.done = True
                continue
            if rounds == grid.ROUNDS:
                part, name, x, y, simulated, interpolated = work.worst
                failed.setdefault(work.cell.full, (
                    f"{work.arc.name} {name} between points still misses after "
                    f"{rounds} rounds: {interpolated * 1e12:.2f} ps against "
                    f"{simulated * 1e12:.2f} ps at {x * 1e12:.3g} ps, {y * 1e15:.3g} fF"))
                continue
            slews, loads = grid.refine(work.slews, refine_1), grid.refine(work.loads, refine_2)
            work.added += [(rounds + 1, "slew", value) for value in slews if value not in work.slews]
            work.added += [(rounds + 1, "load", value) for value in loads if value not in work.loads]
            work.slews, work.loads = slews, loads
            work.worst = None
            growing = True
        if not growing:
            break
        rounds += 1

    # Library
    leave_out = leave_out or {}
    measured = []
    for cell in described:
        if cell.full in failed:
            continue
        model = models[cell.full]
        for work in works:
            if work.cell.full == cell.full:
                model.timings.append(writer.Timing(work.arc.input, work.arc.output, work.arc.sense,
                                                   work.slews, work.loads, tables(work)))
        measured.append(model)
    written = [model for model in measured if model.cell.full not in leave_out]
    report = {
        "corner": corner.name,
        "library": library_name(corner_name),
        "jobs": jobs,
        "seconds": None,
        "written": [model.cell.full for model in written],
        "failed": failed,
        "left_out": {model.cell.full: leave_out[model.cell.full] for model in measured
                     if model.cell.full in leave_out},
        "cells": {model.cell.full: _summary(model, works) for model in measured},
    }
    if written:
        writer.write(out_path, library_name(corner_name), header, written, comment)
    report["seconds"] = round(time.time() - started, 1)
    files.write_json(Path(out_path).with_suffix(".json"), report, indent=2)
    for name, error in failed.items():
        print(f"FAILED {name}: {error}")
    if not written:
        reasons = {**failed, **report["left_out"]}
        raise CharacteriseError(f"no cell of {corner.name} was written: "
                                + "; ".join(f"{name}: {error}" for name, error in reasons.items()))
    return report


def _dispatch(job):
    if isinstance(job, measure.LoadJob):
        return measure.run_max_capacitance(job)
    if isinstance(job, measure.CapacitanceJob):
        return measure.run_capacitance(job)
    return measure.run_leakage(job)


def _summary(model, works):
    arcs = {}
    for work in works:
        if work.cell.full != model.cell.full:
            continue
        part, name, x, y, simulated, interpolated = work.worst
        arcs[work.arc.name] = {
            "slews_ps": [round(value * 1e12, 4) for value in work.slews],
            "loads_ff": [round(value * 1e15, 4) for value in work.loads],
            "between_points": len(work.checked),
            "rounds": work.rounds,
            "added": [[step, axis, round(value * (1e12 if axis == "slew" else 1e15), 4)]
                      for step, axis, value in work.added],
            "worst_between": {"share_of_bound": round(part, 4), "table": name,
                              "slew_ps": round(x * 1e12, 4), "load_ff": round(y * 1e15, 4),
                              "simulated_ps": round(simulated * 1e12, 4),
                              "interpolated_ps": round(interpolated * 1e12, 4)},
        }
    return {
        "area_um2": model.area,
        "max_capacitance_ff": {pin: round(value * 1e15, 4) for pin, value in model.max_capacitance.items()},
        "capacitance_ff": {pin: [round(value * 1e15, 5) for value in pair]
                           for pin, pair in model.capacitance.items()},
        "leakage_nw": [[cells_module.when(state), watts * 1e9]
                       for state, watts in model.leakage],
        "arcs": arcs,
    }


# ----------------------------------------------------------------------
# Points for comparison of netlists
# ----------------------------------------------------------------------

def measure_points(netlist_path, cell, points, corner_name, run_root, jobs, ports=None):
    """Delay and slew of every arc and output edge of CELL at each
    (input slew, load) of POINTS, in seconds:
    {arc name: {"rise": [(delay, slew), ...], "fall": [...]}}, lists in
    the order of POINTS. Edges are those of the output."""
    cell = _describe(cell, ports)
    corner = kit.corner(corner_name)
    header = read_header(kit.liberty_file(corner_name))
    check_corner(header, corner)
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise CharacteriseError(f"{cell.full}: netlist not found: {netlist_path}")
    points = [(float(slew), float(load)) for slew, load in points]
    if not points:
        raise CharacteriseError(f"{cell.full}: no points to measure")
    run_root = Path(run_root)

    outputs = sorted({arc.output for arc in cell.arcs})
    scouts = [measure.LoadJob(cell, output, netlist_path, corner_name, header,
                              run_root / f"{cell.name}_{output}_drive", grid.SLEW_HIGH)
              for output in outputs]
    drives = dict(zip(outputs, runner.run_all(measure.scout, scouts, jobs,
                                              [f"{cell.full} {output} drive" for output in outputs])))
    works = [ArcWork(cell, arc, netlist_path, drives[arc.output], [], []) for arc in cell.arcs]
    failures = run_points(works, [points] * len(works), corner_name, header, run_root, jobs, "points")
    if failures:
        name, error = next(iter(failures.items()))
        raise CharacteriseError(f"{name}: {error}")
    return {work.arc.name: {edge: [work.measured[point][edge] for point in points]
                            for edge in ("rise", "fall")}
            for work in works}

# ----------------------------------------------------------------------
# unseen.py  Full against reduced netlists at unseen points
# ----------------------------------------------------------------------

import json
import math
import time
import zlib
from pathlib import Path

import numpy as np

from . import files, kit, pending, power
from . import limits as limits_file
from .flow import extracted_netlist, reduced_netlist

LIMITS  = limits_file.LIMITS
REPORT  = Path("build/reports/playback.json")
SEED    = 20261219
DRAWS   = 100      # redraws of the seeded point before giving up
ON_GRID = 1e-3     # relative distance under which a value counts as a grid value


class UnseenError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Limits and points
# ----------------------------------------------------------------------

def load_limits(path=LIMITS):
    try:
        return limits_file.section("playback", ("delay_pct", "delay_ps", "slew_pct", "slew_ps"), path)
    except limits_file.LimitsError as error:
        raise UnseenError(str(error)) from None


def bound(reference, percent, floor):
    """The larger of PERCENT of the reference and FLOOR (same unit)."""
    return max(abs(reference) * percent / 100.0, floor)


def _midpoint(values, interval):
    return math.sqrt(values[interval] * values[interval + 1])


def _off_grid(value, values):
    return all(abs(value - grid) > ON_GRID * grid for grid in values)


def choose(slews, loads, seed):
    """Four points that no grid holds: two interior midpoints, the middle
    of the last interval of both axes, and one drawn from SEED (log
    uniform over the grid's range)."""
    if len(slews) < 4 or len(loads) < 4:
        raise UnseenError(f"grid of {len(slews)} by {len(loads)} is too small for interior points")
    points = {
        "mid1": (_midpoint(slews, len(slews) // 3), _midpoint(loads, len(loads) // 3)),
        "mid2": (_midpoint(slews, (2 * len(slews)) // 3 - 1), _midpoint(loads, (2 * len(loads)) // 3 - 1)),
        "last": (_midpoint(slews, len(slews) - 2), _midpoint(loads, len(loads) - 2)),
    }
    generator = np.random.default_rng(seed)
    for _ in range(DRAWS):
        slew = math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1])))
        load = math.exp(generator.uniform(math.log(loads[0]), math.log(loads[-1])))
        if _off_grid(slew, slews) and _off_grid(load, loads):
            points["seed"] = (slew, load)
            return points
    raise UnseenError(f"no seeded point off the grid in {DRAWS} draws")


def grid_corners(slews, loads):
    """The four corners of a grid, where the energy is compared too."""
    return {"fast_light": (slews[0], loads[0]), "fast_heavy": (slews[0], loads[-1]),
            "slow_light": (slews[-1], loads[0]), "slow_heavy": (slews[-1], loads[-1])}


def seed_of(cell, arc):
    return SEED ^ zlib.crc32(f"{cell} {arc}".encode())


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(full, reduced, limits):
    """Rows of one arc and edge: (figure, full, reduced, error, bound) in
    ps, and whether each passes."""
    rows = []
    for figure, index in (("delay", 0), ("slew", 1)):
        # a disable arc has no slew
        if full[index] is None and reduced[index] is None:
            continue
        if full[index] is None or reduced[index] is None:
            raise UnseenError(f"{figure} measured in one netlist only")
        reference, value = full[index] * 1e12, reduced[index] * 1e12
        if not (math.isfinite(reference) and math.isfinite(value)):
            raise UnseenError(f"{figure} is not a number: full {reference}, reduced {value}")
        error = value - reference
        allowed = bound(reference, limits[f"{figure}_pct"], limits[f"{figure}_ps"])
        rows.append({"figure": figure, "full_ps": reference, "reduced_ps": value,
                     "error_ps": error, "bound_ps": allowed, "pass": abs(error) <= allowed})
    return rows


def compare_energy(full, reduced, percent, floor):
    """Row of one arc, edge and point: internal energy in fJ, full against
    reduced, and whether it passes."""
    for value, which in ((full, "full"), (reduced, "reduced")):
        if len(value) < 3 or value[2] is None:
            raise UnseenError(f"no energy measured on the {which} netlist")
    error, allowed, passed = power.compare(full[2], reduced[2], percent, floor)
    return {"full_fj": full[2] * 1e15, "reduced_fj": reduced[2] * 1e15, "error_fj": error * 1e15,
            "bound_fj": allowed * 1e15, "pass": passed}


def grids(path, cell):
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"characterisation report missing: {path}")
    report = json.loads(path.read_text())
    full = kit.full_name(cell)
    if full not in report.get("cells", {}):
        raise UnseenError(f"{path}: no grid for {full}")
    arcs = report["cells"][full]["arcs"]
    for arc, entry in arcs.items():
        if not isinstance(entry.get("states"), list):
            raise UnseenError(f"{path}: {full} {arc} has no side states")
    # a three-state arc has no side states of its own
    return {arc: ([value * 1e-12 for value in entry["slews_ps"]],
                  [value * 1e-15 for value in entry["loads_ff"]],
                  None if entry.get("kind", "combinational").startswith("three_state")
                  else entry["states"])
            for arc, entry in arcs.items()}


def three_state_points(path, cell, arcs, points, corner_name, run_root, jobs):
    """Delay and slew of the three-state arcs ARCS {"TE_B->Z kind": ...}
    of CELL at POINTS on one netlist, in the form of measure_points."""
    from .characterise import cells, grid, scout, tristate
    from .characterise.header import read_header
    from . import runner
    described = cells.cell(cell)
    header = read_header(kit.liberty_file(corner_name))
    run_root = Path(run_root)
    outputs = sorted({name.split(" ")[0].split("->")[1] for name in arcs})
    drives = {output: scout.scout(scout.LoadJob(described, output, path, corner_name, header,
                                                run_root / f"{output}_drive", grid.SLEW_HIGH))
              for output in outputs}
    tasks = []
    for name in arcs:
        kind = name.split(" ")[1]
        make = tristate.enable_jobs if kind == "three_state_enable" else tristate.disable_jobs
        run = tristate.run_enable if kind == "three_state_enable" else tristate.run_disable
        output = name.split(" ")[0].split("->")[1]
        for job in make(described, path, corner_name, header, points, drives, run_root, "unseen"):
            if job.output == output:
                tasks.append((name, run, job))
    results = runner.run_all(_run_task, [(run, job) for _, run, job in tasks], jobs,
                             [job.label for _, _, job in tasks])
    return {name: {edge: [result[k][edge] for k in range(len(points))] for edge in ("rise", "fall")}
            for (name, _, _), result in zip(tasks, results)}


def _run_task(task):
    run, job = task
    return run(job)


def check_cell(cell, corner_name, limits, jobs, run_root, grid_report):
    """Delay and slew at the unseen points, and energy there and at the
    grid corners, of every arc of CELL, full against reduced. Returns the
    report entry, the delay and slew misses and the energy misses."""
    from .characterise.flow import measure_points
    arcs = grids(grid_report, cell)
    chosen = {arc: choose(slews, loads, seed_of(cell, arc)) for arc, (slews, loads, _) in arcs.items()}
    corners = {arc: grid_corners(slews, loads) for arc, (slews, loads, _) in arcs.items()}
    states = {arc: entry[2] for arc, entry in arcs.items() if entry[2] is not None}
    three_state = [arc for arc, entry in arcs.items() if entry[2] is None]
    union = sorted({point for table in (chosen, corners) for points in table.values()
                    for point in points.values()})
    percent, floor, _ = power.load_limits()

    timings, measured = {}, {}
    for which, path in (("full", extracted_netlist(cell)), ("reduced", reduced_netlist(cell))):
        started = time.time()
        folder = Path(run_root) / f"unseen_{kit.short_name(cell)}_{which}"
        measured[which] = measure_points(path, kit.short_name(cell), union, corner_name, folder, jobs,
                                         states=states)
        if three_state:
            measured[which].update(three_state_points(path, kit.short_name(cell), three_state, union,
                                                      corner_name, folder, jobs))
        timings[which] = round(time.time() - started, 2)

    entry = {"seconds": timings, "arcs": {}, "missed": [], "energy": {}, "energy_missed": []}
    misses, energy_misses = {}, {}
    for arc, points in chosen.items():
        if arc not in measured["full"] or arc not in measured["reduced"]:
            raise UnseenError(f"{cell}: arc {arc} was not measured")
        rows, energies = [], []
        for label, point in list(points.items()) + list(corners[arc].items()):
            position = union.index(point)
            for edge in ("rise", "fall"):
                full = measured["full"][arc][edge][position]
                reduced = measured["reduced"][arc][edge][position]
                where = f"{kit.short_name(cell)}/{pending.spaceless(arc)}/{edge}/{label}"
                try:
                    energy = compare_energy(full, reduced, percent, floor)
                except (UnseenError, power.PowerError) as error:
                    raise UnseenError(f"{where}: {error}") from None
                energy.update(point=label, slew_ps=point[0] * 1e12, load_ff=point[1] * 1e15, edge=edge)
                energies.append(energy)
                if not energy["pass"]:
                    energy_misses[f"{where}:energy"] = (
                        f"{energy['error_fj']:+.3f} fJ against a bound of {energy['bound_fj']:.3f} fJ "
                        f"({energy['full_fj']:.3f} fJ full)")
                    entry["energy_missed"].append(f"{where}:energy")
                if label not in points:
                    continue
                for row in compare(full, reduced, limits):
                    row.update(point=label, slew_ps=point[0] * 1e12, load_ff=point[1] * 1e15, edge=edge)
                    rows.append(row)
                    if not row["pass"]:
                        item = f"{where}:{row['figure']}"
                        misses[item] = (f"{row['error_ps']:+.2f} ps against a bound of "
                                        f"{row['bound_ps']:.2f} ps ({row['full_ps']:.2f} ps full)")
                        entry["missed"].append(item)
        entry["arcs"][arc] = rows
        entry["energy"][arc] = energies
    for arc, rows in hidden_energy(cell, corner_name, jobs, run_root, grid_report,
                                   percent, floor).items():
        entry["energy"][arc] = rows
        for row in rows:
            if not row["pass"]:
                where = f"{kit.short_name(cell)}/{pending.spaceless(arc)}/{row['edge']}/{row['point']}:energy"
                energy_misses[where] = (f"{row['error_fj']:+.3f} fJ against a bound of "
                                        f"{row['bound_fj']:.3f} fJ ({row['full_fj']:.3f} fJ full)")
                entry["energy_missed"].append(where)

    # Events of two outputs
    from .characterise import cells as descriptions, shared
    started = time.time()
    paths = {"full": extracted_netlist(cell), "reduced": reduced_netlist(cell)}
    rows, missed = shared.check_cell(descriptions.cell(kit.short_name(cell)), paths, corner_name,
                                     grid_report, run_root, jobs)
    entry["energy"].update(rows)
    entry["energy_missed"] += list(missed)
    energy_misses.update(missed)
    entry["seconds"]["shared events"] = round(time.time() - started, 2)
    entry["energy_misses"] = energy_misses
    return entry, misses


def slew_points(slews, seed):
    """Points of a slew index where a hidden event is compared: its two
    ends, two interior midpoints, the middle of its last interval and one
    drawn from SEED, off the index."""
    if len(slews) < 4:
        raise UnseenError(f"slew index of {len(slews)} is too small for interior points")
    points = {"fast": slews[0], "slow": slews[-1],
              "mid1": _midpoint(slews, len(slews) // 3),
              "mid2": _midpoint(slews, (2 * len(slews)) // 3 - 1),
              "last": _midpoint(slews, len(slews) - 2)}
    generator = np.random.default_rng(seed)
    for _ in range(DRAWS):
        slew = math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1])))
        if _off_grid(slew, slews):
            points["seed"] = slew
            return points
    raise UnseenError(f"no seeded slew off the index in {DRAWS} draws")


def hidden_energy(cell, corner_name, jobs, run_root, grid_report, percent, floor):
    """{"hidden GROUP": [row]} of the hidden-power groups that the
    characterisation report holds for CELL, each run in its chosen state
    on both netlists at the points of slew_points."""
    from .characterise import grid, hidden
    report = json.loads(Path(grid_report).read_text())
    found = (report["cells"][kit.full_name(cell)].get("hidden") or {}).get("groups")
    if not found:
        return {}
    slews = sorted({value * 1e-12 for group in found.values() for value in group["slews_ps"]})
    labels = {label: slew_points(slews, seed_of(cell, label)) for label in found}
    union = sorted({slew for points in labels.values() for slew in points.values()})
    states = {label: group["chosen"] for label, group in found.items()}
    measured = {}
    for which, path in (("full", extracted_netlist(cell)), ("reduced", reduced_netlist(cell))):
        folder = Path(run_root) / f"unseen_{kit.short_name(cell)}_{which}_hidden"
        measured[which] = hidden.measure_hidden(path, kit.short_name(cell), union, corner_name, folder,
                                                jobs, states)
    rows = {}
    for label, points in labels.items():
        arc = f"hidden {label}"
        rows[arc] = []
        for name, slew in points.items():
            position = union.index(slew)
            for edge in ("rise", "fall"):
                full = measured["full"][label][edge][position]
                reduced = measured["reduced"][label][edge][position]
                error, allowed, passed = power.compare(full, reduced, percent, floor)
                rows[arc].append({"full_fj": full * 1e15, "reduced_fj": reduced * 1e15,
                                  "error_fj": error * 1e15, "bound_fj": allowed * 1e15, "pass": passed,
                                  "point": name, "slew_ps": slew * 1e12,
                                  "load_ff": grid.LOAD_LOW * 1e15, "edge": edge})
    return rows


def table(report):
    lines = ["cell      arc     edge  point  slew ps   load fF   delay full  reduced  error    "
             "slew full  reduced  error"]
    for cell, entry in report["cells"].items():
        for arc, rows in entry["arcs"].items():
            pairs = {}
            for row in rows:
                pairs.setdefault((row["edge"], row["point"]), {})[row["figure"]] = row
            for (edge, label), pair in pairs.items():
                delay, slew = pair["delay"], pair.get("slew")
                line = (f"{kit.short_name(cell):<9} {arc:<7} {edge:<5} {label:<6} {delay['slew_ps']:>8.2f} "
                        f"{delay['load_ff']:>9.2f}  {delay['full_ps']:>9.2f} {delay['reduced_ps']:>8.2f} "
                        f"{delay['error_ps']:>+7.3f}")
                if slew is not None:
                    line += (f"   {slew['full_ps']:>8.2f} {slew['reduced_ps']:>8.2f} "
                             f"{slew['error_ps']:>+7.3f}")
                lines.append(line)
        lines.append(f"{kit.short_name(cell):<9} ngspice time full {entry['seconds']['full']} s, "
                     f"reduced {entry['seconds']['reduced']} s")
    return "\n".join(lines) + "\n"


def wholesale(rows):
    """Rows that would waive the unseen-point gate for more than one
    arc, edge and point. Each miss must stand on the list by name."""
    return [key for key in rows if key.startswith("playback:") and "*" in key]


def compared(report):
    """Items CELL/ARC/EDGE/POINT that a report compared: the scope of the
    playback rows, so that a row of a cell or point not run here is not
    judged stale."""
    return sorted({f"{kit.short_name(cell)}/{pending.spaceless(arc)}/{row['edge']}/{row['point']}"
                   for cell, entry in report["cells"].items()
                   for arc, rows in entry["arcs"].items() for row in rows})


def run(cells, corner_name, jobs=2, run_root="build/runs", pending_path=pending.PENDING,
        grids=None, name="sorrel", out=REPORT):
    grids = grids or f"build/trial/{name}/{corner_name}/sorrel_{corner_name}.json"
    out = Path(out)
    limits = load_limits()
    rows = pending.load(pending_path)
    broad = wholesale(rows)
    for key in broad:
        print(f"FAIL {key}: an accuracy gate cannot stand on {pending_path}; "
              f"list each miss by cell, arc, edge and point")
    report = {"corner": corner_name, "limits": limits, "cells": {}}
    report["cells"], misses, errors = pending.each_cell(
        cells, lambda name: check_cell(name, corner_name, limits, jobs, run_root, grids))
    report["errors"] = errors
    files.write_json(out, report, indent=1)
    text = table(report)
    files.write(out.with_suffix(".txt"), text)
    print(text, end="")

    # `sorrel check median` leaves a cell that misses out of the Liberty
    return pending.report("playback", misses, rows, scope=compared(report), errors=errors) and not broad

# ----------------------------------------------------------------------
# shorted.py  Corrected netlist with resistors shorted against C-only
# ----------------------------------------------------------------------

import math
import time
from pathlib import Path

from . import files, kit, netlist, pending, runner
from . import limits as limits_file
from .characterise import cells as cells_module, grid, measure, scout
from .characterise.cells import when
from .characterise.header import corner_header
from .flow import EXTRACTED

LIMITS   = limits_file.LIMITS
REPORT   = Path("build/reports/shorted.json")
RUN_ROOT = Path("build/runs")
SHORT    = "1m"        # ohm, written in place of every resistor value

# Grid point of every run: the geometric middle of the slew index, and a
# load inside the load index of every cell
SLEW     = (grid.SLEW_LOW * grid.SLEW_HIGH) ** 0.5
LOAD     = 8e-15
POINT    = f"input slew {SLEW * 1e12:.1f} ps, load {LOAD * 1e15:.0f} fF"


class ShortedError(RuntimeError):
    pass


def load_limits(path=LIMITS):
    try:
        return limits_file.section("extract", ("shorted_pct",), path)["shorted_pct"]
    except limits_file.LimitsError as error:
        raise ShortedError(str(error)) from None


def c_only_netlist(cell, folder=EXTRACTED):
    return Path(folder) / "c-only" / f"{kit.full_name(cell)}.spice"


def corrected_netlist(cell, folder=EXTRACTED):
    return Path(folder) / f"{kit.full_name(cell)}.spice"


# ----------------------------------------------------------------------
# Shorted netlist
# ----------------------------------------------------------------------

def short_resistors(source, target):
    """Write SOURCE to TARGET with every resistor card's value set to
    SHORT; returns the number of cards rewritten."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ShortedError(f"netlist not found: {source}")
    lines, count, previous = [], 0, ""
    for number, line in enumerate(source.read_text().splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        where = f"{source}:{number}"

        # a resistor continued on the next line would keep its old value there
        if head.startswith("+") and previous == "r":
            raise ShortedError(f"{where}: resistor card continues on a second line")
        if head.startswith("r"):
            if len(words) != 4:
                raise ShortedError(f"{where}: garbled resistor card '{line.strip()}', "
                                   f"not name, two nodes and a value")
            try:
                value = netlist.value(words[3], where)
            except netlist.NetlistError:
                raise ShortedError(f"{where}: garbled resistor value '{words[3]}'") from None
            if not math.isfinite(value) or value <= 0.0:
                raise ShortedError(f"{where}: resistor value '{words[3]}' is not positive")
            line = " ".join(words[:3] + [SHORT])
            count += 1
        if head and not head.startswith("+"):
            previous = head[0]
        lines.append(line)
    if count == 0:
        raise ShortedError(f"{source}: no resistor cards to short")
    files.write(target, f"* {source} with every resistor at {SHORT} ohm\n" + "\n".join(lines) + "\n")
    return count


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(c_only, shorted, percent):
    """Rows of one arc, side state and edge: (figure, C-only, shorted,
    error) in ps and %, and whether each lies within PERCENT of the
    C-only figure."""
    rows = []
    for figure, index in (("delay", 0), ("slew", 1)):
        reference, value = c_only[index] * 1e12, shorted[index] * 1e12
        if not (math.isfinite(reference) and math.isfinite(value)):
            raise ShortedError(f"{figure} is not a number: C-only {reference}, shorted {value}")
        if reference == 0.0:
            raise ShortedError(f"{figure} of the C-only netlist is 0 ps")
        error = (value - reference) / abs(reference) * 100.0
        rows.append({"figure": figure, "c_only_ps": reference, "shorted_ps": value,
                     "error_pct": error, "pass": abs(error) <= percent})
    return rows


def worst(rows, figure):
    """Row of FIGURE with the largest error either way; the first of equal ones."""
    chosen = None
    for row in rows:
        if row["figure"] == figure and (chosen is None or abs(row["error_pct"]) > abs(chosen["error_pct"])):
            chosen = row
    return chosen


def state_text(state):
    return when(state).replace(" ", "")


def item(cell, row):
    state = f"/{row['state']}" if row["state"] else ""
    return f"{kit.short_name(cell)}/{row['arc']}{state}/{row['edge']}:{row['figure']}"


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

def _jobs(described, netlist_path, corner_name, header, drives, folder, tag):
    found = []
    for arc in described.arcs:
        if arc.timing_type != "combinational":
            continue
        for state in arc.states:
            job = measure.arc_jobs(described, arc, netlist_path, corner_name, header, [(SLEW, LOAD)],
                                   drives[arc.output], folder, tag, state)

            # KLU loses accuracy on 1 mOhm resistors, so both netlists
            # run with the default solver
            job.klu = False
            found.append((arc, state, job))
    return found


def check_cell(cell, corner_name, percent, jobs, run_root, folder=EXTRACTED):
    short = kit.short_name(cell)
    described = cells_module.cell(short)
    if not any(arc.timing_type == "combinational" for arc in described.arcs):
        raise ShortedError(f"{described.full}: no combinational arc to run")
    c_path = c_only_netlist(short, folder)
    corrected = corrected_netlist(short, folder)
    for path in (c_path, corrected):
        if not path.is_file():
            raise ShortedError(f"netlist not found: {path}")
    header = corner_header(corner_name)
    root = Path(run_root) / f"shorted_{short}"
    root.mkdir(parents=True, exist_ok=True)
    shorted_path = root / f"{described.full}.spice"
    resistors = short_resistors(corrected, shorted_path)

    # Both netlists run with the drive scouted on the C-only one, so
    # that their windows and step limits are the same.
    outputs = sorted({arc.output for arc in described.arcs if arc.timing_type == "combinational"})
    scouts = [scout.LoadJob(described, output, c_path, corner_name, header,
                            root / f"{output}_drive", grid.SLEW_HIGH) for output in outputs]
    drives = dict(zip(outputs, runner.run_all(scout.scout, scouts, jobs,
                                              [f"{described.full} {output} drive" for output in outputs])))

    timings, measured = {}, {}
    for which, path in (("c_only", c_path), ("shorted", shorted_path)):
        started = time.time()
        tasks = _jobs(described, path, corner_name, header, drives, root / which, which)
        results = runner.run_all(measure.run_arc, [job for _, _, job in tasks], jobs,
                                 [f"{job.label} ({which.replace('_', '-')})" for _, _, job in tasks])
        measured[which] = [(arc, state, result[0]) for (arc, state, _), result in zip(tasks, results)]
        timings[which] = round(time.time() - started, 2)

    entry = {"resistors": resistors, "seconds": timings, "rows": [], "missed": []}
    misses = {}
    for (arc, state, c_only), (_, _, shorted) in zip(measured["c_only"], measured["shorted"]):
        for edge in ("rise", "fall"):
            for row in compare(c_only[edge], shorted[edge], percent):
                row.update(arc=arc.name, state=state_text(state), edge=edge)
                entry["rows"].append(row)
                if not row["pass"]:
                    key = item(short, row)
                    misses[key] = (f"{row['error_pct']:+.3f}% against a bound of {percent:g}% "
                                   f"({row['c_only_ps']:.2f} ps C-only)")
                    entry["missed"].append(key)
    entry["worst"] = {figure: worst(entry["rows"], figure) for figure in ("delay", "slew")}
    return entry, misses


# ----------------------------------------------------------------------
# Report and verdict
# ----------------------------------------------------------------------

def _arc_text(row):
    return f"{row['arc']} when {row['state']}" if row["state"] else row["arc"]


def table(report):
    width = max([len(_arc_text(row)) for entry in report["cells"].values() for row in entry["rows"]]
                + [3])
    lines = [f"shorted resistors against C-only at {report['point']}, bound {report['bound_pct']:g}%",
             f"{'cell':<9} {'arc':<{width}} {'edge':<5} {'figure':<6} {'C-only ps':>10} "
             f"{'shorted ps':>10} {'error %':>8}"]
    for cell, entry in report["cells"].items():
        short = kit.short_name(cell)
        for row in entry["rows"]:
            lines.append(f"{short:<9} {_arc_text(row):<{width}} {row['edge']:<5} {row['figure']:<6} "
                         f"{row['c_only_ps']:>10.3f} {row['shorted_ps']:>10.3f} {row['error_pct']:>+8.3f}")
        for figure, row in entry["worst"].items():
            lines.append(f"{short:<9} worst {figure} {row['error_pct']:+.3f}% on {_arc_text(row)} "
                         f"{row['edge']}")
        lines.append(f"{short:<9} ngspice time C-only {entry['seconds']['c_only']} s, "
                     f"shorted {entry['seconds']['shorted']} s")
    return "\n".join(lines) + "\n"


def wholesale(rows):
    """Rows that would waive the check for more than one arc, state, edge
    and figure. Each miss must stand on the list by name."""
    return [key for key in rows if key.startswith("shorted:") and "*" in key]


def compared(report):
    """Items CELL/ARC/STATE/EDGE that a report compared, so that a row of
    a cell not run here is not judged stale."""
    return sorted({item(cell, row).split(":")[0] for cell, entry in report["cells"].items()
                   for row in entry["rows"]})


def run(cells, corner_name="tt", jobs=2, run_root=RUN_ROOT, pending_path=pending.PENDING,
        netlists=EXTRACTED, out=REPORT, limits_path=LIMITS):
    out = Path(out)
    rows = pending.load(pending_path)
    broad = wholesale(rows)
    for key in broad:
        print(f"FAIL {key}: an accuracy gate cannot stand on {pending_path}; "
              f"list each miss by cell, arc, edge and figure")
    misses, errors = {}, {}
    try:
        percent = load_limits(limits_path)
    except ShortedError as error:
        percent = None
        errors = {kit.short_name(cell): f"limits: {error}" for cell in cells}
    report = {"corner": corner_name, "point": POINT, "slew_ps": SLEW * 1e12, "load_ff": LOAD * 1e15,
              "bound_pct": percent, "cells": {}}
    if percent is not None:
        report["cells"], misses, errors = pending.each_cell(
            cells, lambda name: check_cell(name, corner_name, percent, jobs, run_root, netlists))
    report["errors"] = errors
    files.write_json(out, report, indent=1)
    if report["cells"]:
        text = table(report)
        files.write(out.with_suffix(".txt"), text)
        print(text, end="")
    return pending.report("shorted", misses, rows, scope=compared(report), errors=errors) and not broad

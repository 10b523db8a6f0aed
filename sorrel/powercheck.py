# ----------------------------------------------------------------------
# powercheck.py  Energy of reduced netlists against the full ones
# ----------------------------------------------------------------------

import json
from pathlib import Path

from . import files, kit, pending, power

UNSEEN = Path("build/reports/playback.json")
REPORT = Path("build/reports/power.json")


class PowerCheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def energy_rows(path, cells):
    """{cell: {arc: [row]}} of the energy rows that `sorrel check playback`
    wrote for each of CELLS (full names). A cell, arc or field that the
    report lacks fails."""
    path = Path(path)
    if not path.is_file():
        raise PowerCheckError(f"unseen-point report missing: {path}")
    try:
        entries = json.loads(path.read_text())["cells"]
    except (ValueError, KeyError, TypeError):
        raise PowerCheckError(f"{path}: not a report of unseen points") from None
    found = {}
    for cell in cells:
        entry = entries.get(cell)
        if not isinstance(entry, dict) or not isinstance(entry.get("energy"), dict):
            raise PowerCheckError(f"{path}: no energy rows of {cell}")
        arcs = {}
        for arc, rows in entry["energy"].items():
            if not rows:
                raise PowerCheckError(f"{path}: {cell} {arc} has no energy rows")
            for row in rows:
                for name in ("full_fj", "reduced_fj", "error_fj", "bound_fj", "point", "edge"):
                    if name not in row:
                        raise PowerCheckError(f"{path}: {cell} {arc} row without {name}")
            arcs[arc] = rows
        found[cell] = arcs
    return found


def judge(rows, percent, floor):
    """The rows again, each judged afresh against the bound, so that the
    verdict rests on spec/limits.toml and not on the bound the report
    was written with."""
    judged = []
    for row in rows:
        error, allowed, passed = power.compare(row["full_fj"] * 1e-15, row["reduced_fj"] * 1e-15,
                                               percent, floor)
        judged.append({**row, "error_fj": error * 1e15, "bound_fj": allowed * 1e15, "pass": passed})
    return judged


def item(cell, arc, row):
    return f"{kit.short_name(cell)}/{pending.spaceless(arc)}/{row['edge']}/{row['point']}:energy"


def check(entries, percent, floor):
    """(report cells, misses) of every cell's energy rows."""
    cells, misses = {}, {}
    for cell, arcs in entries.items():
        entry = {"arcs": {}, "missed": []}
        every = []
        for arc, rows in arcs.items():
            judged = judge(rows, percent, floor)
            entry["arcs"][arc] = judged
            for row in judged:
                every.append({**row, "arc": arc})
                if not row["pass"]:
                    key = item(cell, arc, row)
                    misses[key] = (f"{row['error_fj']:+.3f} fJ against a bound of {row['bound_fj']:.3f} fJ "
                                   f"({row['full_fj']:.3f} fJ full)")
                    entry["missed"].append(key)
        entry["missed_arcs"] = sorted({arc for arc, rows in entry["arcs"].items()
                                       if any(not row["pass"] for row in rows)})
        entry["worst"] = power.worst(every)
        cells[cell] = entry
    return cells, misses


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def missed_arcs(report_path):
    """{cell: {(pin, related pin, when)}} of the groups whose energy
    misses, from the report of this check: an output's group of a related
    pin (when None), or an input's hidden-power group of a `when` (related
    pin None), without blanks. An event of two outputs (A->COUT+SUM)
    stands for its group on the first output."""
    path = Path(report_path)
    if not path.is_file():
        raise PowerCheckError(f"energy report missing: {path}")
    try:
        cells = json.loads(path.read_text())["cells"]
        named = {cell: entry["missed_arcs"] for cell, entry in cells.items()}
    except (ValueError, KeyError, TypeError):
        raise PowerCheckError(f"{path}: not an energy report") from None
    found = {}
    for cell, arcs in named.items():
        for arc in arcs:
            if arc.startswith("hidden "):
                pins, _, condition = arc[len("hidden "):].partition(" when ")
                if " up " in pins:
                    continue    # a two-pin event is reported, not written
                found.setdefault(cell, set()).add((pins, None, "".join(condition.split())))
                continue
            related, _, output = arc.split(" ")[0].partition("->")
            found.setdefault(cell, set()).add((output.split(".")[0].split("+")[0], related, None))
    return found


# ----------------------------------------------------------------------
# Report and verdict
# ----------------------------------------------------------------------

def table(cells):
    lines = ["cell      worst energy error, full against reduced"]
    for cell, entry in cells.items():
        worst = entry["worst"]
        lines.append(f"{kit.short_name(cell):<9} {worst['error_fj']:+.3f} fJ against {worst['bound_fj']:.3f} fJ "
                     f"({worst['full_fj']:.3f} fJ full), {worst['arc']} {worst['edge']} at {worst['point']} "
                     f"({worst['slew_ps']:.4g} ps, {worst['load_ff']:.4g} fF), "
                     f"{len(entry['missed'])} misses")
    return "\n".join(lines) + "\n"


def compared(cells):
    return sorted({key.split(":")[0] for cell, entry in cells.items()
                   for arc, rows in entry["arcs"].items()
                   for key in (item(cell, arc, row) for row in rows)})


def run(cells, unseen=UNSEEN, out=REPORT, pending_path=pending.PENDING):
    out = Path(out)
    percent, floor, _ = power.load_limits()
    rows = pending.load(pending_path)
    full = [kit.full_name(cell) for cell in cells]
    errors = {}
    try:
        entries = energy_rows(unseen, full)
    except PowerCheckError as error:
        errors = {kit.short_name(cell): str(error) for cell in cells}
        entries = {}
    report_cells, misses = check(entries, percent, floor)
    report = {"limits": {"energy_pct": percent, "energy_fj": floor * 1e15}, "unseen": str(unseen),
              "cells": report_cells, "errors": errors}
    files.write_json(out, report, indent=1)
    text = table(report_cells)
    files.write(out.with_suffix(".txt"), text)
    print(text, end="")
    return pending.report("power", misses, rows, scope=compared(report_cells), errors=errors)

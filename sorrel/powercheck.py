# ----------------------------------------------------------------------
# powercheck.py  Energy of reduced netlists against the full ones
# ----------------------------------------------------------------------

import json
import re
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
    return f"{kit.short_name(cell)}/{arc}/{row['edge']}/{row['point']}:energy"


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
        entry["worst"] = power.worst(every)
        cells[cell] = entry
    return cells, misses


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def missed_arcs(report_path):
    """{cell: {(output, related pin)}} of the arcs whose energy misses,
    from the report of this check. An event of two outputs (A->COUT+SUM)
    stands for its group on the first output."""
    path = Path(report_path)
    if not path.is_file():
        raise PowerCheckError(f"energy report missing: {path}")
    try:
        cells = json.loads(path.read_text())["cells"]
    except (ValueError, KeyError, TypeError):
        raise PowerCheckError(f"{path}: not an energy report") from None
    found = {}
    for cell, entry in cells.items():
        for key in entry.get("missed", []):
            arc = key.split("/")[1]
            pins = arc.split(" ")[0]
            related, output = pins.split("->")
            found.setdefault(cell, set()).add((output.split(".")[0].split("+")[0], related))
    return found


def _group_end(masked, opening):
    level, position = 0, opening
    while True:
        level += {"{": 1, "}": -1}.get(masked[position], 0)
        if level == 0:
            return position + 1
        position += 1


def without_power(text, missed, path):
    """TEXT less the output-pin internal_power groups of the MISSED arcs
    {cell: {(output, related pin)}}. Both senses of a non-unate input, the
    enable and disable of a three-state output, and an event of two
    outputs with the output's own arc share a related pin and leave
    together."""
    from .median import _masked, cell_groups
    cuts = []
    groups = cell_groups(text, path)
    masked = _masked(text, path)
    for cell, arcs in missed.items():
        if cell not in groups:
            raise PowerCheckError(f"{path}: no cell group of {cell}")
        start, end = groups[cell]
        for output, related in sorted(arcs):
            pin = re.compile(r'\bpin\s*\(\s*"?' + re.escape(output) + r'"?\s*\)\s*\{')
            match = pin.search(masked, start, end)
            if match is None:
                raise PowerCheckError(f"{path}: {cell} has no pin {output}")
            pin_end = _group_end(masked, match.end() - 1)
            taken = 0
            for group in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", masked[:pin_end]):
                if group.start() < match.end():
                    continue
                close = _group_end(masked, group.end() - 1)
                if re.search(r'related_pin\s*:\s*"' + re.escape(related) + '"', text[group.start():close]):
                    line_start = text.rfind("\n", 0, group.start()) + 1
                    line_end = text.find("\n", close)
                    cuts.append((line_start, line_end + 1 if line_end >= 0 else close))
                    taken += 1
            if not taken:
                raise PowerCheckError(f"{path}: {cell} pin {output} has no internal_power of {related}")
    for start, end in sorted(cuts, reverse=True):
        text = text[:start] + text[end:]
    return text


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

# ----------------------------------------------------------------------
# median.py  Kit median of the library and its leave-outs
# ----------------------------------------------------------------------

import csv
import json
import math
import re
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import tomli_w

from . import files, pending
from . import limits as limits_file

LIMITS  = limits_file.LIMITS
TRIAL   = Path("build/trial")
SIGNOFF = Path("build/signoff")
REPORTS = Path("build/reports")

COLUMNS  = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES   = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
BIN_PCT  = 5.0
BINS     = 10
BAR      = 50

# Our median against signoff's own figure, percentage points. The CSV
# holds six significant digits, which moves the median by about 1e-4.
AGREEMENT_PCT = 0.01

# Reason of the leave-outs, measured by the kit comparison by variant
SLOW = "the corrected RC extraction runs slow against the kit (SORREL flow, section 6)"

ORDINALS = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh", "eighth",
            "ninth", "tenth")


class MedianError(RuntimeError):
    pass


def load_bound(path=LIMITS):
    try:
        return limits_file.section("liberty", ("kit_median_pct",), path)["kit_median_pct"]
    except limits_file.LimitsError as error:
        raise MedianError(str(error)) from None


def error_pct(own, kit):
    """Error of one table entry against the kit's, in percent of the kit
    value. The median of these over signoff's CSV of the six-cell trial
    at tt (4952 entries) is 14.88834%, against 14.88840% in its
    report.json, and the gap is the rounding of the CSV to six digits.
    No floor shows there, because the least kit entry is 14.4 ps."""
    return abs(own - kit) / abs(kit) * 100.0


def ordinal(number):
    return ORDINALS[number - 1] if number <= len(ORDINALS) else f"{number}th"


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def read_config(path):
    return files.read_toml(path, MedianError, "configuration")


def config_name(path, table):
    return table.get("name", Path(path).stem)


def trial_name(path):
    return f"trial-{Path(path).stem}"


def trial_config(path, corner_name, trial_lib, cells):
    """The configuration of the trial run: the project's own, with the
    corner's Liberty replaced by the trial, the cells by those that the
    trial holds, and no rebuilt views or faults."""
    table = read_config(path)
    corners = [corner for corner in table.get("corner", []) if corner.get("name") == corner_name]
    if len(corners) != 1:
        raise MedianError(f"{path}: {len(corners)} [[corner]] named '{corner_name}', expected one")
    if "library" not in table:
        raise MedianError(f"{path}: no [library] table")
    if not cells:
        raise MedianError(f"{trial_lib}: no cell to judge")

    trial = {key: value for key, value in table.items() if key not in ("rebuilt", "fault")}
    trial["name"] = trial_name(path)
    trial["corner"] = [{**corners[0], "lib": [Path(trial_lib).as_posix()]}]
    trial["library"] = {**table["library"], "cells": list(cells)}
    kept = [cell for cell in table.get("cell", []) if cell.get("name") in cells]
    trial.pop("cell", None)
    if kept:
        trial["cell"] = kept
    return trial


def toml_text(table, title):
    """TOML of a configuration under a ruled title."""
    rule = "# " + "-" * 70
    return "\n".join([rule, f"# {title}", rule, ""]) + "\n" + tomli_w.dumps(table)


def write_trial_config(path, corner_name, trial_lib, cells, out_dir=TRIAL):
    table = trial_config(path, corner_name, trial_lib, cells)
    target = Path(out_dir) / Path(path).stem / corner_name / f"{table['name']}.toml"
    title = f"{target.name}  Trial sign-off of every characterised cell at {corner_name}"
    return files.write(target, toml_text(table, title))


# ----------------------------------------------------------------------
# Trial run
# ----------------------------------------------------------------------

def run_trial(config, name, corner_name, command=("signoff",)):
    """Run the liberty and reference checks of the trial configuration
    from the project's root. A verdict of FAIL is expected and kept, and
    only a configuration error (exit 2) or a crash fails here. Returns
    the paths of the reference CSV and of report.json."""
    config = Path(config)
    log_path = config.with_name("signoff.log")
    started = time.time()
    with open(log_path, "w") as log:
        status = subprocess.run([*command, "run", str(config), "--only", "liberty,reference"],
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    lines = log_path.read_text().splitlines()
    verdict = lines[-1] if lines else "no output"
    if status.returncode not in (0, 1):
        raise MedianError(f"signoff run {config} exited {status.returncode} ({verdict}), "
                          f"see {log_path}")
    print(f"median {corner_name}: trial run of {config}: {verdict}")

    folder = SIGNOFF / name
    outputs = (folder / "models" / f"reference.{corner_name}.csv", folder / "report.json")
    for path in outputs:
        if not path.is_file() or path.stat().st_mtime < started - 1.0:
            raise MedianError(f"signoff run {config} did not write {path}, see {log_path}")
    return outputs


def read_figure(path, name, corner_name):
    """Signoff's kit median of the corner, from report.json."""
    path = Path(path)
    report = files.read_json(path, MedianError, "report of the trial run")
    if report.get("name") != name:
        raise MedianError(f"{path}: run '{report.get('name')}', expected '{name}'")

    # The check writes its CSV even when it stops short, so its status
    # decides whether the entries are whole.
    check = report.get("checks", {}).get("reference", {})
    if check.get("status") not in ("pass", "fail"):
        said = "; ".join(item.get("text", "") for item in check.get("items", [])
                         if item.get("status") not in ("pass", "fail"))
        raise MedianError(f"{path}: reference check {check.get('status', 'not run')}: "
                          f"{said or 'no item'}")
    pattern = re.compile(rf"kit_median_error_{re.escape(corner_name)}_(extracted|plain)_pct")
    found = [value for key, value in report.get("figures", {}).items() if pattern.fullmatch(key)]
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise MedianError(f"{path}: no single kit median figure of corner {corner_name}")
    return float(found[0])


def reference_entries(path):
    """[(line, row, own, kit)] of every delay and slew entry in signoff's
    reference CSV, every row parsed and checked."""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"reference entries missing: {path}")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise MedianError(f"{path}:1: columns {header}, expected {', '.join(COLUMNS)}")
        for number, row in enumerate(reader, 2):
            if len(row) != len(COLUMNS):
                raise MedianError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
            # constraints have their own figure in signoff and are not
            # part of the delay and slew median
            if row[3] in CONSTRAINT_TABLES:
                continue
            if row[3] not in TABLES:
                raise MedianError(f"{path}:{number}: table '{row[3]}' is neither a delay, a "
                                  f"slew nor a constraint")
            try:
                own, kit = float(row[5]), float(row[6])
            except ValueError:
                raise MedianError(f"{path}:{number}: own_ps '{row[5]}' or kit_ps '{row[6]}' "
                                  f"is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit <= 0.0:
                raise MedianError(f"{path}:{number}: own_ps {own} against kit_ps {kit}")
            entries.append((number, row, own, kit))
    return entries


def read_entries(path, cells):
    """{cell: [error, %]} of every delay and slew entry in signoff's
    reference CSV. Every cell of the trial must have entries."""
    errors = {}
    for number, row, own, kit in reference_entries(path):
        if row[0] not in cells:
            raise MedianError(f"{path}:{number}: cell {row[0]} is not in the trial Liberty")
        errors.setdefault(row[0], []).append(error_pct(own, kit))
    missing = [cell for cell in cells if cell not in errors]
    if missing:
        raise MedianError(f"{path}: no entry of {', '.join(missing)}")
    return errors


# ----------------------------------------------------------------------
# Counts and leave-outs
# ----------------------------------------------------------------------

@dataclass
class Count:
    entries: int
    within: int
    beyond: int
    excess: int
    median: float


@dataclass
class Outcome:
    median: float                   # library median with every cell
    steps: list                     # (cell, library median after it left)
    holds: bool

    @property
    def left(self):
        return [cell for cell, _ in self.steps]

    @property
    def final(self):
        return self.steps[-1][1] if self.steps else self.median


def tally(errors, bound):
    counts = {}
    for cell, values in errors.items():
        within = sum(1 for value in values if value <= bound)
        beyond = len(values) - within
        counts[cell] = Count(len(values), within, beyond, beyond - within,
                             statistics.median(values))
    return counts


def library_median(errors, cells):
    values = [value for cell in cells for value in errors[cell]]
    return statistics.median(values) if values else math.inf


def leave_outs(errors, bound):
    """Cells leave in order of their excess of entries beyond the bound
    over entries within it, largest first and ties by name, until the
    library median is within the bound. A cell with no excess stays.
    The median is taken again after every step, because with an even
    count it averages two entries that counts alone do not give."""
    counts = tally(errors, bound)
    kept = sorted(errors)
    median = library_median(errors, kept)
    start, steps = median, []
    queue = sorted((cell for cell in kept if counts[cell].excess > 0),
                   key=lambda cell: (-counts[cell].excess, cell))
    for cell in queue:
        if median <= bound:
            break
        kept.remove(cell)
        median = library_median(errors, kept)
        steps.append((cell, median))
    return Outcome(start, steps, median <= bound)


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def _masked(text, path):
    """TEXT with comments blanked and braces inside strings blanked, so
    that groups can be matched on it at the same offsets."""
    out = list(text)
    position, quoted = 0, False
    while position < len(text):
        character = text[position]
        if quoted:
            if character == "\\":
                position += 2
                continue
            if character == '"':
                quoted = False
            elif character in "{}":
                out[position] = " "
        elif character == '"':
            quoted = True
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise MedianError(f"{path}: comment opened at offset {position} never closes")
            for blank in range(position, end + 2):
                if out[blank] != "\n":
                    out[blank] = " "
            position = end + 2
            continue
        position += 1
    if quoted:
        raise MedianError(f"{path}: string never closes")
    return "".join(out)


def cell_groups(text, path):
    """{cell: (start, end)} of every cell group directly in the library,
    in file order. Unbalanced braces fail."""
    masked = _masked(text, path)
    depth, depths = 0, {}
    for position, character in enumerate(masked):
        if character == "{":
            depths[position] = depth
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise MedianError(f"{path}: unbalanced braces, a '}}' at line "
                                  f"{text.count(chr(10), 0, position) + 1} closes nothing")
    if depth != 0:
        raise MedianError(f"{path}: unbalanced braces, {depth} groups never close")

    groups = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', masked):
        opening = match.end() - 1
        if depths[opening] != 1:
            continue
        level, position = 0, opening
        while True:
            level += {"{": 1, "}": -1}.get(masked[position], 0)
            if level == 0:
                break
            position += 1
        groups[match.group(1)] = (match.start(), position + 1)
    return groups


def liberty_cells(path):
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"trial Liberty missing: {path}")
    return list(cell_groups(path.read_text(), path))


def without_cells(text, cells, note, path):
    """TEXT less the cell groups of CELLS, with NOTE added as a line of
    the header comment."""
    groups = cell_groups(text, path)
    missing = [cell for cell in cells if cell not in groups]
    if missing:
        raise MedianError(f"{path}: no cell group of {', '.join(missing)}")

    # Whole lines go with a group, and a blank line before it too, so
    # the file keeps its layout.
    for start, end in sorted((groups[cell] for cell in cells), reverse=True):
        line_start = text.rfind("\n", 0, start) + 1
        line_end = text.find("\n", end)
        if not text[line_start:start].strip() and line_end >= 0 and not text[end:line_end].strip():
            start, end = line_start, line_end + 1
            above = text.rfind("\n", 0, max(0, start - 1)) + 1
            if start > 0 and not text[above:start].strip():
                start = above
        text = text[:start] + text[end:]

    if not text.lstrip().startswith("/*"):
        raise MedianError(f"{path}: no header comment to note the left-out cells in")
    close = text.index("*/")
    line_start = text.rfind("\n", 0, close) + 1
    if text[line_start:close].strip():
        return text[:close] + f"\n * {note}\n " + text[close:]
    return text[:line_start] + f" * {note}\n" + text[line_start:]


def _group_end(masked, opening):
    level, position = 0, opening
    while True:
        level += {"{": 1, "}": -1}.get(masked[position], 0)
        if level == 0:
            return position + 1
        position += 1


def without_power(text, missed, path):
    """TEXT less the internal_power groups of MISSED {cell: {(pin, related
    pin, when)}}. On an output, every group of the related pin leaves:
    both senses of a non-unate input, the enable and disable of a
    three-state output, and an event of two outputs with the output's own
    arc share it and leave together. On an input, the hidden-power group
    of the `when` leaves."""
    cuts = []
    groups = cell_groups(text, path)
    masked = _masked(text, path)
    for cell, items in missed.items():
        if cell not in groups:
            raise MedianError(f"{path}: no cell group of {cell}")
        start, end = groups[cell]
        for pin, related, condition in sorted(items, key=str):
            found = re.compile(r'\bpin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)\s*\{')
            match = found.search(masked, start, end)
            if match is None:
                raise MedianError(f"{path}: {cell} has no pin {pin}")
            pin_end = _group_end(masked, match.end() - 1)
            taken = 0
            for group in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", masked[:pin_end]):
                if group.start() < match.end():
                    continue
                close = _group_end(masked, group.end() - 1)
                body = text[group.start():close]
                if related is not None:
                    chosen = re.search(r'related_pin\s*:\s*"' + re.escape(related) + '"', body)
                else:
                    written = re.search(r'when\s*:\s*"([^"]*)"', body)
                    chosen = (re.search(r"related_pin\s*:", body) is None and written is not None
                              and "".join(written.group(1).split()) == condition)
                if chosen:
                    line_start = text.rfind("\n", 0, group.start()) + 1
                    line_end = text.find("\n", close)
                    cuts.append((line_start, line_end + 1 if line_end >= 0 else close))
                    taken += 1
            if not taken:
                what = f"internal_power of {related}" if related else f"hidden power when {condition}"
                raise MedianError(f"{path}: {cell} pin {pin} has no {what}")
    for start, end in sorted(cuts, reverse=True):
        text = text[:start] + text[end:]
    return text


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def row_key(name, cell, corner_name):
    return f"{name}:liberty:{cell}/{corner_name}/present"


def without(errors, missed):
    """The entries of the cells that do not miss at unseen points."""
    return {cell: values for cell, values in errors.items() if cell not in missed}


def unseen_misses(path, cells):
    """{cell: [missed items]} of the cells of the trial that miss at
    unseen points, from the report of `sorrel check playback`. Every
    cell of the trial must be in it."""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"unseen-point report missing: {path}")
    try:
        report = json.loads(path.read_text())
        entries = report["cells"]
    except (ValueError, KeyError, TypeError):
        raise MedianError(f"{path}: not a report of unseen points") from None
    absent = [cell for cell in cells if cell not in entries]
    if absent:
        raise MedianError(f"{path}: no unseen points of {', '.join(absent)}")
    found = {}
    for cell in cells:
        missed = entries[cell].get("missed") if isinstance(entries[cell], dict) else None
        if not isinstance(missed, list):
            raise MedianError(f"{path}: {cell} has no list of misses")
        if missed:
            found[cell] = missed
    return found


def expected_rows(name, corner_name, outcome, counts, bound, missed=None):
    rows = {}
    for cell, items in (missed or {}).items():
        rows[row_key(name, cell, corner_name)] = (
            f"misses at unseen points, full against reduced netlists: {len(items)} figures, "
            f"first {items[0]} (see playback: rows)")
    for number, cell in enumerate(outcome.left, 1):
        count = counts[cell]
        rows[row_key(name, cell, corner_name)] = (
            f"median {count.median:.2f}% against the kit's tables at {corner_name}, "
            f"{count.beyond} of {count.entries} entries beyond {bound:g}% "
            f"(excess {count.excess}, {ordinal(number)} to leave); {SLOW}")
    return rows


def compare_rows(expected, rows, name, corner_name):
    """(to add, to remove, to reword): rows missing from the list, listed
    rows of this configuration and corner that no cell leaves by, and
    listed rows whose reason differs from the one this run gives."""
    pattern = re.compile(rf"{re.escape(name)}:liberty:[^/:]+/{re.escape(corner_name)}/present")
    listed = [key for key in rows if pattern.fullmatch(key)]
    add = {key: reason for key, reason in expected.items() if key not in rows}
    remove = [key for key in listed if key not in expected]
    reword = {key: reason for key, reason in expected.items()
              if key in rows and rows[key] != reason}
    return add, remove, reword


def rows_text(expected):
    """The rows as they stand in the list, keys in one column."""
    width = max((len(key) for key in expected), default=0)
    return "".join(f"{key:<{width}}   {reason}\n" for key, reason in sorted(expected.items()))


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def histogram(values):
    """Counts in bins of BIN_PCT up to BINS bins, and one bin beyond.
    A bin holds its upper edge, so that the first two hold exactly the
    entries within 10%."""
    counts = [0] * (BINS + 1)
    for value in values:
        counts[min(BINS, max(0, math.ceil(value / BIN_PCT) - 1))] += 1
    return counts


def histogram_text(values, title):
    counts = histogram(values)
    widest = max(counts) or 1
    lines = [title]
    for number, count in enumerate(counts):
        if number < BINS:
            label = f"{number * BIN_PCT:g} - {(number + 1) * BIN_PCT:g} %"
        else:
            label = f"> {BINS * BIN_PCT:g} %"
        bar = "#" * round(BAR * count / widest)
        lines.append(f"  {label:>12}  {count:6d}  {bar}")
    lines.append(f"  {'all':>12}  {len(values):6d}")
    return "\n".join(lines) + "\n"


def cell_table(counts, outcome):
    order = {cell: number for number, cell in enumerate(outcome.left, 1)}
    lines = [f"  {'cell':<28} {'entries':>7} {'within':>7} {'beyond':>7} {'excess':>7} "
             f"{'median':>8}  leaves"]
    for cell, count in sorted(counts.items(), key=lambda item: (-item[1].excess, item[0])):
        leaves = ordinal(order[cell]) if cell in order else "stays"
        lines.append(f"  {cell:<28} {count.entries:7d} {count.within:7d} {count.beyond:7d} "
                     f"{count.excess:7d} {count.median:7.2f}%  {leaves}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

def run(config, corner_name, trial_lib, out_path, unseen, pending_path=pending.PENDING,
        limits_path=LIMITS, reports=REPORTS, command=("signoff",), energy=None):
    """Judge the trial Liberty's kit median at the corner, leave cells out
    until it holds, and compare the leave-outs with the list of unmet
    figures. The final Liberty is written only when the stage passes, so
    that a stale list can't stand behind an up-to-date target. ENERGY,
    the report of `sorrel check power`, names the arcs whose internal
    power leaves the cells that stay."""
    if Path(out_path).resolve() == Path(trial_lib).resolve():
        raise MedianError(f"{out_path}: the final Liberty would overwrite the trial")
    bound = load_bound(limits_path)
    table = read_config(config)
    name = config_name(config, table)
    listed = pending.load(pending_path)
    cells = liberty_cells(trial_lib)

    trial = write_trial_config(config, corner_name, trial_lib, cells)
    csv_path, report_path = run_trial(trial, trial_name(config), corner_name, command)
    figure = read_figure(report_path, trial_name(config), corner_name)
    errors = read_entries(csv_path, cells)

    counts = tally(errors, bound)
    whole = library_median(errors, cells)
    if abs(whole - figure) > AGREEMENT_PCT:
        raise MedianError(f"{csv_path}: median {whole:.4f}% of the entries against "
                          f"{figure:.4f}% in {report_path}")

    # A cell that misses at unseen points leaves first, and its entries
    # leave the median with it.
    missed = unseen_misses(unseen, cells)
    outcome = leave_outs(without(errors, missed), bound)
    expected = expected_rows(name, corner_name, outcome, counts, bound, missed)
    add, remove, reword = compare_rows(expected, listed, name, corner_name)

    # Reports
    values = [value for cell in cells for value in errors[cell]]
    summary = (f"Kit median at {corner_name} of the trial run {trial} ({csv_path})\n"
               f"Library median {whole:.3f}% over {len(values)} entries "
               f"(signoff {figure:.3f}%), bound {bound:g}%\n"
               + "".join(f"  {cell} left out first, for {len(items)} misses at unseen points\n"
                         for cell, items in missed.items())
               + (f"  without them {outcome.median:.3f}%\n" if missed else "")
               + cell_table(counts, outcome))
    for number, (cell, median) in enumerate(outcome.steps, 1):
        summary += f"  after {ordinal(number)} leave-out, {cell}: {median:.3f}%\n"
    summary += "\n" + histogram_text(values, f"Error of every entry against the kit's tables "
                                             f"at {corner_name}, trial run {trial}")
    summary += (f"\nRows of {pending_path} that this run gives\n"
                + (rows_text(expected) or "  none\n"))
    files.write(Path(reports) / "median.txt", summary)
    print(summary, end="")
    files.write_json(Path(reports) / "median.json", {
        "config": str(config), "corner": corner_name, "trial_liberty": str(trial_lib),
        "trial_config": str(trial), "entries_csv": str(csv_path), "bound_pct": bound,
        "cells": {cell: {"entries": count.entries, "within": count.within,
                         "beyond": count.beyond, "excess": count.excess,
                         "median_pct": count.median} for cell, count in counts.items()},
        "library": {"entries": len(values), "median_pct": whole,
                    "signoff_median_pct": figure, "median_without_unseen_misses_pct": outcome.median},
        "steps": [{"cell": cell, "median_pct": median} for cell, median in outcome.steps],
        "left_out": list(missed) + outcome.left, "unseen_misses": missed,
        "holds": outcome.holds,
        "histogram": {"bin_pct": BIN_PCT, "counts": histogram(values)},
        "pending": {"expected": expected, "add": add, "remove": remove, "reword": reword}})

    # Verdict
    ok = True
    if not outcome.holds:
        print(f"FAIL median {corner_name}: {outcome.final:.3f}% with every cell of some "
              f"excess left out (bound {bound:g}%)")
        ok = False
    for key, reason in add.items():
        print(f"FAIL {key}: left out but not in {pending_path}; add the row\n  {key}   {reason}")
        ok = False
    for key, reason in reword.items():
        print(f"FAIL {key}: listed in {pending_path} as\n  {listed[key]}\n"
              f"but this run gives\n  {reason}")
        ok = False
    for key in remove:
        cell = key.split(":", 2)[2].split("/")[0]
        where = "stays in the library" if cell in cells else "is not in the trial Liberty"
        print(f"FAIL {key}: listed in {pending_path} but the cell {where}; remove the row")
        ok = False
    if not ok:
        print(f"median {corner_name}: {out_path} not written")
        return False

    note = (f"Cells left out for the kit median at {corner_name}: "
            f"{', '.join(outcome.left) or 'none'} (trial run {trial}).")
    if missed:
        note += f" Left out for misses at unseen points: {', '.join(missed)}."
    left = list(missed) + outcome.left
    if len(left) == len(cells):
        print(f"FAIL median {corner_name}: every cell of {trial_lib} is left out")
        return False
    text = without_cells(Path(trial_lib).read_text(), left, note, trial_lib)
    if energy is not None:
        from .powercheck import missed_arcs
        arcs = {cell: pins for cell, pins in missed_arcs(energy).items() if cell not in left}
        text = without_power(text, arcs, trial_lib)
        for cell, pins in sorted(arcs.items()):
            print(f"median {corner_name}: internal power of {cell} "
                  + ", ".join(f"{related} to {pin}" if related else f"{pin} when {condition}"
                              for pin, related, condition in sorted(pins, key=str))
                  + f" left out for energy misses ({energy})")
    files.write(out_path, text)
    print(f"median {corner_name}: {out_path} written with {len(cells) - len(left)} "
          f"of {len(cells)} cells")
    return True

# ----------------------------------------------------------------------
# variants.py  Kit median of three netlists of each cell
# ----------------------------------------------------------------------

import re
import statistics
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import files, kit, median, netlist

OUT     = Path("build/variants")
REPORTS = Path("build/reports")
CONFIG  = Path("signoff/library.toml")

# Devices the plain netlist may hold, and their parameters. The kit writes
# w and l with the suffix u (w=650000u), which the device models read as
# micrometres because they set `.option scale=1.0u`.
DEVICE     = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")
PARAMETERS = ("w", "l")
SIZE_UM    = (0.1, 100.0)


class VariantError(RuntimeError):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    netlists: Path


def variants(extracted=Path("build/extracted"), out=OUT):
    return [Variant("rc", "corrected RC", Path(extracted)),
            Variant("c-only", "C-only", Path(extracted) / "c-only"),
            Variant("plain", "plain", Path(out) / "plain")]


# ----------------------------------------------------------------------
# Plain netlist
# ----------------------------------------------------------------------

def _cards(path):
    """(line number, words) of each card, continuation lines joined."""
    try:
        return [(number, card.split()) for number, card in netlist._cards(path)]
    except netlist.NetlistError as error:
        raise VariantError(str(error)) from None


def kit_subckt(cell, source):
    """Ports and device cards of the cell's .subckt in the kit's SPICE
    file, with w and l in micrometres."""
    source = Path(source)
    name = kit.full_name(cell)
    if not source.is_file():
        raise VariantError(f"{source}: kit SPICE file missing, so {name} has no plain netlist")
    cards = _cards(source)
    starts = [index for index, (_, words) in enumerate(cards)
              if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name]
    if not starts:
        raise VariantError(f"{source}: no .subckt of {name}")
    if len(starts) > 1:
        raise VariantError(f"{source}: {len(starts)} .subckt of {name}, expected one")

    first, words = cards[starts[0]]
    ports = words[2:]
    if not ports:
        raise VariantError(f"{source}:{first}: .subckt {name} has no ports")
    devices = []
    for number, words in cards[starts[0] + 1:]:
        where = f"{source}:{number}: {name}"
        head = words[0].lower()
        if head == ".ends":
            break
        if head.startswith("."):
            raise VariantError(f"{where}: control card '{words[0]}' before .ends")
        devices.append(_device(words, where, ports))
    else:
        raise VariantError(f"{source}:{first}: .subckt {name} never ends")
    if not devices:
        raise VariantError(f"{source}:{first}: .subckt {name} has no device")
    return ports, devices


def _device(words, where, ports):
    if words[0][0].lower() != "x" or len(words) != 6 + len(PARAMETERS):
        raise VariantError(f"{where}: cannot read the card '{' '.join(words)}' as a transistor "
                           f"with {', '.join(PARAMETERS)}")
    model = words[5]
    if not DEVICE.fullmatch(model):
        raise VariantError(f"{where}: {words[0]} is a '{model}', not a transistor of the kit")
    sizes = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if key.lower() not in PARAMETERS or key.lower() in sizes or not text:
            raise VariantError(f"{where}: {words[0]} has the parameter '{word}'; the decks take "
                               f"{' and '.join(PARAMETERS)} once each")
        try:
            size = netlist.value(text, where)
        except netlist.NetlistError:
            raise VariantError(f"{where}: {words[0]} {key}='{text}' is not a number") from None
        if not SIZE_UM[0] <= size <= SIZE_UM[1]:
            raise VariantError(f"{where}: {words[0]} {key}={text} is {size:g} um, outside "
                               f"{SIZE_UM[0]:g} to {SIZE_UM[1]:g} um")
        sizes[key.lower()] = size
    return words[0], words[1:5], model, sizes


def plain_text(cell, source):
    name = kit.full_name(cell)
    ports, devices = kit_subckt(cell, source)
    lines = [f"* Plain netlist of {name}, no parasitics",
             f"* Devices of the .subckt {name} in the kit's SPICE file {Path(source).resolve()}.",
             "* The kit writes w and l with the suffix u, micrometres under the models'",
             "* .option scale=1.0u. They are written here in plain micrometres, as in the",
             "* extracted netlists. The kit gives no diffusion areas or perimeters.",
             "",
             f".subckt {name} {' '.join(ports)}"]
    for label, nodes, model, sizes in devices:
        values = " ".join(f"{key}={sizes[key]:.6g}" for key in PARAMETERS)
        lines.append(f"{label} {' '.join(nodes)} {model} {values}")
    lines += [".ends", ""]
    return "\n".join(lines)


def write_plain(cell, out_dir, source=None):
    source = source or kit.spice_file()
    path = Path(out_dir) / f"{kit.full_name(cell)}.spice"
    return files.write(path, plain_text(cell, source))


# ----------------------------------------------------------------------
# Run label and reference keys
# ----------------------------------------------------------------------

def run_label(folder="."):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise VariantError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    dirty = bool(git("status", "--porcelain", "--untracked-files=no").strip())
    return {"commit": commit, "dirty": dirty,
            "text": f"{commit} ({'dirty tree' if dirty else 'clean tree'})"}


def read_keys(path):
    """{cell: {(arc, timing_type, table, index): [error, %]}} of the delay
    and slew entries of signoff's reference CSV."""
    try:
        entries = median.reference_entries(path)
    except median.MedianError as error:
        raise VariantError(str(error)) from None
    keys = {}
    for _, row, own, kit in entries:
        key = (row[1], row[2], row[3], row[4])
        keys.setdefault(row[0], {}).setdefault(key, []).append(median.error_pct(own, kit))
    return keys


def same_points(results, cells):
    """Notes on the cells whose reference keys differ between variants,
    with each variant's median at the keys that every variant holds."""
    notes = []
    for cell in cells:
        held = [(result, Counter({key: len(values) for key, values in result.keys[cell].items()}))
                for result in results if cell in result.keys]
        if len(held) < 2 or all(keys == held[0][1] for _, keys in held[1:]):
            continue
        common = held[0][1]
        for _, keys in held[1:]:
            common = common & keys
        counts = ", ".join(f"{result.name} {sum(keys.values())}" for result, keys in held)
        note = (f"{kit.short_name(cell)}: reference keys differ between variants "
                f"({counts} entries, {sum(common.values())} at keys all share)")
        if common:
            shared = []
            for result, _ in held:
                values = [value for key, count in common.items()
                          for value in result.keys[cell][key][:count]]
                shared.append(f"{result.name} {statistics.median(values):.2f}%")
            note += f", medians there: {', '.join(shared)}"
        notes.append(note)
    return notes


def grids(report):
    """{cell: {arc: (slews, loads)}} of a characterisation report."""
    found = {}
    for cell, entry in report.get("cells", {}).items():
        for arc, item in entry.get("arcs", {}).items():
            found.setdefault(cell, {})[arc] = (tuple(item.get("slews_ps", ())),
                                               tuple(item.get("loads_ff", ())))
    return found


def _top_load(arcs):
    return max((max(loads, default=0.0) for _, loads in arcs.values()), default=0.0)


def grid_notes(results, cells):
    """Notes on the cells whose table grids differ between variants. The
    index of signoff's reference entries counts points of each Liberty's
    own tables, so under different grids one index is not one point."""
    notes = []
    for cell in cells:
        held = [result for result in results if cell in result.grids]
        if len(held) < 2:
            continue
        arcs = sorted(set().union(*(result.grids[cell] for result in held)))
        differ = [arc for arc in arcs
                  if len({result.grids[cell].get(arc) for result in held}) > 1]
        if differ:
            tops = ", ".join(f"{result.name} {_top_load(result.grids[cell]):g} fF"
                             for result in held)
            notes.append(f"{kit.short_name(cell)}: slew or load grids differ between variants in "
                         f"{len(differ)} of {len(arcs)} arcs, so an index is not the same point "
                         f"in each (largest load {tops})")
    return notes


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

@dataclass
class Result:
    name: str
    title: str
    counts: dict = field(default_factory=dict)      # full cell name: median.Count
    failed: dict = field(default_factory=dict)      # full cell name: reason
    keys: dict = field(default_factory=dict)        # full cell name: {key: errors}
    grids: dict = field(default_factory=dict)       # full cell name: {arc: (slews, loads)}
    library: float = None                           # median over every cell's entries
    entries: int = 0
    notes: list = field(default_factory=list)       # failures of the variant as a whole
    paths: dict = field(default_factory=dict)

    @property
    def ok(self):
        return not self.failed and not self.notes


WIDTH = 18


def _cell_slot(result, cell):
    if cell in result.failed or cell not in result.counts:
        return f"{'FAILED':>{WIDTH}}"
    count = result.counts[cell]
    return f"{count.median:>9.2f}% {count.entries:>7d}"


def _library_slot(result, cells):
    if result.library is None or any(cell in result.failed or cell not in result.counts
                                     for cell in cells):
        return f"{'FAILED':>{WIDTH}}"
    return f"{result.library:>9.2f}% {result.entries:>7d}"


def table_text(results, cells, label, corner_name, point_notes=()):
    cells = [kit.full_name(cell) for cell in cells]
    lines = [f"Kit median of each netlist variant at {corner_name}, run {label['text']}",
             "Median over the delay and slew entries of |own - kit| / kit, and the entry count",
             "",
             f"  {'cell':<12}" + "".join(f"  {result.title:>{WIDTH}}" for result in results),
             f"  {'':<12}" + "".join(f"  {'median':>10} {'entries':>7}" for _ in results)]
    for cell in cells:
        lines.append(f"  {kit.short_name(cell):<12}"
                     + "".join(f"  {_cell_slot(result, cell)}" for result in results))
    lines.append(f"  {'library':<12}"
                 + "".join(f"  {_library_slot(result, cells)}" for result in results))

    notes = []
    for result in results:
        for cell in cells:
            if cell in result.failed:
                notes.append(f"{result.title}, {kit.short_name(cell)}: FAILED, "
                             f"{result.failed[cell]}")
            elif cell not in result.counts:
                notes.append(f"{result.title}, {kit.short_name(cell)}: FAILED, no entries")
        notes += [f"{result.title}: FAILED, {note}" for note in result.notes]
        if result.library is not None and _library_slot(result, cells).strip() == "FAILED":
            notes.append(f"{result.title}: library median of the {len(result.counts)} cells "
                         f"with entries {result.library:.2f}% over {result.entries} entries")
    notes += list(point_notes)
    if not point_notes:
        notes.append("Every cell's entries are compared at the same (arc, timing type, table, "
                     "index) keys and table grids in every variant that holds it.")
    lines += ["", "Notes"] + [f"  {note}" for note in notes]
    return "\n".join(lines) + "\n"


def table_json(results, cells, label, corner_name, point_notes=()):
    cells = [kit.full_name(cell) for cell in cells]
    data = {"run": {"commit": label["commit"], "dirty": label["dirty"]},
            "corner": corner_name, "cells": cells, "variants": {},
            "same_points": {"hold": not point_notes, "notes": list(point_notes)}}
    for result in results:
        entry = {"title": result.title, **{key: str(path) for key, path in result.paths.items()},
                 "cells": {}, "failures": list(result.notes)}
        for cell in cells:
            if cell in result.failed or cell not in result.counts:
                entry["cells"][cell] = {"failed": result.failed.get(cell, "no entries")}
            else:
                count = result.counts[cell]
                entry["cells"][cell] = {"median_pct": count.median, "entries": count.entries,
                                        "within": count.within, "beyond": count.beyond}
        whole = _library_slot(result, cells).strip() != "FAILED"
        entry["library"] = ({"median_pct": result.library, "entries": result.entries} if whole
                            else {"failed": "not every cell has entries",
                                  "median_pct_of_cells_with_entries": result.library,
                                  "entries": result.entries})
        data["variants"][result.name] = entry
    return data


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

def _characterise(variant, cells, corner_name, liberty, jobs, result, grid_report=None):
    """Characterise the cells whose netlists exist, on the grids of the
    characterisation report GRID_REPORT when given. Returns the full names
    of the cells that the Liberty holds."""
    from . import flow
    ready = []
    for cell in cells:
        path = variant.netlists / f"{kit.full_name(cell)}.spice"
        if cell in result.failed:
            continue
        if not path.is_file():
            result.failed[cell] = f"netlist not found: {path}"
            continue
        ready.append(cell)
    if not ready:
        return []

    report_path = Path(liberty).with_suffix(".json")
    report_path.unlink(missing_ok=True)
    Path(liberty).unlink(missing_ok=True)
    try:
        ok = flow.characterise(ready, corner_name, liberty, jobs, variant.netlists, grid_report)
    except Exception as error:
        for cell in ready:
            result.failed[cell] = f"characterisation stopped: {type(error).__name__}: {error}"
        return []
    try:
        report = files.read_json(report_path, VariantError, "characterisation report")
    except VariantError as error:
        for cell in ready:
            result.failed[cell] = str(error)
        return []
    for cell, reason in report.get("failed", {}).items():
        result.failed[cell] = f"characterisation: {reason}"
    written = report.get("written", [])
    result.grids = grids(report)
    for cell in ready:
        if cell not in written and cell not in result.failed:
            result.failed[cell] = f"not written to {liberty}"
    if not ok and not report.get("failed"):
        result.notes.append(f"constraints against the kit's tables failed, see "
                            f"{Path(liberty).with_name('constraints.txt')}")
    return written


def _trial(variant, config, corner_name, liberty, out_dir, command, bound, result):
    cells = median.liberty_cells(liberty)
    table = median.trial_config(config, corner_name, liberty, cells)
    table["name"] = f"variants-{variant.name}"
    table["library"]["netlist"] = (variant.netlists / "{cell}.spice").as_posix()
    target = Path(out_dir) / variant.name / corner_name / f"{table['name']}.toml"
    title = f"{target.name}  Trial sign-off of the {variant.title} netlists"
    files.write(target, median.toml_text(table, title))
    result.paths["trial_config"] = target

    csv_path, report_path = median.run_trial(target, table["name"], corner_name, command)
    result.paths["entries_csv"] = csv_path
    figure = median.read_figure(report_path, table["name"], corner_name)
    keys = read_keys(csv_path)
    held = [cell for cell in cells if cell in keys]
    for cell in cells:
        if cell not in keys:
            result.failed[cell] = f"no delay or slew entry in {csv_path}"
    errors = median.read_entries(csv_path, held)
    result.keys = {cell: keys[cell] for cell in held}
    result.counts = median.tally(errors, bound)
    result.library = median.library_median(errors, held)
    result.entries = sum(len(values) for values in errors.values())
    if abs(result.library - figure) > median.AGREEMENT_PCT:
        result.notes.append(f"median {result.library:.4f}% of the entries against signoff's "
                            f"{figure:.4f}% in {report_path}")


def run(cells, corner_name, jobs, config=CONFIG, out_dir=OUT, reports=REPORTS,
        extracted=Path("build/extracted"), source=None, command=("signoff",)):
    """Characterise the cells from each variant's netlists, judge each
    trial Liberty against the kit's tables and write the table. Returns
    False when a cell or a variant failed."""
    label = run_label()
    bound = median.load_bound()
    full = [kit.full_name(cell) for cell in cells]
    results = []
    grid_report, gridded = None, set()

    for variant in variants(extracted, out_dir):
        result = Result(variant.name, variant.title, paths={"netlists": variant.netlists})
        results.append(result)
        print(f"variants: {variant.title} netlists in {variant.netlists}")

        # Plain netlists from the kit
        if variant.name == "plain":
            for cell in full:
                try:
                    write_plain(cell, variant.netlists, source)
                except (VariantError, kit.KitError) as error:
                    result.failed[cell] = str(error)
                    print(f"FAIL variants plain {kit.short_name(cell)}: {error}", file=sys.stderr)

        # Grids of the corrected RC netlists
        if grid_report is not None:
            result.paths["grids"] = grid_report
            for cell in full:
                if cell not in gridded:
                    result.failed.setdefault(cell, f"no grid, because the corrected RC "
                                                   f"characterisation did not write the cell")

        liberty = Path(out_dir) / variant.name / corner_name / f"sorrel_{corner_name}.lib"
        result.paths["liberty"] = liberty
        written = _characterise(variant, full, corner_name, liberty, jobs, result, grid_report)
        if variant.name == "rc":
            grid_report, gridded = liberty.with_suffix(".json"), set(written)
        if not written:
            result.notes.append("no cell was characterised")
            continue
        try:
            _trial(variant, config, corner_name, liberty, out_dir, command, bound, result)
        except (median.MedianError, VariantError) as error:
            result.notes.append(f"trial sign-off: {error}")
            for cell in written:
                result.failed.setdefault(cell, "trial sign-off failed")

    # Reports
    notes = same_points(results, full) + grid_notes(results, full)
    text = table_text(results, full, label, corner_name, notes)
    files.write(Path(reports) / "variants.txt", text)
    files.write_json(Path(reports) / "variants.json",
                     table_json(results, full, label, corner_name, notes))
    print(text, end="")

    ok = all(result.ok for result in results)
    if not ok:
        print("FAIL variants: a cell or a variant failed, see "
              f"{Path(reports) / 'variants.txt'}", file=sys.stderr)
    return ok

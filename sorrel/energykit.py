# ----------------------------------------------------------------------
# energykit.py  Internal energy against the kit's tables
# ----------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from . import files, kit
from . import limits as limits_file
from .characterise import grid
from .characterise.header import HeaderError, _text, cell_group, read_header
from .median import BIN_PCT, BINS, MedianError, cell_groups, histogram, histogram_text

FEMTO  = 1e-15
REPORT = "energy_kit"
EDGES  = ("rise_power", "fall_power")

# A kit point this close to the end of our index, relative, is taken at
# the end. The same load written in other units can differ in the last
# bit, and a point lost that way would not be an extrapolation.
EDGE = 1e-9


class EnergyKitError(RuntimeError):
    pass


def load_floor(path=limits_file.LIMITS):
    """The least kit energy that a relative error is taken over, J."""
    try:
        floor = limits_file.section("power", ("kit_floor_fj",), path)["kit_floor_fj"]
    except limits_file.LimitsError as error:
        raise EnergyKitError(str(error)) from None
    if floor <= 0.0:
        raise EnergyKitError(f"{path}: [power] kit_floor_fj = {floor} is not positive")
    return floor * FEMTO


def error_pct(own, kit_value, floor):
    """Signed error of OWN against the kit, in percent of the kit value
    or of FLOOR where the kit value is smaller. A rise plus fall of the
    kit near zero would otherwise turn a few aJ into hundreds of percent."""
    return (own - kit_value) / max(abs(kit_value), floor) * 100.0


# ----------------------------------------------------------------------
# Tables and groups
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple      # input slews, s
    index_2: tuple      # loads, F; empty on an input pin
    values: tuple       # rows of energy, J; one row on an input pin

    def at(self, slew, load=None):
        """Value at the point, or None where the point lies outside the
        index. Never extrapolated."""
        x = _inside(self.index_1, slew)
        if x is None:
            return None
        if not self.index_2:
            flat = [[value, value] for value in self.values[0]]
            return grid.bilinear(self.index_1, (0.0, 1.0), flat, x, 0.0)
        y = _inside(self.index_2, load)
        if y is None:
            return None
        return grid.bilinear(self.index_1, self.index_2, self.values, x, y)


@dataclass(frozen=True)
class Group:
    pin: str
    related_pin: str    # empty on an input pin
    when: str           # empty without one
    rise: Table
    fall: Table

    @property
    def name(self):
        text = f"{self.pin} from {self.related_pin}" if self.related_pin else self.pin
        return text + (f" when {self.when}" if self.when else "")


def _inside(index, value):
    low, high = index[0], index[-1]
    if value < low - EDGE * abs(low) or value > high + EDGE * abs(high):
        return None
    return min(max(value, low), high)


def _numbers(table, name, where):
    """Rows of numbers of a table attribute, one row per quoted string.
    Parsed here rather than by the reader's arrays, so that rows of
    unequal length reach the shape check with their counts."""
    items = table.get(name)
    items = items if isinstance(items, list) else [items]
    rows = []
    for item in items:
        row = []
        for word in _text(item).split(","):
            try:
                row.append(float(word))
            except ValueError:
                raise EnergyKitError(f"{where}: {name} does not parse at '{word.strip()}'") from None
        rows.append(row)
    if not all(math.isfinite(value) for row in rows for value in row):
        raise EnergyKitError(f"{where}: {name} holds a value that is not a finite number")
    return rows


def _index(table, name, scale, where):
    rows = _numbers(table, name, where)
    if len(rows) != 1 or len(rows[0]) < 2:
        raise EnergyKitError(f"{where}: {name} is not one list of two or more points")
    values = tuple(value * scale for value in rows[0])
    if any(b <= a for a, b in zip(values, values[1:])):
        raise EnergyKitError(f"{where}: {name} is not increasing")
    return values


def read_table(table, where, time, load, energy):
    """One rise_power or fall_power table in seconds, farads and joules.
    An index is read from the table only, never from its template."""
    if table.get("index_1") is None:
        raise EnergyKitError(f"{where}: no index_1")
    if table.get("values") is None:
        raise EnergyKitError(f"{where}: no values")
    if table.get("index_3") is not None:
        raise EnergyKitError(f"{where}: a third index outside a two-output group")
    index_1 = _index(table, "index_1", time, where)
    index_2 = () if table.get("index_2") is None else _index(table, "index_2", load, where)
    rows = _numbers(table, "values", where)

    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise EnergyKitError(f"{where}: values are {len(rows)} rows of "
                             f"{sorted({len(row) for row in rows})}, index is "
                             f"{len(index_1)} by {len(index_2) or 1}")
    values = tuple(tuple(value * energy for value in row) for row in rows)
    return Table(index_1, index_2, values)


def read_groups(path, cell, header):
    """(groups, two_output): every internal_power group of the pins of
    CELL, and the count of groups of a two-output event
    (equal_or_opposite_output), which have no counterpart in the kit and
    are not read."""
    try:
        found = cell_group(path, cell)
    except HeaderError as error:
        raise EnergyKitError(str(error)) from None
    time = header.scale["time_unit"]
    load = header.capacitance_scale
    energy = load * header.scale["voltage_unit"] ** 2

    groups, two_output = [], 0
    for pin in found.get_groups("pin"):
        if len(pin.args) != 1:
            raise EnergyKitError(f"{path}: {cell} has a pin group of {len(pin.args)} names")
        name = _text(pin.args[0])
        for power in pin.get_groups("internal_power"):
            related = _text(power.get("related_pin") or "")
            when = "".join(_text(power.get("when") or "").split())
            where = f"{path}: {cell} pin {name} internal_power" + (
                f" from {related}" if related else "") + (f" when {when}" if when else "")
            if power.get("equal_or_opposite_output") is not None:
                two_output += 1
                continue
            tables = []
            for edge in EDGES:
                items = power.get_groups(edge)
                if len(items) != 1:
                    raise EnergyKitError(f"{where}: {len(items)} {edge} tables, expected one")
                tables.append(read_table(items[0], f"{where} {edge}", time, load, energy))
            rise, fall = tables
            if bool(rise.index_2) != bool(fall.index_2):
                raise EnergyKitError(f"{where}: rise_power and fall_power differ in dimension")
            groups.append(Group(name, related, when, rise, fall))
    return groups, two_output


def matches(own, kit_group):
    """Whether our group OWN stands for the kit's group: the same pin and
    related pin, and the same `when` where both carry one."""
    if (own.pin, own.related_pin) != (kit_group.pin, kit_group.related_pin):
        return False
    return not (own.when and kit_group.when) or own.when == kit_group.when


# ----------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------

class Row(NamedTuple):
    cell: str
    pin: str
    related_pin: str
    when: str
    slew_ns: float
    load_pf: float | None   # None on an input pin
    own_fj: float
    kit_fj: float
    error_pct: float


@dataclass
class Account:
    outside: int = 0                                    # kit points beyond our index
    unmatched_kit: list = field(default_factory=list)   # kit groups with no own group
    unmatched_own: list = field(default_factory=list)   # own groups with no kit group
    shared: list = field(default_factory=list)          # kit groups met by several own groups
    two_output: int = 0


def kit_points(group, where):
    """[(slew, load, rise + fall)] at every point of the kit's group."""
    rise, fall = group.rise, group.fall
    if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
        raise EnergyKitError(f"{where}: rise_power and fall_power of {group.name} have "
                             f"different indices, and rise plus fall needs one")
    loads = rise.index_2 or (None,)
    points = []
    for i, slew in enumerate(rise.index_1):
        for j, load in enumerate(loads):
            k = j if rise.index_2 else i
            row = i if rise.index_2 else 0
            points.append((slew, load, rise.values[row][k] + fall.values[row][k]))
    return points


def compare_cell(cell, own_path, own_header, kit_path, kit_header, floor):
    """(rows, account) of one cell."""
    own_groups, two_output = read_groups(own_path, cell, own_header)
    kit_groups, _ = read_groups(kit_path, cell, kit_header)
    if not own_groups and not two_output:
        raise EnergyKitError(f"{own_path}: {cell} has no internal_power group")
    if not kit_groups:
        raise EnergyKitError(f"{kit_path}: {cell} has no internal_power group")

    rows, account = [], Account(two_output=two_output)
    used = set()
    for kit_group in kit_groups:
        points = kit_points(kit_group, kit_path)
        partners = [own for own in own_groups if matches(own, kit_group)]
        if not partners:
            account.unmatched_kit.append(kit_group.name)
            continue
        if len(partners) > 1:
            account.shared.append(f"{kit_group.name}: {', '.join(own.name for own in partners)}")
        for own in partners:
            used.add(id(own))
            if bool(own.rise.index_2) != bool(kit_group.rise.index_2):
                raise EnergyKitError(f"{own_path}: {cell} {own.name} has "
                                     f"{2 if own.rise.index_2 else 1} indices, the kit's "
                                     f"{kit_group.name} {2 if kit_group.rise.index_2 else 1}")
            for slew, load, kit_value in points:
                rise, fall = own.rise.at(slew, load), own.fall.at(slew, load)
                if rise is None or fall is None:
                    account.outside += 1
                    continue
                value = rise + fall
                rows.append(Row(cell, own.pin, own.related_pin, own.when or kit_group.when,
                                slew * 1e9, None if load is None else load * 1e12,
                                value / FEMTO, kit_value / FEMTO,
                                error_pct(value, kit_value, floor)))
    account.unmatched_own = [own.name for own in own_groups if id(own) not in used]
    if not rows:
        raise EnergyKitError(f"{own_path}: {cell} has no point to compare with the kit "
                             f"({account.outside} outside our index, kit groups without a "
                             f"counterpart: {', '.join(account.unmatched_kit) or 'none'})")
    return rows, account


def entries(own_lib, kit_lib, cells, floor):
    """(rows, accounts): a row for every point of every internal_power
    group of the kit's Liberty that has a counterpart in ours, and the
    account of each cell.

    Each entry is rise_power plus fall_power, ours and the kit's. The
    kit sets switching_power_split_model, so its rise and fall tables
    carry plus and minus half of C_L VDD^2, and only the sum of the two
    is free of that convention. Our tables are interpolated bilinearly
    at the kit's index point, and a point beyond our index is left out
    and counted. Input-pin groups are compared on their one index.

    A group of ours stands for a kit group of the same pin and related
    pin, with the same `when` where both carry one. Where one side
    carries a `when` and the other none, every such pair is compared, so
    our groups of several side states each meet the kit's single group,
    and the row names the `when` of whichever side has one. Groups on
    either side with no counterpart are counted and not compared.

    The error is (own - kit) / max(|kit|, FLOOR), in percent."""
    own_lib, kit_lib = Path(own_lib), Path(kit_lib)
    for path, what in ((own_lib, "Liberty"), (kit_lib, "kit's Liberty")):
        if not path.is_file():
            raise EnergyKitError(f"{what} missing: {path}")
    if not cells:
        raise EnergyKitError(f"{own_lib}: no cell to compare")
    try:
        own_header, kit_header = read_header(own_lib), read_header(kit_lib)
    except HeaderError as error:
        raise EnergyKitError(str(error)) from None

    rows, accounts = [], {}
    for cell in cells:
        found, accounts[cell] = compare_cell(cell, own_lib, own_header, kit_lib, kit_header,
                                             floor)
        rows += found
    return rows, accounts


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

@dataclass
class Figure:
    entries: int
    median_abs_pct: float
    median_signed_pct: float
    worst: Row              # greatest |error|


def figure(rows):
    if not rows:
        raise EnergyKitError("no entry to take a median of")
    errors = [row.error_pct for row in rows]
    worst = max(rows, key=lambda row: abs(row.error_pct))
    return Figure(len(rows), statistics.median(abs(value) for value in errors),
                  statistics.median(errors), worst)


def figures(rows):
    """({cell: Figure}, Figure of the library)."""
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row.cell, []).append(row)
    return {cell: figure(found) for cell, found in by_cell.items()}, figure(rows)


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def point_text(row):
    load = "" if row.load_pf is None else f", {row.load_pf:g} pF"
    return (f"{row.pin}" + (f" from {row.related_pin}" if row.related_pin else "")
            + (f" when {row.when}" if row.when else "") + f" at {row.slew_ns:g} ns{load}")


def summary_text(rows, accounts, own_lib, kit_lib, label, floor):
    per_cell, library = figures(rows)
    lines = [f"Internal energy against the kit's tables, {label}",
             f"Liberty        {own_lib}",
             f"Kit's Liberty  {kit_lib}",
             "Each entry is rise_power + fall_power of one group at one index point of the kit's",
             f"table, error = (own - kit) / max(|kit|, {floor / FEMTO:g} fJ).",
             "",
             f"  {'cell':<28} {'entries':>7} {'outside':>7} {'|error|':>8} {'signed':>8}  worst"]
    for cell in sorted(per_cell):
        item, account = per_cell[cell], accounts[cell]
        lines.append(f"  {cell:<28} {item.entries:7d} {account.outside:7d} "
                     f"{item.median_abs_pct:7.2f}% {item.median_signed_pct:+7.2f}%  "
                     f"{item.worst.error_pct:+.1f}% {point_text(item.worst)}")
    outside = sum(account.outside for account in accounts.values())
    lines.append(f"  {'library':<28} {library.entries:7d} {outside:7d} "
                 f"{library.median_abs_pct:7.2f}% {library.median_signed_pct:+7.2f}%  "
                 f"{library.worst.error_pct:+.1f}% {library.worst.cell} "
                 f"{point_text(library.worst)}")

    # Groups left out or compared more than once
    notes = []
    for cell in sorted(accounts):
        account = accounts[cell]
        notes += [f"  {cell}: kit's {name} has no own group" for name in account.unmatched_kit]
        notes += [f"  {cell}: own {name} has no kit group" for name in account.unmatched_own]
        notes += [f"  {cell}: kit's {item}, each compared" for item in account.shared]
        if account.two_output:
            notes.append(f"  {cell}: {account.two_output} two-output groups "
                         f"(equal_or_opposite_output) not compared")
    if notes:
        lines += ["", "Groups"] + notes
    text = "\n".join(lines) + "\n\n"
    return text + histogram_text([abs(row.error_pct) for row in rows],
                                 f"|error| of every entry, {label}")


def histogram_figure(rows, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    counts = histogram([abs(row.error_pct) for row in rows])
    names = [f"{k * BIN_PCT:g}-{(k + 1) * BIN_PCT:g}" for k in range(BINS)]
    names.append(f">{BINS * BIN_PCT:g}")
    result, axes = plt.subplots(figsize=(8, 4.5))
    axes.bar(range(len(counts)), counts, 0.8)
    axes.set_xticks(range(len(counts)), names, rotation=45, ha="right")
    axes.set_xlabel("|error| of rise + fall against the kit (%)")
    axes.set_ylabel("entries")
    axes.set_title(f"Internal energy against the kit, {label}")
    result.tight_layout()
    return result


def report_data(rows, accounts, own_lib, kit_lib, label, floor):
    per_cell, library = figures(rows)

    def entry(item, account=None):
        data = {"entries": item.entries, "median_abs_pct": item.median_abs_pct,
                "median_signed_pct": item.median_signed_pct, "worst": item.worst._asdict()}
        if account is not None:
            data.update(outside=account.outside, unmatched_kit=account.unmatched_kit,
                        unmatched_own=account.unmatched_own, shared=account.shared,
                        two_output=account.two_output)
        return data

    return {"label": label, "liberty": str(own_lib), "kit_liberty": str(kit_lib),
            "floor_fj": floor / FEMTO,
            "cells": {cell: entry(item, accounts[cell]) for cell, item in per_cell.items()},
            "library": entry(library),
            "histogram": {"bin_pct": BIN_PCT,
                          "counts": histogram([abs(row.error_pct) for row in rows])},
            "rows": [row._asdict() for row in rows]}


def liberty_names(path):
    path = Path(path)
    if not path.is_file():
        raise EnergyKitError(f"Liberty missing: {path}")
    try:
        return list(cell_groups(path.read_text(errors="replace"), path))
    except MedianError as error:
        raise EnergyKitError(str(error)) from None


# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

def run(own_lib, out_dir, label, corner_name="tt", cells=None, kit_lib=None,
        limits_path=limits_file.LIMITS):
    """Compare the internal energy of OWN_LIB with the kit's Liberty of
    the corner and write energy_kit.json, .txt and .png into OUT_DIR.
    The figure is reported and judged by no bound, so this fails only
    where the comparison can't be made. Returns the library's Figure."""
    from .report import write_figure

    floor = load_floor(limits_path)
    kit_lib = Path(kit_lib) if kit_lib else kit.liberty_file(corner_name)
    cells = list(cells) if cells else liberty_names(own_lib)
    if not label.strip():
        raise EnergyKitError("the run needs a label to name it")

    rows, accounts = entries(own_lib, kit_lib, cells, floor)
    text = summary_text(rows, accounts, own_lib, kit_lib, label, floor)
    out_dir = Path(out_dir)
    files.write(out_dir / f"{REPORT}.txt", text)
    files.write_json(out_dir / f"{REPORT}.json",
                     report_data(rows, accounts, own_lib, kit_lib, label, floor))
    write_figure(out_dir / f"{REPORT}.png", histogram_figure(rows, label))
    print(text, end="")
    return figures(rows)[1]

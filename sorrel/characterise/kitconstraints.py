# ----------------------------------------------------------------------
# kitconstraints.py  Constraints against the kit's tables
# ----------------------------------------------------------------------

import statistics
from pathlib import Path

from .. import files, kit
from . import grid
from .header import HeaderError, _text, cell_group, read_header

# Bins of the difference histogram, ps
BIN_PS   = 25.0
BIN_EDGE = 200.0


class KitConstraintError(RuntimeError):
    pass


def kit_tables(path, cell, header):
    """{(pin, timing_type): {table: (index_1, index_2 or None, rows)}} of
    the constraint groups of CELL in the kit's Liberty, in seconds."""
    scale = 1.0 / header.time(1.0)
    found = {}
    try:
        group = cell_group(path, cell)
    except HeaderError as error:
        raise KitConstraintError(str(error)) from None
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _text(timing.get("timing_type") or "")
            if kind not in ("setup_rising", "hold_rising", "min_pulse_width"):
                continue
            tables = {}
            for name in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(name):
                    index_1 = [value * scale for value in table.get_array("index_1")[0]]
                    index_2 = ([value * scale for value in table.get_array("index_2")[0]]
                               if table.get("index_2") is not None else None)
                    rows = [[value * scale for value in line] for line in table.get_array("values")]
                    tables[name] = (index_1, index_2, rows)
            found[(_text(pin.args[0]), kind)] = tables
    return found


def compare(own, kit_groups, cell):
    """(rows, outside): rows (cell, pin, timing_type, table, clock slew,
    data slew, own, kit) at every point of the own tables OWN (entries of
    the characterisation report) that lies inside the kit's index, and
    the count of points that lie outside it."""
    rows, outside = [], 0
    for entry in own:
        key = (entry["pin"], entry["timing_type"])
        if key not in kit_groups:
            raise KitConstraintError(f"{cell}: the kit's Liberty has no {key[1]} of {key[0]}")
        clocks = [value * 1e-12 for value in entry["clock_slews_ps"]]
        datas = (None if entry["data_slews_ps"] is None
                 else [value * 1e-12 for value in entry["data_slews_ps"]])
        for name, values in entry["tables_ps"].items():
            if name not in kit_groups[key]:
                raise KitConstraintError(f"{cell}: the kit's {key[1]} of {key[0]} has no {name}")
            index_1, index_2, table = kit_groups[key][name]
            for i, clock in enumerate(clocks):
                if not index_1[0] <= clock <= index_1[-1]:
                    outside += len(datas or [None])
                    continue
                for j, data in enumerate(datas or [None]):
                    if data is None:
                        if index_2 is not None:
                            raise KitConstraintError(f"{cell}: {key[1]} of {key[0]} has two "
                                                     f"indices in the kit and one here")
                        reference = _linear(index_1, table[0], clock)
                    else:
                        if not index_2[0] <= data <= index_2[-1]:
                            outside += 1
                            continue
                        reference = grid.bilinear(index_1, index_2, table, clock, data)
                    value = values[0][i] if data is None else values[i][j]
                    rows.append((cell, key[0], key[1], name, clock, data, value * 1e-12,
                                 reference))
    return rows, outside


def _linear(index, values, x):
    """Linear interpolation of one row, inside its index."""
    return grid.bilinear(index, [0.0, 1.0], [[value, value] for value in values], x, 0.0)


def histogram(differences):
    """Counts of the differences (s) in BIN_PS bins from -BIN_EDGE to
    +BIN_EDGE ps, with one bin beyond each end."""
    edges = [-BIN_EDGE + BIN_PS * k for k in range(int(2 * BIN_EDGE / BIN_PS) + 1)]
    counts = [0] * (len(edges) + 1)
    for value in differences:
        ps = value * 1e12
        slot = sum(1 for edge in edges if ps >= edge)
        counts[slot] += 1
    labels = ([f"below {edges[0]:+.0f}"]
              + [f"{a:+.0f} .. {b:+.0f}" for a, b in zip(edges, edges[1:])]
              + [f"{edges[-1]:+.0f} and above"])
    return list(zip(labels, counts))


def run(report_path, corner_name, out_path):
    """Compare the constraints of every flip-flop of a characterisation
    report with the kit's tables of the corner. Writes OUT_PATH (text)
    and its JSON, and returns the rows."""
    report_path = Path(report_path)
    report = files.read_json(report_path, KitConstraintError, "characterisation report")
    cells = report.get("cells") if isinstance(report, dict) else None
    if not isinstance(cells, dict):
        raise KitConstraintError(f"{report_path}: no cells in the characterisation report")
    liberty = kit.liberty_file(corner_name)
    header = read_header(liberty)
    rows, outside = [], {}
    for cell, entry in sorted(cells.items()):
        if entry.get("constraints"):
            found, outside[cell] = compare(entry["constraints"], kit_tables(liberty, cell, header),
                                           cell)
            if not found:
                raise KitConstraintError(f"{cell}: no constraint point lies inside the kit's "
                                         f"index ({outside[cell]} left out), so nothing is compared")
            rows += found
    lines = [f"Constraints against the kit's tables at {corner_name}, from {report_path}",
             "Points inside the kit's index; difference = own - kit, ps", ""]
    if not rows:
        lines.append("no cell of the report has constraints")
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row[0], []).append(row[6] - row[7])
    for cell, differences in by_cell.items():
        absolute = [abs(value) * 1e12 for value in differences]
        lines.append(f"{cell}: {len(differences)} points, {outside[cell]} outside the kit's index "
                     f"left out, median |difference| {statistics.median(absolute):.1f} ps, "
                     f"worst {max(absolute):.1f} ps")
    if rows:
        every = [row[6] - row[7] for row in rows]
        lines.append(f"all: {len(every)} points, median |difference| "
                     f"{statistics.median(abs(value) * 1e12 for value in every):.1f} ps")
        lines.append("")
        lines.append("Histogram of own - kit (ps)")
        widest = max(count for _, count in histogram(every)) or 1
        for label, count in histogram(every):
            lines.append(f"  {label:>16}  {count:4d}  {'#' * round(40 * count / widest)}")
    text = "\n".join(lines) + "\n"
    files.write(out_path, text)
    files.write_json(Path(out_path).with_suffix(".json"), [
        {"cell": cell, "pin": pin, "timing_type": kind, "table": table,
         "clock_slew_ps": clock * 1e12, "data_slew_ps": None if data is None else data * 1e12,
         "own_ps": own * 1e12, "kit_ps": reference * 1e12}
        for cell, pin, kind, table, clock, data, own, reference in rows])
    print(text, end="")
    return rows

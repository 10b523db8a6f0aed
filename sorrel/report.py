# ----------------------------------------------------------------------
# report.py  Reduction report with error histograms
# ----------------------------------------------------------------------

import json
import math
import os
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import reduce as reducer
from .claims import ROWS, figure_text, text_table

BAR_WIDTH   = 50        # '#' in the longest bar
PLOT_FOLDER = "reduction"
KINDS       = ("cell", "case")

CELL_FIELDS = ("k", "level_one_moments", "final_moments", "pole_errors", "rows", "nets",
               "p", "n_internal", "q1", "q2")
CASE_FIELDS = CELL_FIELDS + ("n", "m", "prima_order", "prima_met",
                             "poles", "level_one_poles", "full_slowest_poles", "curves")
COUNTS      = ("n", "p", "n_internal", "q1", "q2", "k", "m", "prima_order")
ERRORS      = ("level_one_moments", "final_moments", "pole_errors")
POLES       = ("poles", "level_one_poles", "full_slowest_poles")
CURVES      = ("full", "level_one", "final")


class ReportError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Reading claims.json
# ----------------------------------------------------------------------

def load(path):
    """Contents of claims.json, each record checked for every field the
    report reads."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error.strerror or error}") from None
    try:
        report = json.loads(text)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("networks"), list):
        raise ReportError(f"{path}: no list of networks")

    for field in ("seconds", "workers"):
        value = report.get(field)
        if value is not None and (not _is_number(value) or not math.isfinite(value)):
            raise ReportError(f"{path}: {field} is {value!r}, not a finite number")
    points = len(reducer.frequency_grid())
    for index, record in enumerate(report["networks"]):
        validate(record, path, index, points)
    return report


def validate(record, path, index, points):
    where = f"{path}: network {index}"
    if not isinstance(record, dict):
        raise ReportError(f"{where}: not a record")
    for field in ("cell", "network"):
        if not isinstance(record.get(field), str):
            raise ReportError(f"{where}: no {field} name")
    where = f"{path}: network {record['cell']}/{record['network']}"
    if record.get("kind") not in KINDS:
        raise ReportError(f"{where}: kind {record.get('kind')!r} is neither cell nor case")

    # failed network
    if "reason" not in record:
        raise ReportError(f"{where}: no field 'reason'")
    if record["reason"] is not None:
        if not isinstance(record["reason"], str) or not record["reason"]:
            raise ReportError(f"{where}: reason {record['reason']!r} is not a message")
        return

    # checked network
    fields = CASE_FIELDS if record["kind"] == "case" else CELL_FIELDS
    for field in fields:
        if field not in record:
            raise ReportError(f"{where}: no field '{field}'")
    for field in COUNTS:
        if field in fields and not _is_count(record[field]):
            raise ReportError(f"{where}: {field} is {record[field]!r}, not a count")
    if not isinstance(record["nets"], list) or not record["nets"] or not all(
            isinstance(net, str) for net in record["nets"]):
        raise ReportError(f"{where}: nets is {record['nets']!r}, not a list of net names")
    if "prima_met" in fields and not isinstance(record["prima_met"], bool):
        raise ReportError(f"{where}: prima_met is {record['prima_met']!r}, not true or false")
    for field in ERRORS:
        _numbers(record[field], field, where, least=0.0)
    if len(record["level_one_moments"]) < record["k"]:
        raise ReportError(f"{where}: level_one_moments holds fewer than k = {record['k']} moments")
    if len(record["final_moments"]) < 2:
        raise ReportError(f"{where}: final_moments holds fewer than 2 moments")
    _rows(record["rows"], where)
    if record["kind"] == "case":
        for field in POLES:
            _numbers(record[field], field, where)
        _curves(record["curves"], where, points)


def _is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _numbers(values, field, where, least=None):
    if not isinstance(values, list):
        raise ReportError(f"{where}: {field} is {type(values).__name__}, not a list")
    for value in values:
        if not _is_number(value) or not math.isfinite(value):
            raise ReportError(f"{where}: {field} holds {value!r}, not a finite number")
        if least is not None and value < least:
            raise ReportError(f"{where}: {field} holds {value!r}, below {least:g}")


def _rows(rows, where):
    if not isinstance(rows, dict):
        raise ReportError(f"{where}: rows is not a table")
    for key, _, _, _ in ROWS:
        row = rows.get(key)
        if not isinstance(row, dict) or "figure" not in row or "pass" not in row:
            raise ReportError(f"{where}: no figure and verdict for row {key}")
        if row["figure"] is not None and not _is_number(row["figure"]):
            raise ReportError(f"{where}: row {key} figure {row['figure']!r} is not a number")
        if not isinstance(row["pass"], bool):
            raise ReportError(f"{where}: row {key} verdict {row['pass']!r} is not true or false")


def _curves(curves, where, points):
    if not isinstance(curves, dict) or not curves:
        raise ReportError(f"{where}: no admittance curves")
    for entry, models in curves.items():
        for model in CURVES:
            if not isinstance(models, dict) or model not in models:
                raise ReportError(f"{where}: no {model} curve of {entry}")
            _numbers(models[model], f"{entry} {model} curve", where)
            if len(models[model]) != points:
                raise ReportError(f"{where}: {entry} {model} curve has {len(models[model])} points, "
                                  f"not the {points} of the frequency grid")


# ----------------------------------------------------------------------
# Figures of one record
# ----------------------------------------------------------------------

def failed(record):
    return record["reason"] is not None


def missed_rows(record):
    return [key for key, _, _, _ in ROWS if not record["rows"][key]["pass"]]


def beyond(record):
    """Moment errors beyond the matched ones, level one and final."""
    return record["level_one_moments"][record["k"]:], record["final_moments"][2:]


def worst(values):
    return max(values) if values else None


def median(values):
    return float(np.median(values)) if values else None


def verdict(record):
    missed = missed_rows(record)
    return "miss: " + ", ".join(missed) if missed else "pass"


# ----------------------------------------------------------------------
# Decade histograms
# ----------------------------------------------------------------------

def decade(value):
    """Exponent e with 1e{e} <= value < 1e{e+1}. The edges are the
    correctly rounded decimal powers, so a value written as 1e-3 falls in
    the decade that starts there, whatever log10 rounds to."""
    exponent = math.floor(math.log10(value))
    if value < float(f"1e{exponent}"):
        exponent -= 1
    elif value >= float(f"1e{exponent + 1}"):
        exponent += 1
    return exponent


def histogram(values, span=None):
    """Count of zeros, and count in each decade from the lowest to the
    highest exponent (or over span, a pair of exponents)."""
    zeros = sum(1 for value in values if value == 0)
    exponents = [decade(value) for value in values if value > 0]
    if span is None:
        span = (min(exponents), max(exponents)) if exponents else None
    counts = {} if span is None else {exponent: 0 for exponent in range(span[0], span[1] + 1)}
    for exponent in exponents:
        counts[exponent] += 1
    return zeros, counts


def common_span(*value_sets):
    exponents = [decade(value) for values in value_sets for value in values if value > 0]
    return (min(exponents), max(exponents)) if exponents else None


def decade_label(exponent):
    return f"1e{exponent} .. 1e{exponent + 1}"


def histogram_text(title, values):
    if not values:
        return f"{title}, no errors.\n"
    zeros, counts = histogram(values)
    zero_text = "none" if zeros == 0 else "all" if zeros == len(values) else str(zeros)
    head = f"{title}, {len(values)} errors, {zero_text} of them zero.\n"
    largest = max([zeros] + list(counts.values()))
    per_mark = max(1, math.ceil(largest / BAR_WIDTH))
    if per_mark > 1:
        head += f"Each # stands for up to {per_mark} errors.\n"

    lines = [["zero", str(zeros), "#" * math.ceil(zeros / per_mark)]]
    for exponent, count in counts.items():
        lines.append([decade_label(exponent), str(count), "#" * math.ceil(count / per_mark)])
    return head + text_table(["decade", "count", ""], lines)


def error_sets(records):
    """Level-one moment, final moment and pole errors of every checked
    record."""
    checked = [record for record in records if not failed(record)]
    level_one = [error for record in checked for error in beyond(record)[0]]
    final = [error for record in checked for error in beyond(record)[1]]
    poles = [error for record in checked for error in record["pole_errors"]]
    return level_one, final, poles


def histograms_text(records):
    level_one, final, poles = error_sets(records)
    checked = sum(1 for record in records if not failed(record))
    return (f"Errors of the {checked} checked networks, cells and cases, binned by decade.\n\n"
            + histogram_text("Level-one moment errors beyond the k matched blocks", level_one) + "\n"
            + histogram_text("Final moment errors beyond DC and the first moment", final) + "\n"
            + histogram_text("Pole errors of the final models", poles))


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

CASE_HEADINGS = ["case", "network", "nets", "n", "p", "q1", "q2", "k", "m", "PRIMA q", "PRIMA met",
                 "L1 beyond", "final beyond", "pole worst", "pole median"]
NETWORK_HEADINGS = ["cell", "network", "nets", "ports", "internal nodes", "q1", "q2", "order dropped"]
ROW_HEADINGS = ["case", "network"] + [heading for _, heading, _, _ in ROWS] + ["verdict"]
CELL_HEADINGS = ["cell", "networks", "failed", "rows missed", "L1 beyond", "final beyond",
                 "pole worst", "pole median"]


def case_lines(records):
    lines = []
    for record in records:
        if record["kind"] != "case" or failed(record):
            continue
        level_one, final = beyond(record)
        poles = record["pole_errors"]
        lines.append([record["cell"], record["network"], " ".join(record["nets"])]
                     + [figure_text(record[field]) for field in ("n", "p", "q1", "q2", "k", "m", "prima_order")]
                     + ["yes" if record["prima_met"] else "no"]
                     + [figure_text(value) for value in (worst(level_one), worst(final), worst(poles), median(poles))])
    return lines


def row_lines(records):
    lines = []
    for record in records:
        if record["kind"] != "case" or failed(record):
            continue
        lines.append([record["cell"], record["network"]]
                     + [figure_text(record["rows"][key]["figure"]) for key, _, _, _ in ROWS]
                     + [verdict(record)])
    return lines


def network_lines(records):
    """Ports, internal nodes and both orders of every checked cell network."""
    lines = []
    for record in records:
        if record["kind"] != "cell" or failed(record):
            continue
        lines.append([record["cell"], record["network"], " ".join(record["nets"])]
                     + [figure_text(record[field]) for field in ("p", "n_internal", "q1", "q2")]
                     + ["yes" if record["q2"] < record["n_internal"] else "no"])
    return lines


def cell_lines(records):
    lines = []
    cells = list(dict.fromkeys(record["cell"] for record in records if record["kind"] == "cell"))
    for cell in cells:
        mine = [record for record in records if record["cell"] == cell and record["kind"] == "cell"]
        checked = [record for record in mine if not failed(record)]
        level_one, final, poles = error_sets(checked)
        missed = sum(len(missed_rows(record)) for record in checked)
        lines.append([cell, str(len(mine)), str(len(mine) - len(checked)), str(missed)]
                     + [figure_text(value) for value in (worst(level_one), worst(final), worst(poles), median(poles))])
    return lines


def failure_lines(records):
    return [[f"{record['cell']}/{record['network']}", record["reason"]]
            for record in records if failed(record)]


def text_report(records, label):
    parts = []
    if label:
        parts.append(f"Run {label}\n")
    cases, rows, cells = case_lines(records), row_lines(records), cell_lines(records)
    parts.append(text_table(CASE_HEADINGS, cases) if cases else "No case was checked.\n")
    if rows:
        parts.append(text_table(ROW_HEADINGS, rows))
    parts.append(text_table(CELL_HEADINGS, cells) if cells else "No cell was checked.\n")
    networks = network_lines(records)
    if networks:
        parts.append(text_table(NETWORK_HEADINGS, networks))
    failures = failure_lines(records)
    parts.append(text_table(["failed network", "error"], failures) if failures else "No network failed.\n")
    return "\n".join(parts)


# ----------------------------------------------------------------------
# Markdown summary
# ----------------------------------------------------------------------

def markdown_table(headings, lines):
    def cell(text):
        return text.replace("|", "\\|")
    rule = "|" + "|".join("---" for _ in headings) + "|"
    rows = ["| " + " | ".join(cell(text) for text in line) + " |" for line in [headings] + lines]
    return "\n".join(rows[:1] + [rule] + rows[1:]) + "\n"


def run_text(claims, label):
    """The run as claims.json and the caller give it, and nothing else."""
    sentences = []
    if label:
        sentences.append(f"It comes from the run `{label}`.")
    sentences.append(f"That claims run checked {len(claims['networks'])} networks.")
    return " ".join(sentences)


def section(title, intro, headings, lines, empty):
    """A heading and its table, or a sentence when there is nothing."""
    if not lines:
        return [f"## {title}\n", empty]
    return [f"## {title}\n", intro, markdown_table(headings, lines)]


def markdown(claims, claims_path, plot_dir, histograms, label):
    records = claims["networks"]
    cases, rows, cells = case_lines(records), row_lines(records), cell_lines(records)
    failures = failure_lines(records)
    parts = ["# Reduction report\n",
             f"This summary was made by `sorrel report` from `{claims_path}`, the file that "
             f"`sorrel check claims` writes. The figures are in `{plot_dir}`. "
             + run_text(claims, label) + "\n"]

    case_intro = ("The table below gives the orders and the errors of each generated case. "
                  "PRIMA q is the order that level one alone needs to meet the final admittance "
                  "bound. The moment errors are those beyond the matched ones, from block k on "
                  "for level one and from the second moment on for the final model.\n")
    parts += section("Cases", case_intro, CASE_HEADINGS, cases, "No case was checked.\n")
    if cases:
        parts += ["The figures of the claims rows for each case follow.\n",
                  markdown_table(ROW_HEADINGS, rows)]
    parts += section("Cells", "The table below gives the worst errors over the networks of each cell.\n",
                     CELL_HEADINGS, cells, "No cell was checked.\n")
    parts += section("Cell networks",
                     "The table below gives the ports, internal nodes and orders of every "
                     "network of the cells. A network whose internal nodes do not outnumber "
                     "the rank of its port coupling can't drop order, because the static "
                     "modes fill that many columns.\n",
                     NETWORK_HEADINGS, network_lines(records), "No cell network was checked.\n")
    parts += section("Failed networks", "The networks below failed and were not checked.\n",
                     ["Network", "Error"], failures, "No network failed.\n")

    parts.append("## Error histograms\n")
    parts.append("The histograms below count the errors of every checked network by decade.\n")
    parts.append("```text\n" + histograms + "```\n")
    return "\n".join(parts)


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def plot_names(records):
    """File stem of each checked case, the case name alone when the case
    holds one network."""
    cases = [record for record in records if record["kind"] == "case" and not failed(record)]
    networks = {}
    for record in records:
        if record["kind"] == "case":
            networks[record["cell"]] = networks.get(record["cell"], 0) + 1
    names = []
    for record in cases:
        name = record["cell"] if networks[record["cell"]] == 1 else f"{record['cell']}_{record['network']}"
        names.append((record, re.sub(r"[^A-Za-z0-9_.-]", "_", name)))
    return names


def histogram_figure(title, series):
    """Bars of each named error set over one common range of decades."""
    span = common_span(*[values for _, values in series])
    figure, axes = plt.subplots(figsize=(8, 4.5))
    width = 0.8 / len(series)
    labels = None
    for number, (name, values) in enumerate(series):
        zeros, counts = histogram(values, span)
        labels = ["0"] + [f"1e{exponent}" for exponent in counts]
        heights = [zeros] + list(counts.values())
        places = np.arange(len(heights)) + (number - (len(series) - 1) / 2) * width
        axes.bar(places, heights, width, label=f"{name} ({len(values)})")
    axes.set_xticks(np.arange(len(labels)), labels, rotation=45, ha="right")
    axes.set_xlabel("relative error, decade from")
    axes.set_ylabel("count")
    axes.set_title(title)
    axes.legend()
    figure.tight_layout()
    return figure


def pole_figure(record):
    """Level-one, kept and slowest full poles on one |Re p| axis, a row each."""
    sets = [("level one", record["level_one_poles"]), ("kept", record["poles"]),
            ("full, slowest", record["full_slowest_poles"])]
    figure, axes = plt.subplots(figsize=(8, 3.2))
    markers = ("o", "x", "|")
    everything = []
    for row, ((name, poles), marker) in enumerate(zip(sets, markers)):
        sizes = np.abs(np.asarray(poles, dtype=float))
        sizes = sizes[sizes > 0]
        everything += list(sizes)
        axes.scatter(sizes, np.full(sizes.size, row), marker=marker, s=40)
    axes.set_xscale("log")
    if not everything:
        axes.set_xlim(1e-3, 1e3)
    axes.axvline(reducer.OMEGA_MAX, color="grey", linestyle="--", linewidth=0.8, label="top of the grid")
    axes.set_yticks(range(len(sets)), [f"{name} ({len(poles)})" for name, poles in sets])
    axes.set_ylim(-0.6, len(sets) - 0.4)
    axes.set_xlabel("|Re p| (rad/ps)")
    axes.set_title(f"Poles of {record['cell']}/{record['network']}")
    axes.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    return figure


def admittance_figure(record):
    """|Y| of the full, level-one and final models, DC left out of the log axis."""
    omega = reducer.frequency_grid()[1:]
    entries = list(record["curves"])
    figure, panels = plt.subplots(len(entries), 1, figsize=(8, 3.2 * len(entries)), sharex=True, squeeze=False)
    styles = {"full": ("full", "-", 2.5), "level_one": ("level one", "--", 1.5), "final": ("final", ":", 1.5)}
    for entry, axes in zip(entries, panels[:, 0]):
        curves = {model: np.asarray(record["curves"][entry][model])[1:] for model in CURVES}
        for model in CURVES:
            name, line, width = styles[model]
            axes.plot(omega, curves[model], line, linewidth=width, label=name)
        axes.set_xscale("log")

        # A log |Y| axis over less than a decade only crowds the ticks.
        values = np.concatenate(list(curves.values()))
        if values.min() > 0 and values.max() / values.min() > 10:
            axes.set_yscale("log")
        axes.set_ylabel(f"|{entry}| (mS)")
        axes.legend(fontsize="small")
    panels[-1, 0].set_xlabel("ω (rad/ps)")
    panels[0, 0].set_title(f"Port admittance of {record['cell']}/{record['network']}")
    figure.tight_layout()
    return figure


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

def replace(path, write):
    """Write through a hidden partial file and rename it, so that the
    named file is always whole. The partial file goes if writing fails."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    try:
        with open(partial, "wb") as stream:
            write(stream)
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def write_text(path, text):
    replace(path, lambda stream: stream.write(text.encode()))


def write_figure(path, figure):
    try:
        replace(path, lambda stream: figure.savefig(stream, format="png", dpi=120))
    finally:
        plt.close(figure)


# ----------------------------------------------------------------------
# Whole report
# ----------------------------------------------------------------------

def run(claims_path="build/reports/claims.json", out_dir="build/reports",
        summary="build/reports/reduction.md", label=None):
    """Print and write the reduction report. Returns False when a network
    failed or a claims row missed."""
    claims = load(claims_path)
    records = claims["networks"]
    plot_dir = Path(out_dir) / PLOT_FOLDER

    # text
    histograms = histograms_text(records)
    print(text_report(records, label) + "\n" + histograms, end="")
    write_text(plot_dir / "histograms.txt", histograms)
    write_text(summary, markdown(claims, claims_path, plot_dir, histograms, label))

    # plots
    level_one, final, poles = error_sets(records)
    write_figure(plot_dir / "hist_moments.png",
                 histogram_figure("Moment errors beyond those matched",
                                  [("level one", level_one), ("final", final)]))
    write_figure(plot_dir / "hist_poles.png",
                 histogram_figure("Pole errors of the final models", [("final", poles)]))
    for record, name in plot_names(records):
        write_figure(plot_dir / f"poles_{name}.png", pole_figure(record))
        write_figure(plot_dir / f"admittance_{name}.png", admittance_figure(record))

    ok = not any(failed(record) or missed_rows(record) for record in records)
    print("report: " + ("every network checked and every row met" if ok
                        else "a network failed or a row missed"))
    return ok

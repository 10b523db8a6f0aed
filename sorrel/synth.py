# ----------------------------------------------------------------------
# synth.py  Yosys mapping of a design onto a Liberty
# ----------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import files, pending

SCRIPT  = Path(__file__).resolve().parent.parent / "synth" / "map.ys"
DESIGN  = Path("tests/cases/paths/small.v")
TIMEOUT = 600

# ABC's scorr prints this on every run, because dfflibmap has taken the
# flip-flops out before ABC sees the logic. It says nothing of the Liberty.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class MapError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------

def liberty_cells(liberty):
    """Names of the cells a Liberty file defines."""
    text = re.sub(r"/\*.*?\*/", "", Path(liberty).read_text(), flags=re.S)
    return set(re.findall(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)', text))


# ----------------------------------------------------------------------
# Log and statistics
# ----------------------------------------------------------------------

def warnings(log_text):
    """Warning lines of a Yosys log, bar the one ABC prints on every run."""
    found = [line.strip() for line in log_text.splitlines()
             if re.search(r"warning:", line, re.I) and line.strip() != ABC_COMBINATIONAL]
    return list(dict.fromkeys(found))


def failure(log_text, liberty):
    """The error lines of a failed run, with a plain reading of the
    failures seen with a short Liberty."""
    errors, lines = [], log_text.splitlines()
    for number, line in enumerate(lines):
        if line.strip().startswith(("ERROR:", "ABC: Error:")):
            # Yosys puts the detail of a Liberty syntax error on an indented line
            detail = lines[number + 1] if number + 1 < len(lines) else ""
            errors.append(line.strip() + (" " + detail.strip() if detail.startswith("  ") else ""))
    text = "; ".join(dict.fromkeys(errors)) or "no ERROR line in the log"
    classes = re.search(r"Library with only (\d+) cell classes cannot be used", log_text)
    if classes:
        return (f"ABC cannot map with {liberty}: it holds only {classes.group(1)} combinational "
                f"cell classes and ABC needs three or more, such as an inverter, a buffer and "
                f"a two-input gate (nand2); ABC said: {classes.group(0)}")
    if "D flip-flops are not supported" in log_text:
        return (f"dfflibmap found no D flip-flop (ff group with clocked_on and next_state) "
                f"in {liberty}; Yosys said: {text}")
    if "Syntax error in liberty file" in log_text:
        return f"Yosys cannot parse {liberty}: {text}"
    return text


def read_stat(text, top):
    """Cell counts of TOP from the output of stat. Every row between the
    total and the next blank line must read as a count and a cell name,
    and the counts must add up to the total."""
    lines = text.splitlines()
    headers = [number for number, line in enumerate(lines) if line.strip() == f"=== {top} ==="]
    if not headers:
        raise MapError(f"no statistics of module {top}")
    start = headers[-1]
    total_row = re.compile(r"\s*(\d+)\s+(?:\S+\s+)?cells")
    cell_row = re.compile(r"\s*(\d+)\s+(?:[-0-9.eE+]+\s+)?(\S+)")
    for number in range(start + 1, len(lines)):
        total = total_row.fullmatch(lines[number])
        if total:
            break
    else:
        raise MapError(f"statistics of {top} hold no cell total")

    counts = {}
    for line in lines[number + 1:]:
        if not line.strip():
            break
        row = cell_row.fullmatch(line)
        if not row:
            raise MapError(f"statistics of {top}: cannot read the row '{line.strip()}'")
        counts[row.group(2).lstrip("\\")] = int(row.group(1))
    if not counts:
        raise MapError(f"statistics of {top} list no cells")
    if sum(counts.values()) != int(total.group(1)):
        raise MapError(f"statistics of {top}: cells add up to {sum(counts.values())}, "
                       f"the total says {total.group(1)}")
    return counts


def netlist_cells(path, top):
    """Instance name -> cell type of TOP in a Yosys JSON netlist."""
    modules = json.loads(Path(path).read_text()).get("modules", {})
    if top not in modules:
        raise MapError(f"{path}: no module {top}")
    return {name: cell["type"] for name, cell in modules[top].get("cells", {}).items()}


def outside(instances, known):
    """Cell types of the netlist that the Liberty lacks, Yosys internal
    cells ($_NOT_ and the like) among them."""
    return sorted({kind for kind in instances.values() if kind not in known})


# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

def map_design(liberty, design, run_folder):
    """Map DESIGN, whose top module is named after the file, onto LIBERTY
    with Yosys on one thread. Returns the cell counts of stat and the log
    path; raises MapError naming both files on any failure."""
    liberty, design, run_folder = Path(liberty), Path(design), Path(run_folder)
    label = f"mapping {design} with {liberty}"
    for kind, path in (("Liberty", liberty), ("design", design)):
        if not path.is_file():
            raise MapError(f"{label}: {kind} file missing: {path}")
        if '"' in str(path.resolve()) or "\n" in str(path.resolve()):
            raise MapError(f"{label}: a quote or newline in the path {path}")
    if shutil.which("yosys") is None:
        raise MapError(f"{label}: yosys not found on PATH")

    if run_folder.exists():
        shutil.rmtree(run_folder)
    (run_folder / "tmp").mkdir(parents=True)
    top = design.stem
    script = SCRIPT.read_text().replace("{LIBERTY}", str(liberty.resolve()))
    script = script.replace("{DESIGN}", str(design.resolve())).replace("{TOP}", top)
    (run_folder / "map.ys").write_text(script)

    # ABC's Liberty cache goes under TMPDIR, kept in the run folder so
    # that parallel runs never share it.
    log = run_folder / "yosys.log"
    env = dict(os.environ, YOSYS_MAX_THREADS="1", TMPDIR=str((run_folder / "tmp").resolve()))
    try:
        result = subprocess.run(["yosys", "-q", "-l", log.name, "-s", "map.ys"], cwd=run_folder,
                                env=env, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MapError(f"{label}: yosys ran past {TIMEOUT} s, see {log}") from None
    log_text = (log.read_text(errors="replace") if log.is_file() else "") + result.stdout + result.stderr
    if result.returncode != 0:
        raise MapError(f"{label}: yosys exit {result.returncode}: "
                       f"{failure(log_text, liberty)} (see {log})")

    found = warnings(log_text)
    if found:
        raise MapError(f"{label}: Yosys warns:\n  " + "\n  ".join(found) + f"\n(see {log})")

    stat = run_folder / "stat.txt"
    if not stat.is_file():
        raise MapError(f"{label}: no stat section in {stat}")
    try:
        counts = read_stat(stat.read_text(), top)
    except MapError as error:
        raise MapError(f"{label}: {stat}: {error}") from None

    # every instance a cell of the Liberty
    try:
        instances = netlist_cells(run_folder / "mapped.json", top)
    except (OSError, ValueError, MapError) as error:
        raise MapError(f"{label}: mapped netlist unreadable: {error}") from None
    foreign = outside(instances, liberty_cells(liberty))
    if foreign:
        raise MapError(f"{label}: cells not in the Liberty: {', '.join(foreign)}")
    tally = {}
    for kind in instances.values():
        tally[kind] = tally.get(kind, 0) + 1
    if tally != counts:
        raise MapError(f"{label}: stat counts {counts} differ from the netlist's {tally}")
    return counts, log


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

def item(liberty):
    """Name of a Liberty in the list of unmet figures: its path without
    the suffix, relative to the working folder where it can be."""
    path = Path(liberty).with_suffix("")
    try:
        path = path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        pass
    return path.as_posix()


def run(liberties, design=DESIGN, out_dir="build/reports", pending_path=pending.PENDING):
    """Map the design with every Liberty, each in its own folder under
    OUT_DIR/runs/map, and write OUT_DIR/map.json. Returns True when
    nothing unlisted misses and no row of these Liberties is stale."""
    started = time.perf_counter()
    run_root = Path(out_dir) / "runs" / "map"
    listed = pending.load(pending_path)
    misses, records = {}, {}
    for liberty in liberties:
        name = item(liberty)
        try:
            counts, log = map_design(liberty, design, Path(run_root) / name.replace("/", "_"))
        except MapError as error:
            misses[name] = str(error)
            records[name] = {"liberty": str(liberty), "error": str(error)}
            continue
        records[name] = {"liberty": str(liberty), "cells": counts, "log": str(log)}
        print(f"mapped {design} with {liberty}: "
              + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))

    elapsed = time.perf_counter() - started
    files.write_json(Path(out_dir) / "map.json",
                     {"design": str(design), "seconds": elapsed, "liberties": records,
                      "misses": misses})
    return pending.report("map", misses, listed, scope=list(records))

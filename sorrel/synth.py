# ----------------------------------------------------------------------
# synth.py  Yosys mapping of a design onto a Liberty
# ----------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
import time
from pathlib import Path

from . import files, pending

SCRIPT  = Path(__file__).resolve().parent.parent / "synth" / "map.ys"
DESIGN  = Path("tests/cases/paths/small.v")
TIMEOUT = 600

# Yosys types "source TMPDIR/yosys-abc-XXXXXX/abc.script" into ABC's
# readline and waits for ABC's end mark. With TERM dumb or unset and a
# line past column 79 (a TMPDIR of 36 characters or more), readline echoes
# the line scrolled sideways, Yosys 0.69 never takes the mark, and both
# wait for ever. The child therefore gets a fixed terminal type, no
# readline settings, a line 4096 columns wide and a short private TMPDIR.
TEMP_ROOT = "/tmp"
CHILD_ENV = {"YOSYS_MAX_THREADS": "1", "TERM": "dumb", "COLUMNS": "4096", "INPUTRC": "/dev/null"}

# ABC's scorr prints this on every run, because dfflibmap has taken the
# flip-flops out before ABC sees the logic. It says nothing of the Liberty.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class MapError(RuntimeError):
    """The mapping could not be judged: a file or tool missing, a parse
    error, a crash, a time-out, output missing or garbled. It fails the
    check whatever the list of unmet figures says."""


class MapMiss(MapError):
    """A measured outcome of a mapping that ran: ABC refuses the Liberty
    for too few cell classes, dfflibmap finds no flip-flop in it, Yosys
    warns of it (a multi-output cell that ABC skips), or the mapped
    netlist holds cells outside it. Only these can stand on the list."""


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
    failures seen with a short Liberty. Returns the text and whether the
    failure is a measured outcome of the Liberty (too few cell classes
    for ABC, no flip-flop for dfflibmap)."""
    errors, lines = [], log_text.splitlines()
    for number, line in enumerate(lines):
        if line.strip().startswith(("ERROR:", "ABC: Error:")):
            # Yosys puts the detail of a Liberty syntax error on an indented line
            detail = lines[number + 1] if number + 1 < len(lines) else ""
            errors.append(line.strip() + (" " + detail.strip() if detail.startswith("  ") else ""))
    text = "; ".join(dict.fromkeys(errors)) or "no ERROR line in the log"
    if "Syntax error in liberty file" in log_text:
        return f"Yosys cannot parse {liberty}: {text}", False
    classes = re.search(r"Library with only (\d+) cell classes cannot be used", log_text)
    if classes:
        return (f"ABC cannot map with {liberty}: it holds only {classes.group(1)} combinational "
                f"cell classes and ABC needs three or more, such as an inverter, a buffer and "
                f"a two-input gate (nand2); ABC said: {classes.group(0)}"), True
    if "D flip-flops are not supported" in log_text:
        return (f"dfflibmap found no D flip-flop (ff group with clocked_on and next_state) "
                f"in {liberty}; Yosys said: {text}"), True
    return text, False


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

def run_alone(command, folder, env, timeout):
    """Run COMMAND in FOLDER in a session of its own, with no input and
    its output to files. Once it exits, or at TIMEOUT seconds, the whole
    process group is ended, so that no yosys-abc is left behind. Returns
    the exit code, or None on a time-out."""
    folder = Path(folder)
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                   stdout=out, stderr=err, start_new_session=True)
    deadline, pause, ended = time.monotonic() + timeout, 0.002, False
    try:
        # Wait without reaping, so that the group keeps its id until it
        # has been ended.
        while True:
            if os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None:
                ended = True
                break
            if time.monotonic() >= deadline:
                break
            time.sleep(pause)
            pause = min(2 * pause, 0.05)
    finally:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        code = process.wait()
    return code if ended else None


def map_design(liberty, design, run_folder):
    """Map DESIGN, whose top module is named after the file, onto LIBERTY
    with Yosys on one thread. Returns the cell counts of stat and the log
    path. Raises MapMiss for a measured outcome of the Liberty and
    MapError when the mapping could not be judged, naming both files."""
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
    run_folder.mkdir(parents=True)
    top = design.stem
    script = SCRIPT.read_text().replace("{LIBERTY}", str(liberty.resolve()))
    script = script.replace("{DESIGN}", str(design.resolve())).replace("{TOP}", top)
    (run_folder / "map.ys").write_text(script)

    # ABC's files and its Liberty cache go under a short TMPDIR of this
    # run alone, so that parallel runs never share the cache.
    log = run_folder / "yosys.log"
    temp = tempfile.mkdtemp(prefix="sorrel-map-", dir=TEMP_ROOT)
    try:
        code = run_alone(["yosys", "-q", "-l", log.name, "-s", "map.ys"], run_folder,
                         dict(os.environ, TMPDIR=temp, **CHILD_ENV), TIMEOUT)
    finally:
        shutil.rmtree(temp, ignore_errors=True)
    if code is None:
        raise MapError(f"{label}: yosys ran past {TIMEOUT} s and was ended with its "
                       f"process group, see {log}")
    log_text = "".join(path.read_text(errors="replace")
                       for path in (log, run_folder / "stdout.txt", run_folder / "stderr.txt")
                       if path.is_file())
    if code != 0:
        text, measured = failure(log_text, liberty)
        error = MapMiss if measured else MapError
        raise error(f"{label}: yosys exit {code}: {text} (see {log})")

    found = warnings(log_text)
    if found:
        raise MapMiss(f"{label}: Yosys warns:\n  " + "\n  ".join(found) + f"\n(see {log})")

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
        raise MapMiss(f"{label}: cells not in the Liberty: {', '.join(foreign)}")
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
    every mapping ran, nothing unlisted misses and no row of these
    Liberties is stale. A mapping that could not run fails whatever the
    list says."""
    started = time.perf_counter()
    run_root = Path(out_dir) / "runs" / "map"
    listed = pending.load(pending_path)
    misses, errors, records = {}, {}, {}
    for liberty in liberties:
        name = item(liberty)
        try:
            counts, log = map_design(liberty, design, Path(run_root) / name.replace("/", "_"))
        except MapMiss as miss:
            misses[name] = str(miss)
            records[name] = {"liberty": str(liberty), "error": str(miss), "measured": True}
            continue
        except (MapError, OSError) as error:
            errors[name] = str(error)
            records[name] = {"liberty": str(liberty), "error": str(error), "measured": False}
            continue
        records[name] = {"liberty": str(liberty), "cells": counts, "log": str(log)}
        print(f"mapped {design} with {liberty}: "
              + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))

    elapsed = time.perf_counter() - started
    files.write_json(Path(out_dir) / "map.json",
                     {"design": str(design), "seconds": elapsed, "liberties": records,
                      "misses": misses, "errors": errors})
    return pending.report("map", misses, listed, scope=list(records), errors=errors)

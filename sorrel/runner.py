# ----------------------------------------------------------------------
# runner.py  ngspice runs in their own folders, and a pool
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
DECK      = "deck.sp"
LOG       = "run.log"
CONSOLE   = "console.log"

# Every record a deck echoes starts with this tag, then the point number.
TAG = "sorrel"


class RunError(RuntimeError):
    pass


@dataclass
class Result:
    folder: Path
    measures: dict = field(default_factory=dict)    # name -> value, from "name = number"
    records: dict = field(default_factory=dict)     # point -> {name: value}
    lines: list = field(default_factory=list)       # every echoed record line


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def folder(run_root, name):
    """A fresh folder for one run, holding its own .spiceinit."""
    path = Path(run_root) / name
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    (path / ".spiceinit").write_text(SPICEINIT)
    return path


def ngspice():
    found = shutil.which("ngspice")
    if found is None:
        raise RunError("ngspice not found on PATH")
    return found


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------

def run(deck, path, label, points=None, expect=()):
    """Run DECK (text) in the folder PATH and parse its log.

    LABEL names the cell and arc in every message; POINTS maps a point
    number to its description. EXPECT lists record names that every
    point must print. Raises RunError on a non-zero exit, an error line,
    a failed measure or a missing or garbled record."""
    path = Path(path)
    if not (path / ".spiceinit").is_file():
        raise RunError(f"{label}: run folder {path} has no .spiceinit")
    (path / DECK).write_text(deck)

    # ngspice buffers stdout but not stderr, so a shared pipe puts error
    # lines out of order. Its own log file (-o) keeps them in order.
    with open(path / CONSOLE, "w") as console:
        status = subprocess.run(
            [ngspice(), "-b", "-o", LOG, DECK], cwd=path, stdout=console,
            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            env=dict(os.environ, HOME=str(path)))
    text = (path / LOG).read_text(errors="replace") if (path / LOG).is_file() else ""
    extra = (path / CONSOLE).read_text(errors="replace")
    if status.returncode != 0:
        where = _point_of(text, len(text.splitlines()), points)
        raise RunError(f"{label}{where}: ngspice exited with {status.returncode}, "
                       f"see {path / LOG}: {_first_error(text + extra)}")
    if extra.strip():
        text = text + "\n" + extra
    return parse(text, label, path, points, expect)


# ----------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------

# ngspice only warns about an element line it can't read, and runs on
# without the element, so those warnings fail the run too.
ERROR   = re.compile(r"^\s*(error\b|.*\berror:|.*\bfailed!?\s*$|.*\bno such vector"
                     r"|.*\btimestep too small|.*\baborted\b|.*\bis not a valid .* line, ignored"
                     r"|warning, can't find model)", re.IGNORECASE)
# ngspice goes on to the next homotopy when one gmin or source stepping
# fails; a point that none of them solves ends in an error or an abort.
STEPPING = re.compile(r"^\s*warning: (dynamic |true )?(gmin|source) stepping failed\s*$", re.IGNORECASE)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
RECORD  = re.compile(rf"^\s*{TAG}\s+(\S+)\s+(\S+)\s*(.*)$")


def parse(text, label, path=None, points=None, expect=()):
    """Measures, records and echoed lines of one ngspice log."""
    result = Result(Path(path) if path else None)
    where_log = f" (log {Path(path) / LOG})" if path else ""
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise RunError(f"{label}: ngspice printed nothing{where_log}")

    for number, line in enumerate(lines):
        if ERROR.match(line) and not STEPPING.match(line):
            where = _point_of(text, number, points)
            raise RunError(f"{label}{where}: {line.strip()}{where_log}")

        match = RECORD.match(line)
        if match:
            point, name, rest = match.groups()
            if name == "point":
                continue
            words = rest.split()
            if len(words) != 1:
                raise RunError(f"{label}{_describe(point, points)}: garbled record "
                               f"'{line.strip()}'{where_log}")
            result.records.setdefault(point, {})[name] = _number(
                words[0], f"{label}{_describe(point, points)}: {name}", where_log)
            result.lines.append(line.strip())
            continue

        match = MEASURE.match(line)
        if match:
            try:
                result.measures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass

    for point in (points or {}):
        got = result.records.get(str(point), {})
        missing = [name for name in expect if name not in got]
        if missing:
            raise RunError(f"{label}{_describe(str(point), points)}: no result for "
                           f"{', '.join(missing)}{where_log}")
    return result


def _number(word, what, where_log):
    try:
        value = float(word)
    except ValueError:
        raise RunError(f"{what}: garbled value '{word}'{where_log}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RunError(f"{what}: value '{word}' is not finite{where_log}")
    return value


def _describe(point, points):
    if points is None:
        return f" point {point}"
    for key, text in points.items():
        if str(key) == str(point):
            return f" at {text}"
    return f" point {point}"


def _point_of(text, number, points):
    """The point whose marker last preceded line NUMBER of the log."""
    marker = re.compile(rf"^\s*{TAG}\s+(\S+)\s+point\b")
    current = None
    for line in text.splitlines()[:number]:
        match = marker.match(line)
        if match:
            current = match.group(1)
    return "" if current is None else _describe(current, points)


def _first_error(text):
    for line in text.splitlines():
        if ERROR.match(line) and not STEPPING.match(line):
            return line.strip()
    tail = [line.strip() for line in text.splitlines() if line.strip()]
    return tail[-1] if tail else "no output"


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def pool(jobs):
    """A process pool of JOBS workers, each running one ngspice at a time."""
    if jobs < 1:
        raise RunError(f"jobs must be at least 1, not {jobs}")
    return ProcessPoolExecutor(max_workers=jobs)


def run_all(function, tasks, jobs, names=None, progress=True, strict=True):
    """FUNCTION(task) for every task on a pool of JOBS workers, results in
    task order, with one line printed per finished task. With STRICT the
    first failure is raised once every task has ended, naming its task.
    Otherwise a failed task's slot holds its exception."""
    tasks = list(tasks)
    names = list(names) if names is not None else [str(task) for task in tasks]
    results, failures = [None] * len(tasks), []

    def settle(index, call, done):
        try:
            results[index] = call()
            state = ""
        except Exception as error:
            results[index] = error
            failures.append((names[index], error))
            state = f" FAILED: {error}"
        if progress:
            print(f"  [{done}/{len(tasks)}] {names[index]}{state}", flush=True)

    if jobs == 1:
        for index, task in enumerate(tasks):
            settle(index, lambda: function(task), index + 1)
    else:
        with pool(jobs) as executor:
            futures = {executor.submit(function, task): index for index, task in enumerate(tasks)}
            for done, future in enumerate(as_completed(futures), 1):
                settle(futures[future], future.result, done)

    if strict and failures:
        name, error = failures[0]
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise RunError(f"{name}: {error}{more}") from error
    return results


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()

# ----------------------------------------------------------------------
# faultenergy.py  Energy of buf_8 under the zeroth-moment fault
# ----------------------------------------------------------------------

import difflib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import files, power
from .flow import extracted_netlist, reduced_netlist

ROOT     = Path(__file__).resolve().parent.parent
PATCH    = ROOT / "tests" / "faults" / "zeroth_moment.patch"
COPIED   = ("sorrel", "templates", "pyproject.toml", "spec", "signoff/pending")
SCRATCH  = Path("build/fault_energy")
RUN_ROOT = Path("build/runs/fault_energy")
REPORT   = Path("reports/fault_energy.txt")
DATA     = Path("build/reports/fault_energy.json")

CELL     = "buf_8"
ARC      = "A->X"
NETWORK  = "X+1"       # output network after merging, the one `make faults` checks
SLEW     = 86.6e-12    # s, middle index slew
LOAD     = 100e-15     # F
EDGES    = ("rise", "fall")
NETLISTS = ("full", "reduced", "faulted")


class FaultEnergyError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Patched copy
# ----------------------------------------------------------------------

def make_copy(folder, root=ROOT, extracted=Path("build/extracted")):
    """A fresh copy of the project's sources in FOLDER, whose build/extracted
    points at the project's extracted netlists."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = Path(root) / name
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        elif source.is_file():
            shutil.copy2(source, target)
        else:
            raise FaultEnergyError(f"copy: {source} missing")

    extracted = Path(extracted).resolve()
    if not extracted.is_dir():
        raise FaultEnergyError(f"copy: extracted netlists missing: {extracted}")
    (folder / "build").mkdir()
    (folder / "build" / "extracted").symlink_to(extracted)
    return folder


def apply_patch(folder, patch=PATCH):
    """Apply PATCH to the copy in FOLDER with patch -p1."""
    patch = Path(patch).resolve()
    if not patch.is_file():
        raise FaultEnergyError(f"patch missing: {patch}")
    tool = shutil.which("patch")
    if tool is None:
        raise FaultEnergyError("patch not found on PATH")
    done = subprocess.run([tool, "-p1", "--batch", "--forward", "--no-backup-if-mismatch",
                           "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        output = (done.stdout + done.stderr).strip()
        raise FaultEnergyError(f"patch {patch} does not apply to the copy in {folder}: {output}")


def changes(root, copy, tree="sorrel"):
    """{relative path: (lines removed, lines added)} of every file under
    TREE that differs between ROOT and COPY, or is in one of them only."""
    def listing(base):
        top = Path(base) / tree
        return {path.relative_to(base) for path in top.rglob("*")
                if path.is_file() and "__pycache__" not in path.parts}

    ours, theirs = listing(root), listing(copy)
    found = {}
    for relative in sorted(ours | theirs):
        before = (Path(root) / relative).read_text().splitlines() if relative in ours else []
        after = (Path(copy) / relative).read_text().splitlines() if relative in theirs else []
        if before == after and relative in ours and relative in theirs:
            continue
        removed, added = [], []
        matcher = difflib.SequenceMatcher(None, before, after, autojunk=False)
        for tag, first, last, start, stop in matcher.get_opcodes():
            if tag != "equal":
                removed += before[first:last]
                added += after[start:stop]
        found[str(relative)] = (removed, added)
    return found


# ----------------------------------------------------------------------
# Rebuild in the copy
# ----------------------------------------------------------------------

def _step(copy, name, arguments, python):
    """Run python with ARGUMENTS in the copy, its output in NAME.log. Returns
    (exit status, seconds)."""
    started = time.time()
    log = Path(copy) / f"{name}.log"
    environment = dict(os.environ, PYTHONPATH=str(Path(copy).resolve()))
    try:
        with open(log, "w") as output:
            done = subprocess.run([python, *arguments], cwd=copy, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise FaultEnergyError(f"{name}: cannot run {python}: {error}") from None
    return done.returncode, time.time() - started


def _tail(copy, name, lines=5):
    text = (Path(copy) / f"{name}.log").read_text(errors="replace").strip().splitlines()
    return " | ".join(text[-lines:])


def rebuild(copy, cell, jobs, python=sys.executable):
    """Reduce CELL's networks and write its reduced netlist in the copy,
    with the copy's own sources. Returns (claims report, seconds by step)."""
    copy = Path(copy)
    seconds = {}

    # sources of the copy
    status, seconds["import"] = _step(copy, "import", ["-c", "import sorrel; print(sorrel.__file__)"],
                                      python)
    if status != 0:
        raise FaultEnergyError(f"import: sorrel does not import in the copy in {copy}: "
                               f"{_tail(copy, 'import')}")
    found = (copy / "import.log").read_text().strip()
    if not found.startswith(str(copy.resolve())):
        raise FaultEnergyError(f"import: the copy in {copy} runs sorrel from {found}")

    # Under the fault the claims command misses, and it fails on rows
    # of other cells that its run leaves stale, so its status says
    # nothing. The report must be written and hold every network checked.
    status, seconds["claims"] = _step(copy, "claims", ["-m", "sorrel.cli", "check", "claims",
                                                       "--cells", cell, "--out", "build",
                                                       "--jobs", str(jobs)], python)
    path = copy / "build" / "reports" / "claims.json"
    if not path.is_file():
        raise FaultEnergyError(f"claims: no report written (exit {status}): {_tail(copy, 'claims')}")
    report = files.read_json(path, FaultEnergyError, "claims report")
    if report.get("errors"):
        failed = "; ".join(f"{item}: {reason}" for item, reason in report["errors"].items())
        raise FaultEnergyError(f"claims: {path}: could not check {failed}")

    status, seconds["playback"] = _step(copy, "playback", ["-m", "sorrel.cli", "playback",
                                                           "--cells", cell], python)
    netlist = copy / reduced_netlist(cell)
    if status != 0 or not netlist.is_file():
        raise FaultEnergyError(f"playback: {cell} not written (exit {status}): "
                               f"{_tail(copy, 'playback')}")
    return report, seconds


# Figures of the claims that the fault must move: key, column heading,
# limit of spec/limits.toml
FIGURES = (("block_moment_0",       "j = 0",  "block_moments"),
           ("dc_admittance",        "DC",     "dc_first_moment"),
           ("first_moment",         "M1",     "dc_first_moment"),
           ("level_one_admittance", "L1 adm", "level_one_admittance"))


def _figures(record):
    return {"block_moment_0":       record["level_one_moments"][0],
            "dc_admittance":        record["final_moments"][0],
            "first_moment":         record["final_moments"][1],
            "level_one_admittance": record["rows"]["level-one-admittance"]["figure"]}


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def claims_rows(report, cell, where, network=NETWORK):
    """(rows, bounds) of every network of CELL in a claims report: the
    level-one block moment at j = 0, the final model's DC admittance and
    first moment and the level-one admittance, and the figures over their
    bounds. NETWORK must be among them."""
    limits = report.get("limits", {})
    bounds = {}
    for key, _, limit in FIGURES:
        if not _number(limits.get(limit)):
            raise FaultEnergyError(f"{where}: no limit {limit}")
        bounds[key] = float(limits[limit])

    rows = []
    for record in report.get("networks", []):
        if record.get("cell") != cell:
            continue
        name = f"{cell}/{record.get('network')}"
        if record.get("reason"):
            raise FaultEnergyError(f"{where}: {name}: {record['reason']}")
        try:
            figures = _figures(record)
            row = {"network": record["network"], "internal": int(record["n_internal"]),
                   "q1": int(record["q1"])}
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise FaultEnergyError(f"{where}: {name} has no figure {error}") from None
        for key, value in figures.items():
            if not _number(value):
                raise FaultEnergyError(f"{where}: {name} {key} is not a number ({value!r})")
            row[key] = float(value)
        row["misses"] = [key for key, _, _ in FIGURES if row[key] > bounds[key]]
        rows.append(row)
    if network not in [row["network"] for row in rows]:
        raise FaultEnergyError(f"{where}: no record of {cell}/{network}")
    return rows, bounds


# ----------------------------------------------------------------------
# Energies
# ----------------------------------------------------------------------

def shift(full, other):
    """(fJ, %) by which OTHER moves from FULL, both in joules. The share
    is of the full energy's size, so it carries the sign of the shift."""
    for value, which in ((full, "full"), (other, "other")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FaultEnergyError(f"energy of the {which} netlist is not a number ({value!r})")
    if full == 0.0:
        raise FaultEnergyError("energy of the full netlist is 0 J, so no share can be taken")
    difference = other - full
    return difference * 1e15, difference / abs(full) * 100.0


def edge_rows(energies, percent, floor):
    """{edge: row} from ENERGIES {netlist: {edge: joules}}."""
    rows = {}
    for edge in EDGES:
        missing = [which for which in NETLISTS if edge not in energies.get(which, {})]
        if missing:
            raise FaultEnergyError(f"no {edge} energy of the {', '.join(missing)} netlist")
        full, reduced, faulted = (energies[which][edge] for which in NETLISTS)
        row = {"full_fj": full * 1e15, "reduced_fj": reduced * 1e15, "faulted_fj": faulted * 1e15}
        row["reduced_shift_fj"], row["reduced_shift_pct"] = shift(full, reduced)
        row["faulted_shift_fj"], row["faulted_shift_pct"] = shift(full, faulted)
        row["bound_fj"] = power.bound(full, percent, floor) * 1e15
        row["faulted_within"] = abs(row["faulted_shift_fj"]) <= row["bound_fj"]
        rows[edge] = row
    return rows


def measure(path, which, corner_name, jobs, run_root=RUN_ROOT):
    """{edge: (delay, slew, energy)} of buf_8 A to X at the fixed point."""
    from .characterise.flow import measure_points
    try:
        measured = measure_points(path, CELL, [(SLEW, LOAD)], corner_name, Path(run_root) / which,
                                  jobs)
    except Exception as error:
        raise FaultEnergyError(f"ngspice on the {which} netlist {path}: "
                               f"{type(error).__name__}: {error}") from error
    if ARC not in measured:
        raise FaultEnergyError(f"{which} netlist {path}: arc {ARC} not measured")
    return {edge: measured[ARC][edge][0] for edge in EDGES}


# ----------------------------------------------------------------------
# Report text
# ----------------------------------------------------------------------

ENERGY_HEADINGS = ("edge", "full", "reduced", "shift", "shift %", "faulted", "shift", "shift %",
                   "bound", "faulted shift")
ENERGY_KEYS     = ("full_fj", "reduced_fj", "reduced_shift_fj", "reduced_shift_pct", "faulted_fj",
                   "faulted_shift_fj", "faulted_shift_pct", "bound_fj")
SHORT           = {key: heading for key, heading, _ in FIGURES}

NUMBER     = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
TITLE_LINE = re.compile(r"Zeroth-moment fault, internal energy of (?P<cell>\S+) (?P<input>\S+) to "
                        r"(?P<output>\S+) at (?P<corner>\S+)$")
RUN_LINE   = re.compile(rf"Written by `(?P<command>[^`]+)` at commit (?P<commit>.+) in "
                        rf"(?P<total>{NUMBER}) s$")
POINT_LINE = re.compile(rf"Point: input slew (?P<slew>{NUMBER}) ps, load (?P<load>{NUMBER}) fF$")
BOUND_LINE = re.compile(rf"Bound: (?P<pct>{NUMBER})% of the full energy or (?P<fj>{NUMBER}) fJ")
LIMIT_LINE = re.compile(rf"Bounds: (?P<block_moment_0>{NUMBER}) for j = 0, (?P<dc>{NUMBER}) for DC "
                        rf"and M1, (?P<level_one_admittance>{NUMBER}) for L1 adm\.$")
ENERGY_ROW = re.compile(r"(?P<edge>rise|fall)" + rf"\s+({NUMBER})" * 8 + r"\s+(within|outside)$")
CLAIMS_ROW = re.compile(r"(?P<network>\S+)\s+(?P<internal>\d+)\s+(?P<q1>\d+)"
                        + "".join(rf"\s+(?P<{key}>{NUMBER})" for key, _, _ in FIGURES)
                        + r"\s+(?P<verdict>pass|miss .+)$")


def _columns(lines, right):
    widths = [max(len(line[k]) for line in lines) for k in range(len(lines[0]))]
    return ["  " + "  ".join(cell.rjust(width) if k in right else cell.ljust(width)
                             for k, (cell, width) in enumerate(zip(line, widths))).rstrip()
            for line in lines]


def report_text(result):
    seconds = result["seconds"]
    bounds = result["claims_bounds"]
    lines = [f"Zeroth-moment fault, internal energy of {result['cell']} "
             f"{result['arc'].replace('->', ' to ')} at {result['corner']}",
             f"Written by `{result['command']}` at commit {result['commit']} in "
             f"{seconds['total']:.0f} s",
             f"Point: input slew {result['slew_ps']:g} ps, load {result['load_ff']:g} fF",
             f"Bound: {result['energy_pct']:g}% of the full energy or {result['energy_fj']:g} fJ, "
             f"whichever is larger",
             "",
             "Energies are in fJ, from the full extracted netlist, the project's reduced netlist",
             "and the reduced netlist rebuilt with the fault. Each shift is taken from the full",
             "netlist.",
             ""]
    table = [list(ENERGY_HEADINGS)]
    for edge, row in result["edges"].items():
        table.append([edge] + [f"{row[key]:+.4f}" if "shift" in key else f"{row[key]:.4f}"
                               for key in ENERGY_KEYS]
                     + ["within" if row["faulted_within"] else "outside"])
    lines += _columns(table, right=set(range(1, 9)))

    lines += ["",
              f"The claims of the faulted copy give the relative error of each model of "
              f"{result['cell']} against its",
              "full network: the level-one block moment at j = 0, the final model's DC admittance",
              "and first moment, and the level-one admittance. q1 is the level-one order.",
              f"Bounds: {bounds['block_moment_0']:g} for j = 0, {bounds['dc_admittance']:g} for DC "
              f"and M1, {bounds['level_one_admittance']:g} for L1 adm.",
              ""]
    table = [["network", "internal", "q1"] + [heading for _, heading, _ in FIGURES] + ["verdict"]]
    for row in result["claims"]:
        verdict = "miss " + ", ".join(SHORT[key] for key in row["misses"]) if row["misses"] else "pass"
        table.append([row["network"], str(row["internal"]), str(row["q1"])]
                     + [f"{row[key]:.2e}" for key, _, _ in FIGURES] + [verdict])
    lines += _columns(table, right=set(range(1, 3 + len(FIGURES))))

    lines += ["",
              "Run time in s: " + ", ".join(f"{step} {value:.1f}" for step, value in seconds.items()
                                            if step != "total"),
              "The run rebuilds the reduction of the cell in a patched copy, so it is kept out of",
              "`make check`."]
    return "\n".join(lines) + "\n"


def parse_text(text, where=REPORT):
    """The figures of a report written by report_text, under the same
    keys. A line that is missing, repeated or garbled fails, naming WHERE."""
    lines = [line.strip() for line in text.splitlines()]

    def one(pattern, what):
        found = [match for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            raise FaultEnergyError(f"{where}: {len(found)} lines of the {what}, not 1")
        return found[0]

    title, run_line = one(TITLE_LINE, "title"), one(RUN_LINE, "run")
    point, bound, limit = one(POINT_LINE, "point"), one(BOUND_LINE, "bound"), one(LIMIT_LINE, "bounds")
    parsed = {"cell": title["cell"], "arc": f"{title['input']}->{title['output']}",
              "corner": title["corner"], "command": run_line["command"],
              "commit": run_line["commit"], "total": float(run_line["total"]),
              "slew_ps": float(point["slew"]), "load_ff": float(point["load"]),
              "energy_pct": float(bound["pct"]), "energy_fj": float(bound["fj"]),
              "claims_bounds": {"block_moment_0": float(limit["block_moment_0"]),
                                "dc_admittance": float(limit["dc"]),
                                "first_moment": float(limit["dc"]),
                                "level_one_admittance": float(limit["level_one_admittance"])},
              "edges": {}, "claims": []}

    heading = next((k for k, line in enumerate(lines) if line.startswith("network ")), None)
    if heading is None:
        raise FaultEnergyError(f"{where}: no claims table")
    for line in lines[:heading]:
        match = ENERGY_ROW.match(line)
        if match is None:
            continue
        if match["edge"] in parsed["edges"]:
            raise FaultEnergyError(f"{where}: energy row of {match['edge']} given twice")
        values = [float(value) for value in match.groups()[1:9]]
        parsed["edges"][match["edge"]] = dict(zip(ENERGY_KEYS, values),
                                              faulted_within=match.groups()[9] == "within")
    missing = [edge for edge in EDGES if edge not in parsed["edges"]]
    if missing:
        raise FaultEnergyError(f"{where}: no energy row of {', '.join(missing)}")

    keys = {heading: key for key, heading, _ in FIGURES}
    for line in lines[heading + 1:]:
        if not line:
            break
        match = CLAIMS_ROW.match(line)
        if match is None:
            raise FaultEnergyError(f"{where}: claims row does not parse: {line}")
        row = {"network": match["network"], "internal": int(match["internal"]), "q1": int(match["q1"])}
        row.update({key: float(match[key]) for key, _, _ in FIGURES})
        verdict = match["verdict"]
        named = [] if verdict == "pass" else [name.strip() for name in verdict[5:].split(",")]
        unknown = [name for name in named if name not in keys]
        if unknown:
            raise FaultEnergyError(f"{where}: {row['network']} misses unknown figures {unknown}")
        row["misses"] = [keys[name] for name in named]
        parsed["claims"].append(row)
    if not parsed["claims"]:
        raise FaultEnergyError(f"{where}: no claims rows")
    return parsed


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def run(corner_name="tt", jobs=2, report=REPORT, data=DATA, scratch=SCRATCH, run_root=RUN_ROOT,
        command=None, patch=PATCH):
    """Rebuild buf_8 with the fault in a copy, measure the arc on the
    three netlists and write both reports. Returns the result."""
    from .variants import VariantError, run_label
    started = time.time()
    try:
        label = run_label(ROOT)["text"]
    except VariantError as error:
        raise FaultEnergyError(f"commit: {error}") from None
    try:
        percent, floor, _ = power.load_limits()
    except power.PowerError as error:
        raise FaultEnergyError(str(error)) from None
    netlists = {"full": extracted_netlist(CELL), "reduced": reduced_netlist(CELL)}
    for which, path in netlists.items():
        if not path.is_file():
            raise FaultEnergyError(f"{which} netlist of {CELL} missing: {path}")

    # patched copy
    copy_started = time.time()
    copy = make_copy(Path(scratch) / "copy")
    apply_patch(copy, patch)
    patched = changes(ROOT, copy)
    if not patched:
        raise FaultEnergyError(f"patch {patch} changed no source of the copy")
    seconds = {"copy": time.time() - copy_started}

    claims_report, steps = rebuild(copy, CELL, jobs)
    seconds.update(claims=steps["claims"], playback=steps["playback"])
    rows, bounds = claims_rows(claims_report, CELL, copy / "build" / "reports" / "claims.json")
    netlists["faulted"] = copy / reduced_netlist(CELL)

    # one arc on three netlists
    measured = {}
    for which, path in netlists.items():
        began = time.time()
        measured[which] = measure(path, which, corner_name, jobs, run_root)
        seconds[which] = time.time() - began
    energies = {which: {edge: values[edge][2] for edge in EDGES} for which, values in measured.items()}
    seconds["total"] = time.time() - started

    result = {"cell": CELL, "arc": ARC, "corner": corner_name,
              "command": command or f"sorrel fault-energy --corner {corner_name} --jobs {jobs}",
              "commit": label, "slew_ps": SLEW * 1e12, "load_ff": LOAD * 1e15,
              "energy_pct": percent, "energy_fj": floor * 1e15,
              "edges": edge_rows(energies, percent, floor), "claims": rows, "claims_bounds": bounds,
              "timing_ps": {which: {edge: [values[edge][0] * 1e12, values[edge][1] * 1e12]
                                    for edge in EDGES} for which, values in measured.items()},
              "netlists": {which: str(path) for which, path in netlists.items()},
              "patched": {path: {"removed": removed, "added": added}
                          for path, (removed, added) in patched.items()},
              "seconds": {step: round(value, 1) for step, value in seconds.items()}}
    text = report_text(result)
    files.write_json(data, result)
    files.write(report, text)
    print(text, end="")
    return result

# ----------------------------------------------------------------------
# flow.py  Characterisation of cells into one Liberty
# ----------------------------------------------------------------------

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import files, kit, runner
from .. import limits as limits_file
from . import cells as cells_module, grid, hidden, lef, measure, scout, sequential, shared, tristate, writer
from .header import corner_header

LIMITS    = limits_file.LIMITS
RUN_ROOT  = Path("build/runs")

# Points of one arc that one ngspice process walks
CHUNK = 25

class CharacteriseError(RuntimeError):
    pass


def limits(path=LIMITS):
    try:
        values = limits_file.section("characterise", ("between_pct", "between_ps", "refine_margin",
                                                      "side_state_pct", "predict_share"), path)
    except limits_file.LimitsError as error:
        raise CharacteriseError(str(error)) from None
    return (values["between_pct"] / 100.0, values["between_ps"] * 1e-12, values["refine_margin"],
            values["side_state_pct"] / 100.0, values["predict_share"])


def library_name(corner_name):
    return f"sorrel_{kit.corner(corner_name).name}"


def _describe(cell, ports=None):
    if isinstance(cell, cells_module.Cell):
        return cell
    return cells_module.cell(cell, ports)


# ----------------------------------------------------------------------
# Point runs
# ----------------------------------------------------------------------

@dataclass
class ArcWork:
    """Tables of one arc as they are built. Each of its characterised
    side states is measured at every point, and `measured` holds at each
    (slew, load) the slower state's delay and that state's slew, edge by
    edge."""
    cell: object
    arc: object
    netlist: Path
    drive: object
    slews: list
    loads: list
    states: list = None                              # characterised side states
    by_state: dict = field(default_factory=dict)     # state index -> {(slew, load): point}
    source: dict = field(default_factory=dict)       # (slew, load) -> {edge: state index}
    measured: dict = field(default_factory=dict)
    checked: dict = field(default_factory=dict)     # (slew, load) -> worst share of the bound
    added: list = field(default_factory=list)        # (round, axis, value)
    rounds: list = field(default_factory=list)       # misses of each round, by table and kind of point
    worst: tuple = None
    done: bool = False
    screened: list = field(default_factory=list)     # corner delays of every side state
    kind: str = "combinational"                      # or three_state_enable, three_state_disable


def _chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def states_of(work):
    if work.states is None:
        work.states = [work.arc.states[0]] if len(work.arc.states) == 1 else list(work.arc.states)
    return work.states


def run_points(works, wanted, corner_name, header, run_root, jobs, tag, tally=None):
    """Measure WANTED[k] (list of (slew, load)) of each work item in each
    of its states, chunked over the pool. Stores the results by state, and
    in `measured` once every state holds the point."""
    jobs_list, owners = [], []
    for work, points in zip(works, wanted):
        for number, state in enumerate(states_of(work)):
            done = work.by_state.setdefault(number, {})
            missing = [point for point in points if point not in done]
            for n, chunk in enumerate(_chunks(missing, CHUNK)):
                jobs_list.append(_point_job(work, state, chunk, corner_name, header, run_root,
                                            f"{tag}{n}"))
                owners.append((work, number, chunk))
    names = [f"{job.label} {job.folder.name}" for _, job in jobs_list]
    if tally is not None:
        tally["runs"] = tally.get("runs", 0) + len(jobs_list)
        tally["points"] = tally.get("points", 0) + sum(len(chunk) for _, _, chunk in owners)
    results = runner.run_all(_call, jobs_list, jobs, names, strict=False)
    failures = {}
    for (work, number, chunk), result in zip(owners, results):
        if isinstance(result, Exception):
            failures.setdefault(work.cell.full, result)
            continue
        for k, point in enumerate(chunk):
            work.by_state[number][point] = result[k]
    for work, points in zip(works, wanted):
        for point in points:
            if all(point in work.by_state.get(number, {}) for number in range(len(work.states))):
                work.measured[point], work.source[point] = slower(
                    [work.by_state[number][point] for number in range(len(work.states))])
    return failures


def _point_job(work, state, chunk, corner_name, header, run_root, tag):
    """(run function, job) of one chunk of points of a work item."""
    if work.arc.timing_type == "rising_edge":
        return sequential.run_clock, measure.arc_jobs(work.cell, work.arc, work.netlist, corner_name,
                                                      header, chunk, work.drive, run_root, tag, state)
    if work.kind == "combinational":
        return measure.run_arc, measure.arc_jobs(work.cell, work.arc, work.netlist, corner_name,
                                                 header, chunk, work.drive, run_root, tag, state)
    enable = work.kind == "three_state_enable"
    make = tristate.enable_jobs if enable else tristate.disable_jobs
    run = tristate.run_enable if enable else tristate.run_disable
    for job in make(work.cell, work.netlist, corner_name, header, chunk,
                    {work.arc.output: work.drive}, run_root, tag):
        if job.output == work.arc.output:
            return run, job
    raise CharacteriseError(f"{work.cell.full}: no {work.kind} job for {work.arc.output}")


def three_state_arcs(cell):
    """(arc, kind) of the enable and disable arcs of each three-state output."""
    arcs = []
    for pin in tristate.three_state_outputs(cell):
        control, disabling = tristate.control_of(cell, pin.name)
        for kind in tristate.KINDS:
            arcs.append((cells_module.Arc(control, pin.name, tristate.sense_of(kind, disabling),
                                          [{}], f" {kind}"), kind))
    return arcs


def three_state_works(cell, netlist, drives, models):
    """Enable and disable work items of each three-state output, on the
    output's own index."""
    works = []
    for arc, kind in three_state_arcs(cell):
        works.append(ArcWork(cell, arc, netlist, drives[(cell.full, arc.output)],
                             grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH),
                             grid.geometric(grid.LOAD_LOW, models[cell.full].max_capacitance[arc.output]),
                             kind=kind))
    return works


def slower(points):
    """Edge by edge, the (delay, slew) of the state with the larger delay,
    and the index of that state; the first of equal ones."""
    merged, source = {}, {}
    for edge in ("rise", "fall"):
        index = max(range(len(points)), key=lambda k: (points[k][edge][0], -k))
        merged[edge], source[edge] = points[index][edge], index
    return merged, source


# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

def corners(slews, loads):
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]


def pick_states(delays, share):
    """Side states to characterise from their delays at the grid corners,
    DELAYS[state][(corner, edge)]. The slowest state is the one slowest at
    most corners and edges (the first among equals); another state is
    kept where it is slower than that one by more than SHARE somewhere.
    Returns the kept state indices, the slowest first."""
    if not delays:
        raise CharacteriseError("no side state to pick from")
    keys = list(delays[0])
    wins = [0] * len(delays)
    for key in keys:
        wins[max(range(len(delays)), key=lambda k: (delays[k][key], -k))] += 1
    slowest = max(range(len(delays)), key=lambda k: (wins[k], -k))
    kept = [slowest]
    for k in range(len(delays)):
        if k != slowest and any(delays[k][key] > (1.0 + share) * delays[slowest][key] for key in keys):
            kept.append(k)
    return kept


def screen(works, corner_name, header, run_root, jobs, share, tally=None):
    """Run every side state of each multi-state arc at the four grid
    corners and keep the states that pick_states chooses. The corner runs
    stay as measured points of the kept states."""
    live = [work for work in works if len(work.arc.states) > 1]
    if not live:
        return {}
    for work in live:
        work.states = list(work.arc.states)
    wanted = [corners(work.slews, work.loads) for work in live]
    failures = run_points(live, wanted, corner_name, header, run_root, jobs, "screen", tally)
    for work, points in zip(live, wanted):
        if work.cell.full in failures:
            continue
        delays = [{(point, edge): work.by_state[number][point][edge][0]
                   for point in points for edge in ("rise", "fall")}
                  for number in range(len(work.states))]
        kept = pick_states(delays, share)
        work.screened = [{"state": cells_module.when(state), "kept": number in kept,
                          "delays_ps": [round(delays[number][(point, edge)] * 1e12, 4)
                                        for point in points for edge in ("rise", "fall")]}
                         for number, state in enumerate(work.states)]
        work.by_state = {new: work.by_state[old] for new, old in enumerate(kept)}
        work.states = [work.states[old] for old in kept]
        work.measured, work.source = {}, {}
        for point in points:
            work.measured[point], work.source[point] = slower(
                [work.by_state[number][point] for number in range(len(work.states))])
    return failures


# ----------------------------------------------------------------------
# Tables and the between-point check
# ----------------------------------------------------------------------

QUANTITIES = {"cell_rise": ("rise", 0), "rise_transition": ("rise", 1),
              "cell_fall": ("fall", 0), "fall_transition": ("fall", 1)}


DISABLE = {"cell_rise": ("rise", 0), "cell_fall": ("fall", 0)}


def quantities(work):
    """Tables of a work item; a disable arc has no transition of its own."""
    return DISABLE if work.kind == "three_state_disable" else QUANTITIES


def tables(work):
    found = {}
    for name, (edge, position) in quantities(work).items():
        found[name] = [[work.measured[(slew, load)][edge][position] for load in work.loads]
                       for slew in work.slews]
    return found


def power_when(work, state):
    """`when` of the power group of one characterised side state. Several
    characterised states each get their own. One state stands for the
    whole arc, which needs no `when` unless the input has an arc of the
    other sense to the same output, and then it gets the arc's states."""
    if len(work.states) > 1:
        return cells_module.when(state)
    if work.arc.suffix not in (cells_module.SUFFIX["positive_unate"], cells_module.SUFFIX["negative_unate"]):
        return ""
    return " | ".join(f"({cells_module.when(other)})" for other in work.arc.states)


def three_state_powers(enable, disable):
    """writer.Power of a three-state output from its enable and disable
    work items, on their shared index, in the kit's form: for each level
    that the data inputs drive, a group with their `when` whose
    rise_power is the enable that drives the output high and whose
    fall_power is the disable of a high output, and the other way round."""
    if (enable.slews, enable.loads) != (disable.slews, disable.loads):
        raise CharacteriseError(f"{enable.cell.full} {enable.arc.output}: enable and disable "
                                f"tables have different indices")
    control, _ = tristate.control_of(enable.cell, enable.arc.output)
    driven = tristate.driven_states(enable.cell, enable.arc.output, control)
    tables = {}
    for work in (enable, disable):
        measured = work.by_state.get(0, {})
        for edge in ("rise", "fall"):
            values = [[measured[(slew, load)][edge] for load in work.loads] for slew in work.slews]
            if any(len(value) < 3 or value[2] is None for line in values for value in line):
                raise CharacteriseError(f"{work.cell.full} {work.arc.name}: a {edge} energy "
                                        f"is missing")
            tables[(work.kind, edge)] = [[value[2] for value in line] for line in values]
    return [writer.Power(cells_module.when(driven[1]),
                         {"rise_power": tables[("three_state_enable", "rise")],
                          "fall_power": tables[("three_state_disable", "fall")]}),
            writer.Power(cells_module.when(driven[0]),
                         {"rise_power": tables[("three_state_disable", "rise")],
                          "fall_power": tables[("three_state_enable", "fall")]})]


def align_three_state(works, corner_name, header, run_root, jobs, tally):
    """Give the enable and disable tables of each three-state output one
    index, the union of theirs, so that one power group can hold an
    enable and a disable edge. Runs the points that each lacks."""
    pairs = {}
    for work in works:
        if work.kind in ("three_state_enable", "three_state_disable"):
            pairs.setdefault((work.cell.full, work.arc.output), {})[work.kind] = work
    live, wanted = [], []
    for pair in pairs.values():
        if len(pair) != 2:
            continue
        slews = sorted(set(pair["three_state_enable"].slews) | set(pair["three_state_disable"].slews))
        loads = sorted(set(pair["three_state_enable"].loads) | set(pair["three_state_disable"].loads))
        for work in pair.values():
            if (work.slews, work.loads) == (slews, loads):
                continue
            work.added += [("aligned", "slew", value) for value in slews if value not in work.slews]
            work.added += [("aligned", "load", value) for value in loads if value not in work.loads]
            work.slews, work.loads = slews, loads
            live.append(work)
            wanted.append(grid_wanted(work))
    if not live:
        return {}
    return run_points(live, wanted, corner_name, header, run_root, jobs, "aligned", tally)


def power_tables(work):
    """writer.Power of each characterised side state of a work item. A
    point without an energy fails, named."""
    points = [(slew, load) for slew in work.slews for load in work.loads]
    found = []
    for number, state in enumerate(states_of(work)):
        measured = work.by_state.get(number, {})
        for point in points:
            for edge in ("rise", "fall"):
                if len(measured[point][edge]) < 3 or measured[point][edge][2] is None:
                    raise CharacteriseError(
                        f"{work.cell.full} {work.arc.name}: no {edge} energy at "
                        f"{point[0] * 1e12:.4g} ps, {point[1] * 1e15:.4g} fF")
        tables = {f"{edge}_power": [[measured[(slew, load)][edge][2] for load in work.loads]
                                    for slew in work.slews]
                  for edge in ("rise", "fall")}
        covered = [state] if len(work.states) > 1 else list(work.arc.states)
        found.append(writer.Power(power_when(work, state), tables, covered))
    return found


def check_between(work, share, floor, margin):
    """Intervals of each index to split where interpolation misses a
    direct run by more than MARGIN of the bound. Keeps the worst miss as
    (share of the bound, table, slew, load, simulated, interpolated)."""
    values = tables(work)
    ratios, worst = {}, work.worst
    tally = {"points": 0, "missed": 0}
    for x, y, kind, i, j in grid.between_points(work.slews, work.loads):
        if (x, y) not in work.measured:
            continue
        direct = work.measured[(x, y)]
        ratio = 0.0
        for name, (edge, position) in quantities(work).items():
            simulated = direct[edge][position]
            interpolated = grid.bilinear(work.slews, work.loads, values[name], x, y)
            part = abs(interpolated - simulated) / max(share * abs(simulated), floor)
            ratio = max(ratio, part)
            if worst is None or part > worst[0]:
                worst = (part, name, x, y, simulated, interpolated)
            if part > margin:
                tally[name] = tally.get(name, 0) + 1
        ratios[(kind, i, j)] = ratio
        work.checked[(x, y)] = ratio
        tally["points"] += 1
        if ratio > margin:
            tally["missed"] += 1
            tally[kind] = tally.get(kind, 0) + 1
    work.worst = worst
    work.rounds.append(tally)
    return grid.refinement(ratios, margin)


def between_wanted(work, share=None, floor=None, predict=None):
    """Between points to run: all of them, or with PREDICT those where the
    grid's second differences predict a miss of more than PREDICT of the
    bound in some table."""
    points = grid.between_points(work.slews, work.loads)
    if predict is None:
        return [(x, y) for x, y, *_ in points]
    values = tables(work)
    chosen = []
    for x, y, kind, i, j in points:
        for name in quantities(work):
            miss = grid.predicted_miss(work.slews, work.loads, values[name], kind, i, j)
            reference = grid.bilinear(work.slews, work.loads, values[name], x, y)
            if miss > predict * max(share * abs(reference), floor):
                chosen.append((x, y))
                break
    return chosen


def grid_wanted(work):
    return [(slew, load) for slew in work.slews for load in work.loads]


# ----------------------------------------------------------------------
# Fixed grids
# ----------------------------------------------------------------------

def _index(values, scale, where):
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       for value in values)):
        raise CharacteriseError(f"{where} is not a list of two or more numbers: {values!r}")
    if values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{where} is not positive and increasing: {values}")
    return [value * scale for value in values]


def read_grids(path, cells):
    """Slews and loads of every arc, and the constraint indices, of CELLS
    (Cell) in the characterisation report at PATH:
    {cell: {"arcs": {arc name: (slews, loads)},
            "constraints": {(pin, timing type): (clock slews, data slews or None)}}}
    in seconds and farads. A cell, arc or constraint table that the
    report lacks fails, named."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"grid report missing: {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: not a characterisation report: {error}") from None
    held = report.get("cells") if isinstance(report, dict) else None
    if not isinstance(held, dict):
        raise CharacteriseError(f"{path}: no \"cells\" table of a characterisation report")

    found = {}
    for cell in cells:
        entry = held.get(cell.full)
        if not isinstance(entry, dict) or not isinstance(entry.get("arcs"), dict):
            raise CharacteriseError(f"{path}: no grid for {cell.full}")
        arcs = {}
        for arc in list(cell.arcs) + [arc for arc, _ in three_state_arcs(cell)]:
            item = entry["arcs"].get(arc.name)
            where = f"{path}: {cell.full} {arc.name}"
            if not isinstance(item, dict):
                raise CharacteriseError(f"{path}: no grid for {cell.full} arc {arc.name}")
            arcs[arc.name] = (_index(item.get("slews_ps"), 1e-12, f"{where} slews_ps"),
                              _index(item.get("loads_ff"), 1e-15, f"{where} loads_ff"))
        constraints = {}
        if cell.ff:
            items = entry.get("constraints")
            if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
                raise CharacteriseError(f"{path}: {cell.full} has no list of constraint tables")
            given = {(item.get("pin"), item.get("timing_type")): item for item in items}
            for pin, timing_type in sequential.constraint_keys(cell):
                item = given.get((pin, timing_type))
                where = f"{path}: {cell.full} {timing_type} of {pin}"
                if item is None:
                    raise CharacteriseError(f"{path}: no grid for {cell.full} {timing_type} of {pin}")
                datas = item.get("data_slews_ps")
                if timing_type == sequential.KINDS["width"]:
                    if datas is not None:
                        raise CharacteriseError(f"{where} has data slews, a pulse width has none")
                else:
                    datas = _index(datas, 1e-12, f"{where} data_slews_ps")
                constraints[(pin, timing_type)] = (
                    _index(item.get("clock_slews_ps"), 1e-12, f"{where} clock_slews_ps"), datas)
        found[cell.full] = {"arcs": arcs, "constraints": constraints}
    return found


# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

def characterise(cells, netlist_for, corner_name, out_path, jobs, run_root=RUN_ROOT, comment="",
                 grids=None):
    """Characterise CELLS (names, or Cell) from the netlists that
    NETLIST_FOR(name) gives, and write the Liberty of the corner to
    OUT_PATH, with a JSON report beside it. A cell that fails is left out
    and named in the returned report under "failed". With GRIDS, the path
    of another characterisation's report, every table takes the slews and
    loads of the same table there and no between point is run."""
    started = time.time()
    corner = kit.corner(corner_name)
    header = corner_header(corner_name)
    share, floor, margin, side_share, predict = limits()
    run_root = Path(run_root) / f"characterise_{corner.name}"
    cells = list(cells)
    described = [_describe(cell) for cell in cells]
    netlists = {cell.full: Path(netlist_for(item if isinstance(item, str) else cell.name))
                for item, cell in zip(cells, described)}
    for cell in described:
        if not netlists[cell.full].is_file():
            raise CharacteriseError(f"{cell.full}: netlist not found: {netlists[cell.full]}")
    fixed = None if grids is None else read_grids(grids, described)
    failed = {}

    # Loads, capacitance and leakage
    tasks, names, kinds = [], [], []
    for cell in described:
        netlist = netlists[cell.full]
        for pin in cell.outputs:
            tasks.append(scout.LoadJob(cell, pin.name, netlist, corner_name, header,
                                       run_root / f"{cell.name}_{pin.name}_load", grid.SLEW_HIGH))
            names.append(f"{cell.full} {pin.name} max_capacitance")
            kinds.append(("load", cell, pin.name))
        for pin in cell.inputs:
            tasks.append(measure.CapacitanceJob(cell, pin.name, netlist, corner_name, header,
                                                run_root / f"{cell.name}_{pin.name}_capacitance"))
            names.append(f"{cell.full} {pin.name} capacitance")
            kinds.append(("capacitance", cell, pin.name))
        tasks.append(measure.LeakageJob(cell, netlist, corner_name, header,
                                        run_root / f"{cell.name}_leakage"))
        names.append(f"{cell.full} leakage")
        kinds.append(("leakage", cell, None))
        for job in tristate.capacitance_jobs(cell, netlist, corner_name, header, run_root):
            tasks.append(job)
            names.append(f"{cell.full} {job.pin} capacitance with its driver off")
            kinds.append(("off capacitance", cell, job.pin))
    print(f"characterise {corner.name}: loads, capacitance and leakage of {len(described)} cells")
    stages = {"loads, capacitance and leakage": {"runs": len(tasks)}, "side states": {},
              "grids": {}, "between points": {}}
    stage_started = time.time()
    results = runner.run_all(_dispatch, [(kind[0], task) for kind, task in zip(kinds, tasks)],
                             jobs, names, strict=False)
    stages["loads, capacitance and leakage"]["seconds"] = round(time.time() - stage_started, 1)

    models = {cell.full: writer.CellModel(cell, lef.area(cell.full), [], {}, {}) for cell in described}
    drives = {}
    for (kind, cell, pin), result in zip(kinds, results):
        if isinstance(result, Exception):
            failed.setdefault(cell.full, str(result))
            continue
        model = models[cell.full]
        if kind == "load":
            model.max_capacitance[pin], drives[(cell.full, pin)] = result
        elif kind in ("capacitance", "off capacitance"):
            model.capacitance[pin] = result
        else:
            model.leakage = result

    # Grids
    works = []
    for cell in described:
        if cell.full in failed:
            continue
        for arc in cell.arcs:
            top = models[cell.full].max_capacitance[arc.output]
            works.append(ArcWork(cell, arc, netlists[cell.full], drives[(cell.full, arc.output)],
                                 grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH),
                                 grid.geometric(grid.LOAD_LOW, top), kind=arc.timing_type))
        works += three_state_works(cell, netlists[cell.full], drives, models)

    # The tables take the report's indices, while max_capacitance stays this
    # netlist's own scouted value, so a table may end above or below it.
    if fixed is not None:
        for work in works:
            work.slews, work.loads = (list(axis) for axis in
                                      fixed[work.cell.full]["arcs"][work.arc.name])
    print(f"characterise {corner.name}: side states of "
          f"{sum(len(work.arc.states) > 1 for work in works)} arcs at the grid corners")
    stage_started = time.time()
    for name, error in screen(works, corner_name, header, run_root, jobs, side_share,
                              stages["side states"]).items():
        failed.setdefault(name, str(error))
    stages["side states"]["seconds"] = round(time.time() - stage_started, 1)
    rounds = 0
    while True:
        live = [work for work in works if work.cell.full not in failed and not work.done]
        if not live:
            break
        print(f"characterise {corner.name}: round {rounds}, grids of {len(live)} arcs")
        wanted = [grid_wanted(work) for work in live]
        stage_started = time.time()
        for name, error in run_points(live, wanted, corner_name, header, run_root, jobs,
                                      f"r{rounds}g", stages["grids"]).items():
            failed.setdefault(name, str(error))
        stages["grids"]["seconds"] = round(stages["grids"].get("seconds", 0.0)
                                           + time.time() - stage_started, 1)
        live = [work for work in live if work.cell.full not in failed]
        if fixed is not None:
            for work in live:
                work.done = True
            break
        wanted = [between_wanted(work, share, floor, predict) for work in live]
        print(f"characterise {corner.name}: round {rounds}, {sum(map(len, wanted))} between points "
              f"predicted to miss")
        stage_started = time.time()
        for name, error in run_points(live, wanted, corner_name, header, run_root, jobs,
                                      f"r{rounds}b", stages["between points"]).items():
            failed.setdefault(name, str(error))
        stages["between points"]["seconds"] = round(stages["between points"].get("seconds", 0.0)
                                                    + time.time() - stage_started, 1)
        growing = False
        for work in live:
            if work.cell.full in failed:
                continue
            refine_1, refine_2 = check_between(work, share, floor, margin)
            if not refine_1 and not refine_2:
                work.done = True
                continue
            if rounds == grid.ROUNDS:
                part, name, x, y, simulated, interpolated = work.worst
                failed.setdefault(work.cell.full, (
                    f"{work.arc.name} {name} between points still misses after "
                    f"{rounds} rounds: {interpolated * 1e12:.2f} ps against "
                    f"{simulated * 1e12:.2f} ps at {x * 1e12:.3g} ps, {y * 1e15:.3g} fF"))
                continue
            slews, loads = grid.refine(work.slews, refine_1), grid.refine(work.loads, refine_2)
            work.added += [(rounds + 1, "slew", value) for value in slews if value not in work.slews]
            work.added += [(rounds + 1, "load", value) for value in loads if value not in work.loads]
            work.slews, work.loads = slews, loads
            work.worst = None
            growing = True
        if not growing:
            break
        rounds += 1

    # One index for the enable and disable of each three-state output
    stage_started = time.time()
    stages["aligned"] = {}
    for name, error in align_three_state([work for work in works if work.cell.full not in failed],
                                         corner_name, header, run_root, jobs,
                                         stages["aligned"]).items():
        failed.setdefault(name, str(error))
    stages["aligned"]["seconds"] = round(time.time() - stage_started, 1)

    # Events of two outputs
    live = [cell for cell in described if cell.full not in failed and shared.events(cell)]
    if live:
        print(f"characterise {corner.name}: events of two outputs of {len(live)} cells")
    stages["shared events"] = {}
    stage_started = time.time()
    events, errors = shared.run_cells(live, works, netlists, models, drives, corner_name, header,
                                      run_root, jobs, grids, stages["shared events"])
    for name, error in errors.items():
        failed.setdefault(name, error)
    stages["shared events"]["seconds"] = round(time.time() - stage_started, 1)

    # Constraints
    streams = [job for cell in described if cell.ff and cell.full not in failed
               for job in sequential.constraint_jobs(
                   cell, netlists[cell.full], corner_name, header, run_root,
                   grids=None if fixed is None else fixed[cell.full]["constraints"])]
    if streams:
        print(f"characterise {corner.name}: {len(streams)} constraint searches")
    stage_started = time.time()
    results = runner.run_all(sequential.run_constraint, streams, jobs,
                             [job.label for job in streams], strict=False)
    stages["constraints"] = {"searches": len(streams), "seconds": round(time.time() - stage_started, 1)}
    found = {}
    for job, result in zip(streams, results):
        if isinstance(result, Exception):
            failed.setdefault(job.cell.full, f"{job.label}: {result}")
            continue
        found.setdefault(job.cell.full, []).append((job, result))
    for name, pairs in found.items():
        if name not in failed:
            models[name].constraints = sequential.tables(pairs)

    # Hidden power
    hidden_reports = {}
    stage_started = time.time()
    for cell in described:
        if cell.full in failed or cell.ff or not hidden.groups(hidden.events(cell)):
            continue
        print(f"characterise {corner.name}: hidden power of {cell.full}")
        try:
            models[cell.full].hidden, hidden_reports[cell.full] = hidden.characterise(
                cell, netlists[cell.full], corner_name, header, run_root / f"{cell.name}_hidden", jobs)
        except (hidden.HiddenError, measure.MeasureError, runner.RunError) as error:
            failed.setdefault(cell.full, f"hidden power: {error}")
    stages["hidden power"] = {"runs": sum(item["runs"] for item in hidden_reports.values()),
                              "seconds": round(time.time() - stage_started, 1)}

    # Library
    measured = []
    for cell in described:
        if cell.full in failed:
            continue
        model = models[cell.full]
        for work in works:
            if work.cell.full != cell.full:
                continue
            if work.kind == "three_state_enable":
                disable = next(other for other in works if other.cell.full == cell.full
                               and other.kind == "three_state_disable"
                               and other.arc.output == work.arc.output)
                powers = three_state_powers(work, disable)
            elif work.kind == "three_state_disable":
                powers = []
            else:
                powers = power_tables(work)
            model.timings.append(writer.Timing(work.arc.input, work.arc.output, work.arc.sense,
                                               work.slews, work.loads, tables(work), work.kind,
                                               powers))
        model.shared = events.get(cell.full, [])
        shared.trim(model)
        if tristate.three_state_outputs(cell):
            model.note = tristate.note()
        measured.append(model)
    written = measured
    report = {
        "corner": corner.name,
        "library": library_name(corner_name),
        "jobs": jobs,
        "seconds": None,
        "stages": stages,
        "written": [model.cell.full for model in written],
        "failed": failed,
        "cells": {model.cell.full: {**_summary(model, works),
                                    "hidden": hidden_reports.get(model.cell.full)}
                  for model in measured},
    }
    for model in measured:
        report["cells"][model.cell.full]["shared"] = shared.summary(model.shared)
    if grids is not None:
        report["grids"] = str(grids)
    if written:
        writer.write(out_path, library_name(corner_name), header, written, comment)
    report["seconds"] = round(time.time() - started, 1)
    files.write_json(Path(out_path).with_suffix(".json"), report, indent=2)
    for name, error in failed.items():
        print(f"FAILED {name}: {error}")
    if not written:
        raise CharacteriseError(f"no cell of {corner.name} was written: "
                                + "; ".join(f"{name}: {error}" for name, error in failed.items()))
    return report


def _call(task):
    function, job = task
    return function(job)


def _dispatch(task):
    kind, job = task
    run = {"load": scout.run_max_capacitance, "capacitance": measure.run_capacitance,
           "off capacitance": tristate.run_z_capacitance, "leakage": measure.run_leakage}
    if kind == "leakage" and job.cell.ff:
        return sequential.run_leakage(job)
    return run[kind](job)


def _summary(model, works):
    arcs = {}
    for work in works:
        if work.cell.full != model.cell.full:
            continue
        worst = None
        if work.worst is not None:
            part, name, x, y, simulated, interpolated = work.worst
            worst = {"share_of_bound": round(part, 4), "table": name,
                     "slew_ps": round(x * 1e12, 4), "load_ff": round(y * 1e15, 4),
                     "simulated_ps": round(simulated * 1e12, 4),
                     "interpolated_ps": round(interpolated * 1e12, 4)}
        arcs[work.arc.name] = {
            "kind": work.kind,
            "sense": work.arc.sense,
            "states": [cells_module.when(state) for state in work.states],
            "screened": work.screened,
            "slews_ps": [round(value * 1e12, 4) for value in work.slews],
            "loads_ff": [round(value * 1e15, 4) for value in work.loads],
            "between_points": len(work.checked),
            "rounds": work.rounds,
            "added": [[step, axis, round(value * (1e12 if axis == "slew" else 1e15), 4)]
                      for step, axis, value in work.added],
            "worst_between": worst,
        }
    constraints = [{"pin": item.pin, "timing_type": item.timing_type,
                    "clock_slews_ps": [round(value * 1e12, 4) for value in item.index_1],
                    "data_slews_ps": (None if item.index_2 is None
                                      else [round(value * 1e12, 4) for value in item.index_2]),
                    "tables_ps": {name: [[round(value * 1e12, 3) for value in line] for line in rows]
                                  for name, rows in item.tables.items()},
                    "states": item.states}
                   for item in model.constraints]
    return {
        "constraints": constraints,
        "area_um2": model.area,
        "max_capacitance_ff": {pin: round(value * 1e15, 4) for pin, value in model.max_capacitance.items()},
        "capacitance_ff": {pin: [round(value * 1e15, 5) for value in pair]
                           for pin, pair in model.capacitance.items()},
        "leakage_nw": [[cells_module.when(state), watts * 1e9]
                       for state, watts in model.leakage],
        "arcs": arcs,
    }


# ----------------------------------------------------------------------
# Points for comparison of netlists
# ----------------------------------------------------------------------

def measure_points(netlist_path, cell, points, corner_name, run_root, jobs, ports=None,
                   states=None):
    """Delay and slew of every arc and output edge of CELL at each
    (input slew, load) of POINTS, in seconds:
    {arc name: {"rise": [(delay, slew), ...], "fall": [...]}}, lists in
    the order of POINTS. Edges are those of the output. STATES names the
    side states of each arc by their `when` text (all of them when not
    given), and each point takes the slower of them."""
    cell = _describe(cell, ports)
    header = corner_header(corner_name)
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise CharacteriseError(f"{cell.full}: netlist not found: {netlist_path}")
    points = [(float(slew), float(load)) for slew, load in points]
    if not points:
        raise CharacteriseError(f"{cell.full}: no points to measure")
    run_root = Path(run_root)

    outputs = sorted({arc.output for arc in cell.arcs})
    scouts = [scout.LoadJob(cell, output, netlist_path, corner_name, header,
                            run_root / f"{cell.name}_{output}_drive", grid.SLEW_HIGH)
              for output in outputs]
    drives = dict(zip(outputs, runner.run_all(scout.scout, scouts, jobs,
                                              [f"{cell.full} {output} drive" for output in outputs])))
    works = []
    for arc in cell.arcs:
        chosen = list(arc.states)
        if states is not None:
            if arc.name not in states:
                raise CharacteriseError(f"{cell.full}: no side states given for {arc.name}")
            known = {cells_module.when(state): state for state in arc.states}
            unknown = [text for text in states[arc.name] if text not in known]
            if unknown or not states[arc.name]:
                raise CharacteriseError(f"{cell.full} {arc.name}: side states {unknown or 'none'} "
                                        f"are not those of the arc")
            chosen = [known[text] for text in states[arc.name]]
        works.append(ArcWork(cell, arc, netlist_path, drives[arc.output], [], [], chosen))
    failures = run_points(works, [points] * len(works), corner_name, header, run_root, jobs, "points")
    if failures:
        name, error = next(iter(failures.items()))
        raise CharacteriseError(f"{name}: {error}")
    return {work.arc.name: {edge: [work.measured[point][edge] for point in points]
                            for edge in ("rise", "fall")}
            for work in works}

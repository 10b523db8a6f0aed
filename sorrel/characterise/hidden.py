# ----------------------------------------------------------------------
# hidden.py  Hidden power of toggles that hold every output
# ----------------------------------------------------------------------

import itertools
import time
from dataclasses import dataclass
from pathlib import Path

from .. import power, runner
from . import cells, decks, grid, writer
from .cells import CellError, evaluate, when
from .header import corner_header
from .measure import SETTLED, MeasureError, energy_window

# Output slew given to decks.timing, so that each edge has 2 ns to settle
# after its ramp. A slow part of the supply current is taken as leakage
# at the window's end, and it adds about 0.1 fJ for each doubling of the
# window (ebufn_2's A rising), well under the 1 fJ energy floor.
INTERNAL_SLEW = 0.1e-9

WINDOWS = decks.ARC_ENERGY
EDGES   = {"first": "rise", "second": "fall"}


class HiddenError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Events from the function
# ----------------------------------------------------------------------

@dataclass
class Event:
    """One hidden event. The first pin rises on the event's first edge
    and falls on its second; a second pin moves the other way at the same
    time. STATE holds the other inputs, and WHEN is the condition of the
    group the event belongs to."""
    pins: tuple
    state: dict
    when: str
    written: bool

    @property
    def label(self):
        held = when(self.state) or "no other input"
        if len(self.pins) == 1:
            return f"{self.pins[0]} when {held}"
        return f"{self.pins[0]} up {self.pins[1]} down when {held}"

    @property
    def group(self):
        if len(self.pins) == 1:
            return f"{self.pins[0]} when {self.when or 'always'}"
        return self.label


def output_level(cell, output, levels):
    """Level of OUTPUT in the input state LEVELS, None where it floats."""
    pin = cell.pins[output]
    if pin.three_state and evaluate(pin.three_state, levels):
        return None
    return cell.evaluate(output, levels)


def holds(cell, before, after, outputs=None):
    """True when no output (of OUTPUTS, all by default) changes from the
    input state BEFORE to AFTER. A floating output that stays floating is
    unchanged, and one that changes between driven and floating is not."""
    names = [pin.name for pin in cell.outputs] if outputs is None else outputs
    return all(output_level(cell, name, before) == output_level(cell, name, after)
               for name in names)


def _sides(cell, pins):
    others = [pin.name for pin in cell.inputs if pin.name not in pins]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def single_states(cell, pin, outputs=None):
    """Side states in which a toggle of PIN holds every output of OUTPUTS."""
    return [side for side in _sides(cell, [pin])
            if holds(cell, {**side, pin: 0}, {**side, pin: 1}, outputs)]


def pair_states(cell, first, second):
    """Side states in which FIRST rising while SECOND falls, and the
    reverse, hold every output."""
    return [side for side in _sides(cell, [first, second])
            if holds(cell, {**side, first: 0, second: 1}, {**side, first: 1, second: 0})]


def events(cell):
    """Every hidden event of CELL, single-pin events grouped by pin under
    the `when` of all their states. Where some output has no single-pin
    hidden event at all (fa_1's SUM), the opposite toggles of two inputs
    are searched too. These are reported only, because Liberty has no
    group for an event of two pins."""
    if cell.ff:
        raise HiddenError(f"{cell.full}: hidden power of a flip-flop cannot be found from "
                          f"its output functions")
    inputs = [pin.name for pin in cell.inputs]
    found = []
    for pin in inputs:
        states = single_states(cell, pin)
        if states:
            condition = cover(states, [name for name in inputs if name != pin])
            found += [Event((pin,), state, condition, True) for state in states]

    bare = [output.name for output in cell.outputs
            if not any(single_states(cell, pin, [output.name]) for pin in inputs)]
    if bare:
        for first, second in itertools.combinations(inputs, 2):
            for state in pair_states(cell, first, second):
                found.append(Event((first, second), state, when(state), False))
    return found


def groups(found):
    """{group label: [Event]} in the order of FOUND."""
    grouped = {}
    for event in found:
        grouped.setdefault(event.group, []).append(event)
    return grouped


def run_count(cell):
    """ngspice runs of characterise: one screening run for each group of
    several states and one table run for each group."""
    grouped = groups(events(cell))
    return sum(len(members) > 1 for members in grouped.values()) + len(grouped)


# ----------------------------------------------------------------------
# Condition of a group
# ----------------------------------------------------------------------

def cover(states, names):
    """Liberty `when` text true in exactly STATES, levels of NAMES, as a
    sum of prime implicants. Empty where every state is held."""
    wanted = {tuple(state[name] for name in names) for state in states}
    if len(wanted) == 2 ** len(names):
        return ""

    # Prime implicants, None marking a free variable
    primes, current = set(), set(wanted)
    while current:
        merged, used = set(), set()
        for one, other in itertools.combinations(sorted(current, key=str), 2):
            differ = [k for k in range(len(names)) if one[k] != other[k]]
            if len(differ) == 1 and None not in (one[differ[0]], other[differ[0]]):
                term = list(one)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((one, other))
        primes |= current - used
        current = merged

    def covers(term, bits):
        return all(level is None or level == bit for level, bit in zip(term, bits))

    def literals(term):
        return sum(level is not None for level in term)

    # Essential primes first, then the prime that covers most of the rest
    chosen, left = [], set(wanted)
    ordered = sorted(primes, key=lambda term: (literals(term), str(term)))
    for bits in sorted(wanted):
        holders = [term for term in ordered if covers(term, bits)]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    for term in chosen:
        left -= {bits for bits in left if covers(term, bits)}
    while left:
        term = max(ordered, key=lambda term: sum(covers(term, bits) for bits in left))
        chosen.append(term)
        left -= {bits for bits in left if covers(term, bits)}

    texts = []
    for term in sorted(chosen, key=lambda term: [2 if level is None else level for level in term]):
        text = " & ".join(name if level else f"!{name}"
                        for name, level in zip(names, term) if level is not None)
        texts.append(f"({text})" if len(chosen) > 1 and literals(term) > 1 else text)
    condition = " | ".join(texts)

    for bits in itertools.product((0, 1), repeat=len(names)):
        if evaluate(condition, dict(zip(names, bits))) != (bits in wanted):
            raise HiddenError(f"condition '{condition}' does not cover its states")
    return condition


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass
class HiddenJob:
    """Runs of the toggle of PINS (the first rising first, a second one
    falling with it) at each of SLEWS in each of STATES of the other
    inputs."""
    cell: object
    pins: tuple
    states: list
    slews: list
    netlist: Path
    corner_name: str
    header: object
    folder: Path
    label: str
    klu: bool = True


def hidden_deck(job, windows, points):
    """Deck of JOB over POINTS [(state, window)]."""
    cell, header = job.cell, job.header
    vdd = header.voltage
    values = decks.common(cell, job.netlist, job.corner_name, header, held=points[0][0])
    values["EVENT"] = " ".join(job.pins)

    # Toggled inputs
    inputs, alters = [], []
    for number, pin in enumerate(job.pins):
        name = f"vin_{pin.lower()}"
        low, high = ("0", decks.number(vdd)) if number == 0 else (decks.number(vdd), "0")
        first, second = ("rise", "fall") if number == 0 else ("fall", "rise")
        inputs.append(f"{name} {pin} 0 pulse({low} {high} 10p 10p 10p 1n 4n)")
        alters.append(f"  alter @{name}[pulse] = [ {low} {high} $&start $&{first}_{number} "
                      f"$&{second}_{number} $&width $&period ]")

    # Held inputs, one level a point
    levels = []
    for pin in points[0][0]:
        column = [state[pin] * vdd for state, _ in points]
        levels.append(f"compose level_{pin.lower()} values "
                      + " ".join(decks.number(value) for value in column + column[-1:]))
        alters.append(f"  let level = level_{pin.lower()}[k]")
        alters.append(f"  alter vhold_{pin.lower()} dc = $&level")

    # Ramps of each toggled pin, rise and fall in its own direction
    ramps = []
    for number, pin in enumerate(job.pins):
        for edge in ("rise", "fall"):
            column = [getattr(window, edge) for _, window in points]
            ramps.append(f"compose {edge}_ramps_{number} values "
                         + " ".join(decks.number(value) for value in column + column[-1:]))
    levels = ramps + levels
    alters = [f"  let {edge}_{number} = {edge}_ramps_{number}[k]"
              for number in range(len(job.pins)) for edge in ("rise", "fall")] + alters

    outputs = [pin.name for pin in cell.outputs]
    loads, measures = [], []
    for output in outputs:
        loads.append(f"vload_{output.lower()} {output} load_{output.lower()} 0")
        loads.append(f"cload_{output.lower()} load_{output.lower()} 0 "
                     f"{decks.number(grid.LOAD_LOW)}")
        for window in WINDOWS:
            for name, what in (("high", "max"), ("low", "min")):
                record = f"{name}_{window.name}_{output.lower()}"
                measures.append(f"  meas tran {record} {what} v({output}) "
                                f"from=$&{window.start} to=$&{window.stop}")
                measures.append(f'  echo "sorrel $&k {record} $&{record}"')
        record = f"begin_{output.lower()}"
        measures.append(f"  meas tran {record} find v({output}) at=$&start")
        measures.append(f'  echo "sorrel $&k {record} $&{record}"')

    values.update({
        "INPUTS":  "\n".join(inputs),
        "LOADS":   "\n".join(loads),
        "LEVELS":  "\n".join(levels),
        "ALTERS":  "\n".join(alters),
        "OUTPUTS": "\n".join(measures + [decks.rest_lines(outputs, WINDOWS)]),
        "ENERGY":  decks.energy_lines(cell, header, WINDOWS,
                                      {output: f"vload_{output.lower()}" for output in outputs},
                                      "quiet"),
        "COUNT":   str(len(points)),
    })
    for field_name, attribute in (("STARTS", "start"), ("RISES", "rise"), ("FALLS", "fall"),
                                  ("WIDTHS", "width"), ("TURNS", "turn"), ("STOPS", "stop"),
                                  ("STEPS", "step"), ("LIMITS", "limit")):
        column = [getattr(window, attribute) for _, window in points]
        values[field_name] = " ".join(decks.number(value) for value in column + column[-1:])
    text = decks.render("hidden.sp", values)
    return text if job.klu else decks.sparse(text)


def expected(cell, header):
    outputs = [pin.name for pin in cell.outputs]
    names = decks.energy_names(cell, header, WINDOWS, outputs)
    for output in outputs:
        names.append(f"begin_{output.lower()}")
        for window in WINDOWS:
            names += [f"{kind}_{window.name}_{output.lower()}" for kind in ("high", "low", "rest")]
    return names


def run_states(job):
    """[{slew: {"rise": J, "fall": J, "glitch": V}} for each state of JOB].
    Rise is the energy of the first pin's rising edge. Glitch is the
    largest excursion of any output from its held level over both edges."""
    cell, header = job.cell, job.header
    if not job.states or not job.slews:
        raise HiddenError(f"{job.label}: no state or no slew to run")
    unknown = [pin for pin in job.pins if pin not in cell.pins
               or cell.pins[pin].direction != "input"]
    if unknown or len(job.pins) not in (1, 2):
        raise HiddenError(f"{job.label}: toggled pins {', '.join(job.pins)} are not one or two "
                          f"inputs of {cell.full}")
    others = {pin.name for pin in cell.inputs if pin.name not in job.pins}
    if len(set(job.slews)) != len(job.slews):
        raise HiddenError(f"{job.label}: slews {job.slews} repeat")
    for state in job.states:
        if set(state) != others:
            raise HiddenError(f"{job.label}: state {when(state) or 'none'} does not hold exactly "
                              f"the inputs {', '.join(sorted(others))}")
        before, after = toggled(job.pins, state, 0), toggled(job.pins, state, 1)
        try:
            held = holds(cell, before, after)
        except CellError as error:
            raise HiddenError(f"{job.label}: state {when(state) or 'none'}: {error}") from None
        if not held:
            raise HiddenError(f"{job.label}: an output changes in state {when(state) or 'none'}, "
                              f"so the toggle is not hidden")

    vdd = header.voltage
    windows = [decks.timing(slew, grid.LOAD_LOW, INTERNAL_SLEW, header) for slew in job.slews]
    points = [(state, window) for state in job.states for window in windows]
    names = {k: f"{when(state) or 'no other input'}, input slew {window.slew * 1e12:.4g} ps"
             for k, (state, window) in enumerate(points)}
    deck = hidden_deck(job, windows, points)
    folder = runner.folder(job.folder.parent, job.folder.name)
    result = runner.run(deck, folder, job.label, names, expected(cell, header))

    returned = power.load_limits()[2]
    outputs = [pin.name for pin in cell.outputs]
    found = [{} for _ in job.states]
    for k, (state, window) in enumerate(points):
        record = result.records[str(k)]
        where = f"{job.label} at {names[k]}"
        glitch = check_outputs(cell, record, toggled(job.pins, state, 0), vdd, where)
        point = {"glitch": glitch}
        for window_name, edge in EDGES.items():
            event = energy_window(cell, header, record, window_name, window,
                                  {output: None for output in outputs})
            point[edge] = power.internal_energy(event, vdd, f"{where}, input {edge}", returned)
        found[k // len(windows)][window.slew] = point
    return found


def toggled(pins, state, step):
    """Input levels before (STEP 0) or after (STEP 1) the first edge."""
    levels = dict(state)
    levels[pins[0]] = step
    if len(pins) == 2:
        levels[pins[1]] = 1 - step
    return levels


def check_outputs(cell, record, levels, vdd, where):
    """Largest excursion in volts of any output over both windows, from
    the rail its function gives or, where it floats, from the level it
    held when the first edge began. A driven output must end each window
    within SETTLED of VDD of its rail. A floating output is held by its
    load alone and shares charge with the output stack (ebufn_2's Z moves
    by about 0.2 V), so its level is reported and not checked."""
    worst = 0.0
    for pin in cell.outputs:
        key = pin.name.lower()
        level = output_level(cell, pin.name, levels)
        held = record[f"begin_{key}"] if level is None else level * vdd
        for window in WINDOWS:
            high, low = record[f"high_{window.name}_{key}"], record[f"low_{window.name}_{key}"]
            excursion = max(high - held, held - low)
            rest = record[f"rest_{window.name}_{key}"]
            if level is not None and abs(rest - held) > SETTLED * vdd:
                raise MeasureError(f"{where}: output {pin.name} ends the input "
                                   f"{EDGES[window.name]} window at {rest:.6g} V, "
                                   f"{abs(rest - held) * 1e3:.4g} mV from its rail "
                                   f"(glitch {excursion * 1e3:.4g} mV)")
            worst = max(worst, excursion)
    return worst


def run_hidden(job):
    """{slew: {"rise": J, "fall": J, "glitch": V}} of a job of one state."""
    if len(job.states) != 1:
        raise HiddenError(f"{job.label}: {len(job.states)} states; one is run for a table")
    return run_states(job)[0]


# ----------------------------------------------------------------------
# Choice of a group's state
# ----------------------------------------------------------------------

def pick(screened):
    """Index of the state with the largest sum of rise and fall energy
    over its slews, the first of equal ones. SCREENED holds one
    {slew: {"rise", "fall"}} for each state."""
    best, chosen = None, None
    for index, measured in enumerate(screened):
        if not measured:
            raise HiddenError(f"state {index} has no energy measured")
        total = sum(point["rise"] + point["fall"] for point in measured.values())
        if best is None or total > best:
            best, chosen = total, index
    return chosen


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def group_job(cell, index, label, members, slews, netlist, corner_name, header, run_root, tag):
    """Job of the group LABEL (number INDEX of its cell) over the states
    of MEMBERS, a list of Event."""
    return HiddenJob(cell, members[0].pins, [event.state for event in members], list(slews),
                     Path(netlist), corner_name, header,
                     Path(run_root) / f"{cell.name}_hidden{index}_{tag}", f"{cell.full} {label}")


def _choose(cell, grouped, labels, netlist, corner_name, header, run_root, jobs, tally):
    """{group label: (chosen Event, screened energies or None)} of the
    groups LABELS. A group of several states is run at the end slews of
    the index in each of them, and the state with the largest rise plus
    fall energy stands for the group."""
    slews = grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)
    ends = [slews[0], slews[-1]]
    numbers = list(grouped)
    screens = [(label, group_job(cell, numbers.index(label), label, grouped[label], ends, netlist,
                                 corner_name, header, run_root, "screen"))
               for label in labels if len(grouped[label]) > 1]
    results = runner.run_all(run_states, [job for _, job in screens], jobs,
                             [job.label for _, job in screens])
    tally["runs"] += len(screens)
    chosen = {label: (grouped[label][0], None) for label in labels}
    for (label, _), screened in zip(screens, results):
        chosen[label] = (grouped[label][pick(screened)], screened)
    return chosen


def _tables(cell, grouped, chosen, slews, netlist, corner_name, header, run_root, jobs, tally):
    """{group label: {slew: {"rise", "fall", "glitch"}}} of each group's
    chosen state over SLEWS."""
    labels = list(grouped)
    tables = [group_job(cell, labels.index(label), label, [chosen[label][0]], slews, netlist,
                        corner_name, header, run_root, "table")
              for label in labels]
    results = runner.run_all(run_hidden, tables, jobs, [job.label for job in tables])
    tally["runs"] += len(tables)
    return dict(zip(labels, results))


def characterise(cell, netlist, corner_name, header, run_root, jobs):
    """(written, report) of the hidden power of CELL. WRITTEN holds a
    writer.HiddenPower for each input pin and `when`, and the report
    gives every group's states, the one that stood for it, its energies
    and the runs spent."""
    started = time.time()
    grouped = groups(events(cell))
    tally = {"runs": 0}
    slews = grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)
    chosen = _choose(cell, grouped, list(grouped), netlist, corner_name, header, run_root, jobs,
                     tally)
    measured = _tables(cell, grouped, chosen, slews, netlist, corner_name, header, run_root, jobs,
                       tally)

    written, report = [], {}
    for label, members in grouped.items():
        event, screened = chosen[label]
        table = measured[label]
        rise = [table[slew]["rise"] for slew in slews]
        fall = [table[slew]["fall"] for slew in slews]
        if event.written:
            written.append(writer.HiddenPower(event.pins[0], event.when, slews, rise, fall))
        report[label] = {
            "pins": list(event.pins),
            "when": event.when,
            "written": event.written,
            "states": len(members),
            "chosen": when(event.state),
            "screened_fj": None if screened is None else {
                when(member.state): [[round(point[edge] * 1e15, 4) for edge in ("rise", "fall")]
                                     for point in result.values()]
                for member, result in zip(members, screened)},
            "slews_ps": [round(slew * 1e12, 4) for slew in slews],
            "rise_fj": [round(value * 1e15, 4) for value in rise],
            "fall_fj": [round(value * 1e15, 4) for value in fall],
            "glitch_mv": round(max(point["glitch"] for point in table.values()) * 1e3, 3),
        }
    return written, {"runs": tally["runs"], "seconds": round(time.time() - started, 1),
                     "groups": report}


# ----------------------------------------------------------------------
# Full against reduced
# ----------------------------------------------------------------------

def measure_hidden(netlist, cell_name, slews, corner_name, run_root, jobs, states=None):
    """{group label: {"rise": [J per slew], "fall": [...]}} for one event
    of every group of the cell, over SLEWS. STATES maps a group label to
    the `when` text of the state to run, so that two netlists run the same
    events. A group not in it is screened on this netlist, as in
    characterise."""
    cell = cells.cell(cell_name) if isinstance(cell_name, str) else cell_name
    header = corner_header(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise HiddenError(f"{cell.full}: netlist not found: {netlist}")
    slews = [float(slew) for slew in slews]
    if not slews or len(set(slews)) != len(slews):
        raise HiddenError(f"{cell.full}: slews {slews} are empty or repeated")
    grouped = groups(events(cell))
    if not grouped:
        raise HiddenError(f"{cell.full}: no hidden event")
    states = dict(states or {})
    unknown = [label for label in states if label not in grouped]
    if unknown:
        raise HiddenError(f"{cell.full}: no hidden group '{unknown[0]}'")

    tally = {"runs": 0}
    fixed = {}
    for label, text in states.items():
        known = {when(member.state): member for member in grouped[label]}
        if text not in known:
            raise HiddenError(f"{cell.full} {label}: '{text}' is not one of its states")
        fixed[label] = (known[text], None)
    rest = [label for label in grouped if label not in fixed]
    chosen = _choose(cell, grouped, rest, netlist, corner_name, header, run_root, jobs, tally)
    chosen.update(fixed)
    measured = _tables(cell, grouped, chosen, slews, netlist, corner_name, header, run_root, jobs,
                       tally)
    return {label: {edge: [measured[label][slew][edge] for slew in slews]
                    for edge in ("rise", "fall")}
            for label in grouped}

# ----------------------------------------------------------------------
# decks.py  Characterisation decks from the templates
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit

TEMPLATES = Path(__file__).resolve().parent.parent.parent / "templates"
FIELD     = re.compile(r"\{\{([A-Z_]+)\}\}")

# Time before the first input edge, and the least settling time after one.
# Some supply currents settle long after the output (mux4_2's VPB current
# from S0 still decays with about 5 ns from 8 nA once X has settled), and
# the energy window must hold them.
LEAD   = 20e-12
QUIET  = 5e-9

# Settling time after an edge, in output slews. The output of a single
# pole has settled to 0.1% of the swing after 5 of its 20-80% slews.
SETTLE = 10.0

# Spacing of the tail samples of an energy window, as a share of its
# settling time
TAIL = 0.2

# Steps: each tran prints about STEPS points, and the largest step is a
# fifth of the longer of the input ramp and a tenth of the settling time.
STEPS = 500


class DeckError(RuntimeError):
    pass


def render(template, values):
    path = TEMPLATES / template
    if not path.is_file():
        raise DeckError(f"deck template not found: {path}")
    text = path.read_text()
    wanted = set(FIELD.findall(text))
    missing = wanted - set(values)
    if missing:
        raise DeckError(f"{path}: no value for {', '.join(sorted(missing))}")
    unused = set(values) - wanted
    if unused:
        raise DeckError(f"{path}: no field for {', '.join(sorted(unused))}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def number(value):
    return f"{value:.9g}"


# ----------------------------------------------------------------------
# Common parts
# ----------------------------------------------------------------------

def common(cell, netlist, corner_name, header, held=None):
    """Fields shared by every deck: models, temperature, the netlist,
    supply sources, held inputs and the instance."""
    corner = kit.corner(corner_name)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise DeckError(f"{cell.full}: netlist not found: {netlist}")
    sources = []
    for pin in cell.supplies:
        if pin not in header.voltage_map:
            raise DeckError(f"{cell.full}: supply {pin} has no voltage_map entry in {header.path}")
        sources.append(f"vsupply_{pin.lower()} {pin} 0 {number(header.supply(pin))}")
    for pin, level in (held or {}).items():
        sources.append(f"vhold_{pin.lower()} {pin} 0 {number(level * header.voltage)}")
    return {
        "CELL":    cell.full,
        "TEMP":    number(corner.temp),
        "MODELS":  "\n".join(kit.model_includes(corner_name)),
        "NETLIST": str(netlist),
        "SOURCES": "\n".join(sources),
        "PORTS":   " ".join(cell.ports),
        "SUBCKT":  cell.full,
    }


# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------

@dataclass
class EnergyWindow:
    """One event window of a run, by the names of its .control variables:
    it runs from START to STOP, and its supply currents are sampled at
    the three equally spaced times TAIL, the last at or before STOP."""
    name: str
    start: str
    stop: str
    tail: tuple


def powered(cell, header):
    """Supply pins above 0 V, whose charge costs energy."""
    found = [pin for pin in cell.supplies if header.supply(pin) != 0.0]
    if not found:
        raise DeckError(f"{cell.full}: no supply above 0 V")
    return found


def energy_lines(cell, header, windows, loads, quiet=None, instance=""):
    """.control lines that measure and echo, in each of WINDOWS, the charge
    of every powered supply source and its current at the window's tail
    samples, and the charge into each load source of LOADS {output:
    source name}; and, where QUIET names a time variable, each supply's
    current then. INSTANCE ends the name of every supply source and of
    the quiet records, for a deck whose instances have their own."""
    lines = []

    def measure(name, what):
        lines.append(f"  meas tran {name} {what}")
        lines.append(f'  echo "sorrel $&k {name} $&{name}"')

    for pin in powered(cell, header):
        source = f"vsupply_{pin.lower()}{instance}"
        if quiet is not None:
            measure(f"i_quiet{instance}_{pin.lower()}", f"find i({source}) at=$&{quiet}")
        for window in windows:
            measure(f"q_{window.name}_{pin.lower()}",
                    f"integ i({source}) from=$&{window.start} to=$&{window.stop}")
            for number, time in enumerate(window.tail):
                measure(f"i_{window.name}{number}_{pin.lower()}", f"find i({source}) at=$&{time}")
    for output, source in loads.items():
        for window in windows:
            measure(f"q_{window.name}_load_{output.lower()}",
                    f"integ i({source}) from=$&{window.start} to=$&{window.stop}")
    return "\n".join(lines)


def energy_names(cell, header, windows, outputs, quiet=True, instance=""):
    """Record names that energy_lines echoes."""
    names = []
    for pin in powered(cell, header):
        if quiet:
            names.append(f"i_quiet{instance}_{pin.lower()}")
        for window in windows:
            names.append(f"q_{window.name}_{pin.lower()}")
            names += [f"i_{window.name}{number}_{pin.lower()}" for number in range(len(window.tail))]
    for output in outputs:
        names += [f"q_{window.name}_load_{output.lower()}" for window in windows]
    return names


def rest_lines(outputs, windows):
    """.control lines that echo the level of each of OUTPUTS at the end of
    each window, so that an output outside the arc can be seen to have
    settled too."""
    lines = []
    for output in outputs:
        for window in windows:
            name = f"rest_{window.name}_{output.lower()}"
            lines.append(f"  meas tran {name} find v({output}) at=$&{window.stop}")
            lines.append(f'  echo "sorrel $&k {name} $&{name}"')
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Timing arc
# ----------------------------------------------------------------------

@dataclass
class Timing:
    """Input edge and time window of one point."""
    slew: float
    load: float
    settle: float
    start: float
    rise: float
    fall: float
    width: float
    turn: float
    stop: float
    step: float
    limit: float


def timing(slew, load, output_slew, header, quiet=QUIET):
    """Window of one point: the input rises at START, falls at TURN, and
    the run stops at STOP. OUTPUT_SLEW is an upper estimate of the
    output's slew at this point, and QUIET the least settling time."""
    span_rise = header.fraction("slew_upper_threshold_pct_rise") - header.fraction("slew_lower_threshold_pct_rise")
    span_fall = header.fraction("slew_upper_threshold_pct_fall") - header.fraction("slew_lower_threshold_pct_fall")
    rise, fall = slew / span_rise, slew / span_fall
    settle = quiet + SETTLE * output_slew
    width = settle
    turn = LEAD + rise + width
    stop = turn + fall + settle
    limit = max(rise, fall, settle / 10.0) / 5.0
    return Timing(slew, load, settle, LEAD, rise, fall, width, turn, stop, stop / STEPS, limit)


ARC_ENERGY = [EnergyWindow("first", "start", "turn", ("back", "middle", "end")),
              EnergyWindow("second", "turn", "stop", ("back2", "middle2", "stop"))]


def arc_deck(cell, arc, state, sense, netlist, corner_name, header, windows, klu=True):
    """Deck of one arc in one side state over the WINDOWS (Timing) list,
    solved with KLU or with ngspice's default sparse solver. The first
    output edge's energy window runs from the input's rise to its fall,
    and the second's from there to the end of the run."""
    values = common(cell, netlist, corner_name, header, held=state)
    vdd = header.voltage
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")

    def slew_levels(edge):
        low = header.fraction(f"slew_lower_threshold_pct_{edge}") * vdd
        high = header.fraction(f"slew_upper_threshold_pct_{edge}") * vdd
        return (low, high) if edge == "rise" else (high, low)

    first_from, first_to = slew_levels(first)
    second_from, second_to = slew_levels(second)
    others = [pin.name for pin in cell.outputs if pin.name != arc.output]
    values.update({
        "ENERGY":        energy_lines(cell, header, ARC_ENERGY, {arc.output: "vload"}, "quiet"),
        "RESTS":         rest_lines(others, ARC_ENERGY),
        "ARC":           f"{arc.input} to {arc.output}",
        "INPUT":         arc.input,
        "OUTPUT":        arc.output,
        "VDD":           number(vdd),
        "INPUT_RISE":    number(header.fraction("input_threshold_pct_rise") * vdd),
        "INPUT_FALL":    number(header.fraction("input_threshold_pct_fall") * vdd),
        "FIRST":         first,
        "SECOND":        second,
        "FIRST_MIDDLE":  number(header.fraction(f"output_threshold_pct_{first}") * vdd),
        "SECOND_MIDDLE": number(header.fraction(f"output_threshold_pct_{second}") * vdd),
        "FIRST_FROM":    number(first_from),
        "FIRST_TO":      number(first_to),
        "SECOND_FROM":   number(second_from),
        "SECOND_TO":     number(second_to),
    })
    for field, attribute in (("LOADS", "load"), ("STARTS", "start"), ("RISES", "rise"),
                             ("FALLS", "fall"), ("WIDTHS", "width"), ("TURNS", "turn"),
                             ("STOPS", "stop"), ("STEPS", "step"), ("LIMITS", "limit")):
        spare = [getattr(windows[-1], attribute)]
        values[field] = " ".join(number(getattr(window, attribute)) for window in windows)
        values[field] += " " + number(spare[0])
    values["COUNT"] = str(len(windows))
    text = render("arc.sp", values)
    if not klu:
        text = sparse(text)
    return text, first, second


def sparse(text):
    """TEXT with KLU taken out of its .option line. KLU loses accuracy on
    a netlist of 1 mOhm resistors (0.87% on a delay of mux4_2, against
    0.03% with the default solver)."""
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if line.startswith(".option") and " klu " in line:
            lines[number] = line.replace(" klu ", " ", 1)
            return "".join(lines)
    raise DeckError("deck has no .option line with klu")


# ----------------------------------------------------------------------
# Pin capacitance and leakage
# ----------------------------------------------------------------------

def capacitance_deck(cell, pin, state, netlist, corner_name, header, window, loads):
    values = common(cell, netlist, corner_name, header, held=state)
    values.update({
        "PIN":    pin,
        "VDD":    number(header.voltage),
        "START":  number(window.start),
        "RISE":   number(window.rise),
        "FALL":   number(window.fall),
        "WIDTH":  number(window.width),
        "PERIOD": number(2 * window.stop),
        "TURN":   number(window.turn),
        "STOP":   number(window.stop),
        "STEP":   number(window.step),
        "LIMIT":  number(window.limit),
        "LOADS":  _loads(loads),
    })
    return render("capacitance.sp", values)


def leakage_deck(cell, states, netlist, corner_name, header, loads):
    values = common(cell, netlist, corner_name, header)
    vdd = header.voltage
    inputs = [pin.name for pin in cell.inputs]
    levels = [f"compose level_{pin.lower()} values "
              + " ".join(number(state[pin] * vdd) for state in states) for pin in inputs]
    sources = [f"vhold_{pin.lower()} {pin} 0 0" for pin in inputs]
    alters = []
    for pin in inputs:
        alters.append(f"  let level = level_{pin.lower()}[k]")
        alters.append(f"  alter vhold_{pin.lower()} dc = $&level")
    currents = []
    for pin in cell.supplies:
        name = f"current_{pin.lower()}"
        currents.append(f"  let {name} = i(vsupply_{pin.lower()})")
        currents.append(f'  echo "sorrel $&k {name} $&{name}"')
    for pin in inputs:
        name = f"input_{pin.lower()}"
        currents.append(f"  let {name} = i(vhold_{pin.lower()})")
        currents.append(f'  echo "sorrel $&k {name} $&{name}"')
    values.update({
        "SOURCES":  values["SOURCES"] + "\n" + "\n".join(sources),
        "LOADS":    _loads(loads),
        "LEVELS":   "\n".join(levels),
        "STATES":   str(len(states)),
        "ALTERS":   "\n".join(alters),
        "CURRENTS": "\n".join(currents),
    })
    return render("leakage.sp", values)


def _loads(loads):
    return "\n".join(f"cload_{pin.lower()} {pin} 0 {number(load)}" for pin, load in loads.items())


# ----------------------------------------------------------------------
# Three-state enable and disable
# ----------------------------------------------------------------------

# Enable history, in settling times of the point after each edge. The
# output is held at the other rail for HELD of them after the data inputs
# move, because the charge that the output stack's inner nodes keep from
# the earlier drive bleeds away only slowly and so sets part of the delay.
HELD = 2.0


@dataclass
class History(Timing):
    """Timing of an enable point whose control first disables the driver
    at DISABLE, whose data inputs then move at DATA, and whose hold on
    the output is released from RELEASE until the enable edge at START."""
    disable: float = 0.0
    data: float = 0.0
    release: float = 0.0


# Energy window of each output edge of a three-state run, named by the edge
THREE_STATE_ENERGY = [EnergyWindow(edge, "start", "stop", ("back", "middle", "stop"))
                      for edge in ("rise", "fall")]


def three_state_deck(kind, cell, output, control, before, states, netlist, corner_name, header,
                     windows, pull=None, move=None):
    """Deck of the enable or disable of OUTPUT by CONTROL over the WINDOWS
    list. Two instances share the control: one whose output rises, with
    its other inputs at STATES["rise"], and one whose output falls. BEFORE
    is the control level ahead of the edge. An enable deck takes History
    windows, starts each instance with its other inputs at the other
    edge's state and holds its output at the other rail through PULL ohms
    until the edge. A disable deck takes Timing windows, pulls each output
    toward the other rail through PULL ohms and times a movement of MOVE
    volts, and holds a second pair of instances with no pull whose
    outputs float. Every instance has its own supply sources, so that the
    energy of each edge is measured on its own."""
    if kind not in ("enable", "disable"):
        raise DeckError(f"{cell.full}: no three-state deck of kind '{kind}'")
    values = common(cell, netlist, corner_name, header)
    del values["PORTS"]
    vdd = header.voltage
    control_edge = "rise" if before == 0 else "fall"
    other = {"rise": "fall", "fall": "rise"}
    instances = {"rise": "rise", "fall": "fall"}
    if kind == "disable":
        instances.update({"float_rise": "rise", "float_fall": "fall"})

    # Supplies of each instance
    sources, alters = [], []
    for instance in instances:
        for pin in cell.supplies:
            sources.append(f"vsupply_{pin.lower()}_{instance} {pin}_{instance} 0 "
                           f"{number(header.supply(pin))}")

    # Side states
    for edge in ("rise", "fall"):
        for pin, level in states[edge].items():
            first = states[other[edge]][pin] if kind == "enable" else level
            if first == level:
                sources.append(f"vhold_{pin.lower()}_{edge} {pin}_{edge} 0 {number(level * vdd)}")
                continue
            name = f"vdata_{pin.lower()}_{edge}"
            sources.append(f"{name} {pin}_{edge} 0 pulse({number(first * vdd)} {number(level * vdd)} "
                           f"10p 10p 10p 1n 4n)")
            alters.append(f"  alter @{name}[pulse] = [ {number(first * vdd)} {number(level * vdd)} "
                          f"$&data $&ramp $&ramp $&stop $&period ]")

    def ports(instance):
        edge = instances[instance]
        names = []
        for port in cell.ports:
            if port == control:
                names.append(port)
            elif port in cell.supplies or port == output:
                names.append(f"{port}_{instance}")
            else:
                names.append(f"{port}_{edge}")
        return " ".join(names)

    def slew_levels(edge):
        low = header.fraction(f"slew_lower_threshold_pct_{edge}") * vdd
        high = header.fraction(f"slew_upper_threshold_pct_{edge}") * vdd
        return (low, high) if edge == "rise" else (high, low)

    # Energy of each edge, over its instance's own supplies
    energy = []
    for window in THREE_STATE_ENERGY:
        edge = window.name
        instance = edge if kind == "enable" else f"float_{edge}"
        loads = {output: f"vload_{edge}"} if kind == "enable" else {}
        energy.append(energy_lines(cell, header, [window], loads, instance=f"_{instance}"))

    values.update({
        "SOURCES":        "\n".join(sources),
        "CONTROL":        control,
        "OUTPUT":         output,
        "VDD":            number(vdd),
        "BEFORE":         number(before * vdd),
        "AFTER":          number((1 - before) * vdd),
        "CONTROL_EDGE":   control_edge,
        "CONTROL_MIDDLE": number(header.fraction(f"input_threshold_pct_{control_edge}") * vdd),
        "ENERGY":         "\n".join(energy),
    })
    for instance in instances:
        values[f"OUTPUT_{instance.upper()}"] = f"{output}_{instance}"
        values[f"PORTS_{instance.upper()}"] = ports(instance)
    ramps = [window.rise if control_edge == "rise" else window.fall for window in windows]
    columns = {
        "LOADS":   [window.load for window in windows],
        "STARTS":  [window.start for window in windows],
        "RAMPS":   ramps,
        "STOPS":   [window.stop for window in windows],
        "BACKS":   [window.stop - 2 * TAIL * window.settle for window in windows],
        "MIDDLES": [window.stop - TAIL * window.settle for window in windows],
        "STEPS":   [window.step for window in windows],
        "LIMITS":  [window.limit for window in windows],
    }
    if kind == "enable":
        if not (pull and pull > 0.0):
            raise DeckError(f"{cell.full}: enable hold {pull} ohm is not usable")
        if not alters:
            raise DeckError(f"{cell.full} {output}: no input moves between the driven states")
        if not all(isinstance(window, History) and window.disable + window.rise < window.data
                   and window.data + window.rise < window.release < window.start
                   for window in windows):
            raise DeckError(f"{cell.full}: enable windows hold no history in order")
        rise_from, rise_to = slew_levels("rise")
        fall_from, fall_to = slew_levels("fall")
        values.update({
            "HOLD":        number(pull),
            "DATA_ALTERS": "\n".join(alters),
            "RISE_MIDDLE": number(header.fraction("output_threshold_pct_rise") * vdd),
            "FALL_MIDDLE": number(header.fraction("output_threshold_pct_fall") * vdd),
            "RISE_FROM":   number(rise_from),
            "RISE_TO":     number(rise_to),
            "FALL_FROM":   number(fall_from),
            "FALL_TO":     number(fall_to),
        })
        columns.update({
            "DISABLES": [window.disable for window in windows],
            "DATAS":    [window.data for window in windows],
            "RELEASES": [window.release for window in windows],
        })
    else:
        if not (pull and pull > 0.0 and move and 0.0 < move < vdd):
            raise DeckError(f"{cell.full}: disable pull {pull} ohm or movement {move} V is not usable")
        values.update({"PULL": number(pull), "MOVE": number(move)})

    for field, column in columns.items():
        values[field] = " ".join(number(value) for value in column + column[-1:])
    values["COUNT"] = str(len(windows))
    return render(f"{kind}.sp", values)


def _settle_window(slew, output_slew, header, edge):
    """(ramp, settling time, step limit) of one three-state point."""
    span = (header.fraction(f"slew_upper_threshold_pct_{edge}")
            - header.fraction(f"slew_lower_threshold_pct_{edge}"))
    ramp = slew / span
    settle = QUIET + SETTLE * output_slew
    # These decks keep ngspice's default trtol (see the templates), so
    # their step limit is a tenth of that of timing().
    limit = max(ramp, settle / 10.0) / 50.0
    return ramp, settle, limit


def three_state_window(slew, load, output_slew, header, edge):
    """Window of one disable point, whose control moves once (EDGE) at
    START and whose output then has the settling time of OUTPUT_SLEW.
    RISE and FALL both hold that ramp."""
    ramp, settle, limit = _settle_window(slew, output_slew, header, edge)
    stop = LEAD + ramp + settle
    return Timing(slew, load, settle, LEAD, ramp, ramp, stop, stop, stop, stop / STEPS, limit)


def enable_window(slew, load, output_slew, header, edge):
    """History of one enable point whose enable edge (EDGE) begins at
    START. The driver is disabled with the same ramp and is given one
    settling time, the data inputs move with it and the hold lasts HELD
    settling times, and the hold is released within one step limit
    before START."""
    ramp, settle, limit = _settle_window(slew, output_slew, header, edge)
    disable = LEAD
    data = disable + ramp + settle
    release = data + ramp + HELD * settle
    start = release + limit
    stop = start + ramp + settle
    return History(slew, load, settle, start, ramp, ramp, stop, stop, stop, stop / STEPS, limit,
                   disable, data, release)
